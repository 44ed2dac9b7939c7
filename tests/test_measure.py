import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from measure import (RawFileError, burst_starts, event_span, events_between, fit_tone,  # noqa: E402
                     largest_step, pulse_bursts, read_raw, ripple_pp, settle_time, value_at_fall,
                     vector_key)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOOP_POST = ROOT / "measure" / "loop_post.py"
PSRR_POST = ROOT / "measure" / "psrr_post.py"
MISMATCH_POST = ROOT / "measure" / "mismatch_post.py"

LOOP_FILES = ["--deck", str(CASES / "loop.cir"), "--cells", str(CASES / "loop_cells.spice")]
LOOP_ARGS = [*LOOP_FILES, "--enable-at", "10e-6", "--window-start", "145e-6", "--vdd", "1.8"]


# raw reader

@pytest.mark.parametrize("name, key", [
    ("v(vout)", "vout"), ("vout", "vout"), ("V(XDUT.BYP)", "xdut.byp"),
    ("v(xdut.byp)", "xdut.byp"), ("i(vdd)", "i(vdd)"), ("time", "time"),
])
def test_vector_names(name, key):
    assert vector_key(name) == key


def test_binary_transient():
    vectors = read_raw(CASES / "tran_binary.ngraw")
    assert sorted(vectors) == ["i(vin)", "in", "time", "xdut.mid"]
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(3e-6)
    knots = np.interp([0.5e-6, 1e-6, 1.5e-6, 2e-6, 3e-6], time, vectors["in"])
    assert knots == pytest.approx([0.5, 1.0, 0.25, -0.5, 0.25], abs=1e-12)
    assert vectors["xdut.mid"] == pytest.approx(vectors["in"] / 2, abs=1e-12)
    assert vectors["i(vin)"] == pytest.approx(-vectors["in"] / 2e3, abs=1e-15)


def test_ascii_matches_binary():
    binary = read_raw(CASES / "tran_binary.ngraw")
    ascii = read_raw(CASES / "tran_ascii.ngraw")
    assert sorted(ascii) == sorted(binary)
    for key in binary:
        assert ascii[key] == pytest.approx(binary[key], rel=1e-13, abs=1e-18)


@pytest.mark.parametrize("name", ["ac_binary.ngraw", "ac_ascii.ngraw"])
def test_complex_ac(name):
    vectors = read_raw(CASES / name)
    frequency = vectors["frequency"]
    assert not np.iscomplexobj(frequency)
    assert frequency == pytest.approx([500, 1000, 1500])
    assert vectors["acin"] == pytest.approx(np.ones(3))
    assert vectors["xac.mid"] == pytest.approx(1 / (1 + 1j * frequency / 1e3), abs=1e-12)


def test_loop_case_names():
    vectors = read_raw(CASES / "loop_ok.ngraw")
    assert sorted(vectors) == ["idivider", "isupply", "time", "vout", "vpump", "xdut.byp",
                               "xdut.clk_a", "xdut.cmp", "xdut.well"]


def cut_binary_byte(data):
    return data[:-4]


def cut_binary_point(data):
    return data[:-8 * 6]


def cut_binary_header(data):
    return data[:data.index(b"Binary:\n") + 8]


def cut_ascii_number(data):
    return data[:-6]


def cut_ascii_line(data):
    return data[:data.rstrip(b"\n").rindex(b"\n") + 1]


def cut_ascii_point(data):
    last = list(re.finditer(rb"\n\s*\d+\t", data))[-1]
    return data[:last.start() + 1]


def more_points(data):
    return re.sub(rb"No. Points: *(\d+)", lambda match: b"No. Points: %d" % (int(match[1]) + 1),
                  data)


def fewer_points(data):
    return re.sub(rb"No. Points: *(\d+)", lambda match: b"No. Points: %d" % (int(match[1]) - 1),
                  data)


def word_points(data):
    return re.sub(rb"No. Points: *\d+", b"No. Points: many", data)


def more_variables(data):
    return re.sub(rb"No. Variables: *(\d+)",
                  lambda match: b"No. Variables: %d" % (int(match[1]) + 1), data)


def drop_line(prefix):
    def edit(data):
        start = data.index(prefix)
        return data[:start] + data[data.index(b"\n", start) + 1:]
    edit.__name__ = "drop_" + prefix.decode().strip().strip(":").replace(". ", "_").lower()
    return edit


def letter_in_value(data):
    header_end = data.index(b"Values:\n") + 8
    return data[:header_end] + data[header_end:].replace(b"e-01", b"x-01", 1)


def nan_in_ascii(data):
    header_end = data.index(b"Values:\n") + 8
    return data[:header_end] + re.sub(rb"\t-?\d\.\d+e[+-]\d+", b"\tnan", data[header_end:], 1)


def nan_in_binary(data):
    return data[:-8] + np.array([np.nan]).tobytes()


def trailing_garbage(data):
    return data + b"\x00" * 3


@pytest.mark.parametrize("case, edit", [
    ("loop_ok.ngraw", cut_binary_byte),
    ("loop_ok.ngraw", cut_binary_point),
    ("loop_ok.ngraw", cut_binary_header),
    ("ac_binary.ngraw", cut_binary_byte),
    ("tran_ascii.ngraw", cut_ascii_number),
    ("tran_ascii.ngraw", cut_ascii_line),
    ("tran_ascii.ngraw", cut_ascii_point),
    ("ac_ascii.ngraw", cut_ascii_number),
    ("loop_ok.ngraw", more_points),
    ("loop_ok.ngraw", fewer_points),
    ("tran_ascii.ngraw", more_points),
    ("tran_ascii.ngraw", fewer_points),
    ("loop_ok.ngraw", word_points),
    ("tran_ascii.ngraw", more_variables),
    ("loop_ok.ngraw", drop_line(b"No. Variables:")),
    ("loop_ok.ngraw", drop_line(b"No. Points:")),
    ("loop_ok.ngraw", drop_line(b"Variables:\n")),
    ("loop_ok.ngraw", drop_line(b"Binary:")),
    ("tran_ascii.ngraw", drop_line(b"Values:")),
    ("tran_ascii.ngraw", letter_in_value),
    ("tran_ascii.ngraw", nan_in_ascii),
    ("loop_ok.ngraw", nan_in_binary),
    ("loop_ok.ngraw", trailing_garbage),
], ids=lambda value: value.__name__ if callable(value) else value)
def test_broken_raw_fails(tmp_path, case, edit):
    data = (CASES / case).read_bytes()
    broken = edit(data)
    assert broken != data
    path = tmp_path / "broken.raw"
    path.write_bytes(broken)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_deck_is_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(RawFileError):
        read_raw(path)


# tone fit

def uneven_time(start, stop, count, seed):
    generator = np.random.default_rng(seed)
    steps = generator.lognormal(0.0, 1.0, count)

    # a cluster of short steps, as ngspice takes around clock edges
    steps[count // 3: count // 3 + count // 5] *= 0.05
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return start + (time - start) * (stop - start) / (time[-1] - start)


def tone_trace(time, amplitude, phase, frequency, offset=1.8, drift=40.0):
    centre = (time[0] + time[-1]) / 2
    return (offset + drift * (time - centre)
            + amplitude * np.cos(2 * math.pi * frequency * time + phase))


@pytest.mark.parametrize("amplitude, phase", [(1e-3, 0.7), (0.3e-3, -2.2), (0.3e-3, 2.2)])
def test_fit_tone_amplitude_and_phase(amplitude, phase):
    frequency = 1e4
    time = uneven_time(310e-6, 310e-6 + 2.4 / frequency, 700, seed=5)
    tone = fit_tone(time, tone_trace(time, amplitude, phase, frequency), frequency)
    assert tone.amplitude == pytest.approx(amplitude, rel=0.01)
    assert abs(tone.phase - phase) < 0.01
    assert tone.offset == pytest.approx(1.8, abs=1e-9)
    assert tone.drift == pytest.approx(40.0, rel=1e-6)


def test_fit_tone_two_traces_keep_their_own_tone():
    frequency = 1e5
    time = uneven_time(0.0, 2 / frequency, 500, seed=11)
    supply = tone_trace(time, 50e-3, 0.4, frequency)
    output = tone_trace(time, 0.5e-3, -1.1, frequency, offset=4.0, drift=-3.0)
    supply_tone = fit_tone(time, supply, frequency)
    output_tone = fit_tone(time, output, frequency)
    assert supply_tone.amplitude == pytest.approx(50e-3, rel=0.01)
    assert output_tone.amplitude == pytest.approx(0.5e-3, rel=0.01)
    assert abs(supply_tone.phase - 0.4) < 0.01
    assert abs(output_tone.phase + 1.1) < 0.01


def test_fit_tone_weights_uneven_steps():
    frequency = 1e4
    time = uneven_time(0.0, 2 / frequency, 600, seed=3)
    centre = (time[0] + time[-1]) / 2

    # a ripple at three times the tone, even about the window centre, is orthogonal to every
    # fitted term over time but not over samples, so only a time-weighted fit ignores it
    ripple = 0.5e-3 * np.cos(2 * math.pi * 3 * frequency * (time - centre))
    trace = tone_trace(time, 1e-3, 1.2, frequency) + ripple
    tone = fit_tone(time, trace, frequency)
    assert tone.amplitude == pytest.approx(1e-3, rel=0.01)
    assert abs(tone.phase - 1.2) < 0.01


def test_fit_tone_needs_two_periods():
    frequency = 1e4
    time = np.linspace(0.0, 1.9 / frequency, 400)
    with pytest.raises(ValueError):
        fit_tone(time, tone_trace(time, 1e-3, 0.0, frequency), frequency)
    time = np.linspace(0.0, 2 / frequency, 400)
    assert fit_tone(time, tone_trace(time, 1e-3, 0.0, frequency), frequency).amplitude == \
        pytest.approx(1e-3, rel=1e-6)


# ripple and settling

def knots(points, step=0.1):
    times, values = zip(*points)
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, values)


@pytest.mark.parametrize("points, expected", [
    ([(0, 10), (1, 10), (2, 0), (4, 3), (6, -1), (8, 0), (9, -10), (10, -10)], 4.0),
    ([(0, 10), (1, 10), (2, 0), (4, -3), (6, 1), (8, 0), (9, -10), (10, -10)], 4.0),
    ([(0, 10), (1, 10), (2, 0), (4, 0.5), (6, -2), (8, 0), (9, -10), (10, -10)], 2.5),
])
def test_ripple_pp(points, expected):
    time, trace = knots(points)
    assert ripple_pp(time, trace, 2.0, 8.0) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("points, expected", [
    # overshoot then undershoot: last entry through 0.98 on the way up at 38
    ([(0, 0), (10, 0), (20, 1.3), (30, 0.9), (40, 1.0), (100, 1.0)], 28.0),
    # undershoot then overshoot: last entry through 1.02 on the way down at 46
    ([(0, 0), (10, 0), (20, 0.95), (30, 1.1), (50, 1.0), (100, 1.0)], 36.0),
    # inside the band from the start
    ([(0, 0), (10, 1.01), (100, 1.0)], 0.0),
])
def test_settle_time(points, expected):
    time, trace = knots(points)
    assert settle_time(time, trace, 10.0, 1.0, 0.02) == pytest.approx(expected, abs=1e-9)


def test_settle_time_ignores_what_comes_before_start():
    time, trace = knots([(0, 5), (9, 5), (10, 0), (20, 1.0), (100, 1.0)])
    assert settle_time(time, trace, 10.0, 1.0, 0.02) == pytest.approx(9.8, abs=1e-9)


def test_settle_time_fails_outside_band():
    time, trace = knots([(0, 0), (10, 0), (20, 1.0), (90, 1.0), (100, 1.05)])
    with pytest.raises(ValueError):
        settle_time(time, trace, 10.0, 1.0, 0.02)


# clock bursts and edges

def clock(rises, period=1e-6, high=1.8, edge=5e-9, stop=None):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (rise + period / 2 - edge / 2, high), (rise + period / 2 + edge / 2, 0.0)]
    points.append((stop or rises[-1] + 5 * period, 0.0))
    breakpoints, values = zip(*points)
    time = np.union1d(np.linspace(0.0, points[-1][0], 2001), breakpoints)
    return time, np.interp(time, breakpoints, values)


@pytest.mark.parametrize("rises, expected", [
    ([1, 2, 3, 4, 5, 7, 8], [5, 2]),
    ([1, 2, 4, 5, 6, 7, 8], [2, 5]),
    ([1, 10, 11, 12, 13, 20], [1, 4, 1]),
])
def test_pulse_bursts(rises, expected):
    time, signal = clock([rise * 1e-6 for rise in rises])
    assert pulse_bursts(time, signal, 1e-6, 0.9) == expected


@pytest.mark.parametrize("rises, expected", [
    ([1, 3, 5, 9, 11], [3, 2]),
    ([1, 3, 7, 9, 11, 13], [2, 4]),
])
def test_pulse_bursts_every_other_period(rises, expected):
    time, signal = clock([rise * 1e-6 for rise in rises])
    assert pulse_bursts(time, signal, 1e-6, 0.9, gap=2.5) == expected
    assert pulse_bursts(time, signal, 1e-6, 0.9) == [1] * len(rises)


def test_pulse_bursts_without_pulses():
    time = np.linspace(0.0, 1e-5, 101)
    assert pulse_bursts(time, np.zeros_like(time), 1e-6, 0.9) == []


def test_value_at_fall_takes_first_falling_edge():
    time, signal = clock([1e-6, 5e-6], period=4e-6, stop=12e-6)
    trace = 1e6 * time
    assert value_at_fall(time, signal, trace, 0.9) == pytest.approx(3.0, abs=1e-6)
    assert value_at_fall(time, -signal, trace, -0.9) == pytest.approx(1.0, abs=1e-6)


def test_value_at_fall_without_fall():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        value_at_fall(time, np.full_like(time, 1.8), time, 0.9)


# post scripts

def run_script(script, arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    result = subprocess.run([sys.executable, str(script), *arguments], capture_output=True,
                            text=True, env=env, timeout=60)
    return result


def run_with_bad_raw(script, good, tmp_path, arguments):
    """Run with ABSENT and TRUNCATED in the arguments standing for a missing and a cut raw file."""
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(good.read_bytes()[:-100])
    replace = {"ABSENT": str(tmp_path / "absent.raw"), "TRUNCATED": str(truncated)}
    return run_script(script, [replace.get(item, item) for item in arguments])


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:"), result.stderr


# answers of the loop stand-in, from the numbers that make_cases.py gives it
LOOP_FINAL = 4 + 4e-3 * 50 / 260 * (1 - math.exp(-260 / 50))
LOOP_ANSWERS = {
    "vout_v": LOOP_FINAL,
    "ripple_mv": (1 + 4) - (-1 + 4 * math.exp(-260 / 50)),
    "idd_ua": 20.0,
    "idiv_ua": 0.8,
    "settle_us": 100 + 20 * (0.99 * LOOP_FINAL - 3.9) / 0.1 - 10,
    "pulses_per_event": 3,
    "event_step_mv": 50.0,
    "window_drift_mv": 4 * (math.exp(-(390 - 145) / 50) - math.exp(-(150 - 145) / 50)),
    "handover_mv": (4.05 - LOOP_FINAL) * 1e3,
    "well_forward_mv": (2.0 - 4.25 * 15 / 50) * 1e3,
}


def test_loop_post_figures():
    result = run_script(LOOP_POST, ["--raw", str(CASES / "loop_ok.ngraw"), *LOOP_ARGS])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == list(LOOP_ANSWERS)
    for name, answer in LOOP_ANSWERS.items():
        assert values[name] == pytest.approx(answer, abs=2e-3, rel=1e-5), name


def test_loop_post_from_environment(tmp_path):
    shutil.copyfile(CASES / "loop_ok.ngraw", tmp_path / "loop.raw")
    shutil.copyfile(CASES / "loop.cir", tmp_path / "run.sp")
    shutil.copyfile(CASES / "loop_cells.spice", tmp_path / "cells.spice")
    result = run_script(LOOP_POST, ["--enable-at", "10e-6", "--window-start", "145e-6"],
                        {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == pytest.approx(LOOP_ANSWERS["settle_us"], abs=2e-3)
    assert values["well_forward_mv"] == pytest.approx(LOOP_ANSWERS["well_forward_mv"], abs=1e-3)


@pytest.mark.parametrize("arguments", [
    ["--raw", "ABSENT", *LOOP_ARGS],
    ["--raw", "TRUNCATED", *LOOP_ARGS],
    ["--raw", str(CASES / "psrr_ok.ngraw"), *LOOP_ARGS],
    ["--raw", str(CASES / "loop_ok.ngraw"), *LOOP_FILES, "--enable-at", "90e-6",
     "--window-start", "145e-6", "--vdd", "1.8"],
    ["--raw", str(CASES / "loop_ok.ngraw"), *LOOP_FILES, "--enable-at", "10e-6",
     "--window-start", "375e-6", "--vdd", "1.8"],
    ["--raw", str(CASES / "loop_ok.ngraw"), *LOOP_FILES, "--enable-at", "10e-6",
     "--window-start", "500e-6", "--vdd", "1.8"],
    ["--raw", str(CASES / "loop_ok.ngraw"), *LOOP_FILES, "--enable-at", "10e-6",
     "--window-start", "145e-6"],
    ["--raw", str(CASES / "loop_ok.ngraw"), *LOOP_FILES, "--vdd", "1.8"],
    ["--raw", str(CASES / "loop_ok.ngraw"), "--deck", str(CASES / "absent.sp"),
     "--cells", str(CASES / "loop_cells.spice"), "--enable-at", "10e-6",
     "--window-start", "145e-6", "--vdd", "1.8"],
    ["--raw", str(CASES / "loop_ok.ngraw"), "--deck", str(CASES / "loop.cir"),
     "--cells", str(CASES / "loop_cells.spice"), "--top", "xother", "--enable-at", "10e-6",
     "--window-start", "145e-6", "--vdd", "1.8"],
], ids=["missing", "truncated", "no_byp", "no_fall", "one_cmp_rise", "window_after_end",
        "no_vdd", "no_window", "no_deck", "no_top"])
def test_loop_post_failures(tmp_path, arguments):
    assert_failed(run_with_bad_raw(LOOP_POST, CASES / "loop_ok.ngraw", tmp_path, arguments))


@pytest.mark.parametrize("sizes", [(0.03, 0.05), (0.05, 0.03)])
def test_largest_step_in_either_order(sizes):
    time = np.linspace(0, 100e-6, 10001)
    starts = [20e-6, 60e-6]
    vpump = np.full_like(time, 4.0)
    for start, size in zip(starts, sizes):
        rising = (time > start) & (time < start + 2e-6)
        vpump[rising] = 4.0 + size * (time[rising] - start) / 2e-6
        after = time >= start + 2e-6
        vpump[after] = np.maximum(4.0, 4.0 + size - 1e3 * (time[after] - start - 2e-6))
    assert largest_step(time, vpump, starts, time[-1]) == pytest.approx(0.05, abs=1e-4)


def test_events_between_marks():
    events = events_between([1, 5, 6, 11, 25, 26, 27], [4, 10, 20, 30])
    assert events == [[5, 6], [11], [25, 26, 27]]
    with pytest.raises(ValueError):
        events_between([5], [4])
    with pytest.raises(ValueError):
        events_between([5], [10, 4])


PSRR_RAWS = ["--raw-plus", str(CASES / "psrr_plus_ok.ngraw"),
             "--raw-minus", str(CASES / "psrr_minus_ok.ngraw")]


def test_psrr_post_figures():
    result = run_script(PSRR_POST, [*PSRR_RAWS, "--tone-hz", "1e4"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["tone_start_us", "tone_mv", "vout_tone_uv", "rejection_db",
                            "rejection_single_db"]
    assert values["tone_start_us"] == pytest.approx(100.0, rel=1e-9)
    assert values["tone_mv"] == pytest.approx(50.0, rel=1e-4)
    assert values["vout_tone_uv"] == pytest.approx(300.0, rel=1e-4)
    assert values["rejection_db"] == pytest.approx(20 * math.log10(50 / 0.3), abs=1e-3)

    # one run alone takes in the ripple that the difference drops
    assert abs(values["rejection_single_db"] - values["rejection_db"]) > 1


def test_psrr_post_from_environment(tmp_path):
    shutil.copyfile(CASES / "psrr_plus_ok.ngraw", tmp_path / "psrr_plus.raw")
    shutil.copyfile(CASES / "psrr_minus_ok.ngraw", tmp_path / "psrr_minus.raw")
    result = run_script(PSRR_POST, [],
                        {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TONE_HZ": "10000"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rejection_db"] == pytest.approx(44.437, abs=1e-3)


def test_psrr_post_same_run_twice_fails():
    result = run_script(PSRR_POST, ["--raw-plus", str(CASES / "psrr_plus_ok.ngraw"),
                                    "--raw-minus", str(CASES / "psrr_plus_ok.ngraw"),
                                    "--tone-hz", "1e4"])
    assert_failed(result)


@pytest.mark.parametrize("arguments", [
    ["--raw-plus", "ABSENT", "--raw-minus", str(CASES / "psrr_minus_ok.ngraw"), "--tone-hz", "1e4"],
    ["--raw-plus", "TRUNCATED", "--raw-minus", str(CASES / "psrr_minus_ok.ngraw"),
     "--tone-hz", "1e4"],
    ["--raw-plus", str(CASES / "loop_ok.ngraw"), "--raw-minus", str(CASES / "loop_ok.ngraw"),
     "--tone-hz", "1e4"],
    [*PSRR_RAWS],
    [*PSRR_RAWS, "--tone-hz", "9e3"],
    ["--raw-plus", str(CASES / "psrr_plus_ok.ngraw"), "--tone-hz", "1e4"],
], ids=["missing", "truncated", "no_vdd", "no_tone", "short_trace", "one_run"])
def test_psrr_post_failures(tmp_path, arguments):
    assert_failed(run_with_bad_raw(PSRR_POST, CASES / "psrr_plus_ok.ngraw", tmp_path, arguments))


def sawtooth(time, events, trip, top, droop_to):
    """Reservoir that droops linearly to trip, steps to top over each event, and droops on."""
    value = np.full_like(time, top)
    level = top
    last = 0.0
    for start, stop in events:
        before = (time >= last) & (time < start)
        value[before] = level - (level - trip) * (time[before] - last) / (start - last)
        during = (time >= start) & (time < stop)
        value[during] = trip + (top - trip) * (time[during] - start) / (stop - start)
        level, last = top, stop
    after = time >= last
    value[after] = top - (top - droop_to) * (time[after] - last) / (time[-1] - last)
    return value


@pytest.mark.parametrize("trip, top", [(4.02, 4.11), (4.11, 4.02 + 0.2)])
def test_event_span_trip_and_top(trip, top):
    rises = [30, 32, 34]
    time, signal = clock([rise * 1e-6 for rise in rises], stop=60e-6)
    vpump = sawtooth(time, [(30e-6, 35e-6)], trip, top, top - 0.05)
    found_trip, found_top = event_span(time, vpump, signal, 20e-6, 1e-6, 0.9)
    assert found_trip == pytest.approx(trip, abs=2e-3)
    assert found_top == pytest.approx(top, abs=2e-3)


def test_event_span_takes_the_first_event_after_start():
    rises = [5, 30, 32, 50]
    time, signal = clock([rise * 1e-6 for rise in rises], stop=70e-6)
    vpump = 4.0 + 0.1 * (time > 31e-6) - 0.03 * (time > 45e-6)
    trip, top = event_span(time, vpump, signal, 10e-6, 1e-6, 0.9)
    assert (trip, top) == (pytest.approx(4.0), pytest.approx(4.1))


def test_event_span_takes_the_rise_after_the_last_pulse():
    time, signal = clock([30e-6, 32e-6], stop=60e-6)
    vpump = 4.0 + 0.06 * np.clip((time - 30e-6) / 8e-6, 0, 1) - 1e3 * np.clip(time - 38e-6, 0, 1)
    trip, top = event_span(time, vpump, signal, 20e-6, 1e-6, 0.9)
    assert (trip, top) == (pytest.approx(4.0), pytest.approx(4.06, abs=1e-4))


def test_event_span_fails_while_still_rising():
    time, signal = clock([30e-6, 32e-6], stop=60e-6)
    vpump = 4.0 + 1e3 * np.clip(time - 30e-6, 0, 1)
    with pytest.raises(ValueError):
        event_span(time, vpump, signal, 20e-6, 1e-6, 0.9)


@pytest.mark.parametrize("rises, stop", [([], 60e-6), ([55, 57], 59e-6)])
def test_event_span_needs_a_whole_event(rises, stop):
    if rises:
        time, signal = clock([rise * 1e-6 for rise in rises], stop=stop)
    else:
        time = np.linspace(0, stop, 1001)
        signal = np.zeros_like(time)
    with pytest.raises(ValueError):
        event_span(time, np.full_like(time, 4.0), signal, 20e-6, 1e-6, 0.9)


def test_burst_starts():
    time, signal = clock([rise * 1e-6 for rise in [5, 30, 32, 34, 60, 90, 91]], stop=100e-6)
    starts = burst_starts(time, signal, 10e-6, 1e-6, 0.9)
    assert starts == pytest.approx([30e-6, 60e-6, 90e-6], abs=1e-8)
    assert burst_starts(time, signal, 95e-6, 1e-6, 0.9) == []


def test_mismatch_post_figures():
    result = run_script(MISMATCH_POST, ["--raw", str(CASES / "mismatch_ok.ngraw"), "--vdd", "1.8"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["trip_v", "step_mv", "filter_kohm", "vout_v"]
    assert values["trip_v"] == pytest.approx(4.02, abs=2e-4)
    assert values["step_mv"] == pytest.approx(80.0, abs=0.2)
    assert values["filter_kohm"] == pytest.approx(600.0, rel=1e-4)
    assert values["vout_v"] == pytest.approx(4.0, abs=2e-4)


# regulating from the start, with and without a climb event to skip
@pytest.mark.parametrize("case", ["mismatch_start_ok.ngraw", "mismatch_climb_ok.ngraw"])
def test_mismatch_post_from_regulation(case):
    result = run_script(MISMATCH_POST, ["--raw", str(CASES / case), "--vdd", "1.8"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["trip_v"] == pytest.approx(4.02, abs=2e-4)
    assert values["step_mv"] == pytest.approx(80.0, abs=0.2)
    assert values["filter_kohm"] == pytest.approx(600.0, rel=1e-4)
    assert values["vout_v"] == pytest.approx(4.0, abs=2e-4)


def test_mismatch_post_from_environment(tmp_path):
    shutil.copyfile(CASES / "mismatch_ok.ngraw", tmp_path / "mismatch.raw")
    result = run_script(MISMATCH_POST, [], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vout_v"] == pytest.approx(4.0, abs=2e-4)


@pytest.mark.parametrize("arguments", [
    ["--raw", "ABSENT", "--vdd", "1.8"],
    ["--raw", "TRUNCATED", "--vdd", "1.8"],
    ["--raw", str(CASES / "loop_ok.ngraw"), "--vdd", "1.8"],
    ["--raw", str(CASES / "mismatch_ok.ngraw")],
    ["--raw", str(CASES / "mismatch_ok.ngraw"), "--vdd", "1.8", "--filter-window", "70e-6"],
    ["--raw", str(CASES / "mismatch_low.ngraw"), "--vdd", "1.8"],
    ["--raw", str(CASES / "mismatch_start_ok.ngraw"), "--vdd", "1.8", "--period", "12e-6"],
], ids=["missing", "truncated", "no_ready", "no_vdd", "window_before_regulation",
        "cycle_from_below", "one_event"])
def test_mismatch_post_failures(tmp_path, arguments):
    assert_failed(run_with_bad_raw(MISMATCH_POST, CASES / "mismatch_ok.ngraw", tmp_path, arguments))


# psrr phase record, from stand-in logs of make psrr-phases
PSRR_PHASES = ROOT / "measure" / "psrr_phases.py"
RECORD_CORNERS = ["tt", "ss_cold", "ff_hot"]
RECORD_PHASES = [index / 8 for index in range(8)]


def rejection(corner, tone, phase):
    """Every run clears its row by 5 dB or more, except the two worst cases below."""
    if (corner, tone, phase) == ("tt", 10000.0, 0.375):
        return 41.2
    if (corner, tone, phase) == ("ss_cold", 100000.0, 0.75):
        return 58.5
    return (45 if tone < 5e4 else 65) + RECORD_CORNERS.index(corner) + 8 * phase


def run_line(corner, tone, phase):
    value = rejection(corner, tone, phase)
    return (f"psrr {corner} tone_hz={tone:.1f} tone_phase={phase}: "
            f"tone_start_us={5 + 20 * phase:.5g}, tone_mv=50, "
            f"vout_tone_uv={50e3 / 10 ** (value / 20):.5g}, rejection_db={value:.5g}, "
            f"rejection_single_db={value + 1:.5g}")


def write_phase_log(path, tone, circuit="commit 35029c1", skip=(), replace=None):
    lines = [f"circuit: {circuit}"]
    for corner in RECORD_CORNERS:
        for phase in RECORD_PHASES:
            if (corner, phase) in skip:
                continue
            line = run_line(corner, tone, phase)
            lines.append(replace(line) if replace else line)
    lines.append("row psrr_10k, met: 41.2 dB (at least 40) at tt")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run_record(tmp_path, logs):
    record = tmp_path / "record.md"
    joined = tmp_path / "record.log"
    result = run_script(PSRR_PHASES, [*logs, "--record", str(record), "--log", str(joined)])
    return result, record, joined


def test_psrr_phases_record(tmp_path):
    logs = [write_phase_log(tmp_path / "a.log", 10000.0),
            write_phase_log(tmp_path / "b.log", 100000.0)]
    result, record, joined = run_record(tmp_path, logs)
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "commit 35029c1" in text and "Generated by measure/psrr_phases.py" in text
    assert "| tt | 8 of 8 | 41.2 dB | 0.375 | +1.2 dB |" in text
    assert "| ss_cold | 8 of 8 | 58.5 dB | 0.750 | -1.5 dB |" in text
    assert "| ff_hot | 8 of 8 | 47.0 dB | 0.000 | +7.0 dB |" in text
    assert "| 0.375 | 12.50 us | 41.2 (42.2) |" in text
    assert "missing or failed" not in text
    assert joined.read_text().count("circuit: commit 35029c1") == 2


def test_psrr_phases_missing_run_fails(tmp_path):
    logs = [write_phase_log(tmp_path / "a.log", 10000.0, skip=[("ff_hot", 0.5)]),
            write_phase_log(tmp_path / "b.log", 100000.0)]
    result, record, _ = run_record(tmp_path, logs)
    assert_failed(result)
    text = record.read_text()
    assert "| ff_hot | 7 of 8 |" in text
    assert "- ff_hot, 10 kHz, phase 0.500: not run" in text


def test_psrr_phases_failed_run_is_listed(tmp_path):
    broken = run_line("tt", 10000.0, 0.25).split(": ")[0] + ": ngspice stopped; see run.log"
    logs = [write_phase_log(tmp_path / "a.log", 10000.0,
                            replace=lambda line: broken if line.startswith(broken[:40]) else line),
            write_phase_log(tmp_path / "b.log", 100000.0)]
    result, record, _ = run_record(tmp_path, logs)
    assert_failed(result)
    assert "- tt, 10 kHz, phase 0.250: failed (ngspice stopped; see run.log)" in record.read_text()


@pytest.mark.parametrize("case", ["garbled", "no_circuit", "two_circuits", "no_figure"])
def test_psrr_phases_bad_logs_fail(tmp_path, case):
    first = tmp_path / "a.log"
    second = tmp_path / "b.log"
    write_phase_log(first, 10000.0)
    write_phase_log(second, 100000.0, circuit="commit 35029c1" if case != "two_circuits"
                    else "commit 630d958")
    if case == "garbled":
        first.write_text(first.read_text().replace("rejection_db=", "rejection_db=4x", 1))
    elif case == "no_circuit":
        first.write_text("".join(first.read_text().splitlines(keepends=True)[1:]))
    elif case == "no_figure":
        first.write_text(re.sub(r", rejection_db=[^,]*", "", first.read_text(), count=1))
    result, record, _ = run_record(tmp_path, [str(first), str(second)])
    assert_failed(result)
    assert not record.exists()
