import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pump_chain  # noqa: E402

WELLS = ROOT / "design" / "pump_wells.spice"
CHAIN = ROOT / "design" / "pump_chain.spice"


def cells(path):
    """Ports and element lines of every subcircuit in a file, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def test_committed_file_matches_the_drawing():
    _, found = pump_chain.build()
    assert WELLS.read_text() == pump_chain.wells_netlist(found), \
        "design/pump_wells.spice differs from the drawing: run make wells and commit it"


def test_a_changed_drawing_changes_the_file(monkeypatch):
    _, found = pump_chain.build()
    before = pump_chain.wells_netlist(found)
    monkeypatch.setattr(pump_chain, "NWELL_RING", pump_chain.NWELL_RING + 0.5)
    _, found = pump_chain.build()
    assert pump_chain.wells_netlist(found) != before


def test_unequal_stage_wells_fail():
    _, found = pump_chain.build()
    name, net, deep_net, well, deep = found.wells[0]
    found.wells[0] = (name, net, deep_net, well, deep.grown(1.0))
    with pytest.raises(ValueError):
        pump_chain.wells_netlist(found)


def test_each_deep_well_is_on_its_own_cathode():
    chain_ports, chain = cells(CHAIN)["pump_chain"]
    wells_ports, wells = cells(WELLS)["pump_wells"]
    assert set(chain_ports) - {"vdd", "clka", "clkb"} == set(wells_ports)

    # stage diodes: pump_diode anode cathode well
    cathodes = {words[3]: words[2] for words in chain if words[-1] == "pump_diode"}
    assert len(cathodes) == 9
    deep = {words[1]: words[2] for words in wells if words[-1] == "stage_well"}
    assert deep == cathodes

    # s2's own well is b7, on n7; sb's n-well is boost
    junctions = {words[0]: words[1:3] for words in wells if words[-1] != "stage_well"}
    assert junctions["xjs2w"] == ["b7", "n7"]
    assert junctions["xjs2d"] == ["vss", "n7"]
    assert junctions["xjsbn"] == ["vss", "boost"]


def test_no_junction_left_in_the_drawn_cell():
    for name, (_, elements) in cells(CHAIN).items():
        assert not [words for words in elements if "parasitic__diode" in words[-1]
                    or any("parasitic__diode" in word for word in words)], name
