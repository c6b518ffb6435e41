"""The five largest noise contributors at the discriminator input, from the noise bench's per-device summary."""

import os
import re
import sys
from pathlib import Path

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
table = folder / "noise_devices.txt"
if not table.exists():
    sys.exit(f"noise_report: {table} is missing")

# onoise_total.DEVICE = value, with the device's parts (thermal, 1/f, resistances) as DEVICE.PART
total, devices, flicker = None, {}, {}
for line in table.read_text().splitlines():
    match = re.fullmatch(r"\s*onoise_total(?:\.(\S+))?\s*=\s*(\S+)\s*", line)
    if not match:
        continue
    name, value = match[1], float(match[2])
    if name is None:
        total = value
    elif name.startswith("m.") and "." not in name.split(".msky130_fd_pr__")[-1]:
        devices[name.split(".msky130_fd_pr__")[0][2:]] = value
    elif name.endswith(".1overf"):
        flicker[name.split(".msky130_fd_pr__")[0][2:]] = value
if total is None or not devices:
    sys.exit(f"noise_report: no per-device summary in {table}")

for rank, (device, value) in enumerate(sorted(devices.items(), key=lambda item: -item[1])[:5], 1):
    print(f"contributor {rank}: {device} {value * 1e3:.3f} mV rms ({(value / total) ** 2 * 100:.1f}% of the power, "
          f"1/f {flicker.get(device, 0) * 1e3:.3f} mV)")
    print(f"contributor{rank}_mv = {value * 1e3:.4f}")
