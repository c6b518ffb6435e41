"""Readout bench of the column logic in Icarus: 16 pixel_tdc and col_foot against the testbench's model."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from leopix import column_logic
from leopix.column_logic import LogicError

ROOT = column_logic.ROOT
BENCH = ROOT / "benches" / "readout_tb.sv"
CYCLES = 8000
SEED = 1
FIGURES = ("hits_accepted", "hits_ignored", "edge_hits", "hazard_hits", "pair_hits", "saturated_words", "fast_words_17",
           "late_edge_words", "words_read", "codes_read", "lost_words", "failures", "checks")
SHOWN_FAILURES = 20

# the kit's flop and latch models delay their outputs by UNIT_DELAY; the bench measures it from TS
UNIT_DELAY = "#0.1"


# reading the bench's log

def summary(text):
    """The bench's figures and FAIL lines; LogicError unless the log is whole and consistent."""
    for marker in ("ERROR", "FATAL"):
        if marker in text:
            raise LogicError(f"the simulator reported '{marker}'")

    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", text):
        if name in found:
            raise LogicError(f"the bench printed {name} twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"the bench ended without {', '.join(missing)}")
    if "$finish called" not in text:
        raise LogicError("the bench did not reach $finish")

    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if found["checks"] == 0 or found["words_read"] == 0 or found["codes_read"] == 0:
        raise LogicError("the bench read no word")
    if found["failures"] != len(failures):
        raise LogicError(f"failures = {found['failures']} against {len(failures)} FAIL lines")
    return found, failures


# the run

def sources(view, work, pixel=None, foot=None):
    if view == "rtl":
        pixel_sources = [pixel] if pixel else column_logic.rtl_sources("pixel_tdc")
        foot_sources = [foot] if foot else column_logic.rtl_sources("col_foot")
        return pixel_sources + foot_sources, []
    pixel = pixel or column_logic.gate_netlist("pixel_tdc", work)
    foot = foot or column_logic.gate_netlist("col_foot", work)
    return column_logic.cell_models() + [pixel, foot], ["FUNCTIONAL", f"UNIT_DELAY={UNIT_DELAY}"]


def simulate(view, design, defines, work, cycles, seed):
    files = [Path(path).resolve() for path in design] + [BENCH]
    for path in files:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    binary = work / f"readout_{view}.vvp"
    command = [column_logic.tool("iverilog"), "-g2012", "-o", binary, "-s", "readout_tb"]
    command += [f"-D{define}" for define in defines] + files
    column_logic.run(command, work)

    log = column_logic.run([column_logic.tool("vvp"), "-n", binary, f"+CYCLES={cycles}", f"+SEED={seed}"], work)
    (work / f"readout_{view}.log").write_text(log)
    return summary(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=["gates", "rtl"], default="gates")
    parser.add_argument("--pixel", type=Path, help="pixel_tdc source or netlist instead of the project's")
    parser.add_argument("--foot", type=Path, help="col_foot source or netlist instead of the project's")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="clock cycles of each of the three hit phases")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "readout")))
    arguments = parser.parse_args(argv)

    started = time.time()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        design, defines = sources(arguments.view, work, arguments.pixel, arguments.foot)
        found, failures = simulate(arguments.view, design, defines, work, arguments.cycles, arguments.seed)
    except (LogicError, OSError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    for line in failures[:SHOWN_FAILURES]:
        print(line)
    if len(failures) > SHOWN_FAILURES:
        print(f"... {len(failures) - SHOWN_FAILURES} more in {work / f'readout_{arguments.view}.log'}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    print(f"readout: {arguments.view}, {arguments.cycles} cycles a phase, seed {arguments.seed}, "
          f"{time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
