import math
import os
from pathlib import Path

import numpy as np
import pytest

from leopix import model

CASES = Path(__file__).resolve().parent / "cases"


def test_least_squares_solves_an_exact_system():
    rows = [[1.0, 2.0], [3.0, -1.0], [1.0, 1.0]]
    truth = [0.5, -2.0]
    rhs = [sum(a * b for a, b in zip(row, truth)) for row in rows]
    assert model.least_squares(rows, rhs) == pytest.approx(truth)


def test_least_squares_refuses_a_singular_system():
    with pytest.raises(model.ModelError):
        model.least_squares([[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]], [1.0, 2.0, 3.0])


def test_line_keeps_the_sign_of_the_slope():
    assert model.line([0.0, 1.0, 2.0], [1.0, -1.0, -3.0]) == pytest.approx((-2.0, 1.0))
    with pytest.raises(model.ModelError):
        model.line([1.0, 1.0], [0.0, 1.0])


def test_minimum_lies_inside_and_at_an_end():
    assert model.minimum(lambda x: (x - 2.0) ** 2, 0.0, 5.0) == pytest.approx(2.0, abs=1e-6)
    assert model.minimum(lambda x: x, 1.0, 3.0) == pytest.approx(1.0, abs=1e-6)


def pair_sweep(tail=28e-9, slope=0.055, m4_current=13.9e-9, origin=0.9):
    """VCSA over a leakage sweep: flat while M4 compensates, then n ln(I / (ik - I)) above the balance."""
    currents = [k * 0.5e-9 for k in range(80)]
    balance = origin - slope * math.log(m4_current / (tail - m4_current))
    vcsa = [origin if current <= m4_current else
            balance + slope * math.log(current / (tail - current)) if current < tail else 1.8
            for current in currents]
    return currents, vcsa


def test_pair_law_finds_tail_and_slope():
    currents, vcsa = pair_sweep()
    tail, slope = model.pair_law(currents, vcsa, 0.9)
    assert tail == pytest.approx(28e-9, rel=1e-3)
    assert slope == pytest.approx(0.055, rel=1e-3)


def test_pair_law_refuses_a_straight_line_and_a_flat_sweep():
    currents = [k * 1e-9 for k in range(40)]
    with pytest.raises(model.ModelError):
        model.pair_law(currents, [0.9 + 5e6 * current for current in currents], 0.9)
    with pytest.raises(model.ModelError):
        model.pair_law(currents, [0.9] * len(currents), 0.9)


def test_sink_law_finds_the_slope_voltage():
    currents = [k * 1e-9 for k in range(12)]
    voltages = [0.55 + 0.048 * math.log(1 - current / 13.9e-9) if current < 13.9e-9 else 0.0
                for current in currents]
    assert model.sink_law(currents, voltages, 13.9e-9) == pytest.approx(0.048, rel=1e-6)


def test_sink_law_refuses_a_rising_k_and_a_sweep_without_zero():
    currents = [k * 1e-9 for k in range(8)]
    with pytest.raises(model.ModelError):
        model.sink_law(currents, [0.55 - 0.048 * math.log(1 - current / 13.9e-9) for current in currents], 13.9e-9)
    with pytest.raises(model.ModelError):
        model.sink_law(currents[1:], [0.55] * 7, 13.9e-9)


# a small-signal CSA with the Krummenacher tail, as the model has it
CSA = {"g": 2.5e-7, "cf": 10.8e-15, "tau_rise": 15.6e-9, "tau_rise2": 4.9e-9, "total": 54e-15, "gate": 16.8e-15,
       "cl": 1.2e-12, "gm4": 2.9e-7, "error": 0.011}


def csa_response(frequencies, csa=CSA):
    g_left = csa["g"]
    g_right = g_left * (1 + csa["error"]) / (1 - csa["error"])
    impedances, tails, ks = [], [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        tail = (g_right + s * csa["gate"]) / (g_left + g_right + s * csa["total"])
        k = g_right * (tail - 1) / (s * csa["cl"])
        admittance = (g_left * tail - csa["gm4"] * k
                      + s * csa["cf"] * (1 + s * csa["tau_rise"] + s * s * csa["tau_rise"] * csa["tau_rise2"]))
        impedances.append(1 / admittance)
        tails.append(tail)
        ks.append(k)
    return impedances, tails, ks, g_left, g_right


FREQUENCIES = [10 ** (3 + k / 20) for k in range(121)]


def test_rise_fit_recovers_the_csa():
    impedances, tails, ks, g_left, _ = csa_response(FREQUENCIES)
    g, cf, tau_rise, tau_rise2 = model.rise_fit(FREQUENCIES, impedances, tails, ks, CSA["gm4"])
    assert g == pytest.approx(g_left, rel=1e-6)
    assert cf == pytest.approx(CSA["cf"], rel=1e-6)
    assert tau_rise == pytest.approx(CSA["tau_rise"], rel=1e-6)
    assert tau_rise2 == pytest.approx(CSA["tau_rise2"], rel=1e-6)


def test_rise_fit_refuses_an_inverted_response():
    impedances, tails, ks, _, _ = csa_response(FREQUENCIES)
    with pytest.raises(model.ModelError):
        model.rise_fit(FREQUENCIES, [-z for z in impedances], tails, ks, CSA["gm4"])


def test_tail_fit_recovers_both_capacitances():
    _, tails, _, g_left, g_right = csa_response(FREQUENCIES)
    c_tail, c_gate = model.tail_fit(FREQUENCIES, tails, g_left, g_right)
    assert c_tail == pytest.approx(CSA["total"] - CSA["gate"], rel=1e-6)
    assert c_gate == pytest.approx(CSA["gate"], rel=1e-6)


def test_k_capacitance_recovers_cl_and_refuses_a_resistor():
    _, tails, ks, _, g_right = csa_response(FREQUENCIES)
    assert model.k_capacitance(FREQUENCIES, tails, ks, g_right) == pytest.approx(CSA["cl"], rel=1e-6)
    resistive = [g_right * (tail - 1) / 1e-6 for tail in tails]
    with pytest.raises(model.ModelError):
        model.k_capacitance(FREQUENCIES, tails, resistive, g_right)


def test_single_pole_gain_and_time_constant():
    response = [0.86 / (1 + 2j * math.pi * frequency * 17e-9) for frequency in FREQUENCIES]
    gain, tau = model.single_pole(FREQUENCIES, response)
    assert gain == pytest.approx(0.86, rel=1e-9)
    assert tau == pytest.approx(17e-9, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.single_pole(FREQUENCIES, [0.86 / (1 - 2j * math.pi * frequency * 17e-9) for frequency in FREQUENCIES])


def test_first_stage_fit_separates_the_pole_and_the_pull():
    response = [1.006 / (1 + s * 4.1e-9 + s * 6e-9 / (1 + s * 47e-9))
                for s in (2j * math.pi * frequency for frequency in FREQUENCIES)]
    tau, loading = model.first_stage_fit(FREQUENCIES, response, 47e-9)
    assert tau == pytest.approx(4.1e-9, rel=1e-6)
    assert loading == pytest.approx(6e-9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.first_stage_fit(FREQUENCIES, [-value for value in response], 47e-9)


def test_follower_response_is_a_pole_when_small_and_slews_when_falling():
    times = [k * 0.1e-9 for k in range(2001)]
    small = model.follower_response(times, [1e-3] * len(times), 17e-9, 0.04)
    assert small[170] == pytest.approx(1e-3 * (1 - math.exp(-1)), rel=0.01)
    falling = model.follower_response(times, [-0.5] * len(times), 17e-9, 0.04)
    assert falling[100] == pytest.approx(-0.04 / 17e-9 * 10e-9, rel=0.01)


def test_follower_slope_recovers_the_slope_voltage():
    times = [k * 0.5e-9 for k in range(800)]
    vcsa = [0.9 + (0.3 * (1 - math.exp(-(t - 100e-9) / 10e-9)) * math.exp(-(t - 100e-9) / 200e-9) if t > 100e-9 else 0)
            for t in times]
    drive = [0.86 * (value - 0.9) for value in vcsa]
    start = next(k for k, t in enumerate(times) if t >= 100e-9)
    vsf = [0.4] * start + [0.4 + value for value in model.follower_response(times[start:], drive[start:], 17e-9, 0.042)]
    assert model.follower_slope(times, vcsa, vsf, 0.86, 17e-9) == pytest.approx(0.042, rel=0.02)


def test_fastest_rise_in_either_order():
    times = [k * 0.1e-9 for k in range(400)]
    early = [min(max(3e6 * (t - 5e-9), 0.0), 0.01) + min(max(1e6 * (t - 30e-9), 0.0), 0.002) for t in times]
    late = [min(max(1e6 * (t - 5e-9), 0.0), 0.002) + min(max(3e6 * (t - 30e-9), 0.0), 0.01) for t in times]
    assert model.fastest_rise(times, early) == pytest.approx(3e6, rel=1e-6)
    assert model.fastest_rise(times, late) == pytest.approx(3e6, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.fastest_rise(times, [-value for value in early])


def test_flip_on_a_known_sweep():
    at, follower, vsf, width, trip = model.flip(CASES / "model_flip.dat")
    assert at == pytest.approx(0.905, abs=1e-7)
    assert follower == pytest.approx(-0.372 + 0.859 * 0.905, abs=1e-7)
    assert vsf == pytest.approx(0.39976)
    assert width == pytest.approx(2 * 0.0008 * math.atanh(0.76) * 0.859, rel=0.01)
    assert trip == pytest.approx(-math.tanh(0.002 / 0.006), rel=1e-3)
    assert model.second_stage_flip(CASES / "model_flip.dat") == pytest.approx(0.903, abs=2e-6)


def test_flip_without_a_crossing_fails(tmp_path):
    rows = [" ".join(f"{value:g}" for value in (vth, 1.8, vth, 0.4, vth, 0.4, vth, 1.8, vth, 0.9, vth, 1.8))
            for vth in (0.90, 0.91, 0.92)]
    path = tmp_path / "flat.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError):
        model.flip(path)


def test_peak_error_is_a_size_in_percent():
    assert model.peak_error(0.1313, 0.125) == pytest.approx(5.04)
    assert model.peak_error(0.1187, 0.125) == pytest.approx(5.04)
    with pytest.raises(model.ModelError):
        model.peak_error(0.1, 0.0)


# card and build

def test_write_card_lists_every_parameter(tmp_path):
    path = tmp_path / "card.spice"
    model.write_card(path, {"cf": 1.08e-14, "vt16": -8.0e-3})
    lines = path.read_text().split("\n")
    assert lines[0] == ".model pixmod leopix_pixel"
    assert lines[1:3] == ["+ cf=1.080000e-14", "+ vt16=-8.000000e-03"]


def test_osdi_must_exist_and_be_newer_than_its_source(tmp_path, monkeypatch):
    source, binary = tmp_path / "pixel.va", tmp_path / "pixel.osdi"
    source.write_text("module\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    monkeypatch.setattr(model, "SOURCE", source)
    monkeypatch.setattr(model, "OSDI", binary)
    with pytest.raises(model.ModelError, match="make model"):
        model.osdi()
    binary.write_bytes(b"\0")
    os.utime(binary, (source.stat().st_mtime - 10, source.stat().st_mtime - 10))
    with pytest.raises(model.ModelError, match="older"):
        model.osdi()
    os.utime(binary, (source.stat().st_mtime + 10, source.stat().st_mtime + 10))
    assert model.osdi() == binary


def test_simulate_refuses_the_transient_fallback_and_a_missing_output(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run", lambda folder, name, text, minutes: "Note: Transient op started\n")
    with pytest.raises(model.ModelError, match="fallback"):
        model.simulate(tmp_path, "deck", "title\n")
    monkeypatch.setattr(model, "run", lambda folder, name, text, minutes: "peak = 1\n")
    (tmp_path / "stale.dat").write_text("1 2\n")
    with pytest.raises(model.ModelError, match="stale.dat"):
        model.simulate(tmp_path, "deck", "title\n", ["stale.dat"])


def test_decks_need_the_signoff_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(model.ModelError):
        model.transistor_deck("title", [], [])


# discriminator output: level shift and Schmitt trigger

def write_columns(path, xs, *columns):
    """A wrdata file of real vectors against xs."""
    path.write_text("\n".join(" ".join(f"{x:.12g} {column[k]:.12g}" for column in columns)
                              for k, x in enumerate(xs)) + "\n")


SHIFT = {"second_trip": -0.45, "shift_width": 0.17, "schmitt_rise": 0.65, "schmitt_fall": 0.40}


def ramp_file(path, rise=SHIFT["schmitt_rise"], fall=SHIFT["schmitt_fall"], come_back=True):
    """VTH up and back down through a flip: X moves 60 V/V with VTH, Z follows the level shift and HIT the
    Schmitt trigger, from high."""
    times = [k * 1e-9 for k in range(2001)]
    vth = [0.902 + 6e-3 * (1 - abs(t / 1e-6 - 1) if come_back else min(t / 1e-6, 1)) for t in times]
    x = [0.9 * (1 - SHIFT["second_trip"]) + 60 * (v - 0.905) for v in vth]
    positions = [1 - 2 * value / 1.8 for value in x]
    z = [1.8 * level for level in model.shift_level(positions, SHIFT["second_trip"], SHIFT["shift_width"], fall)]
    hit, state = [], 1.0
    for value in z:
        state = 1.0 if value / 1.8 > rise else 0.0 if value / 1.8 < fall else state
        hit.append(1.8 * state)
    vthf = [0.859 * v - 0.372 for v in vth]
    write_columns(path, times, hit, vthf, [0.4] * len(times), [1.8] * len(times), x, [1.8] * len(times), z, vth)


def test_schmitt_flips_reads_both_trips_and_the_level_shift(tmp_path):
    path = tmp_path / "ramp.dat"
    ramp_file(path)
    found = model.schmitt_flips(path)
    assert found["schmitt_fall"] == pytest.approx(SHIFT["schmitt_fall"], abs=0.01)
    assert found["schmitt_rise"] == pytest.approx(SHIFT["schmitt_rise"], abs=0.01)
    assert found["shift_width"] == pytest.approx(SHIFT["shift_width"], rel=1e-3)
    assert found["second_trip"] == pytest.approx(SHIFT["second_trip"], abs=2e-3)
    assert found["vth"] == pytest.approx(0.905, abs=2e-5)
    assert found["vsf"] - found["vthf"] == pytest.approx(0.4 - (0.859 * 0.905 - 0.372), abs=2e-5)


def test_schmitt_flips_refuses_a_ramp_that_flips_once_or_never_returns(tmp_path):
    path = tmp_path / "ramp.dat"
    ramp_file(path, rise=1.1)
    with pytest.raises(model.ModelError):
        model.schmitt_flips(path)
    ramp_file(path, come_back=False)
    with pytest.raises(model.ModelError):
        model.schmitt_flips(path)
    path.write_text("1 2 3\n")
    with pytest.raises(model.SpiceError):
        model.schmitt_flips(path)
    with pytest.raises(model.SpiceError):
        model.schmitt_flips(tmp_path / "missing.dat")


def test_schmitt_response_holds_its_state_between_the_trips():
    times = [k * 0.1e-9 for k in range(801)]
    z = [0.5 if t < 20e-9 else 0.7 if t < 40e-9 else 0.5 if t < 60e-9 else 0.3 for t in times]
    high = model.schmitt_response(times, z, 0.3e-9, 0.65, 0.40)
    assert high[150] < 0.01
    assert high[350] > 0.99
    assert high[550] > 0.99
    assert high[750] < 0.01


def test_fit_lag_recovers_a_time_constant():
    times = np.arange(0, 20e-9, 0.05e-9)
    start, rise, tau = 5e-9, 2e-9, 0.4e-9
    after = np.clip(times - start, 0, None)
    drive = np.clip(after / rise, 0, 1)
    measured = np.where(after < rise, after / rise - tau / rise * (1 - np.exp(-after / tau)),
                        1 - tau / rise * (np.exp(rise / tau) - 1) * np.exp(-after / tau))
    tau = model.fit_lag(times, measured,
                        lambda tau: model.lag_response(times, lambda value, at: np.interp(at, times, drive), tau, 0.0))
    assert tau == pytest.approx(0.4e-9, rel=0.02)


def test_output_delays_recover_both_stages():
    times = np.arange(90e-9, 160e-9, 0.02e-9)
    x = 0.9 * (1 - np.clip(-0.94 + 0.1e9 * (times - 100e-9), -0.94, 0.9))
    position = 1 - 2 * x / 1.8
    target = model.shift_level(position, SHIFT["second_trip"], SHIFT["shift_width"], SHIFT["schmitt_fall"])
    level = model.lag_response(times, lambda value, at: np.interp(at, times, target), 0.5e-9, target[0])
    high = model.schmitt_response(times, level, 0.3e-9, SHIFT["schmitt_rise"], SHIFT["schmitt_fall"])
    rail = np.full(len(times), 1.8)
    tau_shift, tau_schmitt = model.output_delays(times, x, 1.8 * level, 1.8 * high, rail, rail, SHIFT)
    assert tau_shift == pytest.approx(0.5e-9, rel=0.03)
    assert tau_schmitt == pytest.approx(0.3e-9, rel=0.03)


def test_edge_window_needs_a_whole_rise():
    times = [k * 1e-9 for k in range(300)]
    with pytest.raises(model.ModelError):
        model.edge_window(times, [0.5 if t > 150e-9 else 0.0 for t in times])
    with pytest.raises(model.ModelError):
        model.edge_window(times, [0.0] * len(times))


# VTHF against VSF

def test_coupling_fit_recovers_the_high_pass_and_refuses_a_low_pass():
    response = [0.07 * 2j * math.pi * f * 19e-9 / (1 + 2j * math.pi * f * 19e-9) for f in FREQUENCIES]
    couple, tau = model.coupling_fit(FREQUENCIES, response)
    assert couple == pytest.approx(0.07, rel=1e-6)
    assert tau == pytest.approx(19e-9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.coupling_fit(FREQUENCIES, [0.07 / (1 + 2j * math.pi * f * 19e-9) for f in FREQUENCIES])


# HIT edges

def edges_file(path, rises, width=50e-9):
    times = [k * 0.5e-9 for k in range(int(model.EDGE_STOP / 0.5e-9) + 1)]
    hit = [1.8 if any(rise <= t < rise + width for rise in rises) else 0.0 for t in times]
    write_columns(path, times, hit, [1.8] * len(times))


def test_hit_edges_after_each_hit(tmp_path):
    path = tmp_path / "edges.dat"
    delays = [38.6e-9, 34.2e-9, 29.2e-9]
    edges_file(path, [at + delay for (_, at), delay in zip(model.EDGE_HITS, delays)])
    assert model.hit_edges(path) == pytest.approx(delays, abs=0.3e-9)


def test_hit_edges_refuse_a_missing_a_double_and_an_early_pulse(tmp_path):
    path = tmp_path / "edges.dat"
    starts = [at for _, at in model.EDGE_HITS]
    edges_file(path, [starts[0] + 30e-9, starts[2] + 30e-9])
    with pytest.raises(model.ModelError, match="0 times"):
        model.hit_edges(path)
    edges_file(path, [starts[0] + 30e-9, starts[1] + 30e-9, starts[1] + 300e-9, starts[2] + 30e-9])
    with pytest.raises(model.ModelError, match="2 times"):
        model.hit_edges(path)
    edges_file(path, [at + 30e-9 for at in starts], width=1.2e-6)
    with pytest.raises(model.ModelError, match="high"):
        model.hit_edges(path)


def test_edge_error_is_the_worst_size():
    assert model.edge_error([36.3e-9, 31.5e-9, 26.0e-9], [38.7e-9, 34.3e-9, 29.2e-9]) == pytest.approx(3.2e-9)
    assert model.edge_error([39.0e-9], [38.0e-9]) == pytest.approx(1.0e-9)
    with pytest.raises(model.ModelError):
        model.edge_error([1e-9, 2e-9], [1e-9])


def test_edge_params_add_the_further_hits():
    lines = model.edge_params(0.955)
    assert lines[0] == ".param vth=0.955000"
    assert len(lines) == len(model.EDGE_HITS)
    assert "1.1e-06 0 1.101e-06 6.66667e-07" in lines[1]
    assert "2.66667e-06" in lines[2]
