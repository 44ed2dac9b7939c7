#!/usr/bin/env python3
import sys

import numpy as np

from measure import (PostParser, burst_starts, logic_threshold, event_span, need_current,
                     need_vectors, raw_path, read_raw, run_post, window_mean)


def regulation_start(time, ready, threshold):
    high = (ready >= threshold).nonzero()[0]
    if high.size == 0:
        raise ValueError("ready never rises: the controller did not enter regulation")
    if not np.all(ready[high[0]:] >= threshold):
        raise ValueError("ready falls again after the controller enters regulation")
    return float(time[high[0]])


def longest_high(time, signal, threshold):
    high = np.concatenate(([False], signal >= threshold, [False]))
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if edges.size == 0:
        return 0.0
    return float(np.max(time[edges[1::2] - 1] - time[edges[0::2]]))


def last_cycle(time, clock, compare, start, period, threshold):
    """Starts of the last two events after start, the first of them a trip from above.

    The first event must follow a whole period of cmp high since start or the event before
    it, so that the controller sampled vpump above its trip. Otherwise the event lifted
    vpump from below the trip, or from a start that the comparator read low at once, and
    the cycle after it is no regulated one.
    """
    bursts = burst_starts(time, clock, start, period, threshold)
    if len(bursts) < 2:
        raise ValueError(f"{len(bursts)} events after regulation starts, so no whole cycle")
    opens = bursts[-3] if len(bursts) > 2 else start
    before = (time >= opens) & (time <= bursts[-2])
    if longest_high(time[before], compare[before], threshold) < period:
        raise ValueError(f"cmp is not high for a whole period before the event at "
                         f"{bursts[-2]:g} s, so the cycle after it starts below the trip")
    return bursts[-2], bursts[-1]


def measure(args):
    threshold = logic_threshold(args.vdd)

    vectors = read_raw(raw_path(args.raw, "mismatch.raw"))
    time, vpump, vout, clock, compare, ready = need_vectors(
        vectors, "time", "vpump", "vout", "xdut.clk_a", "xdut.cmp", "ready")
    current = need_current(vectors, "ifilter")

    # the reservoir's mean over the last whole cycle holds the shape of the rise and the droop
    regulating = regulation_start(time, ready, threshold)
    begin, end_cycle = last_cycle(time, clock, compare, regulating, args.period, threshold)
    trip, top = event_span(time, vpump, clock, begin - args.period / 2, args.period, threshold)
    cycle = window_mean(time, vpump, begin, end_cycle)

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
