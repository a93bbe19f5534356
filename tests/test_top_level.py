# ---------------------------------------------------------------- tests/test_top_level.py
# Top level holds only what the block model sees
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "mulvira.spice"
CASES = ROOT / "tests" / "cases" / "top"

# the three blocks of the model, the decoder and the bias, once each
EXPECTED = {"rfin", "stage1", "stage2", "trx_ctrl", "bias", "decap"}


def subckt_lines(text, name):
    """Element lines of one .subckt, continuations joined, comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = found = True
            continue
        if inside and words[0] == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no complete .subckt {name} in the text" if not found
                     else f".subckt {name} has no .ends")


def instances(text, name="mulvira"):
    """Subcircuit name of each line of .subckt name; any other line raises."""
    found = []
    for line in subckt_lines(text, name):
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or len(words) < 2:
            raise ValueError(f"element at the top level: {line!r}")
        found.append(words[-1].lower())
    return found


def check_top(text):
    found = instances(text)
    if sorted(found) != sorted(EXPECTED):
        raise ValueError(f"top level holds {sorted(found)}, not {sorted(EXPECTED)}")


def test_top_level_holds_only_the_blocks_decoder_and_bias():
    check_top(TOP.read_text())


@pytest.mark.parametrize("case, message", [
    ("wire_load.spice", "holds"),
    ("coil.spice", "holds"),
    ("capacitor.spice", "element at the top level"),
    ("missing_stage.spice", "holds"),
    ("no_ends.spice", "no .ends"),
    ("no_top.spice", "no complete"),
])
def test_top_level_with_anything_else_fails(case, message):
    with pytest.raises(ValueError, match=message):
        check_top((CASES / case).read_text())


def test_continuation_lines_are_read():
    text = ".subckt mulvira a b\nXa a b\n+ rfin\nXb a stage1\nXc a stage2\nXd a trx_ctrl\nXe a bias\nXf a decap\n.ends\n"
    check_top(text)
