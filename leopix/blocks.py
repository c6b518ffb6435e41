"""Mismatch and noise of the transistor pixel at one corner, as the model pixels of the spread draw them."""

import re

from leopix import mc_summary
from leopix.spice import FALLBACK, figures, need, run
from leopix.trim import ROOT, TrimError, deck

SEEDS = range(1, 21)
# codes whose DC flip is found: code 16, then code 0 and each bit alone for the bit weights
SERVO_CODES = (16, 0, 1, 2, 4, 8)
BITS = 5
SERVO_GAIN = 1000
HIT_CHARGE = 2e-15
ELECTRON = 1.602177e-19


def seeded_deck(seed, title, params, control):
    """A deck of the pixel without its logic whose mismatch is drawn with this seed.

    ngspice keeps the first seed option it reads, so ours goes ahead of the header's.
    """
    text = deck(title, [".param mc_mm_switch=1", *params], control, logic=False)
    first, rest = text.split("\n", 1)
    return f"{first}\n.option seed={seed}\n{rest}"


def code_lines(code, logic_high):
    return [f"alter vcode_dc{bit} dc = {logic_high if code >> bit & 1 else 0:g}" for bit in range(BITS)]


def draw_control(logic_high):
    """Operating point at the held VTH, the DC flip of each servo code, then a 2 fC hit at code 16.

    A bench source servoes VTH until the second stage's output sits at mid-supply, which finds each flip in one
    operating point instead of a sweep.
    """
    control = ["save v(VTH) v(xdut.xcore.xdin_VTHF) v(xdut.xcore.VSF) v(xdut.xdisc.X) v(VDDA)",
               *code_lines(16, logic_high), "op",
               "let held = v(xdut.xcore.xdin_VTHF)", "let baseline_op = v(xdut.xcore.VSF)", "print held baseline_op",
               f"alter vservo dc = {SERVO_GAIN}"]
    for code in SERVO_CODES:
        control += [*code_lines(code, logic_high), "op",
                    f"let flip{code} = v(xdut.xcore.xdin_VTHF)",
                    f"let error{code} = v(xdut.xdisc.X) - v(VDDA) / 2",
                    f"print flip{code} error{code}"]
    control += ["alter vservo dc = 0", *code_lines(16, logic_high),
                "tran 1n 200n",
                "meas tran baseline find v(xdut.xcore.VSF) at=35n",
                "meas tran peak max v(xdut.xcore.VSF) from=40n to=200n",
                "print baseline peak"]
    return control


def draw(folder, seed, vth, logic_high):
    """Thresholds at the pair (V over the VSF baseline) at the servo codes and the charge gain (V/C) of one seed."""
    params = [f".param vth={vth:.6f} q={HIT_CHARGE:g} thit=40n",
              "Vservo servo 0 0",
              f"Bservo VTH 0 V = {vth:.6f} - v(servo) * (v(xdut.xdisc.X) - v(VDDA) / 2)"]
    name = f"draw_{seed}"
    log = run(folder, name, seeded_deck(seed, f"mismatch draw {seed}", params, draw_control(logic_high)), 10)
    if FALLBACK in log:
        raise TrimError(f"{name}: the transient started from ngspice's fallback operating point")
    found = figures(log)
    held, baseline_op, baseline, peak = need(found, "held", "baseline_op", "baseline", "peak")
    if abs(baseline - baseline_op) > 2e-3:
        raise TrimError(f"{name}: VSF is {baseline_op:.4f} V at the operating point but {baseline:.4f} V in the transient")
    thresholds = {}
    for code in SERVO_CODES:
        flip, error = need(found, f"flip{code}", f"error{code}")
        # a flip that the servo did not reach leaves the second stage away from mid-supply
        if abs(error) > 0.05:
            raise TrimError(f"{name}: the servo left X {error * 1e3:.0f} mV from mid-supply at code {code}")
        thresholds[code] = held - flip
    return thresholds, (peak - baseline) / HIT_CHARGE


def bit_weights(thresholds):
    """Threshold step of each bit alone, from code 0, bit 0 first."""
    return [thresholds[0] - thresholds[1 << bit] for bit in range(BITS)]


def sample_sigma(values):
    return mc_summary.spread(list(values))[1]


def spread(draws):
    """Sigmas of the model's mismatch parameters from the seeds' draws, as shares or in volts at the pair.

    The DAC's reference sets every unit, so a seed's LSB moves as a whole; what each bit adds beyond that is its
    step error. Both are taken against the mean over the seeds, so what every seed shares, such as the DAC's own
    nonlinearity, is left out. The offset is the threshold at code 16, whose bit 4 error the model holds apart.
    """
    if len(draws) < 2:
        raise ValueError(f"{len(draws)} draws")
    weights = [bit_weights(thresholds) for thresholds, _ in draws]
    lsbs = [sum(row) / (2 ** BITS - 1) for row in weights]
    mean_lsb = sum(lsbs) / len(lsbs)
    sigmas = {"offset": sample_sigma(thresholds[16] for thresholds, _ in draws),
              "lsb": sample_sigma(lsb / mean_lsb for lsb in lsbs)}
    for bit in range(BITS):
        steps = [row[bit] / (lsb * (1 << bit)) for row, lsb in zip(weights, lsbs)]
        sigmas[f"step_error{bit}"] = sample_sigma(steps)
    gains = [gain for _, gain in draws]
    mean_gain = sum(gains) / len(gains)
    sigmas["gain"] = sample_sigma(gain / mean_gain for gain in gains)
    return sigmas


def noise_deck_parts():
    """The noise bench's own lines and control block, without its title and includes."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    lines = text.split("\n")[1:]
    body = [line for line in lines if not line.lower().startswith(".include")]
    joined = "\n".join(body)
    match = re.search(r"(?s)^(.*?)^\.control\n(.*?)^\.endc", joined, re.M)
    if not match:
        raise TrimError("the noise bench has no control block")
    return match[1].split("\n"), match[2].split("\n")


def enc(folder):
    """ENC in electrons and the charge gain in V/C from the noise bench's deck, on the pixel without mismatch."""
    params, control = noise_deck_parts()
    text = deck("noise at the discriminator input", [".param mc_mm_switch=0", *params], control, logic=False)
    log = run(folder, "noise", text, 10)
    encoded, gain = need(figures(log), "enc_e", "charge_gain_mv_fc")
    return encoded, gain * 1e12
