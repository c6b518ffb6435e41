"""Column bias report: each pixel's input-device and Krummenacher tail currents against pixel 1's."""

import os
import re
import sys
from pathlib import Path

from noise_report import ReportError, fail, read_raw

PIXELS = 16
FAILED_OPERATING_POINT = re.compile(r"simulation\(s\) aborted|no convergence|singular matrix|Timestep too small",
                                    re.I)


def core_devices(netlist):
    """The core's input-device fingers (NMOS, gate on IN) and Krummenacher tail (PMOS, gate on VBK, on KT)."""
    lines = netlist.replace("\n+", " ").splitlines()
    inside, inputs, tails = False, [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 5:
            name, drain, gate, source, model = (words[0].lower(), words[1].lower(), words[2].lower(),
                                                words[3].lower(), words[5].lower())
            if gate == "in" and model == "sky130_fd_pr__nfet_01v8":
                inputs.append(name)
            elif gate == "vbk" and model == "sky130_fd_pr__pfet_01v8" and "xkrum_kt" in (drain, source):
                tails.append(name)
    if not inputs:
        fail("no NMOS with its gate on IN in the core")
    if not tails:
        fail("no PMOS with its gate on VBK and a terminal on the Krummenacher tail node in the core")
    return inputs, tails


def currents(values, devices, model, pixel):
    total = 0.0
    for device in devices:
        name = f"@m.xcolumn.xpixel{pixel}.xcore.{device}.m{model}[id]"
        if name not in values:
            fail(f"{name} is not in the operating point")
        total += abs(values[name])
    return total


def deviations(column):
    """Each pixel's share against pixel 1's, in percent, and the worst of them by magnitude."""
    first = column[0]
    if first <= 0:
        fail("pixel 1 carries no current")
    shares = [(value - first) / first * 100 for value in column]
    return shares, max(shares, key=abs)


def report(folder):
    log = folder / "run.log"
    if not log.exists():
        fail(f"{log} is missing")
    failed = FAILED_OPERATING_POINT.findall(log.read_text(errors="replace"))
    if failed:
        fail(f"the operating point did not converge ({failed[0]})")
    netlist = folder / "cells.spice"
    if not netlist.exists():
        fail(f"{netlist} is missing")
    inputs, tails = core_devices(netlist.read_text())
    values = read_raw(folder / "column_op.raw")

    input_ua = [currents(values, inputs, "sky130_fd_pr__nfet_01v8", k) * 1e6 for k in range(1, PIXELS + 1)]
    tail_na = [currents(values, tails, "sky130_fd_pr__pfet_01v8", k) * 1e9 for k in range(1, PIXELS + 1)]
    input_shares, input_worst = deviations(input_ua)
    tail_shares, tail_worst = deviations(tail_na)

    print("pixel  input (uA)  against pixel 1  tail (nA)  against pixel 1")
    for k in range(PIXELS):
        print(f"{k + 1:5d}  {input_ua[k]:10.4f}  {input_shares[k]:+14.4f}%  {tail_na[k]:9.3f}  {tail_shares[k]:+14.4f}%")
    for k in range(PIXELS):
        print(f"input_ua_{k + 1} = {input_ua[k]:.5f}")
        print(f"tail_na_{k + 1} = {tail_na[k]:.4f}")
    print(f"input_deviation_pct = {abs(input_worst):.4f}")
    print(f"tail_deviation_pct = {abs(tail_worst):.4f}")
    print(f"worst_deviation_pct = {max(abs(input_worst), abs(tail_worst)):.4f}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except ReportError as error:
        sys.exit(f"column_bias_report: {error}")
