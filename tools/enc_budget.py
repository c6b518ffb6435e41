"""ENC of each device from a noise bench run: its integrated noise at the discriminator input over the charge gain."""

import argparse
import math
import re
import sys
from pathlib import Path

ELECTRON = 1.602177e-19
DEVICE = re.compile(r"onoise_total\.m\.xdut\.(\S+?)\.m(sky130_fd_pr__\w+)")
TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$", re.M)


class BudgetError(Exception):
    pass


def device_name(path):
    """xcore.xxkrum_m4 as core krum M4, xbias.xm2 as bias M2."""
    parts = path.split(".")
    block = parts[0][1:]
    inner = parts[-1]
    if inner.startswith("xx"):
        cell, _, device = inner[2:].partition("_")
        return f"{block} {cell} {device.upper()}"
    return f"{block} {inner[1:].upper()}"


def contributions(text):
    """Integrated output noise of each device in V rms, and the total."""
    total = TOTAL.search(text)
    if not total:
        raise BudgetError("no onoise_total in the device table")
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        match = DEVICE.fullmatch(name.strip())
        if match:
            found[device_name(match[1])] = float(value)
    if not found:
        raise BudgetError("no device in the device table")
    return float(total[1]), found


def charge_gain(log):
    """Charge gain in V/C as the noise bench printed it."""
    match = re.findall(r"^\s*charge_gain_mv_fc\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        raise BudgetError("the run printed no charge_gain_mv_fc")
    return float(match[-1]) * 1e12


def budget(total, found, gain, count):
    """The largest devices as (name, e rms, share of the noise power), then the rest together, then the total."""
    if gain <= 0:
        raise BudgetError(f"a charge gain of {gain:g} V/C")
    ranked = sorted(found.items(), key=lambda item: -item[1])
    rows = [(name, value / gain / ELECTRON, (value / total) ** 2) for name, value in ranked[:count]]
    rest = math.sqrt(max(total ** 2 - sum(value ** 2 for _, value in ranked[:count]), 0.0))
    rows.append(("all others", rest / gain / ELECTRON, (rest / total) ** 2))
    rows.append(("total", total / gain / ELECTRON, 1.0))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the noise bench's run folder (noise_devices.txt and run.log)")
    parser.add_argument("--devices", type=int, default=8)
    arguments = parser.parse_args()
    try:
        for name in ("noise_devices.txt", "run.log"):
            if not (arguments.run / name).is_file():
                raise BudgetError(f"{arguments.run / name} is missing")
        total, found = contributions((arguments.run / "noise_devices.txt").read_text())
        gain = charge_gain((arguments.run / "run.log").read_text())
    except BudgetError as error:
        sys.exit(f"enc_budget: {error}")
    print(f"{'device':<22} {'e rms':>7} {'power':>7}")
    for name, electrons, share in budget(total, found, gain, arguments.devices):
        print(f"{name:<22} {electrons:7.1f} {share * 100:6.1f}%")


if __name__ == "__main__":
    main()
