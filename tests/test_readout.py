"""Readout bench command: log reading, a short run of the RTL, and failures that must not pass."""

import pytest

from leopix import readout
from leopix.column_logic import LogicError

WHOLE_LOG = """\
flop delay = 0.100 ns
FAIL at 1675.000 ns: pixel 0 fToA 0, expected 5
hits_accepted = 12
hits_ignored = 3
edge_hits = 96
hazard_hits = 4
pair_hits = 2
saturated_words = 1
fast_words_17 = 3
late_edge_words = 40
words_read = 12
codes_read = 32
lost_words = 0
failures = 1
checks = 5000
readout_tb.sv:560: $finish called at 71425000000 (1fs)
"""

# col_readout with the CLEAR of every word left out, so each pixel is read again and again
NO_CLEAR = ("CLEAR <= !reading_code;", "CLEAR <= 1'b0;")


def figures(text):
    return {name: value for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_summary_reads_a_whole_log():
    found, failures = readout.summary(WHOLE_LOG)
    assert found["failures"] == 1 and found["checks"] == 5000 and found["words_read"] == 12
    assert failures == ["FAIL at 1675.000 ns: pixel 0 fToA 0, expected 5"]


@pytest.mark.parametrize("log", [
    "",
    WHOLE_LOG.replace("checks = 5000\n", ""),
    WHOLE_LOG.replace("$finish called", "interrupted"),
    WHOLE_LOG.replace("failures = 1", "failures = 0"),
    WHOLE_LOG.replace("checks = 5000", "checks = 0"),
    WHOLE_LOG.replace("words_read = 12", "words_read = 0"),
    WHOLE_LOG.replace("failures = 1", "failures = l"),
    WHOLE_LOG + "VVP ERROR: bad plusarg\n",
    WHOLE_LOG + "checks = 5000\n",
])
def test_summary_refuses_a_garbled_log(log):
    with pytest.raises(LogicError):
        readout.summary(log)


def test_short_rtl_run_reads_every_word(tmp_path, capsys):
    assert readout.main(["--view", "rtl", "--cycles", "300", "--work", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["failures"] == "0"
    assert int(found["words_read"]) == int(found["hits_accepted"]) > 10
    assert int(found["codes_read"]) >= 32
    assert int(found["fast_words_17"]) > 0


def test_missing_clear_is_counted(tmp_path, capsys):
    parts = {name: (readout.ROOT / "rtl" / name).read_text()
             for name in ("gray.sv", "col_readout.sv", "col_config.sv", "col_foot.sv")}
    assert NO_CLEAR[0] in parts["col_readout.sv"]
    parts["col_readout.sv"] = parts["col_readout.sv"].replace(*NO_CLEAR)
    foot = tmp_path / "foot.sv"
    foot.write_text("".join(parts.values()))

    assert readout.main(["--view", "rtl", "--foot", str(foot), "--cycles", "300", "--work", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert int(found["failures"]) > 10 and int(found["lost_words"]) > 0


def test_missing_netlist_fails(tmp_path, capsys):
    assert readout.main(["--pixel", str(tmp_path / "missing.v"), "--work", str(tmp_path)]) == 1
    assert "missing.v is missing" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert readout.main(["--view", "rtl", "--work", str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err
