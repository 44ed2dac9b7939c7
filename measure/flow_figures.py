#!/usr/bin/env python3
"""Figures of a finished stock-flow run: violations, and the worst slack at each corner alone."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_LIBS = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}")


def last_count(text, pattern, source):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"{source}: no line matches {pattern!r}")
    return int(found[-1])


def route_drc(log, report):
    """Detailed routing's last violation count, which its report must agree with."""
    count = last_count(log, r"Number of violations = (\d+)", "detailed route log")
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type"))
    if listed != count:
        raise FlowError(f"the routing DRC report lists {listed} violations, its log says {count}")
    return count


def antennas(log):
    """Net and pin violations of the last antenna check after detailed routing."""
    nets = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "detailed route log")
    pins = last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "detailed route log")
    return nets, pins


def electrical(report):
    """Max slew, capacitance and fanout violations of the finish report."""
    counts = {}
    for name in ("slew", "cap", "fanout"):
        counts[name] = last_count(report, rf"max {name} violation count (\d+)", "finish report")
    return counts


def worst_slacks(log, corner):
    """Worst setup and hold slack, in ns, of one OpenSTA session."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: expected one 'worst slack {kind}' line, found {len(found)}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def corner_slack(corner, lib, results, constraints, openroad, out):
    env = dict(os.environ, CORNER_LIB=str(lib), ROUTED_ODB=str(results / "6_final.odb"),
               ROUTED_SPEF=str(results / "6_final.spef"), CONSTRAINTS=str(constraints))
    for path in (lib, results / "6_final.odb", results / "6_final.spef", constraints):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    script = Path(__file__).resolve().parent.parent / "flow" / "corner_slack.tcl"
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, env=env, timeout=600)
    log = result.stdout + result.stderr
    (out / f"slack_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", log, re.MULTILINE):
        raise FlowError(f"{corner}: openroad failed, log in {out / f'slack_{corner}.log'}")
    return worst_slacks(log, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", default="pump_ctrl")
    parser.add_argument("--constraints", default="flow/pump_ctrl.sdc")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    work = Path(args.work)
    tail = Path("sky130hd") / args.design / "base"
    reports, logs, results = (work / part / tail for part in ("reports", "logs", "results"))
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise FlowError("PDK_ROOT is not set")
        route_log = read_text(logs / "5_2_route.log")
        drc = route_drc(route_log, read_text(reports / "5_route_drc.rpt"))
        antenna_nets, antenna_pins = antennas(route_log)
        limits = electrical(read_text(reports / "6_finish.rpt"))

        slacks = {}
        for corner, name in CORNER_LIBS.items():
            slacks[corner] = corner_slack(corner, Path(pdk) / KIT_LIBS / name, results,
                                          Path(args.constraints), args.openroad, work)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        return 1

    print(f"routing drc {drc}, antenna nets {antenna_nets} (pins {antenna_pins}), "
          f"max slew {limits['slew']}, max cap {limits['cap']}, max fanout {limits['fanout']}")
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    print(f"violations = {drc + antenna_nets + sum(limits.values())}")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {min(setup, hold):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
