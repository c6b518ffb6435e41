"""The datasheet's curves from the runs of make plots, make timewalk and make dispersion."""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c"]
CHARGES = [1, 2, 3, 4, 5, 6, 7, 8]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def columns(path, count):
    """wrdata rows of (time, value) pairs: the time and count value columns."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or any(len(row) != 2 * count for row in rows):
        raise PlotError(f"{path} is not {count} wrdata columns")
    return [float(row[0]) for row in rows], [[float(row[2 * k + 1]) for row in rows] for k in range(count)]


def printed(path, names):
    """Figures a run printed as 'name = number', the last value of each."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
        if not values:
            raise PlotError(f"{path} has no {name}")
        found[name] = float(values[-1])
    return found


def read_csv(path, fields):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(field not in rows[0] for field in fields):
        raise PlotError(f"{path} lacks the columns {', '.join(fields)}")
    return rows


def pulses(pyplot, tot, output):
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    folder = tot / "tt_1v80_27c"
    for charge in CHARGES:
        times, (vsf, vthf, _) = columns(folder / f"pulse_{charge}fc.dat", 3)
        baseline = vsf[0]
        axis.plot([(at - 100e-9) * 1e6 for at in times], [(value - baseline) * 1e3 for value in vsf],
                  lw=1, label=f"{charge} fC")
    axis.axhline((vthf[0] - baseline) * 1e3, color="k", lw=0.8, ls="--", label="VTHF")
    axis.set_xlim(-0.05, 1.0)
    axis.set_xlabel("time after the hit (us)")
    axis.set_ylabel("VSF over its baseline (mV)")
    axis.set_title("Discriminator input, extracted core, tt_1v80_27c", fontsize=10)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def tot_and_walk(pyplot, tot, timewalk, output):
    rows = read_csv(timewalk, ["corner", "charge_fc", "edge_ns", "tot_us"])
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4))
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        model = [row for row in rows if row["corner"] == corner]
        if not model:
            raise PlotError(f"{timewalk} has no rows for {corner}")
        charges = [float(row["charge_fc"]) for row in model]
        left.plot(charges, [float(row["tot_us"]) for row in model], color=colour, lw=1, label=f"{corner}, model")
        right.plot(charges, [float(row["edge_ns"]) for row in model], color=colour, lw=1, label=f"{corner}, model")
        names = [f"tot_{charge}fc_us" for charge in CHARGES] + ["edge_1fc_ns", "edge_2fc_ns", "edge_4fc_ns",
                                                                  "edge_8fc_ns"]
        found = printed(tot / corner / "run.log", names)
        left.plot(CHARGES, [found[f"tot_{charge}fc_us"] for charge in CHARGES], "o", color=colour, ms=3,
                  label=f"{corner}, extracted")
        right.plot([1, 2, 4, 8], [found[f"edge_{charge}fc_ns"] for charge in (1, 2, 4, 8)], "o", color=colour,
                   ms=3, label=f"{corner}, extracted")
    left.axhline(2.0, color="k", lw=0.8, ls="--")
    left.set_xlabel("charge (fC)")
    left.set_ylabel("time over threshold (us)")
    right.set_xlabel("charge (fC)")
    right.set_ylabel("HIT edge after the hit (ns)")
    left.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def dispersion(pyplot, folder, output):
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        rows = read_csv(folder / corner / "spread.csv", ["threshold_before_fc", "threshold_after_fc"])
        axes[0].hist([float(row["threshold_before_fc"]) for row in rows], bins=40, histtype="step", label=corner)
        axes[1].hist([float(row["threshold_after_fc"]) for row in rows], bins=40, histtype="step", label=corner)
    axes[0].set_title("before trim (code 16)", fontsize=10)
    axes[1].set_title("after trim", fontsize=10)
    for axis in axes:
        axis.set_xlabel("threshold (fC)")
        axis.set_ylabel("model pixels")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tot", type=Path, default=Path("build/signoff/plots/spec/tot"))
    parser.add_argument("--timewalk", type=Path, default=Path("build/timewalk.csv"))
    parser.add_argument("--dispersion", type=Path, default=Path("build/signoff/dispersion/spec/spread"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        sys.exit("datasheet_plots: matplotlib is not installed (python3 -m pip install matplotlib)")
    try:
        pulses(pyplot, arguments.tot, arguments.out / "pulses.png")
        tot_and_walk(pyplot, arguments.tot, arguments.timewalk, arguments.out / "tot_walk.png")
        dispersion(pyplot, arguments.dispersion, arguments.out / "dispersion.png")
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
