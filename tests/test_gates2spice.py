"""Gate netlist to SPICE converter against hand-written netlists."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "tools" / "gates2spice.py"
CASES = ROOT / "tests" / "cases"


def convert(tmp_path, text, *options, name="pair.v"):
    source = tmp_path / name
    source.write_text(text)
    output = tmp_path / "out" / "pair.spice"
    result = subprocess.run([sys.executable, str(CONVERTER), str(source), "-o", str(output), *options],
                            capture_output=True, text=True, timeout=120)
    return result, output


@pytest.fixture(scope="module")
def pair():
    return (CASES / "pair.v").read_text()


# Known answers

def test_known_answer(tmp_path, pair):
    result, output = convert(tmp_path, pair)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "pair.spice").read_text()
    assert "5 cells" in result.stdout


def test_port_order(tmp_path, pair):
    order = "Y Q0 Q1 SEL D0 D1 RST_N CLK"
    result, output = convert(tmp_path, pair, "--ports", order)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[1] == f".subckt pair VDDD VSSD {order}"


def test_supply_names(tmp_path, pair):
    result, output = convert(tmp_path, pair, "--power", "VDD1", "--ground", "VSS1")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1].startswith(".subckt pair VDD1 VSS1 CLK")
    assert lines[5] == "X_3_ mixed VSS1 VSS1 VDD1 VDD1 Y sky130_fd_sc_hd__inv_1"


def test_two_modules_with_top(tmp_path, pair):
    other = "module spare(A, Y);\n  input A;\n  output Y;\n  sky130_fd_sc_hd__inv_1 i (.A(A), .Y(Y));\nendmodule\n"
    result, output = convert(tmp_path, other + pair, "--top", "pair")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "pair.spice").read_text()


# Inputs that must fail

BROKEN = [
    ("unknown cell", "sky130_fd_sc_hd__inv_1 _3_", "nokit__inv_1 _3_", "unknown cell nokit__inv_1"),
    ("unknown drive", "sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__inv_7 _3_", "unknown cell"),
    ("missing input pin", "    .A(mixed),\n", "", "input A is not connected"),
    ("pin not on the cell", ".A(mixed)", ".B(mixed)", "has no pin B"),
    ("supply pin in the netlist", ".A(mixed)", ".A(mixed), .VPWR(CLK)", "supply pin VPWR is connected"),
    ("constant on a pin", ".S(SEL)", ".S(1'b0)", "constant 0 has no tie cell"),
    ("constant assign", "assign Q[0] = _0_;", "assign Q[0] = 1'b1;", "constant 1 has no tie cell"),
    ("assign joins ports", "assign Q[1] = \\state[1] ;", "assign Q[1] = SEL;", "joins ports Q1 and SEL"),
    ("assign widths", "assign Q[0] = _0_;", "assign Q = _0_;", "assign of 1 bits to 2 bits"),
    ("undeclared net", ".S(SEL)", ".S(SELECT)", "SELECT is not declared"),
    ("bit out of range", ".D(D[1])", ".D(D[2])", "outside [1:0]"),
    ("bus without a bit", ".S(SEL)", ".S(D)", "gets 2 bits"),
    ("dropped instance", "  sky130_fd_sc_hd__mux2_1 _2_ (\n    .A0(_0_),\n    .A1(\\state[1] ),\n"
     "    .S(SEL),\n    .X(mixed)\n  );\n", "", "node mixed has no driver"),
    ("two drivers", ".Y(Y)", ".Y(_0_)", "has 2 drivers"),
    ("garbled character", "wire mixed;", "wire mixed@;", "cannot parse"),
    ("truncated", "  assign Q[0] = _0_;\n  assign Q[1] = \\state[1] ;\nendmodule\n", "  assign Q[0] = _0_",
     "unexpected end"),
    ("unknown statement", "wire mixed;", "reg mixed;", "statement starting with 'reg'"),
    ("positional pins", ".A(mixed),\n    .Y(Y)", "mixed, Y", "connects by position"),
    ("direction without a port", "wire mixed;", "output mixed;", "not a port of pair"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_netlist(tmp_path, pair, old, new, message):
    assert old in pair
    result, output = convert(tmp_path, pair.replace(old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_empty_module(tmp_path):
    result, output = convert(tmp_path, "module pair(A);\n  input A;\n  wire A;\nendmodule\n")
    assert result.returncode != 0
    assert "no cell instances" in result.stderr
    assert not output.exists()


def test_empty_file(tmp_path):
    result, output = convert(tmp_path, "")
    assert result.returncode != 0
    assert "no module" in result.stderr


def test_two_modules_without_top(tmp_path, pair):
    result, _ = convert(tmp_path, pair + pair.replace("module pair", "module copy"))
    assert result.returncode != 0
    assert "name the top one" in result.stderr


def test_port_list_mismatch(tmp_path, pair):
    result, output = convert(tmp_path, pair, "--ports", "CLK RST_N D1 D0 SEL Q1 Q0")
    assert result.returncode != 0
    assert "missing ['Y']" in result.stderr
    assert not output.exists()


def test_missing_netlist(tmp_path):
    output = tmp_path / "pair.spice"
    result = subprocess.run([sys.executable, str(CONVERTER), str(tmp_path / "absent.v"), "-o", str(output)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_missing_cell_file(tmp_path, pair):
    result, output = convert(tmp_path, pair, "--cells", str(tmp_path / "nokit.spice"))
    assert result.returncode != 0
    assert "cannot read the cell SPICE" in result.stderr
    assert not output.exists()


# The column logic's tri-state bus driver and clock gate

def test_bus_driver_and_clock_gate(tmp_path):
    netlist = """\
module drive(CLK, ENABLE, SEL, A, Z, GCLK);
  input CLK;
  input ENABLE;
  input SEL;
  input A;
  output Z;
  output GCLK;
  wire select_n;
  sky130_fd_sc_hd__clkinv_1 invert (.A(SEL), .Y(select_n));
  sky130_fd_sc_hd__ebufn_2 driver (.A(A), .TE_B(select_n), .Z(Z));
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
endmodule
"""
    result, output = convert(tmp_path, netlist, name="drive.v")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "Xdriver A select_n VSSD VSSD VDDD VDDD Z sky130_fd_sc_hd__ebufn_2" in lines
    assert "Xgate CLK ENABLE VSSD VSSD VDDD VDDD GCLK sky130_fd_sc_hd__dlclkp_1" in lines
