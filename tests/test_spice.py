from pathlib import Path

import pytest

from leopix import spice

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "sar_array_two_pixels.log"


def test_figures_takes_numbers_and_skips_words():
    text = "vth_v = 9.34e-01\nhits = 1.0\nTitle = something\n  peak =  -2.5e-3\n"
    assert spice.figures(text) == {"vth_v": 0.934, "hits": 1.0, "peak": -0.0025}


def test_figures_reads_a_maximum_with_its_time_and_keeps_the_last_value():
    text = "peak = 1.2e-01 at= 3.0e-08\npeak = 1.3e-01\n"
    assert spice.figures(text) == {"peak": 0.13}
    assert spice.figures("peak = 1.2e-01 at= 3.0e-08\n") == {"peak": 0.12}


def test_need_names_what_is_missing():
    assert spice.need({"peak": 0.5, "baseline": 0.4}, "baseline", "peak") == [0.4, 0.5]
    with pytest.raises(spice.SpiceError, match="peak"):
        spice.need({"baseline": 0.4}, "baseline", "peak")



def test_real_columns_reads_pairs(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.1 1.0 0.1 5.0\n 0.2 2.0 0.2 6.0\n 0.3 3.0 0.3 7.0\n")
    xs, (first, second) = spice.real_columns(path, 2)
    assert xs == [0.1, 0.2, 0.3]
    assert first == [1.0, 2.0, 3.0]
    assert second == [5.0, 6.0, 7.0]


def test_complex_columns_reads_triplets(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1e3 1.0 -2.0\n 1e4 0.5 -1.0\n 1e5 0.1 -0.2\n")
    frequencies, (response,) = spice.complex_columns(path, 1)
    assert frequencies == [1e3, 1e4, 1e5]
    assert response == [complex(1.0, -2.0), complex(0.5, -1.0), complex(0.1, -0.2)]


@pytest.mark.parametrize("text, count", [
    (" 0.1 1.0 0.1\n 0.2 2.0 0.2 6.0\n 0.3 3.0 0.3 7.0\n", 2),
    (" 0.0 0.0\n 1e-9 0.9 7\n 2e-9 1.8\n", 1),
    (" 0.1 1.0 0.1 5.0\n 0.2 2.0 0.2 6.0\n", 2),
])
def test_columns_refuse_garbled_missing_and_short(tmp_path, text, count):
    path = tmp_path / "columns.dat"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.real_columns(path, count)
    with pytest.raises(spice.SpiceError):
        spice.real_columns(CASES / "model_garbled.dat", count)
    with pytest.raises(spice.SpiceError, match="not written"):
        spice.real_columns(tmp_path / "absent.dat", count)


@pytest.mark.parametrize("line", ["Error: measure  s1_0_inj  find : out of interval",
                                  "Icarus shim failed in function malloc: Cannot allocate memory.",
                                  "Warning: mismatched XSPICE/co-simulator output counts: 35/28.",
                                  "doAnalyses: TRAN:  Timestep too small; trouble with n3-instance n3",
                                  "tran simulation(s) aborted",
                                  "Error on line 12 : unknown subckt: xdut pixel"])
def test_a_tool_error_in_the_log_fails(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(CASE.read_text() + line + "\n", 0, "run.log")


def test_a_crash_fails_even_with_a_clean_log():
    spice.check_log(CASE.read_text(), 0, "run.log")
    with pytest.raises(spice.SpiceError, match="exit -11"):
        spice.check_log(CASE.read_text(), -11, "run.log")


def test_run_keeps_the_deck_and_its_log(tmp_path):
    log = spice.run(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                    "let vb = v(b)\nprint vb\n.endc\n.end\n", minutes=1)
    assert spice.figures(log)["vb"] == pytest.approx(0.5)
    assert (tmp_path / "divider.sp").is_file() and (tmp_path / "divider.log").read_text() == log


def test_run_fails_on_a_deck_ngspice_cannot_read(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "broken", "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", minutes=1)
