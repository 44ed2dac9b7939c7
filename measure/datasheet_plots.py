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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-raw", required=True, help="loop.raw of make sim")
    parser.add_argument("--regulation-raw", required=True, help="mismatch.raw of make regulation")
    parser.add_argument("--window-start", type=float, default=0.0)
    parser.add_argument("--commit", required=True, help="the commit that the runs simulated")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    made = f"measure/datasheet_plots.py, commit {args.commit}, extracted core"
    start_up(args.start_raw, out / "start_up.png", f"make sim at tt, {made}")
    ripple(args.regulation_raw, out / "ripple.png", args.window_start, f"make regulation at tt, {made}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
