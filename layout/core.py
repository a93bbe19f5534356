# ---------------------------------------------------------------- layout/core.py
# Leaf cells trsw, lna1, bias and the assembled core
import argparse
import json
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

GRID = 0.005

# ---------------------------------------------------------------- layers
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN, LABEL = 2, 25
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)

# via size, space and the margin that meets both metals' enclosures
VIA_RULE = {1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06), 4: (0.19, 0.29, 0.06),
            5: (0.42, 0.42, 0.42)}
TOPMETAL1_WIDTH = 1.64
MIN_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def at_least(box, size):
    """BOX grown about its centre to at least SIZE on each side."""
    dx = max(0.0, (size - box.width) / 2)
    dy = max(0.0, (size - box.height) / 2)
    return Box(box.x0 - math.ceil(dx / GRID - 1e-6) * GRID, box.y0 - math.ceil(dy / GRID - 1e-6) * GRID,
               box.x1 + math.ceil(dx / GRID - 1e-6) * GRID, box.y1 + math.ceil(dy / GRID - 1e-6) * GRID)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def hull(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


# ---------------------------------------------------------------- placed devices
class Placed:
    """One device cell placed with a rotation in quarter turns and an optional mirror about x."""

    def __init__(self, entry, x, y, turns):
        self.entry, self.x, self.y, self.turns = entry, x, y, turns % 4

    def point(self, px, py):
        for _ in range(self.turns):
            px, py = -py, px
        return px + self.x, py + self.y

    def box(self, raw):
        ax, ay = self.point(raw[0], raw[1])
        bx, by = self.point(raw[2], raw[3])
        return Box(ax, ay, bx, by)

    def pins(self, name):
        return [self.box(raw) for raw in self.entry["pins"][name]]

    def pin(self, name):
        found = self.pins(name)
        if len(found) != 1:
            raise ValueError(f"pin {name} has {len(found)} shapes")
        return found[0]

    @property
    def bbox(self):
        return self.box(self.entry["bbox"])


class Library:
    def __init__(self, folder):
        data = json.loads((folder / "devices.json").read_text())
        self.table, self.instances = data["cells"], data["instances"]
        source = gdstk.read_gds(str(folder / "devices.gds"))
        self.cells = {cell.name: cell for cell in source.cells}

    def variant(self, device):
        try:
            return self.instances[device.block][device.name]
        except KeyError:
            raise KeyError(f"device library has no {device.block} {device.name}; rerun layout/devices.py") from None

    def entry(self, name):
        if name not in self.table:
            raise KeyError(f"device library has no cell {name}; rerun layout/devices.py")
        return self.table[name]


class Leaf:
    def __init__(self, name, library):
        self.name = name
        self.library = library
        self.cell = gdstk.Cell(name)
        self.ports = {}
        self.anchors = {}
        self.dummies = {}

    # ------------------------------------------------------------ shapes
    def place(self, variant, x, y, turns=0):
        entry = self.library.entry(variant)
        self.cell.add(gdstk.Reference(self.library.cells[variant], (snap(x), snap(y)), rotation=turns * math.pi / 2))
        return Placed(entry, snap(x), snap(y), turns)

    def rect(self, layer, box):
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
        return box

    def metal(self, level, box):
        if min(box.width, box.height) < MIN_WIDTH[level] - 1e-6:
            raise ValueError(f"{self.name}: metal {level} {box} under its width")
        return self.rect(METAL[level], box)

    def hwire(self, level, x0, x1, y, width):
        return self.metal(level, Box(x0, y - width / 2, x1, y + width / 2))

    def vwire(self, level, x, y0, y1, width):
        return self.metal(level, Box(x - width / 2, y0, x + width / 2, y1))

    def vias(self, level, box, margins=None):
        """An array of vias from metal LEVEL to LEVEL+1, inside BOX less the margins (x, y)."""
        size, space, margin = VIA_RULE[level]
        margins = margins or (margin, margin)
        counts = []
        for length, margin in zip((box.width, box.height), margins):
            count = int((length - 2 * margin + space + 1e-6) // (size + space))
            if count < 1:
                raise ValueError(f"{self.name}: {box} too small for via {level}")
            counts.append(count)
        pitch = size + space
        x_start = box.cx - (counts[0] * size + (counts[0] - 1) * space) / 2
        y_start = box.cy - (counts[1] * size + (counts[1] - 1) * space) / 2
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = snap(x_start + i * pitch), snap(y_start + j * pitch)
                self.rect(VIA[level], Box(x, y, x + size, y + size))

    def stack(self, low, high, box):
        """Metal LOW to metal HIGH over BOX, with every via between."""
        pads = {level: box for level in range(low, high + 1)}
        if high == 6:
            pads[6] = at_least(box, TOPMETAL1_WIDTH)
            pads[5] = at_least(box, 0.62)
        for level, pad in pads.items():
            self.metal(level, pad)
        for level in range(low, high):
            if level == 5:
                # TopVia1 sits inside TopMetal1 by 0.42 um and inside Metal5 by 0.1 um
                self.vias(5, pads[6], (0.42, 0.42))
            else:
                self.vias(level, box)

    def label(self, level, box, text):
        self.rect((METAL[level][0], PIN), box)
        self.cell.add(gdstk.Label(text, (box.cx, box.cy), layer=METAL[level][0], texttype=LABEL))
        self.ports.setdefault(text, (level, box))

    # ------------------------------------------------------------ output
    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path))


# ---------------------------------------------------------------- RF transistor rows
BUS = 1.0
GATE_BUS = 0.6
PLATE_SPACE = 1.0


def rf_pitch(entry):
    """Step between RF transistors whose guard rings overlap."""
    outer, hole = entry["pins"]["B"][0], entry["pins"]["B_hole"][0]
    return snap(hole[2] - outer[0])


def rf_row(leaf, variant, count, x, y):
    """COUNT RF transistors side by side, guard rings shared."""
    pitch = rf_pitch(leaf.library.entry(variant))
    return [leaf.place(variant, x + index * pitch, y) for index in range(count)]


def rf_bars(leaf, row, source_y, drain_y, gate_y):
    """Metal3 bars from the source and drain stripes to buses at SOURCE_Y and DRAIN_Y,
    and Metal2 gate straps from the gate ring's lower side to a bus at GATE_Y."""
    for device in row:
        stripes = {name: device.pins(name) for name in ("S", "D")}
        first = stripes["S"][0]
        bar = snap(min(0.4, (first.width - 0.3) / 2))
        columns = {"S": first.x0 + bar / 2, "D": first.x1 - bar / 2}
        for name, target in (("S", source_y), ("D", drain_y)):
            ys = [s.y0 for s in stripes[name]] + [s.y1 for s in stripes[name]] + [target]
            leaf.vwire(3, columns[name], min(ys), max(ys), bar)
            for stripe in stripes[name]:
                # a stripe is as wide as the via plus its 5 nm enclosure, and long enough for the end rule
                leaf.vias(2, Box(columns[name] - bar / 2, stripe.y0, columns[name] + bar / 2, stripe.y1), (0.05, 0.005))
        ring, hole = device.pin("G"), device.pin("G_hole")
        side = Box(ring.x0, ring.y0, ring.x1, hole.y0)
        pad = Box(side.cx - 0.5, side.y0, side.cx + 0.5, side.y1)
        leaf.metal(2, pad)
        leaf.vias(1, pad, (0.06, 0.05))
        leaf.vwire(2, side.cx, min(pad.y0, gate_y), max(pad.y1, gate_y), 0.3)


def tab(leaf, level, plate, landing, width):
    """A straight strip on LEVEL from PLATE out to the LANDING box beside it."""
    if landing.x0 >= plate.x1 or landing.x1 <= plate.x0:
        x0, x1 = (plate.x1 - 0.1, landing.cx) if landing.x0 >= plate.x1 else (landing.cx, plate.x0 + 0.1)
        strip = Box(x0, landing.cy - width / 2, x1, landing.cy + width / 2)
        lands = plate.y0 - 1e-6 <= strip.y0 and strip.y1 <= plate.y1 + 1e-6
    else:
        y0, y1 = (plate.y1 - 0.1, landing.cy) if landing.y0 >= plate.y1 else (landing.cy, plate.y0 + 0.1)
        strip = Box(landing.cx - width / 2, y0, landing.cx + width / 2, y1)
        lands = plate.x0 - 1e-6 <= strip.x0 and strip.x1 <= plate.x1 + 1e-6
    if not lands:
        raise ValueError(f"{leaf.name}: metal {level} tab {strip} runs past the side of plate {plate}")
    leaf.metal(level, strip)


def clear(leaf, first, second, space):
    """Fail unless boxes FIRST and SECOND stand at least SPACE apart in x or in y."""
    gap = max(second.x0 - first.x1, first.x0 - second.x1, second.y0 - first.y1, first.y0 - second.y1)
    if gap < space - 1e-6:
        raise ValueError(f"{leaf.name}: {first} and {second} are {gap:.3f} um apart, under {space} um")


def landing(x, y, size=1.3):
    return Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row_span(row):
    boxes = [device.bbox for device in row]
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


# ---------------------------------------------------------------- trsw
def switch_nets(block, series, shunt):
    """Shared drain bus, antenna bus and body of the switch rows, from the devices' nets."""
    body = series.nets[3]
    if shunt.nets[3] != body:
        raise netlist.NetlistError(f"{block.name}: the rows share one guard ring, but {series.name} has "
                                   f"body {body} and {shunt.name} {shunt.nets[3]}")
    shunt_channel = {shunt.nets[0], shunt.nets[2]}
    if body not in shunt_channel or len(shunt_channel) != 2:
        raise netlist.NetlistError(f"{block.name}: {shunt.name} must have one channel end on its body {body}")
    shared = (shunt_channel - {body}).pop()
    series_channel = [series.nets[0], series.nets[2]]
    if shared not in series_channel or body in series_channel or len(set(series_channel)) != 2:
        raise netlist.NetlistError(f"{block.name}: {series.name} must run from {shared} to a net of its own")
    antenna = series_channel[1] if series_channel[0] == shared else series_channel[0]
    if series.nets[1] == shunt.nets[1]:
        raise netlist.NetlistError(f"{block.name}: the rows' gates are drawn as two buses, not one net "
                                   f"{series.nets[1]}")
    return shared, antenna, body


def gate_feed(block, gate):
    """The rppd that feeds GATE, and the net at its other end."""
    found = [device for device in block.devices if device.kind == "rppd" and gate in device.nets[:2]]
    if len(found) != 1:
        raise netlist.NetlistError(f"{block.name}: gate net {gate} needs one rppd, found {len(found)}")
    resistor = found[0]
    ends = resistor.nets[:2]
    if ends[0] == ends[1]:
        raise netlist.NetlistError(f"{block.name}: {resistor.name} has both ends on {gate}")
    return resistor, ends[1] if ends[0] == gate else ends[0]


def trsw(library, blocks):
    block = netlist.read("trsw", blocks)
    leaf = Leaf("trsw", library)
    series, shunt = block.group("Mser"), block.group("Msh")
    shared, antenna, body = switch_nets(block, series[0], shunt[0])
    variant = library.variant(series[0])

    # transistor rows
    row_series = rf_row(leaf, variant, len(series), 0, 0)
    gap_x = row_span(row_series).x1 + 2.0
    row_shunt = rf_row(leaf, library.variant(shunt[0]), len(shunt), gap_x, 0)
    top = max(row_span(row_series).y1, row_span(row_shunt).y1)
    drain_y = top + 0.5 + BUS / 2
    gate_y = -0.6 - GATE_BUS / 2
    source_y = gate_y - GATE_BUS / 2 - 0.6 - BUS / 2
    rf_bars(leaf, row_series, source_y, drain_y, gate_y)
    rf_bars(leaf, row_shunt, source_y, drain_y, gate_y)

    # buses
    left, right = row_span(row_series), row_span(row_shunt)
    lna_in = leaf.hwire(3, left.x0, right.x1, drain_y, BUS)
    ant = leaf.hwire(3, left.x0, left.x1, source_y, BUS)
    shunt_source = leaf.hwire(3, right.x0, right.x1, source_y, BUS)
    gser = leaf.hwire(2, left.x0, left.x1, gate_y, GATE_BUS)
    gsh = leaf.hwire(2, right.x0, right.x1, gate_y, GATE_BUS)

    # the two rows' guard rings joined in Metal1 across the gap
    near, far = row_series[-1].pin("B"), row_shunt[0].pin("B")
    leaf.metal(1, Box(near.x1 - 0.32, near.cy - 1.0, far.x0 + 0.32, near.cy + 1.0))

    # shunt source to its guard ring
    ring = row_shunt[-1].pin("B")
    tie = Box(ring.x1 - 0.32, source_y - BUS / 2, ring.x1, ring.y0 + 0.32)
    leaf.metal(1, Box(tie.x0, tie.y0, tie.x1, ring.y0 + 0.32))
    leaf.stack(1, 3, Box(tie.x0, source_y - BUS / 2, tie.x1, source_y + BUS / 2))

    # gate resistors, turned to lie along the rows
    resistor_y = source_y - BUS / 2 - 1.5
    controls = {}
    for step, (transistor, bus) in enumerate(((shunt[0], gsh), (series[0], gser))):
        device, net = gate_feed(block, transistor.nets[1])
        placed = leaf.place(library.variant(device), bus.x1 - 1.0, resistor_y - 2.0 * step, turns=1)
        near, far = placed.pin("a"), placed.pin("b")
        # end a (x largest after the turn) meets the gate bus, end b is the control port
        end = near if near.cx > far.cx else far
        other = far if end is near else near
        leaf.stack(1, 2, end.grow(0.05))
        leaf.vwire(2, end.cx, end.y0, bus.y1, 0.3)
        if net not in controls:
            leaf.label(1, other, net)
        controls.setdefault(net, []).append(other)

    # control ends on one net, joined in Metal3 under the resistors
    lowest = min(end.y0 for ends in controls.values() for end in ends)
    join_y = lowest - 1.5
    for ends in controls.values():
        if len(ends) < 2:
            continue
        for end in ends:
            leaf.stack(1, 3, end.grow(0.05))
            leaf.vwire(3, end.cx, join_y - 0.15, end.cy, 0.3)
        leaf.hwire(3, min(end.cx for end in ends) - 0.15, max(end.cx for end in ends) + 0.15, join_y, 0.3)

    leaf.label(3, lna_in, shared)
    leaf.label(3, ant, antenna)
    ring = row_series[0].pin("B")
    leaf.label(1, Box(ring.x0, ring.y0, ring.x0 + 0.32, ring.y1), body)

    # a port that no device uses keeps a pad of its own, so the cell keeps every port
    for step, net in enumerate(port for port in block.ports if port not in leaf.ports):
        x = left.x0 + 1.0 + 2.0 * step
        leaf.label(1, leaf.metal(1, Box(x, join_y - 2.0, x + 0.8, join_y - 1.2)), net)
    return leaf


# ---------------------------------------------------------------- lna1
def lna1(library, blocks):
    block = netlist.read("lna1", blocks)
    leaf = Leaf("lna1", library)
    inputs, cascodes = block.group("M1"), block.group("M2")

    # M1 row, its gate and source buses below, x1 and gc between the rows
    row_input = rf_row(leaf, library.variant(inputs[0]), len(inputs), 0, 0)
    input_span = row_span(row_input)
    gate_y = input_span.y0 - 0.6 - GATE_BUS / 2
    source_y = gate_y - GATE_BUS / 2 - 0.9 - 1.5 / 2
    gc_y = input_span.y1 + 0.6 + GATE_BUS / 2
    x1_y = gc_y + GATE_BUS / 2 + 0.6 + 1.5 / 2

    cascode_entry = library.entry(library.variant(cascodes[0]))
    cascode_width = rf_pitch(cascode_entry) * (len(cascodes) - 1) + cascode_entry["bbox"][2] - cascode_entry["bbox"][0]
    row_cascode = rf_row(leaf, library.variant(cascodes[0]), len(cascodes),
                         input_span.cx - cascode_width / 2, x1_y + 1.5 / 2 + 0.6)
    cascode_span = row_span(row_cascode)
    d1_y = cascode_span.y1 + 0.6 + 1.5 / 2

    rf_bars(leaf, row_input, source_y, x1_y, gate_y)
    rf_bars(leaf, row_cascode, x1_y, d1_y, gc_y)

    # Cex at the right end of the M1 row, both plates fed straight from the g1 and s1 buses,
    # so that the left end stays free for the bias's M1 reference. Its top plate ends just above
    # the g1 feed, which leaves room over it for the vss landing of Cc beside a short M1 row.
    stack_x = input_span.x1 + 3.6
    cex = block.device("Cex")
    cex_entry = library.entry(library.variant(cex))
    cex_top = cex_entry["pins"]["top"][0]
    cex_x = stack_x + 1.5 - cex_entry["bbox"][0]
    cex_placed = leaf.place(library.variant(cex), cex_x, gate_y + TOPMETAL1_WIDTH / 2 + 0.5 - cex_top[3])
    g1_landing = landing(stack_x, gate_y)
    s1_landing = landing(stack_x, source_y)
    tab(leaf, 6, cex_placed.pin("top"), g1_landing, TOPMETAL1_WIDTH)
    leaf.stack(2, 6, g1_landing)
    tab(leaf, 5, cex_placed.pin("bottom"), s1_landing, 1.3)
    leaf.stack(3, 5, s1_landing)

    g1 = leaf.hwire(2, input_span.x0 - 1.6, stack_x + 0.65, gate_y, GATE_BUS)
    s1 = leaf.hwire(3, input_span.x0, stack_x + 0.65, source_y, 1.5)

    # Cdc under the M1 row, its bottom plate (g1) up to the g1 bus, and under Cex where it reaches that far
    cdc = block.device("Cdc")
    cdc_entry = library.entry(library.variant(cdc))
    cdc_top = source_y - 1.5 / 2 - 1.0
    cdc_x0 = input_span.x0 - 1.6 - cdc_entry["bbox"][0]
    if cdc_x0 + cdc_entry["bbox"][2] > cex_placed.bbox.x0 - PLATE_SPACE:
        cdc_top = min(cdc_top, cex_placed.bbox.y0 - PLATE_SPACE)
    cdc_placed = leaf.place(library.variant(cdc), cdc_x0, cdc_top - cdc_entry["bbox"][3])
    clear(leaf, cdc_placed.bbox, cex_placed.bbox, PLATE_SPACE)
    cdc_landing = Box(input_span.x0 - 1.6, gate_y - 0.5, input_span.x0 - 0.6, gate_y + 0.5)
    tab(leaf, 5, cdc_placed.pin("bottom"), cdc_landing, 1.0)
    leaf.stack(2, 5, cdc_landing)

    # Rb1 beside Cdc, from vb1 to the Cdc bottom plate
    rb1 = block.device("Rb1")
    bottom = cdc_placed.pin("bottom")
    rb1_x = bottom.x0 - 2.0
    rb1_placed = leaf.place(library.variant(rb1), rb1_x, bottom.y1 - 1.5 - library.entry(library.variant(rb1))["pins"]["b"][0][3])
    upper, lower = sorted((rb1_placed.pin("a"), rb1_placed.pin("b")), key=lambda b: -b.cy)
    rb1_landing = Box(upper.x0 - 0.07, upper.y0 - 0.6, upper.x1 + 0.07, upper.y1)
    leaf.metal(1, rb1_landing)
    leaf.stack(1, 5, rb1_landing)
    tab(leaf, 5, bottom, rb1_landing, 0.8)
    vb1_landing = Box(lower.x0 - 0.07, lower.y0 - 0.6, lower.x1 + 0.07, lower.y1)
    leaf.metal(1, vb1_landing)
    leaf.stack(1, 2, vb1_landing)

    # cascode gate: Rc from vdd and Cc to vss, right of the rows
    right = max(input_span.x1, cascode_span.x1)
    leaf.hwire(2, cascode_span.x0, right + 6.0, gc_y, GATE_BUS)
    rc = block.device("Rc")
    rc_entry = library.entry(library.variant(rc))
    rc_x = right + 2.0
    rc_placed = leaf.place(library.variant(rc), rc_x, gc_y + 0.6 - rc_entry["pins"]["a"][0][1])
    low_end, high_end = sorted((rc_placed.pin("a"), rc_placed.pin("b")), key=lambda b: b.cy)
    rc_low = Box(low_end.x0 - 0.07, gc_y - GATE_BUS / 2, low_end.x1 + 0.07, low_end.y1)
    leaf.metal(1, rc_low)
    leaf.vias(1, Box(rc_low.x0, gc_y - GATE_BUS / 2, rc_low.x1, gc_y + GATE_BUS / 2))
    vdd_landing = Box(high_end.x0 - 0.07, high_end.y0, high_end.x1 + 0.07, high_end.y1 + 0.6)
    leaf.metal(1, vdd_landing)
    leaf.stack(1, 2, vdd_landing)

    # Cc over Cex, with its vss landing between Cex and the gc landing. A row of wide fingers is
    # too short to hold them apart, so the heights are taken from Cex and checked.
    cc_stack_x = right + 6.0
    ring = row_input[-1].pin("B")
    vss_y = max(input_span.cy, cex_placed.bbox.y1 + PLATE_SPACE + 0.5)
    vss_landing = landing(cc_stack_x, vss_y, 1.0)
    gc_landing = landing(cc_stack_x, gc_y)
    clear(leaf, vss_landing, gc_landing, 0.3)
    if vss_landing.y1 > ring.y1 - 0.1:
        raise ValueError(f"lna1: the M1 row's guard ring ends at {ring.y1}, below the vss landing {vss_landing}")

    cc = block.device("Cc")
    cc_entry = library.entry(library.variant(cc))
    cc_placed = leaf.place(library.variant(cc), cc_stack_x + 0.65 + 1.5 - cc_entry["bbox"][0],
                           vss_landing.y0 - cc_entry["bbox"][1])
    clear(leaf, cc_placed.bbox, cex_placed.bbox, PLATE_SPACE)
    tab(leaf, 6, cc_placed.pin("top"), gc_landing, TOPMETAL1_WIDTH)
    leaf.stack(2, 6, gc_landing)

    # Cc bottom plate and the guard rings on vss
    leaf.metal(1, Box(ring.x1 - 0.32, vss_y - 0.5, vss_landing.x1, vss_y + 0.5))
    leaf.stack(1, 5, vss_landing)
    tab(leaf, 5, cc_placed.pin("bottom"), vss_landing, 1.0)

    # the cascode row's guard ring tied down to the input row's at both ends
    for device in (row_cascode[0], row_cascode[-1]):
        upper = device.pin("B")
        side = Box(upper.x0, upper.y0, upper.x0 + 0.32, upper.y1) if device is row_cascode[0] else \
            Box(upper.x1 - 0.32, upper.y0, upper.x1, upper.y1)
        leaf.metal(1, Box(side.x0, input_span.y1 - 0.35, side.x1, side.y0 + 0.32))

    # d1 and x1 buses
    d1 = leaf.hwire(3, cascode_span.x0, cascode_span.x1, d1_y, 1.5)
    x1 = leaf.hwire(3, min(cascode_span.x0, input_span.x0), max(cascode_span.x1, input_span.x1), x1_y, 1.5)

    # ports and probed nodes
    leaf.label(6, cdc_placed.pin("top"), "g")
    leaf.label(3, s1, "s1")
    leaf.label(3, d1, "d1")
    leaf.label(2, vb1_landing, "vb1")
    leaf.label(2, vdd_landing, "vdd")
    leaf.label(1, Box(ring.x1 - 0.32, ring.y0, ring.x1, ring.y1), "vss")
    first = row_input[0].pin("B")
    leaf.anchors["vss_left"] = Box(first.x0, first.y0, first.x0 + 0.32, first.y1)
    leaf.label(3, x1, "x1")
    leaf.label(2, g1, "g1")
    return leaf


# ---------------------------------------------------------------- bias columns
BAR = 0.3
BAR_PITCH = 0.6
TIE_STEP = 12.0
RAIL = 0.8
RAIL_PITCH = 1.4


class Unit:
    """One finger of a bias device, turned so that its gate runs along x."""

    def __init__(self, variant, source, drain, gate, name):
        self.variant, self.source, self.drain, self.gate, self.name = variant, source, drain, gate, name


def dummy(variant, net, name):
    return Unit(variant, net, net, net, name)


DUMMY_SUFFIX = "dum"


class Column:
    """Units stacked in y with their active areas' right edges on one line. Source and drain
    leave to Metal2 bars on the left, gates to bars on the right, and every bar runs up to the
    rails above the column."""

    def __init__(self, leaf, units, x, y, tie_net, well):
        self.leaf, self.units, self.tie_net, self.well = leaf, units, tie_net, well
        self.placed = []
        y_next = y
        widths = []
        for unit in units:
            entry = leaf.library.entry(unit.variant)
            active = entry["pins"]["A"][0]
            widths.append(active[3] - active[1])
            placed = leaf.place(unit.variant, x + active[1], y_next - active[0], turns=1)
            self.placed.append(placed)
            y_next = placed.pin("A").y1 + 0.3
        self.y0, self.y1 = y, y_next - 0.3
        self.right = x

        left_nets = []
        for unit in units:
            for net in (unit.source, unit.drain):
                if net not in left_nets:
                    left_nets.append(net)
        if tie_net not in left_nets:
            left_nets.append(tie_net)
        right_nets = []
        for unit in units:
            if unit.gate not in right_nets:
                right_nets.append(unit.gate)
        left_edge = x - max(widths) - 0.6
        self.bars = {}
        for index, net in enumerate(left_nets):
            self.bars.setdefault(net, []).append(snap(left_edge - index * BAR_PITCH))
        for index, net in enumerate(right_nets):
            self.bars.setdefault(net, []).append(snap(x + 0.9 + index * BAR_PITCH))
        self.x0 = min(min(v) for v in self.bars.values()) - BAR / 2
        self.x1 = max(max(v) for v in self.bars.values()) + BAR / 2
        self.left_nets, self.right_nets = left_nets, right_nets
        self.tie = "ptap" if well == "p" else "ntap"
        tie_box = leaf.library.entry(self.tie)["bbox"]
        self.tie_x1 = self.x1 + 0.6 + tie_box[2] - tie_box[0]

    def bar_x(self, net, side):
        bars = self.bars[net]
        return min(bars) if side == "left" else max(bars)

    def draw(self, rails):
        """The column with every bar run up to its own net's rail (RAILS: net to rail centre)."""
        leaf = self.leaf
        for unit, placed in zip(self.units, self.placed):
            active = placed.pin("A")
            for net, stripe in ((unit.source, placed.pin("S")), (unit.drain, placed.pin("D"))):
                bar = self.bar_x(net, "left")
                leaf.metal(1, Box(bar, stripe.y0, stripe.x1, stripe.y1))
                self.drop(bar, stripe.cy)
            gate = placed.pin("G")
            centre = gate.cy
            half = max(0.15, gate.height / 2)
            leaf.rect(GATPOLY, Box(active.x1 + 0.16, centre - half, active.x1 + 0.46, centre + half))
            leaf.rect(GATPOLY, Box(gate.x1 - 0.05, gate.y0, active.x1 + 0.46, gate.y1))
            leaf.rect(CONT, Box(active.x1 + 0.23, centre - 0.08, active.x1 + 0.39, centre + 0.08))
            bar = self.bar_x(unit.gate, "right")
            leaf.metal(1, Box(active.x1 + 0.18, centre - 0.13, bar, centre + 0.13))
            self.drop(bar, centre)

        # ties beside the column, each fed from the tie net's bar by a Metal3 strip
        tie = self.tie
        tie_x = self.x1 + 0.6
        tie_ys = [self.y0 + step * TIE_STEP for step in range(int((self.y1 - self.y0) // TIE_STEP) + 1)]
        if self.y1 - tie_ys[-1] > TIE_STEP / 2:
            tie_ys.append(self.y1 - 1.0)
        entry = leaf.library.entry(tie)
        tie_top = self.y1
        for tie_y in tie_ys:
            placed = leaf.place(tie, tie_x - entry["bbox"][0], tie_y - entry["pins"]["T"][0][1])
            tie_top = max(tie_top, tie_y - entry["pins"]["T"][0][1] + entry["bbox"][3])
            contact = placed.pin("T")
            pad = Box(contact.cx - 0.3, contact.cy - 0.3, contact.cx + 0.3, contact.cy + 0.3)
            leaf.stack(1, 3, pad)
            bar = self.bar_x(self.tie_net, "left")
            leaf.hwire(3, bar - BAR / 2, pad.x1, contact.cy, 0.6)
            leaf.vias(2, Box(bar - BAR / 2, contact.cy - 0.3, bar + BAR / 2, contact.cy + 0.3), (0.05, 0.06))

        # The deck grows nBuLay from NWell less 1 um and adds each ntap's own
        # nBuLay, so the well runs 1 um past the ties to leave no thin sliver.
        if self.well == "n":
            leaf.rect(NWELL, Box(self.right - max(p.pin("A").width for p in self.placed) - 0.31,
                                 self.y0 - 0.5, self.tie_x1 + 1.0, max(self.y1 + 0.5, tie_top + 1.0)))

        # bars up to the rails
        for net, xs in self.bars.items():
            for x in xs:
                leaf.vwire(2, x, self.y0 - 0.2, rails[net] + RAIL / 2, BAR)

    def drop(self, bar, y):
        """Via1 from a Metal1 strip onto a bar."""
        pad = Box(bar - 0.145, y - 0.145, bar + 0.145, y + 0.145)
        self.leaf.metal(1, pad)
        self.leaf.vias(1, pad, (0.05, 0.05))


def mirror_order(groups):
    """Interleave named groups of fingers symmetrically, odd counts in the middle."""
    left, middle = [], []
    halves = {}
    for name, count in groups:
        if count % 2:
            middle.append(name)
        halves[name] = count // 2
    total = sum(halves.values())
    placed = {name: 0 for name in halves}
    for _ in range(total):
        # the group furthest behind its share goes next
        name = min(halves, key=lambda n: (placed[n] / halves[n] if halves[n] else 2.0, n))
        left.append(name)
        placed[name] += 1
    return left + middle + left[::-1]


# ---------------------------------------------------------------- bias
RESISTORS = ("Ro1", "Ro2", "Rk")
CAPACITORS = ("Cr1", "Cr3", "Cb1", "Cb2")


def undrawn(block, drawn):
    """Device groups of BLOCK, dummies aside, missing from DRAWN."""
    return sorted({device.group for device in block.devices if not device.dummy} - set(drawn))


def bias(library, blocks):
    block = netlist.read("bias", blocks)
    leaf = Leaf("bias", library)
    drawn = set(RESISTORS + CAPACITORS)

    def units(group):
        drawn.add(group)
        found = block.group(group)
        device = found[0]
        ng = int(netlist.value(device.params.get("ng", "1")))
        drain, gate, source = device.nets[:3]
        return [Unit(library.variant(device), source, drain, gate, group) for _ in range(len(found) * ng)]

    def interleave(*groups):
        pools = {name: units(name) for name in groups}
        order = mirror_order([(name, len(pool)) for name, pool in pools.items()])
        return [pools[name].pop() for name in order]

    dummies = {}

    def ends(array, fingers, net):
        """FINGERS between dummies, as many as the netlist's ARRAYdum group or else two, split over both ends."""
        group = array + DUMMY_SUFFIX
        listed = [device for device in block.devices if device.group == group]
        count = len(listed) if listed else 2
        model = "sg13_lv_pmos" if net == "vdd" else "sg13_lv_nmos"
        first = block.device(fingers[0].name)
        width = netlist.value(first.params["w"]) / int(netlist.value(first.params.get("ng", "1"))) * 1e6
        dummies[group] = [f"X{group}_{index + 1} {net} {net} {net} {net} {model} w={width:g}u "
                          f"l={first.params['l']} ng=1" for index in range(count)]
        head = [dummy(fingers[0].variant, net, group) for _ in range(count // 2)]
        tail = [dummy(fingers[0].variant, net, group) for _ in range(count - count // 2)]
        return head + fingers + tail

    columns_spec = [
        (ends("Mp", interleave("Mp0", "Mp1", "Mp3"), "vdd"), "vdd", "n"),
        (units("Minvp") + units("Mc1") + units("Mo1") + units("Mc3") + units("Mo3"), "vdd", "n"),
        (ends("Mn", interleave("Mn0", "Mn1", "Mk", "Mt1", "Mt3"), "vss"), "vss", "p"),
        (units("Msd") + units("Mpd1") + units("Mpd2") + units("Minvn") + units("Md1") + units("Md3")
         + units("Ma1") + units("Mb1") + units("Ma3") + units("Mb3"), "vss", "p"),
    ]
    for group in ("M3r", "M2r", "M1r"):
        columns_spec.append((ends(group, units(group), "vss"), "vss", "p"))

    columns = []
    x = 0.0
    for spec, tie_net, well in columns_spec:
        # a trial placement in a scratch cell gives the column's left extent
        trial = Column(Leaf("scratch", library), spec, 0.0, 0.0, tie_net, well)
        right = x - trial.x0
        column = Column(leaf, spec, right, 0.0, tie_net, well)
        columns.append(column)
        x = column.x1 + 1.0 + 3.0 + (2.0 if well == "n" else 0.0)

    # rails above the columns, one per net, every bar joined to its own
    nets = []
    for column in columns:
        for net in column.bars:
            if net not in nets:
                nets.append(net)
    for net in ("vb1", "vb2"):
        if net not in nets:
            nets.append(net)
    rail_base = max(column.y1 for column in columns) + 1.5
    rails = {net: snap(rail_base + index * RAIL_PITCH + RAIL / 2) for index, net in enumerate(nets)}
    rail_top = max(rails.values()) + RAIL / 2
    x0 = min(column.x0 for column in columns) - 0.5
    reach = {net: [] for net in rails}
    for column in columns:
        column.draw(rails)
        for net, xs in column.bars.items():
            for bar in xs:
                leaf.vias(2, Box(bar - BAR / 2, rails[net] - RAIL / 2, bar + BAR / 2, rails[net] + RAIL / 2),
                          (0.05, 0.06))
                reach[net] += [bar - BAR / 2, bar + BAR / 2]

    # loop and output caps above the rails, plates dropped to their rails
    cap_x = x0 + 2.0
    for name in CAPACITORS:
        device = block.device(name)
        entry = library.entry(library.variant(device))
        placed = leaf.place(library.variant(device), cap_x - entry["bbox"][0], rail_top + 4.0 - entry["bbox"][1])
        top_net, bottom_net = device.nets
        bottom, top = placed.pin("bottom"), placed.pin("top")
        top_landing = Box(top.x0 + 1.0, rails[top_net] - RAIL / 2, top.x0 + 1.0 + 1.64, rails[top_net] + RAIL / 2)
        leaf.metal(6, Box(top_landing.x0, top_landing.y0, top_landing.x1, top.y0 + 0.5))
        leaf.stack(3, 6, top_landing)
        bottom_landing = Box(bottom.x1 - 2.0, rails[bottom_net] - RAIL / 2, bottom.x1 - 1.0, rails[bottom_net] + RAIL / 2)
        leaf.metal(5, Box(bottom_landing.x0, bottom_landing.y0, bottom_landing.x1, bottom.y0 + 0.5))
        leaf.stack(3, 5, bottom_landing)
        reach[top_net] += [top_landing.x0, top_landing.x1]
        reach[bottom_net] += [bottom_landing.x0, bottom_landing.x1]
        cap_x = bottom.x1 + 3.0

    # resistors above the rails, right of the columns and caps, each end dropped to its rail
    resistor_y = rail_top + 2.0
    resistor_x = max(max(column.tie_x1 for column in columns), cap_x) + 2.0
    for name in RESISTORS:
        device = block.device(name)
        placed = leaf.place(library.variant(device), resistor_x, resistor_y + 0.61)
        lower, upper = sorted((placed.pin("a"), placed.pin("b")), key=lambda b: b.cy)
        for end, net, offset in ((lower, device.nets[0], 0.0), (upper, device.nets[1], 1.2)):
            pad = Box(end.x0 - 0.07 + offset, end.y0 - 0.1, end.x1 + 0.07 + offset, end.y1 + 0.1)
            leaf.metal(1, end.hull(pad))
            leaf.stack(1, 2, pad)
            leaf.vwire(2, pad.cx, rails[net] - RAIL / 2, pad.y1, 0.3)
            leaf.vias(2, Box(pad.cx - 0.15, rails[net] - RAIL / 2, pad.cx + 0.15, rails[net] + RAIL / 2), (0.05, 0.06))
            reach[net] += [pad.cx - 0.15, pad.cx + 0.15]
        resistor_x += 3.0
    x1 = resistor_x + 0.5

    # Ports run the whole width, for the core's wires at either end. Inner nets stop at their
    # last drop, because a full-width rail put enough capacitance on the loops' mirror nodes
    # to cost 20 degrees of phase margin.
    rail_boxes = {}
    for net, y in rails.items():
        left, right = (x0, x1) if net in block.ports else (min(reach[net]) - 0.5, max(reach[net]) + 0.5)
        rail_boxes[net] = leaf.hwire(3, left, right, y, RAIL)

    for net in ("iref", "en", "vb1", "vb2", "vdd", "vss", "r1", "r3"):
        leaf.label(3, rail_boxes[net], net)
    leaf.dummies = dummies

    # a device added to the netlist but to no column would only show in LVS
    missing = undrawn(block, drawn)
    if missing:
        raise netlist.NetlistError(f"bias: {', '.join(missing)} in the netlist but not drawn")
    return leaf


# ---------------------------------------------------------------- core
def shifted(box, dx, dy):
    return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)


def core(library, leaves):
    top = Leaf("core", library)
    bounds = {}
    for leaf in leaves.values():
        (x0, y0), (x1, y1) = leaf.cell.bounding_box()
        bounds[leaf.name] = Box(x0, y0, x1, y1)

    # bias left of lna1, its M1 reference column (rightmost) facing the M1 row; trsw under both
    offsets = {"bias": (0.0, 0.0)}
    offsets["lna1"] = (snap(bounds["bias"].x1 + 9.0 - bounds["lna1"].x0), 0.0)
    lowest = min(bounds["bias"].y0, bounds["lna1"].y0)
    offsets["trsw"] = (snap(bounds["bias"].x0 - bounds["trsw"].x0), snap(lowest - 8.0 - bounds["trsw"].y1))
    for name, (dx, dy) in offsets.items():
        top.cell.add(gdstk.Reference(leaves[name].cell, (dx, dy)))

    def port(leaf, net):
        level, box = leaves[leaf].ports[net]
        return level, shifted(box, *offsets[leaf])

    bias_box = shifted(bounds["bias"], *offsets["bias"])
    trsw_box = shifted(bounds["trsw"], *offsets["trsw"])
    channel = bias_box.x1 + 2.0
    width = 0.6

    def corner(low, high, x, y):
        top.stack(low, high, Box(x - 0.4, y - 0.4, x + 0.4, y + 0.4))

    def from_rail(net, x):
        """The bias rail of NET carried right into the channel at X, up to Metal4."""
        _, rail = port("bias", net)
        top.hwire(3, rail.x1 - 0.5, x + 0.4, rail.cy, RAIL)
        corner(3, 4, x, rail.cy)
        return rail

    # vb1: bias rail down the channel to the foot of Rb1
    x = channel
    rail = from_rail("vb1", x)
    _, pad = port("lna1", "vb1")
    top.vwire(4, x, pad.cy, rail.cy, width)
    corner(2, 4, x, pad.cy)
    top.hwire(2, x - 0.4, pad.cx, pad.cy, 0.4)

    # vss: bias rail to the M1 row's guard ring
    x = channel + 2.5
    rail = from_rail("vss", x)
    left_ring = shifted(leaves["lna1"].anchors["vss_left"], *offsets["lna1"])
    stub_x = left_ring.x0 - 1.5
    top.metal(1, Box(stub_x - 0.4, left_ring.cy - 0.4, left_ring.x1, left_ring.cy + 0.4))
    corner(1, 4, stub_x, left_ring.cy)
    top.vwire(4, x, min(rail.cy, left_ring.cy), max(rail.cy, left_ring.cy), width)
    top.hwire(4, x - width / 2, stub_x, left_ring.cy, width)

    # vss: bias rail to the switch's guard ring
    _, rail = port("bias", "vss")
    _, ring = port("trsw", "vss")
    x = bias_box.x0 - 3.0
    top.hwire(3, x - 0.4, rail.x0 + 0.5, rail.cy, RAIL)
    corner(3, 4, x, rail.cy)
    top.metal(1, Box(x - 0.4, ring.cy - 0.4, ring.x1, ring.cy + 0.4))
    corner(1, 4, x, ring.cy)
    top.vwire(4, x, ring.cy, rail.cy, width)

    # rx_on: switch control up to the bias enable
    _, rail = port("bias", "en")
    _, pad = port("trsw", "rx_on")
    x = bias_box.x0 - 5.5
    under = trsw_box.y0 - 2.0
    top.hwire(3, x - 0.4, rail.x0 + 0.5, rail.cy, RAIL)
    corner(3, 4, x, rail.cy)
    top.vwire(4, x, under, rail.cy, width)
    top.hwire(4, x - width / 2, pad.cx + width / 2, under, width)
    top.vwire(4, pad.cx, under, pad.cy, width)
    top.metal(1, at_least(pad, 0.8))
    top.stack(1, 4, at_least(Box(pad.cx, pad.cy, pad.cx, pad.cy), 0.8))

    # ports of the core
    names = {("trsw", "ant"): "ant", ("trsw", "lna_in"): "lna_in", ("trsw", "rx_off"): "rx_off",
             ("bias", "en"): "rx_on", ("lna1", "g"): "g", ("lna1", "s1"): "s1", ("lna1", "d1"): "d1",
             ("bias", "iref"): "iref", ("bias", "vb1"): "vb1", ("bias", "vb2"): "vb2",
             ("lna1", "vdd"): "vdd1", ("bias", "vdd"): "vdd", ("bias", "vss"): "vss"}
    for (leaf, net), name in names.items():
        level, box = port(leaf, net)
        top.label(level, box, name)
    return top


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Draw the leaf cells and the core from the device library")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--blocks", default=str(netlist.BLOCKS), help="folder of the block netlists")
    args = parser.parse_args()
    out = Path(args.out)
    library = Library(out)
    leaves = {}
    for build in (trsw, lna1, bias):
        leaf = build(library, Path(args.blocks))
        leaves[leaf.name] = leaf
        leaf.write(out / f"{leaf.name}.gds")
        if leaf.dummies:
            lines = [line for group in leaf.dummies.values() for line in group]
            (out / f"{leaf.name}.dummies.spice").write_text(
                f"* {leaf.name}: dummies drawn by layout/core.py\n" + "\n".join(lines) + "\n")
        print(f"core: {leaf.name} written")
    assembled = core(library, leaves)
    assembled.write(out / "core.gds")
    print("core: core written")


if __name__ == "__main__":
    main()
