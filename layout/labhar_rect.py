#!/usr/bin/env python3
"""Draw labhar_rect from the kit's PCells into build/gds/labhar_rect.gds."""
import argparse
import json
import os
import pathlib
import subprocess
import sys

import gdstk

# device sizes, as in ip/labhar_rect.spice
DIODE_W = 60.0
DIODE_L = 0.13
DIODE_FINGERS = 6
COUPLING_SIDE = 32.0
HOLD_SIDE = 26.0
RESERVOIR_SIDE = 66.5
RESERVOIR_UNITS = 3
MILLER_SIDE = 24.0
RHIGH_W = 0.5
RHIGH_L = 50.0
DIVIDER_TOP_UNITS = 6
DIVIDER_BOTTOM_UNITS = 8
BIAS_UNITS = 4
MIRROR_NMOS = (2.0, 2.0)
PAIR_NMOS = (1.5, 2.0)
LOAD_PMOS = (2.0, 2.0)
SHUNT_HV = (60.0, 0.45, 6)
HOLD_NMOS = (1.0, 0.5)
COMPARATOR_VREF_NMOS = (0.5, 2.0)
COMPARATOR_DIVIDER_NMOS = (1.5, 2.0)
COMPARATOR_UNIT_W = 0.25
COMPARATOR_PMOS = (2.0, 2.0)
COMPARATOR_TAIL = (0.5, 4.0)
INVERTER_PMOS = (1.0, 0.5)
INVERTER_NMOS = (0.5, 0.5)
INVERTER_LIMIT = (0.5, 2.0)
ENABLE_PMOS = (1.0, 0.5)
ENABLE_NMOS = (0.5, 0.5)
ENABLE_LIMIT = (0.5, 20.0)
ENABLE_CAP_SIDE = 8.0
STACK_NMOS = (28.0, 10.0)
STACK_SWITCH = (10.0, 0.13)

# pairs and loads are drawn as two half-width units, interleaved
INTERLEAVE = 2

# The comparator pair's 1:3 widths set its offset on purpose, so both halves
# are built from equal units around one centroid rather than from two sizes.
COMPARATOR_VREF_UNITS = round(COMPARATOR_VREF_NMOS[0] / COMPARATOR_UNIT_W)
COMPARATOR_DIVIDER_UNITS = round(COMPARATOR_DIVIDER_NMOS[0] / COMPARATOR_UNIT_W)

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
THICK_OXIDE = (44, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# via size, space, lower and upper enclosure
VIA_RULES = {
    CONT: (0.16, 0.20, 0.07, 0.05),
    VIA1: (0.19, 0.29, 0.05, 0.05),
    VIA2: (0.19, 0.29, 0.05, 0.05),
    VIA3: (0.19, 0.29, 0.05, 0.05),
    VIA4: (0.19, 0.29, 0.05, 0.05),
    TOPVIA1: (0.42, 0.42, 0.10, 0.42),
}
TOPMETAL1_WIDTH = 1.64
GRID = 0.005
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
STUB_WIDTH = 0.3


def snap(value):
    return round(value / GRID) * GRID


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = min(x0, x1), min(y0, y1)
        self.x1, self.y1 = max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, mirror, dx, dy):
        sign = -1 if mirror else 1
        return Box(self.x0 + dx, sign * self.y0 + dy, self.x1 + dx, sign * self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def rect(self, layer, box):
        self.box(layer, box.x0, box.y0, box.x1, box.y1)

    def cuts(self, via, box):
        size, space, enclosure, _ = VIA_RULES[via]
        inner = box.grown(-enclosure)
        columns = max(1, int((inner.x1 - inner.x0 + space) // (size + space)))
        rows = max(1, int((inner.y1 - inner.y0 + space) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x = snap(box.cx - width / 2)
        y = snap(box.cy - height / 2)
        for column in range(columns):
            for row in range(rows):
                x0 = x + column * (size + space)
                y0 = y + row * (size + space)
                self.box(via, x0, y0, x0 + size, y0 + size)

    def stack(self, box, low, high):
        """Metal from METALS[low] to METALS[high] over box, with every via between."""
        for level in range(low, high + 1):
            metal = box
            if METALS[level] == TOPMETAL1:
                metal = box.grown(max(0, (TOPMETAL1_WIDTH - (box.x1 - box.x0)) / 2))
            self.rect(METALS[level], metal)
        for level in range(low, high):
            via = VIAS[level]
            upper = VIA_RULES[via][3]
            lower = VIA_RULES[via][2]
            self.cuts(via, box.grown(-(max(upper, lower) - lower)))

    def wire(self, layer, width, points):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half,
                     max(x0, x1) + half, max(y0, y1) + half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))


# kit PCells

def pcell_requests():
    def mos(kind, size, fingers=1):
        return {"pcell": kind, "params": {"w": f"{size[0]}u", "l": f"{size[1]}u", "ng": str(fingers)}}

    def half(size):
        return (size[0] / INTERLEAVE, size[1])

    def cmim(side):
        return {"pcell": "cmim", "params": {"w": f"{side}u", "l": f"{side}u"}}

    return {
        "diode": mos("pmos", (DIODE_W, DIODE_L), DIODE_FINGERS),
        "mirror": mos("nmos", MIRROR_NMOS),
        "pair": mos("nmos", half(PAIR_NMOS)),
        "load": mos("pmos", half(LOAD_PMOS)),
        "shunt": mos("nmosHV", SHUNT_HV[:2], SHUNT_HV[2]),
        "hold": mos("nmos", HOLD_NMOS),
        "comparator_unit": mos("nmos", (COMPARATOR_UNIT_W, COMPARATOR_VREF_NMOS[1])),
        "comparator_load": mos("pmos", half(COMPARATOR_PMOS)),
        "comparator_tail": mos("nmos", COMPARATOR_TAIL),
        "inverter_p": mos("pmos", INVERTER_PMOS),
        "inverter_n": mos("nmos", INVERTER_NMOS),
        "inverter_limit": mos("nmos", INVERTER_LIMIT),
        "enable_p": mos("pmos", ENABLE_PMOS),
        "enable_n": mos("nmos", ENABLE_NMOS),
        "enable_limit": mos("nmos", ENABLE_LIMIT),
        "stack": mos("nmos", STACK_NMOS),
        "switch": mos("nmos", STACK_SWITCH),
        "rhigh": {"pcell": "rhigh", "params": {"w": f"{RHIGH_W}u", "l": f"{RHIGH_L}u", "b": "0"}},
        "coupling": cmim(COUPLING_SIDE),
        "hold_cap": cmim(HOLD_SIDE),
        "reservoir": cmim(RESERVOIR_SIDE),
        "miller": cmim(MILLER_SIDE),
        "enable_cap": cmim(ENABLE_CAP_SIDE),
    }


def make_pcells(folder):
    requests = pcell_requests()
    cells = [{"name": name, **request} for name, request in requests.items()]
    spec = folder / "pcells.json"
    folder.mkdir(parents=True, exist_ok=True)
    spec.write_text(json.dumps({"out": str(folder), "cells": cells}, indent=1))
    environment = dict(os.environ)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    environment.setdefault("KLAYOUT_PATH", str(kit / "libs.tech" / "klayout"))
    subprocess.run(["klayout", "-n", "sg13g2", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                    "-rd", f"spec={spec}"], check=True, env=environment,
                   stdout=subprocess.DEVNULL)
    shapes = {}
    for name in requests:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        shapes[name] = [polygon for polygon in library.top_level()[0].polygons]
    return shapes


def layer_boxes(polygons, layer):
    found = set()
    for polygon in polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return [Box(*box) for box in sorted(found)]


def union_box(boxes):
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


class Device:
    """A PCell with its gate, source and drain brought out on Metal1 pads."""

    def __init__(self, polygons, diode=False, bar=0.33, gate_reach=0.0, thick=False,
                 tied=False, strap=False):
        self.polygons = polygons
        self.extra = []
        self.pads = {}
        active = union_box(layer_boxes(polygons, ACTIV))
        self.active = active
        strips = [b for b in layer_boxes(polygons, METAL1)
                  if b.y0 >= active.y0 - 1e-3 and b.y1 <= active.y1 + 1e-3]
        strips = sorted({(b.x0, b.x1): b for b in strips}.values(), key=lambda b: b.x0)
        gates = [b for b in layer_boxes(polygons, POLY) if b.y0 < active.y0 and b.y1 > active.y1]
        gates = sorted({(b.x0, b.x1): b for b in gates}.values(), key=lambda b: b.x0)
        top, bottom = active.y1, active.y0
        sources, drains = strips[0::2], strips[1::2]

        # gate bar and contacts
        gx0, gx1 = gates[0].x0, gates[-1].x1
        if gx1 - gx0 < 0.34:
            middle = (gx0 + gx1) / 2
            gx0, gx1 = middle - 0.17, middle + 0.17
        # A short gate reaches past its drain, so that its stub keeps clear of the others.
        gx1 += gate_reach
        self.add(POLY, Box(gx0, top + 0.10, gx1, top + 0.65))
        contacts = Box(gx0, top + 0.225, gx1, top + 0.525)
        self.extra.append(("cuts", CONT, contacts))
        gate_pad = Box(gx0 + 0.02, top + 0.245, gx1 - 0.02, top + 0.555)
        self.add(METAL1, gate_pad)
        self.pads["g"] = gate_pad
        if gate_reach:
            self.pads["g"] = Box(gx1 - 0.32, gate_pad.y0, gx1 - 0.02, gate_pad.y1)
        if thick:
            self.add(THICK_OXIDE, Box(active.x0 - 0.34, bottom - 0.52, active.x1 + 0.34, top + 0.99))

        # Metal2 over each strip and down to its pad, for the stack's current
        if strap:
            for strip in strips:
                wide = Box(strip.cx - 0.145, bottom, strip.cx + 0.145, top)
                self.add(METAL1, wide)
                self.extra.append(("cuts", VIA1, wide))
                self.add(METAL2, Box(wide.x0, bottom - 0.62 - bar, wide.x1, top))

        # drain joined to the gate pad, for a diode-connected device
        if tied:
            for strip in drains:
                self.add(METAL1, Box(strip.cx - 0.145, top, strip.cx + 0.145, gate_pad.y1))
            self.pads["g"] = Box(gate_pad.x0, gate_pad.y0, drains[-1].cx + 0.145, gate_pad.y1)
            self.add(METAL1, self.pads["g"])

        # Source bar below the active. Each drop overlaps its whole strip, because
        # a narrow device comes with a dog-bone active whose strips stop short of its edge.
        for strip in sources:
            self.add(METAL1, Box(strip.x0, bottom - 0.62, strip.x1, strip.y1))
        source = Box(sources[0].x0, bottom - 0.62 - bar, sources[-1].x1, bottom - 0.62)
        if source.x1 - source.x0 < 0.29:
            source = Box(source.cx - 0.145, source.y0, source.cx + 0.145, source.y1)
        self.add(METAL1, source)
        self.pads["s"] = source

        if diode:
            # drains join the gate pad, and the n-tap above ties the well to both
            for strip in drains:
                self.add(METAL1, Box(strip.x0, top, strip.x1, top + 0.245))
            tap = Box(active.x0, top + 0.95, active.x1, top + 1.95)
            self.add(ACTIV, tap)
            self.extra.append(("cuts", CONT, tap))
            cathode = Box(strips[0].x0, top + 0.245, strips[-1].x1, top + 1.95)
            self.add(METAL1, cathode)
            self.add(NWELL, Box(active.x0 - 0.31, bottom - 0.31, active.x1 + 0.31, tap.y1 + 0.31))
            self.pads["k"] = cathode
            self.pads["a"] = source
        elif len(drains) == 1:
            strip = drains[0]
            self.add(METAL1, Box(strip.x0, bottom - 0.62, strip.x1, strip.y1))
            drain = Box(strip.cx - 0.145, bottom - 0.62 - bar, strip.cx + 0.145, bottom - 0.62)
            self.add(METAL1, drain)
            self.pads["d"] = drain
        else:
            middle = (top + bottom) / 2
            for strip in drains:
                pad = Box(strip.cx - 0.105, middle - 0.145, strip.cx + 0.105, middle + 0.145)
                self.add(METAL1, pad)
                self.extra.append(("cuts", VIA1, Box(pad.cx - 0.145, pad.y0, pad.cx + 0.145, pad.y1)))
            drain = Box(drains[0].cx - 0.15, middle - 0.15, drains[-1].cx + 0.15, middle + 0.15)
            self.add(METAL2, drain)
            self.pads["d"] = drain

        self.width = active.x1 - active.x0
        self.height = active.y1 - active.y0
        self.reach = max(self.width, gx1 - active.x0)

    def add(self, layer, box):
        self.extra.append(("rect", layer, box))

    def place(self, canvas, x, y, mirror=False):
        """Put the active's lower-left corner at (x, y); mirror flips the tile about y."""
        dx = x - self.active.x0
        dy = y + self.active.y1 if mirror else y - self.active.y0
        for polygon in self.polygons:
            copy = gdstk.Polygon(polygon.points, polygon.layer, polygon.datatype)
            if mirror:
                copy.mirror((0, 0), (1, 0))
            copy.translate(dx, dy)
            canvas.cell.add(copy)
        for kind, layer, box in self.extra:
            moved = box.moved(mirror, dx, dy)
            if kind == "rect":
                canvas.rect(layer, moved)
            else:
                canvas.cuts(layer, moved)
        return {name: pad.moved(mirror, dx, dy) for name, pad in self.pads.items()}


def stamp(canvas, polygons, dx, dy):
    for polygon in polygons:
        copy = gdstk.Polygon(polygon.points, polygon.layer, polygon.datatype)
        copy.translate(dx, dy)
        canvas.cell.add(copy)


class Capacitor:
    def __init__(self, polygons):
        self.polygons = polygons
        self.mim = union_box(layer_boxes(polygons, (36, 0)))

    def place(self, canvas, x, y):
        """Put the MIM's lower-left corner at (x, y); returns the MIM box."""
        dx, dy = x - self.mim.x0, y - self.mim.y0
        stamp(canvas, self.polygons, dx, dy)
        return self.mim.moved(False, dx, dy)


class Resistor:
    def __init__(self, polygons):
        self.polygons = polygons
        pads = sorted(layer_boxes(polygons, METAL1), key=lambda b: b.y0)
        self.bottom, self.top = pads[0], pads[-1]
        self.body = union_box(layer_boxes(polygons, (128, 0)))

    def place(self, canvas, x, y):
        """Put the body's lower-left corner at (x, y); returns the bottom and top pads."""
        dx, dy = x - self.body.x0, y - self.body.y0
        stamp(canvas, self.polygons, dx, dy)
        bottom = self.bottom.moved(False, dx, dy)
        top = self.top.moved(False, dx, dy)
        bottom = Box(bottom.x0, bottom.y1 - 0.45, bottom.x1, bottom.y1)
        top = Box(top.x0, top.y0, top.x1, top.y0 + 0.45)
        canvas.rect(METAL1, bottom)
        canvas.rect(METAL1, top)
        return bottom, top


def ptap(canvas, box, metal=True, contacts=None):
    canvas.rect(ACTIV, box)
    canvas.rect(SUBSTRATE, box)
    canvas.rect(PSD, box.grown(0.18))
    canvas.cuts(CONT, box if contacts is None else contacts)
    if metal:
        canvas.rect(METAL1, box.grown(-0.03))


def ntap(canvas, box):
    canvas.rect(ACTIV, box)
    canvas.cuts(CONT, box)
    canvas.rect(METAL1, box.grown(-0.03))


class Channel:
    """Horizontal Metal3 tracks; device pads reach them by Metal2 stubs."""

    def __init__(self, canvas, y0, nets):
        self.canvas = canvas
        self.y = {net: y0 + TRACK_PITCH * (index + 0.5) for index, net in enumerate(nets)}
        self.span = {}

    def connect(self, net, pad, x=None, above=False):
        x = pad.cx if x is None else x
        y = pad.cy
        track = self.y[net]
        if above:
            self.canvas.stack(Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2), 0, 3)
            self.canvas.wire(METAL4, STUB_WIDTH, [(x, y), (x, track)])
            self.canvas.cuts(VIA3, Box(x - 0.15, track - 0.15, x + 0.15, track + 0.15))
        else:
            via = Box(x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            self.canvas.rect(METAL1, via)
            self.canvas.cuts(VIA1, via)
            self.canvas.wire(METAL2, STUB_WIDTH, [(x, y), (x, track)])
            self.canvas.cuts(VIA2, Box(x - 0.15, track - 0.15, x + 0.15, track + 0.15))
        self.extend(net, x)

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            self.canvas.box(METAL3, low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)


def draw(shapes):
    library = gdstk.Library("labhar_rect", unit=1e-6, precision=1e-9)
    cell = library.new_cell("labhar_rect")
    canvas = Canvas(cell)

    diode = Device(shapes["diode"], diode=True, bar=0.68)
    coupling = Capacitor(shapes["coupling"])
    hold_cap = Capacitor(shapes["hold_cap"])
    reservoir = Capacitor(shapes["reservoir"])
    miller = Capacitor(shapes["miller"])

    # floorplan, bottom up: reservoir, hold capacitors, diodes, coupling capacitors
    margin = 2.0
    pitch = max(COUPLING_SIDE, HOLD_SIDE) + 5.2
    res_y = margin + 0.6
    res_top = res_y + RESERVOIR_SIDE
    hold_y = res_top + 6.0
    diode_y = hold_y + HOLD_SIDE + 10.0
    coupling_y = diode_y + diode.height + 10.0
    stages = 4

    # reservoir, bottom plates joined on VSS
    reservoir_boxes = []
    x = margin + 0.6
    for unit in range(RESERVOIR_UNITS):
        reservoir_boxes.append(reservoir.place(canvas, x, res_y))
        x += RESERVOIR_SIDE + 2.0
    canvas.box(METAL5, reservoir_boxes[0].x0 - 0.6, res_y - 0.6,
               reservoir_boxes[-1].x1 + 0.6, res_y + 6.0)
    bus = Box(reservoir_boxes[0].x0 + 0.25, res_top - 1.0, reservoir_boxes[-1].x1 + 12.0, res_top + 4.0)
    canvas.rect(TOPMETAL1, bus)
    canvas.label(TOPMETAL1, "VRECT", bus.x0 + 2.0, bus.cy)

    # diode pairs, the second of each flipped so that both meet a_k at the top
    gap = 4.0
    pairs = []
    for stage in range(stages):
        center = margin + pitch * (stage + 0.5)
        left = diode.place(canvas, center - gap / 2 - diode.width, diode_y)
        right = diode.place(canvas, center + gap / 2, diode_y, mirror=True)
        pairs.append((center, left, right))

    # substrate ring around the diodes
    ring_inner = Box(pairs[0][1]["a"].x0 - 2.0, diode_y - 3.76,
                     pairs[-1][2]["k"].x1 + 2.0, diode_y + diode.height + 3.76)
    ring_outer = ring_inner.grown(1.0)
    for side in (Box(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_inner.y0),
                 Box(ring_outer.x0, ring_inner.y1, ring_outer.x1, ring_outer.y1),
                 Box(ring_outer.x0, ring_inner.y0, ring_inner.x0, ring_inner.y1),
                 Box(ring_inner.x1, ring_inner.y0, ring_outer.x1, ring_inner.y1)):
        ptap(canvas, side, metal=False)
    rim = ring_outer.grown(-0.03)
    inside = ring_inner.grown(0.03)
    for side in (Box(rim.x0, rim.y0, rim.x1, inside.y0), Box(rim.x0, inside.y1, rim.x1, rim.y1),
                 Box(rim.x0, rim.y0, inside.x0, rim.y1), Box(inside.x1, rim.y0, rim.x1, rim.y1)):
        canvas.rect(METAL1, side)
    canvas.label(METAL1, "VSS", ring_outer.x0 + 0.5, ring_outer.cy)

    # hold and coupling capacitors
    hold_boxes = []
    coupling_boxes = []
    for stage, (center, left, right) in enumerate(pairs):
        coupling_boxes.append(coupling.place(canvas, center - COUPLING_SIDE / 2, coupling_y))
        if stage < stages - 1:
            hold_boxes.append(hold_cap.place(canvas, center - HOLD_SIDE / 2, hold_y))

    # RFIN on the coupling bottom plates
    rfin = Box(coupling_boxes[0].x0 - 0.6, coupling_y + COUPLING_SIDE,
               coupling_boxes[-1].x1 + 0.6, coupling_y + COUPLING_SIDE + 3.6)
    canvas.rect(METAL5, rfin)
    canvas.label(METAL5, "RFIN", rfin.cx, rfin.cy + 1.2)

    for stage, (center, left, right) in enumerate(pairs):
        # a_k: cathode of the left diode, anode of the right one, coupling top plate
        top_bar = Box(left["k"].x0, right["a"].y0, right["a"].x1, right["a"].y1)
        canvas.rect(METAL2, top_bar)
        canvas.cuts(VIA1, Box(left["k"].x0, top_bar.y0, left["k"].x1, top_bar.y1))
        canvas.cuts(VIA1, right["a"])
        landing = Box(center - 1.2, ring_outer.y1 + 1.0, center + 1.2, ring_outer.y1 + 3.4)
        canvas.box(METAL2, center - 0.6, top_bar.y0, center + 0.6, landing.y1)
        canvas.stack(landing, 1, 5)
        canvas.box(TOPMETAL1, center - 1.2, landing.y0, center + 1.2, coupling_y + 2.0)

        # o_k: cathode of the right diode, anode of the next left one, hold top plate
        cathode = right["k"]
        if stage < stages - 1:
            following = pairs[stage + 1][1]["a"]
            bottom_bar = Box(cathode.x0, following.y0, following.x1, following.y1)
            canvas.cuts(VIA1, following)
        else:
            bottom_bar = Box(cathode.x0, pairs[0][1]["a"].y0, cathode.x1, pairs[0][1]["a"].y1)
        canvas.box(METAL1, cathode.x0, bottom_bar.y0, cathode.x1, cathode.y1)
        canvas.rect(METAL2, bottom_bar)
        canvas.cuts(VIA1, Box(cathode.x0, bottom_bar.y0, cathode.x1, bottom_bar.y1))
        x = cathode.cx
        landing = Box(x - 1.2, ring_outer.y0 - 3.4, x + 1.2, ring_outer.y0 - 1.0)
        canvas.box(METAL2, x - 0.6, landing.y0, x + 0.6, bottom_bar.y1)
        canvas.stack(landing, 1, 5)
        if stage < stages - 1:
            canvas.box(TOPMETAL1, x - 1.2, hold_boxes[stage].y1 - 2.0, x + 1.2, landing.y1)
        else:
            canvas.box(TOPMETAL1, x - 1.2, bus.y0, x + 1.2, landing.y1)

        # VSS: ring to hold and reservoir bottom plates, between the hold capacitors
        if stage < stages - 1:
            strap_x = center + pitch / 2
            drop = Box(strap_x - 1.2, ring_outer.y0 - 1.4, strap_x + 1.2, ring_outer.y0 + 1.0)
            canvas.rect(METAL1, drop)
            canvas.stack(drop, 0, 4)
            strap_end = center + pitch - HOLD_SIDE / 2 + 1.0 if stage < stages - 2 else strap_x + 1.2
            canvas.box(METAL5, center + HOLD_SIDE / 2 - 1.0, res_top, strap_end, drop.y1)

    # first diode's anode to the ring
    first = pairs[0][1]["a"]
    canvas.box(METAL1, first.x0, ring_inner.y0 - 0.5, first.x1, first.y1)

    # hold bottom plates down to the reservoir's
    for box in hold_boxes:
        canvas.box(METAL5, box.x0 - 0.6, res_top, box.x1 + 0.6, box.y0)

    limiter_x = max(ring_outer.x1, coupling_boxes[-1].x1 + 0.6) + 4.0
    draw_limiter(canvas, shapes, limiter_x, hold_y, bus, reservoir_boxes)
    return library


def draw_limiter(canvas, shapes, x0, y0, bus, reservoir_boxes):
    rhigh = Resistor(shapes["rhigh"])
    mirror = Device(shapes["mirror"])
    pair = Device(shapes["pair"])
    load = Device(shapes["load"])
    hold = Device(shapes["hold"], gate_reach=1.0)
    comparator_unit = Device(shapes["comparator_unit"])
    comparator_load = Device(shapes["comparator_load"])
    comparator_tail = Device(shapes["comparator_tail"])
    inverter_p = Device(shapes["inverter_p"], gate_reach=1.0)
    inverter_n = Device(shapes["inverter_n"], gate_reach=1.0)
    inverter_limit = Device(shapes["inverter_limit"])
    enable_p = Device(shapes["enable_p"], gate_reach=1.0)
    enable_n = Device(shapes["enable_n"], gate_reach=1.0)
    enable_limit = Device(shapes["enable_limit"])
    shunt = Device(shapes["shunt"], bar=0.5, thick=True)
    miller = Capacitor(shapes["miller"])

    # Pads below the channel reach it on Metal2, pads above on Metal4, so the
    # two sides never cross even where their rows overlap in x.
    nets = ["VSS", "nbias", "tail", "qtail", "tap", "b2", "VREF", "d1", "qm", "gate", "qout",
            "vref_low", "stack_en", "VRECT"]
    nmos_y = y0 + 4.0
    channel_y = nmos_y + 3.0
    channel = Channel(canvas, channel_y, nets)
    channel_top = channel_y + TRACK_PITCH * len(nets)

    # NMOS row on a substrate tap strip
    row = [("dummy", pair)] + [(name, pair) for name in ("m1", "m2", "m2", "m1")] + [("dummy", pair)]
    outer = COMPARATOR_DIVIDER_UNITS // 2
    comparator = (["mq2"] * outer + ["mq1"] * COMPARATOR_VREF_UNITS
                  + ["mq2"] * (COMPARATOR_DIVIDER_UNITS - outer))
    row += [(name, comparator_unit) for name in ["dummy"] + comparator + ["dummy"]]
    row += [("mb", mirror), ("mt", mirror), ("mqt", comparator_tail)]
    row += [("mvs", inverter_limit), ("mvn", inverter_n), ("msh", hold)]
    row += [("mes", enable_limit), ("men", enable_n)]
    terminals = {
        "dummy": ("VSS", "VSS", "VSS"),
        "m1": ("tap", "tail", "d1"),
        "m2": ("VREF", "tail", "gate"),
        "mq1": ("VREF", "qtail", "qm"),
        "mq2": ("b2", "qtail", "qout"),
        "mb": ("nbias", "VSS", "nbias"),
        "mt": ("nbias", "VSS", "tail"),
        "mqt": ("nbias", "VSS", "qtail"),
        "mvs": ("nbias", "VSS", None),
        "mvn": ("qout", None, "vref_low"),
        "msh": ("vref_low", "VSS", "gate"),
        "mes": ("nbias", "VSS", None),
        "men": ("qout", None, "stack_en"),
    }
    x = x0
    placed = {}
    openings = []
    for name, device in row:
        pads = device.place(canvas, x, nmos_y)
        for terminal, net in zip("gsd", terminals[name]):
            if net is not None:
                channel.connect(net, pads[terminal])
        placed[name] = pads
        x += device.reach + 1.5
        openings.append(x - 0.75)
    nmos_end = x
    strip = Box(x0 - 0.5, nmos_y - 3.0, nmos_end, nmos_y - 2.0)
    ptap(canvas, strip)
    channel.connect("VSS", strip, x=nmos_end - 0.6)

    # vref_s and stack_s, limiter drain to inverter source
    for limit, switch in (("mvs", "mvn"), ("mes", "men")):
        drain, source = placed[limit]["d"], placed[switch]["s"]
        canvas.box(METAL1, drain.x0, drain.y0, source.x1, drain.y1)

    # PMOS row in one n-well on VRECT, gates facing the channel
    pmos_y = channel_top + 0.8
    rhigh_span = (DIVIDER_TOP_UNITS + DIVIDER_BOTTOM_UNITS + BIAS_UNITS + 3) * 1.5
    px0 = x0 + rhigh_span + 2.0
    row = [("dummy", load, 3.0)] + [(name, load, 1.5) for name in ("m3", "m4", "m4", "m3")]
    row += [("dummy", load, 1.5)]
    row += [(name, comparator_load, 1.5) for name in ("mq3", "mq4", "mq4", "mq3")]
    row += [("dummy", comparator_load, 1.5), ("mvp", inverter_p, 1.5), ("mep", enable_p, 1.5)]
    terminals = {
        "dummy": ("VRECT", "VRECT", "VRECT"),
        "m3": ("d1", "VRECT", "d1"),
        "m4": ("d1", "VRECT", "gate"),
        "mq3": ("qm", "VRECT", "qm"),
        "mq4": ("qm", "VRECT", "qout"),
        "mvp": ("qout", "VRECT", "vref_low"),
        "mep": ("qout", "VRECT", "stack_en"),
    }
    x = px0
    gaps = []
    tallest = 0.0
    for name, device, space in row:
        pads = device.place(canvas, x, pmos_y + 0.65, mirror=True)
        for terminal, net in zip("gsd", terminals[name]):
            channel.connect(net, pads[terminal], above=True)
        gaps.append(x + device.reach + space / 2)
        x += device.reach + space
        tallest = max(tallest, device.height)
    pmos_end = x
    tap_box = Box(px0, pmos_y + 0.65 + tallest + 1.7, pmos_end - 1.5, pmos_y + 0.65 + tallest + 2.7)
    ntap(canvas, tap_box)
    canvas.box(NWELL, px0 - 0.6, pmos_y + 0.45, pmos_end - 0.9, tap_box.y1 + 0.31)
    channel.connect("VRECT", tap_box, x=gaps[-3], above=True)

    # divider, dummy, bias string, dummy; every unit in one orientation
    ry = channel_top + 0.8
    units = (["dummy"] + ["divider"] * (DIVIDER_TOP_UNITS + DIVIDER_BOTTOM_UNITS)
             + ["dummy"] + ["bias"] * BIAS_UNITS + ["dummy"])
    placed = []
    for index, kind in enumerate(units):
        bottom, top = rhigh.place(canvas, x0 + 1.5 * index, ry)
        placed.append((kind, bottom, top))
    for kind, bottom, top in placed:
        if kind == "dummy":
            canvas.box(METAL1, bottom.x0, bottom.y0, bottom.x1, top.y1)
            channel.connect("VSS", bottom, above=True)

    def chain(units, first, last, inner=None):
        """inner maps a node, counted in units from the first, to its net"""
        inner = inner or {}
        for index in range(len(units) - 1):
            pad = 1 if index % 2 == 0 else 0
            a, b = units[index][1 + pad], units[index + 1][1 + pad]
            canvas.box(METAL1, a.x0, a.y0, b.x1, a.y1)
            if index + 1 in inner:
                channel.connect(inner[index + 1], Box(a.x1, a.y0, b.x0, a.y1), above=True)
        channel.connect(first, units[0][1], above=True)
        channel.connect(last, units[-1][1], above=True)

    divider = [unit for unit in placed if unit[0] == "divider"]
    chain(divider, "VRECT", "VSS", inner={DIVIDER_TOP_UNITS: "tap", DIVIDER_TOP_UNITS + 2: "b2"})
    bias = [unit for unit in placed if unit[0] == "bias"]
    chain(bias, "VRECT", "nbias")

    # Miller capacitor above the PMOS row, its bottom plate dropped onto the gate track
    miller_box = miller.place(canvas, px0, tap_box.y1 + 4.0)
    tab_x = gaps[0]
    gate_y = channel.y["gate"]
    canvas.box(METAL5, tab_x - 0.3, gate_y - 0.2, tab_x + 0.3, miller_box.y0)
    canvas.stack(Box(tab_x - 0.3, gate_y - 0.2, tab_x + 0.3, gate_y + 0.2), 2, 4)
    channel.extend("gate", tab_x)

    # VRECT spine on TopMetal1 at the right edge
    spine_x = max(pmos_end, nmos_end, miller_box.x1) + 4.0
    spine = Box(spine_x - 1.5, bus.y0, spine_x + 1.5, miller_box.y1 - 2.0)
    canvas.rect(TOPMETAL1, spine)
    canvas.box(TOPMETAL1, miller_box.x1 - 4.0, miller_box.y1 - 6.0, spine.x1, miller_box.y1 - 2.0)
    vrect_y = channel.y["VRECT"]
    canvas.stack(Box(spine_x - 0.85, vrect_y - 0.85, spine_x + 0.85, vrect_y + 0.85), 2, 5)
    channel.extend("VRECT", spine_x)
    canvas.box(TOPMETAL1, bus.x1 - 2.0, bus.y0, spine.x1, bus.y1)

    # shunt beside the reservoir, on its own substrate tap
    shunt_x = reservoir_boxes[-1].x1 + 4.0
    shunt_y = bus.y0 - 8.0 - shunt.height
    pads = shunt.place(canvas, shunt_x, shunt_y)
    drain_via = Box(pads["d"].cx - 1.2, pads["d"].cy - 1.2, pads["d"].cx + 1.2, pads["d"].cy + 1.2)
    canvas.stack(drain_via, 1, 5)
    canvas.box(TOPMETAL1, drain_via.x0, drain_via.y0, drain_via.x1, bus.y1)
    # gate wire up through a gap of the NMOS row
    gate_pad = pads["g"]
    opening = min((x for x in openings if gate_pad.x0 + 0.2 < x < gate_pad.x1 - 0.2),
                  key=lambda x: abs(x - gate_pad.cx))
    channel.connect("gate", gate_pad, x=opening)
    source_tap = Box(pads["s"].x0, pads["s"].y0 - 2.0, pads["s"].x1, pads["s"].y0 - 1.0)
    ptap(canvas, source_tap)
    canvas.box(METAL1, pads["s"].x0, source_tap.y0, pads["s"].x1, pads["s"].y1)
    edge = reservoir_boxes[-1].x1
    # The ground bar meets the tap's Metal1 along its whole width: both are wider
    # than 0.3 um, so a slot between them would need the 0.22 um of M1.e.
    ground = Box(edge + 1.0, source_tap.y0 - 2.6, pads["s"].x1, source_tap.y0)
    canvas.rect(METAL1, ground)
    canvas.stack(Box(edge + 1.0, ground.y0, edge + 3.4, ground.y1), 0, 4)
    canvas.box(METAL5, edge, ground.y0, edge + 3.4, ground.y1)

    # limiter ground: tap strip to the reservoir bottom plate
    drop = Box(strip.x0, strip.y0 - 1.4, strip.x0 + 2.4, strip.y1)
    canvas.rect(METAL1, drop)
    canvas.stack(drop, 0, 4)
    canvas.box(METAL5, drop.x0, reservoir_boxes[-1].y1 - 2.0, drop.x1, drop.y1)

    draw_stack(canvas, shapes, channel, openings, edge, reservoir_boxes[-1].y0, bus)

    channel.draw()
    canvas.label(METAL3, "VREF", channel.span["VREF"][0], channel.y["VREF"])


def draw_stack(canvas, shapes, channel, openings, edge, y0, bus):
    """The stack clamp and its enable capacitor below the bus, right of the shunt."""
    stack = Device(shapes["stack"], bar=0.8, tied=True, strap=True)
    switch = Device(shapes["switch"], bar=0.8, strap=True)
    enable_cap = Capacitor(shapes["enable_cap"])

    # The switch sits under an opening of the NMOS row, so that its gate climbs
    # straight to the stack_en track past the row.
    cap_x = edge + 1.8
    gate_offset = switch.pads["g"].cx - switch.active.x0
    opening = min(x for x in openings if x - gate_offset > cap_x + ENABLE_CAP_SIDE + 3.0)
    switch_x = opening - gate_offset
    active_y = y0 + 3.0

    # switch, then XMK2 and XMK1 between tap fingers
    switch_pads = switch.place(canvas, switch_x, active_y)
    x = switch_x + switch.reach + 1.0
    fingers = [Box(x, y0, x + 1.0, active_y + stack.height)]
    stack_pads = []
    for _ in range(2):
        x = fingers[-1].x1 + 1.0
        stack_pads.append(stack.place(canvas, x, active_y))
        x += stack.reach + 1.0
        fingers.append(Box(x, y0, x + 1.0, active_y + stack.height))
    lower, upper = stack_pads

    # Fingers rise from the strip beside each stack device, because its 40 um
    # active would otherwise reach past the 20 um of LU.b from the strip.
    strip = Box(switch_x - 3.2, y0, fingers[-1].x1, y0 + 1.0)
    ptap(canvas, strip)
    for finger in fingers:
        ptap(canvas, finger, contacts=Box(finger.x0, strip.y1 + 0.1, finger.x1, finger.y1))

    # k2 and k1 on Metal2 across the fingers, from strap to strap
    for left, right in ((switch_pads["d"], lower["s"]), (lower["d"], upper["s"])):
        canvas.box(METAL2, left.x0, left.y0, right.x1, left.y1)

    # VRECT on TopMetal1 from the bus to the top of XMK1
    top = upper["g"]
    landing = Box(top.x1 - 2.4, top.y0 - 0.245, top.x1, top.y0 + 2.155)
    canvas.stack(landing, 0, 5)
    canvas.box(TOPMETAL1, landing.x0, landing.y0, landing.x1, bus.y0 + 1.0)

    # switch source to the strip, strip to the reservoir bottom plate
    source = switch_pads["s"]
    canvas.box(METAL1, source.x1 - 1.2, strip.y0, source.x1, active_y)
    ground = Box(strip.x0, strip.y0, strip.x0 + 2.4, strip.y0 + 2.4)
    canvas.rect(METAL1, ground)
    canvas.stack(ground, 0, 4)
    canvas.box(METAL5, edge, y0 - 0.6, ground.x1, ground.y1)

    # enable capacitor: top plate to the switch gate, bottom plate on the ground bar
    gate = switch_pads["g"]
    channel.connect("stack_en", gate)
    tab = Box(gate.cx - 0.9, gate.y1 + 1.5, gate.cx + 0.9, gate.y1 + 3.3)
    canvas.stack(tab, 1, 5)
    cap_box = enable_cap.place(canvas, cap_x, tab.y1 + 1.0 - ENABLE_CAP_SIDE)
    canvas.box(TOPMETAL1, cap_box.x1 - 2.0, tab.y0, tab.x1, tab.y1)
    canvas.box(METAL5, cap_box.x0 - 0.6, y0 - 0.6, cap_box.x1 + 0.6, cap_box.y0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "labhar_rect.gds"))
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    shapes = make_pcells(out.parent / "pcells")
    library = draw(shapes)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"labhar_rect: {x1 - x0:.1f} x {y1 - y0:.1f} um ({(x1 - x0) * (y1 - y0):,.0f} um2), "
          f"written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
