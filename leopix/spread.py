"""Threshold spread before and after trim, on model pixels with the transistors' mismatch, noise and DAC steps."""

import os
import sys
import time
from pathlib import Path

import numpy

from leopix import blocks, logic, model, sar_array
from leopix.mc_summary import worst
from leopix.sar_array import Pixel, Sequence, search_stop
from leopix.spice import SpiceError, figures, need, run

PIXELS = 200
SEED = 1
TEST_CHARGE = 0.6e-15
START_CODE = 16
# pulse heights in VTH volts at these charges give each pixel's threshold in charge
CHARGES = [0.0, 0.2e-15, 0.4e-15, 0.6e-15, 0.8e-15, 1.0e-15, 1.3e-15, 1.7e-15]
JOBS = 1
# fine DC sweep around each predicted flip, VTH in volts
FLIP_WINDOW = 6e-3
FLIP_STEP = 2e-5


class SpreadError(SpiceError):
    pass


def pixel_count():
    text = os.environ.get("SPREAD_PIXELS", str(PIXELS))
    if not text.isdigit() or int(text) < 2:
        raise SpreadError(f"SPREAD_PIXELS={text!r}: give a whole number of at least 2")
    return int(text)


# model pixels

def drawn_cards(card, sigmas, count, seed=SEED):
    """count model cards around the nominal one, each with its own offset, LSB, bit steps and charge gain."""
    generator = numpy.random.default_rng(seed)
    cards = []
    for _ in range(count):
        drawn = dict(card)
        drawn["offset"] = card.get("offset", 0.0) + generator.normal(0.0, sigmas["offset"])
        drawn["lsb"] = card["lsb"] * (1 + generator.normal(0.0, sigmas["lsb"]))
        for bit in range(blocks.BITS):
            name = f"step_error{bit}"
            drawn[name] = card.get(name, 0.0) + generator.normal(0.0, sigmas[name])
        drawn["cf"] = card["cf"] / (1 + generator.normal(0.0, sigmas["gain"]))
        cards.append(drawn)
    return cards


# thresholds in charge

def charge_at(heights, margin):
    """Charge whose pulse height (in VTH volts, rising with charge) equals margin; straight lines beyond the table."""
    charges, values = zip(*sorted(heights.items()))
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SpreadError("the pulse height does not rise with the charge")
    if len(values) < 2:
        raise SpreadError("a pulse height table of fewer than two charges")
    k = 1
    while k < len(values) - 1 and values[k] < margin:
        k += 1
    return charges[k - 1] + (charges[k] - charges[k - 1]) * (margin - values[k - 1]) / (values[k] - values[k - 1])


def threshold(heights, vth, flip, card, nominal_cf):
    """A pixel's threshold in charge: the margin of VTH over its DC flip against its own pulse heights.

    A pixel's pulse scales with 1/cf, which the nominal table turns into a margin scaled by cf.
    """
    return charge_at(heights, (vth - flip) * card["cf"] / nominal_cf)


def dac_code(card, code):
    """The model's DAC code with the card's bit steps, counted from code 16 as the model counts it."""
    weights = [(1 << bit) * (1 + card.get(f"step_error{bit}", 0.0)) for bit in range(blocks.BITS)]
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - weights[4]


def code_flips(folder, osdi, nominal, flip16, cards, codes, name):
    """DC flip in VTH of every card at its own code, from a fine sweep around the flip that its DAC steps predict."""
    guesses, lines, instances = [], ["vvth vth 0 0"], []
    for k, (card, code) in enumerate(zip(cards, codes)):
        shift = card.get("offset", 0.0) - nominal.get("offset", 0.0) - dac_code(card, code) * card["lsb"]
        guess = flip16 - shift / nominal["a_vth"] - FLIP_WINDOW / 2
        lines.append(f"vbase{k} vth{k} vth {guess:.9g}")
        instances.append((k, f"vth{k}", "0", "vcall", code))
        guesses.append(guess)
    measures = [f"meas dc flip{k} when v(hit{k})={sar_array.SUPPLY / 2} fall=1" for k in range(len(instances))]
    text = logic.model_deck(f"DC thresholds, {name}", cards, lines, instances,
                            f"dc vvth 0 {FLIP_WINDOW} {FLIP_STEP}", measures, osdi)
    log = run(folder, f"flips_{name}", text)
    found = need(figures(log), *[f"flip{k}" for k in range(len(instances))])
    return [guess + offset for guess, offset in zip(guesses, found)]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("spread: SIGNOFF_DIR is not set")
    began = time.monotonic()
    try:
        count = pixel_count()
        osdi = sar_array.build_model(folder)

        # nominal model at this corner, and VTH as the tester sets it
        card = model.parameters(folder)
        limits = logic.fire_limits(folder, osdi, CHARGES, card)
        vth = limits[TEST_CHARGE]
        (nominal_flips,) = logic.dc_flips(folder, osdi, [card])
        heights = {charge: limit - nominal_flips[START_CODE] for charge, limit in limits.items()}

        # transistor mismatch and noise at this corner
        logic_high = float(os.environ.get("SIGNOFF_VDDD") or sys.exit("spread: SIGNOFF_VDDD is not set"))
        draws = [blocks.draw(folder, seed, vth, logic_high) for seed in blocks.SEEDS]
        sigmas = blocks.spread(draws)
        enc_e, _ = blocks.enc(folder)

        # decision noise of the corner's ENC, in VTH volts through the pulse height per charge
        slope = (heights[0.8e-15] - heights[0.4e-15]) / 0.4e-15
        noise = enc_e * blocks.ELECTRON * slope

        # The nominal model keeps one LSB for every code: the transistor DAC's 32 DC steps lie within 10% of it,
        # while single bits measured from code 0 do not add up to its steps around code 16.
        cards = drawn_cards(card, sigmas, count)
        pixels = [Pixel(drawn, TEST_CHARGE, noise) for drawn in cards]
        result = sar_array.simulate(folder, "search", pixels, vth, Sequence.search(True), search_stop(True), osdi,
                                    seed=SEED, jobs=JOBS)
        codes = [outputs.code for outputs in result.final]

        flip16 = nominal_flips[START_CODE]
        before = code_flips(folder, osdi, card, flip16, cards, [START_CODE] * count, "before")
        after = code_flips(folder, osdi, card, flip16, cards, codes, "after")
        untrimmed = [threshold(heights, vth, flip, drawn, card["cf"]) for flip, drawn in zip(before, cards)]
        trimmed = [threshold(heights, vth, flip, drawn, card["cf"]) for flip, drawn in zip(after, cards)]
    except SpiceError as error:
        sys.exit(f"spread: {error}")

    rows = ["pixel,code,threshold_before_fc,threshold_after_fc"]
    rows += [f"{k},{code},{first * 1e15:.6f},{last * 1e15:.6f}"
             for k, (code, first, last) in enumerate(zip(codes, untrimmed, trimmed))]
    Path(folder, "spread.csv").write_text("\n".join(rows) + "\n")

    mean_after = sum(trimmed) / count
    index = worst(trimmed, mean_after)
    print(f"vth_cal_v = {vth:.6f}")
    print(f"enc_e = {enc_e:.2f}")
    print(f"noise_vth_mv = {noise * 1e3:.4f}")
    for name, value in sigmas.items():
        print(f"sigma_{name} = {value:.6g}")
    print(f"pixels = {count}")
    print(f"sigma_before_fc = {blocks.sample_sigma(untrimmed) * 1e15:.5f}")
    print(f"mean_before_fc = {sum(untrimmed) / count * 1e15:.5f}")
    print(f"sigma_after_trim_fc = {blocks.sample_sigma(trimmed) * 1e15:.5f}")
    print(f"mean_after_fc = {mean_after * 1e15:.5f}")
    print(f"worst_pixel = {index}")
    print(f"worst_after_fc = {trimmed[index] * 1e15:.5f}")
    print(f"codes_at_range_end = {sum(code in (0, 31) for code in codes)}")
    print(f"seconds = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    main()
