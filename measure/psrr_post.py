#!/usr/bin/env python3
import cmath
import math
import os
import sys

import numpy as np

from measure import PostParser, environment_float, fit_tone, need_vectors, read_raw, run_post


def phasor(tone):
    return tone.amplitude * cmath.exp(1j * tone.phase)


def tone_start(vectors, name):
    marks = need_vectors(vectors, "start_mark")[0]
    if not np.all(marks == marks[0]):
        raise ValueError(f"start_mark of {name} is not one value")
    return float(marks[0])


def window_fits(vectors, name, start, stop, tone_hz):
    time, vout, vdd = need_vectors(vectors, "time", "vout", "vdd")
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"{name} ends at {time[-1]:g} s, before two tone periods after the "
                         f"tone's start at {start:g} s")

    # the window opens at the last sample on or before the tone's start
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop * (1 - 1e-9), side="left")) + 1
    part = slice(first, last)
    return fit_tone(time[part], vdd[part], tone_hz), fit_tone(time[part], vout[part], tone_hz)


def same_until(plus, minus, start):
    """Both runs hold the same supply up to the tone's start, so nothing else differs."""
    time = plus["time"]
    before = time < start
    if np.count_nonzero(before) < 2:
        raise ValueError(f"no samples before the tone's start at {start:g} s")
    other = np.interp(time[before], minus["time"], minus["vdd"])
    spread = float(np.max(np.abs(plus["vdd"][before] - other)))
    if spread > 1e-6:
        raise ValueError(f"the two runs' supplies differ by {spread:g} V before the tone's start")


def measure(args):
    tone_hz = args.tone_hz if args.tone_hz is not None else environment_float("SIGNOFF_TONE_HZ")
    if tone_hz is None or not tone_hz > 0:
        raise ValueError("no tone frequency given (--tone-hz or $SIGNOFF_TONE_HZ)")

    folder = os.environ.get("SIGNOFF_DIR", "")
    paths = [args.raw_plus or os.path.join(folder, "psrr_plus.raw"),
             args.raw_minus or os.path.join(folder, "psrr_minus.raw")]
    if not folder and not (args.raw_plus and args.raw_minus):
        raise ValueError("no --raw-plus and --raw-minus given and $SIGNOFF_DIR is not set")
    plus, minus = (read_raw(path) for path in paths)

    start = tone_start(plus, paths[0])
    if tone_start(minus, paths[1]) != start:
        raise ValueError("the two runs give different tone starts")
    stop = start + 2 / tone_hz
    same_until(plus, minus, start)
    supply_plus, output_plus = window_fits(plus, paths[0], start, stop, tone_hz)
    supply_minus, output_minus = window_fits(minus, paths[1], start, stop, tone_hz)

    # half the difference keeps what follows the tone, and drops ripple and drift that do not
    supply = abs(phasor(supply_plus) - phasor(supply_minus)) / 2
    output = abs(phasor(output_plus) - phasor(output_minus)) / 2
    if not output > 0 or not output_plus.amplitude > 0:
        raise ValueError("no tone at vout")

    return [("tone_start_us", start * 1e6), ("tone_mv", supply * 1e3),
            ("vout_tone_uv", output * 1e6),
            ("rejection_db", 20 * math.log10(supply / output)),
            ("rejection_single_db",
             20 * math.log10(supply_plus.amplitude / output_plus.amplitude))]


def main(argv=None):
    parser = PostParser(description="supply rejection of the psrr bench, from two runs with "
                                    "the tone's sign reversed")
    parser.add_argument("--raw-plus", help="raw file (default $SIGNOFF_DIR/psrr_plus.raw)")
    parser.add_argument("--raw-minus", help="raw file (default $SIGNOFF_DIR/psrr_minus.raw)")
    parser.add_argument("--tone-hz", type=float, metavar="HZ",
                        help="supply tone frequency (default $SIGNOFF_TONE_HZ)")
    return run_post(measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
