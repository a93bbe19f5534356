# ---------------------------------------------------------------- tests/test_rppd_noise.py
# Thermal noise of the kit's rppd resistor in .noise
import math
import re
from pathlib import Path

import pytest

from mulvira import spice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def test_rppd_makes_thermal_noise():
    deck = spice.corner_header("tt") + (ROOT / "tests" / "cases" / "noise" / "rppd_open.cir").read_text()
    log = spice.run(deck, ROOT / "build" / "budget-work" / "tests" / "rppd", "run")

    voltages = re.findall(r"^v\(a\)\s*=\s*(\S+)\s*$", log, re.M)
    densities = re.findall(r"^onoise_spectrum\s*=\s*(\S+)\s*$", log, re.M)
    assert len(voltages) == 1 and len(densities) == 2, log[-2000:]

    resistance = float(voltages[0]) / 1e-6
    assert 1e3 < resistance < 1e4
    expected = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * resistance)
    for text in densities:
        assert float(text) == pytest.approx(expected, rel=0.10)


def test_short_wide_rppd_matches_the_budget_with_its_contacts():
    from mulvira import budget

    deck = spice.corner_header("tt") + (ROOT / "tests" / "cases" / "noise" / "rppd_wide.cir").read_text()
    log = spice.run(deck, ROOT / "build" / "budget-work" / "tests" / "rppd_wide", "run")
    voltages = re.findall(r"^v\(a\)\s*=\s*(\S+)\s*$", log, re.M)
    assert len(voltages) == 1, log[-2000:]

    resistance = float(voltages[0]) / 1e-3
    sheet_only = budget.RPPD_SHEET["typ"] * 0.5 / 20
    assert resistance > 1.3 * sheet_only
    supply = ([(0.5e-6, 20e-6)], 1e-30)
    assert budget.return_impedance(supply, budget.RPPD_SHEET["typ"]).real == pytest.approx(resistance, rel=0.02)
