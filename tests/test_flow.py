"""Reading the flow's reports: known numbers, the worst of two corners, and input that must not pass."""

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("leopix_flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

# One section as flow/final.tcl writes it, two path groups, cut short
SECTION = """\
corner {corner} {check}
Startpoint: RST_N (input port clocked by clk)
Endpoint: fired_count[2]$_DFFE_PN0P_
          (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0043    8.5260 ^ fired_count[2]$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)
             8.5260   data arrival time
-------------------------------------------------------------
            25.9170   data required time
            -8.5260   data arrival time
-------------------------------------------------------------
            {first}   slack (MET)


Startpoint: CFG_LOAD (input port clocked by clk)
Endpoint: CODE[2] (output port clocked by clk)
Path Group: clk
-------------------------------------------------------------
            {second}   slack ({state})


"""

DRC_REPORT = """\
violation type: Metal Spacing
	srcs: net:phase\\[4\\]
	bbox = (27.2400, 34.3300) - (27.4400, 34.4300) on Layer met2
violation type: Short
	srcs: net:_058_ net:_112_
	bbox = (34.5700, 28.6500) - (34.6600, 28.8000) on Layer met1
"""


def section(corner, check, first, second):
    state = "VIOLATED" if second < 0 else "MET"
    return SECTION.format(corner=corner, check=check, first=f"{first:.4f}", second=f"{second:.4f}", state=state)


def report(slow_setup, fast_setup, slow_hold, fast_hold, fast_first=False):
    sections = [section("slow", "setup", 17.391, slow_setup), section("slow", "hold", 0.9, slow_hold),
                section("fast", "setup", 18.887, fast_setup), section("fast", "hold", 0.8, fast_hold)]
    return "".join(sections[2:] + sections[:2] if fast_first else sections)


def test_known_report():
    slacks = flow.corner_slacks(report(12.3672, 13.9872, 0.5082, 0.1294))
    assert slacks[("slow", "setup")] == pytest.approx(12.3672)
    assert slacks[("fast", "hold")] == pytest.approx(0.1294)
    assert flow.worst(slacks, "setup") == pytest.approx(12.3672)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1294)


@pytest.mark.parametrize("fast_first", [False, True])
def test_worst_corner_in_either_order(fast_first):
    slacks = flow.corner_slacks(report(12.0, 11.0, 0.2, 0.3, fast_first))
    assert flow.worst(slacks, "setup") == pytest.approx(11.0)
    assert flow.worst(slacks, "hold") == pytest.approx(0.2)

    slacks = flow.corner_slacks(report(11.0, 12.0, 0.3, -0.2, fast_first))
    assert flow.worst(slacks, "setup") == pytest.approx(11.0)
    assert flow.worst(slacks, "hold") == pytest.approx(-0.2)


def test_missing_corner_fails():
    slacks = flow.corner_slacks(section("slow", "setup", 17.0, 12.0) + section("slow", "hold", 0.9, 0.5))
    with pytest.raises(flow.FlowError):
        flow.worst(slacks, "setup")


@pytest.mark.parametrize("text", [
    "",
    "Error: no design\n" + report(12.0, 13.0, 0.5, 0.1),
    report(12.0, 13.0, 0.5, 0.1).replace("12.0000   slack", "nan   slack"),
    report(12.0, 13.0, 0.5, 0.1).replace("0.5000   slack (MET)", "0.5000   slack (unknown)"),
    report(12.0, 13.0, 0.5, 0.1).replace("corner fast hold", "corner fast removal"),
    report(12.0, 13.0, 0.5, 0.1) + section("slow", "setup", 17.0, 12.0),
    "corner slow setup\nNo paths found.\n",
    report(12.0, 13.0, 0.5, 0.1).replace("Corner: fast", "Corner: slow"),
    report(12.0, 13.0, 0.5, 0.1).replace("Corner: slow\n", ""),
])
def test_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst(flow.corner_slacks(text), "setup")


def test_route_violations():
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 2}), DRC_REPORT) == 2


@pytest.mark.parametrize("metrics, drc", [
    (json.dumps({"detailedroute__route__drc_errors": 0}), DRC_REPORT),
    (json.dumps({"detailedroute__route__drc_errors": 3}), DRC_REPORT),
    (json.dumps({"detailedroute__route__wirelength": 1500}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
    ("", ""),
])
def test_garbled_route_metrics_fail(metrics, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc)


def test_missing_reports_fail(tmp_path, capsys):
    assert flow.main(["--reports-only", "--work", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "is not on PATH" in capsys.readouterr().err


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "Makefile is missing" in capsys.readouterr().err


def test_timeout_fails(tmp_path, capsys):
    assert flow.main(["--work", str(tmp_path / "work"), "--timeout", "1"]) == 1
    assert "took more than 1 s" in capsys.readouterr().err
