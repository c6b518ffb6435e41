"""Trim search on transistors: the SAR against a DC threshold sweep of all 32 codes."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
# Cinj of the inject cell (1.45 um MIM square) at the kit's nominal density
CINJ_NOMINAL = 5.12e-15
VCALL = 0.6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


# reading ngspice output

def figures(text):
    """Every 'name = number' line, the last value of each name."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise TrimError(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]


def read_columns(path, count):
    """wrdata output: rows of (x, y) pairs, one pair per vector; returns count columns of y and the x column."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise TrimError(f"{path}: a row of {len(words)} numbers, expected {2 * count}")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise TrimError(f"{path}: {len(rows)} rows, too few for a sweep")
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


# sweep analysis

def crossing(xs, ys, level):
    """x where y first crosses level, linearly interpolated; TrimError if it never does."""
    for k in range(1, len(xs)):
        low, high = ys[k - 1] - level, ys[k] - level
        if low == 0:
            return xs[k - 1]
        if low * high < 0:
            return xs[k - 1] + (xs[k] - xs[k - 1]) * low / (low - high)
    raise TrimError(f"no crossing of {level:g} between {xs[0]:g} and {xs[-1]:g}")


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if (xs[k - 1] - x) * (xs[k] - x) <= 0:
            span = xs[k] - xs[k - 1]
            return ys[k - 1] + (ys[k] - ys[k - 1]) * ((x - xs[k - 1]) / span if span else 0)
    raise TrimError(f"{x:g} lies outside the sweep from {xs[0]:g} to {xs[-1]:g}")


def thresholds(flips, follower_at_vth):
    """Extra VSF at the calibrated VTH that fires each code: VTHF(VTH_cal) less VTHF at the code's flip."""
    return [follower_at_vth - flip for flip in flips]


def best_code(levels, amplitude):
    """The code whose DC threshold lies nearest the test pulse; the lower code on a tie."""
    return min(CODES, key=lambda code: (abs(levels[code] - amplitude), code))


def lsb(levels):
    """Mean threshold step per code; a higher code lowers the threshold, so it is positive."""
    return (levels[0] - levels[-1]) / (len(levels) - 1)


def code_of(bits):
    """Five logic levels, bit 4 first, in volts against their supply."""
    levels, supply = bits
    if len(levels) != 5:
        raise TrimError(f"{len(levels)} code bits, expected 5")
    code = 0
    for level in levels:
        if supply * 0.2 < level < supply * 0.8:
            raise TrimError(f"a code bit sits at {level:.3f} V, neither 0 nor 1")
        code = code * 2 + (level > supply / 2)
    return code


# decks

def levels_text():
    """core and pixel as written, without their includes, which the sign-off netlist replaces."""
    parts = []
    for name in ("core", "pixel"):
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        parts.append("\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")))
    return "\n".join(parts)


def deck(title, params, control):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [f"leopix trim: {title}", f'.include "{header}"', f'.include "{netlist}"', levels_text(),
             f'.include "{ROOT / "benches" / "drive.spice"}"', *params, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, minutes):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise TrimError(f"{name}: ngspice ran past {minutes} minutes")
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"^\s*(Error|error:)|simulation\(s\) aborted|Timestep too small", line)]
    if done.returncode or errors:
        raise TrimError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {done.returncode}'}); see {path.with_suffix('.log')}")
    return log


def calibration_control():
    """The bisection of benches/calibrate.spice, then the 0.6 fC pulse's height and DC flips at codes 15 to 17."""
    control = (ROOT / "benches" / "calibrate.spice").read_text()
    body = re.search(r"(?s)^\.control\n(.*?)^\.endc", control, re.M)[1].split("\n")
    body += ["save v(HIT) v(xdut.xcore.VSF)", "tran 1n 300n",
             "meas tran baseline find v(xdut.xcore.VSF) at=95n",
             "meas tran peak max v(xdut.xcore.VSF) from=100n to=300n",
             "let vth_v = vth_cal", "print vth_v baseline peak"]
    return body + sweeps([15, 16, 17], "nominal")


def sweeps(codes, tag, span=0.15, step=2e-3):
    control = ["alterparam cfgload = 1", "alterparam q = 0"]
    for code in codes:
        control += [f"alterparam c{bit} = {code >> bit & 1}" for bit in range(5)]
        control += ["reset", "save v(xdut.xdisc.X) v(xdut.xcore.xdin.VTHF) v(VDDA)",
                    "let span_low = vth_cal - %g" % span, "let span_high = vth_cal + %g" % span,
                    f"dc vth $&span_low $&span_high {step:g}",
                    f"wrdata {tag}_{code}.dat v(xdut.xdisc.X) v(xdut.xcore.xdin.VTHF) v(VDDA)"]
    return control


def flip(folder, tag, code, vth_cal):
    """VTH where the second stage output crosses mid-supply, and VTHF there and at VTH_cal."""
    xs, (second, follower, supply) = read_columns(Path(folder) / f"{tag}_{code}.dat", 3)
    mid = [value - rail / 2 for value, rail in zip(second, supply)]
    at = crossing(xs, mid, 0.0)
    return interpolate(xs, follower, at), interpolate(xs, follower, vth_cal)


def nominal(folder):
    """Calibrate VTH on the pixel without mismatch, as a tester sets one global threshold."""
    log = run(folder, "nominal", deck("calibration without mismatch", [".param mc_mm_switch=0", ".param vth=0.95"],
                                      calibration_control()), 30)
    vth_cal, baseline, peak = need(figures(log), "vth_v", "baseline", "peak")
    flips = {code: flip(folder, "nominal", code, vth_cal) for code in (15, 16, 17)}
    levels = thresholds([flips[code][0] for code in (15, 16, 17)], flips[16][1])
    step = lsb(levels)
    return vth_cal, (peak - baseline - levels[1]) / step


def seeded(folder, vth_cal, test_charge):
    """The SAR on the seed's netlist, then all 32 codes swept at DC in the same run, so with the same draw."""
    swing = test_charge / CINJ_NOMINAL
    control = ["save v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(TRIM_DONE) v(xdut.INJ) v(xdut.xcore.VSF) v(VDDD)",
               "tran 2n 17u",
               "meas tran done find v(TRIM_DONE) at=17u",
               "meas tran supply find v(VDDD) at=17u",
               *[f"meas tran bit{bit} find v(CODE{bit}) at=17u" for bit in range(4, -1, -1)],
               "meas tran injected when v(xdut.INJ)=0.9 rise=1",
               "let before = injected - 10n",
               "let after = injected + 900n",
               "meas tran baseline find v(xdut.xcore.VSF) at=before",
               "meas tran peak max v(xdut.xcore.VSF) from=injected to=after",
               "let amplitude = peak - baseline",
               "print done supply bit4 bit3 bit2 bit1 bit0 amplitude",
               "setplot const", "let vth_cal = %.6f" % vth_cal]
    params = [".param vth=%.6f" % vth_cal, ".param tstart=200n votes=0", ".param vcall=%g vcalh=%g" % (VCALL, VCALL + swing)]
    log = run(folder, "seeded", deck("SAR and DC sweep on one mismatch draw", params, control + sweeps(CODES, "seed")), 60)
    found = figures(log)
    done, supply, amplitude = need(found, "done", "supply", "amplitude")
    if done < supply / 2:
        raise TrimError("TRIM_DONE never rose: the search did not finish in 17 us")
    sar = code_of(([found[f"bit{bit}"] for bit in range(4, -1, -1) if f"bit{bit}" in found], supply))
    flips = [flip(folder, "seed", code, vth_cal) for code in CODES]
    levels = thresholds([position for position, _ in flips], flips[0][1])
    best = best_code(levels, amplitude)
    return sar, best, amplitude, lsb(levels)


def charge(text):
    """A test charge such as 0.6fC, 0.6f or 6e-16, in coulombs."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*(f|fC)?\s*", text or "")
    if not match:
        raise TrimError(f"can't read the test charge {text!r}; write it as 0.6fC")
    value = float(match[1]) * (1e-15 if match[2] else 1)
    if not 0 < value < 5e-15:
        raise TrimError(f"a test charge of {text} is outside the injection's range")
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("trim: SIGNOFF_DIR is not set")
    start = time.monotonic()
    try:
        test_charge = charge(os.environ.get("TRIM_CHARGE", "0.6fC"))
        vth_cal, pulse_minus_dc = nominal(folder)
        sar, best, amplitude, step = seeded(folder, vth_cal, test_charge)
    except TrimError as error:
        sys.exit(f"trim: {error}")
    print(f"vth_cal_v = {vth_cal:.6f}")
    print(f"test_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"lsb_mv = {step * 1e3:.4f}")
    print(f"sar_code = {sar}")
    print(f"best_code = {best}")
    print(f"code_error_lsb = {abs(sar - best)}")
    print(f"pulse_minus_dc_lsb = {pulse_minus_dc:.4f}")
    print(f"seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
