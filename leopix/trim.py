"""Trim search on transistors: the SAR against a DC threshold sweep of all 32 codes."""

import os
import re
import sys
import time
from pathlib import Path

from leopix.spice import NUMBER, SpiceError, figures, need, real_columns, run

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
# Cinj of the inject cell (1.45 um MIM square) at the kit's nominal density
CINJ_NOMINAL = 5.12e-15
VCALL = 0.6
CLOCK_PERIOD = 25e-9
SEARCH_START = 200e-9
CODE_BITS = 5
CLOCKS = ["xdut.xlogic.gate_GATED_CLK", "xdut.xlogic.step_clock"]


class TrimError(SpiceError):
    pass


# reading sweeps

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


# search timing and clock edges

def trial_phases(text):
    """WAIT_CYCLES, INJECT_CYCLES and RECOVER_CYCLES of a trial in clock cycles, from the RTL's steps."""
    values = {}
    for name in ("STEP_CYCLES", "WAIT_STEPS", "INJECT_STEPS", "RECOVER_STEPS"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise TrimError(f"the trim logic sets {name} {len(found)} times, expected once")
        values[name] = int(found[0])
    return {f"{phase}_CYCLES": values[f"{phase}_STEPS"] * values["STEP_CYCLES"]
            for phase in ("WAIT", "INJECT", "RECOVER")}


def trial_cycles(text):
    """Clock cycles of one trial, the sum of WAIT_CYCLES, INJECT_CYCLES and RECOVER_CYCLES in the RTL."""
    return sum(trial_phases(text).values())


def search_time(text, period=CLOCK_PERIOD):
    """Length of the SAR transient for one injection per bit.

    The start synchroniser takes three cycles and TRIM_DONE rises at the end of the last trial. We stop two
    cycles later. A late search is caught by the injection timing check.
    """
    return SEARCH_START + (3 + CODE_BITS * trial_cycles(text) + 2) * period


def edge_times(times, values, level):
    """Times where values cross level, each with +1 for a rise and -1 for a fall, linearly interpolated."""
    edges = []
    for k in range(1, len(times)):
        low, high = values[k - 1] - level, values[k] - level
        if (low < 0) != (high < 0):
            edges.append((times[k - 1] + (times[k] - times[k - 1]) * low / (low - high), 1 if high >= 0 else -1))
    return edges


def inject_pulses(times, values, supply):
    """Rise and fall times of the INJ pulses; TrimError unless there is one whole pulse for each bit."""
    edges = edge_times(times, values, supply / 2)
    rises = [at for at, sense in edges if sense > 0]
    falls = [at for at, sense in edges if sense < 0]
    if len(rises) != CODE_BITS or len(falls) != CODE_BITS or any(fall < rise for rise, fall in zip(rises, falls)):
        raise TrimError(f"INJ rose {len(rises)} and fell {len(falls)} times, expected one pulse for each of {CODE_BITS} bits")
    return rises, falls


def injection_error(times, values, supply, phases, period=CLOCK_PERIOD):
    """Worst deviation of the INJ pulses from the RTL's trial timing: one pulse per bit, each INJECT_CYCLES
    wide and one trial after the one before. A phase counter that skips a count moves a pulse by whole cycles."""
    rises, falls = inject_pulses(times, values, supply)
    width = phases["INJECT_CYCLES"] * period
    trial = sum(phases.values()) * period
    errors = [abs(fall - rise - width) for rise, fall in zip(rises, falls)]
    errors += [abs(later - earlier - trial) for earlier, later in zip(rises, rises[1:])]
    return max(errors)


def decision_times(inject_rises, phases, period=CLOCK_PERIOD):
    """The clock edges that store a decided bit: the end of each trial, INJECT and RECOVER cycles after its INJ."""
    return [rise + (phases["INJECT_CYCLES"] + phases["RECOVER_CYCLES"]) * period for rise in inject_rises]


def stray_code_edges(times, bits, supply, decisions, window=2e-9):
    """Crossings of mid-supply by any code bit that lie more than window from every decision edge.

    Between decisions the code register holds, so an edge there is a flop that flipped by itself.
    """
    stray = []
    for values in bits:
        if len(values) != len(times):
            raise TrimError(f"a code bit of {len(values)} values against {len(times)} times")
        for at, _ in edge_times(times, values, supply / 2):
            if all(abs(at - decision) > window for decision in decisions):
                stray.append(at)
    return sorted(stray)


def worst_slew(times, values, supply):
    """The slower of the worst 20 to 80% rise and fall times in the waveform."""
    if len(times) != len(values) or len(times) < 3:
        raise TrimError(f"a clock waveform of {len(times)} times and {len(values)} values")
    lower = edge_times(times, values, 0.2 * supply)
    upper = edge_times(times, values, 0.8 * supply)
    slews = {1: [], -1: []}

    # a rise runs from the last 20% rise before its 80% rise, a fall from the last 80% fall before its 20% fall
    for direction, starts, ends in ((1, lower, upper), (-1, upper, lower)):
        for end, sense in ends:
            if sense != direction:
                continue
            before = [at for at, kind in starts if kind == direction and at <= end]
            if before:
                slews[direction].append(end - before[-1])
    if not slews[1] or not slews[-1]:
        raise TrimError("the clock waveform has no complete rise and fall")
    return max(max(slews[1]), max(slews[-1]))


# decks

def levels_text(logic=True):
    """The pixel as written, without its includes, which the sign-off netlist replaces (core is a cell there).

    Without logic the pixel is spice/pixel_analog.spice, whose CODE pins come from the bench and whose INJ is held
    low. It has the pixel's instances in the same order less trim_sar, the last one, so the analog blocks draw the
    same mismatch as in the whole pixel; seeded() checks that on the operating point.
    """
    name = "pixel" if logic else "pixel_analog"
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def master_inside(pixel, drive):
    """The pixel with the drive's bias master moved in ahead of its trim logic, and the drive without it.

    The drive places the master after the pixel, so in the whole pixel it would draw its mismatch after the logic's
    transistors and without the logic right after the analog blocks. Ahead of the logic it draws the same in both,
    and the analog blocks still draw first. IREF_MASTER, the master's input, becomes a global node to reach it.
    """
    master = re.search(r"^xmaster .*(?:\n\+.*)*\n", drive, re.M | re.I)
    logic = re.search(r"^xlogic ", pixel, re.M | re.I)
    if not master or not logic:
        raise TrimError("the drive has no bias master or the pixel no trim logic")
    pixel = pixel[:logic.start()] + master[0] + pixel[logic.start():]
    return ".global IREF_MASTER\n" + pixel, drive[:master.start()] + drive[master.end():]


def deck(title, params, control, logic=True):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    drive = (ROOT / "benches" / "drive.spice").read_text()
    pixel = levels_text(logic)
    if logic:
        pixel, drive = master_inside(pixel, drive)
    lines = [f"leopix trim: {title}", f'.include "{header}"', f'.include "{netlist}"', pixel, drive,
             f'.include "{ROOT / "benches" / "guess.spice"}"',
             *([] if logic else [f'.include "{ROOT / "benches" / "code_pins.spice"}"']), *params,
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_control():
    """The bisection of benches/calibrate.spice, then the height of the 0.6 fC pulse it calibrated on."""
    control = (ROOT / "benches" / "calibrate.spice").read_text()
    body = re.search(r"(?s)^\.control\n(.*?)^\.endc", control, re.M)[1].split("\n")
    return body + ["save v(HIT) v(xdut.xcore.VSF)", "tran 1n 240n",
                   "meas tran baseline find v(xdut.xcore.VSF) at=35n",
                   "meas tran peak max v(xdut.xcore.VSF) from=40n to=240n",
                   "let vth_v = vth_cal", "print vth_v baseline peak"]


def sweeps(windows, tag, step):
    """One DC sweep of VTH for each code over its window, CODE set through the sources."""
    control = ["alterparam q = 0"]
    for code, (low, high) in windows.items():
        control += [f"alterparam c{bit} = {code >> bit & 1}" for bit in range(5)]
        control += ["reset", "save v(xdut.xdisc.X) v(xdut.xcore.xdin_VTHF) v(VDDA)",
                    f"dc vth {low:.6f} {high:.6f} {step:g}",
                    f"wrdata {tag}_{code}.dat v(xdut.xdisc.X) v(xdut.xcore.xdin_VTHF) v(VDDA)"]
    return control


def flip(folder, tag, code, vth_cal=None):
    """VTH where the second stage output crosses mid-supply, VTHF there, and VTHF at VTH_cal when it is given."""
    xs, (second, follower, supply) = real_columns(Path(folder) / f"{tag}_{code}.dat", 3)
    mid = [value - rail / 2 for value, rail in zip(second, supply)]
    at = crossing(xs, mid, 0.0)
    return at, interpolate(xs, follower, at), None if vth_cal is None else interpolate(xs, follower, vth_cal)


def dc_flips(folder, tag, params, codes, vth_cal):
    """Flips of the analog pixel at DC: coarse sweeps at three codes, then a fine one around each code's guess."""
    coarse = {code: (vth_cal - 0.2, vth_cal + 0.1) for code in sorted({16, codes[0], codes[-1]})}
    run(folder, f"{tag}_coarse", deck(f"coarse DC sweeps, {tag}", params, sweeps(coarse, f"{tag}_coarse", 4e-3), logic=False), 30)
    rough = {code: flip(folder, f"{tag}_coarse", code, vth_cal) for code in coarse}
    ends = sorted(rough)
    slope = (rough[ends[-1]][0] - rough[ends[0]][0]) / (ends[-1] - ends[0])
    centre = rough[16][0]
    fine = {code: (centre + slope * (code - 16) - 8e-3, centre + slope * (code - 16) + 8e-3) for code in codes}
    run(folder, f"{tag}_fine", deck(f"fine DC sweeps, {tag}", params, sweeps(fine, f"{tag}_fine", 1e-3), logic=False), 60)
    followers = [flip(folder, f"{tag}_fine", code)[1] for code in codes]
    return thresholds(followers, rough[16][2])


def calibrated(folder):
    """Calibrate VTH on the pixel without mismatch, as a tester sets one global threshold.

    Returns VTH, the height of the 0.6 fC pulse at the pair and the DC thresholds of codes 15, 16 and 17 there.
    """
    params = [".param mc_mm_switch=0", ".param vth=0.95"]
    log = run(folder, "nominal", deck("calibration without mismatch", params, calibration_control(), logic=False), 30)
    vth_cal, baseline, peak = need(figures(log), "vth_v", "baseline", "peak")
    return vth_cal, peak - baseline, dc_flips(folder, "nominal", params, [15, 16, 17], vth_cal)


def nominal(folder):
    vth_cal, amplitude, levels = calibrated(folder)
    return vth_cal, (amplitude - levels[1]) / lsb(levels)


PROBES = ["xdut.xcore.VSF", "xdut.OUTA", "xdut.OUTB"]


def seeded(folder, vth_cal, test_charge):
    """The SAR on the seed's whole pixel, then all 32 codes swept at DC on its analog blocks with the same draw."""
    swing = test_charge / CINJ_NOMINAL
    rtl = (ROOT / "rtl" / "trim_sar.sv").read_text()
    stop = search_time(rtl)
    control = ["save v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(TRIM_DONE) v(xdut.INJ) v(VDDD) "
               + " ".join(f"v({node})" for node in CLOCKS + PROBES),
               f"tran 5n {stop:.4g}",
               "rusage all",
               *[f"wrdata clock{k}.dat v({node})" for k, node in enumerate(CLOCKS)],
               "wrdata inject.dat v(xdut.INJ)",
               "wrdata code.dat v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)",
               f"meas tran done find v(TRIM_DONE) at={stop:.4g}",
               f"meas tran supply find v(VDDD) at={stop:.4g}",
               *[f"meas tran bit{bit} find v(CODE{bit}) at={stop:.4g}" for bit in range(4, -1, -1)],
               *[f"meas tran probe{k} find v({probe}) at=150n" for k, probe in enumerate(PROBES)],
               "meas tran injected when v(xdut.INJ)=0.9 rise=1",
               "let before = injected - 10n",
               "let after = injected + 200n",
               "meas tran baseline find v(xdut.xcore.VSF) at=before",
               "meas tran peak max v(xdut.xcore.VSF) from=injected to=after",
               "let amplitude = peak - baseline",
               "print done supply bit4 bit3 bit2 bit1 bit0 amplitude " + " ".join(f"probe{k}" for k in range(len(PROBES)))]
    # KLU halves this, the longest run. At trtol=2 ngspice crossed a gated-clock edge in so few steps that a flop's
    # master and slave were both open within one: a phase count was skipped at tt_1v80_27c, and at ff_1v98_70c a
    # code flop flipped 12 ns after an edge with its inputs steady. trtol=1 holds them. Both kinds of slip are
    # caught below, by the INJ timing and by the code edges.
    params = [".option klu method=gear trtol=1", ".param vth=%.6f" % vth_cal, ".param tstart=%g votes=0" % SEARCH_START,
              ".param vcall=%g vcalh=%g" % (VCALL, VCALL + swing)]
    log = run(folder, "seeded", deck("SAR on the whole pixel", params, control), 120)
    found = figures(log)
    done, supply, amplitude = need(found, "done", "supply", "amplitude")
    if done < supply / 2:
        raise TrimError(f"TRIM_DONE never rose: the search did not finish in {stop * 1e6:.3g} us")
    slews = []
    for k in range(len(CLOCKS)):
        times, (clock,) = real_columns(Path(folder) / f"clock{k}.dat", 1)
        slews.append(worst_slew(times, clock, supply))
    times, (inject,) = real_columns(Path(folder) / "inject.dat", 1)
    phases = trial_phases(rtl)
    inject_error = injection_error(times, inject, supply, phases)
    if inject_error > 2e-9:
        raise TrimError(f"an INJ pulse is {inject_error * 1e9:.1f} ns off the trial timing: the phase counter skipped")

    # a code flop that flips between decisions moves the search without moving INJ
    decisions = decision_times(inject_pulses(times, inject, supply)[0], phases)
    times, bits = real_columns(Path(folder) / "code.dat", CODE_BITS)
    stray = stray_code_edges(times, bits, supply, decisions)
    if stray:
        raise TrimError(f"a code bit changed at {stray[0] * 1e9:.1f} ns, away from every decision edge: a flop flipped by itself")
    sar = code_of((need(found, *[f"bit{bit}" for bit in range(4, -1, -1)]), supply))

    analog = [".param vth=%.6f" % vth_cal, ".param cfgload=1"]
    check = ["op", *[f"let probe{k} = v({probe})" for k, probe in enumerate(PROBES)],
             "print " + " ".join(f"probe{k}" for k in range(len(PROBES)))]
    same = figures(run(folder, "draw", deck("operating point of the analog blocks", analog, check, logic=False), 10))
    for k, probe in enumerate(PROBES):
        whole, alone = need(found, f"probe{k}")[0], need(same, f"probe{k}")[0]
        if abs(whole - alone) > 1e-4:
            raise TrimError(f"{probe} is {whole:.6f} V in the whole pixel but {alone:.6f} V without the logic: not the same draw")
    levels = dc_flips(folder, "seed", analog, list(CODES), vth_cal)
    return sar, best_code(levels, amplitude), amplitude, lsb(levels), max(slews), inject_error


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
        sar, best, amplitude, step, slew, inject_error = seeded(folder, vth_cal, test_charge)
    except SpiceError as error:
        sys.exit(f"trim: {error}")
    print(f"vth_cal_v = {vth_cal:.6f}")
    print(f"test_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"lsb_mv = {step * 1e3:.4f}")
    print(f"sar_code = {sar}")
    print(f"best_code = {best}")
    print(f"code_error_lsb = {abs(sar - best)}")
    print(f"pulse_minus_dc_lsb = {pulse_minus_dc:.4f}")
    print(f"clock_slew_ns = {slew * 1e9:.4f}")
    print(f"injection_error_ns = {inject_error * 1e9:.3f}")
    print(f"seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
