"""Untrimmed threshold, charge gain and baseline of one mismatch seed, with VTH calibrated without mismatch."""

import os
import sys
import time
from pathlib import Path

from leopix.spice import FALLBACK, SpiceError, figures, need, run
from leopix.trim import TrimError, calibrated, deck, dc_flips, flip, lsb

HIT_CHARGE_FC = 2.0
CODE = 16
OP_TOLERANCE = 2e-3


def hit_control():
    """Operating point, then a 2 fC hit at code 16: VSF and VCSA before it and the peak of VSF."""
    return [f"alterparam q = {HIT_CHARGE_FC:g}f", "alterparam thit = 100n", "reset",
            "save v(xdut.xcore.VSF) v(xdut.xcore.VCSA)",
            "op",
            "let vsf_op = v(xdut.xcore.VSF)",
            "print vsf_op",
            "tran 0.5n 1.2u",
            "meas tran baseline find v(xdut.xcore.VSF) at=95n",
            "meas tran vcsa find v(xdut.xcore.VCSA) at=95n",
            "meas tran peak max v(xdut.xcore.VSF) from=100n to=1.2u",
            "print baseline vcsa peak"]


def converged(folder, *names):
    for name in names:
        if FALLBACK in Path(folder, f"{name}.log").read_text():
            raise TrimError(f"{name}: an operating point came from ngspice's transient fallback")


def hit(folder, tag, params):
    """Charge gain at the pair in V/fC, VSF baseline and VCSA baseline, from one transient."""
    log = run(folder, f"{tag}_hit", deck(f"{HIT_CHARGE_FC:g} fC hit, {tag}, logic left out", params, hit_control(),
                                         logic=False), 10)
    converged(folder, f"{tag}_hit")
    vsf_op, baseline, vcsa, peak = need(figures(log), "vsf_op", "baseline", "vcsa", "peak")
    if abs(vsf_op - baseline) > OP_TOLERANCE:
        raise TrimError(f"{tag}: VSF is {vsf_op:.6f} V at the operating point but {baseline:.6f} V before the hit")
    gain = (peak - baseline) / HIT_CHARGE_FC
    if gain <= 0:
        raise TrimError(f"{tag}: VSF did not rise with the hit ({gain * 1e3:.3g} mV/fC)")
    return gain, baseline, vcsa


def levels(folder, tag, params, vth_cal):
    """DC thresholds at the pair of codes 15, 16 and 17 with VTH held at vth_cal, and VTHF there."""
    found = dc_flips(folder, tag, params, [CODE - 1, CODE, CODE + 1], vth_cal)
    converged(folder, f"{tag}_coarse", f"{tag}_fine")
    return found, flip(folder, f"{tag}_coarse", CODE, vth_cal)[2]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("mc: SIGNOFF_DIR is not set")
    if not os.environ.get("SIGNOFF_SEED"):
        sys.exit("mc: SIGNOFF_SEED is not set; run it with --samples")
    start = time.monotonic()
    try:
        # VTH and the trim range from the pixel without mismatch
        vth_cal, _, nominal_levels = calibrated(folder)
        converged(folder, "nominal", "nominal_coarse", "nominal_fine")
        nominal_gain, nominal_baseline, _ = hit(folder, "nominal", [".param mc_mm_switch=0", ".param vth=%.6f" % vth_cal])
        nominal_lsb = lsb(nominal_levels)

        # the seed's own pixel at that VTH
        held = [".param vth=%.6f" % vth_cal]
        gain, baseline, vcsa = hit(folder, "seed", held)
        seed_levels, vthf = levels(folder, "seed", held, vth_cal)
    except SpiceError as error:
        sys.exit(f"mc: {error}")

    # a seed that draws exactly the nominal pixel ran without mismatch
    if baseline == nominal_baseline and seed_levels[1] == nominal_levels[1]:
        sys.exit("mc: the seeded pixel drew no mismatch")

    print(f"vth_cal_v = {vth_cal:.6f}")
    print(f"nominal_gain_mv_fc = {nominal_gain * 1e3:.4f}")
    print(f"nominal_lsb_mv = {nominal_lsb * 1e3:.4f}")
    print(f"nominal_threshold_fc = {nominal_levels[1] / nominal_gain:.5f}")
    print(f"trim_range_fc = {31 * nominal_lsb / nominal_gain:.5f}")
    print(f"threshold_mv = {seed_levels[1] * 1e3:.4f}")
    print(f"threshold_fc = {seed_levels[1] / gain:.5f}")
    print(f"charge_gain_mv_fc = {gain * 1e3:.4f}")
    print(f"baseline_mv = {baseline * 1e3:.4f}")
    print(f"vcsa_baseline_mv = {vcsa * 1e3:.4f}")
    print(f"vthf_mv = {vthf * 1e3:.4f}")
    print(f"lsb_mv = {lsb(seed_levels) * 1e3:.4f}")
    print(f"seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
