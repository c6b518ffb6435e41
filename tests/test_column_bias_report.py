"""Device search and deviations of the column bias report."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import column_bias_report as report  # noqa: E402
from noise_report import ReportError  # noqa: E402

CORE = """.subckt core VDDA VSSA IN VREF VTH VBN VBP VCP VCN VBK OUTA OUTB
X29 xcsa_xd IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5
X36 VSSA IN xcsa_xd VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5
X11 VSSA xkrum_k IN VSSA sky130_fd_pr__nfet_01v8 w=0.45 l=20
X32 VDDA VBK xkrum_kt VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20
X8 xkrum_kn VBK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20
X19 IN VREF xkrum_kt xkrum_kt sky130_fd_pr__pfet_01v8_lvt w=1 l=4
.ends
.subckt bias VDDA VSSA IREF VBP VCP VCN VBK VBD
XM1 IREF IN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2
.ends
"""


def values(inputs, tails):
    table = {}
    for k, (current, tail) in enumerate(zip(inputs, tails), 1):
        table[f"@m.xcolumn.xpixel{k}.xcore.x29.msky130_fd_pr__nfet_01v8[id]"] = current / 2
        table[f"@m.xcolumn.xpixel{k}.xcore.x36.msky130_fd_pr__nfet_01v8[id]"] = current / 2
        table[f"@m.xcolumn.xpixel{k}.xcore.x32.msky130_fd_pr__pfet_01v8[id]"] = -tail
    return table


def test_finds_the_input_fingers_and_the_tail_only():
    assert report.core_devices(CORE) == (["x29", "x36"], ["x32"])


def test_schematic_core_with_continuation_lines():
    schematic = (".subckt core VDDA VSSA IN VREF\nXxcsa_M1 xcsa_XD IN VSSA VSSA\n+ sky130_fd_pr__nfet_01v8 L=0.5\n"
                 "Xxkrum_M1 xkrum_KT VBK VDDA VDDA sky130_fd_pr__pfet_01v8 L=20\n.ends\n")
    assert report.core_devices(schematic) == (["xxcsa_m1"], ["xxkrum_m1"])


def test_a_core_without_a_tail_fails():
    with pytest.raises(ReportError):
        report.core_devices(CORE.replace("VBK xkrum_kt", "VBK xkrum_kn"))


def test_fingers_add_and_the_sign_of_a_pmos_drain_current_drops():
    table = values([2.5e-6, 2.4e-6], [27e-9, 28e-9])
    assert report.currents(table, ["x29", "x36"], "sky130_fd_pr__nfet_01v8", 2) == pytest.approx(2.4e-6)
    assert report.currents(table, ["x32"], "sky130_fd_pr__pfet_01v8", 2) == pytest.approx(28e-9)


def test_a_missing_device_current_fails():
    table = values([2.5e-6], [27e-9])
    with pytest.raises(ReportError):
        report.currents(table, ["x29", "x36"], "sky130_fd_pr__nfet_01v8", 2)


def test_deviations_against_pixel_one():
    shares, worst = report.deviations([2.0, 2.02, 1.99])
    assert shares == pytest.approx([0.0, 1.0, -0.5])
    assert worst == pytest.approx(1.0)


def test_worst_deviation_by_magnitude_in_either_order():
    assert report.deviations([2.0, 2.02, 1.95])[1] == pytest.approx(-2.5)
    assert report.deviations([2.0, 1.95, 2.02])[1] == pytest.approx(-2.5)
    assert report.deviations([2.0, 2.05, 1.98])[1] == pytest.approx(2.5)


def test_a_dead_first_pixel_fails():
    with pytest.raises(ReportError):
        report.deviations([0.0, 1.0])


def write_run(folder, log="vssa_top_mv = 3.2\n", raw=True):
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(CORE)
    if raw:
        table = values([2.5e-6] * 16, [27e-9] * 15 + [27.27e-9])
        names = list(table)
        text = ["Title: column", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
                "No. Points: 1", "Variables:"]
        text += [f"\t{i}\t{name}\tcurrent" for i, name in enumerate(names)]
        text += ["Values:", " 0\t" + "\n\t".join(f"{table[name]:.9e}" for name in names)]
        (folder / "column_op.raw").write_text("\n".join(text) + "\n")


def test_report_prints_the_worst_deviation(tmp_path, capsys):
    write_run(tmp_path)
    report.report(tmp_path)
    out = capsys.readouterr().out
    assert "tail_deviation_pct = 1.0000" in out
    assert "input_deviation_pct = 0.0000" in out
    assert "worst_deviation_pct = 1.0000" in out


def test_a_failed_operating_point_fails(tmp_path):
    write_run(tmp_path, log="Error: no convergence in DC operating point\nop simulation(s) aborted\n")
    with pytest.raises(ReportError):
        report.report(tmp_path)


def test_a_missing_rawfile_fails(tmp_path):
    write_run(tmp_path, raw=False)
    with pytest.raises(ReportError):
        report.report(tmp_path)


def test_a_garbled_rawfile_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "column_op.raw").write_text("Values:\n 0 1.0 2.0\n")
    with pytest.raises(ReportError):
        report.report(tmp_path)
