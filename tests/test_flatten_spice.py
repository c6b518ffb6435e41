"""One-level flattening of the core netlist."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import flatten_spice  # noqa: E402

LEAF = """* leaf
.subckt leaf A B
XM1 A G B B sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
C1 G B 1f
.ends
"""
TOP = """.include leaf.spice
.subckt top P Q
x1 P N leaf
x2 N Q leaf
.ends
"""


@pytest.fixture
def source(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    (tmp_path / "top.spice").write_text(TOP)
    return tmp_path / "top.spice"


def test_known_answer(source):
    library = flatten_spice.subcircuits(flatten_spice.logical_lines(source))
    assert flatten_spice.flatten(library, "top") == [
        "Xx1_M1 P x1_G N N sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad='int((nf+1)/2) * W/nf * 0.29' nf=1",
        "Cx1_1 x1_G N 1f",
        "Xx2_M1 N x2_G Q Q sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad='int((nf+1)/2) * W/nf * 0.29' nf=1",
        "Cx2_1 x2_G Q 1f",
    ]


def test_command_writes_ports_in_order(source, tmp_path):
    output = tmp_path / "flat.spice"
    assert flatten_spice.main([str(source), "--top", "top", "-o", str(output)]) == 0
    lines = output.read_text().split("\n")
    assert lines[1] == ".subckt top P Q" and lines[-2] == ".ends"


def test_wrong_port_count_fails(source):
    source.write_text(TOP.replace("x2 N Q leaf", "x2 N leaf"))
    library = flatten_spice.subcircuits(flatten_spice.logical_lines(source))
    with pytest.raises(flatten_spice.FlattenError):
        flatten_spice.flatten(library, "top")


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(TOP)
    with pytest.raises(flatten_spice.FlattenError):
        flatten_spice.logical_lines(tmp_path / "top.spice")


def test_unknown_top_fails(source, tmp_path):
    assert flatten_spice.main([str(source), "--top", "nothing", "-o", str(tmp_path / "x.spice")]) == 1


def test_unclosed_quote_fails():
    with pytest.raises(flatten_spice.FlattenError):
        flatten_spice.words_of("XM1 A B C D nfet ad='W * 0.29")
