# ---------------------------------------------------------------- tests/test_flow.py
# Flow report reading and the derate in OpenSTA
import json
import os
import shutil
import subprocess

import pytest

from mulvira import flow, spice

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "flow"


# ---------------------------------------------------------------- corner report

def test_corner_slacks_pick_the_worst_check():
    slacks = flow.corner_slacks((CASES / "corners.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(0.1234)
    assert slacks[("fast", "hold")] == pytest.approx(-0.0312)
    # setup binds at slow and hold at fast, with a negative slack kept negative
    assert flow.worst_slack(slacks, "slow") == pytest.approx(0.1234)
    assert flow.worst_slack(slacks, "fast") == pytest.approx(-0.0312)


@pytest.mark.parametrize("text, message", [
    ((CASES / "corners_garbled.rpt").read_text(), "garbled slack '0.5O00'"),
    ((CASES / "corners_unconstrained.rpt").read_text(), "no constrained path for hold at fast"),
    ("", "no 'corner check slack_ns' heading"),
    ("corner check slack_ns\nslow setup 1.0\nslow hold 1.0\nfast setup 1.0\n", "lacks fast hold"),
    ("corner check slack_ns\nslow setup 1.0\nslow setup 2.0\n", "appears twice"),
    ("corner check slack_ns\ntypical setup 1.0\n", "garbled corner report line"),
])
def test_corner_slacks_reject_bad_reports(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(text)


# ---------------------------------------------------------------- routing

def test_route_violations_read_one():
    found = flow.route_violations((CASES / "route_one.json").read_text(),
                                  (CASES / "route_drc_one.rpt").read_text())
    assert found == {"route_drc_errors": 1, "antenna_nets": 0, "route_violations": 1}


@pytest.mark.parametrize("metrics, drc, message", [
    ({"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0}, "",
     "lists 0 violations, the route metrics count 1"),
    ({"detailedroute__antenna__violating__nets": 0}, "", "lack a count detailedroute__route__drc_errors"),
    ({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}, "",
     "lack a count detailedroute__route__drc_errors"),
    ({"detailedroute__route__drc_errors": 0}, "", "lack a count detailedroute__antenna__violating__nets"),
])
def test_route_violations_reject_bad_reports(metrics, drc, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(json.dumps(metrics), drc)


def test_route_violations_reject_garbled_json():
    with pytest.raises(flow.FlowError, match="garbled route metrics"):
        flow.route_violations('{"detailedroute__route__drc_errors": 0,', "")


# ---------------------------------------------------------------- whole run folder

def run_folder(base):
    reports = base / "reports" / flow.RUN
    logs = base / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "route_drc_one.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_one.json", logs / "5_2_route.json")
    return reports


def test_figures_of_a_run(tmp_path, capsys):
    run_folder(tmp_path)
    assert flow.main(["--read-only", "--work", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 1\n" in printed
    assert "slack_slow_ns = 0.1234\n" in printed
    assert "slack_fast_ns = -0.0312\n" in printed


@pytest.mark.parametrize("report", ["6_corners.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, report):
    (run_folder(tmp_path) / report).unlink()
    assert flow.main(["--read-only", "--work", str(tmp_path)]) == 1
    assert f"missing report {tmp_path}" in capsys.readouterr().err


# ---------------------------------------------------------------- OpenSTA

PROBE = """
module trx_ctrl (en, tx, rx_on, rx_off);
    input en, tx;
    output rx_on, rx_off;
    sg13g2_buf_1 on (.A(en), .X(rx_on));
    sg13g2_buf_1 off (.A(tx), .X(rx_off));
endmodule
"""


def sta_slacks(folder, derate):
    """flow/corners.tcl on two buffers with flow/trx_ctrl.sdc, derate or none."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    cells = spice.pdk_root() / "libs.ref" / "sg13g2_stdcell"
    libraries = cells / "lib"
    folder.mkdir(parents=True)
    (folder / "probe.v").write_text(PROBE)
    script = [
        f"read_lef {cells / 'lef' / 'sg13g2_tech.lef'}",
        f"read_lef {cells / 'lef' / 'sg13g2_stdcell.lef'}",
        "define_corners slow fast",
        f"read_liberty -corner slow {libraries / 'sg13g2_stdcell_slow_1p08V_125C.lib'}",
        f"read_liberty -corner fast {libraries / 'sg13g2_stdcell_fast_1p32V_m40C.lib'}",
        f"read_verilog {folder / 'probe.v'}",
        "link_design trx_ctrl",
        f"read_sdc {ROOT / 'flow' / 'trx_ctrl.sdc'}",
    ]
    if not derate:
        script += ["set_timing_derate -early 1.0", "set_timing_derate -late 1.0"]
    script += [f"source {ROOT / 'flow' / 'corners.tcl'}"]
    (folder / "probe.tcl").write_text("\n".join(script) + "\n")
    env = dict(os.environ, REPORTS_DIR=str(folder), CORNERS="slow fast")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(folder / "probe.tcl")],
                          cwd=folder, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return flow.corner_slacks((folder / "6_corners.rpt").read_text())


def test_derate_scales_delays(tmp_path):
    derated = sta_slacks(tmp_path / "derated", True)
    plain = sta_slacks(tmp_path / "plain", False)

    # 10 ns period less 2 ns at each port for setup, 0.1 ns input minimum for hold
    for corner in flow.CORNERS:
        late = 6.0 - derated[(corner, "setup")], 6.0 - plain[(corner, "setup")]
        early = derated[(corner, "hold")] - 0.1, plain[(corner, "hold")] - 0.1
        print(f"{corner}: late {late[0]:.4f} of {late[1]:.4f} ns, early {early[0]:.4f} of {early[1]:.4f} ns")
        assert 0.02 < late[1] < 1.0 and 0.02 < early[1] < 1.0
        assert late[0] / late[1] == pytest.approx(1.05, abs=2e-3)
        assert early[0] / early[1] == pytest.approx(0.95, abs=2e-3)

    # the slow library is the slower one
    assert 6.0 - plain[("slow", "setup")] > 1.5 * (6.0 - plain[("fast", "setup")])
