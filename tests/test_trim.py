import pytest

from leopix import trim


def test_crossing_finds_falling_and_rising_edges():
    xs = [0.0, 1.0, 2.0, 3.0]
    assert trim.crossing(xs, [2.0, 1.0, -1.0, -2.0], 0.0) == pytest.approx(1.5)
    assert trim.crossing(xs, [-2.0, -1.0, 3.0, 4.0], 0.0) == pytest.approx(1.25)


def test_crossing_without_one_fails():
    with pytest.raises(trim.TrimError):
        trim.crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 0.0)


def test_interpolate_inside_and_outside():
    assert trim.interpolate([0.0, 2.0], [10.0, 20.0], 0.5) == pytest.approx(12.5)
    with pytest.raises(trim.TrimError):
        trim.interpolate([0.0, 2.0], [10.0, 20.0], 3.0)


def test_thresholds_fall_as_the_follower_flips_higher():
    # a higher code flips at a higher VTHF, so less extra signal is needed
    assert trim.thresholds([0.40, 0.41], 0.45) == pytest.approx([0.05, 0.04])


def test_best_code_is_nearest_threshold():
    levels = [0.050 - 0.0025 * code for code in trim.CODES]
    assert trim.best_code(levels, 0.0401) == 4
    assert trim.best_code(levels, 0.0) == 20
    # a pulse far below every threshold takes the highest code, far above the lowest
    assert trim.best_code(levels, -1.0) == 31
    assert trim.best_code(levels, 1.0) == 0


def test_best_code_tie_takes_the_lower_code():
    levels = [0.050 - 0.0025 * code for code in trim.CODES]
    assert trim.best_code(levels, (levels[6] + levels[7]) / 2) == 6


def test_lsb_is_the_mean_step():
    levels = [0.050 - 0.0025 * code for code in trim.CODES]
    assert trim.lsb(levels) == pytest.approx(0.0025)
    assert trim.lsb([0.03, 0.02, 0.01]) == pytest.approx(0.01)


def test_code_of_reads_bit_four_first():
    assert trim.code_of(([1.8, 0.0, 0.0, 0.0, 1.8], 1.8)) == 17
    assert trim.code_of(([0.0, 0.0, 0.0, 1.8, 1.8], 1.8)) == 3
    assert trim.code_of(([0.05, 1.75, 1.79, 0.02, 0.0], 1.8)) == 12


def test_code_of_refuses_a_midway_bit_and_a_short_word():
    with pytest.raises(trim.TrimError):
        trim.code_of(([1.8, 0.9, 0.0, 0.0, 0.0], 1.8))
    with pytest.raises(trim.TrimError):
        trim.code_of(([1.8, 0.0, 0.0, 0.0], 1.8))


def test_figures_takes_numbers_and_skips_words():
    text = "vth_v = 9.34e-01\nhits = 1.0\nTitle = something\n  peak =  -2.5e-3\n"
    assert trim.figures(text) == {"vth_v": 0.934, "hits": 1.0, "peak": -0.0025}


def test_need_reports_a_missing_figure():
    with pytest.raises(trim.TrimError, match="peak"):
        trim.need({"baseline": 0.3}, "baseline", "peak")


def test_read_columns_pairs(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.1 1.0 0.1 5.0\n 0.2 2.0 0.2 6.0\n 0.3 3.0 0.3 7.0\n")
    xs, (first, second) = trim.read_columns(path, 2)
    assert xs == [0.1, 0.2, 0.3]
    assert first == [1.0, 2.0, 3.0]
    assert second == [5.0, 6.0, 7.0]


def test_read_columns_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.1 1.0 0.1\n 0.2 2.0 0.2 6.0\n 0.3 3.0 0.3 7.0\n")
    with pytest.raises(trim.TrimError):
        trim.read_columns(path, 2)
    with pytest.raises(FileNotFoundError):
        trim.read_columns(tmp_path / "absent.dat", 2)


def test_charge_reads_femtocoulombs():
    assert trim.charge("0.6fC") == pytest.approx(0.6e-15)
    assert trim.charge("1.2f") == pytest.approx(1.2e-15)
    assert trim.charge("6e-16") == pytest.approx(0.6e-15)


def test_charge_refuses_garbled_and_out_of_range():
    for text in ("", "0.6pC", "fast", "-1fC", "9fC"):
        with pytest.raises(trim.TrimError):
            trim.charge(text)
