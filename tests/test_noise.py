import math

import numpy as np
import pytest

from model import noise
from model.noise import (NoiseError, integrate_rms, parse_assignments, poly_resistors, read_table,
                         silent_resistors)

BOLTZMANN = 1.380649e-23


# integration

def test_flat_density():
    frequency = np.geomspace(20, 20e3, 151)
    density = np.full_like(frequency, 100e-9)
    assert integrate_rms(frequency, density) == pytest.approx(100e-9 * math.sqrt(20e3 - 20), rel=1e-9)


def test_resistor_into_capacitor():
    # 1 Mohm into 10 pF, against the closed form sqrt(4kTR fc (atan(f2/fc) - atan(f1/fc)))
    resistance, capacitance, temperature = 1e6, 10e-12, 300.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.geomspace(20, 20e3, 2001)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance) / np.sqrt(1 + (frequency / corner) ** 2)
    expected = math.sqrt(4 * BOLTZMANN * temperature * resistance * corner
                         * (math.atan(20e3 / corner) - math.atan(20 / corner)))
    assert integrate_rms(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_integration_is_in_power():
    # 1 and 2 uV/rtHz over 1 kHz each add in power, so a sum of amplitudes would read 3/sqrt(5) high
    frequency = np.array([0.0, 1000.0, 1000.001, 2000.0])
    density = np.array([1e-6, 1e-6, 2e-6, 2e-6])
    assert integrate_rms(frequency, density) == pytest.approx(math.sqrt(1e-12 * 1000 + 4e-12 * 1000), rel=1e-5)


@pytest.mark.parametrize("frequency, density", [
    ([20.0], [1e-9]),
    ([20.0, 200.0], [1e-9]),
    ([200.0, 20.0], [1e-9, 1e-9]),
    ([20.0, 200.0], [1e-9, float("nan")]),
    ([20.0, 200.0], [1e-9, -1e-9]),
])
def test_bad_spectrum(frequency, density):
    with pytest.raises(NoiseError):
        integrate_rms(frequency, density)


# parse

LOG = """Circuit: * output filter noise
No. of Data Rows : 1
onoise_total = 2.500000e-05
onoise_total_r.xfilter.xrf.rrbody_2_thermal = 2.4e-05
onoise_total_r.xdivider.xra1.rend1_thermal = 3.0e-08
onoise_total_r.xdivider.xra1.rrbody_2_thermal = 0.000000e+00
Note: Simulation executed from .control section
"""


def test_assignments():
    values = parse_assignments(LOG)
    assert values["onoise_total"] == pytest.approx(2.5e-5)
    assert values["onoise_total_r.xdivider.xra1.rend1_thermal"] == pytest.approx(3e-8)
    assert "no. of data rows" not in values


def test_silent_body_found():
    values = parse_assignments(LOG)
    # the heads make noise but the body of xra1 does not, so it is listed; xrf is heard
    assert silent_resistors(["xfilter.xrf", "xdivider.xra1"], values) == ["xdivider.xra1"]
    assert silent_resistors(["xdivider.xra2"], values) == ["xdivider.xra2"]


NETLIST = """* cells
.subckt inner a b
xr1 a b b sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends inner
.subckt outer a b c
xr2 a c 0 sky130_fd_pr__res_xhigh_po w=1 l=20 m=2
xn a c b b sky130_fd_pr__nfet_01v8 w=1 l=1
xi c b inner
.ends outer
"""


def test_poly_resistors_walk():
    assert poly_resistors(NETLIST, {"xtop": "outer"}) == ["xtop.xr2", "xtop.xi.xr1"]


def test_poly_resistors_missing_cell():
    with pytest.raises(NoiseError):
        poly_resistors(NETLIST, {"xtop": "absent"})


def test_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 2.0e+01  1.0e-08  2.0e+01  3.0e-08\n 2.0e+02  2.0e-08  2.0e+02  4.0e-08\n")
    table = read_table(path, 2)
    assert table.shape == (2, 3)
    assert table[1, 2] == pytest.approx(4e-8)


@pytest.mark.parametrize("text", [
    "",
    " 2.0e+01  1.0e-08\n",
    " 2.0e+01  1.0e-08  2.0e+01\n 2.0e+02  2.0e-08  2.0e+02\n",
    " 2.0e+01  1.0e-08  2.0e+01  x\n 2.0e+02  2.0e-08  2.0e+02  4.0e-08\n",
    " 2.0e+01  1.0e-08  3.0e+01  3.0e-08\n 2.0e+02  2.0e-08  2.0e+02  4.0e-08\n",
])
def test_garbled_table(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_table(path, 2)


def test_missing_table(tmp_path):
    with pytest.raises(NoiseError):
        read_table(tmp_path / "absent.txt", 1)


# environment

def test_missing_environment(tmp_path, monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert noise.main(["--workdir", str(tmp_path)]) == 1


def test_missing_header_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.spice"))
    assert noise.main(["--workdir", str(tmp_path)]) == 1
