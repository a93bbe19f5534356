# ---------------------------------------------------------------- tests/test_core_benches.py
# Measurement lines of the core benches on circuits of known answer
import math
from pathlib import Path

import pytest

from mulvira import spice

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "tests" / "core_benches"


def known(bench, circuit, drop=("Xdut", "Xref", "Xbias", "Xdecap", "Xnext", "Xmix")):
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
    circuit = ["Rsupply vdd 0 1k", "Rz lna_in mid 40", f"Lz mid 0 {inductance:.6e}"]
    found = figures("lna1_zin.sp", circuit, "zin")
    assert found["zin_re"] == pytest.approx(40, rel=1e-3)
    assert found["zin_im"] == pytest.approx(20, rel=1e-3)
    # (40 + j20 - 50)/(40 + j20 + 50) has a magnitude of 0.2425
    assert found["s11_db"] == pytest.approx(20 * math.log10(abs(complex(-10, 20) / complex(90, 20))), abs=1e-3)
    # 1.2 V across 1 kohm, all of it from the stage-1 supply
    assert found["id1_ma"] == pytest.approx(1.2, rel=1e-3)


def test_impedance_of_a_capacitor_is_negative():
    capacitance = 1 / (2 * math.pi * 2.44e9 * 30)
    circuit = ["Rsupply vdd 0 1k", "Rz lna_in mid 60", f"Cz mid 0 {capacitance:.6e}"]
    found = figures("lna1_zin.sp", circuit, "zin_capacitive")
    assert found["zin_re"] == pytest.approx(60, rel=1e-3)
    assert found["zin_im"] == pytest.approx(-30, rel=1e-3)


def test_near_match_reflects_one_percent():
    found = figures("lna1_zin.sp", ["Rsupply vdd 0 1k", "Rz lna_in 0 51"], "zin_matched")
    assert found["zin_re"] == pytest.approx(51, rel=1e-3)
    assert found["s11_db"] == pytest.approx(20 * math.log10(1 / 101), abs=1e-3)


def test_stage1_bench_takes_its_neighbours_from_the_top_level():
    # coils, divider and stage 2 come from the netlists of the chain, never copies
    deck = (ROOT / "bench" / "lna1_zin.sp").read_text()
    assert ".include blocks/mulvira.spice" in deck
    circuit = deck.split(".control")[0].splitlines()
    own = [line for line in circuit
           if line.upper().startswith(("L", "I")) or {"coil", "sg13_lv_nmos"} & set(line.split())]
    assert not own
    assert [line.split()[-1] for line in circuit if line.startswith(("Xdut", "Xbias"))] == ["bias", "stage1"]


# ---------------------------------------------------------------- bias outputs
def test_bias_figures():
    circuit = ["Rsupply vdd 0 10k", "Rtop vdd vb1 1k", "Rbottom vb1 0 3k", "Rpin iref 0 10k",
               "Rvb2 vb2 0 1k", "Itest 0 iref 20u"]
    found = figures("bias_iout.sp", circuit, "bias")
    # 120 uA in Rsupply and 300 uA in the divider
    assert found["ibias_ua"] == pytest.approx(420, rel=1e-3)
    assert found["vb1_v"] == pytest.approx(0.9, rel=1e-3)
    assert found["iref_v"] == pytest.approx(0.2, rel=1e-3)
    assert found["vb2_v"] == pytest.approx(0.0, abs=1e-6)
