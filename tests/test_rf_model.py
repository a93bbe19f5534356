# ---------------------------------------------------------------- tests/test_rf_model.py
# The kit's RF MOS mode adds gate resistance per instance
from pathlib import Path

import pytest

from mulvira import spice

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "tests" / "rf"


@pytest.fixture(scope="module")
def figures():
    deck = spice.corner_header("tt") + (ROOT / "tests" / "cases" / "rf" / "gate_resistance.sp").read_text()
    return spice.figures(spice.run(deck, WORK, "gate_resistance"))


def test_rf_mode_adds_about_forty_ohm(figures):
    # rgo is 40 ohm an instance in the kit's parameter file
    assert 30 < figures["rin_rf"] - figures["rin_std"] < 55


def test_two_instances_halve_the_gate_resistance(figures):
    added_one = figures["rin_rf"] - figures["rin_std"]
    added_two = figures["rin_half"] - figures["rin_std"]
    assert added_two == pytest.approx(added_one / 2, rel=0.35)
