"""Stepping notes in the noise bench's log."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import noise_report  # noqa: E402

RESET = "Reset re-loads circuit * run at ss, 1.62 v, 0 c\n"
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def log(first="", middle="", last=""):
    return (RESET + first + 'ASCII raw file "noise_tran.raw"\n' + RESET + middle + 'ASCII raw file "noise_op.raw"\n'
            + "No. of Data Rows : 121\n" + RESET + last + "baseline = 0.36\n")


def test_direct_operating_point():
    assert noise_report.stepping(log()) == []


def test_stepping_before_the_transient_and_for_the_hit_is_allowed():
    assert noise_report.stepping(log(first=GMIN, last=GMIN)) == []


def test_gmin_and_source_stepping_are_found():
    assert noise_report.stepping(log(middle=GMIN)) == ["gmin stepping"]
    both = "Note: Starting source stepping\n" + GMIN
    assert noise_report.stepping(log(middle=both)) == ["gmin stepping", "source stepping"]


def test_stepping_in_the_noise_run_after_the_rawfile_is_found():
    text = log().replace("No. of Data Rows : 121\n", GMIN + "No. of Data Rows : 121\n")
    assert noise_report.stepping(text) == ["gmin stepping"]


def test_transient_fallback_is_found():
    assert noise_report.stepping(log(middle="Transient op started\n")) == ["Transient op started"]


@pytest.mark.parametrize("text", [
    "",
    log().replace('"noise_tran.raw"', '"other.raw"'),
    log().replace('"noise_op.raw"', '"other.raw"'),
    log().rsplit(RESET, 1)[0],
])
def test_garbled_log_fails(text):
    with pytest.raises(noise_report.ReportError):
        noise_report.stepping(text)
