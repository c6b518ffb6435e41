import statistics

import pytest

from leopix import blocks, spread

# thresholds at the pair, in volts over the VSF baseline, of a seed whose every bit is exactly 3 mV a code
EXACT = {16: 0.030, 0: 0.078, 1: 0.075, 2: 0.072, 4: 0.066, 8: 0.054}


def scaled(thresholds, lsb_scale=1.0, shift=0.0, bit_error=(0, 0.0)):
    """A seed's thresholds with its LSB scaled, all of them shifted, and one bit's weight off by a share."""
    bit, error = bit_error
    result = {}
    for code in EXACT:
        weight = sum((1 << k) * (1 + (error if k == bit else 0)) for k in range(5) if code >> k & 1)
        result[code] = EXACT[0] + shift - weight * 0.003 * lsb_scale
    return result


def test_bit_weights_are_each_bit_alone_from_code_zero():
    assert blocks.bit_weights(EXACT) == pytest.approx([0.003, 0.006, 0.012, 0.024, 0.048])


def test_sample_sigma_and_its_minimum():
    assert blocks.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(ValueError):
        blocks.sample_sigma([1.0])


def test_spread_separates_lsb_scale_from_bit_steps():
    # two seeds whose LSB differs by 10% in whole: no step error, an LSB sigma of 10% over root 2 of the mean
    draws = [(scaled(EXACT, 1.05), 1.0), (scaled(EXACT, 0.95), 1.0)]
    sigmas = blocks.spread(draws)
    assert sigmas["lsb"] == pytest.approx(statistics.stdev([1.05, 0.95]), rel=1e-6)
    for bit in range(5):
        assert sigmas[f"step_error{bit}"] == pytest.approx(0.0, abs=1e-9)
    assert sigmas["gain"] == pytest.approx(0.0)


def test_spread_finds_the_offset_and_one_bits_error():
    draws = [(scaled(EXACT, shift=0.01, bit_error=(0, 0.1)), 60e12), (scaled(EXACT, shift=-0.01), 66e12)]
    sigmas = blocks.spread(draws)
    assert sigmas["offset"] == pytest.approx(statistics.stdev([0.01 - 0.048, -0.01 - 0.048 * 1]), abs=2e-4)
    assert sigmas["step_error0"] > 5 * sigmas["step_error4"]
    assert sigmas["gain"] == pytest.approx(statistics.stdev([60 / 63, 66 / 63]))


def test_spread_needs_two_draws():
    with pytest.raises(ValueError):
        blocks.spread([(EXACT, 1.0)])


def test_noise_deck_parts_come_from_the_noise_bench():
    params, control = blocks.noise_deck_parts()
    assert any(line.startswith(".param") for line in params)
    assert any(line.startswith("noise ") for line in control)
    assert not any(".include" in line for line in params + control)


def test_dac_code_counts_from_code_16():
    card = {"step_error4": 0.1, "step_error0": -0.5}
    assert spread.dac_code(card, 16) == pytest.approx(0.0)
    assert spread.dac_code(card, 17) == pytest.approx(0.5)
    assert spread.dac_code(card, 15) == pytest.approx(14.5 - 17.6)
    assert spread.dac_code({}, 31) == pytest.approx(15)
    assert spread.dac_code({}, 0) == pytest.approx(-16)


HEIGHTS = {0.0: 0.001, 0.5e-15: 0.011, 1.0e-15: 0.021}


def test_charge_at_reads_the_table_in_either_order():
    assert spread.charge_at(HEIGHTS, 0.016) == pytest.approx(0.75e-15)
    reversed_table = dict(reversed(list(HEIGHTS.items())))
    assert spread.charge_at(reversed_table, 0.006) == pytest.approx(0.25e-15)


def test_charge_at_extends_the_ends_by_straight_lines():
    assert spread.charge_at(HEIGHTS, 0.031) == pytest.approx(1.5e-15)
    assert spread.charge_at(HEIGHTS, -0.009) == pytest.approx(-0.5e-15)


def test_charge_at_needs_rising_heights():
    with pytest.raises(spread.SpreadError):
        spread.charge_at({0.0: 0.01, 1e-15: 0.005}, 0.007)
    with pytest.raises(spread.SpreadError):
        spread.charge_at({0.0: 0.01}, 0.007)


def test_threshold_scales_the_margin_with_cf():
    # a pixel with twice the nominal cf has half the pulse, so the same margin takes twice the charge
    nominal = spread.threshold(HEIGHTS, 1.0, 0.989, {"cf": 10e-15}, 10e-15)
    doubled = spread.threshold(HEIGHTS, 1.0, 0.9945, {"cf": 20e-15}, 10e-15)
    assert nominal == pytest.approx(0.5e-15)
    assert doubled == pytest.approx(0.5e-15)
    # a higher flip leaves less margin, so a lower threshold
    assert spread.threshold(HEIGHTS, 1.0, 0.994, {"cf": 10e-15}, 10e-15) == pytest.approx(0.25e-15)


def test_worst_is_farthest_from_the_reference_in_either_order():
    assert spread.worst([0.60, 0.55, 0.70], 0.62) == 2
    assert spread.worst([0.70, 0.55, 0.60], 0.62) == 0
    assert spread.worst([0.58, 0.66], 0.62) == 0


def test_drawn_cards_follow_their_sigmas_and_the_seed():
    card = {"cf": 10e-15, "lsb": 3.5e-3, "offset": 0.0}
    sigmas = {"offset": 0.012, "lsb": 0.05, "gain": 0.0, **{f"step_error{bit}": 0.02 for bit in range(5)}}
    cards = spread.drawn_cards(card, sigmas, 2000)
    offsets = [drawn["offset"] for drawn in cards]
    assert statistics.stdev(offsets) == pytest.approx(0.012, rel=0.1)
    assert statistics.mean(drawn["lsb"] for drawn in cards) == pytest.approx(3.5e-3, rel=0.01)
    assert statistics.stdev(drawn["lsb"] for drawn in cards) == pytest.approx(0.05 * 3.5e-3, rel=0.1)
    assert all(drawn["cf"] == pytest.approx(10e-15) for drawn in cards)
    assert spread.drawn_cards(card, sigmas, 3) == spread.drawn_cards(card, sigmas, 3)
    assert spread.drawn_cards(card, sigmas, 3, seed=2) != spread.drawn_cards(card, sigmas, 3)


@pytest.mark.parametrize("text", ["1", "0", "-5", "many", "2.5"])
def test_pixel_count_needs_a_whole_number_of_two_or_more(monkeypatch, text):
    monkeypatch.setenv("SPREAD_PIXELS", text)
    with pytest.raises(spread.SpreadError):
        spread.pixel_count()


def test_pixel_count_defaults_and_reads(monkeypatch):
    monkeypatch.delenv("SPREAD_PIXELS", raising=False)
    assert spread.pixel_count() == spread.PIXELS
    monkeypatch.setenv("SPREAD_PIXELS", "1000")
    assert spread.pixel_count() == 1000
