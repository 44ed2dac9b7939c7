import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BAND_HZ = (20.0, 20e3)
POINTS_PER_DECADE = 50
REGULATION_RATIO = 0.2963
REFERENCE_V = 1.2
SENSOR_LEAK_A = 100e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


class NoiseError(RuntimeError):
    pass


def integrate_rms(frequency, density):
    """Rms of a spectral density in V/rtHz over its frequency grid, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("spectrum needs matching frequency and density vectors of two points or more")
    if not np.all(np.isfinite(density)) or not np.all(np.isfinite(frequency)):
        raise NoiseError("spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("spectrum frequencies must rise")
    if np.any(density < 0):
        raise NoiseError("spectrum holds a negative density")
    power = density**2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def parse_assignments(text):
    """Every 'name = number' line of an ngspice log, last value of each name kept."""
    values = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_table(path, columns):
    """A wrdata file: frequency then one (real) column a vector, as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: {error}") from None
        if len(values) != 2 * columns:
            raise NoiseError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        if any(abs(a - values[0]) > 1e-9 * abs(values[0]) for a in values[0::2]):
            raise NoiseError(f"{path}:{number}: frequency columns disagree")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise NoiseError(f"{path} holds fewer than two points")
    return np.array(rows)


def poly_resistors(netlist_text, instances):
    """Hierarchical names of every res_xhigh_po under the given top-level instances ({name: subcircuit})."""
    bodies = {}
    current = None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            bodies[current].append((keyword, fields[1:]))

    def walk(prefix, subcircuit):
        found = []
        for name, rest in bodies.get(subcircuit, []):
            words = [word.lower() for word in rest if "=" not in word]
            if not words:
                continue
            model = words[-1]
            if model == "sky130_fd_pr__res_xhigh_po":
                found.append(f"{prefix}.{name}")
            elif model in bodies:
                found.extend(walk(f"{prefix}.{name}", model))
        return found

    resistors = []
    for instance, subcircuit in instances.items():
        if subcircuit.lower() not in bodies:
            raise NoiseError(f"subcircuit {subcircuit} is not in the netlist")
        resistors.extend(walk(instance.lower(), subcircuit.lower()))
    return resistors


def silent_resistors(resistors, totals, output="onoise_total"):
    """Resistors whose body shows no thermal noise among the per-device totals of one .noise run."""
    silent = []
    for resistor in resistors:
        own = [value for name, value in totals.items()
               if name.startswith(output) and f".{resistor}." in name and "body" in name
               and name.endswith("_thermal")]
        if not own or max(own) <= 0:
            silent.append(resistor)
    return silent


def environment():
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise NoiseError(f"{key} is not set")
        values[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise NoiseError(f"{key} names no file: {values[key]}")
    values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    return values


def deck(title, setting, body, control):
    return "\n".join([
        f"* {title}",
        f".include {setting['SIGNOFF_HEADER']}",
        f".include {setting['SIGNOFF_NETLIST']}",
        ".options sparse",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


def band():
    start, stop = BAND_HZ
    return f"dec {POINTS_PER_DECADE} {start:g} {stop:g}"


def filter_deck(setting, vpump):
    # the sensor leak is a current source, because its 40 Mohm bench resistor would add noise the sensor has not
    body = f"""vhold vpump 0 dc {vpump:.4f} ac 1
xfilter vpump vout 0 output_filter
csensor vout 0 20p
ileak vout 0 {SENSOR_LEAK_A:g}"""
    control = f"""ac {band()}
wrdata filter_transfer.txt vm(vout)
noise v(vout) vhold {band()} 1
setplot noise1
wrdata filter_noise.txt onoise_spectrum
setplot noise2
print all"""
    return deck("output filter noise at vout with vpump held", setting, body, control)


def trip_deck(setting, vpump, output):
    # the reference's source resistor is kept for its impedance and made silent, because it is the bench's
    body = f"""vsupply vdd 0 {setting['SIGNOFF_VDD']:g}
vpump_source vpump 0 dc {vpump:.4f}
venable en 0 {setting['SIGNOFF_VDD']:g}
vbypass byp 0 0
vreference reference_source 0 dc {REFERENCE_V:g} ac 1
rreference reference_source vref 10k noisy=0
xdivider vdd 0 vpump byp tap sense divider
xbias vdd 0 vref en ibias bias_ok comparator_bias
xcomparator vdd 0 tap vref ibias en bias_ok cmp comparator
cwtap tap 0 10f
cwibias ibias 0 10f"""
    if output == "tap":
        noise = "noise v(tap) vreference"
        name = "tap"
    else:
        noise = "noise v(xcomparator.pre_left, xcomparator.pre_right) vreference"
        name = "trip"
    control = f"""op
print v(tap) v(vref) v(xcomparator.pre_left) v(xcomparator.pre_right)
{noise} {band()} 1
setplot noise1
wrdata {name}_noise.txt onoise_spectrum inoise_spectrum
setplot noise2
print all"""
    return deck(f"divider and comparator noise, output {name}", setting, body, control)


def run_deck(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
            raise NoiseError(f"{name}: {line.strip()}")
        if "klu" in lowered and "using" in lowered:
            raise NoiseError(f"{name}: ran with KLU, which breaks .noise")
    if "Using SPARSE" not in output:
        raise NoiseError(f"{name}: the log names no sparse solver")
    return parse_assignments(output)


def output_noise(workdir):
    """Noise figures at the corner that the environment names, in uV rms over the band."""
    setting = environment()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # ngspice turns the kit's voltage-dependent poly body into a behavioural resistor, silent unless this is set
    (workdir / ".spiceinit").write_text("set enable_noisy_r\nset num_threads=1\n")

    netlist = Path(setting["SIGNOFF_NETLIST"]).read_text()
    vpump = REFERENCE_V / REGULATION_RATIO
    silent = []

    # filter alone, vpump held by the loop
    totals = run_deck(workdir, "filter", filter_deck(setting, vpump))
    silent += silent_resistors(poly_resistors(netlist, {"xfilter": "output_filter"}), totals)
    transfer = read_table(workdir / "filter_transfer.txt", 1)
    filter_spectrum = read_table(workdir / "filter_noise.txt", 1)
    filter_uv = integrate_rms(filter_spectrum[:, 0], filter_spectrum[:, 1]) * 1e6
    if abs(filter_uv - totals.get("onoise_total", -1) * 1e6) > 0.02 * filter_uv:
        raise NoiseError("filter: own integration and ngspice's total disagree")

    # divider tap, then the trip point at the preamplifier
    trip_resistors = poly_resistors(netlist, {"xdivider": "divider", "xbias": "comparator_bias",
                                              "xcomparator": "comparator"})
    totals = run_deck(workdir, "tap", trip_deck(setting, vpump, "tap"))
    ratio = totals.get("v(tap)", -1.0) / vpump
    if abs(ratio / REGULATION_RATIO - 1) > 0.02:
        raise NoiseError(f"regulation ratio {ratio:.4f} at the operating point, expected near {REGULATION_RATIO}")
    silent += silent_resistors([r for r in trip_resistors if r.startswith("xdivider.")], totals)
    tap = read_table(workdir / "tap_noise.txt", 2)
    totals = run_deck(workdir, "trip", trip_deck(setting, vpump, "trip"))
    silent += silent_resistors(trip_resistors, totals)
    trip = read_table(workdir / "trip_noise.txt", 2)
    if silent:
        raise NoiseError("poly resistors without noise: " + ", ".join(sorted(set(silent))))

    frequency = trip[:, 0]
    for table in (transfer, filter_spectrum, tap):
        if table.shape[0] != frequency.size or np.any(np.abs(table[:, 0] / frequency - 1) > 1e-6):
            raise NoiseError("the runs do not share one frequency grid")

    # trip point at the comparator's input, inoise of the preamplifier run
    # The loop re-centres vpump on the trip at every event, 20 to 32 us apart, faster than the band, so the
    # trip point's noise over the regulation ratio stands at vpump and reaches vout through the filter.
    # It adds in power to the filter's own noise. The pump's switching noise is not estimated.
    tap_density = tap[:, 1]
    trip_density = trip[:, 2]
    if np.any(trip_density < 0.98 * tap_density):
        raise NoiseError("trip point noise under the divider's own tap noise")
    comparator_density = np.sqrt(np.maximum(trip_density**2 - tap_density**2, 0.0))
    gain = transfer[:, 1]
    trip_at_vout = trip_density / ratio * gain

    figures = {
        "filter_uv": filter_uv,
        "divider_tap_uv": integrate_rms(frequency, tap_density) * 1e6,
        "comparator_input_uv": integrate_rms(frequency, comparator_density) * 1e6,
        "trip_vout_uv": integrate_rms(frequency, trip_at_vout) * 1e6,
    }
    figures["noise_uv"] = float(np.hypot(figures["filter_uv"], figures["trip_vout_uv"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="output noise estimate at the sensor node")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/noise"))
    arguments = parser.parse_args(argv)
    try:
        figures = output_noise(arguments.workdir)
    except (NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"noise_uv = {figures['noise_uv']:.4g}")
    for name, value in figures.items():
        if name != "noise_uv":
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
