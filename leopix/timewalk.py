"""Discriminator edge and time over threshold against charge, on the model with its parameters from this corner."""

import argparse
import csv
import os
import sys
import time
from pathlib import Path

from leopix.model import CARD, ModelError, model_deck, osdi, parameters, simulate, write_card
from leopix.spice import SpiceError, figures, need, real_columns
from leopix.trim import edge_times

CHARGES_FC = (1, 1.5, 2, 3, 4, 5, 6, 7, 8, 9, 10)
WALK_FROM_FC, WALK_TO_FC = 1.5, 8
CALIBRATION_CHARGE_FC = 0.6
VTH_WINDOW = (0.80, 1.10)
BISECTIONS = 20
HIT_TIME = 100e-9
STOP = 3e-6
TABLE = "timewalk.csv"
COLUMNS = ("corner", "charge_fc", "edge_ns", "tot_us")


def calibration_control(half_supply):
    """Bisect VTH until a 0.6 fC hit at code 16 just fires, as the benches do, but to a fraction of a microvolt."""
    low, high = VTH_WINDOW
    return ["save v(HIT)", f"alterparam q = {CALIBRATION_CHARGE_FC:g}f", f"alterparam thit = {HIT_TIME:g}", "reset",
            "setplot const", f"let low = {low:g}", f"let high = {high:g}",
            f"repeat {BISECTIONS}",
            "  let mid = (low + high) / 2",
            "  alter vth dc = mid",
            "  tran 0.5n 400n",
            f"  if vecmax(v(HIT)) gt {half_supply:g}",
            "    let const.low = mid",
            "  else",
            "    let const.high = mid",
            "  end",
            "end",
            f"if low eq {low:g} or high eq {high:g}",
            '  echo "Error: VTH calibration ran into the end of its window"',
            "  quit",
            "end",
            "let vth_v = (low + high) / 2",
            "print vth_v"]


def sweep_control(vth):
    control = [f"alterparam vth = {vth:.9f}"]
    for charge in CHARGES_FC:
        control += [f"alterparam q = {charge:g}f", f"alterparam thit = {HIT_TIME:g}", "reset", "save v(HIT)",
                    f"tran 0.1n {STOP:g}", f"wrdata {output_name(charge)} v(HIT)"]
    return control


def charge_name(charge):
    return f"{charge:g}fc".replace(".", "p")


def output_name(charge):
    return f"timewalk_{charge_name(charge)}.dat"


def pulse(times, values, supply, start=HIT_TIME):
    """Rise and fall of the one HIT pulse after start, at half the supply."""
    edges = [(at, sense) for at, sense in edge_times(times, values, supply / 2) if at >= start]
    rises = [at for at, sense in edges if sense > 0]
    falls = [at for at, sense in edges if sense < 0]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ModelError(f"HIT rose {len(rises)} and fell {len(falls)} times after the hit, expected one pulse")
    if values[0] > supply / 2:
        raise ModelError("HIT was high before the hit")
    return rises[0], falls[0]


def walk(rows, early=WALK_FROM_FC, late=WALK_TO_FC):
    """Edge at the small charge less the edge at the large one, in ns."""
    edges = {charge: edge for charge, edge, _ in rows}
    missing = [charge for charge in (early, late) if charge not in edges]
    if missing:
        raise ModelError(f"no edge at {missing[0]:g} fC")
    return edges[early] - edges[late]


def write_rows(path, rows):
    """A table of (corner, charge fC, edge ns, ToT us) rows."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for corner, charge, edge, tot in rows:
            writer.writerow([corner, f"{charge:g}", f"{edge:.4f}", f"{tot:.5f}"])


def write_table(path, corner, rows):
    write_rows(path, [(corner, charge, edge, tot) for charge, edge, tot in rows])


def read_table(path):
    """Rows of a timewalk table as (corner, charge, edge ns, ToT us)."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise ModelError(f"{path}: the header is {header}, expected {list(COLUMNS)}")
        rows = []
        for line in reader:
            if len(line) != len(COLUMNS):
                raise ModelError(f"{path}: a row of {len(line)} fields")
            try:
                rows.append((line[0], float(line[1]), float(line[2]), float(line[3])))
            except ValueError:
                raise ModelError(f"{path}: a row that is not numbers, {line}")
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


def collect(folder, output):
    """One table of every corner's run below folder, for the datasheet."""
    paths = sorted(Path(folder).glob(f"**/{TABLE}"))
    if not paths:
        raise ModelError(f"no {TABLE} below {folder}")
    write_rows(output, [row for path in paths for row in read_table(path)])
    return len(paths)


def sweep_charges(folder, corner, supply):
    """Parameters and card at this corner, VTH calibrated on the model, then one hit of each charge."""
    osdi()
    found = parameters(folder)
    card = Path(folder, CARD)
    write_card(card, found)
    params = [".param vth=0.95"]
    log = simulate(folder, "timewalk_calibration",
                   model_deck("VTH for 0.6 fC at code 16", card, params, calibration_control(supply / 2)))
    vth, = need(figures(log), "vth_v")
    simulate(folder, "timewalk_sweep", model_deck("edge against charge", card, params, sweep_control(vth)),
             [output_name(charge) for charge in CHARGES_FC])
    rows = []
    for charge in CHARGES_FC:
        times, (hit,) = real_columns(Path(folder, output_name(charge)), 1)
        rise, fall = pulse(times, hit, supply)
        rows.append((charge, (rise - HIT_TIME) * 1e9, (fall - rise) * 1e6))
    write_table(Path(folder, TABLE), corner, rows)
    return vth, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help="gather the tables of the runs below FOLDER")
    parser.add_argument("-o", "--output", default="build/timewalk.csv")
    arguments = parser.parse_args()
    if arguments.collect:
        try:
            count = collect(arguments.collect, arguments.output)
        except ModelError as error:
            sys.exit(f"timewalk: {error}")
        print(f"timewalk: {count} corners in {arguments.output}")
        return

    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("timewalk: SIGNOFF_DIR is not set")
    corner = os.environ.get("SIGNOFF_CORNER") or sys.exit("timewalk: SIGNOFF_CORNER is not set")
    try:
        supply = float(os.environ.get("SIGNOFF_VDDD", ""))
    except ValueError:
        sys.exit("timewalk: SIGNOFF_VDDD is not a number")
    start = time.monotonic()
    try:
        vth, rows = sweep_charges(folder, corner, supply)
        spread = walk(rows)
    except SpiceError as error:
        sys.exit(f"timewalk: {error}")
    print("charge (fC)  edge (ns)  ToT (us)")
    for charge, edge, tot in rows:
        print(f"{charge:10.1f}  {edge:9.2f}  {tot:8.3f}")
    for charge, edge, tot in rows:
        print(f"edge_{charge_name(charge)}_ns = {edge:.3f}")
        print(f"tot_{charge_name(charge)}_us = {tot:.4f}")
    print(f"vth_cal_v = {vth:.6f}")
    print(f"walk_ns = {spread:.3f}")
    print(f"seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
