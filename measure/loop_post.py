#!/usr/bin/env python3
import sys

import numpy as np

from measure import (PostParser, events_between, largest_step, logic_threshold, need_current,
                     need_vectors, raw_path, read_raw, ripple_pp, rise_times, run_post, settle_time,
                     value_at_fall, window_mean)
from stress_post import read_devices, well_forward


def measure(args):
    threshold = logic_threshold(args.vdd)

    vectors = read_raw(raw_path(args.raw, "loop.raw"))
    time, vout, vpump, bypass, clock, compare = need_vectors(
        vectors, "time", "vout", "vpump", "xdut.byp", "xdut.clk_a", "xdut.cmp")
    supply = need_current(vectors, "isupply")
    divider = need_current(vectors, "idivider")

    # regulated window, from one start to the end of the run
    end = time[-1]
    start = args.window_start
    if not start < end:
        raise ValueError(f"regulated window starts at {start:g} s, "
                         f"at or after the end of the trace ({end:g} s)")
    final = window_mean(time, vout, start, end)
    ripple = ripple_pp(time, vout, start, end)
    idd = -window_mean(time, supply, start, end)
    idiv = abs(window_mean(time, divider, start, end))

    # events split at each rise of cmp, which ends the event before it
    window = time >= start
    marks = rise_times(time[window], compare[window], threshold)
    pulses = rise_times(time[window], clock[window], threshold)
    events = events_between(pulses, marks)
    firsts = [event[0] for event in events if event]
    if not firsts:
        raise ValueError("no xdut.clk_a pulse between two rises of xdut.cmp in the window")
    step = largest_step(time, vpump, firsts, end)

    # vout at the same phase of the first and last whole event, so the sawtooth cancels
    drift = float(np.interp(marks[-1], time, vout) - np.interp(marks[0], time, vout))

    settle = settle_time(time, vout, args.enable_at, final, 0.01)

    # the search starts at enable, so a reset glitch on byp before it is never taken
    running = time >= args.enable_at
    handover = value_at_fall(time[running], bypass[running], vout[running], threshold) - final

    well = well_forward(read_devices(args), vectors)

    return [("vout_v", final), ("ripple_mv", ripple * 1e3), ("idd_ua", idd * 1e6),
            ("idiv_ua", idiv * 1e6), ("settle_us", settle * 1e6),
            ("pulses_per_event", max(len(event) for event in events)),
            ("event_step_mv", step * 1e3), ("window_drift_mv", drift * 1e3),
            ("handover_mv", handover * 1e3), ("well_forward_mv", well[0] * 1e3)]


def main(argv=None):
    parser = PostParser(description="figures of the loop bench")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/loop.raw)")
    parser.add_argument("--deck", help="expanded deck (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--cells", help="cell definitions (default $SIGNOFF_DIR/cells.spice)")
    parser.add_argument("--top", default="xdut", help="instance of the IP in the deck")
    parser.add_argument("--enable-at", type=float, default=0.0, metavar="SECONDS")
    parser.add_argument("--window-start", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--vdd", type=float, metavar="VOLTS",
                        help="logic supply, threshold at half of it (default $SIGNOFF_VDD)")
    return run_post(measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
