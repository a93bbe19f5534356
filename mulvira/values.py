# ---------------------------------------------------------------- mulvira/values.py
# Design values read from the block netlists
import math
import re

from mulvira import spice

BLOCKS     = spice.ROOT / "blocks"
SUFFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
CMIM_AREA  = 1.5e-15                 # F/um^2, typical
CMIM_EDGE  = 0.04e-15                # F/um of perimeter
REFERENCE  = 20e-6                   # A, sunk into iref


class NetlistValueError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistValueError(f"cannot read {text!r} as a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def instances(block, folder=None):
    """Instance lines of blocks/BLOCK.spice as {name: {parameter: text}}, with their nets under ''."""
    path = (folder or BLOCKS) / f"{block}.spice"
    if not path.is_file():
        raise NetlistValueError(f"{path}: no such netlist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX+":
            continue
        if fields[0][0] == "+":
            raise NetlistValueError(f"{path}:{number}: continuation lines are not read")
        if fields[0] in found:
            raise NetlistValueError(f"{path}:{number}: {fields[0]} appears twice")
        values = {key.lower(): value for key, _, value in
                  (field.partition("=") for field in fields[1:] if "=" in field)}
        values[""] = [field for field in fields[1:] if "=" not in field]
        found[fields[0]] = values
    return found


def parameter(block, name, key, folder=None):
    values = instances(block, folder).get(name)
    if values is None or key not in values:
        raise NetlistValueError(f"blocks/{block}.spice: no {key}= on {name}")
    return spice_number(values[key])


def square_side(block, name, folder=None):
    """Side in um of a square cap_cmim instance."""
    width = parameter(block, name, "w", folder) * 1e6
    length = parameter(block, name, "l", folder) * 1e6
    if not math.isclose(width, length, rel_tol=1e-9):
        raise NetlistValueError(f"blocks/{block}.spice: {name} is {width:g} by {length:g} um, not square")
    return width


def repeated(block, prefix, folder=None):
    """The instances PREFIX_1, PREFIX_2, ... of a block."""
    found = [values for name, values in instances(block, folder).items()
             if re.fullmatch(rf"{re.escape(prefix)}_\d+", name)]
    if not found:
        raise NetlistValueError(f"blocks/{block}.spice: no {prefix}_N instances")
    return found


def array(block, prefix, folder=None):
    """Total width in um, finger count and length in um of repeated instances."""
    found = repeated(block, prefix, folder)
    lengths = {spice_number(values.get("l", "0")) for values in found}
    if len(lengths) != 1:
        raise NetlistValueError(f"blocks/{block}.spice: {prefix} mixes lengths")
    width = sum(spice_number(values["w"]) for values in found) * 1e6
    fingers = sum(int(spice_number(values.get("ng", "1"))) for values in found)
    return width, fingers, lengths.pop() * 1e6


def cmim(side_um, scale=1.0):
    """cap_cmim square: area term at the cap corner's scale, perimeter term fixed."""
    return scale * CMIM_AREA * side_um ** 2 + CMIM_EDGE * 4 * side_um


def coil(name, folder=None):
    """Inductance of a coil instance of the top level, in H."""
    return parameter("mulvira", name, "l", folder)


def supply_return(prefix_r, prefix_c, folder=None):
    """Resistors as [(l, w)] in m and total capacitance in F of one return in blocks/decap.spice."""
    resistors = [(spice_number(values["l"]), spice_number(values["w"]))
                 for values in repeated("decap", prefix_r, folder)]
    capacitance = sum(cmim(square_side("decap", name, folder))
                      for name in instances("decap", folder) if re.fullmatch(rf"{re.escape(prefix_c)}_\d+", name))
    if not capacitance:
        raise NetlistValueError(f"blocks/decap.spice: no {prefix_c}_N instances")
    return resistors, capacitance


# ---------------------------------------------------------------- mirrors
def width_ratio(output, reference, folder=None):
    """Width of one array over another at the same length, each given as (block, prefix)."""
    out_width, _, out_length = array(*output, folder=folder)
    ref_width, _, ref_length = array(*reference, folder=folder)
    if not math.isclose(out_length, ref_length):
        raise NetlistValueError(f"{output[1]} and {reference[1]} differ in length")
    return out_width / ref_width


def single(block, name, folder=None):
    """One instance as a one-element array, for width_ratio()."""
    values = instances(block, folder).get(name)
    if values is None:
        raise NetlistValueError(f"blocks/{block}.spice: no {name}")
    return values


def stage_currents(folder=None):
    """Drain currents of M1 and M3 that the mirror ratios give, at equal Vds.

    The 20 uA reference is copied by the long-L pre-mirror into each
    reference column, and each output device is a multiple of its reference.
    """
    pmos = {name: values for name, values in instances("bias", folder).items()
            if name.startswith("XMp")}
    def pre_mirror(prefix):
        width = sum(spice_number(values["w"]) for name, values in pmos.items()
                    if re.fullmatch(rf"{prefix}_\d+", name))
        if not width or "XMp0" not in pmos:
            raise NetlistValueError(f"blocks/bias.spice: no {prefix}_N or XMp0 pre-mirror")
        return REFERENCE * width / spice_number(pmos["XMp0"]["w"])

    return {
        "M1": pre_mirror("XMp1") * width_ratio(("lna1", "XM1"), ("bias", "XM1r"), folder),
        "M3": pre_mirror("XMp3") * width_ratio(("lna2", "XM3"), ("bias", "XM3r"), folder),
    }
