"""Noise bench report: how the .noise operating point converged, the input device's current there and in the
transient, and the five largest noise contributors at the discriminator input."""

import os
import re
import sys
from pathlib import Path

# the operating point must agree with the settled transient to this share
CURRENT_TOLERANCE = 0.005
RESET = "Reset re-loads circuit"
STEPPING = re.compile(r"gmin stepping|source stepping|Transient op started")


class ReportError(Exception):
    pass


def fail(message):
    raise ReportError(message)


def stepping(log):
    """ngspice's notes on stepping for the operating point and .noise run that follow the settled transient.

    The bench writes noise_tran.raw, resets, runs op and .noise, and resets again for the hit, so that part of
    the log lies between the first two resets after the transient's rawfile.
    """
    _, found, after = log.partition('"noise_tran.raw"')
    parts = after.split(RESET)
    if not found or len(parts) < 3 or '"noise_op.raw"' not in parts[1]:
        fail("the log does not hold the transient, the operating point and .noise in that order")
    return sorted(set(STEPPING.findall(parts[1])))


def read_raw(path):
    """Names and the last point of an ASCII rawfile."""
    if not path.exists():
        fail(f"{path} is missing")
    text = path.read_text()
    count = re.search(r"^No\. Variables:\s*(\d+)", text, re.M)
    head, _, values = text.partition("\nValues:\n")
    if not count or not values:
        fail(f"{path} is not an ASCII rawfile")
    count = int(count[1])
    names = [re.sub(r"^i\((.*)\)$", r"\1", line.split()[1].lower()) for line in head.split("Variables:\n", 2)[-1].splitlines()[:count]]
    numbers = values.split()
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        fail(f"{path} holds {len(numbers)} numbers for {count} variables")
    return dict(zip(names, (float(number) for number in numbers[-count:])))


def input_devices(folder):
    """Instances of the core whose gate is IN and that are thin-oxide NMOS: the CSA input device's fingers."""
    netlist = folder / "cells.spice"
    if not netlist.exists():
        fail(f"{netlist} is missing")
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 5 and words[2].lower() == "in" \
                and words[5].lower() == "sky130_fd_pr__nfet_01v8":
            found.append(words[0].lower())
    if not found:
        fail(f"no NMOS with its gate on IN in the core of {netlist}")
    return found


def current(values, devices, where):
    total = 0.0
    for device in devices:
        name = f"@m.xdut.xcore.{device}.msky130_fd_pr__nfet_01v8[id]"
        if name not in values:
            fail(f"{name} is not in the {where} results")
        total += values[name]
    return total


def report(folder):
    log = folder / "run.log"
    if not log.exists():
        fail(f"{log} is missing")
    found = stepping(log.read_text(errors="replace"))
    if found:
        fail(f"the .noise operating point did not converge directly ({', '.join(found)})")
    print("noise operating point: converged directly")

    # input device
    devices = input_devices(folder)
    at_op = current(read_raw(folder / "noise_op.raw"), devices, "operating point")
    in_tran = current(read_raw(folder / "noise_tran.raw"), devices, "transient")
    print(f"input device: {' '.join(devices)}")
    print(f"input_ua_op = {at_op * 1e6:.4f}")
    print(f"input_ua_tran = {in_tran * 1e6:.4f}")
    if abs(at_op - in_tran) > CURRENT_TOLERANCE * abs(in_tran):
        fail(f"the input device carries {at_op * 1e6:.4f} uA at the operating point but {in_tran * 1e6:.4f} uA in the transient")

    # contributors: onoise_total.DEVICE = value, with each device's parts (thermal, 1/f, resistances) as DEVICE.PART
    table = folder / "noise_devices.txt"
    if not table.exists():
        fail(f"{table} is missing")
    total, contributions, flicker = None, {}, {}
    for line in table.read_text().splitlines():
        match = re.fullmatch(r"\s*onoise_total(?:\.(\S+))?\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name is None:
            total = value
        elif name.startswith("m.") and "." not in name.split(".msky130_fd_pr__")[-1]:
            contributions[name.split(".msky130_fd_pr__")[0][2:]] = value
        elif name.endswith(".1overf"):
            flicker[name.split(".msky130_fd_pr__")[0][2:]] = value
    if total is None or not contributions:
        fail(f"no per-device summary in {table}")

    for rank, (device, value) in enumerate(sorted(contributions.items(), key=lambda item: -item[1])[:5], 1):
        print(f"contributor {rank}: {device} {value * 1e3:.3f} mV rms ({(value / total) ** 2 * 100:.1f}% of the power, "
              f"1/f {flicker.get(device, 0) * 1e3:.3f} mV)")
        print(f"contributor{rank}_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except ReportError as error:
        sys.exit(f"noise_report: {error}")
