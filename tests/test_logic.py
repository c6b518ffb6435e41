import pytest

from leopix import logic
from leopix.sar_array import Outputs, Result

# thresholds of 32 codes in VTH volts over the baseline, 4 mV a code, falling with the code
LEVELS = [0.070 - 0.004 * code for code in range(32)]


def test_best_code_is_the_nearest_threshold_on_either_side():
    assert logic.best_code(LEVELS, LEVELS[10] - 0.001) == 10
    assert logic.best_code(LEVELS, LEVELS[11] + 0.001) == 11
    assert logic.best_code(LEVELS, (LEVELS[10] + LEVELS[11]) / 2) == 10


def test_expected_code_rounds_as_the_sar_does():
    # the pulse between codes 10 and 11, nearer either one: the SAR keeps 10, the last code that stays quiet
    assert logic.expected_code(LEVELS, LEVELS[10] - 0.001) == 10
    assert logic.expected_code(LEVELS, LEVELS[11] + 0.001) == 10
    assert logic.expected_code(LEVELS, LEVELS[11] - 0.001) == 11


def test_expected_code_beyond_the_range():
    assert logic.expected_code(LEVELS, 1.0) == 0
    assert logic.expected_code(LEVELS, LEVELS[0] + 0.001) == 0
    assert logic.expected_code(LEVELS, -1.0) == 31
    assert logic.expected_code(LEVELS, LEVELS[31] - 0.001) == 31


def test_step_is_positive_when_thresholds_fall():
    assert logic.step(LEVELS) == pytest.approx(0.004)
    assert logic.step([0.03, 0.02, 0.01]) == pytest.approx(0.01)


def test_wrong_vote_known_values():
    # at the threshold every answer is a coin toss: four or more of eight go wrong in 163 of 256 cases
    assert logic.wrong_vote(0.0, 1.0) == pytest.approx(163 / 256)
    assert logic.wrong_vote(0.002, 0.001) == pytest.approx(logic.wrong_vote(-0.002, 0.001))
    assert logic.wrong_vote(0.002, 0.001) < logic.wrong_vote(0.001, 0.001)
    assert logic.wrong_vote(0.010, 0.001) < 1e-30


def test_vote_tolerance_grows_with_noise():
    middle = (LEVELS[10] + LEVELS[11]) / 2
    assert logic.vote_tolerance(LEVELS, middle, 0.0001) == 0
    assert logic.vote_tolerance(LEVELS, middle, 0.48 * 0.004) == 1
    assert logic.vote_tolerance(LEVELS, middle, 2 * 0.004) > 1


def test_a_pixel_at_the_top_has_no_code_above_to_miss():
    assert logic.vote_tolerance(LEVELS, -1.0, 0.48 * 0.004) == 0
    assert logic.vote_tolerance(LEVELS, 1.0, 0.48 * 0.004) == 0


def case(target, high_at_16=False):
    return logic.Case(f"target {target}", None, high_at_16, LEVELS, (LEVELS[target] + LEVELS[target + 1]) / 2)


def test_every_failed_check_is_counted(capsys):
    tally = logic.Tally()
    cases = [case(3), case(10), case(20)]
    final = [Outputs(3, True, False), Outputs(11, True, False), Outputs(20, False, False)]
    logic.check_searches(tally, "single", cases, Result(final, [], [], 0.0))
    assert (tally.checks, tally.failures) == (3, 2)
    printed = capsys.readouterr().out
    assert "FAIL single, target 10" in printed and "FAIL single, target 20" in printed
    assert "target 3" not in printed


def test_tolerance_admits_a_noisy_miss_of_one():
    tally = logic.Tally()
    final = [Outputs(11, True, False), Outputs(12, True, False)]
    logic.check_searches(tally, "votes", [case(10), case(10)], Result(final, [], [], 0.0), [1, 1])
    assert (tally.checks, tally.failures) == (2, 1)


def test_a_claimed_high_pixel_that_is_not_high_fails():
    tally = logic.Tally()
    logic.check_searches(tally, "single", [case(1, high_at_16=True)], Result([Outputs(1, True, False)], [], [], 0.0))
    assert (tally.checks, tally.failures) == (2, 1)


def test_control_stops_fall_inside_injections():
    sequence, samples, windows, last = logic.control_sequence(logic.sar_array.RTL)
    steps = sequence.steps["CFG_LOAD"]
    assert [level for _, level in steps] == [1, 0, 1, 0]
    load = dict(steps[:2])
    reset = [cycle for cycle, level in sequence.steps["RST_N"] if level == 0]
    assert len(reset) == 1
    assert samples["before load"] < min(load) < samples["load, CFG_CODE 5"] < max(load) < samples["after load"]
    assert samples["before reset"] < reset[0] < samples["in reset"] < samples["after reset"] < last
    assert windows["after load"][0] > max(load) and windows["after reset"][0] > reset[0]


def test_shortest_write_and_start_are_two_cycles():
    sequence, samples, windows, last = logic.control_sequence(logic.sar_array.RTL)
    (rise, _), (fall, _) = sequence.steps["CFG_LOAD"][2:]
    codes = dict(sequence.steps["CFG_CODE"])
    assert fall - rise == 2 and codes[fall - 1] == 19 and codes[fall + 2] == 0
    starts = sequence.steps["TRIM_START"][-2:]
    assert starts == [(last, 1), (last + 2, 0)]
    assert fall < samples["after short write"] < samples["before short start"] < last

