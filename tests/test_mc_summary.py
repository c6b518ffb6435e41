import pytest

from leopix import mc_summary

NOMINAL = {"vth_cal_v": 0.94, "nominal_gain_mv_fc": 60.0, "nominal_lsb_mv": 3.0, "nominal_threshold_fc": 0.55,
           "trim_range_fc": 1.55}


def seed(threshold, gain=60.0, baseline=360.0):
    return {**NOMINAL, "threshold_fc": threshold, "threshold_mv": threshold * gain, "charge_gain_mv_fc": gain,
            "baseline_mv": baseline, "vcsa_baseline_mv": 900.0, "vthf_mv": 400.0, "seconds": 80.0}


def log_text(found):
    return "".join(f"{name} = {value}\n" for name, value in found.items())


def test_spread_is_the_sample_sigma():
    mean, sigma = mc_summary.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944)


def test_spread_needs_two_values():
    with pytest.raises(ValueError):
        mc_summary.spread([1.0])


def test_worst_is_farthest_from_the_reference_in_either_order():
    assert mc_summary.worst([0.50, 0.20, 0.70], 0.55) == 1
    assert mc_summary.worst([0.70, 0.20, 0.50], 0.55) == 1
    assert mc_summary.worst([0.50, 0.95, 0.20], 0.55) == 1
    assert mc_summary.worst([0.20, 0.95, 0.50], 0.55) == 1


def test_worst_tie_takes_the_first():
    assert mc_summary.worst([0.45, 0.65], 0.55) == 0


def test_share_of_the_trim_range():
    # 9.6 sigma of 0.1 fC over a 1.92 fC range is a half
    assert mc_summary.share(0.1, 1.92) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        mc_summary.share(0.1, 0.0)


def test_read_seed_takes_every_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_text(seed(0.61)))
    assert mc_summary.read_seed(path)["threshold_fc"] == pytest.approx(0.61)


def test_read_seed_fails_on_a_missing_figure_or_log(tmp_path):
    path = tmp_path / "command.log"
    found = seed(0.61)
    del found["baseline_mv"]
    path.write_text(log_text(found) + "mc: seed: ngspice failed\n")
    with pytest.raises(mc_summary.SeedError, match="baseline_mv.*ngspice failed"):
        mc_summary.read_seed(path)
    path.write_text("threshold_fc = garbled\n")
    with pytest.raises(mc_summary.SeedError):
        mc_summary.read_seed(path)
    with pytest.raises(mc_summary.SeedError, match="no log"):
        mc_summary.read_seed(tmp_path / "absent.log")


def test_report_lists_a_failed_seed_and_is_incomplete():
    seeds = {1: seed(0.50), 2: mc_summary.SeedError("mc: forced"), 3: seed(0.70)}
    lines, complete = mc_summary.report(seeds, "tt_1v80_27c", "build")
    assert not complete
    assert "| 2 | failed: mc: forced | | | | |" in lines
    assert "seeds_failed = 1" in lines
    assert "threshold_mean_fc = 0.6000" in lines
    assert "worst_seed = 3" in lines
    # sigma 0.1414 fC, 9.6 sigma over 1.55 fC
    assert "range_share_pct = 87.6" in lines
    # VTHF less VSF is 40 mV, less 30 and 42 mV of threshold at the pair
    assert "pair_offset_sigma_mv = 8.485" in lines


def test_report_of_whole_run_is_complete():
    lines, complete = mc_summary.report({1: seed(0.50), 2: seed(0.60)}, "tt_1v80_27c", "build")
    assert complete
    assert "seeds_failed = 0" in lines


def test_report_refuses_seeds_that_disagree_on_the_nominal_pixel():
    other = seed(0.60)
    other["vth_cal_v"] = 0.95
    with pytest.raises(mc_summary.SeedError, match="vth_cal_v"):
        mc_summary.report({1: seed(0.50), 2: other}, "tt_1v80_27c", "build")


def test_report_with_one_seed_left_has_no_spread():
    lines, complete = mc_summary.report({1: seed(0.50), 2: mc_summary.SeedError("mc: forced")}, "tt_1v80_27c", "build")
    assert not complete
    assert "too few seeds ran for a spread" in lines
