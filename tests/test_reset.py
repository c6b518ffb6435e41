"""Reset test command: log reading, counting on a known case, and failures that must not pass."""

import pytest

from leopix import reset

WHOLE_LOG = """\
FAIL case 0 (power-up): INJ is x during reset, 5.0 ns after RST_N fell
cases = 3
checks = 120
unknown_outputs = 1
reset_tb.sv:245: $finish called at 268931000 (1ps)
"""

# trim_sar's ports with INJ left unknown and every other output at a fixed level
ONE_UNKNOWN_OUTPUT = """\
module trim_sar (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TRIM_START,
  input  logic       TRIM_VOTES,
  input  logic       CFG_LOAD,
  input  logic [4:0] CFG_CODE,
  input  logic       HIT,
  output logic       INJ,
  output logic       TRIM_DONE,
  output logic [4:0] CODE
);
  assign INJ = 1'bx;
  assign TRIM_DONE = 1'b0;
  assign CODE = 5'd16;
endmodule
"""


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_summary_reads_a_whole_log():
    found, failures = reset.summary(WHOLE_LOG)
    assert found == {"cases": 3, "checks": 120, "unknown_outputs": 1}
    assert len(failures) == 1


@pytest.mark.parametrize("log", [
    "",
    WHOLE_LOG.replace("unknown_outputs = 1\n", ""),
    WHOLE_LOG.replace("$finish called", "interrupted"),
    WHOLE_LOG.replace("unknown_outputs = 1", "unknown_outputs = 0"),
    WHOLE_LOG.replace("checks = 120", "checks = 0"),
    WHOLE_LOG.replace("checks = 120", "checks = 12o"),
    WHOLE_LOG + "VVP ERROR: bad plusarg\n",
    WHOLE_LOG + "checks = 120\n",
])
def test_summary_refuses_a_garbled_log(log):
    with pytest.raises(reset.ResetError):
        reset.summary(log)


def test_one_unknown_output_counts_once_per_case(tmp_path, capsys):
    stub = tmp_path / "stub.sv"
    stub.write_text(ONE_UNKNOWN_OUTPUT)
    assert reset.main(["--views", "rtl", "--rtl", str(stub), "--cases", "3", "--work", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert figures(output)["unknown_outputs"] == "3"
    assert output.count("INJ is x") == 3


def test_both_views_print_their_figures(tmp_path, capsys):
    assert reset.main(["--cases", "5", "--work", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    for name in ("rtl_checks", "rtl_unknown_outputs", "gates_checks", "gates_unknown_outputs", "checks",
                 "unknown_outputs"):
        assert found[name].isdigit()
    assert int(found["checks"]) == int(found["rtl_checks"]) + int(found["gates_checks"]) > 0


def test_missing_netlist_is_synthesised(tmp_path, monkeypatch):
    monkeypatch.setattr(reset, "NETLIST", tmp_path / "missing.v")
    netlist = reset.gate_netlist(tmp_path)
    assert netlist.is_file() and "sky130_fd_sc_hd__dlclkp_1" in netlist.read_text()


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset.main(["--views", "rtl", "--work", str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_missing_rtl_fails(tmp_path):
    assert reset.main(["--views", "rtl", "--rtl", str(tmp_path / "missing.sv"), "--work", str(tmp_path)]) == 1
