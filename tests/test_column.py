import re

import numpy as np
import pytest

from leopix import column
from leopix.tdc import gray_to_binary

STEP = 10e-12
PERIOD = 25e-9
RING = 1.5625e-9
HIT_RISE = 110e-9
HIT_FALL = 300e-9
SEND = 405e-9


def square(times, first_rise, period, high=1.8):
    phase = np.mod(times - first_rise, period)
    return np.where((times >= first_rise) & (phase < period / 2), high, 0.0)


def sent(times, word, start=SEND):
    """SOUT and DVALID of one word sent most significant bit first from start."""
    sout = np.zeros_like(times)
    dvalid = np.where((times >= start) & (times < start + 27 * PERIOD), 1.8, 0.0)
    for k in range(27):
        bit = (word >> (26 - k)) & 1
        inside = (times >= start + k * PERIOD) & (times < start + (k + 1) * PERIOD)
        sout[inside] = 1.8 * bit
    return sout, dvalid


def make_word(address, toa, ftoa, tot):
    return (address << 23) | (toa << 11) | (ftoa << 6) | tot


def column_table(word=None):
    """Waveforms of an ideal column run: the clock, the Gray TS, pixel 8's hit, ring and word."""
    times = np.arange(0, 1.15e-6, STEP)
    clock = square(times, 5e-9, PERIOD)
    falls = 5e-9 + PERIOD / 2 + PERIOD * np.arange(60)
    falls = falls[falls > 21e-9]
    count = np.searchsorted(falls, times, side="right")
    gray = count ^ (count >> 1)
    table = {"time": times, "v(clk)": clock}
    table.update({f"v(ts{k})": 1.8 * ((gray >> k) & 1) for k in range(12)})
    table.update({f"v(hit{k})": np.zeros_like(times) for k in (7, 9)})
    table["v(hit8)"] = np.where((times >= HIT_RISE) & (times < HIT_FALL), 1.8, 0.0)
    run_start, run_end = HIT_RISE + 0.2e-9, 130e-9 + 0.2e-9
    running = (times >= run_start) & (times < run_end)
    table["v(xp8.run)"] = np.where(running, 1.8, 0.0)
    table["v(xp8.ring)"] = np.where(running, 1.8 * (np.mod(times - run_start, RING) < RING / 2), 1.8)
    table["v(xp8.vctrl_local)"] = 0.971 + 0.01 * running
    if word is None:
        word = make_word(8, 6, 13, 6)
    table["v(sout)"], table["v(dvalid)"] = sent(times, word)
    for k in (7, 9):
        ring = 0.5e-3 * np.sin(2 * np.pi * times / RING) * running
        table[f"v(xp{k}.xpixel.xcore.vsf)"] = 0.9 + ring + 0.1e-3 * np.sin(2 * np.pi * times / PERIOD)
    return table


def test_crossings_interpolate_both_ways():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([0.0, 1.8, 1.8, 0.0])
    assert column.crossings(times, level) == pytest.approx([0.5])
    assert column.crossings(times, level, rising=False) == pytest.approx([2.5])


def test_count_pulses_counts_rising_edges():
    times = np.arange(0, 100e-9, STEP)
    assert column.count_pulses(times, square(times, 5e-9, 25e-9)) == 4
    assert column.count_pulses(times, np.zeros_like(times)) == 0


@pytest.mark.parametrize("word", [0, 1, make_word(8, 0xABC, 17, 63), (1 << 27) - 1])
def test_words_read_every_bit(word):
    times = np.arange(0, 1.2e-6, STEP)
    sout, dvalid = sent(times, word)
    assert column.words(times, sout, dvalid) == [word]


def test_words_refuse_a_short_dvalid():
    times = np.arange(0, 1.2e-6, STEP)
    sout, dvalid = sent(times, 5)
    dvalid[times > SEND + 20 * PERIOD] = 0
    with pytest.raises(column.ColumnError):
        column.words(times, sout, dvalid)


def test_words_refuse_a_mid_rail_bit():
    times = np.arange(0, 1.2e-6, STEP)
    sout, dvalid = sent(times, 0)
    sout[(times > SEND) & (times < SEND + PERIOD)] = 0.9
    with pytest.raises(column.ColumnError):
        column.words(times, sout, dvalid)


def test_split_word_follows_the_readout_table():
    assert column.split_word(make_word(8, 0x5A5, 16, 33)) == {"address": 8, "toa": 0x5A5, "ftoa": 16, "tot": 33}
    with pytest.raises(column.ColumnError):
        column.split_word(1 << 27)


def test_time_over_threshold_counts_edges_after_the_deciding_one():
    edges = [130e-9 + k * PERIOD for k in range(20)]
    assert column.time_over_threshold(edges, HIT_RISE, HIT_FALL) == 6
    assert column.time_over_threshold(edges, HIT_RISE, 140e-9) == 0
    assert column.time_over_threshold(edges, HIT_RISE, 1.0, limit=3) == 3


def test_peak_to_peak_takes_its_window_only():
    times = np.arange(0, 10e-9, STEP)
    level = np.where(times < 5e-9, 0.0, 1.0)
    assert column.peak_to_peak(times, level, 0, 4e-9) == 0
    assert column.peak_to_peak(times, level, 4e-9, 6e-9) == 1
    with pytest.raises(column.ColumnError):
        column.peak_to_peak(times, level, 20e-9, 30e-9)


def test_analyse_reads_an_ideal_run_right():
    result = column.analyse(column_table())
    assert result["hits_pixel8"] == 1 and result["hits_pixel7"] == 0 and result["hits_pixel9"] == 0
    # twelve edges while RUN is high and one as the ring, stopped in its low half, returns to rest
    assert result["expected"] == {"address": 8, "toa": 6, "ftoa": 13, "tot": 6}
    assert result["word_errors"] == 0
    assert gray_to_binary(result["word"]["toa"]) == 4
    assert abs(result["time_error"]) < RING
    assert result["period"] == pytest.approx(RING, rel=1e-3)
    assert result["crosstalk_7"] == pytest.approx(1.2e-3, abs=0.1e-3)
    assert result["quiet_7"] == pytest.approx(0.2e-3, abs=0.05e-3)
    assert result["vctrl_kick"] == pytest.approx(0.01)


@pytest.mark.parametrize("word", [make_word(7, 6, 13, 6), make_word(8, 7, 13, 6), make_word(8, 6, 12, 6),
                                  make_word(8, 6, 13, 5)])
def test_analyse_counts_a_wrong_field(word):
    assert column.analyse(column_table(word))["word_errors"] >= 1


def test_analyse_counts_a_missing_word():
    table = column_table()
    table["v(dvalid)"] = np.zeros_like(table["time"])
    result = column.analyse(table)
    assert result["words"] == 0 and result["word_errors"] == 1


def test_read_table_by_name(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text(" time v(a) v(b)\n0 1 2\n1 3 4\n2 5 6\n")
    table = column.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"].tolist() == [2, 4, 6]
    with pytest.raises(column.ColumnError):
        column.read_table(tmp_path / "missing.dat")


def test_quiet_logic_ports_fit_the_shim():
    text, inputs, outputs = column.quiet_logic()
    widths = [int(width) + 1 for width in re.findall(r"logic \[(\d+):0\]", text.split(");")[0])]
    assert max(widths) <= 32
    assert sum(widths) == len(inputs) + len(outputs) < 390
    assert len(set(inputs)) == len(inputs) and len(set(outputs)) == len(outputs)
    assert text.count("trim_sar trim") == text.count("pixel_tdc tdc") == len(column.QUIET) == 13
    # each port's highest bit comes first, as d_cosim maps them
    assert inputs[:2] == ["ts11", "ts10"] and outputs[-1] == "word0"


def test_deck_holds_every_pixel_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = column.column_deck(0.95, "column_quiet.vvp")
    assert sorted(int(k) for k in re.findall(r"(?m)^xp(\d+) ", deck)) == [7, 8, 9]
    assert len(re.findall(r"(?m)^xq\d+ ", deck)) == 13
    assert len(re.findall(r"(?m)^xdrive", deck)) == 13 * 23
    assert deck.count(" null quietlogic") == 1
