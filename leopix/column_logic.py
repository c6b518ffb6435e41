"""The column logic's sources, gate netlists and the kit's cell models, for its Icarus benches."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYNTH_SCRIPT = ROOT / "rtl" / "synth_column.tcl"
SOURCES = {
    "pixel_tdc": ["trim_sar.sv", "pixel_tdc.sv"],
    "col_foot": ["gray.sv", "col_readout.sv", "col_config.sv", "col_foot.sv"],
}
TIMEOUT = 900


class LogicError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, cwd, environment=None):
    try:
        result = subprocess.run([str(word) for word in command], cwd=cwd, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} took more than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited {result.returncode}:\n{output[-3000:]}")
    return output


def rtl_sources(top, folder=ROOT / "rtl"):
    return [Path(folder) / name for name in SOURCES[top]]


def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model} is missing")
    return models


def gate_netlist(top, work):
    """build/logic/TOP.v if it is newer than its sources, else a fresh synthesis in work."""
    netlist = ROOT / "build" / "logic" / f"{top}.v"
    newest_source = max(path.stat().st_mtime for path in rtl_sources(top) + [SYNTH_SCRIPT])
    if netlist.is_file() and netlist.stat().st_mtime >= newest_source:
        return netlist

    # The script writes build/logic/ under its working folder, so it runs in work with rtl/ linked in.
    folder = Path(work) / f"synth_{top}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "rtl").symlink_to(ROOT / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp", LOGIC_TOP=top)
    run([tool("yosys"), "-q", "-c", "rtl/synth_column.tcl", "-l", "synth.log"], folder, environment)
    netlist = folder / "build" / "logic" / f"{top}.v"
    if not netlist.is_file():
        raise LogicError(f"synthesis of {top} wrote no netlist")
    return netlist
