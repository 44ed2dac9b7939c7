import math

import numpy as np
import pytest

from model import bench
from model.pump import (Chain, DiodeTable, dickson_ideal, dickson_stages_for, doubler, event_step,
                        modified_chain, modified_ideal, open_voltage, output_resistance, rejection_db,
                        sawtooth_ripple, supply_sensitivity)

from measure import RawFileError


def flat_diode(drop):
    current = np.logspace(-9, -4, 11)
    return DiodeTable(current=current, drop=drop + 1e-6 * np.log10(current / 1e-9))


def write_raw(path, names, rows, plot="Transient Analysis"):
    lines = ["Title: case", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


# charge-sharing recursion

def test_doubler_from_five_volts():
    # the worked doubler of "Voltage pump" (an ideal equal-capacitor doubler worked step by step):
    # both capacitors start at 5 V, the output takes 7.5 V, then 8.75 V, toward 10 V
    history = doubler(5.0, 1e-12).run({"a": 5.0, "out": 5.0}, 40)
    outputs = [phase["out"] for phase in history[1::2]]
    assert outputs[0] == pytest.approx(7.5, abs=1e-9)
    assert outputs[1] == pytest.approx(8.75, abs=1e-9)
    assert outputs[2] == pytest.approx(9.375, abs=1e-9)
    assert all(later > earlier for earlier, later in zip(outputs[:10], outputs[1:11]))
    assert outputs[-1] == pytest.approx(10.0, abs=1e-6)
    # node a falls back to 2.5 V as the clock rises, and is refilled to 5 V when it falls
    assert history[1]["a"] == pytest.approx(7.5, abs=1e-9)
    assert history[2]["a"] == pytest.approx(5.0, abs=1e-9)


def test_recursion_meets_the_stage_equation():
    # ideal diodes of 0.7 V, no parasitics: open output and output resistance of the equation
    vdd, k, capacitance, frequency = 1.8, 7, 54.5e-12, 1e6
    for current in (0.0, 0.6e-6):
        network = modified_chain(vdd, k, capacitance, 1e-16, 0.7, 20e-12)
        history = network.run({name: 0.0 for name in network.floating}, 3000,
                              drain={"vpump": current / frequency})
        expected = open_voltage(vdd, k, 1.0, 0.7, 0.0) - output_resistance(k, frequency, capacitance) * current
        assert history[-1]["vpump"] == pytest.approx(expected, abs=2e-3)


def test_switched_plate_costs_output():
    # the plate of c7 is charged from node 6 in every period, so its capacitance lowers vpump
    bare = modified_chain(1.8, 7, 54.5e-12, 1e-16, 0.7, 20e-12, plate_parasitic=1e-18)
    loaded = modified_chain(1.8, 7, 54.5e-12, 1e-16, 0.7, 20e-12, plate_parasitic=0.4e-12)
    start = {name: 0.0 for name in bare.floating}
    assert bare.run(start, 2500)[-1]["vpump"] - loaded.run(start, 2500)[-1]["vpump"] == \
        pytest.approx(0.47, abs=0.05)


# stage equation

def test_stage_equation_known_answers():
    assert open_voltage(1.8, 7, 1.0, 0.7, 0.0) == pytest.approx(13.6)
    assert open_voltage(1.8, 7, 0.99, 0.7, 0.3) == pytest.approx(3.6 + 11 * 0.99 * 1.8 - 9.8 - 0.3)
    assert output_resistance(7, 1e6, 54.5e-12) == pytest.approx(22 / 54.5e-6)


def test_chain_output_and_inverse():
    chain = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7))
    current = 0.6e-6
    assert chain.output(current) == pytest.approx(13.6 - 22 / 54.5e-6 * current, abs=1e-3)
    assert chain.current_at(chain.output(current)) == pytest.approx(current, rel=1e-6)


def test_diode_drop_at_its_own_current():
    # the front diodes pass four times the chain current while they conduct, the last two twice
    table = DiodeTable(current=[1e-8, 1e-7, 1e-6, 1e-5], drop=[0.5, 0.6, 0.7, 0.8])
    assert table.at(1e-6) == pytest.approx(0.7)
    assert table.at(math.sqrt(1e-7 * 1e-6)) == pytest.approx(0.65)
    chain = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, table)
    front, back = 0.6 + 0.1 * math.log10(4), 0.6 + 0.1 * math.log10(2)
    assert chain.stage_drop(0.1e-6) == pytest.approx((6 * front + back) / 7)


@pytest.mark.parametrize("current, drop", [
    ([1e-8, 1e-7, 1e-6, 1e-5], [0.5, 0.6, 0.6, 0.8]),
    ([1e-8, 1e-7, 1e-6], [0.5, 0.6, 0.7]),
    ([-1e-8, -1e-7, 1e-6, 1e-5], [0.5, 0.6, 0.7, 0.8]),
])
def test_diode_table_rejects_garbled_sweeps(current, drop):
    with pytest.raises(ValueError):
        DiodeTable(current=current, drop=drop)


def test_diode_table_refuses_to_extrapolate():
    table = DiodeTable(current=[1e-8, 1e-7, 1e-6, 1e-5], drop=[0.5, 0.6, 0.7, 0.8])
    with pytest.raises(ValueError):
        table.at(1e-4)


# plain and modified chains

def test_paper_equations_known_answers():
    assert dickson_ideal(3.5, 4, 0.7) == pytest.approx(5 * 2.8)
    assert modified_ideal(3.5, 4, 0.7) == pytest.approx(6 * 2.8 + 2.8 - 0.7)
    assert modified_ideal(3.5, 4, 0.7, 0.1, 0.2) == pytest.approx(6 * 2.8 + 2.8 - 1.0)


def test_capacitor_saving_against_a_plain_chain():
    # "Modification of the Dickson charge pump clocking scheme for improved performance under
    # capacitive load", abstract and Section III: for a capacitive load the modified chain needs
    # 30 % to 50 % fewer capacitors than a plain chain for the same output, at 3.5 V
    savings = []
    for k in range(4, 13):
        plain = dickson_stages_for(modified_ideal(3.5, k, 0.7), 3.5, 0.7)
        assert dickson_ideal(3.5, plain, 0.7) >= modified_ideal(3.5, k, 0.7)
        assert dickson_ideal(3.5, plain - 1, 0.7) < modified_ideal(3.5, k, 0.7)
        savings.append(1 - k / plain)
    assert all(0.30 <= saving <= 0.50 for saving in savings)
    assert savings[-1] > savings[0]


# regulated loop

def test_event_step_known_answer():
    chain = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7))
    resistance = output_resistance(7, 1e6, 54.5e-12)
    expected = (13.6 - 4.0) / resistance / 1e6 / 400e-12
    assert event_step(chain, 4.0, 400e-12) == pytest.approx(expected, rel=1e-3)


def test_ripple_of_a_sawtooth():
    step, load, reservoir = 40e-3, 1e-6, 400e-12
    unfiltered, period = sawtooth_ripple(step, load, reservoir, lambda f: 1.0, harmonics=2000)
    assert period == pytest.approx(16e-6)
    assert unfiltered == pytest.approx(step, rel=0.05)
    # far above the corner a single pole integrates the sawtooth into arcs of step T / (8 tau)
    tau = 160e-6
    filtered, _ = sawtooth_ripple(step, load, reservoir, lambda f: 1 / (1 + 2j * math.pi * f * tau))
    assert filtered == pytest.approx(step * period / (8 * tau), rel=0.03)


def test_rejection_and_its_sign():
    assert rejection_db(0.01, 0.1) == pytest.approx(60.0)
    assert rejection_db(-0.01, 0.1) == pytest.approx(60.0)
    chain = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7))
    # a higher supply gives a larger step, so the mean rises with it, and a trip shift adds
    plain = supply_sensitivity(chain, 4.0, 400e-12, 0.0)
    assert plain == pytest.approx(0.5 * 13 * 54.5e-12 / 22 / 400e-12, rel=0.01)
    assert supply_sensitivity(chain, 4.0, 400e-12, 0.002) == pytest.approx(plain + 0.002)


# block-run readers

def test_trip_from_a_falling_output(tmp_path):
    time = np.linspace(0, 90e-6, 901)
    vpump = np.where(time < 10e-6, 4.09, 4.09 - (time - 10e-6) * 1e3)
    out = np.where(vpump > 4.05, 1.8, 0.0)
    write_raw(tmp_path / "trip.raw", ["time", "v(out)", "v(vpump)"], np.column_stack([time, out, vpump]))
    assert bench.read_trip(tmp_path, "trip") == pytest.approx(4.05, abs=2e-4)


def test_trip_fails_when_the_output_never_falls(tmp_path):
    time = np.linspace(0, 90e-6, 901)
    write_raw(tmp_path / "trip.raw", ["time", "v(out)", "v(vpump)"],
              np.column_stack([time, np.full_like(time, 1.8), 4.1 - time * 1e3]))
    with pytest.raises(ValueError):
        bench.read_trip(tmp_path, "trip")


def test_stage_drops(tmp_path):
    # b7 sits 0.05 V above ground at the end of each clka-high half and 0.2 V under node 6 at
    # the end of each clka-low half
    time = np.linspace(0, 12e-6, 12001)
    clka = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    clkb = 1.8 - clka
    node6 = 6.0 + clka
    plate = np.where(clka > 0.9, 0.05, 5.8)
    write_raw(tmp_path / "stage.raw", ["time", "v(n6)", "v(b7)", "v(clka)", "v(clkb)", "v(vpump)"],
              np.column_stack([time, node6, plate, clka, clkb, np.full_like(time, 12.0)]))
    s1, s2 = bench.read_stage(tmp_path, 1.8, 12)
    assert s1 == pytest.approx(0.05, abs=0.01)
    assert s2 == pytest.approx(0.2, abs=0.01)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(RawFileError):
        bench.read_coupling(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    write_raw(tmp_path / "stage.raw", ["time", "v(n6)", "v(b7)", "v(clka)", "v(clkb)", "v(vpump)"],
              [[0, 1, 2, 3, 4, 5], [1e-6, 1, 2, 3, 4, 5]])
    text = (tmp_path / "stage.raw").read_text()
    (tmp_path / "stage.raw").write_text(text[:-20])
    with pytest.raises(RawFileError):
        bench.read_stage(tmp_path, 1.8, 12)


def test_stage_run_without_enough_periods_fails(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    flat = np.zeros_like(time)
    write_raw(tmp_path / "stage.raw", ["time", "v(n6)", "v(b7)", "v(clka)", "v(clkb)", "v(vpump)"],
              np.column_stack([time, flat, flat, flat, flat, flat]))
    with pytest.raises(ValueError):
        bench.read_stage(tmp_path, 1.8, 12)
