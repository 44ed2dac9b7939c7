import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq


# stage equation of one modified chain

def open_voltage(vdd, k, a, v_d, ds):
    return 2 * vdd + (2 * k - 3) * a * vdd - 2 * k * v_d - ds


def output_resistance(k, frequency, capacitance):
    return (4 * k - 6) / (frequency * capacitance)


LEAKAGE_FLOOR = 1e-9


@dataclass
class DiodeTable:
    """Drop of one stage diode against its current, from a dc sweep of the drawn device."""
    current: np.ndarray
    drop: np.ndarray

    def __post_init__(self):
        current = np.asarray(self.current, dtype=float)
        drop = np.asarray(self.drop, dtype=float)
        keep = current > 0
        current, drop = current[keep], drop[keep]
        order = np.argsort(drop)[::-1]
        current, drop = current[order], drop[order]

        # At -40 C the swept diode reaches the fixture's leakage, a few tenths of a pA, near
        # 0.2 V, where the current stops falling with the drop. The sweep is cut there, but a
        # break above LEAKAGE_FLOOR is a garbled sweep.
        falling = (np.diff(drop) < 0) & (np.diff(current) < 0)
        if not np.all(falling):
            end = int(np.argmin(falling)) + 1
            if current[end - 1] > LEAKAGE_FLOOR:
                raise ValueError("diode drop does not rise with its current")
            current, drop = current[:end], drop[:end]
        if len(current) < 4:
            raise ValueError("diode table has fewer than four points with forward current")
        self.current, self.drop = current[::-1], drop[::-1]

    def at(self, current):
        if not self.current[0] <= current <= self.current[-1]:
            raise ValueError(f"diode current {current:.3g} A outside the swept "
                             f"{self.current[0]:.3g} to {self.current[-1]:.3g} A")
        return float(np.interp(math.log(current), np.log(self.current), self.drop))

    def current_of(self, drop):
        """Current at a drop. Above the sweep the table's top current is held, which only
        lengthens the few nanoseconds that a conduction spends there."""
        drop = np.asarray(drop, dtype=float)
        if np.any(drop < self.drop[0]):
            raise ValueError(f"diode drop under the swept {self.drop[0]:.3f} V")
        return np.exp(np.interp(drop, self.drop, np.log(self.current)))

    def conduction_drop(self, charge, capacitance, time, points=400):
        """Drop at the end of a conduction that passes charge through the diode in time, the
        diode discharging capacitance (the series value of the nodes on either side). The drop
        falls from end + charge / capacitance to end, so capacitance times the integral of
        dV / I(V) over that span is the time."""
        span = charge / capacitance

        def duration(end):
            drop = np.linspace(end, end + span, points)
            return capacitance * np.trapezoid(1 / self.current_of(drop), drop) - time

        low, high = self.drop[0], self.drop[-1]
        if duration(low) < 0 or duration(high) > 0:
            raise ValueError(f"a conduction of {charge:.3g} C in {time:.3g} s is outside the diode table")
        return brentq(duration, low, high, xtol=1e-7)


def series(*capacitances):
    return 1 / sum(1 / value for value in capacitances)


@dataclass
class Chain:
    """One modified chain at one corner. Every node carries C / a in total, and the front
    diodes D1 to D(k-1) pass, besides the two output charges of each period, the charge
    that node k-1 spends each period on the parasitics of the series stage (the plate of
    C7, node k and the wells that it lifts, the boost drive), held as a capacitance per
    volt of node k-1's low level. Each front diode after D1 also loses turn_off_loss from its
    cathode when its anode falls, so every later node sits that much lower."""
    vdd: float
    k: int
    frequency: float
    capacitance: float
    a: float
    ds: float
    diode: DiodeTable
    stack_parasitic: float = 0.0
    load_capacitance: float = 10e-12
    turn_off_loss: float = 0.0

    @property
    def node_capacitance(self):
        return self.capacitance / self.a

    @property
    def half_period(self):
        return 0.5 / self.frequency

    def front_charge(self, chain_current, low_level):
        return 2 * chain_current / self.frequency + self.stack_parasitic * low_level

    def diode_drops(self, chain_current, front):
        """End-of-conduction drop of D1 to Dout. D1 discharges node 1 alone from the stiff
        supply; the others sit between two floating nodes; Dout feeds the load capacitance
        from the series stack."""
        node = self.node_capacitance
        q = chain_current / self.frequency
        drops = [self.diode.conduction_drop(front, node, self.half_period)]
        drops += [self.diode.conduction_drop(front, node / 2, self.half_period)] * (self.k - 2)
        drops.append(self.diode.conduction_drop(q, series(node, self.capacitance), self.half_period))
        stack = series(node, self.capacitance)
        drops.append(self.diode.conduction_drop(q, series(stack, self.load_capacitance), self.half_period))
        return drops

    def solve(self, chain_current):
        """Node k-1's low level, the front charge and the diode drops, consistent with each
        other (the stack charge follows the low level, the drops follow the charge)."""
        low = self.vdd + (self.k - 2) * self.a * self.vdd
        for _ in range(30):
            front = self.front_charge(chain_current, low)
            drops = self.diode_drops(chain_current, front)
            step = self.a * self.vdd - front / self.node_capacitance
            updated = self.vdd - sum(drops[:self.k - 1]) + (self.k - 2) * (step - self.turn_off_loss)
            if abs(updated - low) < 1e-7:
                break
            low = updated
        return low, front, drops

    def stage_drop(self, chain_current):
        """Mean drop of the 2k diode passages: the front diodes count twice, because node
        k-1's level is stacked on itself."""
        _, _, drops = self.solve(chain_current)
        return (2 * sum(drops[:self.k - 1]) + drops[-2] + drops[-1]) / (2 * self.k)

    def charge_loss(self, chain_current):
        """Output lost to the front charge beyond the two output charges: each of the
        2(k-2) front droops of the ladder grows by that charge over the node capacitance."""
        _, front, _ = self.solve(chain_current)
        return 2 * (self.k - 2) * (front - 2 * chain_current / self.frequency) / self.node_capacitance

    @property
    def front_loss(self):
        """Turn-off loss of D2 to D(k-1), twice over because node k-1 is stacked on itself."""
        return 2 * (self.k - 2) * self.turn_off_loss

    def open_voltage(self, chain_current):
        return open_voltage(self.vdd, self.k, self.a, self.stage_drop(chain_current), self.ds) - self.front_loss

    @property
    def resistance(self):
        return output_resistance(self.k, self.frequency, self.capacitance)

    def output(self, chain_current):
        return (self.open_voltage(chain_current) - self.resistance * chain_current
                - self.charge_loss(chain_current))

    def current_at(self, voltage):
        """Chain current at a given output voltage, the inverse of output()."""
        low, high = 0.1e-6, 100e-6
        if not self.output(low) > voltage > self.output(high):
            raise ValueError(f"output {voltage:.3f} V outside the chain's range")
        return brentq(lambda current: self.output(current) - voltage, low, high, xtol=1e-15)

    def node_levels(self, chain_current):
        """Levels of nodes 1 to k-1 at the end of their low halves, node k-1's at the end of
        its high half, and node k at the end of the stacking half, for initial conditions
        and for the held nodes of the series stage run."""
        low6, front, drops = self.solve(chain_current)
        node = self.node_capacitance
        step = self.a * self.vdd - front / node
        levels = [self.vdd - drops[0]]
        for stage in range(2, self.k):
            levels.append(levels[-1] + step - drops[stage - 1] - self.turn_off_loss)
        q = chain_current / self.frequency
        high6 = levels[-1] + self.a * self.vdd - q / node
        stack = levels[-1] + high6 - drops[self.k - 1] - q / self.capacitance
        return levels, high6, stack


def with_supply(chain, vdd):
    return replace(chain, vdd=vdd)


def unregulated_output(chain, load, chains=2):
    return chain.output(load / chains)


def output_against_load(chain, loads, chains=2):
    """Unregulated vpump of all chains together against their total load current, A."""
    return np.array([chain.output(load / chains) for load in loads])


# event step, ripple and supply rejection of the regulated loop

def pulse_charge(chain, trip):
    """Charge one period of one chain delivers into vpump at the trip, the chain having run at
    that output in every passed period before."""
    return chain.current_at(trip) / chain.frequency


def event_step(chain, trip, reservoir):
    return pulse_charge(chain, trip) / reservoir


def sawtooth_ripple(step, load, reservoir, response, harmonics=400, points=2000):
    """Peak-to-peak at the sensor node of a vpump sawtooth (a step, then the load's droop),
    through the filter's transfer function response(f) from vpump to vout."""
    period = step * reservoir / load
    time = np.linspace(0, period, points, endpoint=False)
    output = np.zeros(points)
    for n in range(1, harmonics + 1):
        # sawtooth falling by step over each period, coefficient of exp(j n w t)
        coefficient = step * 1j / (2 * math.pi * n)
        gain = response(n / period)
        output += 2 * np.real(coefficient * gain * np.exp(2j * math.pi * n * time / period))
    return float(output.max() - output.min()), period


def supply_sensitivity(chain, trip, reservoir, trip_shift, delta=0.01):
    """Mean vpump against vdd: the trip moves by trip_shift, and the mean sits half a step
    above the trip, so half the step's own change adds."""
    steps = []
    for sign in (1, -1):
        steps.append(event_step(with_supply(chain, chain.vdd + sign * delta), trip, reservoir))
    step_slope = (steps[0] - steps[1]) / (2 * delta)
    return 0.5 * step_slope + trip_shift


def rejection_db(sensitivity, filter_gain):
    return -20 * math.log10(abs(sensitivity * filter_gain))


def rejection_against_frequency(sensitivity, response, frequencies):
    """Supply rejection at the sensor node, dB, for tones slow against the event period:
    the quasi-static shift of the mean vpump, through the filter."""
    return np.array([rejection_db(sensitivity, abs(response(f))) for f in frequencies])


# ideal outputs of the plain and modified chains for k stages

def dickson_ideal(vdd, k, threshold):
    """Equation (1) of the modified Dickson paper, identical diodes."""
    return k * (vdd - threshold) + (vdd - threshold)


def modified_ideal(vdd, k, threshold, switch_s1=0.0, switch_s2=0.0):
    """Equation (2) of the modified Dickson paper, identical diodes."""
    return 2 * (k - 1) * (vdd - threshold) + (vdd - threshold) - threshold - switch_s1 - switch_s2


def dickson_stages_for(target, vdd, threshold):
    """Stages, and so pumping capacitors, of the smallest plain chain that reaches target."""
    if vdd <= threshold:
        raise ValueError("a plain chain gains nothing with the threshold at the supply")
    return max(1, math.ceil(target / (vdd - threshold) - 1 - 1e-12))


# cycle-by-cycle charge sharing

@dataclass
class Network:
    """Floating nodes joined by capacitors to each other and to driven nodes. Capacitors are
    (node, node, farad); a driven node has a voltage in each phase. Diodes are (anode, cathode,
    drop) and conduct only forward; switches are (node, node, phases) and short the pair in
    the listed phases. Charge moves instantly, as with ideal diodes."""
    floating: list
    driven: dict
    capacitors: list
    diodes: list
    switches: list = ()

    def __post_init__(self):
        self.index = {name: i for i, name in enumerate(self.floating)}
        size = len(self.floating)
        self.matrix = np.zeros((size, size))
        self.coupling = []
        for first, second, value in self.capacitors:
            for one, other in ((first, second), (second, first)):
                if one in self.index:
                    i = self.index[one]
                    self.matrix[i, i] += value
                    if other in self.index:
                        self.matrix[i, self.index[other]] -= value
                    else:
                        self.coupling.append((i, other, value))
        self.inverse = np.linalg.inv(self.matrix)

    def driven_voltage(self, name, phase):
        return self.driven[name][phase]

    def charge(self, voltages, phase):
        """Node charges with the driven nodes at this phase, which stay fixed while it swaps."""
        charge = self.matrix @ voltages
        for i, other, value in self.coupling:
            charge[i] -= value * self.driven_voltage(other, phase)
        return charge

    def voltages(self, charge, phase):
        total = charge.copy()
        for i, other, value in self.coupling:
            total[i] += value * self.driven_voltage(other, phase)
        return self.inverse @ total

    def voltage_of(self, voltages, name, phase):
        return voltages[self.index[name]] if name in self.index else self.driven_voltage(name, phase)

    def share(self, voltages, phase, tolerance=1e-9):
        """Moves charge through the forward diodes and closed switches of this phase until none
        conducts, by an active set: the conducting pairs are held at their drops, charge is
        conserved, and a diode that would pass charge backwards leaves the set."""
        pairs = [(anode, cathode, drop, True) for anode, cathode, drop in self.diodes]
        pairs += [(one, other, 0.0, False) for one, other, phases in self.switches if phase in phases]
        charge = self.charge(voltages, phase)
        active = [j for j, (anode, cathode, drop, one_way) in enumerate(pairs)
                  if not one_way or self.voltage_of(voltages, anode, phase)
                  - self.voltage_of(voltages, cathode, phase) - drop > tolerance]
        size = len(self.floating)
        for _ in range(4 * len(pairs) + 4):
            system = np.zeros((size + len(active), size + len(active)))
            right = np.zeros(size + len(active))
            system[:size, :size] = self.matrix
            right[:size] = charge
            for i, other, value in self.coupling:
                right[i] += value * self.driven_voltage(other, phase)
            for row, j in enumerate(active, start=size):
                anode, cathode, drop, _ = pairs[j]
                right[row] = drop
                for name, sign in ((anode, 1.0), (cathode, -1.0)):
                    if name in self.index:
                        system[row, self.index[name]] = sign
                        system[self.index[name], row] = sign
                    else:
                        right[row] -= sign * self.driven_voltage(name, phase)
            solution = np.linalg.solve(system, right)
            voltages, moved = solution[:size], solution[size:]
            backwards = [j for j, q in zip(active, moved) if pairs[j][3] and q < -tolerance * 1e-12]
            if backwards:
                active.remove(backwards[0])
                continue
            forward = [(self.voltage_of(voltages, anode, phase) - self.voltage_of(voltages, cathode, phase) - drop, j)
                       for j, (anode, cathode, drop, one_way) in enumerate(pairs) if one_way and j not in active]
            worst = max(forward, default=(0.0, None))
            if worst[0] <= tolerance:
                return voltages
            active.append(worst[1])
        raise RuntimeError("charge sharing did not settle")

    def run(self, start, periods, phases=(0, 1), drain=None):
        """Voltages at the end of every phase, from floating voltages given at phase 0's levels.
        drain maps a node to the charge taken from it at the end of each period."""
        voltages = np.array([start[name] for name in self.floating], dtype=float)
        charge = self.charge(voltages, phases[-1])
        history = []
        for _ in range(periods):
            for phase in phases:
                voltages = self.share(self.voltages(charge, phase), phase)
                charge = self.charge(voltages, phase)
                history.append(dict(zip(self.floating, voltages)))
            for name, amount in (drain or {}).items():
                charge[self.index[name]] -= amount
        return history


def doubler(vdd, capacitance):
    """Diode-capacitor doubler: D1 from vdd to node a, C1 from a to the clock, D2 from a to the
    output, C2 from the output to ground. Phase 0 has the clock low, phase 1 high."""
    return Network(floating=["a", "out"],
                   driven={"vdd": (vdd, vdd), "clock": (0.0, vdd), "ground": (0.0, 0.0)},
                   capacitors=[("a", "clock", capacitance), ("out", "ground", capacitance)],
                   diodes=[("vdd", "a", 0.0), ("a", "out", 0.0)])


def modified_chain(vdd, k, capacitance, parasitic, drop, reservoir, plate_parasitic=None):
    """The modified chain: nodes 1 to k - 1 on alternating clocks from clkb, node k's capacitor
    on b, which S1 grounds while clka is high (phase 1) and S2 joins to node k - 1 while clka
    is low (phase 0)."""
    nodes = [f"n{stage}" for stage in range(1, k + 1)]
    floating = nodes + ["b", "vpump"]
    capacitors = []
    for stage in range(1, k):
        clock = "clkb" if stage % 2 else "clka"
        capacitors += [(f"n{stage}", clock, capacitance), (f"n{stage}", "ground", parasitic)]
    capacitors += [(f"n{k}", "b", capacitance), (f"n{k}", "ground", parasitic),
                   ("b", "ground", parasitic if plate_parasitic is None else plate_parasitic),
                   ("vpump", "ground", reservoir)]
    chain = ["vdd"] + nodes + ["vpump"]
    diodes = [(anode, cathode, drop) for anode, cathode in zip(chain, chain[1:])]
    return Network(floating=floating,
                   driven={"vdd": (vdd, vdd), "ground": (0.0, 0.0), "clka": (0.0, vdd), "clkb": (vdd, 0.0)},
                   capacitors=capacitors, diodes=diodes,
                   switches=[("b", "ground", (1,)), ("b", f"n{k - 1}", (0,))])
