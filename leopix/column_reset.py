"""Reset test of the column logic (pixel_tdc and col_foot) in Icarus, on the RTL and on the synthesised gates."""

import argparse
import os
import sys
import time
from pathlib import Path

from leopix import column_logic, reset
from leopix.column_logic import LogicError

ROOT = column_logic.ROOT
BENCH = ROOT / "benches" / "column_reset_tb.sv"
CASES = 200
SEED = 1


def simulate(view, design, defines, work, cases, seed):
    files = [Path(path).resolve() for path in design] + [BENCH]
    for path in files:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    binary = work / f"column_reset_{view}.vvp"
    command = [column_logic.tool("iverilog"), "-g2012", "-o", binary, "-s", "column_reset_tb"]
    command += [f"-D{define}" for define in defines] + files
    column_logic.run(command, work)

    log = column_logic.run([column_logic.tool("vvp"), "-n", binary, f"+CASES={cases}", f"+SEED={seed}"], work)
    (work / f"column_reset_{view}.log").write_text(log)
    return reset.summary(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", nargs="+", choices=["rtl", "gates"], default=["rtl", "gates"])
    parser.add_argument("--pixel", type=Path, help="pixel_tdc RTL instead of the project's, for the rtl view")
    parser.add_argument("--cases", type=int, default=CASES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "column_reset")))
    arguments = parser.parse_args(argv)

    started = time.time()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(reset.FIGURES, 0)
    try:
        for view in arguments.views:
            if view == "rtl":
                pixel = [arguments.pixel] if arguments.pixel else column_logic.rtl_sources("pixel_tdc")
                design, defines = pixel + column_logic.rtl_sources("col_foot"), []
            else:
                netlists = [column_logic.gate_netlist(top, work) for top in ("pixel_tdc", "col_foot")]
                print(f"gate netlists: {' '.join(str(netlist) for netlist in netlists)}")
                design = column_logic.cell_models() + netlists
                defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]

            found, failures = simulate(view, design, defines, work, arguments.cases, arguments.seed)
            for line in failures:
                print(f"{view}: {line}")
            print(f"{view}_checks = {found['checks']}")
            print(f"{view}_unknown_outputs = {found['unknown_outputs']}")
            for name in reset.FIGURES:
                totals[name] += found[name]
    except (LogicError, reset.ResetError, OSError) as error:
        print(f"column_reset: {error}", file=sys.stderr)
        return 1

    print(f"checks = {totals['checks']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    print(f"column_reset: {' and '.join(arguments.views)}, {arguments.cases} cases each, seed {arguments.seed}, "
          f"{time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
