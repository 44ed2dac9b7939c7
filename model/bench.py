#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "measure"))

from measure import read_raw, need_vector  # noqa: E402
from model.pump import (Chain, DiodeTable, event_step, modified_chain, open_voltage,  # noqa: E402
                        dickson_ideal, dickson_stages_for, modified_ideal, rejection_db,
                        sawtooth_ripple, supply_sensitivity)

FREQUENCY = 1e6
LOAD = 1.2e-6
CHAINS = 2
VREF = 1.2
SENSOR_CURRENT = 100e-9
TONE_HZ = 10e3
RUNS = 4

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


def level_lines(suffix, vdd, levels, stack):
    # the clock starts low, so clka is low and clkb high at the first point
    lines = []
    for stage, level in enumerate(levels, start=1):
        lines.append(f"v(n{stage}{suffix})={level + (vdd if stage % 2 else 0):.4f}")
    lines.append(f"v(n7{suffix})={levels[-1] + stack:.4f} v(b7{suffix})={levels[-1]:.4f}")
    return ".ic " + " ".join(lines) + "\n"


def stage_deck(vdd, levels, stack, vpump, chain_current, periods):
    """The series stage of the drawn chain, its own clock driver and the real boost drive,
    with nodes 1 to 6 held by sources that follow the plates at the stage equation's levels."""
    forced = ""
    for stage, level in enumerate(levels, start=1):
        clock = "clkb" if stage % 2 else "clka"
        forced += f"bnode{stage} n{stage} 0 v={level:.4f}+v({clock})\n"
    end = periods * 1e-6 + 0.5e-6
    return (f"* model block: series stage of the drawn chain on held stage nodes\n{header()}"
            f"vsupply supply 0 {vdd}\nrsupply supply vdd 1\n"
            f"vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)\nrclock clock_source clk 1k\n"
            + clock_lines("driver", "clk", "clka", "clkb") + forced
            + chain_instance("chain", "", **{f"n{stage}": f"n{stage}" for stage in range(1, 7)})
            + f"iload vpump 0 {chain_current}\ncload vpump 0 20p\n"
            + f".ic v(n7)={levels[-1] + stack:.4f} v(b7)={levels[-1]:.4f} "
              f"v(vpump)={vpump:.4f} v(boost)={levels[-1] + vdd:.4f}\n"
            + f".tran 10n {end * 1e6:.2f}u 0 20n\n.control\nrun\n"
              "write stage.raw v(n6) v(b7) v(clka) v(clkb) v(vpump)\n.endc\n.end\n")


def transistor_deck(vdd, levels, stack, vpump, length):
    """Both drawn chains with their drivers, clock never gated, the row's load, from the
    model's levels, which only shorten the settling."""
    return (f"* model bench: unregulated output of both chains at 1.2 uA\n{header()}"
            f"vsupply supply 0 {vdd}\nrsupply supply vdd 1\n"
            f"vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)\nrclock clock_source clk 1k\n"
            + clock_lines("drva", "clk", "clka_a", "clkb_a") + clock_lines("drvb", "clk", "clka_b", "clkb_b")
            + chain_instance("chaina", "_a", clka="clka_a", clkb="clkb_a")
            + chain_instance("chainb", "_b", clka="clka_b", clkb="clkb_b")
            + level_lines("_a", vdd, levels, stack) + level_lines("_b", vdd, levels, stack)
            + f".ic v(vpump)={vpump:.4f}\n"
            + f"iload vpump 0 {LOAD}\ncload vpump 0 20p\nrbleed vpump 0 1g\n"
            + f".tran 10n {length * 1e6:.1f}u 0 100n\n.control\nrun\nwrite unregulated.raw v(vpump)\n.endc\n.end\n")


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


def run_all(folder, decks):
    with ThreadPoolExecutor(max_workers=min(RUNS, len(decks))) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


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


def read_stage(folder, vdd, periods):
    vectors = read_raw(folder / "stage.raw")
    time, node6, plate, clka, clkb = (need_vector(vectors, key) for key in ("time", "n6", "b7", "clka", "clkb"))
    start = (periods - 3) * 1e-6
    stack_ends = falling_edges(time, clkb, 0.9 * vdd, start)
    charge_ends = falling_edges(time, clka, 0.9 * vdd, start)
    if len(stack_ends) < 3 or len(charge_ends) < 3:
        raise ValueError("stage run has fewer than three clock periods to measure")
    s2 = phase_value(time, node6 - plate, stack_ends[-3:], 5e-9)
    s1 = phase_value(time, plate, charge_ends[-3:], 5e-9)
    return s1, s2


def read_unregulated(folder, length, window):
    vectors = read_raw(folder / "unregulated.raw")
    time, vpump = need_vector(vectors, "time"), need_vector(vectors, "vpump")

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise ValueError("unregulated run too short for its windows")
        return float(np.trapezoid(vpump[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    last = mean(length - window, length)
    earlier = mean(length - 2 * window, length - window)
    return last, last - earlier


# the model at one corner

def plate_loss(chain, parasitic, plate, load):
    """Output lost to charging the switched plate b7 from node 6 every period, by the
    charge-sharing recursion with and without the plate's capacitance."""
    outputs = []
    for capacitance in (1e-18, plate):
        network = modified_chain(chain.vdd, chain.k, chain.capacitance, parasitic,
                                 chain.stage_drop(load), 20e-12, plate_parasitic=capacitance)
        history = network.run({name: 0.0 for name in network.floating}, 2500,
                              drain={"vpump": load / chain.frequency})
        outputs.append(history[-1]["vpump"])
    return outputs[0] - outputs[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--length", type=float, default=120e-6, help="transistor run, s")
    parser.add_argument("--window", type=float, default=10e-6, help="averaging window, s")
    parser.add_argument("--stage-periods", type=int, default=12)
    parser.add_argument("--loads", default="", help="extra loads, A, comma separated, printed as curve")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = {}
    chain_current = LOAD / CHAINS

    # blocks that need nothing from the model
    cpu.update(run_all(folder, {"diode": diode_deck(vdd), "coupling": coupling_deck(vdd),
                                "filter": filter_deck(vdd, VREF / 0.3)}))
    diode = read_diode(folder)
    a, capacitance, plate = read_coupling(folder)
    ratio, divider, reservoir, response = read_filter(folder)
    k = 7
    trip = VREF / ratio

    # the stage's levels from the equation, then the series stage, comparator and transistors
    bare = Chain(vdd, k, FREQUENCY, capacitance, a, 0.0, diode)
    levels, stack = bare.node_levels(chain_current)
    start = bare.output(chain_current)
    cpu.update(run_all(folder, {
        "stage": stage_deck(vdd, levels, stack, start, chain_current, args.stage_periods),
        "comparator_low": comparator_deck(vdd, -0.025, trip, "comparator_low"),
        "comparator_high": comparator_deck(vdd, 0.025, trip, "comparator_high"),
        "unregulated": transistor_deck(vdd, levels, stack, start, args.length)}))
    s1, s2 = read_stage(folder, vdd, args.stage_periods)
    trip_shift = (read_trip(folder, "comparator_high") - read_trip(folder, "comparator_low")) / 0.05
    transistors, drift = read_unregulated(folder, args.length, args.window)

    parasitic = capacitance * (1 - a) / a
    switched = Chain(vdd, k, FREQUENCY, capacitance, a, s1 + s2, diode)
    ds = s1 + s2 + plate_loss(switched, parasitic, plate, chain_current)
    chain = Chain(vdd, k, FREQUENCY, capacitance, a, ds, diode)
    model = chain.output(chain_current)
    error_pct = 100 * (model - transistors) / transistors

    # regulated loop
    load = divider + SENSOR_CURRENT
    step = event_step(chain, trip, reservoir)
    ripple, period = sawtooth_ripple(step, load, reservoir, response)
    sensitivity = supply_sensitivity(chain, trip, reservoir, trip_shift)
    rejection = rejection_db(sensitivity, abs(response(TONE_HZ)))

    # plain chain beside the modified one
    v_d = chain.stage_drop(chain_current)
    ideal = modified_ideal(vdd, k, v_d)
    plain_stages = dickson_stages_for(ideal, vdd, v_d)

    figures = [
        ("error_pct", error_pct), ("transistor_vpump_v", transistors), ("transistor_drift_mv", drift * 1e3),
        ("model_vpump_v", model), ("vopen_v", chain.open_voltage(chain_current)),
        ("rout_kohm", chain.resistance / 1e3), ("capacitance_pf", capacitance * 1e12),
        ("vd_v", v_d), ("a", a), ("ds_v", ds), ("switch_drop_v", s1 + s2), ("s1_drop_v", s1),
        ("s2_drop_v", s2),
        ("plate_pf", plate * 1e12), ("trip_v", trip), ("event_step_mv", step * 1e3),
        ("event_period_us", period * 1e6), ("ripple_mv", ripple * 1e3),
        ("trip_shift_mv_per_v", trip_shift * 1e3), ("rejection_db", rejection),
        ("plain_stages", plain_stages), ("modified_stages", k),
        ("dickson_ideal_v", dickson_ideal(vdd, plain_stages, v_d)), ("modified_ideal_v", ideal),
    ]
    for value in (float(x) for x in args.loads.split(",") if x):
        figures.append((f"model_vpump_{value * 1e6:g}ua_v".replace(".", "p"), chain.output(value / CHAINS)))
    for name, seconds in cpu.items():
        figures.append((f"cpu_{name}_s", seconds))
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    if abs(drift) > 0.002 * transistors:
        raise BenchError(f"transistor run not settled: {drift * 1e3:.1f} mV over the last window")
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
