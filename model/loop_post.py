#!/usr/bin/env python3
import sys

from measure import (PostParser, logic_threshold, need_vectors, pulse_bursts, raw_path,
                     read_raw, ripple_pp, run_post, settle_time, value_at_fall, window_mean)


def measure(args):
    threshold = logic_threshold(args.vdd)

    vectors = read_raw(raw_path(args.raw, "loop.raw"))
    time, vout, bypass, clock = need_vectors(vectors, "time", "vout", "xdut.byp", "xdut.clk_a")

    end = time[-1]
    if not args.window_start < end:
        raise ValueError(f"regulated window starts at {args.window_start:g} s, "
                         f"at or after the end of the trace ({end:g} s)")
    final = window_mean(time, vout, args.window_start, end)

    settle = settle_time(time, vout, args.enable_at, final, 0.01)
    ripple = ripple_pp(time, vout, args.window_start, end)

    # in regulation a passed period blocks the next, so pulses two periods apart are one event
    window = time >= args.window_start
    bursts = pulse_bursts(time[window], clock[window], args.period, threshold, gap=2.5)
    if not bursts:
        raise ValueError("no xdut.clk_a pulse in the regulated window")

    # the search starts at enable, so a reset glitch on byp before it is never taken
    running = time >= args.enable_at
    handover = value_at_fall(time[running], bypass[running], vout[running], threshold) - final

    return [("settle_us", settle * 1e6), ("ripple_mv", ripple * 1e3),
            ("pulses_per_event", max(bursts)), ("handover_mv", handover * 1e3)]


def main(argv=None):
    parser = PostParser(description="figures of the loop bench")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/loop.raw)")
    parser.add_argument("--enable-at", type=float, default=0.0, metavar="SECONDS")
    parser.add_argument("--window-start", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--period", type=float, default=1e-6, metavar="SECONDS")
    parser.add_argument("--vdd", type=float, metavar="VOLTS",
                        help="logic supply, threshold at half of it (default $SIGNOFF_VDD)")
    return run_post(measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
