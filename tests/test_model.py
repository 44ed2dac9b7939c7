import math

import numpy as np
import pytest

from model import bench
from model.pump import (Chain, DiodeTable, dickson_ideal, dickson_stages_for, doubler, event_step,
                        modified_chain, modified_ideal, open_voltage, output_against_load,
                        output_resistance, rejection_against_frequency, rejection_db, sawtooth_ripple,
                        supply_sensitivity, unregulated_output)

from measure import RawFileError


def flat_diode(drop):
    current = np.logspace(-13, -3, 21)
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


def exponential_diode(saturation=1e-12, slope=0.036):
    drop = np.linspace(0.2, 1.2, 300)
    return DiodeTable(current=saturation * np.exp(drop / slope), drop=drop)


def test_conduction_drop_of_an_exponential_diode():
    # C dV/dt = -I0 exp(V / Vn) from V0 = end + Q / C gives, after time T,
    # exp(-end / Vn) (1 - exp(-Q / (C Vn))) = T I0 / (C Vn)
    table = exponential_diode()
    for charge, capacitance in ((6e-12, 28e-12), (6e-12, 56e-12), (0.6e-12, 28e-12)):
        ratio = 0.5e-6 * 1e-12 / (capacitance * 0.036 * (1 - math.exp(-charge / (capacitance * 0.036))))
        assert table.conduction_drop(charge, capacitance, 0.5e-6) == pytest.approx(-0.036 * math.log(ratio), abs=1e-5)
    # a small charge ends near its mean current, a large one saturates, and less time needs
    # a higher drop at the end
    assert table.conduction_drop(0.6e-12, 28e-12, 0.5e-6) > table.conduction_drop(0.3e-12, 28e-12, 0.5e-6) + 0.015
    assert table.conduction_drop(12e-12, 28e-12, 0.5e-6) == pytest.approx(table.conduction_drop(6e-12, 28e-12, 0.5e-6), abs=1e-3)
    assert table.conduction_drop(6e-12, 28e-12, 0.25e-6) > table.conduction_drop(6e-12, 28e-12, 0.5e-6) + 0.01


def test_conduction_outside_the_table_fails():
    with pytest.raises(ValueError):
        exponential_diode().conduction_drop(6e-12, 28e-12, 1.0)


def test_ladder_meets_the_recursion_with_a_plate():
    # the stage equation with the parasitic charge term against the charge-sharing recursion,
    # with the plate of c7 charged from node 6 every period
    for plate in (1e-18, 0.4e-12):
        network = modified_chain(1.8, 7, 54.5e-12, 1e-16, 0.7, 20e-12, plate_parasitic=plate)
        history = network.run({name: 0.0 for name in network.floating}, 2500, drain={"vpump": 0.6e-12})
        chain = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7), stack_parasitic=plate)
        assert chain.output(0.6e-6) == pytest.approx(history[-1]["vpump"], abs=1e-3)
        assert chain.solve(0.6e-6)[0] == pytest.approx(history[-2]["n6"], abs=1e-3)


def test_front_charge_and_turn_off_loss():
    bare = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7))
    plate = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7), stack_parasitic=0.5e-12)
    low, front, _ = plate.solve(0.6e-6)
    assert front == pytest.approx(1.2e-12 + 0.5e-12 * low, rel=1e-6)
    assert bare.output(0.6e-6) - plate.output(0.6e-6) == pytest.approx(10 * 0.5e-12 * low / 54.5e-12, abs=2e-3)
    lossy = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, flat_diode(0.7), turn_off_loss=0.005)
    levels, bare_levels = lossy.node_levels(0.6e-6)[0], bare.node_levels(0.6e-6)[0]
    for stage, (level, reference) in enumerate(zip(levels, bare_levels), start=1):
        assert reference - level == pytest.approx(0.005 * (stage - 1), abs=1e-5)
    assert bare.output(0.6e-6) - lossy.output(0.6e-6) == pytest.approx(0.05, abs=1e-5)


def test_output_against_load_falls():
    chain = Chain(1.8, 7, 1e6, 54.5e-12, 1.0, 0.0, exponential_diode(), stack_parasitic=0.8e-12)
    outputs = output_against_load(chain, [0.6e-6, 1.2e-6, 2.4e-6, 4.8e-6])
    assert np.all(np.diff(outputs) < 0)
    assert outputs[1] == pytest.approx(unregulated_output(chain, 1.2e-6))


@pytest.mark.parametrize("current, drop", [
    ([1e-8, 1e-7, 1e-6, 1e-5], [0.5, 0.6, 0.6, 0.8]),
    ([1e-8, 1e-7, 1e-6], [0.5, 0.6, 0.7]),
    ([-1e-8, -1e-7, 1e-6, 1e-5], [0.5, 0.6, 0.7, 0.8]),
])
def test_diode_table_rejects_garbled_sweeps(current, drop):
    with pytest.raises(ValueError):
        DiodeTable(current=current, drop=drop)


def test_diode_table_cuts_a_leakage_floor_and_refuses_a_break_above_it():
    # a cold sweep whose current stops falling below 0.2 V at the fixture's leakage
    drop = np.linspace(0.15, 1.0, 18)
    current = 1e-12 * np.exp(drop / 0.03)
    current[drop < 0.2] = 3e-13 + (0.2 - drop[drop < 0.2]) * 1e-11
    table = DiodeTable(current=current, drop=drop)
    assert len(table.drop) == len(drop) - 1 and table.drop[0] == pytest.approx(0.2)
    assert table.at(1e-6) == pytest.approx(0.03 * math.log(1e6), abs=0.01)

    # the same break at 1 uA is a garbled sweep, in either order of the points
    broken = current.copy()
    broken[drop > 0.6] = broken[drop > 0.6][::-1]
    for order in (slice(None), slice(None, None, -1)):
        with pytest.raises(ValueError):
            DiodeTable(current=broken[order], drop=drop[order])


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


def test_rejection_against_frequency_follows_the_filter():
    # a single pole at 1 kHz: 20 dB a decade above it, on top of the sensitivity's 40 dB
    response = lambda f: 1 / (1 + 1j * f / 1e3)
    curve = rejection_against_frequency(0.01, response, [10.0, 1e4, 1e5])
    assert curve[0] == pytest.approx(40.0, abs=0.01)
    assert curve[1] == pytest.approx(40 + 10 * math.log10(101), abs=0.01)
    assert curve[2] - curve[1] == pytest.approx(20.0, abs=0.1)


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


def stage_columns(time, vpump=12.0, draw=6e-6):
    clka = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    clkb = 1.8 - clka
    node6 = 6.0 + clka
    plate = np.where(clka > 0.9, 0.05, 5.8)
    # the node 6 source delivers draw on average, all of it while clka is low
    source = np.where(clka > 0.9, 0.0, -2 * draw)
    return np.column_stack([time, node6, plate, clka, clkb, np.full_like(time, vpump), source])


STAGE_NAMES = ["time", "v(n6)", "v(b7)", "v(clka)", "v(clkb)", "v(vpump)", "i(bnode6)"]


def test_stage_drops_and_draw(tmp_path):
    # b7 sits 0.05 V above ground at the end of each clka-high half and 0.2 V under node 6 at
    # the end of each clka-low half; node 6 gives 6 pC a period
    time = np.linspace(0, 16e-6, 16001)
    write_raw(tmp_path / "stage.raw", STAGE_NAMES, stage_columns(time))
    s1, s2, draw, output, drift = bench.read_stage(tmp_path, "stage", 1.8, 16)
    assert s1 == pytest.approx(0.05, abs=0.01)
    assert s2 == pytest.approx(0.2, abs=0.01)
    assert draw == pytest.approx(6e-12, rel=0.02)
    assert output == pytest.approx(12.0)
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_stage_draw_sign(tmp_path):
    # a source that takes charge from node 6 gives a negative draw, which the chain refuses
    time = np.linspace(0, 16e-6, 16001)
    write_raw(tmp_path / "stage.raw", STAGE_NAMES, stage_columns(time, draw=-6e-6))
    assert bench.read_stage(tmp_path, "stage", 1.8, 16)[2] == pytest.approx(-6e-12, rel=0.02)


def test_front_run_known_answer(tmp_path):
    # node 1 ends its high half at 2.8 V, node 2 ends its low half at 2.0 V, D3 passes 3 pC
    time = np.linspace(0, 16e-6, 16001)
    clka = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    clkb = 1.8 - clka
    node1 = 1.0 + clkb
    node2 = 2.0 + clka
    source = np.where(clkb > 0.9, 6e-6, 0.0)
    write_raw(tmp_path / "front.raw", ["time", "v(n1)", "v(n2)", "v(clka)", "v(clkb)", "i(bnode3)"],
              np.column_stack([time, node1, node2, clka, clkb, source]))
    high1, low2, passed = bench.read_front(tmp_path, 1.8, 16)
    assert high1 == pytest.approx(2.8, abs=0.01)
    assert low2 == pytest.approx(2.0, abs=0.01)
    assert passed == pytest.approx(3e-12, rel=0.02)
    write_raw(tmp_path / "front.raw", ["time", "v(n1)", "v(n2)", "v(clka)", "v(clkb)", "i(bnode3)"],
              np.column_stack([time, node1, node2, clka, clkb, -source]))
    with pytest.raises(ValueError):
        bench.read_front(tmp_path, 1.8, 16)


def test_unregulated_mean_drift_and_levels(tmp_path):
    # vpump falls 1 mV/us, so the last 10 us window sits 10 mV under the one before
    time = np.linspace(0, 60e-6, 60001)
    clka = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    clkb = 1.8 - clka
    columns = [time, 12.0 - 1e3 * time, clka, clkb]
    names = ["time", "v(vpump)", "v(clka_a)", "v(clkb_a)"]
    for stage in range(1, 8):
        clock = clkb if stage % 2 else clka
        columns.append(stage + 0.9 * clock)
        names.append(f"v(n{stage}_a)")
    write_raw(tmp_path / "unregulated.raw", names, np.column_stack(columns))
    last, drift, levels = bench.read_unregulated(tmp_path, "unregulated", 60e-6, 10e-6, 1.8)
    assert last == pytest.approx(12.0 - 55e-3, abs=1e-4)
    assert drift == pytest.approx(-10e-3, abs=1e-4)
    assert levels["n1_low"] == pytest.approx(1.0, abs=0.01)
    assert levels["n6_high"] == pytest.approx(6 + 1.62, abs=0.01)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(RawFileError):
        bench.read_coupling(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    write_raw(tmp_path / "stage.raw", STAGE_NAMES, [[0, 1, 2, 3, 4, 5, 6], [1e-6, 1, 2, 3, 4, 5, 6]])
    text = (tmp_path / "stage.raw").read_text()
    (tmp_path / "stage.raw").write_text(text[:-20])
    with pytest.raises(RawFileError):
        bench.read_stage(tmp_path, "stage", 1.8, 16)


def test_stage_run_without_enough_periods_fails(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    flat = np.zeros_like(time)
    write_raw(tmp_path / "stage.raw", STAGE_NAMES, np.column_stack([time, flat, flat, flat, flat, flat, flat]))
    with pytest.raises(ValueError):
        bench.read_stage(tmp_path, "stage", 1.8, 16)
