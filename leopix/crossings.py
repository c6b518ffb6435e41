"""Crossing runs: each block's shortest bench at the corners that the locked ones leave out, and their table."""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from leopix import trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
LIMITS = ROOT / "signoff" / "leopix.limits.toml"
RTL = ROOT / "rtl" / "trim_sar.sv"
OUT = ROOT / "build" / "crossings"
CLOCK_PERIOD_NS = 25.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CASES = {
    "ss_1v98_0c": "slow and cold, high supply",
    "ff_1v62_70c": "fast and hot, low supply",
    "ss_1v62_0c_rc_low": "slow transistors, low passives",
    "ff_1v98_70c_rc_high": "fast transistors, high passives",
}

# longest first, so that the lanes end together
BENCHES = ["discriminator", "pixel", "ripple", "tot", "trial_timing", "startup", "noise", "leakage", "stability",
           "recovery"]


class CrossingError(Exception):
    pass


@dataclass
class Check:
    block: str
    bench: str
    figure: str
    row: str = ""
    rule: str = ""


# Checks with a row are judged by signoff against the locked limits. The others are judged here: the charge
# gain that the noise bench measures on its own 2 fC transient, the trial times of the trim logic, and the
# discriminator's calibration and its DC sweep of all 32 codes. Figures with no rule are printed only.
CHECKS = [
    Check("csa", "stability", "phase_margin_deg", row="stability"),
    Check("csa", "noise", "enc_e", row="enc"),
    Check("csa", "noise", "charge_gain_mv_fc", rule="charge_gain"),
    Check("krummenacher", "leakage", "baseline_shift_mv", row="baseline_shift"),
    Check("krummenacher", "tot", "monotonic", row="tot_monotonic"),
    Check("krummenacher", "tot", "tot_8fc_us", row="tot_8fc"),
    Check("krummenacher", "recovery", "sag_2us_mv", row="recovery_sag"),
    Check("krummenacher", "recovery", "second_hit_fires", row="recovery_hit"),
    Check("bias", "startup", "settle_us", row="startup"),
    Check("bias", "startup", "tail_headroom_v"),
    Check("disc_input, discriminator", "discriminator", "vth_v", rule="fires"),
    Check("dac5", "discriminator", "codes_missing", rule="none_missing"),
    Check("dac5", "discriminator", "code_step_min_lsb", rule="in_order"),
    Check("dac5", "discriminator", "code_step_max_lsb"),
    Check("dac5", "discriminator", "lsb_mv"),
    Check("discriminator", "discriminator", "pulse_minus_dc_lsb"),
    Check("inject", "trial_timing", "code_settle_ns", rule="wait"),
    Check("inject", "trial_timing", "hit_delay_code16_ns", rule="inject"),
    Check("inject", "trial_timing", "recover_ns", rule="recover"),
    Check("trim_sar", "ripple", "false_hits", row="no_false_hit"),
    Check("pixel", "pixel", "hits", row="function"),
    Check("pixel", "pixel", "charge_gain_mv_fc", row="charge_gain"),
]


# reading signoff's output

def figure_lines(text, bench):
    """Figures of the bench's line in 'signoff sim' output; a printed 'none' is left out."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"{bench} \S+( \S+=\S+)*: (.*)$", line)
        if not match:
            continue
        for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", match.group(2)):
            if re.fullmatch(NUMBER, value):
                found[name] = float(value)
    return found


def row_results(text):
    """Result of every 'row NAME, ...' line: met, missed or failed to run."""
    results = {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), ([a-z ]+?)(?: on the \w+)?:", line)
        if not match:
            continue
        status = match.group(2)
        results[match.group(1)] = status if status in ("met", "missed") else "failed to run"
    return results


def fallbacks(log):
    """ngspice's operating-point fallbacks in a run log, counted by message."""
    counts = {}
    for line in re.findall(r"(?im)^.*(?:stepping failed|transient op).*$", log):
        counts[line.strip()] = counts.get(line.strip(), 0) + 1
    return counts


def lost_operating_point(log):
    return any("transient op" in line.lower() for line in fallbacks(log))


# limits

def limit_text(low, high):
    if low is not None and high is not None:
        return f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def spec_limits(path=LIMITS):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def trial_cycles(path=RTL):
    """WAIT_CYCLES, INJECT_CYCLES and RECOVER_CYCLES of the trim logic, as the trim command reads them."""
    try:
        return trim.trial_phases(Path(path).read_text())
    except trim.TrimError as error:
        raise CrossingError(f"{path}: {error}") from None


def rule_limits(limits, cycles):
    """Bounds of the checks judged here: (low, high) in the figure's unit."""
    return {
        "charge_gain": limits["charge_gain"],
        "fires": (None, None),
        "none_missing": (0, 0),
        # every code step lowers the threshold, so the smallest step must stay above zero
        "in_order": (0, None),
        # the code steps at the last phase, and INJ rises WAIT_CYCLES later
        "wait": (None, cycles["WAIT_CYCLES"] * CLOCK_PERIOD_NS),
        # the flag passes two synchroniser flops before the sample at the end of INJ
        "inject": (None, (cycles["INJECT_CYCLES"] - 2) * CLOCK_PERIOD_NS),
        # INJ falls, then the rest of the trial and the next wait pass before INJ rises again
        "recover": (None, (cycles["RECOVER_CYCLES"] + cycles["WAIT_CYCLES"]) * CLOCK_PERIOD_NS),
    }


# figures derived from a bench's output

def derived(bench, figures):
    figures = dict(figures)
    if bench == "noise" and "peak" in figures and "baseline" in figures:
        # volts over the bench's 2 fC hit, in mV/fC
        figures["charge_gain_mv_fc"] = (figures["peak"] - figures["baseline"]) * 1e3 / 2.0
    return figures


def judge(check, figures, rows, rules):
    """(value, limit text, result) of one check at one case."""
    value = figures.get(check.figure)
    if check.row:
        low, high = rules["rows"][check.row]
        result = rows.get(check.row, "failed to run")
        if value is None:
            result = "failed to run"
        return value, limit_text(low, high), result
    if check.rule:
        low, high = rules[check.rule]
        if value is None:
            return None, limit_text(low, high) or "fires", "failed to run"
        if check.rule == "fires":
            return value, "fires", "met"
        if check.rule == "in_order":
            return value, "above 0", "met" if value > 0 else "missed"
        return value, limit_text(low, high), "met" if within(value, low, high) else "missed"
    return value, "", "printed" if value is not None else "failed to run"


# runs

def simulate(bench, case):
    """One bench at one case, in a folder of its own, so that any two runs can go side by side."""
    folder = OUT / f"{bench}.{case}"
    start = time.monotonic()
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", case, "--out", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = done.stdout + done.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(text)

    run_log = folder / "spec" / bench / case / "run.log"
    log = run_log.read_text() if run_log.exists() else ""
    return text, log, seconds


def run_all(jobs, lanes):
    def run(job):
        text, log, seconds = simulate(*job)
        print(f"{job[0]} at {job[1]}: {seconds:.0f} s", flush=True)
        return text, log, seconds

    with ThreadPoolExecutor(max_workers=lanes) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def table(checks, cases, results, rules):
    lines = []
    header = ("Block", "Case", "Bench", "Figure", "Value", "Limit", "Result")
    rows = []
    for check in checks:
        for case in cases:
            if (check.bench, case) not in results:
                continue
            text, log, _ = results[(check.bench, case)]
            figures = derived(check.bench, figure_lines(text, check.bench))
            value, limit, result = judge(check, figures, row_results(text), rules)
            # ngspice goes on from a transient operating point when every stepping method fails
            if lost_operating_point(log):
                result = "failed to run"
            shown = "none" if value is None else f"{value:.4g}"
            rows.append((check.block, case, check.bench, check.figure, shown, limit, result))
    widths = [max(len(str(row[k])) for row in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines.append(rule)
    lines.append("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    lines.append(rule)
    for row in rows:
        lines.append("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)

    notes = []
    for (bench, case), (_, log, _) in sorted(results.items()):
        for message, count in fallbacks(log).items():
            notes.append(f"{bench} at {case}: {message} ({count} times)")
    if notes:
        lines += ["", "Operating-point fallbacks in the run logs:", ""] + [f"- {note}" for note in notes]
    return lines, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated corners of the crossings")
    parser.add_argument("--benches", default=",".join(BENCHES), help="comma-separated benches")
    parser.add_argument("--lanes", type=int, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    cases = [case for case in args.cases.split(",") if case]
    benches = [bench for bench in args.benches.split(",") if bench]
    unknown = [name for name in cases if name not in CASES] + [name for name in benches if name not in BENCHES]
    if unknown:
        parser.error(f"unknown case or bench: {', '.join(unknown)}")

    limits = spec_limits()
    rules = rule_limits(limits, trial_cycles())
    # the project's own rows are written in the crossings' configuration beside its benches
    rules["rows"] = {**limits, **spec_limits(ROOT / CONFIG)}

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    start = time.monotonic()
    jobs = [(bench, case) for bench in BENCHES if bench in benches for case in cases]
    results = run_all(jobs, args.lanes)
    minutes = (time.monotonic() - start) / 60

    checks = [check for check in CHECKS if check.bench in benches]
    lines, rows = table(checks, cases, results, rules)
    lines = [f"Crossings on {commit}, extracted core with schematic blocks, {minutes:.1f} min on {args.lanes} lanes", ""] + lines
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    bad = [row for row in rows if row[6] in ("missed", "failed to run")]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
