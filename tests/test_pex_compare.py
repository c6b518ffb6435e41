"""Side-by-side print of the core's schematic and extracted figures."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import pex_compare  # noqa: E402

LINE = ("noise tt_1v80_27c: baseline=0.36748, peak=0.48956, noise_mv=1.6159, enc_e=183.65, "
        "charge_gain_mv_fc=61.04")


def test_known_line():
    text = "signoff 1.6c\n" + LINE + "\nrow enc, met\n"
    assert pex_compare.bench_figures(text, "noise", "tt_1v80_27c") == {"enc_e": 183.65, "charge_gain_mv_fc": 61.04}


def test_corner_is_matched_exactly():
    text = LINE.replace("tt_1v80_27c", "ss_1v62_0c") + "\n" + LINE
    assert pex_compare.bench_figures(text, "noise", "tt_1v80_27c")["enc_e"] == 183.65
    with pytest.raises(pex_compare.CompareError):
        pex_compare.bench_figures(LINE + "\n" + LINE, "noise", "tt_1v80_27c")


def test_exponent_and_sign():
    text = "noise ff_1v98_70c: enc_e=1.9634e+02, charge_gain_mv_fc=-7.2e1"
    assert pex_compare.bench_figures(text, "noise", "ff_1v98_70c") == {"enc_e": 196.34, "charge_gain_mv_fc": -72.0}


def test_missing_figure_fails():
    with pytest.raises(pex_compare.CompareError):
        pex_compare.bench_figures(LINE.replace("enc_e=183.65, ", ""), "noise", "tt_1v80_27c")


def test_garbled_value_fails():
    with pytest.raises(pex_compare.CompareError):
        pex_compare.bench_figures(LINE.replace("enc_e=183.65", "enc_e=nan"), "noise", "tt_1v80_27c")


def test_no_result_line_fails():
    with pytest.raises(pex_compare.CompareError):
        pex_compare.bench_figures("noise tt_1v80_27c: ngspice: fatal error", "noise", "ss_1v62_0c")


def test_table_keeps_order():
    rows = [("ss", {"enc_e": 170.0, "charge_gain_mv_fc": 54.0}, {"enc_e": 179.0, "charge_gain_mv_fc": 52.5}),
            ("ff", {"enc_e": 190.0, "charge_gain_mv_fc": 74.0}, {"enc_e": 196.3, "charge_gain_mv_fc": 72.0})]
    lines = pex_compare.table(rows).split("\n")
    assert lines[1].split() == ["ss", "170.00", "179.00", "54.00", "52.50"]
    assert lines[2].split() == ["ff", "190.00", "196.30", "74.00", "72.00"]
