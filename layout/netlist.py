# ---------------------------------------------------------------- layout/netlist.py
# Block netlists read as device groups for drawing
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# terminal count of each kit device that a block may use
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3}

# gates and total width in um of one instance, from the kit's technology file; the PCells do not enforce them
LIMITS = {"rfnmos": (40, 10.0), "nmos": (100, 10.0), "pmos": (100, 10.0)}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict
    block: str = ""

    @property
    def group(self):
        """The repeated device's name: XM1_12 gives M1."""
        return re.sub(r"_\d+$", "", self.name[1:])

    def um(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name}: no {key}=")
            return default
        return value(self.params[key]) * 1e6

    @property
    def kind(self):
        """The kit's layout cell that draws this device."""
        if self.model == "sg13_lv_nmos":
            return "rfnmos" if value(self.params.get("rfmode", "0")) >= 0.5 else "nmos"
        if self.model == "sg13_lv_pmos":
            return "pmos"
        if self.model == "cap_cmim":
            return "cmim"
        if self.model == "rppd":
            return "rppd"
        raise NetlistError(f"{self.name}: no layout for model {self.model}")

    def check_limits(self):
        if self.kind not in LIMITS:
            return
        gates, width = LIMITS[self.kind]
        ng = int(value(self.params.get("ng", "1")))
        if ng > gates or self.um("w") > width + 1e-9:
            raise NetlistError(f"{self.block} {self.name}: {self.kind} with ng={ng} and w={self.um('w'):g}u "
                               f"exceeds the kit's {gates} gates and {width:g} um an instance")

    @property
    def dummy(self):
        """Gate, drain and source on one net."""
        return self.kind in ("nmos", "pmos", "rfnmos") and len(set(self.nets[:3])) == 1


@dataclass
class Block:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def group(self, name):
        found = [device for device in self.devices if device.group == name and not device.dummy]
        if not found:
            raise NetlistError(f"{self.name}: no device group {name}")
        first = found[0]
        for device in found[1:]:
            if (device.model, device.params, device.nets) != (first.model, first.params, first.nets):
                raise NetlistError(f"{self.name}: {device.name} differs from {first.name}")
        return found

    def device(self, name):
        for device in self.devices:
            if device.group == name or device.name[1:] == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read(name, folder=BLOCKS):
    """The subcircuit NAME from folder/NAME.spice."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    block = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == name:
                block = Block(name, words[2:])
            continue
        if keyword == ".ends":
            if block is not None:
                return block
            continue
        if block is None:
            continue
        if keyword[0] != "x":
            raise NetlistError(f"{path.name}: only kit devices as X lines are drawn: {line}")
        try:
            block.devices.append(device(line, name))
        except NetlistError as error:
            raise NetlistError(f"{path.name}: {error}") from None
    raise NetlistError(f"{path.name}: no complete subcircuit {name}")


def device(line, block):
    """One kit device line of a block as a Device."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    model = positional[-1]
    if model not in TERMINALS:
        raise NetlistError(f"unknown model {model}: {line}")
    nets = positional[:-1]
    if len(nets) != TERMINALS[model]:
        raise NetlistError(f"{model} takes {TERMINALS[model]} nets: {line}")
    return Device(words[0], nets, model, params, block)
