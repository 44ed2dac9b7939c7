import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
STRESS_POST = ROOT / "measure" / "stress_post.py"

sys.path.insert(0, str(ROOT / "measure"))
import stress_post  # noqa: E402
from measure import read_raw  # noqa: E402


def run_stress(arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(STRESS_POST), *arguments], capture_output=True,
                          text=True, env=env, timeout=60)


def case_arguments(folder=CASES, raw="stress_ok.ngraw"):
    return ["--raw", str(folder / raw), "--deck", str(folder / "run.sp"),
            "--cells", str(folder / "cells.spice")]


def copy_case(folder, edit_cells=None, edit_deck=None):
    for name, edit in (("cells.spice", edit_cells), ("run.sp", edit_deck)):
        text = (CASES / name).read_text()
        if edit:
            changed = edit(text)
            assert changed != text
            text = changed
        (folder / name).write_text(text)
    shutil.copyfile(CASES / "stress_ok.ngraw", folder / "stress_ok.ngraw")
    return case_arguments(folder)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    assert list(values) == ["max_pair_v", "well_forward_mv", "thin_oxide_v",
                            "substrate_forward_mv"], output
    return values


def figure(output):
    return figures(output)["max_pair_v"]


def report_lines(output):
    return [line for line in output.splitlines() if " = " not in line]


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:"), result.stderr


def swap_lines(first, second):
    def edit(text):
        lines = text.splitlines()
        a, b = lines.index(first), lines.index(second)
        lines[a], lines[b] = lines[b], lines[a]
        return "\n".join(lines) + "\n"
    return edit


def replace(old, new):
    def edit(text):
        return text.replace(old, new)
    return edit


# flattening

def case_devices():
    netlist = stress_post.Netlist({}, set())
    stress_post.read_netlist(CASES / "cells.spice", False, netlist)
    instances = stress_post.read_netlist(CASES / "run.sp", True, netlist)
    return stress_post.flatten(netlist, instances, "xdut")


def test_flattened_case():
    devices = {device.name: (device.terminals, device.nodes) for device in case_devices()}
    assert devices == {
        "xdut.xp1.xa.xm1": (("d", "g", "s", "b"),
                            ("hv", "xdut.xp1.xa.gate", "xdut.xp1.xa.mid", "0")),
        "xdut.xp1.xa.xr1": (("r0", "r1", "sub"), ("xdut.xp1.xa.mid", "xdut.xp1.mid", "0")),
        "xdut.xp1.xa.xjw": (("a", "c"), ("xdut.xp1.xa.mid", "0")),
        "xdut.xp1.xb.xm1": (("d", "g", "s", "b"),
                            ("xdut.xp1.mid", "xdut.xp1.xb.gate", "xdut.xp1.xb.mid", "0")),
        "xdut.xp1.xb.xr1": (("r0", "r1", "sub"), ("xdut.xp1.xb.mid", "out", "0")),
        "xdut.xp1.xb.xjw": (("a", "c"), ("xdut.xp1.xb.mid", "0")),
        "xdut.xp1.cmid": (("p", "n"), ("xdut.xp1.mid", "0")),
        "xdut.xbuf.x0": (("d", "g", "s", "b"), ("0", "xdut.xbuf.a_27_47#", "xdut.buf_out", "0")),
        "xdut.xbuf.x1": (("d", "g", "s", "b"), ("xdut.xbuf.a_27_47#", "vdd", "vdd", "vdd")),
        "xdut.xbuf.x2": (("d", "g", "s", "b"), ("xdut.xbuf.a_27_47#", "vdd", "0", "0")),
        "xdut.xbuf.x3": (("d", "g", "s", "b"), ("vdd", "xdut.xbuf.a_27_47#", "xdut.buf_out",
                                                 "vdd")),
        "xdut.cout": (("p", "n"), ("out", "0")),
    }


@pytest.mark.parametrize("line", [
    "xt a b c d sky130_fd_pr__nfet_01v8 w = 1 l = 0.15 nf = 2",
    "xt a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa = {w*2} m=1",
    "xt a b c d sky130_fd_pr__nfet_01v8 params: w=1 l=0.15",
    "xt a b c d sky130_fd_pr__nfet_01v8 w=1 l='0.15 * 2'",
])
def test_parameters_are_not_nodes(line):
    fields = stress_post.split_fields(line, "line")
    element = stress_post.read_element(fields, "line")
    assert element.nodes == ("a", "b", "c", "d")
    assert element.model == "sky130_fd_pr__nfet_01v8"


# worst pair

def test_case_worst_pair():
    result = run_stress(case_arguments())
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert figure(result.stdout) == pytest.approx(8.0, abs=1e-9)
    report = report_lines(result.stdout)
    assert report[0] == ("worst pair: xdut.xp1.xb.xr1 r1 (out) above r0 (xdut.xp1.xb.mid) "
                         "by 8 V at 5.01e-06 s")
    assert report[1].startswith("worst well: ")
    assert report[2].startswith("worst thin oxide: ")
    assert report[3].startswith("worst thin oxide in a standard cell: xdut.xbuf.")
    assert report[4].startswith("worst substrate junction: ")
    assert report[5].startswith("worst substrate junction in a standard cell: xdut.xbuf.")
    assert report[6] == "worst 5 of 12 devices:"
    ranked = [line.split()[1] for line in report[7:]]
    assert ranked[:2] == ["xdut.xp1.xb.xr1", "xdut.xp1.xb.xm1"]
    assert sorted(ranked[2:]) == ["xdut.cout", "xdut.xp1.xa.xm1", "xdut.xp1.xa.xr1"]
    assert [float(line.split(" by ")[1].split()[0]) for line in report[7:]] == \
        pytest.approx([8.0, 7.5, 5.0, 5.0, 4.8], abs=1e-9)


def test_case_from_environment(tmp_path):
    shutil.copyfile(CASES / "stress_ok.ngraw", tmp_path / "stress.raw")
    shutil.copyfile(CASES / "run.sp", tmp_path / "run.sp")
    shutil.copyfile(CASES / "cells.spice", tmp_path / "cells.spice")
    result = run_stress([], {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(8.0, abs=1e-9)


@pytest.mark.parametrize("edit_cells, edit_deck", [
    (swap_lines("xm1 top gate mid sub sky130_fd_pr__nfet_01v8 w={scale} l=0.5 nf=1",
                "xr1 mid bottom sub sky130_fd_pr__res_xhigh_po w=1.41 l=100 m = 1"), None),
    (swap_lines("xa top mid vss half scale=2", "xb mid bottom vss half scale = 1"), None),
    (None, swap_lines("xp1 hv out vss pair", "cout out vss 1p $ load on the output")),
    (None, replace("xdut vdd 0 hv out", "XDUT vdd gnd hv out")),
], ids=["resistor_first", "second_half_first", "capacitor_first", "gnd_at_top"])
def test_worst_pair_whatever_the_order(tmp_path, edit_cells, edit_deck):
    result = run_stress(copy_case(tmp_path, edit_cells, edit_deck))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(8.0, abs=1e-9)
    assert report_lines(result.stdout)[0].startswith("worst pair: xdut.xp1.xb.xr1 r1 (out) "
                                                      "above r0 (xdut.xp1.xb.mid)")


KIT_MODEL = """.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l={l} w={w}
bsense sense 0 v = {v(d, s) > 1 ? 'on' : 0}
.model sky130_fd_pr__nfet_01v8__model.0 nmos (level=54
+ version=4.5 toxe='4.148e-9*1.0')
.ends sky130_fd_pr__nfet_01v8
"""


@pytest.mark.parametrize("edit_cells, edit_deck", [
    (None, replace("let spread", "echo don't read this\nlet spread")),
    (replace("* cells for the stress cases\n", "* cells for the stress cases\n" + KIT_MODEL),
     None),
    (replace("+ as = 0.29", "* the junctions\n\n+ as = 0.29"), None),
    (replace("xr1 mid bottom sub", "XR1 Mid Bottom SUB"), None),
], ids=["quote_in_control", "kit_model_in_cells", "comment_inside_continuation", "upper_case"])
def test_tolerated_text(tmp_path, edit_cells, edit_deck):
    result = run_stress(copy_case(tmp_path, edit_cells, edit_deck))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(8.0, abs=1e-9)


def two_devices(order):
    devices = [stress_post.Device("xlow", ("a", "b"), ("n1", "n2")),
               stress_post.Device("xhigh", ("a", "b"), ("n3", "0"))]
    return devices if order == "low_first" else devices[::-1]


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_unequal_devices_in_both_orders(order):
    time = np.linspace(0.0, 1.0, 11)
    vectors = {"time": time, "n1": 2.0 * time, "n2": np.zeros_like(time),
               "n3": 3.0 - 3.0 * time}
    stresses = {stress.device.name: stress
                for stress in stress_post.device_stresses(two_devices(order), vectors)}
    assert stresses["xlow"].volts == pytest.approx(2.0)
    assert stresses["xlow"].index == 10
    assert stresses["xhigh"].volts == pytest.approx(3.0)
    assert stresses["xhigh"].index == 0


def test_sign_reversal():
    # b sits above a by 4 V once, a above b by 3 V at most
    time = np.linspace(0.0, 1.0, 5)
    vectors = {"time": time, "na": np.array([0.0, 3.0, 1.0, -2.0, 0.0]),
               "nb": np.array([0.0, 0.0, 0.0, 2.0, 0.0])}
    device = stress_post.Device("xpair", ("a", "b"), ("na", "nb"))
    stress, = stress_post.device_stresses([device], vectors)
    assert stress.volts == pytest.approx(4.0)
    assert stress.index == 3
    assert (stress.high, stress.low) == ("nb", "na")


# failures

@pytest.mark.parametrize("edit_cells, edit_deck", [
    (replace("cmid mid vss 10f m=2", "cmid mid vss 10f m=2\ncspare mid spare 1f"), None),
    (None, replace("xp1 hv out vss pair", "xp1 hv out vss pair\nxp2 hv out vss pair_x")),
    (replace("xa top mid vss half scale=2", "xa top mid half scale=2"), None),
    (replace("xm1 top gate mid sub", "xm1 top gate mid sub sub"), None),
    (replace("cmid mid vss 10f m=2", "cmid mid"), None),
    (replace("cmid mid vss 10f m=2", "vmid mid vss 1"), None),
    (replace("area = {0.5*scale}", "area = {0.5*scale"), None),
    (replace(".ends pair", ""), None),
    (replace("* cells for the stress cases", "+ w=1"), None),
    (None, replace("xdut vdd 0 hv out stress_top", "xother vdd 0 hv out stress_top")),
    (None, replace("xp1 hv out vss pair\nXbuf vdd vss vss vdd vdd buf_out "
                   "sky130_fd_sc_hd__buf_1\ncout out vss 1p $ load on the output\n", "")),
], ids=["missing_vector", "unknown_subckt", "port_count", "kit_terminal_count", "short_line",
        "source_in_cell", "unbalanced_brace", "no_ends", "continuation_first", "no_top",
        "no_devices"])
def test_netlist_faults_fail(tmp_path, edit_cells, edit_deck):
    assert_failed(run_stress(copy_case(tmp_path, edit_cells, edit_deck)))


def test_missing_vector_is_named(tmp_path):
    edit = replace("cmid mid vss 10f m=2", "cmid mid vss 10f m=2\ncspare mid spare 1f")
    result = run_stress(copy_case(tmp_path, edit))
    assert_failed(result)
    assert "xdut.xp1.spare" in result.stderr


@pytest.mark.parametrize("cut", [4, 8 * 21, 2000])
def test_broken_raw_fails(tmp_path, cut):
    arguments = copy_case(tmp_path)
    raw = tmp_path / "stress_ok.ngraw"
    raw.write_bytes(raw.read_bytes()[:-cut])
    assert_failed(run_stress(arguments))


@pytest.mark.parametrize("missing", ["stress_ok.ngraw", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, missing):
    arguments = copy_case(tmp_path)
    (tmp_path / missing).unlink()
    assert_failed(run_stress(arguments))


def test_no_signoff_dir_fails():
    assert_failed(run_stress([]))


# isolated wells

def test_case_well_forward():
    result = run_stress(case_arguments())
    assert result.returncode == 0, result.stderr
    vectors = read_raw(CASES / "stress_ok.ngraw")
    highest = max(vectors["xdut.xp1.xa.mid"].max(), vectors["xdut.xp1.xb.mid"].max())
    assert highest > 0.1
    assert figures(result.stdout)["well_forward_mv"] == pytest.approx(highest * 1e3, rel=1e-6)


def junction(name, well, deep):
    return stress_post.Device(name, ("a", "c"), (well, deep),
                              "sky130_fd_pr__model__parasitic__diode_pw2dn")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_well_forward_takes_the_worst_well(order):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time,
               "dnw": np.full_like(time, 1.0),
               "well_a": np.where(time > 0.5e-6, 1.2, 0.5),
               "well_b": np.where(time > 0.7e-6, 1.05, 0.9)}
    devices = [junction("xa", "well_a", "dnw"), junction("xb", "well_b", "dnw")]
    devices = [devices[index] for index in order]
    devices.append(stress_post.Device("xm", ("d", "g", "s", "b"), ("well_a", "0", "0", "0"),
                                      "sky130_fd_pr__nfet_01v8"))
    volts, device, index = stress_post.well_forward(devices, vectors)
    assert volts == pytest.approx(0.2)
    assert device.name == "xa"
    assert time[index] > 0.5e-6


def test_well_forward_below_the_deep_well_is_negative():
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "dnw": 3.0 + time * 0, "well": 1.0 + time * 1e6}
    volts, _, index = stress_post.well_forward([junction("xa", "well", "dnw")], vectors)
    assert volts == pytest.approx(-1.0)
    assert index == 10


def test_well_forward_needs_its_nodes():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(stress_post.StressError):
        stress_post.well_forward([junction("xa", "well", "dnw")], {"time": time, "dnw": time})
    with pytest.raises(stress_post.StressError):
        stress_post.well_forward([], {"time": time})


# thin oxide and the substrate

def test_case_thin_oxide_and_substrate():
    # xb.xm1 is an nfet_01v8 on the substrate whose source (xb.mid) falls to -3 V from 5.01 us
    # while its drain stays at 4.5 V; the resistor's 8 V is not a 1.8 V device's
    result = run_stress(case_arguments())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thin_oxide_v"] == pytest.approx(7.5, abs=1e-9)
    assert values["substrate_forward_mv"] == pytest.approx(3000.0, abs=1e-6)
    report = report_lines(result.stdout)
    assert report[2] == ("worst thin oxide: xdut.xp1.xb.xm1 d (xdut.xp1.mid) above s "
                         "(xdut.xp1.xb.mid) by 7.5 V at 5.01e-06 s")
    assert report[3] == ("worst thin oxide in a standard cell: xdut.xbuf.x0 s (xdut.buf_out) "
                         "above d (0) by 1.98 V at 0 s")
    assert report[4] == ("worst substrate junction: xdut.xp1.xb.xm1 s (xdut.xp1.xb.mid) "
                         "below the substrate by 3 V at 5.01e-06 s")


def fet(name, model, drain, source, body):
    return stress_post.Device(name, ("d", "g", "s", "b"), (drain, "gate", source, body),
                              "sky130_fd_pr__" + model)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_substrate_forward_takes_the_worst_region(order):
    time = np.linspace(0, 1e-6, 11)
    step = np.where(time > 0.45e-6, 1.0, 0.0)
    vectors = {"time": time, "gate": 0 * time,
               "plate": -0.2 * step, "switch": -0.5 * (1 - step), "well": -0.4 * step,
               "cathode": -0.3 * step, "isolated": -2.0 + 0 * time, "body": 0 * time}
    devices = [fet("xsmall", "nfet_01v8", "plate", "0", "0"),
               fet("xlarge", "nfet_g5v0d10v5", "0", "switch", "0"),
               fet("xpmos", "pfet_01v8", "0", "0", "well"),
               stress_post.Device("xjunction", ("a", "c"), ("0", "cathode"),
                                  "sky130_fd_pr__model__parasitic__diode_ps2dn"),
               fet("xinwell", "nfet_g5v0d10v5", "isolated", "isolated", "body")]
    if order == "large_first":
        devices = devices[::-1]
    volts, device, terminal, index = stress_post.substrate_forward(devices, vectors)
    assert volts == pytest.approx(0.5)
    assert (device.name, terminal) == ("xlarge", "s")
    assert time[index] < 0.45e-6


def test_substrate_forward_skips_isolated_wells_and_anodes():
    # the isolated nfet's drain and source and the p-well (an anode) stand far below ground
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "gate": 0 * time, "inner": -1.0 + 0 * time,
               "low": -0.1 + 0 * time, "body": -1.2 + 0 * time, "dnw": 0.5 + 0 * time}
    devices = [fet("xinwell", "nfet_g5v0d10v5", "inner", "inner", "body"),
               stress_post.Device("xwell", ("a", "c"), ("body", "dnw"),
                                  "sky130_fd_pr__model__parasitic__diode_pw2dn"),
               fet("xon", "nfet_01v8", "low", "0", "0")]
    volts, device, terminal, _ = stress_post.substrate_forward(devices, vectors)
    assert volts == pytest.approx(0.1)
    assert (device.name, terminal) == ("xon", "d")


def well_junction(name, well, deep):
    return stress_post.Device(name, ("a", "c"), (well, deep),
                              "sky130_fd_pr__model__parasitic__diode_pw2dn")


def test_substrate_forward_covers_deep_wells():
    # a deep n-well on a stage node that dips to -0.4 V for one step, its p-well below it,
    # and no deep n-well to substrate junction listed
    time = np.linspace(0, 1e-6, 11)
    node = np.full_like(time, 1.5)
    node[6] = -0.4
    vectors = {"time": time, "gate": 0 * time, "node": node, "well": node - 0.1,
               "plate": -0.1 + 0 * time}
    devices = [fet("xsmall", "nfet_01v8", "plate", "0", "0"), well_junction("xjw", "well", "node")]
    volts, device, terminal, index = stress_post.substrate_forward(devices, vectors)
    assert volts == pytest.approx(0.4)
    assert (device.name, terminal) == ("xjw", "c")
    assert index == 6
    assert stress_post.describe_substrate((volts, device, terminal, index), time) == \
        "xjw c (node) below the substrate by 0.4 V at 6e-07 s"


@pytest.mark.parametrize("order", ["shallow_first", "deep_first"])
def test_substrate_forward_takes_the_lower_deep_well(order):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "well": -2.0 + 0 * time,
               "first": np.where(time > 0.25e-6, -0.2, 1.0),
               "second": np.where(time > 0.75e-6, -0.5, 1.0)}
    devices = [well_junction("xfirst", "well", "first"), well_junction("xsecond", "well", "second")]
    if order == "deep_first":
        devices = devices[::-1]
    volts, device, terminal, index = stress_post.substrate_forward(devices, vectors)
    assert volts == pytest.approx(0.5)
    assert (device.name, terminal) == ("xsecond", "c")
    assert time[index] > 0.75e-6


def test_substrate_forward_needs_the_deep_well():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(stress_post.StressError):
        stress_post.substrate_forward([well_junction("xjw", "well", "missing")],
                                      {"time": time, "well": time})


def test_substrate_forward_needs_its_nodes():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(stress_post.StressError):
        stress_post.substrate_forward([fet("xa", "nfet_01v8", "missing", "0", "0")],
                                      {"time": time, "gate": time})
    with pytest.raises(stress_post.StressError):
        stress_post.substrate_forward([fet("xa", "nfet_01v8", "n1", "n1", "well")],
                                      {"time": time, "n1": time, "well": time})


@pytest.mark.parametrize("order", ["thin_first", "thick_first"])
def test_thin_oxide_ignores_thick_devices(order):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "gate": 0 * time, "high": 4.0 + 0 * time,
               "rail": 1.9 + 0.1 * time * 1e6}
    devices = [fet("xthin", "pfet_01v8_hvt", "rail", "0", "rail"),
               fet("xthick", "nfet_g5v0d10v5", "high", "0", "0")]
    if order == "thick_first":
        devices = devices[::-1]
    stress = stress_post.thin_oxide(stress_post.device_stresses(devices, vectors))
    assert stress.device.name == "xthin"
    assert stress.volts == pytest.approx(2.0)
    thick = [device for device in devices if device.name == "xthick"]
    with pytest.raises(stress_post.StressError):
        stress_post.thin_oxide(stress_post.device_stresses(thick, vectors))


def test_standard_cells_are_marked():
    marked = {device.name: stress_post.in_standard_cell(device) for device in case_devices()}
    assert marked["xdut.xbuf.x0"] and marked["xdut.xbuf.x3"]
    assert not marked["xdut.xp1.xb.xm1"] and not marked["xdut.cout"]
    assert sum(marked.values()) == 4


@pytest.mark.parametrize("order", ["cell_first", "own_first"])
def test_substrate_forward_of_own_devices_leaves_standard_cells_out(order):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "gate": 0 * time, "stack": -0.4 + 0 * time,
               "plate": -0.1 + 0 * time}
    cell = fet("xcell", "nfet_01v8", "stack", "0", "0")._replace(
        cells=("bias_pump", "sky130_fd_sc_hd__a31o_1"))
    own = fet("xown", "nfet_g5v0d10v5", "plate", "0", "0")._replace(cells=("pump_chain",))
    devices = [cell, own] if order == "cell_first" else [own, cell]
    mine = [device for device in devices if not stress_post.in_standard_cell(device)]
    volts, device, _, _ = stress_post.substrate_forward(mine, vectors)
    assert (device.name, volts) == ("xown", pytest.approx(0.1))
