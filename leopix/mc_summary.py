"""Per-seed table and spread of a make mc run."""

import argparse
import math
import sys
from pathlib import Path

from leopix.spice import figures

SEED_FIGURES = ("threshold_fc", "threshold_mv", "charge_gain_mv_fc", "baseline_mv", "vcsa_baseline_mv", "vthf_mv",
                "seconds")
NOMINAL_FIGURES = ("vth_cal_v", "nominal_gain_mv_fc", "nominal_lsb_mv", "nominal_threshold_fc", "trim_range_fc")
SIGMAS = 4.8
TRIM_CODES = 31


class SeedError(Exception):
    pass


def read_seed(path):
    """The figures of one seed's command log; a SeedError with the log's last line when any is missing."""
    path = Path(path)
    if not path.is_file():
        raise SeedError(f"no log at {path}")
    text = path.read_text()
    found = figures(text)
    missing = [name for name in SEED_FIGURES + NOMINAL_FIGURES if name not in found]
    if missing:
        lines = [line.strip() for line in text.split("\n") if line.strip()]
        raise SeedError(f"no {missing[0]} in the log, whose last line is '{lines[-1]}'" if lines else "an empty log")
    return found


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise ValueError(f"a spread of {len(values)} values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(values, reference):
    """Index of the value farthest from reference; the first one on a tie."""
    if not values:
        raise ValueError("no values")
    return max(range(len(values)), key=lambda k: (abs(values[k] - reference), -k))


def share(sigma, trim_range, sigmas=SIGMAS):
    """Part of the trim range that plus and minus sigmas times sigma take."""
    if trim_range <= 0:
        raise ValueError(f"a trim range of {trim_range}")
    return 2 * sigmas * sigma / trim_range


def nominal(runs):
    """The nominal figures, which every seed must print alike, since they come from the pixel without mismatch."""
    first = runs[0]
    for found in runs[1:]:
        for name in NOMINAL_FIGURES:
            if not math.isclose(found[name], first[name], rel_tol=1e-6, abs_tol=1e-9):
                raise SeedError(f"the seeds disagree on {name} ({first[name]:g} and {found[name]:g})")
    return first


def report(seeds, corner, folder):
    """The table and the summary as lines, and whether every seed ran."""
    lines = [f"Mismatch at {corner}, {len(seeds)} seeds, runs in {folder}", "",
             "| Seed | Threshold at code 16 (fC) | Charge gain (mV/fC) | VSF baseline (mV) | VCSA baseline (mV) | Run (s) |",
             "|---|---|---|---|---|---|"]
    done = {}
    for seed, found in seeds.items():
        if isinstance(found, SeedError):
            lines.append(f"| {seed} | failed: {found} | | | | |")
            continue
        done[seed] = found
        lines.append(f"| {seed} | {found['threshold_fc']:.4f} | {found['charge_gain_mv_fc']:.2f} | {found['baseline_mv']:.2f} "
                     f"| {found['vcsa_baseline_mv']:.2f} | {found['seconds']:.0f} |")
    failed = len(seeds) - len(done)
    lines += ["", f"seeds_run = {len(seeds)}", f"seeds_failed = {failed}"]
    if len(done) < 2:
        lines.append("too few seeds ran for a spread")
        return lines, False

    runs = list(done.values())
    base = nominal(runs)
    thresholds = [found["threshold_fc"] for found in runs]
    mean, sigma = spread(thresholds)
    far = worst(thresholds, base["nominal_threshold_fc"])
    lsb_fc = base["nominal_lsb_mv"] / base["nominal_gain_mv_fc"]
    gain_mean, gain_sigma = spread([found["charge_gain_mv_fc"] for found in runs])
    vsf_mean, vsf_sigma = spread([found["baseline_mv"] for found in runs])
    vcsa_mean, vcsa_sigma = spread([found["vcsa_baseline_mv"] for found in runs])
    _, vthf_sigma = spread([found["vthf_mv"] for found in runs])
    _, level_sigma = spread([found["threshold_mv"] for found in runs])

    # what is left of the threshold once both follower outputs are known: the pair, discriminator and DAC
    _, offset_sigma = spread([found["vthf_mv"] - found["baseline_mv"] - found["threshold_mv"] for found in runs])
    lines += [f"vth_cal_v = {base['vth_cal_v']:.6f}",
              f"nominal_threshold_fc = {base['nominal_threshold_fc']:.4f}",
              f"nominal_gain_mv_fc = {base['nominal_gain_mv_fc']:.2f}",
              f"nominal_lsb_mv = {base['nominal_lsb_mv']:.3f}",
              f"nominal_lsb_fc = {lsb_fc:.5f}",
              f"trim_range_fc = {base['trim_range_fc']:.4f}",
              f"threshold_mean_fc = {mean:.4f}",
              f"threshold_sigma_fc = {sigma:.4f}",
              f"threshold_sigma_mv = {level_sigma:.2f}",
              f"threshold_min_fc = {min(thresholds):.4f}",
              f"threshold_max_fc = {max(thresholds):.4f}",
              f"worst_seed = {list(done)[far]}",
              f"worst_offset_fc = {thresholds[far] - base['nominal_threshold_fc']:.4f}",
              f"worst_offset_lsb = {(thresholds[far] - base['nominal_threshold_fc']) / lsb_fc:.2f}",
              f"range_share_pct = {100 * share(sigma, base['trim_range_fc']):.1f}",
              f"charge_gain_mean_mv_fc = {gain_mean:.2f}",
              f"charge_gain_sigma_mv_fc = {gain_sigma:.3f}",
              f"baseline_mean_mv = {vsf_mean:.2f}",
              f"baseline_sigma_mv = {vsf_sigma:.3f}",
              f"vcsa_baseline_mean_mv = {vcsa_mean:.2f}",
              f"vcsa_baseline_sigma_mv = {vcsa_sigma:.3f}",
              f"vthf_sigma_mv = {vthf_sigma:.3f}",
              f"pair_offset_sigma_mv = {offset_sigma:.3f}",
              f"seed_seconds_total = {sum(found['seconds'] for found in runs):.0f}"]
    return lines, failed == 0


def main():
    parser = argparse.ArgumentParser(prog="mc_summary")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=int, required=True)
    args = parser.parse_args()

    seeds = {}
    for seed in range(1, args.seeds + 1):
        try:
            seeds[seed] = read_seed(Path(args.folder, "spec", "mc", f"{args.corner}_sample_{seed}", "command.log"))
        except SeedError as error:
            seeds[seed] = error
    try:
        lines, complete = report(seeds, args.corner, args.folder)
    except SeedError as error:
        sys.exit(f"mc_summary: {error}")
    print("\n".join(lines))
    if not complete:
        sys.exit(1)


if __name__ == "__main__":
    main()
