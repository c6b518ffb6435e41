"""The drawn core's benches on its extracted netlist beside the schematic, corner by corner."""

import argparse
import re
import subprocess
import sys

CONFIG = "signoff/leopix_core.toml"
BENCH = "noise"
FIGURES = ["enc_e", "charge_gain_mv_fc"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CompareError(Exception):
    pass


def bench_figures(text, bench, corner):
    """Figures of one 'signoff sim' line: 'BENCH CORNER: a=1, b=2'."""
    lines = [line for line in text.split("\n") if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise CompareError(f"signoff sim printed {len(lines)} result lines for {bench} at {corner}")
    found = dict(re.findall(rf"(\w+)=({NUMBER})(?=,|\s*$)", lines[0].split(":", 1)[1]))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CompareError(f"{bench} at {corner} printed no {', '.join(missing)}: {lines[0]}")
    return {name: float(found[name]) for name in FIGURES}


def simulate(corner, schematic):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner] + (["--schematic"] if schematic else [])
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CompareError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return bench_figures(result.stdout, BENCH, corner)


def table(rows):
    header = f"{'corner':<14}" + "".join(f"{name + ' sch':>22}{name + ' ext':>22}" for name in FIGURES)
    lines = [header]
    for corner, schematic, extracted in rows:
        lines.append(f"{corner:<14}" + "".join(f"{schematic[name]:>22.2f}{extracted[name]:>22.2f}"
                                               for name in FIGURES))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces or commas")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.replace(",", " ").split()
    if not corners:
        print("pex_compare: no corner given", file=sys.stderr)
        return 1
    rows = []
    try:
        for corner in corners:
            rows.append((corner, simulate(corner, True), simulate(corner, False)))
    except CompareError as error:
        print(f"pex_compare: {error}", file=sys.stderr)
        return 1
    print(f"{BENCH} bench of {CONFIG}: schematic (sch) and extracted core (ext)")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
