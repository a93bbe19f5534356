# ---------------------------------------------------------------- mulvira/frontend.py
# Whole front end in ngspice for the design scripts
import re
from pathlib import Path

from mulvira import spice

BLOCKS   = ("bias", "trsw", "lna1", "divider", "lna2", "decap")
FIXTURES = ("bench/mixer_load.spice", "bench/reference.spice", "bench/fixture.spice")
DECODER  = spice.ROOT / "build" / "rtl" / "trx_ctrl.spice"


class FrontEndError(RuntimeError):
    pass


def kit_file(*parts):
    path = spice.pdk_root().joinpath(*parts)
    if not path.is_file():
        raise FrontEndError(f"missing kit file {path}")
    return path


def _without_includes(text):
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(line for line in kept if line.strip().lower() != ".end")


def with_value(text, instance, key, value):
    """text with key=value set on the one instance line that starts with instance."""
    pattern = re.compile(rf"^({re.escape(instance)}\s.*?\b{key}=)\S+", re.M | re.I)
    changed, count = pattern.subn(rf"\g<1>{value}", text)
    if count != 1:
        raise FrontEndError(f"{instance} {key}= found {count} times, expected once")
    return changed


def with_count(text, prefix, count):
    """text with the repeated instances PREFIX_1 ... PREFIX_N made count copies of the first."""
    lines = text.splitlines()
    pattern = re.compile(rf"^{re.escape(prefix)}_(\d+)\s")
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if not found or found != list(range(found[0], found[0] + len(found))):
        raise FrontEndError(f"{prefix}_N instances are missing or not together")
    template = lines[found[0]].split(None, 1)[1]
    copies = [f"{prefix}_{number} {template}" for number in range(1, count + 1)]
    return "\n".join(lines[:found[0]] + copies + lines[found[-1] + 1:]) + "\n"


def cells(changes=None):
    """Kit includes, decoder, blocks and top level as one text, with no fixture.

    changes maps (file, instance, key) to a value, and (file, prefix, "count")
    to the number of repeated instances PREFIX_N.
    """
    if not DECODER.is_file():
        raise FrontEndError(f"{DECODER} is missing, run make rtl")
    texts = {name: (spice.ROOT / "blocks" / f"{name}.spice").read_text() for name in BLOCKS}
    texts["mulvira"] = (spice.ROOT / "blocks" / "mulvira.spice").read_text()
    for (name, instance, key), value in (changes or {}).items():
        if key == "count":
            texts[name] = with_count(texts[name], instance, int(value))
        else:
            texts[name] = with_value(texts[name], instance, key, value)

    coil = (spice.ROOT / "blocks" / "coil.spice").read_text()
    top = texts.pop("mulvira").replace(".include coil.spice", coil)
    parts = [f".include {kit_file('libs.tech', 'ngspice', 'models', 'sg13g2_esd.lib')}",
             f".include {kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}",
             DECODER.read_text(), *texts.values(), top]
    return "\n".join(parts) + "\n"


def netlist(changes=None):
    """Blocks, top level and fixtures as one text; changes as in cells()."""
    parts = [cells(changes)] + [_without_includes((spice.ROOT / path).read_text()) for path in FIXTURES]
    return "\n".join(parts) + "\n"


def run(corner, bench_text, folder, changes=None):
    """Run one bench body (title line first, no includes) at a corner; returns the log."""
    title, body = bench_text.split("\n", 1)
    deck = "\n".join([title, spice.corner_header(corner), netlist(changes), _without_includes(body), ".end", ""])
    return spice.run(deck, folder, "run")


def bench(name):
    """A committed bench deck as a body for run()."""
    return (spice.ROOT / "bench" / f"{name}.sp").read_text()
