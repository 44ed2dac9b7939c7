#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "hvi": (75, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing and the metal below and above each cut
CUTS = {
    "mcon": (0.17, 0.19, "li", "met1"), "via1": (0.15, 0.17, "met1", "met2"),
    "via2": (0.20, 0.20, "met2", "met3"), "via3": (0.20, 0.20, "met3", "met4"),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# mos geometry
SOURCE_DRAIN = 0.45
GATE_OVERHANG = 0.30
CONTACT_PITCH = 0.50
PAD = 0.8

# isolated well rings, measured from the inner edge of the p-tap ring
DEVICE_CLEARANCE = 0.6
PTAP_WIDTH = 0.45
PTAP_TO_NWELL = 0.4
NWELL_RING = 2.0
NWELL_OVER_DNWELL = 0.5
NTAP_WIDTH = 0.5
GUARD_GAP = 0.5

# capacitor arrays
UNIT = 30.0
UNIT_SPACE = 1.0
COLUMNS, ROWS = 5, 6
PLATE_MARGIN = 0.5
ARRAY_PITCH = 158.0
VIA3_PITCH = 3.0

# floor plan heights
VPUMP_RAIL = (0.5, 4.0)
DEVICE_ROW = 6.0
GUARD_BRIDGE = 9.0
TRACKS = {1: (23.0, 24.0), 2: (25.0, 26.0), 3: (27.0, 28.0), 4: (21.2, 22.2)}
VDD_RAIL = (29.5, 31.0)
CLKB_RAIL = (32.0, 35.0)
CLKA_RAIL = (36.0, 39.0)
ARRAY_BOTTOM = 41.5
RAILS = {"vdd": VDD_RAIL, "clka": CLKA_RAIL, "clkb": CLKB_RAIL}
TILE_PITCH = 20.0
TRACK_OF = {"n1": 1, "n2": 1, "n3": 1, "n4": 1, "n5": 2, "n6": 3, "n7": 1, "g2": 1, "b7": 3,
            "boost": 2, "clka_low": 1, "clkb_low": 3, "clka_delayed": 4}

# boost capacitor, one 14 x 14 um MIM unit
BOOST_UNIT = 14.0

# single n-wells of the pfets
NTAP_CLEARANCE = 0.6
NWELL_OVER_NTAP = 0.4


def snap(value):
    return round(value / 0.005) * 0.005


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = (snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def grown(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    @property
    def perimeter(self):
        return 2 * (self.x1 - self.x0 + self.y1 - self.y0)


class Canvas:
    """Rectangles in one cell, with an origin that groups of shapes are drawn relative to."""

    def __init__(self, cell):
        self.cell, self.dx, self.dy, self.extent = cell, 0.0, 0.0, None

    def rect(self, layer, x0, y0, x1, y1):
        """Draws in the current frame and returns the box in that frame."""
        box = Box(x0, y0, x1, y1)
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(box.x0 + self.dx), snap(box.y0 + self.dy)), (snap(box.x1 + self.dx), snap(box.y1 + self.dy)),
                                      layer=number, datatype=kind))
        if layer not in ("hvi", "dnwell", "nwell"):
            self.extent = box if self.extent is None else self.extent.union(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x + self.dx), snap(y + self.dy)), layer=number, texttype=kind))

    def at(self, dx, dy):
        return Placed(self, dx, dy)

    def cuts(self, layer, cx, cy, columns, rows):
        size, space, _, _ = CUTS[layer]
        pitch = size + space
        for i in range(columns):
            for j in range(rows):
                x = cx + (i - (columns - 1) / 2) * pitch - size / 2
                y = cy + (j - (rows - 1) / 2) * pitch - size / 2
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x, y, bottom, top, count=2, pad=PAD):
        """Square pads on every metal from bottom to top, joined by count x count cuts."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for lower, upper in zip(levels, levels[1:]):
            cut = next(name for name, (_, _, below, above) in CUTS.items() if below == lower and above == upper)
            self.cuts(cut, x, y, count, count)


class Placed:
    def __init__(self, canvas, dx, dy):
        self.canvas, self.dx, self.dy = canvas, dx, dy

    def __enter__(self):
        self.saved = (self.canvas.dx, self.canvas.dy, self.canvas.extent)
        self.canvas.dx += self.dx
        self.canvas.dy += self.dy
        self.canvas.extent = None
        return self.canvas

    def __exit__(self, *_):
        inner = self.canvas.extent
        self.canvas.dx, self.canvas.dy, outer = self.saved
        inner = inner and inner.moved(self.dx, self.dy)
        self.canvas.extent = outer if inner is None else inner if outer is None else outer.union(inner)


def contact_rows(length):
    count = max(1, math.floor((length - 0.24 - 0.17) / CONTACT_PITCH) + 1)
    return [length / 2 + (k - (count - 1) / 2) * CONTACT_PITCH for k in range(count)]


def mos(c, x0, y0, width, length, fingers, gates="top", implant="nsdm"):
    """A mos device with vertical fingers, an nfet on nsdm and a pfet on psdm. gates: "top" joins every
    gate above the diffusion, "bottom" below it, "split" contacts the first gate above and the second
    below. Returns metal 1 boxes of the source/drain strips (left to right) and of the gate contacts."""
    finger = width / fingers
    right = x0 + (fingers + 1) * SOURCE_DRAIN + fingers * length
    top = y0 + finger
    diff = c.rect("diff", x0, y0, right, top)
    c.box(implant, diff.grown(0.125))
    rows = [y0 + y for y in contact_rows(finger)]

    strips = []
    for i in range(fingers + 1):
        x = x0 + SOURCE_DRAIN / 2 + i * (SOURCE_DRAIN + length)
        for y in rows:
            c.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            c.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.rect("li", x - 0.125, rows[0] - 0.165, x + 0.125, rows[-1] + 0.165)
        strips.append(c.rect("met1", x - 0.145, rows[0] - 0.175, x + 0.145, rows[-1] + 0.175))

    centres = [x0 + SOURCE_DRAIN + j * (SOURCE_DRAIN + length) + length / 2 for j in range(fingers)]
    sides = {"top": [1] * fingers, "bottom": [-1] * fingers, "split": [1, -1]}[gates]
    for x, side in zip(centres, sides):
        edge = top if side > 0 else y0
        far = edge + side * 0.75
        c.rect("poly", x - length / 2, y0 - GATE_OVERHANG if side > 0 else far, x + length / 2, far if side > 0 else top + GATE_OVERHANG)
    contacts = []
    for side in sorted(set(sides), reverse=True):
        xs = [x for x, s in zip(centres, sides) if s == side]
        edge = top if side > 0 else y0
        y = edge + side * 0.525
        if len(xs) > 1:
            c.rect("poly", xs[0], edge + side * 0.3, xs[-1], edge + side * 0.75)
        for x in xs:
            # a short gate is narrower than its contact, so the poly widens under it
            if length < 0.33:
                c.rect("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
            c.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            c.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.rect("npc", xs[0] - 0.185, y - 0.185, xs[-1] + 0.185, y + 0.185)
        c.rect("li", xs[0] - 0.125, y - 0.165, xs[-1] + 0.125, y + 0.165)
        contacts.append(c.rect("met1", xs[0] - 0.145, y - 0.145, xs[-1] + 0.145, y + 0.145))
    return strips, contacts


def source_bar(c, strips, right):
    """Joins the outer source strips of a two-finger device below the diffusion, out to right."""
    c.rect("met1", strips[0].x0, -0.6, right, -0.3)
    for strip in (strips[0], strips[-1]):
        c.rect("met1", strip.x0, -0.6, strip.x1, strip.y1)


def tap_ring(c, inner, width, implant, contact_pitch=1.0):
    """A contacted tap ring with li on top; returns the li centre line."""
    outer = inner.grown(width)
    ring(c, "tap", inner, outer)
    ring(c, implant, inner.grown(-0.125), outer.grown(0.125))
    line = inner.grown(width / 2)
    ring(c, "li", line.grown(-0.165), line.grown(0.165))
    for x0, y0, x1, y1 in ((line.x0, line.y0, line.x1, line.y0), (line.x0, line.y1, line.x1, line.y1),
                           (line.x0, line.y0, line.x0, line.y1), (line.x1, line.y0, line.x1, line.y1)):
        length = max(x1 - x0, y1 - y0)
        count = max(2, int((length - 1.0) / contact_pitch) + 1)
        for k in range(count):
            t = 0.5 + k * (length - 1.0) / (count - 1)
            x, y = (snap(x0 + t), snap(y0)) if y1 == y0 else (snap(x0), snap(y0 + t))
            c.box("licon", Box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    return line


def ring(c, layer, inner, outer):
    c.box(layer, Box(outer.x0, outer.y0, outer.x1, inner.y0))
    c.box(layer, Box(outer.x0, inner.y1, outer.x1, outer.y1))
    c.box(layer, Box(outer.x0, inner.y0, inner.x0, inner.y1))
    c.box(layer, Box(inner.x1, inner.y0, outer.x1, inner.y1))


def isolated_well(c, content):
    """p-tap ring, n-well ring with its n-taps, deep n-well and a substrate guard ring around the content box.
    Returns the p-tap, n-tap and guard centre lines, the p-well and the deep n-well boxes."""
    inner = content.grown(DEVICE_CLEARANCE)
    ptap = tap_ring(c, inner, PTAP_WIDTH, "psdm")
    well = inner.grown(PTAP_WIDTH + PTAP_TO_NWELL)
    ring(c, "nwell", well, well.grown(NWELL_RING))
    ntap = tap_ring(c, well.grown((NWELL_RING - NTAP_WIDTH) / 2), NTAP_WIDTH, "nsdm")
    deep = well.grown(NWELL_RING - NWELL_OVER_DNWELL)
    c.box("dnwell", deep)
    guard = tap_ring(c, well.grown(NWELL_RING + GUARD_GAP), PTAP_WIDTH, "psdm")
    return ptap, ntap, guard, well, deep


def substrate_ring(c, content):
    inner = content.grown(DEVICE_CLEARANCE)
    return tap_ring(c, inner, PTAP_WIDTH, "psdm")


def riser(c, x, y, net):
    """From a metal 1 pad up to metal 3, then a metal 3 line to the net's metal 2 track or rail."""
    c.stack(x, y, "met1", "met3")
    low, high = TRACKS[TRACK_OF[net]] if net in TRACK_OF else RAILS[net]
    middle = (low + high) / 2 - c.dy
    c.rect("met3", x - 0.3, min(y, middle), x + 0.3, max(y, middle))
    c.stack(x, middle, "met2", "met3")
    return x + c.dx


class Cell:
    """What a placed device group offers to the level above: the x of each riser by net, its
    isolated wells as (name, p-well net, deep n-well net, p-well box, deep n-well box) and its pfet
    n-wells as (name, net, n-well box), in the top cell's frame, and the box of its thin-oxide
    devices, which the thick-oxide marker must leave out."""

    def __init__(self):
        self.risers, self.wells, self.nwells, self.guards = {}, [], [], []
        self.thin = None

    def add(self, net, x):
        self.risers.setdefault(net, []).append(x)

    def rise(self, c, net, x, y):
        self.add(net, riser(c, x, y, net))

    def merge(self, part):
        for net, places in part.risers.items():
            for place in places:
                self.add(net, place)
        self.wells += part.wells
        self.nwells += part.nwells
        self.guards += part.guards
        self.thin = self.thin or part.thin

    def well(self, c, name, net, deep_net, ptap, guard, well, deep):
        c.label("li", net, ptap.x0, ptap.cy)
        self.wells.append((name, net, deep_net, well.moved(c.dx, c.dy), deep.moved(c.dx, c.dy)))
        self.guards.append(guard.moved(c.dx, c.dy))

    def nwell(self, c, name, net, well):
        self.nwells.append((name, net, well.moved(c.dx, c.dy)))


def diode_stage(c, name, well_net, anode, cathode):
    """Diode-connected 20/0.5 nfet and its two cross-gated well switches in their own isolated well,
    whose n-well ring and deep n-well are on the cathode. A cathode of None is vpump, reached
    through the ring."""
    found = Cell()
    strips, (gate,) = mos(c, 0, 0, 20, 0.5, 2)
    switches, (switch_anode, switch_cathode) = mos(c, 3.0, 4.8, 0.84, 0.5, 2, gates="split")
    drain = strips[1]
    wc_source, well_drain, wa_source = switches

    # cathode: both sources, the first switch's source and the second switch's gate
    source_bar(c, strips, wc_source.x1)
    c.rect("met1", wc_source.x0, -0.6, wc_source.x1, wc_source.y1)
    c.rect("met1", wc_source.x0, switch_cathode.y0, switch_cathode.x1, switch_cathode.y1)

    # anode: drain, gates, the first switch's gate and the second switch's source
    c.rect("met1", drain.x0, drain.y0, drain.x1, gate.y1)
    c.rect("met1", gate.x0, gate.y0, switch_anode.x1, gate.y1)
    c.rect("met1", switch_anode.x0, switch_anode.y0, switch_anode.x1, gate.y1)
    c.rect("met1", switch_anode.x0, 5.9, wa_source.x1, 6.2)
    c.rect("met1", wa_source.x0, wa_source.y0, wa_source.x1, 6.2)

    anode_x, anode_y = drain.cx, gate.cy + 0.1
    c.rect("met1", anode_x - PAD / 2, anode_y - PAD / 2, anode_x + PAD / 2, anode_y + PAD / 2)
    ptap, ntap, guard, well, deep = isolated_well(c, c.extent)
    found.well(c, name, well_net, cathode or "vpump", ptap, guard, well, deep)

    # well: the switches' shared drain runs in li to the p-tap ring
    c.rect("li", well_drain.cx - 0.125, ptap.y0, well_drain.cx + 0.125, well_drain.cy)

    # n-well ring to the cathode
    ring_pad(c, drain.cx, ntap.y0)
    c.rect("met1", drain.cx - 0.2, ntap.y0, drain.cx + 0.2, -0.3)

    found.rise(c, anode, anode_x, anode_y)
    if cathode is None:
        vpump_pads(c, ntap)
    else:
        found.rise(c, cathode, wc_source.cx, 2.0)
    return found


def vpump_pads(c, ntap):
    for x in (ntap.x0 + 3.0, ntap.x1 - 3.0):
        c.stack(x, ntap.y0, "li", "met4")


def ring_pad(c, x, y):
    c.stack(x, y, "li", "met1")


def last_stage(c, x0, devices):
    """The switches of the modified last stage, one tile each from left to right. Each entry draws its
    devices, wells and risers in its own frame and returns a Cell; the tracks follow the risers."""
    found = Cell()
    x = x0
    for draw in devices:
        with c.at(x, DEVICE_ROW) as inner:
            found.merge(draw(inner))
        x += TILE_PITCH
    return found


def stack_switch(c):
    """S2: stacks c7 on c6 while clka is low; its own well and source on b7. Its n-well ring and deep
    n-well go up on metal 4 to n7, the top plate of c7 above the tile, which is the only n7 wire
    that reaches here, because the n7 track ends before g2's track begins."""
    found = Cell()
    strips, (gate,) = mos(c, 0, 0, 10, 0.5, 2)
    drain = strips[1]
    source_bar(c, strips, 4.6)
    c.rect("met1", gate.x0, gate.y0, 3.4, gate.y1)
    c.rect("met1", drain.cx - PAD / 2, 2.1, drain.cx + PAD / 2, 2.9)
    c.rect("met1", 2.6, gate.cy - PAD / 2 + 0.1, 3.4, gate.cy + PAD / 2 + 0.1)
    c.rect("met1", 3.8, -0.85, 4.6, -0.05)
    ptap, ntap, guard, well, deep = isolated_well(c, c.extent)
    found.well(c, "xs2", "b7", "n7", ptap, guard, well, deep)
    ring_pad(c, drain.cx, ptap.y0)
    c.rect("met1", drain.cx - 0.2, ptap.y0, drain.cx + 0.2, -0.3)
    found.rise(c, "n6", drain.cx, 2.5)
    found.rise(c, "g2", 3.0, gate.cy + 0.1)
    found.rise(c, "b7", 4.2, -0.45)

    strap = ntap.x0 + 1.0
    c.stack(strap, ntap.y1, "li", "met4")
    c.rect("met4", strap - 1.0, ntap.y1, strap + 1.0, ARRAY_BOTTOM + PLATE_MARGIN + 0.1 - c.dy)
    return found


def ground_switches(c):
    """S1 grounds the bottom plate of c7 while clka is high and SG the gate of s2 while clkb is low,
    both in the substrate."""
    found = Cell()
    strips, (gate,) = mos(c, 0, 0, 10, 0.5, 2)
    drain = strips[1]
    (sg_source, sg_drain), (sg_gate,) = mos(c, 3.5, 0, 2, 0.5, 1)
    source_bar(c, strips, sg_source.x1)
    c.rect("met1", sg_source.x0, -0.6, sg_source.x1, sg_source.y1)
    c.rect("met1", gate.x0, gate.y0, 3.6, gate.y1)
    c.rect("met1", 2.8, gate.cy - PAD / 2 + 0.1, 3.6, gate.cy + PAD / 2 + 0.1)
    c.rect("met1", drain.cx - PAD / 2, 2.1, drain.cx + PAD / 2, 2.9)
    c.rect("met1", sg_gate.x0, sg_gate.y0, sg_gate.x1, 3.8)
    c.rect("met1", 3.9, 3.0, 4.7, 3.8)
    c.rect("met1", sg_drain.x0, 0.5, 5.8, 0.8)
    c.rect("met1", 5.0, 0.25, 5.8, 1.05)
    line = substrate_ring(c, c.extent)
    found.guards.append(line.moved(c.dx, c.dy))
    ring_pad(c, drain.cx, line.y0)
    c.rect("met1", drain.cx - 0.2, line.y0, drain.cx + 0.2, -0.3)
    c.label("met1", "vss", drain.cx, line.y0)
    found.rise(c, "b7", drain.cx, 2.5)
    found.rise(c, "g2", 5.4, 0.65)
    found.rise(c, "clka_delayed", 3.2, gate.cy + 0.1)
    found.rise(c, "clkb_low", 4.3, 3.4)
    return found


def boost_diode(c):
    """DB charges the boost node from n6; the stage diode cell again."""
    return diode_stage(c, "xdb", "well_boost", "n6", "boost")


def pfet_well(c, content, net, implant_gap=NWELL_OVER_NTAP):
    """An n-tap ring on net around the content box and the n-well over it. Returns the n-tap centre
    line and the n-well box."""
    inner = content.grown(NTAP_CLEARANCE)
    line = tap_ring(c, inner, NTAP_WIDTH, "nsdm")
    well = c.box("nwell", inner.grown(NTAP_WIDTH + implant_gap))
    c.label("li", net, line.x0, line.cy)
    return line, well


def boost_switch(c):
    """SB passes boost to the gate of s2; a thick-oxide pfet in its own n-well on boost."""
    found = Cell()
    (source, drain), (gate,) = mos(c, 0, 0, 0.42, 1, 1, implant="psdm")
    c.rect("met1", -0.9, -0.19, -0.1, 0.61)
    c.rect("met1", -0.1, 0.06, source.x1, 0.36)
    c.rect("met1", 2.1, -0.19, 2.9, 0.61)
    c.rect("met1", drain.x0, 0.06, 2.1, 0.36)
    c.rect("met1", gate.cx - 0.145, gate.cy, gate.cx + 0.145, 1.5)
    c.rect("met1", gate.cx - PAD / 2, 1.5, gate.cx + PAD / 2, 2.3)
    ntap, well = pfet_well(c, c.extent, "boost")
    found.nwell(c, "xsb", "boost", well)
    ring_pad(c, source.cx, ntap.y0)
    c.rect("met1", source.x0, ntap.y0, source.x1, source.y1)
    guard = substrate_ring(c, well.grown(GUARD_GAP - DEVICE_CLEARANCE))
    found.guards.append(guard.moved(c.dx, c.dy))
    found.rise(c, "boost", -0.5, 0.21)
    found.rise(c, "g2", 2.5, 0.21)
    found.rise(c, "n6", gate.cx, 1.9)
    return found


def inverter(c, x0, n_width, p_width, p_bottom, length=0.15):
    """A thin-oxide inverter, the pfet above the nfet, gates contacted between them. Returns the nfet's
    and the pfet's source strips and the centres of the input and output pads."""
    (n_source, n_drain), (n_gate,) = mos(c, x0, 0, n_width, length, 1)
    (p_source, p_drain), (p_gate,) = mos(c, x0, p_bottom, p_width, length, 1, gates="bottom", implant="psdm")

    # input pad left of the devices, joined to both gates
    x_in, y_in = x0 - 0.9, n_gate.cy
    c.rect("met1", x_in - PAD / 2, y_in - PAD / 2, x_in + PAD / 2, y_in + PAD / 2)
    c.rect("met1", x_in, n_gate.y0, n_gate.x1, n_gate.y1)
    c.rect("met1", n_gate.x0, n_gate.y0, n_gate.x1, p_gate.y1)

    # output pad right of the nfet, both drains routed round the gate bar
    x_out, y_out = n_drain.cx + 0.825, n_drain.cy
    c.rect("met1", x_out - PAD / 2, y_out - PAD / 2, x_out + PAD / 2, y_out + PAD / 2)
    c.rect("met1", n_drain.x0, y_out - 0.15, x_out, y_out + 0.15)
    c.rect("met1", x_out - 0.15, y_out, x_out + 0.15, p_drain.cy + 0.15)
    c.rect("met1", p_drain.x0, p_drain.cy - 0.15, x_out + 0.15, p_drain.cy + 0.15)
    return n_source, p_source, (x_in, y_in), (x_out, y_out)


def clock_inverters(c):
    """The complements of clka (for the plate of cb) and of clkb (for the gate of sg), and the two
    inverters that delay clka for the gate of s1, thin-oxide devices in the substrate with their pfets
    in one n-well on vdd, outside the thick-oxide marker."""
    found = Cell()
    p_bottom = 3.9
    sources_a = inverter(c, 0.0, 1.0, 2.0, p_bottom)
    sources_b = inverter(c, 3.8, 0.42, 0.84, p_bottom)
    delay_first = inverter(c, 7.6, 0.42, 0.84, p_bottom)
    delay_second = inverter(c, 11.4, 0.42, 0.42, p_bottom, length=0.5)

    # first delay output to the second delay input
    (first_x, first_y), (second_x, second_y) = delay_first[3], delay_second[2]
    c.rect("met1", first_x, first_y, second_x, second_y)
    c.label("met1", "clka_delayed_low", (first_x + second_x) / 2, (first_y + second_y) / 2)

    # the n-tap ring closes round the pfets' gate contacts too
    pfets = Box(0.0, p_bottom - 0.75, 12.8, p_bottom + 2.0)
    ntap, well = pfet_well(c, pfets.grown(0.4 - NTAP_CLEARANCE), "vdd", implant_gap=0.25)
    guard = substrate_ring(c, c.extent.union(well.grown(0.3)))
    found.guards.append(guard.moved(c.dx, c.dy))
    found.thin = c.extent.grown(PTAP_WIDTH).moved(c.dx, c.dy)
    for n_source, p_source, _, _ in (sources_a, sources_b, delay_first, delay_second):
        ring_pad(c, n_source.cx, guard.y0)
        c.rect("met1", n_source.x0, guard.y0, n_source.x1, n_source.y1)
        ring_pad(c, p_source.cx, ntap.y1)
        c.rect("met1", p_source.x0, p_source.y0, p_source.x1, ntap.y1)
    found.rise(c, "clka", *sources_a[2])
    found.rise(c, "clka_low", *sources_a[3])
    found.rise(c, "clkb", *sources_b[2])
    found.rise(c, "clkb_low", *sources_b[3])
    found.rise(c, "clka", *delay_first[2])
    found.rise(c, "clka_delayed", *delay_second[3])
    found.rise(c, "vdd", sources_b[1].cx, ntap.y1)
    return found


def mim_array(c, x0, y0):
    """Thirty 30 x 30 um MIM units on one metal 3 plate, their top plates joined on metal 4."""
    width = COLUMNS * UNIT + (COLUMNS - 1) * UNIT_SPACE
    height = ROWS * UNIT + (ROWS - 1) * UNIT_SPACE
    plate = c.rect("met3", x0, y0, x0 + width + 2 * PLATE_MARGIN, y0 + height + 2 * PLATE_MARGIN)
    left, bottom = x0 + PLATE_MARGIN, y0 + PLATE_MARGIN
    for i in range(COLUMNS):
        for j in range(ROWS):
            mim_unit(c, left + i * (UNIT + UNIT_SPACE), bottom + j * (UNIT + UNIT_SPACE), UNIT)
    top = c.rect("met4", left, bottom, left + width, bottom + height)
    return plate, top


def mim_unit(c, x0, y0, size):
    """One square MIM unit with a centred grid of via3 up to its top plate; returns the capm box."""
    unit = c.rect("capm", x0, y0, x0 + size, y0 + size)
    count = int(size / VIA3_PITCH)
    margin = (size - (count - 1) * VIA3_PITCH) / 2
    for a in range(count):
        for b in range(count):
            vx, vy = x0 + margin + a * VIA3_PITCH, y0 + margin + b * VIA3_PITCH
            c.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    return unit


def bottom_plate_drop(c, plate, x, low, high, width=20.0):
    """A metal 3 strip from a bottom plate down to a metal 2 rail, with via2 over the rail."""
    c.rect("met3", x, low, x + width, plate.y0 + 0.1)
    columns, rows = int(width / 0.5) - 1, max(1, int((high - low - 0.3) / 0.5))
    for i in range(columns):
        for j in range(rows):
            vx, vy = x + 0.5 + i * 0.5, (low + high) / 2 + (j - (rows - 1) / 2) * 0.5
            c.rect("via2", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)


def top_plate_strap(c, top, x, band):
    low, high = band
    c.rect("met4", x - 1.0, (low + high) / 2, x + 1.0, top.y0 + 0.1)
    c.stack(x, (low + high) / 2, "met2", "met4")


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("pump_chain")
    c = Canvas(cell)
    found = Cell()

    # diodes, one isolated well each, below their pumping capacitors
    nets = ["vdd", "n1", "n2", "n3", "n4", "n5", "n6", "n7"]
    arrays = [2.0 + k * ARRAY_PITCH for k in range(7)]
    for k in range(7):
        with c.at(arrays[k] + 8.0, DEVICE_ROW) as inner:
            found.merge(diode_stage(inner, f"xd{k + 1}", f"well{k + 1}", nets[k], nets[k + 1]))
    with c.at(arrays[6] + 8.0 + TILE_PITCH, DEVICE_ROW) as inner:
        found.merge(diode_stage(inner, "xdout", "well_out", "n7", None))
    tiles = [boost_diode, boost_switch, stack_switch, ground_switches, clock_inverters]
    found.merge(last_stage(c, arrays[6] + 8.0 + 2 * TILE_PITCH, tiles))

    # pumping capacitors: bottom plates on the clocks, the last one on b7
    for k, x in enumerate(arrays):
        plate, top = mim_array(c, x, ARRAY_BOTTOM)
        strap = x + (20.0 if k == 6 else 60.0)
        top_plate_strap(c, top, strap, TRACKS[TRACK_OF[nets[k + 1]]])
        found.add(nets[k + 1], strap)
        if k < 6:
            rail = CLKB_RAIL if k % 2 == 0 else CLKA_RAIL
            bottom_plate_drop(c, plate, x + 100.0, *rail)
    b7 = sorted(found.risers["b7"])
    drop = snap((b7[0] + b7[-1]) / 2 - 5.0)
    bottom_plate_drop(c, plate, drop, *TRACKS[3], width=10.0)

    # boost capacitor and the plate's hold capacitor right of the last array, on one plate on clka_low
    x = arrays[6] + ARRAY_PITCH
    side = BOOST_UNIT + 2 * PLATE_MARGIN
    plate = c.rect("met3", x, ARRAY_BOTTOM, x + side + BOOST_UNIT + UNIT_SPACE, ARRAY_BOTTOM + side)
    top = c.box("met4", mim_unit(c, x + PLATE_MARGIN, ARRAY_BOTTOM + PLATE_MARGIN, BOOST_UNIT))
    hold = c.box("met4", mim_unit(c, x + PLATE_MARGIN + BOOST_UNIT + UNIT_SPACE, ARRAY_BOTTOM + PLATE_MARGIN, BOOST_UNIT))
    bottom_plate_drop(c, plate, x, *TRACKS[TRACK_OF["clka_low"]], width=4.0)
    found.add("clka_low", x + 0.4)
    found.add("clka_low", x + 3.6)
    top_plate_strap(c, top, x + 11.0, TRACKS[TRACK_OF["boost"]])
    found.add("boost", x + 11.0)
    top_plate_strap(c, hold, hold.cx, VDD_RAIL)
    right = plate.x1 + 2.0

    # substrate guard rings joined on metal 1 to the one that carries vss
    guards = sorted(found.guards, key=lambda line: line.x0)
    for one, other in zip(guards, guards[1:]):
        for x in (one.x1, other.x0):
            c.stack(x, GUARD_BRIDGE, "li", "met1")
        c.rect("met1", one.x1, GUARD_BRIDGE - 0.25, other.x0, GUARD_BRIDGE + 0.25)

    # tracks, rails and ports
    for net, places in found.risers.items():
        if net in TRACK_OF:
            low, high = TRACKS[TRACK_OF[net]]
            segment = c.rect("met2", min(places) - PAD / 2, low, max(places) + PAD / 2, high)
            c.label("met2", net, segment.cx, segment.cy)
    for name, (low, high) in RAILS.items():
        c.rect("met2", 0.0, low, right, high)
        c.label("met2", name, 1.0, (low + high) / 2)
    c.rect("met4", 0.0, VPUMP_RAIL[0], right, VPUMP_RAIL[1])
    c.label("met4", "vpump", 1.0, sum(VPUMP_RAIL) / 2)
    # the clock inverters are thin-oxide devices, so the thick-oxide marker stops short of them
    c.rect("hvi", 0.0, 0.0, found.thin.x0 - 1.0, TRACKS[1][0] - 0.5)
    return library, found


PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
WELL_PORTS = ["n1", "n2", "n3", "n4", "n5", "n6", "n7", "b7", "boost", "vpump",
              "well1", "well2", "well3", "well4", "well5", "well6", "well7", "well_out", "well_boost", "vss"]


# bottom area as sidewall length, from the kit's capacitance coefficients at tt
PW2DN_AREA_AS_PERIM = 0.98
PS2DN_AREA_AS_PERIM = 0.095

# the kit's zero-bias junction capacitance at tt, fF/um2 and fF/um
PW2DN_CAP = (0.3824, 0.3743)
PS2DN_CAP = (0.07743, 0.8166)


def junction_pair(well, deep):
    """p-well to deep n-well and deep n-well to substrate, each with its bottom area carried in the
    sidewall term, because ngspice cannot step either card's series resistance once it conducts.
    A card with no area carries neither current nor capacitance in ngspice, so each junction's
    zero-bias capacitance stands beside it."""
    return (f"{PW2DN} area=0 perim={well.perimeter + PW2DN_AREA_AS_PERIM * well.area:.4g}",
            f"{PS2DN} area=0 perim={deep.perimeter + PS2DN_AREA_AS_PERIM * deep.area:.4g}",
            f"{junction_cap(PW2DN_CAP, well):.4g}f", f"{junction_cap(PS2DN_CAP, deep):.4g}f")


def junction_cap(coefficients, box):
    bottom, side = coefficients
    return bottom * box.area + side * box.perimeter


def wells_netlist(found):
    """pump_wells: the kit's well-junction diodes of one chain with the drawn areas."""
    stages = [entry for entry in found.wells if entry[0].startswith("xd")]
    sizes = {(round(well.x1 - well.x0, 3), round(well.y1 - well.y0, 3), round(deep.x1 - deep.x0, 3),
              round(deep.y1 - deep.y0, 3)) for _, _, _, well, deep in stages}
    if len(sizes) != 1:
        raise ValueError(f"the stage diodes' wells differ in size: {sorted(sizes)}")
    _, _, _, well, deep = stages[0]
    wall, floor, wall_cap, floor_cap = junction_pair(well, deep)
    lines = ["* pump_wells: generated by layout/pump_chain.py --wells from the drawn wells of pump_chain",
             "", ".subckt stage_well well dnw vss", f"xjw well dnw {wall}", f"xjd vss dnw {floor}",
             f"cjw well dnw {wall_cap}", f"cjd dnw vss {floor_cap}", ".ends stage_well", "",
             f".subckt pump_wells {' '.join(WELL_PORTS)}"]
    for name, net, deep_net, well, deep in found.wells:
        if name.startswith("xd"):
            lines.append(f"{name} {net} {deep_net} vss stage_well")
        else:
            wall, floor, wall_cap, floor_cap = junction_pair(well, deep)
            lines += [f"xj{name[1:]}w {net} {deep_net} {wall}", f"xj{name[1:]}d vss {deep_net} {floor}",
                      f"cj{name[1:]}w {net} {deep_net} {wall_cap}", f"cj{name[1:]}d {deep_net} vss {floor_cap}"]
    # n-well to substrate on the deep n-well card, the combined library having no n-well card
    for name, net, well in found.nwells:
        lines.append(f"xj{name[1:]}n vss {net} {PS2DN} area={well.area:.4g} perim={well.perimeter:.4g}")
    nets = {net for _, *pair, _, _ in found.wells for net in pair} | {net for _, net, _ in found.nwells}
    if missing := sorted(nets - set(WELL_PORTS)):
        raise ValueError(f"wells on nets that pump_wells has no port for: {' '.join(missing)}")
    return "\n".join(lines + [".ends pump_wells", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/pump_chain.gds")
    parser.add_argument("--wells", help="also write the pump_wells netlist here")
    args = parser.parse_args()
    library, found = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.wells:
        Path(args.wells).write_text(wells_netlist(found))


if __name__ == "__main__":
    main()
