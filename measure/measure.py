import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np


class RawFileError(ValueError):
    pass


class Tone(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    drift: float


def vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


# raw file reader

def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror or error})") from None
    if not data:
        raise RawFileError(f"{path}: empty file")

    header, names, body, binary = _read_header(path, data)
    count = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: {count} variables and {points} points")
    if len(names) != count:
        raise RawFileError(f"{path}: header gives {count} variables, lists {len(names)}")
    is_complex = "complex" in header.get("flags", "real").split()

    if binary:
        table = _binary_values(path, body, points, count, is_complex)
    else:
        table = _ascii_values(path, body, points, count, is_complex)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite value in the data")

    vectors = {}
    for column, name in enumerate(names):
        key = vector_key(name)
        if key in vectors:
            raise RawFileError(f"{path}: vector {key} appears twice")
        values = table[:, column].copy()
        if column == 0 and is_complex:
            values = values.real.copy()
        vectors[key] = values
    return vectors


def _read_header(path, data):
    header = {}
    names = []
    in_variables = False
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header has no Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            if "variables" not in header:
                raise RawFileError(f"{path}: header has no Variables: line")
            return header, names, data[position:], stripped == "Binary:"
        if not stripped:
            continue
        if in_variables and line[0] in " \t":
            fields = stripped.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(f"{path}: bad variable line {_quote(stripped)}")
            names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: bad header line {_quote(stripped)}")
        key = key.strip().lower()
        in_variables = key == "variables"
        if in_variables and value.strip():
            raise RawFileError(f"{path}: bad header line {_quote(stripped)}")
        header[key] = value.strip()


def _quote(text):
    return ascii(text[:40] + ("..." if len(text) > 40 else ""))


def _header_int(path, header, key):
    if key not in header:
        raise RawFileError(f"{path}: header has no {key!r} line")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: {key!r} is {_quote(header[key])}") from None


def _binary_values(path, body, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(body) < size:
        raise RawFileError(
            f"{path}: truncated, {len(body)} data bytes for {points} points of {count} vectors")

    # a later plot in the same file is allowed and ignored, other trailing bytes are not
    if len(body) > size and not body[size:].lstrip(b"\r\n").startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(body) - size} bytes after the last point")

    values = np.frombuffer(body, dtype="<f8", count=size // 8)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count)


def _ascii_values(path, body, points, count, is_complex):
    text = body.decode("latin-1")
    next_plot = text.find("\nTitle:")
    if next_plot >= 0:
        text = text[:next_plot + 1]

    # a file cut inside the last number still splits into the right count
    if not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated inside the last point")
    if is_complex:
        text = text.replace(",", " ")
    fields = text.split()
    per_point = 1 + count * (2 if is_complex else 1)
    if len(fields) != points * per_point:
        raise RawFileError(
            f"{path}: {len(fields)} fields in the values for {points} points of {count} vectors")

    fields = np.array(fields).reshape(points, per_point)
    try:
        index = fields[:, 0].astype(np.int64)
        values = fields[:, 1:].astype(np.float64)
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable value ({error})") from None
    if not np.array_equal(index, np.arange(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values


# waveform measurements

def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("time and value arrays differ in shape")
    if t.size < 2:
        raise ValueError("trace has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("trace holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, y


def _trapezoid_weights(t):
    step = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    return weights


def window_mean(t, y, start, stop):
    t, y = _trace(t, y)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples in [{start:g}, {stop:g}]")
    t, y = t[inside], y[inside]
    weights = _trapezoid_weights(t)
    return float(np.sum(weights * y) / np.sum(weights))


def fit_tone(t, y, freq):
    t, y = _trace(t, y)
    if not freq > 0:
        raise ValueError(f"tone frequency {freq} is not positive")
    span = t[-1] - t[0]
    if span * freq < 2 * (1 - 1e-9):
        raise ValueError(f"window holds {span * freq:.3f} tone periods, at least 2 are needed")

    # drift column on a centred, unit-scaled time axis to keep the system well conditioned
    centre = (t[0] + t[-1]) / 2
    half_span = span / 2
    omega_t = 2 * math.pi * freq * t
    basis = np.column_stack(
        [np.ones_like(t), (t - centre) / half_span, np.cos(omega_t), np.sin(omega_t)])

    # each sample counts for the time it covers, as ngspice crowds steps around edges
    root_weights = np.sqrt(_trapezoid_weights(t))
    solution, _, rank, _ = np.linalg.lstsq(basis * root_weights[:, None], y * root_weights,
                                           rcond=None)
    if rank < 4:
        raise ValueError("tone fit is singular")
    offset, drift, a, b = solution
    return Tone(amplitude=float(math.hypot(a, b)), phase=float(math.atan2(-b, a)),
                offset=float(offset), drift=float(drift / half_span))


def ripple_pp(t, y, start, stop):
    t, y = _trace(t, y)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples in [{start:g}, {stop:g}]")
    return float(np.max(y[inside]) - np.min(y[inside]))


def settle_time(t, y, start, final, band):
    """Time from start until y last enters final*(1 +/- band) and stays there."""
    t, y = _trace(t, y)
    if not band > 0 or final == 0:
        raise ValueError("settling band has zero width")
    after = t >= start
    if np.count_nonzero(after) < 1:
        raise ValueError(f"trace ends before {start:g}")
    t, y = t[after], y[after]
    low = final - band * abs(final)
    high = final + band * abs(final)
    outside = (y < low) | (y > high)
    if outside[-1]:
        raise ValueError(f"trace ends at {y[-1]:g}, outside {low:g} to {high:g}")
    if not np.any(outside):
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = low if y[last] < low else high
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(crossing - start)


def _crossings(t, signal, threshold, rising):
    if rising:
        hits = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    else:
        hits = np.flatnonzero((signal[:-1] > threshold) & (signal[1:] <= threshold))
    fraction = (threshold - signal[hits]) / (signal[hits + 1] - signal[hits])
    return hits, t[hits] + fraction * (t[hits + 1] - t[hits]), fraction


def rise_times(t, signal, threshold):
    t, signal = _trace(t, signal)
    return _crossings(t, signal, threshold, rising=True)[1]


def events_between(pulses, marks):
    """Pulse times grouped between successive marks, each group (mark, next mark]."""
    pulses = np.asarray(pulses, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise ValueError("fewer than two marks, so no whole event")
    if np.any(np.diff(marks) <= 0):
        raise ValueError("marks are not in order")
    return [pulses[(pulses > first) & (pulses <= last)].tolist()
            for first, last in zip(marks[:-1], marks[1:])]


def largest_step(t, y, starts, stop):
    """Largest rise of y from each start to its highest point before the next start or stop."""
    t, y = _trace(t, y)
    if len(starts) == 0:
        raise ValueError("no event to measure a step over")
    ends = list(starts[1:]) + [stop]
    steps = []
    for start, end in zip(starts, ends):
        if not start < end:
            raise ValueError(f"event at {start:g} s ends before it starts")
        inside = (t >= start) & (t <= end)
        base = float(np.interp(start, t, y))
        steps.append(max(base, float(y[inside].max(initial=base))) - base)
    return max(steps)


def pulse_bursts(t, clock, period, threshold, gap=1.5):
    t, clock = _trace(t, clock)
    if not period > 0:
        raise ValueError(f"clock period {period} is not positive")
    _, edges, _ = _crossings(t, clock, threshold, rising=True)
    if edges.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(edges) >= gap * period)
    bounds = np.concatenate(([0], breaks + 1, [edges.size]))
    return [int(count) for count in np.diff(bounds)]


def _bursts_after(t, clock, start, period, threshold, gap):
    """Clock rises after start, and the indices where a gap of gap periods ends a burst."""
    if not period > 0:
        raise ValueError(f"clock period {period} is not positive")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"fewer than two samples after {start:g} s")
    _, edges, _ = _crossings(t[after], clock[after], threshold, rising=True)
    return edges, np.flatnonzero(np.diff(edges) >= gap * period)


def burst_starts(t, clock, start, period, threshold, gap=2.5):
    """First clock rise of each burst after start, bursts being pulses under gap periods apart."""
    t, clock = _trace(t, clock)
    edges, breaks = _bursts_after(t, clock, start, period, threshold, gap)
    if edges.size == 0:
        return []
    return [float(edges[0])] + [float(edges[index + 1]) for index in breaks]


def event_span(t, y, clock, start, period, threshold, gap=2.5):
    """Value of y at the first clock rise after start, and its peak after that event.

    An event is a burst of clock pulses less than gap periods apart. The reservoir goes on
    rising for a while after the last pulse, so the peak is taken up to the next event or
    the end of the trace, and must come at least gap periods before that end.
    """
    t, y = _trace(t, y)
    _, clock = _trace(t, clock)
    edges, breaks = _bursts_after(t, clock, start, period, threshold, gap)
    if edges.size == 0:
        raise ValueError(f"no clock pulse after {start:g} s")
    last = edges[breaks[0]] if breaks.size else edges[-1]
    stop = edges[breaks[0] + 1] if breaks.size else t[-1]
    if last + gap * period > t[-1]:
        raise ValueError(f"the event from {edges[0]:g} s may not be whole at the end of the trace")
    inside = (t >= edges[0]) & (t <= stop)
    first = float(np.interp(edges[0], t, y))
    peak = int(np.argmax(y[inside]))
    if t[inside][peak] > stop - gap * period:
        raise ValueError(f"the rise after the event from {edges[0]:g} s has not stopped by "
                         f"{stop:g} s")
    return first, float(max(first, y[inside][peak]))


def value_at_fall(t, signal, y, threshold):
    t, signal = _trace(t, signal)
    _, y = _trace(t, y)
    hits, _, fraction = _crossings(t, signal, threshold, rising=False)
    if hits.size == 0:
        raise ValueError(f"signal never falls through {threshold:g}")
    first = hits[0]
    return float(y[first] + fraction[0] * (y[first + 1] - y[first]))


# post-script helpers

class PostParser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def environment_float(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        return None
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"${name} is {text!r}, not a number") from None


def logic_threshold(given):
    vdd = given if given is not None else environment_float("SIGNOFF_VDD")
    if vdd is None or not vdd > 0:
        raise ValueError("no logic supply given (--vdd or $SIGNOFF_VDD)")
    return vdd / 2


def raw_path(given, name):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("no --raw given and $SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def need_vector(vectors, name):
    if name not in vectors:
        raise ValueError(f"vector {name} is not in the raw file")
    return vectors[name]


def need_current(vectors, name):
    # ngspice names a let vector of a device current either name or i(name), by its run
    found = vectors.get(name, vectors.get(f"i({name})"))
    if found is None:
        raise ValueError(f"vector {name} is not in the raw file")
    return found


def need_vectors(vectors, *names):
    return tuple(need_vector(vectors, name) for name in names)


def run_post(measure, args):
    """Print every figure as name = value, or one error line and nothing else."""
    try:
        figures = measure(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"error: {message}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures))
    return 0
