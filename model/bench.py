#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "measure"))

from measure import read_raw, need_vector  # noqa: E402
from model.pump import (Chain, DiodeTable, event_step, series, dickson_ideal,  # noqa: E402
                        dickson_stages_for, modified_ideal, rejection_against_frequency,
                        rejection_db, sawtooth_ripple, supply_sensitivity)

FREQUENCY = 1e6
LOAD = 1.2e-6
CHAINS = 2
CHAIN_CURRENT = LOAD / CHAINS
OUTPUT_CAPACITANCE = 20e-12
VREF = 1.2
SENSOR_CURRENT = 100e-9
TONE_HZ = 10e3
# largest change of the mean vpump from one window to the last, as a fraction of it
DRIFT_LIMIT = 0.002

# the settings of signoff's own deck runs; without ng_nomodcheck the kit's 1.8 V nfet
# stops ff_hot runs on a model parameter check
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

CHAIN_PORTS = "vdd clka clkb vpump vss n1 n2 n3 n4 n5 n6 n7 b7 boost " \
              "well1 well2 well3 well4 well5 well6 well7 well_out well_boost"
WELL_PORTS = "n1 n2 n3 n4 n5 n6 n7 b7 boost vpump " \
             "well1 well2 well3 well4 well5 well6 well7 well_out well_boost vss"


class BenchError(RuntimeError):
    pass


def ports(template, suffix, **renamed):
    names = []
    for name in template.split():
        names.append(renamed.get(name, name if name in ("vdd", "vss", "vpump") else f"{name}{suffix}"))
    return " ".join(names)


def chain_instance(name, suffix, **renamed):
    renamed.setdefault("vss", "0")
    chain = ports(CHAIN_PORTS, suffix, **renamed)
    wells = ports(WELL_PORTS, suffix, **{key: value for key, value in renamed.items()
                                          if key in WELL_PORTS.split()})
    return f"x{name} {chain} pump_chain\nx{name}_wells {wells} pump_wells\n"


def header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


# block decks

def diode_deck(vdd):
    # d1 of the drawn chain alone, its cathode pulled below vdd by a swept source
    return (f"* model block: stage diode of the drawn chain, drop against current\n{header()}"
            f"vsupply vdd 0 {vdd}\nvclka clka 0 0\nvclkb clkb 0 0\nvpump vpump 0 {vdd}\n"
            f"vnode n1 0 {vdd}\n" + chain_instance("chain", "", n1="n1") +
            f".dc vnode {vdd - 1.4:.4f} {vdd - 0.15:.4f} 0.005\n"
            ".control\nrun\nwrite diode.raw v(n1) i(vnode)\n.endc\n.end\n")


def coupling_deck(vdd):
    # swing of every node against the clocks (a), one pumping capacitor (c) and the
    # switched plate's capacitance to the substrate (plate)
    return (f"* model block: node swing, pumping and plate capacitance of the drawn chain\n{header()}"
            f"vsupply vdd 0 {vdd}\nvpump vpump 0 {vdd}\n"
            "vclka_s clka_s 0 dc 0 ac 1\nvclkb_s clkb_s 0 dc 0 ac 1 180\n"
            + chain_instance("swing", "_s", clka="clka_s", clkb="clkb_s") +
            "vclka_c clka_c 0 0\nvclkb_c clkb_c 0 0\n"
            f"vnode_c n3_c 0 dc {vdd} ac 1\n"
            + chain_instance("cap", "_c", clka="clka_c", clkb="clkb_c", n3="n3_c") +
            "vclka_p clka_p 0 0\nvclkb_p clkb_p 0 0\nvss_p vss_p 0 0\n"
            f"vplate b7_p 0 dc 0 ac 1\nvstack n7_p 0 {vdd}\n"
            + chain_instance("plate", "_p", clka="clka_p", clkb="clkb_p", vss="vss_p",
                             b7="b7_p", n7="n7_p") +
            ".ac lin 1 1meg 1meg\n.control\nrun\n"
            "write coupling.raw v(n1_s) v(n2_s) v(n3_s) v(n4_s) v(n5_s) v(n6_s) i(vclkb_c) i(vss_p)\n"
            ".endc\n.end\n")


def filter_deck(vdd, vpump):
    # divider and filter on a stiff vpump with the sensor on vout, op and transfer to vout
    return (f"* model block: divider ratio and current, filter transfer\n{header()}"
            f"vsupply vdd 0 {vdd}\nvpump vpump 0 dc {vpump} ac 1\nvmeter vpump vpump_divider 0\n"
            "vbyp byp 0 0\nxdivider vdd 0 vpump_divider byp tap sense divider\n"
            "xfilter vpump vout 0 output_filter\ncsensor vout 0 20p\nrsensor vout 0 40meg\n"
            ".control\nop\nwrite operating.raw v(tap) v(vpump) i(vmeter) i(vpump)\n"
            "ac dec 40 100 100meg\nwrite transfer.raw v(vout) i(vpump)\n.endc\n.end\n")


def comparator_deck(vdd, shift, trip, name):
    # falling vpump ramp through the regulation trip with the supply moved by shift
    low, high = trip - 0.04, trip + 0.04
    return (f"* model block: comparator trip behind the divider, supply {shift * 1e3:+.0f} mV\n{header()}"
            f"vsupply vdd 0 {vdd + shift}\nvenable en 0 {vdd + shift}\nvbyp byp 0 0\n"
            f"vreference reference_source 0 {VREF}\nrreference reference_source vref 10k\n"
            f"vpump vpump 0 pwl(0 {high} 10u {high} 90u {low})\n"
            "xdivider vdd 0 vpump byp tap sense divider\n"
            "xbias vdd 0 vref en ibias bias_ok comparator_bias\n"
            "xcomparator vdd 0 tap vref ibias en bias_ok out comparator\n"
            "cwtap tap 0 10f\ncwibias ibias 0 10f\ncwout out 0 10f\ncwsense sense 0 10f\n"
            ".tran 20n 90u\n.control\nrun\n"
            f"write {name}.raw v(out) v(vpump)\n.endc\n.end\n")


def clock_lines(name, clock, clka, clkb):
    # drivers start past their soft start, so the plates swing fully from the first period
    return (f"x{name} vdd 0 {clock} vdd {clka} {clkb} clock_driver\n"
            f".ic v(x{name}.soft)=0 v(x{name}.waiting)=0\n")


def level_lines(suffix, chain, chain_current):
    # the clock starts low, so clka is low and clkb high at the first point: odd nodes sit
    # at their high level, even nodes and the stack at the end of the stacking half
    levels, _, stack = chain.node_levels(chain_current)
    _, front, _ = chain.solve(chain_current)
    swing = chain.a * chain.vdd - front / chain.node_capacitance
    lines = [f"v(n{stage}{suffix})={level + (swing if stage % 2 else 0):.4f}"
             for stage, level in enumerate(levels, start=1)]
    lines.append(f"v(n7{suffix})={stack:.4f} v(b7{suffix})={levels[-1]:.4f}")
    lines.append(f"v(boost{suffix})={levels[-1] + chain.vdd:.4f}")
    return ".ic " + " ".join(lines) + "\n"


def held_deck(title, vdd, held, extra, periods, write):
    # one drawn chain and its own clock driver, the given nodes held by sources
    end = periods * 1e-6 + 0.5e-6
    return (f"* model block: {title}\n{header()}"
            f"vsupply supply 0 {vdd}\nrsupply supply vdd 1\n"
            f"vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)\nrclock clock_source clk 1k\n"
            + clock_lines("driver", "clk", "clka", "clkb") + held
            + chain_instance("chain", "", **{f"n{stage}": f"n{stage}" for stage in range(1, 7)})
            + extra + f".tran 10n {end * 1e6:.2f}u 0 20n\n.control\nrun\n{write}\n.endc\n.end\n")


def stage_deck(name, vdd, low6, stack, vpump, chain_current, periods, load_capacitance):
    """The series stage of the drawn chain with the real boost drive. Node 6 is held at the
    model's low level plus clka. Node 5 follows clkb as in the chain but never stands more
    than 0.3 V above node 6, and nodes 1 to 4 sit at its low level, so D5 and D6 pass next
    to nothing and the current of the node 6 source is what the stage draws from it."""
    low5 = low6 + 0.3 - vdd
    held = "".join(f"vnode{stage} n{stage} 0 {low5:.4f}\n" for stage in range(1, 5))
    held += f"bnode5 n5 0 v={low5:.4f}+v(clkb)\nbnode6 n6 0 v={low6:.4f}+v(clka)\n"
    extra = (f"iload vpump 0 {chain_current}\ncload vpump 0 {load_capacitance}\n"
             f".ic v(n7)={stack:.4f} v(b7)={low6:.4f} v(vpump)={vpump:.4f} v(boost)={low6 + vdd:.4f}\n")
    return held_deck("series stage of the drawn chain on a held node 6", vdd, held, extra, periods,
                     f"write {name}.raw v(n6) v(b7) v(clka) v(clkb) v(vpump) i(bnode6)")


def front_deck(vdd, low1, low2, low3, periods):
    """D2 and D3 of the drawn chain between node 1 and node 3, both held at low levels plus
    clkb, with node 2 free. Nodes 4 to 6 sit above node 3, so D4 never conducts and the
    current into the node 3 source is D3's. The series stage pumps itself up from node 6
    and then rests."""
    high = low3 + vdd + 0.5
    held = (f"bnode1 n1 0 v={low1:.4f}+v(clkb)\nbnode3 n3 0 v={low3:.4f}+v(clkb)\n"
            + "".join(f"vnode{stage} n{stage} 0 {high:.4f}\n" for stage in (4, 5, 6)))
    extra = ("cload vpump 0 10p\n"
             f".ic v(n2)={low2:.4f} v(n7)={2 * high - 0.7:.4f} v(b7)=0 v(vpump)={2 * high - 1.4:.4f}\n")
    return held_deck("front stage of the drawn chain between held nodes 1 and 3", vdd, held, extra, periods,
                     "write front.raw v(n1) v(n2) v(clka) v(clkb) i(bnode3)")


def transistor_deck(name, chain, length, load=LOAD):
    """Both drawn chains with their drivers, clock never gated, the load, started from the
    model's node levels, which only shorten the settling."""
    vpump = chain.output(load / CHAINS)
    vdd = chain.vdd
    nodes = " ".join(f"v(n{stage}_a)" for stage in range(1, 8))
    return (f"* model bench: unregulated output of both chains at {load * 1e6:g} uA\n{header()}"
            f"vsupply supply 0 {vdd}\nrsupply supply vdd 1\n"
            f"vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)\nrclock clock_source clk 1k\n"
            + clock_lines("drva", "clk", "clka_a", "clkb_a") + clock_lines("drvb", "clk", "clka_b", "clkb_b")
            + chain_instance("chaina", "_a", clka="clka_a", clkb="clkb_a")
            + chain_instance("chainb", "_b", clka="clka_b", clkb="clkb_b")
            + level_lines("_a", chain, load / CHAINS) + level_lines("_b", chain, load / CHAINS)
            + f".ic v(vpump)={vpump:.4f}\n"
            + f"iload vpump 0 {load}\ncload vpump 0 {OUTPUT_CAPACITANCE}\nrbleed vpump 0 1g\n"
            + f".tran 10n {length * 1e6:.1f}u 0 100n\n.control\nrun\n"
              f"write {name}.raw v(vpump) v(clka_a) v(clkb_a) {nodes}\n.endc\n.end\n")


# runs

def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    failures = [line for line in log.read_text(errors="replace").splitlines()
                if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I)]
    if process.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {process.returncode}"
        raise BenchError(f"{name} simulation failed: {detail} (see {log})")
    return usage.ru_utime + usage.ru_stime


# signoff's -j counts this bench as one run, so its decks run one at a time
def run_all(folder, decks):
    return {name: run_deck(folder, name, text) for name, text in decks.items()}


# readers of the block runs

def read_diode(folder):
    vectors = read_raw(folder / "diode.raw")
    node = need_vector(vectors, "n1")
    current = np.abs(vectors.get("i(vnode)", vectors.get("vnode#branch")))
    sweep = need_vector(vectors, "v-sweep") if "v-sweep" in vectors else node
    vdd = float(os.environ["SIGNOFF_VDD"])
    return DiodeTable(current=current, drop=vdd - sweep)


def complex_vector(vectors, *names):
    for name in names:
        if name in vectors:
            return vectors[name]
    raise ValueError(f"none of {', '.join(names)} is in the raw file")


def read_coupling(folder):
    vectors = read_raw(folder / "coupling.raw")
    swings = [abs(complex_vector(vectors, f"n{stage}_s")[0]) for stage in range(1, 7)]
    omega = 2 * math.pi * 1e6
    capacitance = abs(complex_vector(vectors, "i(vclkb_c)", "vclkb_c#branch")[0]) / omega
    plate = abs(complex_vector(vectors, "i(vss_p)", "vss_p#branch")[0]) / omega
    a = float(np.mean(swings))
    if not 0.5 < a < 1.0:
        raise ValueError(f"node swing ratio {a:.4f} is not a pumping node's")
    if not 1e-12 < capacitance < 1e-9:
        raise ValueError(f"pumping capacitance {capacitance:.3g} F is not a drawn array's")
    return a, capacitance, plate


def read_filter(folder):
    operating = read_raw(folder / "operating.raw")
    ratio = float(need_vector(operating, "tap")[0] / need_vector(operating, "vpump")[0])
    divider = abs(float(complex_vector(operating, "i(vmeter)", "vmeter#branch")[0]))
    transfer = read_raw(folder / "transfer.raw")
    frequency = np.real(need_vector(transfer, "frequency"))
    gain = need_vector(transfer, "vout")
    admittance = complex_vector(transfer, "i(vpump)", "vpump#branch")
    top = np.argmin(abs(frequency - 1e6))
    reservoir = abs(np.imag(admittance[top])) / (2 * math.pi * frequency[top])
    if not 0.1 < ratio < 0.5 or not 1e-7 < divider < 1e-5:
        raise ValueError(f"divider ratio {ratio:.4f} or current {divider:.3g} A is not the divider's")

    def response(f):
        magnitude = np.interp(np.log(f), np.log(frequency), np.log(abs(gain)))
        phase = np.interp(np.log(f), np.log(frequency), np.unwrap(np.angle(gain)))
        return np.exp(magnitude) * np.exp(1j * phase)
    return ratio, divider, reservoir, response


def read_trip(folder, name):
    vectors = read_raw(folder / f"{name}.raw")
    time, out, vpump = (need_vector(vectors, key) for key in ("time", "out", "vpump"))
    half = 0.5 * float(np.max(out))
    crossings = np.nonzero((out[:-1] >= half) & (out[1:] < half) & (time[1:] > 10e-6))[0]
    if len(crossings) != 1 or np.max(out[time < 10e-6]) < half:
        raise ValueError(f"{name}: comparator output did not fall exactly once on the ramp")
    i = crossings[0]
    fraction = (out[i] - half) / (out[i] - out[i + 1])
    return float(vpump[i] + fraction * (vpump[i + 1] - vpump[i]))


def phase_value(time, trace, edges, before):
    values = []
    for edge in edges:
        values.append(np.interp(edge - before, time, trace))
    return float(np.mean(values))


def falling_edges(time, clock, level, start):
    above = clock >= level
    index = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > start))[0]
    return [time[i] + (clock[i] - level) / (clock[i] - clock[i + 1]) * (time[i + 1] - time[i]) for i in index]


def rising_edges(time, clock, level, start):
    below = clock < level
    index = np.nonzero(below[:-1] & ~below[1:] & (time[1:] > start))[0]
    return [time[i] + (level - clock[i]) / (clock[i + 1] - clock[i]) * (time[i + 1] - time[i]) for i in index]


def period_mean(time, trace, edges):
    values = []
    for start, stop in zip(edges, edges[1:]):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise ValueError("too few points in a clock period")
        values.append(np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return float(np.mean(values)), float(values[-1] - values[0])


def block_run(folder, name, nodes, source, vdd, periods, measured):
    """Vectors of a block run, the start of its measured window and the clka rises that
    bound its last periods."""
    vectors = read_raw(folder / f"{name}.raw")
    traces = {key: need_vector(vectors, key) for key in ["time", "clka", "clkb"] + nodes}
    traces["source"] = np.real(complex_vector(vectors, f"i({source})", f"{source}#branch"))
    start = (periods - measured - 1) * 1e-6
    starts = rising_edges(traces["time"], traces["clka"], 0.5 * vdd, start)
    if len(starts) < measured + 1:
        raise ValueError(f"{name} run has too few clock periods to measure")
    return traces, start, starts[-measured - 1:]


def read_stage(folder, name, vdd, periods, measured=3):
    """Switch drops at the ends of the halves, the charge node 6 gives each period and the
    mean vpump over the last periods of the series stage run."""
    traces, start, edges = block_run(folder, name, ["n6", "b7", "vpump"], "bnode6", vdd, periods, measured)
    time = traces["time"]
    stack_ends = falling_edges(time, traces["clkb"], 0.9 * vdd, start)
    charge_ends = falling_edges(time, traces["clka"], 0.9 * vdd, start)
    if len(stack_ends) < measured or len(charge_ends) < measured:
        raise ValueError("stage run has too few clock periods to measure")
    s2 = phase_value(time, traces["n6"] - traces["b7"], stack_ends[-measured:], 5e-9)
    s1 = phase_value(time, traces["b7"], charge_ends[-measured:], 5e-9)

    # the source's branch current flows into its positive node, so node 6 draws its negative
    draw, _ = period_mean(time, -traces["source"], edges)
    output, drift = period_mean(time, traces["vpump"], edges)
    return s1, s2, draw / FREQUENCY, output, drift


def read_front(folder, vdd, periods, measured=3):
    """Node 1 at the end of its high half, node 2 at the end of its low half, and the charge
    that D3 passes each period, over the last periods of the front stage run."""
    traces, start, edges = block_run(folder, "front", ["n1", "n2"], "bnode3", vdd, periods, measured)
    time = traces["time"]
    high_ends = falling_edges(time, traces["clkb"], 0.9 * vdd, start)
    low_ends = rising_edges(time, traces["clka"], 0.1 * vdd, start)
    if len(high_ends) < measured or len(low_ends) < measured:
        raise ValueError("front stage run has too few clock periods to measure")
    high1 = phase_value(time, traces["n1"], high_ends[-measured:], 5e-9)
    low2 = phase_value(time, traces["n2"], low_ends[-measured:], 5e-9)
    passed, _ = period_mean(time, traces["source"], edges)
    if not passed > 0:
        raise ValueError(f"D3 passes {passed * 1e6:.3g} uA on average, not a forward current")
    return high1, low2, passed / FREQUENCY


def read_unregulated(folder, name, length, window, vdd):
    """Mean vpump over the last window and its change from the window before, and the
    levels of chain a's nodes at the ends of their halves over the last window."""
    vectors = read_raw(folder / f"{name}.raw")
    time, vpump = need_vector(vectors, "time"), need_vector(vectors, "vpump")

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise ValueError("unregulated run too short for its windows")
        return float(np.trapezoid(vpump[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    last = mean(length - window, length)
    earlier = mean(length - 2 * window, length - window)

    start = length - window
    clocks = {"clka": need_vector(vectors, "clka_a"), "clkb": need_vector(vectors, "clkb_a")}
    levels = {}
    for stage in range(1, 7):
        clock = clocks["clkb" if stage % 2 else "clka"]
        node = need_vector(vectors, f"n{stage}_a")
        low_ends = rising_edges(time, clock, 0.1 * vdd, start)
        high_ends = falling_edges(time, clock, 0.9 * vdd, start)
        if len(low_ends) < 3 or len(high_ends) < 3:
            raise ValueError("unregulated run has too few periods in its last window")
        levels[f"n{stage}_low"] = phase_value(time, node, low_ends, 5e-9)
        levels[f"n{stage}_high"] = phase_value(time, node, high_ends, 5e-9)
    return last, last - earlier, levels


# the model at one corner

def run_blocks(folder, chain, periods):
    """Runs the series stage on node 6 held at the chain's own low level, and the front stage
    between held nodes 1 and 3, and reads both."""
    current = CHAIN_CURRENT
    levels, _, stack = chain.node_levels(current)
    low6 = levels[-1]

    # node 3 is held where D2 and D3 pass the chain's own front charge, both discharging
    # node 2 alone because its neighbours are stiff
    _, front, _ = chain.solve(current)
    node = chain.node_capacitance
    drop = chain.diode.conduction_drop(front, node, chain.half_period)
    low2 = levels[0] + chain.vdd - drop - chain.turn_off_loss
    low3 = low2 + chain.a * chain.vdd - front / node - drop
    seconds = run_all(folder, {
        "stage": stage_deck("stage", chain.vdd, low6, stack, chain.output(current), current, periods,
                            chain.load_capacitance),
        "front": front_deck(chain.vdd, levels[0], low2, low3, periods)})
    s1, s2, draw, output, drift = read_stage(folder, "stage", chain.vdd, periods)
    high1, end2, passed = read_front(folder, chain.vdd, periods)
    return {"s1": s1, "s2": s2, "draw": draw, "output": output, "drift": drift, "low6": low6,
            "high1": high1, "end2": end2, "front_charge": passed, "seconds": seconds}


def chain_from_blocks(chain, blocks):
    """The chain with the series stage's parasitic charge and loss and the front diodes'
    turn-off loss from the block runs made on its levels."""
    q = CHAIN_CURRENT / chain.frequency
    low6 = blocks["low6"]

    # node 6 gives D7 and S2 one output charge each, and the rest goes to the stage's
    # parasitics, which are charged to about node 6's low level every period
    stack_parasitic = (blocks["draw"] - 2 * q) / low6
    if stack_parasitic < 0:
        raise ValueError(f"the series stage draws {blocks['draw'] * 1e12:.3f} pC a period from node 6, "
                         f"less than its two output charges of {q * 1e12:.3f} pC")

    # node 6 is stiff in this run, so D7 and Dout discharge C7 alone
    d7 = chain.diode.conduction_drop(q, chain.capacitance, chain.half_period)
    dout = chain.diode.conduction_drop(q, series(chain.capacitance, chain.load_capacitance),
                                       chain.half_period)
    ds = 2 * low6 + chain.vdd - d7 - dout - q / chain.capacitance - blocks["output"]

    d2 = chain.diode.conduction_drop(blocks["front_charge"], chain.node_capacitance, chain.half_period)
    turn_off = blocks["high1"] - blocks["end2"] - d2
    return replace(chain, ds=ds, stack_parasitic=stack_parasitic, turn_off_loss=turn_off)


def write_records(folder, chain, args, sensitivity, response, cpu):
    """Output against load (model curve, transistor points where asked) and rejection against
    frequency, as CSV files in the run folder. A transistor point that has not settled is
    written with its drift and flagged, not dropped."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    loads = np.round(np.arange(0.2e-6, 6.01e-6, 0.2e-6), 12)
    with open(folder / "load_model.csv", "w") as out:
        out.write("load_ua,vpump_v\n")
        for load in loads:
            out.write(f"{load * 1e6:.2f},{chain.output(load / CHAINS):.5f}\n")

    figures = []
    points = [float(x) for x in args.transistor_loads.split(",") if x]
    if corner in args.transistor_corners.split(","):
        decks = {f"unregulated_{i}": transistor_deck(f"unregulated_{i}", chain, args.length, load)
                 for i, load in enumerate(points)}
        with ThreadPoolExecutor(max_workers=max(1, args.runs)) as pool:
            futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
            seconds = {name: future.result() for name, future in futures.items()}
        with open(folder / "load_transistors.csv", "w") as out:
            out.write("load_ua,model_v,transistor_v,drift_mv,settled,cpu_s\n")
            for i, load in enumerate(points):
                name = f"unregulated_{i}"
                value, drift, _ = read_unregulated(folder, name, args.length, args.window, chain.vdd)
                model = chain.output(load / CHAINS)
                settled = abs(drift) <= DRIFT_LIMIT * value
                out.write(f"{load * 1e6:.2f},{model:.5f},{value:.5f},{drift * 1e3:.2f},"
                          f"{'yes' if settled else 'no'},{seconds[name]:.1f}\n")
                label = f"{load * 1e6:g}ua".replace(".", "p")
                figures += [(f"transistor_vpump_{label}_v", value), (f"model_vpump_{label}_v", model),
                            (f"error_{label}_pct", 100 * (model - value) / value)]
                cpu[name] = seconds[name]

    frequencies = np.logspace(1, 6, 51)
    rejection = rejection_against_frequency(sensitivity, response, frequencies)
    with open(folder / "rejection.csv", "w") as out:
        out.write("frequency_hz,rejection_db\n")
        for frequency, value in zip(frequencies, rejection):
            out.write(f"{frequency:.6g},{value:.3f}\n")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--length", type=float, default=60e-6, help="transistor run, s")
    parser.add_argument("--window", type=float, default=10e-6, help="averaging window, s")
    parser.add_argument("--stage-periods", type=int, default=16)
    parser.add_argument("--records", action="store_true",
                        help="write the output against load and the rejection against frequency")
    parser.add_argument("--transistor-loads", default="",
                        help="loads, A, comma separated, of extra transistor runs for the load record")
    parser.add_argument("--transistor-corners", default="tt,ss_cold",
                        help="corners at which the extra transistor runs are made")
    parser.add_argument("--runs", type=int, default=1, help="extra transistor runs at once")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICE_INIT)
    cpu = {}
    k = 7

    # blocks that need nothing from the model
    cpu.update(run_all(folder, {"diode": diode_deck(vdd), "coupling": coupling_deck(vdd),
                                "filter": filter_deck(vdd, VREF / 0.3)}))
    diode = read_diode(folder)
    a, capacitance, plate = read_coupling(folder)
    ratio, divider, reservoir, response = read_filter(folder)
    trip = VREF / ratio

    # first estimate with the plate of C7 alone as the stage's parasitic, beside the comparator
    # runs, then the blocks again on the levels of the first measured chain
    estimate = Chain(vdd, k, FREQUENCY, capacitance, a, 0.0, diode, plate, OUTPUT_CAPACITANCE / CHAINS)
    cpu.update(run_all(folder, {name: comparator_deck(vdd, shift, trip, name)
                                for name, shift in (("comparator_low", -0.025), ("comparator_high", 0.025))}))
    trip_shift = (read_trip(folder, "comparator_high") - read_trip(folder, "comparator_low")) / 0.05
    first_run = run_blocks(folder, estimate, args.stage_periods)

    # A series stage that does not stack leaves no model to build. Its switch drops are still
    # printed, so series_switch_drop is judged, and error_pct is left out, so its row fails
    # as not measured.
    try:
        first = chain_from_blocks(estimate, first_run)
        stage_run = run_blocks(folder, first, args.stage_periods)
        chain = chain_from_blocks(first, stage_run)
    except ValueError as error:
        print(f"no model from the block runs: {error}", file=sys.stderr)
        switch = [("switch_drop_v", first_run["s1"] + first_run["s2"]), ("s1_drop_v", first_run["s1"]),
                  ("s2_drop_v", first_run["s2"]), ("stage_draw_pc", first_run["draw"] * 1e12)]
        sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in switch))
        return
    for name in ("stage", "front"):
        cpu[name] = first_run["seconds"][name] + stage_run["seconds"][name]

    # transistors from the model's own levels
    cpu["unregulated"] = run_deck(folder, "unregulated", transistor_deck("unregulated", chain, args.length))
    transistors, drift, levels = read_unregulated(folder, "unregulated", args.length, args.window, vdd)

    model = chain.output(CHAIN_CURRENT)
    error_pct = 100 * (model - transistors) / transistors
    low6, front, drops = chain.solve(CHAIN_CURRENT)
    model_levels, model_high6, _ = chain.node_levels(CHAIN_CURRENT)

    # regulated loop
    load = divider + SENSOR_CURRENT
    step = event_step(chain, trip, reservoir)
    ripple, period = sawtooth_ripple(step, load, reservoir, response)
    sensitivity = supply_sensitivity(chain, trip, reservoir, trip_shift)
    rejection = rejection_db(sensitivity, abs(response(TONE_HZ)))

    # plain chain beside the modified one
    v_d = chain.stage_drop(CHAIN_CURRENT)
    ideal = modified_ideal(vdd, k, v_d)
    plain_stages = dickson_stages_for(ideal, vdd, v_d)

    figures = [
        ("error_pct", abs(error_pct)), ("error_signed_pct", error_pct),
        ("transistor_vpump_v", transistors), ("transistor_drift_mv", drift * 1e3),
        ("model_vpump_v", model), ("vopen_v", chain.open_voltage(CHAIN_CURRENT)),
        ("rout_kohm", chain.resistance / 1e3), ("charge_loss_v", chain.charge_loss(CHAIN_CURRENT)),
        ("capacitance_pf", capacitance * 1e12), ("a", a),
        ("vd_v", v_d), ("vd1_v", drops[0]), ("vd2_v", drops[1]), ("vd7_v", drops[-2]), ("vdout_v", drops[-1]),
        ("front_charge_pc", front * 1e12), ("stage_draw_pc", stage_run["draw"] * 1e12),
        ("stack_parasitic_pf", chain.stack_parasitic * 1e12), ("plate_pf", plate * 1e12),
        ("ds_v", chain.ds), ("switch_drop_v", stage_run["s1"] + stage_run["s2"]),
        ("s1_drop_v", stage_run["s1"]), ("s2_drop_v", stage_run["s2"]),
        ("stage_drift_mv", stage_run["drift"] * 1e3), ("turn_off_loss_mv", chain.turn_off_loss * 1e3),
        ("front_loss_v", chain.front_loss), ("front_run_charge_pc", stage_run["front_charge"] * 1e12),
        ("model_node1_low_v", model_levels[0]), ("transistor_node1_low_v", levels["n1_low"]),
        ("model_node6_low_v", model_levels[-1]), ("transistor_node6_low_v", levels["n6_low"]),
        ("model_node6_high_v", model_high6), ("transistor_node6_high_v", levels["n6_high"]),
        ("trip_v", trip), ("event_step_mv", step * 1e3),
        ("event_period_us", period * 1e6), ("ripple_mv", ripple * 1e3),
        ("trip_shift_mv_per_v", trip_shift * 1e3), ("rejection_db", rejection),
        ("plain_stages", plain_stages), ("modified_stages", k),
        ("dickson_ideal_v", dickson_ideal(vdd, plain_stages, v_d)), ("modified_ideal_v", ideal),
    ]
    if args.records:
        figures += write_records(folder, chain, args, sensitivity, response, cpu)
    for name, seconds in cpu.items():
        figures.append((f"cpu_{name}_s", seconds))
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")

    # An unsettled transistor run leaves error_pct out, so its row fails as not measured
    # while the block figures are still judged.
    if abs(drift) > DRIFT_LIMIT * transistors:
        print(f"transistor run not settled: {drift * 1e3:.1f} mV over the last window, "
              "so error_pct is left out", file=sys.stderr)
        figures = [(name, value) for name, value in figures if name != "error_pct"]
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
