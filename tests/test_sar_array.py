import re
from pathlib import Path

import pytest

from leopix import logic, sar_array
from leopix.logic import CARD
from leopix.spice import SpiceError, figures

CASE = Path(__file__).resolve().parent / "cases" / "sar_array_two_pixels.log"


def case_log():
    return CASE.read_text()


def test_reads_every_pixel_of_a_log():
    found = figures(case_log())
    sample, final = (sar_array.read_outputs(found, 2, k) for k in range(2))
    assert [outputs.code for outputs in final] == [21, 6]
    assert all(outputs.done and not outputs.inject for outputs in final)
    assert [outputs.code for outputs in sample] == [16, 16]
    assert all(outputs.inject and not outputs.done for outputs in sample)
    activity = sar_array.read_activity(found, 2, 0)
    assert [(window.inject, window.done) for window in activity] == [(True, False), (False, True)]


def test_a_missing_output_fails():
    text = "\n".join(line for line in case_log().split("\n") if not line.startswith("s1_1_code3"))
    with pytest.raises(sar_array.ArrayError, match="s1_1_code3"):
        sar_array.read_outputs(figures(text), 2, 1)


@pytest.mark.parametrize("value", ["9.000000e-01", "2.500000e+00", "-4.000000e-01"])
def test_an_undecided_or_impossible_level_fails(value):
    text = re.sub(r"(?m)^(s1_0_code2\s*=\s*)\S+", rf"\g<1>{value}", case_log())
    with pytest.raises(sar_array.ArrayError, match="s1_0_code2"):
        sar_array.read_outputs(figures(text), 2, 1)


def test_wrapper_ports_fit_the_shim_and_list_their_highest_bit_first():
    for count in (1, 4, 5, 33, 40):
        text, inputs, outputs = sar_array.wrapper(count)
        widths = [int(high) + 1 for high in re.findall(r"logic \[(\d+):0\]", text)]
        assert max(widths) <= 32
        assert sum(widths) == len(inputs) + len(outputs) == 10 + 8 * count
    _, inputs, outputs = sar_array.wrapper(5)
    assert inputs == ["cfg4", "cfg3", "cfg2", "cfg1", "cfg0", "load", "votes", "start", "rst_n", "clk",
                      "hit4", "hit3", "hit2", "hit1", "hit0"]
    assert outputs[:7] == ["code4_3", "code3_3", "code2_3", "code1_3", "code0_3", "done_3", "inj_3"]
    assert outputs[-7:] == ["code4_4", "code3_4", "code2_4", "code1_4", "code0_4", "done_4", "inj_4"]


def test_control_levels_move_at_falling_clock_edges():
    assert sar_array.pwl([(sar_array.cycle_time(2), 1), (sar_array.cycle_time(4), 0)]) == \
        "0 0 6.25e-08 0 6.35e-08 1.8 1.125e-07 1.8 1.135e-07 0"
    lines = sar_array.control_sources(sar_array.Sequence().add("CFG_CODE", 0, 5))
    assert "vcfg0 cfg0 0 pwl(0 0 1.25e-08 0 1.35e-08 1.8)" in lines
    assert "vcfg1 cfg1 0 pwl(0 0 1.25e-08 0 1.35e-08 0)" in lines
    with pytest.raises(sar_array.ArrayError):
        sar_array.Sequence().add("CFG_DATA", 0, 1)


def test_search_length_follows_the_trial_phases():
    rtl = ("localparam int STEP_CYCLES = 4;\nlocalparam int WAIT_STEPS = 2;\nlocalparam int INJECT_STEPS = 2;\n"
           "localparam int RECOVER_STEPS = 7;\n")
    assert sar_array.search_cycles(rtl, False) == 3 + 5 * 44
    assert sar_array.search_cycles(rtl, True) == 3 + 40 * 44
    with pytest.raises(SpiceError, match="WAIT_STEPS"):
        sar_array.search_cycles(rtl.replace("WAIT", "SETTLE"), False)


def test_test_charge_sets_vcalh():
    assert sar_array.Pixel(CARD, 0.6e-15).vcalh() == pytest.approx(0.6 + 0.6e-15 / 5.12e-15)
    assert sar_array.Pixel(dict(CARD, cinj=6e-15), 0.3e-15).vcalh() == pytest.approx(0.65)


def test_pixels_split_over_decks_keep_their_order(tmp_path, monkeypatch):
    # one pixel a deck, so the merge is tested too
    monkeypatch.setattr(sar_array, "DECK_PIXELS", 1)
    osdi = sar_array.build_model(tmp_path)
    vth = logic.fire_limits(tmp_path, osdi, [0.6e-15])[0.6e-15]
    pixels = [sar_array.Pixel(dict(CARD, offset=(target - 15.5) * CARD["lsb"])) for target in (26, 5)]
    result = sar_array.simulate(tmp_path, "two", pixels, vth, sar_array.Sequence.search(False),
                                sar_array.search_stop(False), osdi)
    assert [outputs.code for outputs in result.final] == [26, 5]
    assert (tmp_path / "two_0.log").exists() and (tmp_path / "two_1.log").exists()


def test_a_search_cut_short_fails(tmp_path):
    osdi = sar_array.build_model(tmp_path)
    pixels = [sar_array.Pixel(dict(CARD, offset=0.5 * CARD["lsb"]))]
    with pytest.raises(sar_array.ArrayError, match="TRIM_DONE still low"):
        sar_array.simulate(tmp_path, "short", pixels, 0.5367, sar_array.Sequence.search(False),
                           sar_array.search_stop(False) / 2, osdi)
