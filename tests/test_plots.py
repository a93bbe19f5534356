# ---------------------------------------------------------------- tests/test_plots.py
# Plot figures against known curves and two-ports
import math
from pathlib import Path

import numpy as np
import pytest

from mulvira import extracted, plots, spice, twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
WORK = ROOT / "build" / "budget-work" / "tests" / "plots"
BOLTZMANN = 1.380649e-23

PAD_DB = 6.0
BAND = np.array([2.39e9, 2.40e9, 2.44e9, 2.48e9, 2.49e9])


# ---------------------------------------------------------------- in-band picks
@pytest.mark.parametrize("values, expected", [
    ([5.0, 15.0, 18.0, 19.0, 3.0], (15.0, 2.40e9)),
    ([5.0, 19.0, 18.0, 15.0, 3.0], (15.0, 2.48e9)),
    ([30.0, 20.0, 16.5, 19.0, 30.0], (16.5, 2.44e9)),
])
def test_least_in_band_in_both_orders(values, expected):
    assert plots.least(*plots.in_band(BAND, values)) == pytest.approx(expected)
    assert plots.least(*plots.in_band(BAND[::-1], values[::-1])) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [
    ([-2.0, -9.0, -17.0, -12.0, -1.0], (-9.0, 2.40e9)),
    ([-1.0, -12.0, -17.0, -9.0, -2.0], (-9.0, 2.48e9)),
])
def test_worst_s11_in_band_in_both_orders(values, expected):
    assert plots.most(*plots.in_band(BAND, values)) == pytest.approx(expected)
    assert plots.most(*plots.in_band(BAND[::-1], values[::-1])) == pytest.approx(expected)


def test_sweep_short_of_the_band_fails():
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.in_band(BAND[:3], [20.0, 19.0, 18.0])


def test_nan_in_the_band_fails():
    with pytest.raises(plots.PlotError, match="NaN"):
        plots.least(*plots.in_band(BAND, [20.0, 19.0, math.nan, 18.0, 17.0]))


def test_value_at_needs_a_grid_point():
    assert plots.value_at(BAND, [1.0, 2.0, 3.0, 4.0, 5.0], 2.44e9) == 3.0
    with pytest.raises(plots.PlotError, match="not a sweep point"):
        plots.value_at(BAND, [1.0, 2.0, 3.0, 4.0, 5.0], 2.45e9)


# ---------------------------------------------------------------- mu
def test_mu_of_a_matched_pad():
    through = 10 ** (-PAD_DB / 20)
    assert plots.mu_factor(0, through, through, 0) == pytest.approx(10 ** (PAD_DB / 10))


def test_mu_of_a_one_way_two_port_takes_the_output_port():
    assert plots.mu_factor(1 / 3, 0, 2.0, 0.5) == pytest.approx(2.0)
    assert plots.mu_factor(0.5, 0, 2.0, 1 / 3) == pytest.approx(3.0)


def test_mu_of_an_unstable_two_port_is_below_one():
    assert plots.mu_factor(0.5j, 0.3, 3.0, -0.2) < 1


# ---------------------------------------------------------------- figures
def test_gain_and_s11_of_known_voltages():
    assert plots.gain_db(np.array([2.0j])) == pytest.approx([20 * math.log10(4)])
    assert plots.s11_db(np.array([2 / 3])) == pytest.approx([20 * math.log10(1 / 3)])
    assert plots.s11_db(np.array([1 / 3])) == pytest.approx([20 * math.log10(1 / 3)])


def test_noise_figure_of_the_source_density_is_3_db():
    density = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert plots.noise_figure_db([density], 50.0) == pytest.approx([10 * math.log10(2)])


def test_intercept_lines_meet_at_iip3():
    iip3 = twotone.intercept_dbm(-30, -10.0, -60.0)
    assert iip3 == pytest.approx(-5.0)
    fundamental = plots.line_through(-30, -10.0, 1, iip3)
    im3 = plots.line_through(-30, -60.0, 3, iip3)
    assert fundamental == pytest.approx(im3)


# ---------------------------------------------------------------- records
def write_complex(path, rows=3, points=None):
    lines = [" frequency       v(rfout)        v(rfout)        v(ant)          v(ant)"]
    for index in range(rows):
        lines.append(f" {2.4e9 + index * 5e6:.8e} {index + 1:.8e} {-0.5:.8e} {0.6:.8e} {0.1 * index:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return rows if points is None else points


def test_complex_pairs_are_read_as_one_column(tmp_path):
    columns = plots.read_record(tmp_path / "ac.txt", write_complex(tmp_path / "ac.txt"))
    assert set(columns) == {"frequency", "v(rfout)", "v(ant)"}
    assert columns["v(rfout)"][2] == pytest.approx(3 - 0.5j)
    assert columns["v(ant)"][1] == pytest.approx(0.6 + 0.1j)


def truncate(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def garble(path):
    path.write_text(path.read_text().replace("6.00000000e-01", "6.0000O000e-01", 1))


def put_nan(path):
    path.write_text(path.read_text().replace("6.00000000e-01", "nan", 1))


def cut_short(path):
    path.write_text(path.read_text()[:-10])


def drop_header(path):
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


BAD_RECORDS = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "truncated": truncate,
    "garbled": garble,
    "nan": put_nan,
    "cut_short": cut_short,
    "no_header": drop_header,
}


@pytest.mark.parametrize("name", sorted(BAD_RECORDS))
def test_bad_record_fails(name, tmp_path):
    path = tmp_path / "ac.txt"
    points = write_complex(path)
    BAD_RECORDS[name](path)
    with pytest.raises(plots.PlotError):
        plots.read_record(path, points)


@pytest.mark.parametrize("log", ["", "plots record ac.txt points 3\nplots record ac.txt points 3\n",
                                 "plots record ac.txt points many\n"])
def test_record_line_must_be_single_and_readable(log):
    with pytest.raises(plots.PlotError):
        plots.record_points(log, "ac.txt")


# ---------------------------------------------------------------- sign-off netlists
RUN_DECK = "* run at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\n.subckt mulvira a b\n.ends\n"


def cells_text(capacitor=True):
    text = ""
    for name in extracted.CORE:
        text += f".subckt {name} a b\nX0 a b vss vss sg13_lv_nmos w=5u l=0.13u\n"
        if capacitor or name != "lna1":
            text += "C0 a b 1.5f\n"
        text += f".ends {name}\n"
    return text


def test_header_stops_at_the_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(cells_text())
    header, cells = extracted.split_run(RUN_DECK, tmp_path / "cells.spice")
    assert header == "* run at tt\n.lib models mos_tt\n.temp 27\n"
    assert ".subckt lna1" in cells


def test_schematic_leaf_in_the_cells_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(cells_text(capacitor=False))
    with pytest.raises(extracted.ExtractedError, match="lna1 in the cells has no extracted capacitor"):
        extracted.split_run(RUN_DECK, tmp_path / "cells.spice")


def test_run_deck_without_cells_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(cells_text())
    with pytest.raises(extracted.ExtractedError, match="cells.spice"):
        extracted.split_run(RUN_DECK.replace(".include cells.spice\n", ""), tmp_path / "cells.spice")
    with pytest.raises(extracted.ExtractedError, match="no cells"):
        extracted.split_run(RUN_DECK, tmp_path / "missing.spice")


def test_core_run_from_schematic_fails():
    extracted.check_extracted("Not a sign-off. Schematic of sg13g2_inv_1, trx_ctrl, lna2; runs in x")
    with pytest.raises(extracted.ExtractedError, match="lna1"):
        extracted.check_extracted("Not a sign-off. Schematic of lna1, lna2; runs in x")


def test_extracted_netlist_failure_is_a_plot_error(monkeypatch, tmp_path):
    def refuse(corners, folder):
        raise extracted.ExtractedError("signoff is not installed")
    monkeypatch.setattr(extracted, "netlists", refuse)
    with pytest.raises(plots.PlotError, match="not installed"):
        plots.extracted_netlists(["tt"], tmp_path)


def test_signoff_figures_are_read_by_corner():
    text = "ac tt: gain_min_db=24.409, s11_max_db=-17.284\nac ss_hot: gain_min_db=16.964, s11_max_db=-17.972\n"
    figures = extracted.signoff_figures(text)
    assert figures["ss_hot"]["gain_min_db"] == 16.964
    assert figures["tt"]["s11_max_db"] == -17.284
    with pytest.raises(extracted.ExtractedError):
        extracted.signoff_figures("ac tt: gain_min_db=lots\n")


# ---------------------------------------------------------------- sweeps in ngspice
def sweep(case, control, name):
    deck = f"* plots test: {case}\n" + (CASES / case).read_text() + control + ".end\n"
    folder = WORK / f"{Path(case).stem}-{name}"
    spice.run(deck, folder, "run")
    return folder


def test_ac_sweep_reads_known_gain_and_s11():
    columns = plots.load(sweep("loaded_source.cir", plots.AC_CONTROL, "ac"), "ac.txt")
    assert len(columns["frequency"]) == 181
    assert plots.gain_db(columns["v(rfout)"]) == pytest.approx(20 * math.log10(4), abs=1e-4)
    assert plots.s11_db(columns["v(ant)"]) == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)


@pytest.mark.parametrize("case, expected", [("pad_ports.cir", 10 ** (PAD_DB / 10)),
                                            ("unilateral_ports.cir", 2.0)])
def test_mu_sweep_of_known_two_ports(case, expected):
    folder = sweep(case, plots.MU_CONTROL, "mu")
    forward, reverse = plots.load(folder, "forward.txt"), plots.load(folder, "reverse.txt")
    mu = plots.mu_factor(**plots.s_parameters(forward, reverse))
    assert forward["frequency"][0] == pytest.approx(0.1e9)
    assert forward["frequency"][-1] == pytest.approx(10e9)
    assert mu == pytest.approx(np.full(len(mu), expected), rel=1e-3)


def test_noise_sweep_of_a_pad_reads_its_loss():
    folder = sweep("pad_noise.cir", plots.NOISE_CONTROL, "noise")
    columns = plots.load(folder, "noise.txt")
    nf = plots.noise_figure_db(columns["inoise_spectrum"], 50.0)
    assert len(nf) == 61
    assert nf == pytest.approx(np.full(len(nf), PAD_DB), abs=0.05)
    assert plots.value_at(columns["frequency"], nf, plots.CENTRE_HZ) == pytest.approx(PAD_DB, abs=0.05)


# ---------------------------------------------------------------- yield picture
def fake_yield(path, drop=None, poison=None):
    generator = np.random.default_rng(7)
    arrays = {}
    for corner in plots.YIELD_CORNERS:
        arrays[f"{corner}_gain_db"] = generator.normal(18, 1, 400)
        arrays[f"{corner}_nf_db"] = generator.normal(3.5, 0.2, 400)
        arrays[f"{corner}_s11_db"] = generator.normal(-16, 1, 400)
    if drop:
        del arrays[drop]
    if poison:
        arrays[poison][3] = math.nan
    np.savez(path, **arrays)
    return path


def test_yield_picture_from_samples(tmp_path):
    samples = plots.yield_samples(fake_yield(tmp_path / "samples.npz"))
    assert samples["ss_hot"]["nf_db"].mean() == pytest.approx(3.5, abs=0.05)
    path = plots.draw_yield(samples, tmp_path / "yield.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 80_000


def test_missing_yield_file_asks_for_make_yield(tmp_path):
    with pytest.raises(plots.PlotError, match="run make yield"):
        plots.yield_samples(tmp_path / "samples.npz")


@pytest.mark.parametrize("drop, poison", [("ss_cold_s11_db", None), (None, "ss_hot_gain_db")])
def test_incomplete_yield_file_fails(tmp_path, drop, poison):
    with pytest.raises(plots.PlotError, match="ss_"):
        plots.yield_samples(fake_yield(tmp_path / "samples.npz", drop, poison))


def test_garbled_yield_file_fails(tmp_path):
    (tmp_path / "samples.npz").write_text("not an archive")
    with pytest.raises(plots.PlotError, match="not a readable npz"):
        plots.yield_samples(tmp_path / "samples.npz")


# ---------------------------------------------------------------- two-tone picture and table
# IM3 slope 2.7 from -45 to -40 dBm and 3.1 from -50 to -45 dBm
POINTS = [(-50.0, -34.8, -125.5), (-45.0, -29.8, -110.0), (-40.0, -24.8, -96.5),
          (-35.0, -19.8, -80.9), (-30.0, -14.8, -68.3)]


def test_two_tone_picture_meets_at_the_settled_intercept(tmp_path):
    path, iip3 = plots.draw_two_tone(POINTS, tmp_path / "twotone.png")
    assert iip3 == pytest.approx(-50 + (-34.8 + 125.5) / 2)
    assert path.stat().st_size < 80_000
    with pytest.raises(plots.PlotError, match="-50 dBm"):
        plots.draw_two_tone(POINTS[1:], tmp_path / "other.png")


def test_two_tone_picture_fails_without_a_settled_pair(tmp_path):
    unsettled = [(level, level + 15.2, -96.5 + 2.5 * (level + 40)) for level in (-55.0, -50.0, -45.0, -40.0)]
    with pytest.raises(plots.PlotError, match="did not settle"):
        plots.draw_two_tone(unsettled, tmp_path / "twotone.png")


def test_figures_table_names_its_run():
    figures = {corner: {"gain_min_db": 20.0 + index, "s11_max_db": -15.0, "nf_db": 3.0,
                        "mu_min": 1.004, "mu_min_hz": 10e9}
               for index, corner in enumerate(("tt", "ss_hot"))}
    stamp = {"date": "2026-12-23 04:00 UTC", "commit": "0123456789", "changed": False}
    text = plots.figures_table(figures, POINTS, stamp)
    assert text.startswith("<!-- generated by mulvira/plots.py")
    assert "commit 0123456789." in text
    assert "| 20.00 dB | 21.00 dB |" in text
    assert "pass through the -50 dBm run" in text
    assert "IIP3 of -4.65 dBm" in text
