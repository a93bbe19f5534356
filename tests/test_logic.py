# ---------------------------------------------------------------- tests/test_logic.py
# Decoder testbench runner and its counts
import shutil
import subprocess

import pytest

from mulvira import logic, spice

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "logic"
FAULT = ROOT / "tests" / "faults" / "decoder_ignores_tx.patch"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


# ---------------------------------------------------------------- log reading

def test_count_reads_one_failure():
    log = (CASES / "one_failure.log").read_text()
    assert logic.count(log, "failures") == 1
    assert logic.count(log, "checks") == 96


@pytest.mark.parametrize("log, message", [
    ("checks = 96\n", "no 'failures = N' line"),
    ((CASES / "garbled.log").read_text(), "garbled"),
    ("failures =\n", "garbled"),
    ("failures = -1\n", "garbled"),
    ("failures = 0\nfailures = 2\n", "2 'failures =' lines"),
])
def test_count_rejects_missing_or_garbled(log, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.count(log, "failures")


# ---------------------------------------------------------------- Icarus runs

def test_decoder_passes(tmp_path):
    need("iverilog")
    found = logic.figures(tmp_path)
    assert found == {"checks": 96, "failures": 0, "samples": 2, "unknown_outputs": 0}


def test_decoder_ignoring_tx_fails(tmp_path):
    need("iverilog")
    need("patch")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "trx_ctrl.sv", copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)

    found = logic.figures(tmp_path / "run", copy / "rtl" / "trx_ctrl.sv")
    # both outputs wrong at each of the 24 checks made with en and tx high
    assert found["failures"] == 48
    assert found["unknown_outputs"] == 0


def test_unknown_tx_let_through_is_counted(tmp_path):
    need("iverilog")
    source = CASES / "trx_ctrl_case.sv"
    assert "deliberately broken" in source.read_text().splitlines()[0].lower()
    found = logic.figures(tmp_path, source)
    assert found["unknown_outputs"] == 4
    assert found["failures"] == 0


def test_compile_error_fails(tmp_path, capsys):
    need("iverilog")
    broken = ROOT / "tests" / "cases" / "decoder" / "trx_ctrl_broken.sv"
    assert logic.main(["--rtl", str(broken), "--out", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "iverilog failed" in output.err
    assert "failures" not in output.out


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err
