#!/usr/bin/env python3
import sys

from measure import (PostParser, burst_starts, logic_threshold, event_span, need_current,
                     need_vectors, raw_path, read_raw, run_post, window_mean)


def rise_time(time, signal, threshold):
    above = signal >= threshold
    if above[0]:
        raise ValueError("ready is high from the start")
    hits = (~above[:-1] & above[1:]).nonzero()[0]
    if hits.size == 0:
        raise ValueError("ready never rises: the controller did not enter regulation")
    return float(time[hits[0] + 1])


def measure(args):
    threshold = logic_threshold(args.vdd)

    vectors = read_raw(raw_path(args.raw, "mismatch.raw"))
    time, vpump, vout, clock, ready = need_vectors(vectors, "time", "vpump", "vout",
                                                   "xdut.clk_a", "ready")
    current = need_current(vectors, "ifilter")

    regulating = rise_time(time, ready, threshold)
    # the reservoir's mean over the last whole cycle, between the last two events, holds the
    # shape of the rise and the droop; the first event after regulation starts is the climb
    # from the start level, so at least three events are needed
    bursts = burst_starts(time, clock, regulating, args.period, threshold)
    if len(bursts) < 3:
        raise ValueError(f"{len(bursts)} events after regulation starts, so no whole cycle "
                         f"after the climb")
    trip, top = event_span(time, vpump, clock, (bursts[-3] + bursts[-2]) / 2, args.period,
                           threshold)
    cycle = window_mean(time, vpump, bursts[-2], bursts[-1])

    end = time[-1]
    start = end - args.filter_window
    if start <= regulating:
        raise ValueError("the filter window opens before regulation")
    drop = window_mean(time, vpump - vout, start, end)
    flow = window_mean(time, current, start, end)
    if not abs(flow) > 0:
        raise ValueError("no current through R_f")
    filter_ohms = abs(drop / flow)

    return [("trip_v", trip), ("step_mv", (top - trip) * 1e3), ("filter_kohm", filter_ohms / 1e3),
            ("vout_v", cycle / (1 + filter_ohms / args.sensor_ohms))]


def main(argv=None):
    parser = PostParser(description="regulation point of one mismatch sample")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/mismatch.raw)")
    parser.add_argument("--period", type=float, default=1e-6, metavar="SECONDS")
    parser.add_argument("--sensor-ohms", type=float, default=40e6, metavar="OHMS")
    parser.add_argument("--filter-window", type=float, default=5e-6, metavar="SECONDS",
                        help="R_f is taken over this last part of the run")
    parser.add_argument("--vdd", type=float, metavar="VOLTS",
                        help="logic supply, threshold at half of it (default $SIGNOFF_VDD)")
    return run_post(measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
