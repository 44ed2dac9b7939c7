#!/usr/bin/env python3
"""Run the controller's testbench in Icarus on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def read_counts(log, view):
    """Take the bench's closing counts from its log; any missing or repeated line is an error."""
    counts = {}
    done = False
    for line in log.splitlines():
        words = line.split()
        if words == ["bench", "done"]:
            done = True
        elif len(words) >= 1 and words[0] in FIGURES:
            if len(words) != 2 or not re.fullmatch(r"\d+", words[1]):
                raise BenchError(f"{view}: unreadable line {line!r}")
            if words[0] in counts:
                raise BenchError(f"{view}: {words[0]} printed twice")
            counts[words[0]] = int(words[1])
    if not done:
        raise BenchError(f"{view}: the bench did not reach its end")
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise BenchError(f"{view}: no {' or '.join(missing)} line")
    return counts


def sources(view, root, netlist):
    bench = [str(root / "bench" / "pump_ctrl_tb.sv")]
    if view == "rtl":
        return [], bench + [str(root / "rtl" / "pump_ctrl.sv")]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    cells = [Path(pdk) / CELL_DIR / name for name in CELL_MODELS]
    for path in cells + [netlist]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [str(path) for path in cells] + [str(netlist)] + bench


def run_view(view, root, netlist, out, iverilog, vvp):
    defines, files = sources(view, root, netlist)
    image = out / f"{view}.vvp"
    compile_command = [iverilog, "-g2012", "-o", str(image), "-s", "pump_ctrl_tb", *defines, *files]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (out / f"{view}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{view}: iverilog exited with {result.returncode}\n{result.stderr}")

    try:
        result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{view}: vvp ran past {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (out / f"{view}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{view}: vvp exited with {result.returncode}\n{log[-2000:]}")
    return read_counts(log, view), log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/pump_ctrl.v")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--views", default="rtl,netlist")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)

    root = Path(__file__).resolve().parent.parent
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    views = [view for view in args.views.split(",") if view]
    if not views or any(view not in ("rtl", "netlist") for view in views):
        print(f"unknown views {args.views!r}", file=sys.stderr)
        return 2

    totals = dict.fromkeys(FIGURES, 0)
    try:
        for view in views:
            counts, log = run_view(view, root, Path(args.netlist), out, args.iverilog, args.vvp)
            for line in log.splitlines():
                if line.startswith("check ") or line.startswith("unknown mask"):
                    print(f"{view}: {line}")
            print(f"{view}: {counts['failures']} failures, {counts['unknown_outputs']} unknown outputs")
            for name in FIGURES:
                totals[name] += counts[name]
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
