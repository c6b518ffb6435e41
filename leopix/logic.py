"""Self-checking bench of the trim logic around model pixels."""

import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from leopix import sar_array
from leopix.sar_array import Pixel, Sequence, cycle_time, injection_cycle, search_stop
from leopix.spice import SpiceError, figures, need, run

# typical pixel, fixed here because this bench has no corners: the model bench's card at tt_1v80_27c
CARD = {"cf": 1.082e-14, "tau_rise": 1.583e-08, "tau_rise2": 5.004e-09, "slew_rate": 9683000.0, "vin": 0.5813,
        "ik": 2.776e-08, "n_ut": 0.05524, "c_tail": 3.883e-14, "c_gate": 1.724e-14, "sink_error": 0.01407,
        "cl": 3.386e-12, "n_ut_sink": 0.05395, "a_sf": 0.861, "vsf0": 0.4008, "tau_sf": 1.721e-08,
        "n_ut_sf": 0.03939, "a_vth": 0.8589, "vthf0": -0.3722, "couple": 0.07248, "tau_couple": 1.932e-08,
        "vt16": -0.008233, "lsb": 0.003642, "tau_disc": 4.11e-09, "miller": 0.01586, "tau_second": 4.679e-08,
        "second_width": 0.01002, "second_trip": -0.4733, "shift_width": 0.1699, "tau_shift": 4.79e-10,
        "schmitt_rise": 0.6451, "schmitt_fall": 0.4028, "tau_schmitt": 3.214e-10, "cinj": 5.12e-15}
TEST_CHARGE = 0.6e-15
NOISE_CHARGE = 0.025e-15
SEED = 1
CODES = 32
START_CODE = 16

# calibration and DC sweeps, VTH in volts
BISECTION_POINTS = 24
BISECTION_ROUNDS = 4
COARSE_STEP = 1e-3
FINE_WINDOW = 8e-3
FINE_STEP = 5e-5

# Above this chance of a wrong vote, a noisy pixel's code may miss its expectation by one more code.
VOTE_RISK = 1e-6
VOTES = 8
KEPT_AT_MOST = 4


class BenchError(SpiceError):
    pass


# expectation

def best_code(levels, amplitude):
    """The code whose DC threshold lies nearest the test pulse; the lower code on a tie."""
    return min(range(len(levels)), key=lambda code: (abs(levels[code] - amplitude), code))


def expected_code(levels, amplitude):
    """Where the SAR lands: the best code, or the one below it where the pixel already fires at the best code.

    The SAR keeps a code only while the pixel stays quiet, so it ends on the lowest threshold that still lies
    above the test pulse, and on code 0 when the pixel fires at every code.
    """
    best = best_code(levels, amplitude)
    return best if levels[best] > amplitude else max(best - 1, 0)


def step(levels):
    """Mean threshold step per code; a higher code lowers the threshold, so it is positive."""
    return (levels[0] - levels[-1]) / (len(levels) - 1)


def wrong_vote(margin, sigma):
    """Chance that a vote of eight decides against a margin of the pulse over or under the threshold.

    A bit is kept when at most four of eight injections fire, so a firing code is lost with four quiet answers
    and a quiet one with five firing. We take the first, which is the more likely.
    """
    wrong = 0.5 * math.erfc(abs(margin) / sigma / math.sqrt(2))
    return sum(math.comb(VOTES, k) * wrong ** k * (1 - wrong) ** (VOTES - k)
               for k in range(VOTES - KEPT_AT_MOST, VOTES + 1))


def vote_tolerance(levels, amplitude, sigma, risk=VOTE_RISK):
    """Codes by which a noisy pixel's vote may miss its expectation.

    A wrong vote at a quiet code t ends the search at t - 1, and one at a firing code t ends it at t. The code
    is therefore more than k off only after a wrong vote at code expected - k or below, or at expected + k + 1
    or above, and the tolerance is the least k for which both are less likely than risk.
    """
    expected = expected_code(levels, amplitude)
    for tolerance in range(len(levels)):
        margins = []
        if expected + tolerance + 1 < len(levels):
            margins.append(amplitude - levels[expected + tolerance + 1])
        if expected - tolerance >= 0 and levels[expected - tolerance] > amplitude:
            margins.append(levels[expected - tolerance] - amplitude)
        if all(wrong_vote(margin, sigma) < risk for margin in margins):
            return tolerance
    return len(levels) - 1


# model decks

def code_pins(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4, -1, -1))


def model_deck(title, cards, sources, instances, analysis, measures, osdi):
    """Model pixels on shared supplies; each instance is (card index, VTH node, INJ node, VCALH node, code)."""
    lines = [f"leopix trim logic bench: {title}", f"vdd vdd 0 {sar_array.SUPPLY}", f"vvcall vcall 0 {sar_array.VCALL}",
             *sources]
    lines += [sar_array.card_text(f"card{j}", card) for j, card in enumerate(cards)]
    for k, (card, vth, inject, vcalh, code) in enumerate(instances):
        lines.append(f"n{k} in{k} {vth} {inject} {vcalh} vcall {code_pins(code)} hit{k} vsf{k} vdd 0 card{card}")
    control = [f"pre_osdi {osdi}", "set num_threads=1", f"save {' '.join(f'hit{k}' for k in range(len(instances)))}",
               analysis, *measures]
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


def fire_limits(folder, osdi, charges, card=CARD):
    """Highest VTH at which each test charge still fires the pixel at code 16, as a tester calibrates.

    Every round puts BISECTION_POINTS instances across each charge's window in one transient and keeps the
    interval where firing stops.
    """
    windows = {charge: (0.0, sar_array.SUPPLY) for charge in charges}
    half = sar_array.SUPPLY / 2
    inject = f"vinj inj 0 pwl(0 0 100n 0 101n {sar_array.SUPPLY} 350n {sar_array.SUPPLY} 351n 0)"
    for k in range(BISECTION_ROUNDS):
        points, lines, instances = {}, [inject], []
        for c, charge in enumerate(charges):
            low, high = windows[charge]
            points[charge] = [low + (high - low) * (j + 1) / (BISECTION_POINTS + 1) for j in range(BISECTION_POINTS)]
            lines.append(f"vvcalh{c} vcalh{c} 0 {Pixel(card, charge).vcalh():.9g}")
            for j, vth in enumerate(points[charge]):
                lines.append(f"vvth{c}_{j} vth{c}_{j} 0 {vth:.9g}")
                instances.append((0, f"vth{c}_{j}", "inj", f"vcalh{c}", START_CODE))
        measures = [f"meas tran peak{n} max v(hit{n}) from=100n to=350n" for n in range(len(instances))]
        text = model_deck(f"VTH calibration, round {k + 1}", [card], lines, instances, "tran 1n 400n", measures,
                          osdi)
        log = run(folder, f"calibration{k + 1}", text)
        peaks = need(figures(log), *[f"peak{n}" for n in range(len(instances))])

        for c, charge in enumerate(charges):
            fired = [peak > half for peak in peaks[c * BISECTION_POINTS:(c + 1) * BISECTION_POINTS]]
            if sorted(fired, reverse=True) != fired:
                raise BenchError(f"{charge * 1e15:.3g} fC fires the pixel at a higher VTH but not at a lower one")
            span = [windows[charge][0], *points[charge], windows[charge][1]]
            windows[charge] = (span[fired.count(True)], span[fired.count(True) + 1])
    return {charge: sum(window) / 2 for charge, window in windows.items()}


def dc_flips(folder, osdi, cards):
    """VTH at which HIT falls at DC, for every card and code: a coarse sweep at three codes, then fine ones."""
    anchors = [0, START_CODE, CODES - 1]
    instances = [(j, "vth", "0", "vcall", code) for j in range(len(cards)) for code in anchors]
    measures = [f"meas dc flip{k} when v(hit{k})={sar_array.SUPPLY / 2} fall=1" for k in range(len(instances))]
    text = model_deck("coarse DC threshold", cards, ["vvth vth 0 0"], instances,
                      f"dc vvth 0 {sar_array.SUPPLY} {COARSE_STEP}", measures, osdi)
    log = run(folder, "dc_coarse", text)
    coarse = need(figures(log), *[f"flip{k}" for k in range(len(instances))])

    # fine sweeps around a line through the coarse flips
    guesses, instances, lines = [], [], ["vvth vth 0 0"]
    for j in range(len(cards)):
        low, middle, high = coarse[3 * j:3 * j + 3]
        for code in range(CODES):
            guess = low + (middle - low) * code / START_CODE if code <= START_CODE else \
                middle + (high - middle) * (code - START_CODE) / (CODES - 1 - START_CODE)
            k = len(instances)
            lines.append(f"vbase{k} vth{k} vth {guess - FINE_WINDOW / 2:.9g}")
            instances.append((j, f"vth{k}", "0", "vcall", code))
            guesses.append(guess - FINE_WINDOW / 2)
    measures = [f"meas dc flip{k} when v(hit{k})={sar_array.SUPPLY / 2} fall=1" for k in range(len(instances))]
    text = model_deck("fine DC threshold", cards, lines, instances, f"dc vvth 0 {FINE_WINDOW} {FINE_STEP}", measures,
                      osdi)
    log = run(folder, "dc_fine", text)
    fine = need(figures(log), *[f"flip{k}" for k in range(len(instances))])
    flips = [base + offset for base, offset in zip(guesses, fine)]
    return [flips[j * CODES:(j + 1) * CODES] for j in range(len(cards))]


# cases

@dataclass
class Case:
    name: str
    pixel: Pixel
    high_at_16: bool = False
    levels: list = None
    amplitude: float = 0.0


def placed(target, charge, heights, noise=0.0):
    """A pixel whose test pulse sits midway between the thresholds of codes target and target + 1.

    Its offset follows the model's threshold step and the pulse heights of the calibration (VTH volts).
    """
    extra = CARD["a_vth"] * (heights[charge] - heights[TEST_CHARGE])
    return Pixel(dict(CARD, offset=(target - 15.5) * CARD["lsb"] + extra), charge, noise)


def single_cases(heights):
    cases = [Case(f"target {target}", placed(target, TEST_CHARGE, heights), high_at_16=target <= 1)
             for target in range(CODES)]
    cases += [Case("beyond code 0", placed(-4, TEST_CHARGE, heights)),
              Case("beyond code 31", placed(35, TEST_CHARGE, heights)),
              Case("0.45 fC, target 9", placed(9, 0.45e-15, heights)),
              Case("0.8 fC, target 24", placed(24, 0.8e-15, heights))]
    return cases


def vote_cases(heights, noise):
    cases = [Case(f"noisy, target {target}", placed(target, TEST_CHARGE, heights, noise))
             for target in (3, 12, 16, 20, 29)]
    cases += [Case(f"clean, target {target}", placed(target, TEST_CHARGE, heights), high_at_16=target <= 1)
              for target in (0, 1, 7, 15, 25, 31)]
    cases += [Case("clean, beyond code 31", placed(34, TEST_CHARGE, heights))]
    return cases


def control_cases(heights):
    return [Case(f"target {target}", placed(target, TEST_CHARGE, heights)) for target in (5, 13, 22, 30)]


# checks

class Tally:
    def __init__(self):
        self.checks = 0
        self.failures = 0

    def check(self, name, ok, detail):
        self.checks += 1
        if not ok:
            self.failures += 1
            print(f"FAIL {name}: {detail}")


def outputs_text(outputs):
    return f"CODE {outputs.code}, TRIM_DONE {int(outputs.done)}, INJ {int(outputs.inject)}"


def check_searches(tally, run, cases, result, tolerances=None):
    for i, case in enumerate(cases):
        expected = expected_code(case.levels, case.amplitude)
        tolerance = tolerances[i] if tolerances else 0
        final = result.final[i]
        if case.high_at_16:
            tally.check(f"{run}, {case.name}: HIT high at code 16", case.levels[START_CODE] < 0,
                        f"DC threshold at code 16 is {case.levels[START_CODE] * 1e3:.2f} mV above the baseline")
        tally.check(f"{run}, {case.name}", final.done and abs(final.code - expected) <= tolerance,
                    f"{outputs_text(final)}, expected code {expected} within {tolerance}")


def control_sequence(rtl):
    """Two searches stopped midway, one by CFG_LOAD and one by reset, a whole search, the shortest write and then
    a search from the shortest TRIM_START.

    Each stop falls in the middle of an INJ pulse, the hardest moment for it. Returns the sequence, the sample
    cycles by name, the activity windows by name and the start of the last search.
    """
    sequence = Sequence.search(False)
    load = injection_cycle(sar_array.START_CYCLE, 2, rtl)
    sequence.add("CFG_CODE", load - 2, 5).add("CFG_LOAD", load, 1).add("CFG_CODE", load + 3, 27)
    sequence.add("CFG_LOAD", load + 6, 0).add("CFG_CODE", load + 8, 9)
    first_end = sar_array.START_CYCLE + sar_array.search_cycles(Path(rtl).read_text(), False)

    second = first_end + 30
    sequence.add("TRIM_START", second, 1).add("TRIM_START", second + sar_array.START_CYCLES, 0)
    reset = injection_cycle(second, 3, rtl)
    sequence.add("RST_N", reset, 0).add("RST_N", reset + 4, 1)
    second_end = second + sar_array.search_cycles(Path(rtl).read_text(), False)

    third = second_end + 30
    sequence.add("TRIM_START", third, 1).add("TRIM_START", third + sar_array.START_CYCLES, 0)
    third_end = third + sar_array.search_cycles(Path(rtl).read_text(), False)

    # The code register loads on clock edges while CFG_LOAD is high, so the shortest write the datasheet allows
    # is two cycles, with CFG_CODE settled one cycle before CFG_LOAD falls. TRIM_START likewise takes two cycles.
    write = third_end + 10
    sequence.add("CFG_CODE", write - 2, 11).add("CFG_LOAD", write, 1).add("CFG_CODE", write + 1, 19)
    sequence.add("CFG_LOAD", write + 2, 0).add("CFG_CODE", write + 4, 0)
    fourth = write + 20
    sequence.add("TRIM_START", fourth, 1).add("TRIM_START", fourth + 2, 0)

    samples = {"before load": load - 1, "load, CFG_CODE 5": load + 2, "load, CFG_CODE 27": load + 5,
               "after load": load + 20, "after first end": first_end + 20, "before reset": reset - 1,
               "in reset": reset + 2, "after reset": reset + 20, "after second end": second_end + 20,
               "after short write": write + 10, "before short start": fourth - 1}
    windows = {"after load": (load + 7, first_end + 20), "after reset": (reset + 5, second_end + 20),
               "after short start": (fourth + 2, fourth + 100)}
    return sequence, samples, windows, fourth


def check_control(tally, cases, result, samples, windows):
    taken = dict(zip(samples, result.samples))
    active = dict(zip(windows, result.windows))
    for i, case in enumerate(cases):
        name = f"control, {case.name}"
        at = {key: taken[key][i] for key in taken}

        tally.check(f"{name}: CFG_LOAD during a search, code follows CFG_CODE",
                    at["load, CFG_CODE 5"].code == 5 and at["load, CFG_CODE 27"].code == 27,
                    f"{outputs_text(at['load, CFG_CODE 5'])} with CFG_CODE 5, "
                    f"{outputs_text(at['load, CFG_CODE 27'])} with CFG_CODE 27")
        aborted = [at[key] for key in ("after load", "after first end")]
        tally.check(f"{name}: CFG_LOAD aborts the search",
                    at["before load"].inject and not at["before load"].done
                    and all(outputs.code == 27 and not outputs.done and not outputs.inject for outputs in aborted)
                    and not active["after load"][i].inject and not active["after load"][i].done,
                    f"before {outputs_text(at['before load'])}, after {outputs_text(aborted[0])}, "
                    f"at the search's end {outputs_text(aborted[1])}, after CFG_LOAD fell INJ "
                    f"{'was high' if active['after load'][i].inject else 'stayed low'} and TRIM_DONE "
                    f"{'was high' if active['after load'][i].done else 'stayed low'}")

        reset = [at[key] for key in ("in reset", "after reset", "after second end")]
        tally.check(f"{name}: reset during a search",
                    at["before reset"].inject and not at["before reset"].done
                    and all(outputs.code == 16 and not outputs.done and not outputs.inject for outputs in reset)
                    and not active["after reset"][i].inject and not active["after reset"][i].done,
                    f"before {outputs_text(at['before reset'])}, in reset {outputs_text(reset[0])}, after "
                    f"{outputs_text(reset[1])}, at the search's end {outputs_text(reset[2])}, after the release INJ "
                    f"{'was high' if active['after reset'][i].inject else 'stayed low'} and TRIM_DONE "
                    f"{'was high' if active['after reset'][i].done else 'stayed low'}")

        written = [at[key] for key in ("after short write", "before short start")]
        tally.check(f"{name}: two cycles of CFG_LOAD store CFG_CODE as it stood one cycle before the fall",
                    all(outputs.code == 19 and not outputs.inject for outputs in written),
                    f"after the write {outputs_text(written[0])}, before the next search {outputs_text(written[1])}")
        tally.check(f"{name}: two cycles of TRIM_START start a search",
                    active["after short start"][i].inject,
                    f"INJ {'rose' if active['after short start'][i].inject else 'stayed low'} after TRIM_START")
    check_searches(tally, "control, search from a two-cycle TRIM_START", cases, result)


# bench

def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("logic: SIGNOFF_DIR is not set")
    began = time.monotonic()
    rtl = sar_array.RTL
    tally = Tally()
    try:
        osdi = sar_array.build_model(folder)

        # calibration on the nominal pixel, pulse heights in VTH volts over its DC threshold at code 16
        charges = [TEST_CHARGE, 0.45e-15, 0.8e-15]
        limits = fire_limits(folder, osdi, charges)
        vth_cal = limits[TEST_CHARGE]
        (nominal,) = dc_flips(folder, osdi, [CARD])
        heights = {charge: limit - nominal[START_CODE] for charge, limit in limits.items()}
        lsb_vth = step([vth_cal - flip for flip in nominal])
        noise = NOISE_CHARGE / TEST_CHARGE * heights[TEST_CHARGE]

        single, voting, control = single_cases(heights), vote_cases(heights, noise), control_cases(heights)
        cases = single + voting + control
        for case, flips in zip(cases, dc_flips(folder, osdi, [case.pixel.card for case in cases])):
            case.levels = [vth_cal - flip for flip in flips]
            case.amplitude = heights[case.pixel.charge]

        # one injection per bit
        result = sar_array.simulate(folder, "single", [case.pixel for case in single], vth_cal,
                                    Sequence.search(False), search_stop(False), osdi, seed=SEED, require_done=False)
        check_searches(tally, "single", single, result)
        seconds = result.seconds

        # votes, with noisy pixels
        tolerances = [vote_tolerance(case.levels, case.amplitude, noise) if case.pixel.noise else 0
                      for case in voting]
        result = sar_array.simulate(folder, "votes", [case.pixel for case in voting], vth_cal,
                                    Sequence.search(True), search_stop(True), osdi, seed=SEED, require_done=False)
        check_searches(tally, "votes", voting, result, tolerances)
        seconds += result.seconds

        # CFG_LOAD and reset during searches
        sequence, samples, windows, last = control_sequence(rtl)
        result = sar_array.simulate(folder, "control", [case.pixel for case in control], vth_cal, sequence,
                                    search_stop(False, last), osdi,
                                    samples=[cycle_time(cycle) for cycle in samples.values()],
                                    windows=[(cycle_time(start), cycle_time(end)) for start, end in windows.values()],
                                    seed=SEED, require_done=False)
        check_control(tally, control, result, samples, windows)
        seconds += result.seconds
    except SpiceError as error:
        sys.exit(f"logic: {error}")

    print(f"vth_cal_v = {vth_cal:.6f}")
    print(f"pulse_height_lsb = {heights[TEST_CHARGE] / lsb_vth:.4f}")
    print(f"noise_lsb = {noise / lsb_vth:.4f}")
    print(f"vote_tolerance_codes = {max(tolerances)}")
    print(f"pixels = {len(cases)}")
    print(f"checks = {tally.checks}")
    print(f"failures = {tally.failures}")
    print(f"transient_seconds = {seconds:.1f}")
    print(f"seconds = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    main()
