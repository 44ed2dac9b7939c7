#!/usr/bin/env python3
"""Magic's extraction of the drawn pump core with the well junctions that Magic does not extract."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_chain  # noqa: E402

PORTS = ["vdd", "clka", "clkb", "vpump", "vss"]

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load pump_chain
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o {spice}
quit -noprompt
"""


def extract(gds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / "pump_chain_magic.spice"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), spice=spice.name))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=True, timeout=1800)
    if not spice.exists():
        sys.exit(f"Magic wrote no netlist; see {folder / 'extract.log'}")
    return spice.read_text()


def body(text):
    """The element lines of Magic's top subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt pump_chain"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def junctions(wells, nwells):
    """A p-well to deep n-well and a deep n-well to substrate junction for every isolated well, and an
    n-well to substrate junction on the deep n-well card for every pfet's own n-well, named as in the
    schematic so that benches find them. The p-well's bottom area goes into the sidewall term, as in
    the schematic (see the design notes). Returns the lines of the top level and the subcircuits."""
    top, parts = [], []
    for net, (wall, deep_name), well, deep in wells:
        pair = [f"{wall.split('.')[-1]} well dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0 "
                f"perim={well.perimeter + 0.98 * well.area:.4g}",
                f"{deep_name.split('.')[-1]} vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area={deep.area:.4g} "
                f"perim={deep.perimeter:.4g}"]
        if "." in wall:
            instance = wall.split(".")[0]
            name = f"pump_chain_{instance}_junctions"
            top.append(f"{instance} {net} vpump vss {name}")
            parts += [f".subckt {name} well dnw vss", *pair, f".ends {name}", ""]
        else:
            top += [line.replace(" well dnw ", f" {net} vpump ").replace(" vss dnw ", " vss vpump ") for line in pair]
    for net, name, well in nwells:
        top.append(f"{name} vss {net} sky130_fd_pr__model__parasitic__diode_ps2dn area={well.area:.4g} "
                   f"perim={well.perimeter:.4g}")
    return top, parts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/pump_chain.gds")
    parser.add_argument("--out", default="build/pump_chain_extracted.spice")
    args = parser.parse_args()
    out = Path(args.out)
    elements = body(extract(Path(args.gds), out.parent / "pump_chain_magic"))
    nets = {word for line in elements for word in line.split()[1:]}
    if missing := [port for port in PORTS if port not in nets]:
        sys.exit(f"Magic's netlist has no net for the ports {' '.join(missing)}")
    _, found = pump_chain.build()
    top, parts = junctions(found.wells, found.nwells)
    text = ["* pump_chain, extracted by Magic, with the isolated wells' junctions from the drawing", "", *parts,
            f".subckt pump_chain {' '.join(PORTS)}", *elements, "", "* well junctions", *top, ".ends pump_chain", ""]
    out.write_text("\n".join(text))
    print(f"{out}: {sum(1 for line in elements if line[0] in 'Xx')} devices, "
          f"{sum(1 for line in elements if line[0] in 'Cc')} capacitors, {2 * len(found.wells) + len(found.nwells)} junctions")


if __name__ == "__main__":
    main()
