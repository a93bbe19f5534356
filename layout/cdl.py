# ---------------------------------------------------------------- layout/cdl.py
# Block netlists as the CDL that the kit's KLayout LVS reads
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

LEAVES = ("trsw", "lna1", "bias")

# nets of the assembled core: each leaf's ports, in the core's names
CORE_PORTS = ["ant", "lna_in", "rx_on", "rx_off", "g", "s1", "d1", "iref", "vb1", "vb2", "vdd", "vdd1", "vss"]
CORE_INSTANCES = [
    ("Xsw", "trsw", ["ant", "lna_in", "rx_on", "rx_off", "vss"]),
    ("Xlna1", "lna1", ["g", "s1", "d1", "vb1", "vdd1", "vss"]),
    ("Xbias", "bias", ["iref", "rx_on", "vb1", "vb2", "vdd", "vss"]),
]


def element(device):
    """One kit device as a CDL element line."""
    name = device.name[1:]
    params = device.params
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fields = [f"w={params['w']}", f"l={params['l']}"]
        if "ng" in params:
            fields.append(f"ng={params['ng']}")
        fields.append(f"rfmode={1 if device.kind == 'rfnmos' else 0}")
        return f"M{name} {' '.join(device.nets)} {device.model} {' '.join(fields)}"
    if device.model == "cap_cmim":
        return f"C{name} {' '.join(device.nets)} cap_cmim w={params['w']} l={params['l']}"
    if device.model == "rppd":
        return f"R{name} {' '.join(device.nets)} rppd w={params['w']} l={params['l']}"
    raise netlist.NetlistError(f"{device.name}: no CDL form for {device.model}")


def drawn_dummies(block, layout):
    """Dummies that the layout drew and the block netlist does not list yet.

    The kit's KLayout LVS keeps a device whose terminals are all on one net, so each drawn
    dummy needs a schematic twin. The layout writes its dummies to LAYOUT/CELL.dummies.spice.
    """
    path = Path(layout) / f"{block.name}.dummies.spice"
    if not path.is_file():
        return []
    listed = {device.group for device in block.devices}
    extra = []
    for line in netlist.logical_lines(path.read_text()):
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        device = netlist.Device(words[0], positional[:-1], positional[-1], params)
        if device.group not in listed:
            extra.append(device)
    return extra


def subcircuit(block, layout):
    lines = [f".SUBCKT {block.name} {' '.join(block.ports)}"]
    lines += [element(device) for device in block.devices + drawn_dummies(block, layout)]
    lines.append(f".ENDS {block.name}")
    return lines


def write(cell, path, layout, blocks=netlist.BLOCKS):
    banner = [f"* {cell}: written by layout/cdl.py from blocks/*.spice", ""]
    if cell in LEAVES:
        body = subcircuit(netlist.read(cell, blocks), layout)
    elif cell == "core":
        body = []
        for leaf in LEAVES:
            body += subcircuit(netlist.read(leaf, blocks), layout) + [""]
        body.append(f".SUBCKT core {' '.join(CORE_PORTS)}")
        body += [f"{name} {' '.join(nets)} {leaf}" for name, leaf, nets in CORE_INSTANCES]
        body.append(".ENDS core")
    else:
        raise netlist.NetlistError(f"no cell {cell}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(banner + body) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the LVS netlist of a leaf or of the core")
    parser.add_argument("cell")
    parser.add_argument("path")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn layout")
    parser.add_argument("--blocks", default=str(netlist.BLOCKS), help="folder of the block netlists")
    args = parser.parse_args()
    write(args.cell, Path(args.path), args.layout, Path(args.blocks))


if __name__ == "__main__":
    main()
