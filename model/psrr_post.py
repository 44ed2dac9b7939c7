#!/usr/bin/env python3
import math
import sys

import numpy as np

from measure import (PostParser, environment_float, fit_tone, need_vector, raw_path, read_raw,
                     run_post)


def measure(args):
    tone_hz = args.tone_hz if args.tone_hz is not None else environment_float("SIGNOFF_TONE_HZ")
    if tone_hz is None or not tone_hz > 0:
        raise ValueError("no tone frequency given (--tone-hz or $SIGNOFF_TONE_HZ)")

    vectors = read_raw(raw_path(args.raw, "psrr.raw"))
    time = need_vector(vectors, "time")
    vout = need_vector(vectors, "vout")
    vdd = need_vector(vectors, "vdd")

    # the window opens at the last sample on or before two periods from the end
    start = time[-1] - 2 / tone_hz
    if time[0] > start + 1e-9 / tone_hz:
        raise ValueError(f"trace is {time[-1] - time[0]:g} s long, "
                         f"shorter than two periods of {tone_hz:g} Hz")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    supply = fit_tone(time[first:], vdd[first:], tone_hz)
    output = fit_tone(time[first:], vout[first:], tone_hz)
    if not output.amplitude > 0:
        raise ValueError("no tone at vout")

    return [("tone_mv", supply.amplitude * 1e3), ("vout_tone_uv", output.amplitude * 1e6),
            ("rejection_db", 20 * math.log10(supply.amplitude / output.amplitude))]


def main(argv=None):
    parser = PostParser(description="supply rejection of the psrr bench")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/psrr.raw)")
    parser.add_argument("--tone-hz", type=float, metavar="HZ",
                        help="supply tone frequency (default $SIGNOFF_TONE_HZ)")
    return run_post(measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
