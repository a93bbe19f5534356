# ---------------------------------------------------------------- tests/test_core_benches.py
# Measurement lines of the core benches on circuits of known answer
import math
from pathlib import Path

import pytest

from mulvira import spice

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "tests" / "core_benches"


def known(bench, circuit, drop=("Xdut", "XM", "XL", "Iref vdd")):
    """BENCH with its block and fixture devices replaced by CIRCUIT, at 1.2 V."""
    lines = (ROOT / "bench" / bench).read_text().splitlines()
    kept = [lines[0], ".param vdd=1.2"]
    for line in lines[1:]:
        if line.startswith(".include") or line.startswith(drop):
            continue
        if line.startswith(".control"):
            kept += circuit
        kept.append(line)
    return "\n".join(kept) + "\n"


def figures(bench, circuit, name):
    log = spice.run(known(bench, circuit), WORK / name)
    return spice.figures(log)


# ---------------------------------------------------------------- switch loss
def test_loss_of_a_through():
    found = figures("trsw_loss.sp", ["Rthrough ant lna_in 1m"], "through")
    assert found["loss_db"] == pytest.approx(0.0, abs=1e-3)


def test_loss_of_a_series_resistor():
    # 50 ohm in series between 50 ohm ends leaves a third of the EMF at the load
    found = figures("trsw_loss.sp", ["Rseries ant lna_in 50"], "series")
    assert found["loss_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-3)


# ---------------------------------------------------------------- input impedance
def test_impedance_of_a_resistor_and_coil():
    inductance = 20 / (2 * math.pi * 2.44e9)
    circuit = ["Rsupply vdd 0 1k", "Rz in mid 40", f"Lz mid 0 {inductance:.6e}"]
    found = figures("lna1_zin.sp", circuit, "zin")
    assert found["zin_re"] == pytest.approx(40, rel=1e-3)
    assert found["zin_im"] == pytest.approx(20, rel=1e-3)
    # 1.2 mA from the supply, less the fixture's 160 uA reference
    assert found["id1_ma"] == pytest.approx(1.04, rel=1e-3)


def test_impedance_of_a_capacitor_is_negative():
    capacitance = 1 / (2 * math.pi * 2.44e9 * 30)
    circuit = ["Rsupply vdd 0 1k", "Rz in mid 60", f"Cz mid 0 {capacitance:.6e}"]
    found = figures("lna1_zin.sp", circuit, "zin_capacitive")
    assert found["zin_re"] == pytest.approx(60, rel=1e-3)
    assert found["zin_im"] == pytest.approx(-30, rel=1e-3)


# ---------------------------------------------------------------- bias outputs
def test_bias_figures():
    circuit = ["Rsupply vdd 0 10k", "Rtop vdd vb1 1k", "Rbottom vb1 0 3k", "Rpin iref 0 10k",
               "Rvb2 vb2 0 1k"]
    found = figures("bias_iout.sp", circuit, "bias")
    # 120 uA in Rsupply and 300 uA in the divider
    assert found["ibias_ua"] == pytest.approx(420, rel=1e-3)
    assert found["vb1_v"] == pytest.approx(0.9, rel=1e-3)
    assert found["iref_v"] == pytest.approx(0.2, rel=1e-3)
    assert found["vb2_v"] == pytest.approx(0.0, abs=1e-6)
