# ---------------------------------------------------------------- layout/devices.py
# Kit PCells of the core, one variant a cell
#
# Run by KLayout in batch, with the kit's PCell library on KLAYOUT_PATH:
#   klayout -zz -rd out=build/layout [-rd blocks=FOLDER] -r layout/devices.py
import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

BLOCKS = ("trsw", "lna1", "bias")
LIBRARY = "SG13_dev"

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
GATPOLY = (5, 0)
ACTIV = (1, 0)
MIM = (36, 0)
TEXT = (63, 0)
SUBSTRATE = (40, 0)

# tie cells, each 1 um square so that an ntap1 meets NBL.a
TIES = {"ptap": ("ptap1", {"w": "1u", "l": "1u"}), "ntap": ("ntap1", {"w": "1u", "l": "1u"})}


def number(um):
    return f"{um:g}".replace(".", "p")


def variant(device):
    """Cell name, PCell and parameters that draw one unit of DEVICE."""
    kind = device.kind
    device.check_limits()
    if kind == "rfnmos":
        w, l, ng = device.um("w"), device.um("l"), int(netlist.value(device.params.get("ng", "1")))
        name = f"rfnmos_w{number(w)}_l{number(l)}_ng{ng}"
        return name, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
    if kind in ("nmos", "pmos"):
        # the bias draws one finger a unit, so that fingers of mirror pairs interleave
        ng = int(netlist.value(device.params.get("ng", "1")))
        w, l = device.um("w") / ng, device.um("l")
        name = f"{kind}_w{number(round(w, 4))}_l{number(l)}"
        return name, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}
    if kind == "cmim":
        w, l = device.um("w"), device.um("l")
        return f"cmim_w{number(w)}_l{number(l)}", kind, {"w": f"{w:g}u", "l": f"{l:g}u"}
    if kind == "rppd":
        w, l = device.um("w"), device.um("l")
        return f"rppd_w{number(w)}_l{number(l)}", kind, {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}
    raise netlist.NetlistError(f"no variant for {device.name}")


# ---------------------------------------------------------------- geometry read-back
def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def texts(cell, layer):
    found = {}
    iterator = cell.begin_shapes_rec(cell.layout().layer(*layer))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found[shape.text_string] = shape.text.transformed(iterator.trans()).trans.disp
        iterator.next()
    return found


def boxes(reg, dbu):
    return [[round(v * dbu, 4) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)]
            for p in reg.merged().each()]


def holder(reg, point):
    for polygon in reg.merged().each():
        if polygon.inside(point) or polygon.bbox().contains(point):
            return pya.Region(polygon)
    raise RuntimeError(f"no shape under the PCell text at {point}")


def pins(cell, kind):
    """Terminal rectangles in um, from the PCell's own shapes."""
    dbu = cell.layout().dbu
    if kind == "rfnmos":
        labels = texts(cell, TEXT)
        stripes = sorted(boxes(region(cell, METAL2), dbu), key=lambda b: b[1])
        source_y = labels["S"].y * dbu
        first_is_source = stripes[0][1] <= source_y <= stripes[0][3]
        even = stripes[0::2]
        odd = stripes[1::2]
        metal1 = region(cell, METAL1)
        gate = holder(metal1, labels["G"])
        guard = holder(metal1, labels["TIE"])
        return {"S": even if first_is_source else odd, "D": odd if first_is_source else even,
                "G": boxes(gate, dbu), "G_hole": [[round(v * dbu, 4) for v in _hole(gate)]],
                "B": boxes(guard, dbu), "B_hole": [[round(v * dbu, 4) for v in _hole(guard)]]}
    if kind in ("nmos", "pmos"):
        contacts = sorted(boxes(region(cell, METAL1), dbu), key=lambda b: b[0])
        poly = boxes(region(cell, GATPOLY), dbu)
        return {"S": [contacts[0]], "D": [contacts[-1]], "G": poly, "A": boxes(region(cell, ACTIV), dbu)}
    if kind == "cmim":
        return {"top": boxes(region(cell, TOPMETAL1), dbu), "bottom": boxes(region(cell, METAL5), dbu),
                "mim": boxes(region(cell, MIM), dbu)}
    if kind == "rppd":
        ends = sorted(boxes(region(cell, METAL1), dbu), key=lambda b: b[1])
        return {"a": [ends[0]], "b": [ends[-1]], "body": boxes(region(cell, GATPOLY), dbu)}
    if kind in TIES:
        return {"T": boxes(region(cell, METAL1), dbu)}
    raise RuntimeError(f"no pin reader for {kind}")


def _hole(ring):
    """Inner box of a rectangular ring."""
    polygon = next(ring.merged().each())
    if polygon.holes() != 1:
        raise RuntimeError("ring without one hole")
    hole = pya.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
    return hole.left, hole.bottom, hole.right, hole.top


# ---------------------------------------------------------------- library
def build(out, blocks):
    layout = pya.Layout()
    layout.dbu = 0.001
    wanted = {}
    instances = {}
    for block in BLOCKS:
        instances[block] = {}
        for device in netlist.read(block, blocks).devices:
            name, kind, params = variant(device)
            wanted.setdefault(name, (kind, params))
            instances[block][device.name] = name
    for name, (pcell, params) in TIES.items():
        wanted[name] = (pcell, params)

    table = {}
    for name, (pcell, params) in sorted(wanted.items()):
        drawn = layout.create_cell(pcell, LIBRARY, params)
        if drawn is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.copy_tree(drawn)
        cell.flatten(-1, True)
        layout.delete_cell(drawn.cell_index())
        kind = name if name in TIES else pcell
        if kind in TIES:
            # the tie-cell text and marker would make the kit's LVS count a tap device
            for layer in (TEXT, SUBSTRATE):
                cell.shapes(layout.layer(*layer)).clear()
        box = cell.dbbox()
        table[name] = {"kind": kind, "params": params,
                       "bbox": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
                       "pins": pins(cell, kind)}

    out.mkdir(parents=True, exist_ok=True)
    for cell in list(layout.each_cell()):
        if cell.name not in table:
            layout.delete_cell(cell.cell_index())
    layout.write(str(out / "devices.gds"))
    (out / "devices.json").write_text(json.dumps({"cells": table, "instances": instances}, indent=1,
                                                 sort_keys=True) + "\n")
    print(f"devices: {len(table)} cells in {out / 'devices.gds'}")


build(Path(globals().get("out", "build/layout")), Path(globals().get("blocks", netlist.BLOCKS)))
