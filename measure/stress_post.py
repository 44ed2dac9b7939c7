#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import PostParser, read_raw

GROUND = "0"
KIT_PREFIX = "sky130_fd_pr__"

PLAIN_TERMINALS = {
    "r": ("p", "n"),
    "c": ("p", "n"),
    "l": ("p", "n"),
    "d": ("a", "c"),
    "m": ("d", "g", "s", "b"),
}

# first match wins, so the narrow names come before the families
KIT_TERMINALS = [
    (r"[np]fet_20v0_iso", ("d", "g", "s", "b", "sub")),
    (r"[np]fet_", ("d", "g", "s", "b")),
    (r"res_generic_po$", ("r0", "r1")),
    (r"res_generic_(nd|pd)", ("t1", "t2", "b")),
    (r"res_(high_po|iso_pw)$", ("r0", "r1", "b")),
    (r"res_", ("r0", "r1", "sub")),
    (r"cap_mim_", ("c0", "c1")),
    (r"diode", ("a", "c")),
    (r"npn_", ("c", "b", "e", "s")),
    (r"pnp_", ("c", "b", "e")),
]

SKIPPED_BLOCKS = {".control": ".endc"}


class StressError(ValueError):
    pass


class Element(NamedTuple):
    name: str
    letter: str
    nodes: tuple
    model: str
    where: str


class Cell(NamedTuple):
    name: str
    ports: tuple
    elements: list
    where: str


class Device(NamedTuple):
    name: str
    terminals: tuple
    nodes: tuple
    model: str = ""
    cells: tuple = ()


class Netlist(NamedTuple):
    cells: dict
    global_nodes: set


# netlist text

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.sub(r"(^|\s)(\$|;|//).*$", "", line).rstrip()


def logical_lines(path, has_title):
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise StressError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = []
    for number, raw_line in enumerate(text.splitlines(), start=1):
        if has_title and number == 1:
            continue
        line = strip_comment(raw_line)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation with no line to continue")
            where, previous = lines[-1]
            lines[-1] = (where, previous + " " + line.lstrip()[1:])
            continue
        lines.append((f"{path}:{number}", line.strip()))
    return lines


def split_fields(text, where):
    text = re.sub(r"\s*=\s*", "=", text.lower())
    fields = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                raise StressError(f"{where}: unbalanced brackets")
        if char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise StressError(f"{where}: unbalanced brackets or quotes")
    if current:
        fields.append(current)
    return fields


def is_node(field):
    return "=" not in field and field[0] not in "{('\""


def read_element(fields, where):
    name = fields[0]
    letter = name[0]
    if letter == "x":
        words = []
        for field in fields[1:]:
            if field == "params:":
                break
            if "=" not in field:
                words.append(field)
        if not words or not all(is_node(word) for word in words):
            raise StressError(f"{where}: cannot read the nodes and subckt of {name}")
        return Element(name, letter, tuple(words[:-1]), words[-1], where)

    if letter not in PLAIN_TERMINALS:
        raise StressError(f"{where}: element {name} is of a kind this script does not read")
    count = len(PLAIN_TERMINALS[letter])
    nodes = fields[1:1 + count]
    if len(nodes) < count or not all(is_node(node) for node in nodes):
        raise StressError(f"{where}: {name} needs {count} nodes")
    return Element(name, letter, tuple(nodes), None, where)


def read_netlist(path, has_title, netlist):
    instances = []
    open_cell = None
    kit_cell = False
    skip_until = None
    for where, line in logical_lines(path, has_title):
        keyword = line.split()[0].lower()

        # control blocks and dot commands other than the hierarchy are never split, because
        # their quotes and expressions need not follow netlist rules
        if skip_until:
            if keyword == skip_until:
                skip_until = None
            continue
        if keyword in SKIPPED_BLOCKS:
            skip_until = SKIPPED_BLOCKS[keyword]
            continue
        if keyword == ".end":
            break
        if keyword.startswith(".") and keyword not in (".subckt", ".ends", ".global"):
            continue
        if kit_cell and keyword != ".ends":
            continue
        if not open_cell and keyword[0] != ".":
            if keyword[0] == "x":
                instances.append((keyword, line, where))
            continue

        fields = split_fields(line, where)
        if keyword == ".subckt":
            if open_cell:
                raise StressError(f"{where}: .subckt inside {open_cell.name}")
            if len(fields) < 2 or not is_node(fields[1]):
                raise StressError(f"{where}: .subckt without a name")
            ports = []
            for field in fields[2:]:
                if field == "params:" or "=" in field:
                    break
                ports.append(field)
            open_cell = Cell(fields[1], tuple(ports), [], where)
            kit_cell = open_cell.name.startswith(KIT_PREFIX)
        elif keyword == ".ends":
            if not open_cell:
                raise StressError(f"{where}: .ends without .subckt")
            if len(fields) > 1 and fields[1] != open_cell.name:
                raise StressError(f"{where}: .ends {fields[1]} closes {open_cell.name}")
            if not kit_cell:
                add_cell(netlist, open_cell)
            open_cell = None
            kit_cell = False
        elif keyword == ".global":
            netlist.global_nodes.update(fields[1:])
        else:
            open_cell.elements.append(read_element(fields, where))

    if skip_until:
        raise StressError(f"{path}: no {skip_until} before the end of the file")
    if open_cell:
        raise StressError(f"{open_cell.where}: .subckt {open_cell.name} has no .ends")
    return instances


def cell_body(cell):
    return cell.ports, [element[:4] for element in cell.elements]


def add_cell(netlist, cell):
    known = netlist.cells.get(cell.name)
    if known and cell_body(known) != cell_body(cell):
        raise StressError(f"{cell.where}: subckt {cell.name} differs from the one at "
                          f"{known.where}")
    netlist.cells.setdefault(cell.name, cell)


# hierarchy

def kit_terminals(element):
    device = element.model[len(KIT_PREFIX):]
    for pattern, terminals in KIT_TERMINALS:
        if re.search(pattern, device):
            if len(element.nodes) != len(terminals):
                raise StressError(
                    f"{element.where}: {element.name} gives {len(element.nodes)} nodes, "
                    f"{element.model} has {len(terminals)} terminals")
            return terminals
    return tuple(str(index) for index in range(1, len(element.nodes) + 1))


def flatten(netlist, instances, top):
    matches = [(line, where) for name, line, where in instances if name == top.lower()]
    if not matches:
        raise StressError(f"no instance {top} at the top level of the deck")
    if len(matches) > 1:
        raise StressError(f"instance {top} appears {len(matches)} times in the deck")
    line, where = matches[0]
    instance = read_element(split_fields(line, where), where)

    def top_node(node):
        return GROUND if node in ("0", "gnd") else node

    devices = []
    expand(netlist, instance, tuple(top_node(node) for node in instance.nodes), "", (),
           devices)
    if not devices:
        raise StressError(f"no devices found below {top}")
    return devices


def expand(netlist, instance, nodes, prefix, trail, devices):
    name = prefix + instance.name
    cell = netlist.cells.get(instance.model)
    if cell is None:
        raise StressError(f"{instance.where}: {instance.name} is an instance of unknown "
                          f"subckt {instance.model}")
    if cell.name in trail:
        raise StressError(f"{instance.where}: subckt {cell.name} contains itself")
    if len(nodes) != len(cell.ports):
        raise StressError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes, "
                          f"subckt {cell.name} has {len(cell.ports)} ports")
    ports = dict(zip(cell.ports, nodes))

    def resolve(node):
        if node in ("0", "gnd"):
            return GROUND
        if node in ports:
            return ports[node]
        if node in netlist.global_nodes:
            return node
        return f"{name}.{node}"

    for element in cell.elements:
        inner = tuple(resolve(node) for node in element.nodes)
        if element.letter != "x":
            devices.append(Device(f"{name}.{element.name}", PLAIN_TERMINALS[element.letter],
                                  inner, "", trail + (cell.name,)))
        elif element.model.startswith(KIT_PREFIX):
            devices.append(Device(f"{name}.{element.name}", kit_terminals(element), inner,
                                  element.model, trail + (cell.name,)))
        else:
            expand(netlist, element, inner, name + ".", trail + (cell.name,), devices)


# stress

class Stress(NamedTuple):
    device: Device
    volts: float
    index: int
    high: str
    low: str


def node_voltage(node, vectors, device):
    """A terminal's trace, 0 V for ground, which needs no vector."""
    if node == GROUND:
        return 0.0
    if node not in vectors:
        raise StressError(f"raw file has no vector for node {node} (terminal of "
                          f"{device.name})")
    return vectors[node]


def node_spread(nodes, vectors, device):
    traces = [node_voltage(node, vectors, device) for node in nodes if node != GROUND]

    # ground joins the envelope as a constant, so it needs no vector
    high = traces[0].copy()
    low = traces[0].copy()
    for trace in traces[1:]:
        np.maximum(high, trace, out=high)
        np.minimum(low, trace, out=low)
    if GROUND in nodes:
        np.maximum(high, 0.0, out=high)
        np.minimum(low, 0.0, out=low)
    spread = high - low
    index = int(np.argmax(spread))

    def value(node):
        return 0.0 if node == GROUND else vectors[node][index]

    at_index = [value(node) for node in nodes]
    return (float(spread[index]), index, nodes[int(np.argmax(at_index))],
            nodes[int(np.argmin(at_index))])


def device_stresses(devices, vectors):
    stresses = []
    known = {}
    for device in devices:
        nodes = tuple(sorted(set(device.nodes)))
        if len(nodes) < 2:
            stresses.append(Stress(device, 0.0, 0, nodes[0], nodes[0]))
            continue
        if nodes not in known:
            known[nodes] = node_spread(nodes, vectors, device)
        stresses.append(Stress(device, *known[nodes]))
    return stresses


def terminal_of(device, node):
    return device.terminals[device.nodes.index(node)]


def describe(stress, time):
    device = stress.device
    high = terminal_of(device, stress.high)
    low = terminal_of(device, stress.low)
    return (f"{device.name} {high} ({stress.high}) above {low} ({stress.low}) by "
            f"{stress.volts:.4g} V at {time[stress.index]:.6g} s")


# isolated wells

WELL_JUNCTION = re.compile(r"diode_pw2dn")


def well_forward(devices, vectors):
    """Largest voltage of any p-well above its deep n-well, and where it happened."""
    junctions = [device for device in devices if WELL_JUNCTION.search(device.model)]
    if not junctions:
        raise StressError("no p-well to deep n-well junction among the devices")
    worst = None
    for device in junctions:
        well, deep = device.nodes
        forward = node_voltage(well, vectors, device) - node_voltage(deep, vectors, device)
        forward = np.broadcast_to(forward, vectors["time"].shape)
        index = int(np.argmax(forward))
        if worst is None or forward[index] > worst[0]:
            worst = (float(forward[index]), device, index)
    return worst


# thin oxide and the substrate

THIN_OXIDE = re.compile(r"fet_01v8")


def thin_oxide(stresses):
    """Largest terminal-pair voltage of any 1.8 V device."""
    thin = [stress for stress in stresses if THIN_OXIDE.search(stress.device.model)]
    if not thin:
        raise StressError("no 1.8 V device among the devices")
    return max(thin, key=lambda stress: stress.volts)


def substrate_regions(device):
    """Terminals of a device that are n-type regions in the grounded p-substrate."""
    model = device.model[len(KIT_PREFIX):]
    terminals = dict(zip(device.terminals, device.nodes))
    if re.match(r"nfet_", model) and terminals.get("b") == GROUND:
        return ("d", "s")
    if re.match(r"pfet_", model):
        return ("b",)
    # the deep n-well under an isolated p-well sits in the substrate too, whether or not its own
    # junction to the substrate is listed
    if WELL_JUNCTION.search(model):
        return ("c",)
    if "diode" in model and terminals.get("a") == GROUND:
        return ("c",)
    return ()


def substrate_forward(devices, vectors):
    """Largest voltage of the substrate above any n-type region in it, and where."""
    worst = None
    for device in devices:
        for terminal in substrate_regions(device):
            node = device.nodes[device.terminals.index(terminal)]
            forward = np.broadcast_to(-node_voltage(node, vectors, device), vectors["time"].shape)
            index = int(np.argmax(forward))
            if worst is None or forward[index] > worst[0]:
                worst = (float(forward[index]), device, terminal, index)
    if worst is None:
        raise StressError("no n-type region in the substrate among the devices")
    return worst


STANDARD_CELL = re.compile(r"sky130_fd_sc_")


def in_standard_cell(device):
    return any(STANDARD_CELL.match(cell) for cell in device.cells)


def describe_substrate(worst, time):
    volts, device, terminal, index = worst
    node = device.nodes[device.terminals.index(terminal)]
    return (f"{device.name} {terminal} ({node}) below the substrate by {volts:.4g} V "
            f"at {time[index]:.6g} s")


def describe_well(worst, time):
    volts, device, index = worst
    well, deep = device.nodes
    return (f"{device.name}: p-well ({well}) above deep n-well ({deep}) by {volts:.4g} V "
            f"at {time[index]:.6g} s")


def read_devices(args):
    netlist = Netlist({}, set())
    read_netlist(input_path(args.cells, "cells.spice"), False, netlist)
    instances = read_netlist(input_path(args.deck, "run.sp"), True, netlist)
    return flatten(netlist, instances, args.top)


# command line

def input_path(given, name):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StressError(f"no path given for {name} and $SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def measure(args):
    devices = read_devices(args)
    vectors = read_raw(input_path(args.raw, "stress.raw"))
    time = vectors.get("time")
    if time is None:
        raise StressError("raw file has no time vector")
    stresses = device_stresses(devices, vectors)
    well = well_forward(devices, vectors)
    # the stacks inside the kit's standard cells float between their inputs' edges and are
    # kicked past the rails by their own gates, so these two figures hold the blocks designed
    # here, and the cells' worst is reported beside them
    own = [device for device in devices if not in_standard_cell(device)]
    cells = [device for device in devices if in_standard_cell(device)]
    own_stresses = [stress for stress in stresses if not in_standard_cell(stress.device)]
    cell_stresses = [stress for stress in stresses if in_standard_cell(stress.device)]
    thin = thin_oxide(own_stresses)
    substrate = substrate_forward(own, vectors)

    # a stable sort keeps the first of equal devices on top
    ranking = sorted(stresses, key=lambda stress: -stress.volts)[:5]
    worst = ranking[0]

    lines = [f"max_pair_v = {worst.volts:.6g}",
             f"well_forward_mv = {well[0] * 1e3:.6g}",
             f"thin_oxide_v = {thin.volts:.6g}",
             f"substrate_forward_mv = {substrate[0] * 1e3:.6g}",
             f"worst pair: {describe(worst, time)}",
             f"worst well: {describe_well(well, time)}",
             f"worst thin oxide: {describe(thin, time)}",
             "worst thin oxide in a standard cell: " +
             (describe(thin_oxide(cell_stresses), time) if cells else "none"),
             f"worst substrate junction: {describe_substrate(substrate, time)}",
             "worst substrate junction in a standard cell: " +
             (describe_substrate(substrate_forward(cells, vectors), time) if cells else "none"),
             f"worst {len(ranking)} of {len(devices)} devices:"]
    lines += [f"  {rank}. {describe(stress, time)}" for rank, stress in
              enumerate(ranking, start=1)]
    return lines


def main(argv=None):
    parser = PostParser(description="largest voltage across any terminal pair of any device")
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/stress.raw)")
    parser.add_argument("--deck", help="expanded deck (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--cells", help="cell definitions (default $SIGNOFF_DIR/cells.spice)")
    parser.add_argument("--top", default="xdut", help="instance of the IP in the deck")
    args = parser.parse_args(argv)
    try:
        lines = measure(args)
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"error: {message}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(line + "\n" for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
