"""Reset test of the trim logic in Icarus, on the RTL and on the synthesised gates."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_tb.sv"
RTL = ROOT / "rtl" / "trim_sar.sv"
SYNTH_SCRIPT = ROOT / "rtl" / "synth.tcl"
NETLIST = ROOT / "build" / "logic" / "trim_sar.v"
CASES = 200
SEED = 1
TIMEOUT = 600
FIGURES = ("cases", "checks", "unknown_outputs")


class ResetError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ResetError(f"{name} is not on PATH")
    return path


def run(command, cwd, environment=None):
    try:
        result = subprocess.run([str(word) for word in command], cwd=cwd, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ResetError(f"{Path(command[0]).name} took more than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ResetError(f"{Path(command[0]).name} exited {result.returncode}:\n{output[-3000:]}")
    return output


# reading the bench's log

def summary(text):
    """The bench's figures and FAIL lines; ResetError unless the log is whole and consistent."""
    for marker in ("ERROR", "FATAL"):
        if marker in text:
            raise ResetError(f"the simulator reported '{marker}'")

    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text):
        if name in found:
            raise ResetError(f"the bench printed {name} twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ResetError(f"the bench ended without {', '.join(missing)}")
    if "$finish called" not in text:
        raise ResetError("the bench did not reach $finish")

    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if found["cases"] == 0 or found["checks"] == 0:
        raise ResetError("the bench checked nothing")
    if found["unknown_outputs"] != len(failures):
        raise ResetError(f"unknown_outputs = {found['unknown_outputs']} against {len(failures)} FAIL lines")
    return found, failures


# views

def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise ResetError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise ResetError(f"{model} is missing")
    return models


def gate_netlist(work):
    """build/logic/trim_sar.v if it is newer than its sources, else a fresh synthesis in work."""
    newest_source = max(RTL.stat().st_mtime, SYNTH_SCRIPT.stat().st_mtime)
    if NETLIST.is_file() and NETLIST.stat().st_mtime >= newest_source:
        return NETLIST

    # rtl/synth.tcl writes build/logic/ under its working folder, so it runs in work with rtl/ linked in.
    folder = work / "synth"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "rtl").symlink_to(ROOT / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp")
    run([tool("yosys"), "-q", "-c", "rtl/synth.tcl", "-l", "synth.log"], folder, environment)
    netlist = folder / "build" / "logic" / "trim_sar.v"
    if not netlist.is_file():
        raise ResetError("synthesis wrote no netlist")
    return netlist


def simulate(view, sources, defines, work, cases, seed):
    for source in sources:
        if not Path(source).is_file():
            raise ResetError(f"{source} is missing")
    binary = work / f"reset_{view}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", binary, "-s", "reset_tb"]
    command += [f"-D{define}" for define in defines] + list(sources)
    run(command, work)

    log = run([tool("vvp"), "-n", binary, f"+CASES={cases}", f"+SEED={seed}"], work)
    (work / f"reset_{view}.log").write_text(log)
    return summary(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", nargs="+", choices=["rtl", "gates"], default=["rtl", "gates"])
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--netlist", type=Path, help="gate netlist; default build/logic/trim_sar.v or a fresh one")
    parser.add_argument("--cases", type=int, default=CASES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    arguments = parser.parse_args(argv)

    started = time.time()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for view in arguments.views:
            if view == "rtl":
                sources, defines = [arguments.rtl.resolve(), BENCH], []
            else:
                netlist = (arguments.netlist or gate_netlist(work)).resolve()
                print(f"gate netlist: {netlist}")
                sources = cell_models() + [netlist, BENCH]
                defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]

            found, failures = simulate(view, sources, defines, work, arguments.cases, arguments.seed)
            for line in failures:
                print(f"{view}: {line}")
            print(f"{view}_checks = {found['checks']}")
            print(f"{view}_unknown_outputs = {found['unknown_outputs']}")
            for name in FIGURES:
                totals[name] += found[name]
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    print(f"checks = {totals['checks']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    print(f"reset: {' and '.join(arguments.views)}, {arguments.cases} cases each, seed {arguments.seed}, "
          f"{time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
