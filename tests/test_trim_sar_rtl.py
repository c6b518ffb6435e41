"""Trim logic unit bench in Icarus, on the RTL and on the synthesised gates."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "tests" / "cases" / "trim_sar_tb.sv"
SCENARIOS = ["reset", "single", "stuck", "votes", "noisy", "config", "idle"]


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found on PATH"
    return path


def compile_bench(output, sources, defines=()):
    command = [require("iverilog"), "-g2012", "-o", str(output), "-s", "trim_sar_tb"]
    command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run_bench(binary, scenario):
    result = subprocess.run([require("vvp"), "-n", str(binary), f"+SCENARIO={scenario}"],
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "VVP ERROR" not in output and "FATAL" not in output, output

    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)

    checks = re.search(r"^checks = (\d+)$", output, re.M)
    failures = re.search(r"^failures = (\d+)$", output, re.M)
    assert checks and failures, f"bench ended without its summary:\n{output}"
    assert int(checks.group(1)) > 0
    assert int(failures.group(1)) == 0


@pytest.fixture(scope="module")
def rtl_bench(tmp_path_factory):
    directory = tmp_path_factory.mktemp("rtl")
    return compile_bench(directory / "trim_sar_tb.vvp", [RTL, BENCH])


@pytest.fixture(scope="module")
def gate_bench(tmp_path_factory):
    # Synthesis runs in a scratch directory with rtl/ linked in, so build/ of the work tree stays untouched.
    directory = tmp_path_factory.mktemp("gates")
    (directory / "rtl").symlink_to(ROOT / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run([require("yosys"), "-q", "-c", "rtl/synth.tcl"], cwd=directory, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = directory / "build" / "logic" / "trim_sar.v"
    assert netlist.exists()

    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, BENCH]
    defines = ["FUNCTIONAL", "UNIT_DELAY=#1", "GATED_CLOCK=dut.\\gate.GATED_CLK"]
    return compile_bench(directory / "trim_sar_tb.vvp", sources, defines)


@pytest.mark.parametrize("scenario", SCENARIOS)
def test_rtl(rtl_bench, scenario):
    run_bench(rtl_bench, scenario)


@pytest.mark.parametrize("scenario", SCENARIOS)
def test_gates(gate_bench, scenario):
    run_bench(gate_bench, scenario)
