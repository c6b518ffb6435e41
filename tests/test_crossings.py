import pytest

from leopix import crossings

OUTPUT = """\
leakage ss_1v98_0c temp=70: baseline_0na=0.39326, baseline_2na=0.39337, baseline_shift_mv=0.1074, flip=0.89..0.90, gone=none
row baseline_shift, met on the schematic: 0.1074027 mV (at most 25) at ss_1v98_0c temp=70
row tot_8fc, missed on the schematic: 2.4 us (at most 2) at ss_1v98_0c
row stability, not measured: 1 of 1 runs gave no value: at ss_1v98_0c, no line 'phase_margin_deg = number' was printed
"""


def test_figures_skip_ranges_and_none():
    figures = crossings.figure_lines(OUTPUT, "leakage")
    assert figures == {"baseline_0na": 0.39326, "baseline_2na": 0.39337, "baseline_shift_mv": 0.1074}
    assert crossings.figure_lines(OUTPUT, "tot") == {}


def test_rows_met_missed_and_not_measured():
    assert crossings.row_results(OUTPUT) == {
        "baseline_shift": "met", "tot_8fc": "missed", "stability": "failed to run"}


def test_noise_gain_from_its_own_transient():
    figures = crossings.derived("noise", {"peak": 0.49089, "baseline": 0.36754})
    assert figures["charge_gain_mv_fc"] == pytest.approx(61.675)


def test_trial_limits_from_the_logic(tmp_path):
    rtl = tmp_path / "trim_sar.sv"
    rtl.write_text("localparam int STEP_CYCLES = 2;\nlocalparam int WAIT_STEPS = 4;\n"
                   "localparam int INJECT_STEPS = 5;\nlocalparam int RECOVER_STEPS = 13;\n")
    rules = crossings.rule_limits({"charge_gain": (50, 90)}, crossings.trial_cycles(rtl))
    assert rules["wait"] == (None, 200)
    assert rules["inject"] == (None, 200)
    assert rules["recover"] == (None, 850)
    rtl.write_text("localparam int STEP_CYCLES = 2;\nlocalparam int WAIT_STEPS = 4;\n")
    with pytest.raises(crossings.CrossingError):
        crossings.trial_cycles(rtl)


def test_judge_missing_figure_fails_and_bounds_hold_both_sides():
    rules = {"rows": {"enc": (None, 200)}, "charge_gain": (50, 90)}
    enc = crossings.Check("csa", "noise", "enc_e", row="enc")
    assert crossings.judge(enc, {}, {"enc": "met"}, rules)[2] == "failed to run"
    assert crossings.judge(enc, {"enc_e": 150}, {}, rules)[2] == "failed to run"
    assert crossings.judge(enc, {"enc_e": 150}, {"enc": "met"}, rules) == (150, "at most 200", "met")
    gain = crossings.Check("csa", "noise", "charge_gain_mv_fc", rule="charge_gain")
    assert crossings.judge(gain, {"charge_gain_mv_fc": 49.9}, {}, rules)[2] == "missed"
    assert crossings.judge(gain, {"charge_gain_mv_fc": 90.1}, {}, rules)[2] == "missed"
    assert crossings.judge(gain, {"charge_gain_mv_fc": 70}, {}, rules)[2] == "met"
    assert crossings.judge(gain, {}, {}, rules)[2] == "failed to run"


def test_fallbacks_counted_and_transient_op_fails():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n")
    assert crossings.fallbacks(log) == {"Warning: Dynamic gmin stepping failed": 2}
    assert not crossings.lost_operating_point(log)
    assert crossings.lost_operating_point(log + "Warning: source stepping failed\nNote: Transient op started\n")


def test_code_steps_judged_strictly_and_missing_codes_fail():
    rules = {"none_missing": (0, 0), "in_order": (0, None)}
    steps = crossings.Check("dac5", "discriminator", "code_step_min_lsb", rule="in_order")
    assert crossings.judge(steps, {"code_step_min_lsb": 0.4}, {}, rules)[2] == "met"
    assert crossings.judge(steps, {"code_step_min_lsb": 0.0}, {}, rules)[2] == "missed"
    assert crossings.judge(steps, {"code_step_min_lsb": -0.7}, {}, rules)[2] == "missed"
    missing = crossings.Check("dac5", "discriminator", "codes_missing", rule="none_missing")
    assert crossings.judge(missing, {"codes_missing": 0}, {}, rules)[2] == "met"
    assert crossings.judge(missing, {"codes_missing": 2}, {}, rules)[2] == "missed"
    assert crossings.judge(missing, {}, {}, rules)[2] == "failed to run"
