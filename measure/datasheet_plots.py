#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/: make plots."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import need_vectors, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SIZE = (6.0, 3.4)


def finish(figure, path, note):
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def start_up(raw, out, note):
    vectors = read_raw(raw)
    time, vout, vpump, bypass = need_vectors(vectors, "time", "vout", "vpump", "xdut.byp")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time * 1e6, vpump, label="vpump", lw=0.8)
    axis.plot(time * 1e6, vout, label="vout", lw=1.2)
    axis.plot(time * 1e6, bypass, label="byp", lw=0.8, color="0.5")
    axis.set_xlabel("time (us), en rises at 2 us")
    axis.set_ylabel("V")
    axis.set_title("Start-up from enable, tt")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    finish(figure, out, note)


def ripple(raw, out, start, note):
    vectors = read_raw(raw)
    time, vout, vpump = need_vectors(vectors, "time", "vout", "vpump")
    window = time >= start
    if np.count_nonzero(window) < 10:
        raise ValueError(f"{raw}: fewer than ten points after {start:g} s")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    upper.plot(time[window] * 1e6, vpump[window] * 1e3 - 4000, lw=0.8, label="vpump")
    upper.set_ylabel("vpump - 4 V (mV)")
    upper.grid(alpha=0.3)
    upper.set_title("Regulated cycle, tt")
    lower.plot(time[window] * 1e6, (vout[window] - np.mean(vout[window])) * 1e3, lw=1.0,
               color="C1")
    lower.set_ylabel("vout - mean (mV)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    finish(figure, out, note)


def read_table(path, columns):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split(",") != columns:
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    rows = [line.split(",") for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(columns) for row in rows):
        raise ValueError(f"{path}: no rows, or a row of the wrong length")
    return rows


def load_curve(table, out, note):
    rows = read_table(table, ["corner", "source", "load_ua", "vpump_v"])
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(("tt", "ss_cold", "ff_hot")):
        model = [(float(r[2]), float(r[3])) for r in rows if r[0] == corner and r[1] == "model"]
        points = [(float(r[2]), float(r[3])) for r in rows if r[0] == corner and r[1] == "transistors"]
        if not model:
            raise ValueError(f"{table}: no model curve at {corner}")
        axis.plot(*zip(*model), color=f"C{index}", label=f"model, {corner}")
        if points:
            axis.plot(*zip(*points), "o", color=f"C{index}", ms=4, label=f"transistors, {corner}")
    axis.axhline(4.4, color="0.5", ls="--", lw=0.8)
    axis.axvline(1.2, color="0.5", ls=":", lw=0.8)
    axis.set_xlabel("load on vpump (uA)")
    axis.set_ylabel("unregulated vpump (V)")
    axis.set_title("Unregulated output of both chains against load")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    finish(figure, out, note)


# worst tone start of the psrr phase record (signoff/records/psrr_phases.md), extracted core
PSRR_RECORD = {"tt": [(1e4, 45.8), (1e5, 69.2)], "ss_cold": [(1e4, 49.1), (1e5, 67.3)],
               "ff_hot": [(1e4, 43.8), (1e5, 71.1)]}


def rejection_curve(table, out, note):
    rows = read_table(table, ["corner", "frequency_hz", "rejection_db"])
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(("tt", "ss_cold", "ff_hot")):
        curve = [(float(r[1]), float(r[2])) for r in rows if r[0] == corner]
        if not curve:
            raise ValueError(f"{table}: no curve at {corner}")
        axis.semilogx(*zip(*curve), color=f"C{index}", label=f"model, {corner}")
        axis.semilogx(*zip(*PSRR_RECORD[corner]), "o", color=f"C{index}", ms=4,
                      label=f"psrr record, {corner}")
    axis.axhline(40, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("supply tone (Hz)")
    axis.set_ylabel("rejection at vout (dB)")
    axis.set_title("Supply rejection against frequency")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    finish(figure, out, note)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-raw", required=True, help="loop.raw of make sim")
    parser.add_argument("--regulation-raw", required=True, help="mismatch.raw of make regulation")
    parser.add_argument("--window-start", type=float, default=0.0)
    parser.add_argument("--load-table", default=str(ROOT / "signoff" / "records" / "model_load.csv"))
    parser.add_argument("--rejection-table",
                        default=str(ROOT / "signoff" / "records" / "model_rejection.csv"))
    parser.add_argument("--commit", required=True, help="the commit that the runs simulated")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    made = f"measure/datasheet_plots.py, commit {args.commit}, extracted core"
    start_up(args.start_raw, out / "start_up.png", f"make sim at tt, {made}")
    ripple(args.regulation_raw, out / "ripple.png", args.window_start, f"make regulation at tt, {made}")
    record = "make model-records (signoff/records/model.md), measure/datasheet_plots.py"
    load_curve(args.load_table, out / "load.png", record)
    rejection_curve(args.rejection_table, out / "rejection.png", record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
