import pytest

from leopix import trim


def test_crossing_finds_falling_and_rising_edges():
    xs = [0.0, 1.0, 2.0, 3.0]
    assert trim.crossing(xs, [2.0, 1.0, -1.0, -2.0], 0.0) == pytest.approx(1.5)
    assert trim.crossing(xs, [-2.0, -1.0, 3.0, 4.0], 0.0) == pytest.approx(1.25)


def test_crossing_without_one_fails():
    with pytest.raises(trim.TrimError):
        trim.crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 0.0)


def test_interpolate_inside_and_outside():
    assert trim.interpolate([0.0, 2.0], [10.0, 20.0], 0.5) == pytest.approx(12.5)
    with pytest.raises(trim.TrimError):
        trim.interpolate([0.0, 2.0], [10.0, 20.0], 3.0)


def test_thresholds_fall_as_the_follower_flips_higher():
    # a higher code flips at a higher VTHF, so less extra signal is needed
    assert trim.thresholds([0.40, 0.41], 0.45) == pytest.approx([0.05, 0.04])


def test_best_code_is_nearest_threshold():
    levels = [0.050 - 0.0025 * code for code in trim.CODES]
    assert trim.best_code(levels, 0.0401) == 4
    assert trim.best_code(levels, 0.0) == 20
    # a pulse far below every threshold takes the highest code, far above the lowest
    assert trim.best_code(levels, -1.0) == 31
    assert trim.best_code(levels, 1.0) == 0


def test_best_code_tie_takes_the_lower_code():
    levels = [0.050 - 0.0025 * code for code in trim.CODES]
    assert trim.best_code(levels, (levels[6] + levels[7]) / 2) == 6


def test_lsb_is_the_mean_step():
    levels = [0.050 - 0.0025 * code for code in trim.CODES]
    assert trim.lsb(levels) == pytest.approx(0.0025)
    assert trim.lsb([0.03, 0.02, 0.01]) == pytest.approx(0.01)


def test_code_of_reads_bit_four_first():
    assert trim.code_of(([1.8, 0.0, 0.0, 0.0, 1.8], 1.8)) == 17
    assert trim.code_of(([0.0, 0.0, 0.0, 1.8, 1.8], 1.8)) == 3
    assert trim.code_of(([0.05, 1.75, 1.79, 0.02, 0.0], 1.8)) == 12


def test_code_of_refuses_a_midway_bit_and_a_short_word():
    with pytest.raises(trim.TrimError):
        trim.code_of(([1.8, 0.9, 0.0, 0.0, 0.0], 1.8))
    with pytest.raises(trim.TrimError):
        trim.code_of(([1.8, 0.0, 0.0, 0.0], 1.8))


def test_charge_reads_femtocoulombs():
    assert trim.charge("0.6fC") == pytest.approx(0.6e-15)
    assert trim.charge("1.2f") == pytest.approx(1.2e-15)
    assert trim.charge("6e-16") == pytest.approx(0.6e-15)


def test_charge_refuses_garbled_and_out_of_range():
    for text in ("", "0.6pC", "fast", "-1fC", "9fC"):
        with pytest.raises(trim.TrimError):
            trim.charge(text)


# search timing

RTL_TIMING = """
  localparam int STEP_CYCLES   = 2;
  localparam int WAIT_STEPS    = 2;
  localparam int INJECT_STEPS  = 5;
  localparam int RECOVER_STEPS = 15;
"""


def test_trial_cycles_adds_the_three_phases():
    assert trim.trial_cycles(RTL_TIMING) == 44


def test_search_time_follows_the_trial():
    # start, three synchroniser cycles, five trials of 44 cycles and two cycles to spare, at 25 ns
    assert trim.search_time(RTL_TIMING) == pytest.approx(200e-9 + 225 * 25e-9)
    longer = RTL_TIMING.replace("= 15;", "= 30;")
    assert trim.search_time(longer) - trim.search_time(RTL_TIMING) == pytest.approx(5 * 30 * 25e-9)


def test_trial_cycles_refuses_a_missing_or_doubled_parameter():
    with pytest.raises(trim.TrimError, match="RECOVER_STEPS"):
        trim.trial_cycles(RTL_TIMING.replace("RECOVER_STEPS", "RECOVERY"))
    with pytest.raises(trim.TrimError, match="WAIT_STEPS"):
        trim.trial_cycles(RTL_TIMING + "  localparam int WAIT_STEPS = 5;\n")
    with pytest.raises(trim.TrimError, match="STEP_CYCLES"):
        trim.trial_cycles(RTL_TIMING.replace("STEP_CYCLES", "DIVIDE"))


def test_trial_phases_are_steps_times_the_division():
    assert trim.trial_phases(RTL_TIMING) == {"WAIT_CYCLES": 4, "INJECT_CYCLES": 10, "RECOVER_CYCLES": 30}


def test_search_time_reads_the_project_logic():
    text = (trim.ROOT / "rtl" / "trim_sar.sv").read_text()
    assert 1e-6 < trim.search_time(text) < 20e-6


# clock slew

def trapezoid(rise, fall, supply=1.8, period=25e-9, cycles=3, step=1e-12):
    """A clock from 0 to supply with linear edges of the given 0 to 100% times."""
    times, values = [], []
    steps = int(round(period / step))
    for k in range(cycles * steps):
        at = k * step
        phase = at % period
        if phase < 5e-9:
            value = 0.0
        elif phase < 5e-9 + rise:
            value = supply * (phase - 5e-9) / rise
        elif phase < 17.5e-9:
            value = supply
        elif phase < 17.5e-9 + fall:
            value = supply * (1 - (phase - 17.5e-9) / fall)
        else:
            value = 0.0
        times.append(at)
        values.append(value)
    return times, values


def test_edge_times_finds_rises_and_falls():
    edges = trim.edge_times([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.5, 0.0], 0.75)
    assert [direction for _, direction in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(0.75)
    assert edges[1][0] == pytest.approx(1.5)


def test_worst_slew_of_a_known_clock():
    # 20 to 80% of a linear edge is 0.6 of its full time
    times, values = trapezoid(1.0e-9, 0.5e-9)
    assert trim.worst_slew(times, values, 1.8) == pytest.approx(0.6e-9, rel=0.01)


def test_worst_slew_takes_the_slower_edge_in_either_order():
    slow_rise = trapezoid(1.0e-9, 0.2e-9)
    slow_fall = trapezoid(0.2e-9, 1.0e-9)
    assert trim.worst_slew(*slow_rise, 1.8) == pytest.approx(0.6e-9, rel=0.01)
    assert trim.worst_slew(*slow_fall, 1.8) == pytest.approx(0.6e-9, rel=0.01)


def test_worst_slew_takes_the_worst_cycle():
    first_times, first_values = trapezoid(0.3e-9, 0.3e-9, cycles=1)
    second_times, second_values = trapezoid(0.8e-9, 0.3e-9, cycles=1)
    times = first_times + [at + 25e-9 for at in second_times]
    assert trim.worst_slew(times, first_values + second_values, 1.8) == pytest.approx(0.48e-9, rel=0.01)
    times = second_times + [at + 25e-9 for at in first_times]
    assert trim.worst_slew(times, second_values + first_values, 1.8) == pytest.approx(0.48e-9, rel=0.01)


def test_worst_slew_refuses_a_flat_short_or_uneven_waveform():
    with pytest.raises(trim.TrimError):
        trim.worst_slew([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 0.0], 1.8)
    with pytest.raises(trim.TrimError):
        trim.worst_slew([0.0, 1.0], [0.0, 1.8], 1.8)
    with pytest.raises(trim.TrimError):
        trim.worst_slew([0.0, 1.0, 2.0], [0.0, 1.8], 1.8)
    with pytest.raises(trim.TrimError):
        trim.worst_slew([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8], 1.8)


def pulses(starts, width, supply=1.8, step=1e-9, stop=6e-6):
    times = [k * step for k in range(int(stop / step))]
    return times, [supply if any(start <= at < start + width for start in starts) else 0.0 for at in times]


def test_injection_error_of_exact_trials():
    phases = trim.trial_phases(RTL_TIMING)
    starts = [300e-9 + k * 44 * 25e-9 for k in range(5)]
    times, values = pulses(starts, 250e-9)
    assert trim.injection_error(times, values, 1.8, phases) < 1e-9


def test_injection_error_sees_a_skipped_count():
    phases = trim.trial_phases(RTL_TIMING)
    starts = [300e-9 + k * 44 * 25e-9 for k in range(5)]
    starts[3] += 25e-9
    times, values = pulses(starts, 250e-9)
    assert trim.injection_error(times, values, 1.8, phases) == pytest.approx(25e-9, abs=2e-9)


def test_injection_error_refuses_a_missing_pulse():
    times, values = pulses([300e-9 + k * 44 * 25e-9 for k in range(4)], 250e-9)
    with pytest.raises(trim.TrimError, match="INJ rose 4"):
        trim.injection_error(times, values, 1.8, trim.trial_phases(RTL_TIMING))


# code edges

def steps(changes, supply=1.8, step=0.5e-9, stop=6e-6):
    """A logic level from 0 that jumps at each of the given times."""
    times = [k * step for k in range(int(stop / step))]
    return times, [supply * (sum(at >= change for change in changes) % 2) for at in times]


def test_decisions_end_each_trial():
    phases = trim.trial_phases(RTL_TIMING)
    assert trim.decision_times([300e-9, 1400e-9], phases) == pytest.approx([300e-9 + 40 * 25e-9, 1400e-9 + 40 * 25e-9])


def test_code_edges_at_decisions_are_not_stray():
    decisions = [1.3e-6, 2.4e-6, 3.5e-6]
    times, bit4 = steps([2.4e-6 + 0.4e-9])
    _, bit3 = steps([1.3e-6 + 0.3e-9, 3.5e-6 + 0.6e-9])
    assert trim.stray_code_edges(times, [bit4, bit3], 1.8, decisions) == []


def test_a_flop_flipping_between_decisions_is_stray():
    decisions = [1.3e-6, 2.4e-6, 3.5e-6]
    times, bit4 = steps([2.4e-6 + 12.4e-9])
    _, bit3 = steps([1.3e-6, 1.9e-6])
    stray = trim.stray_code_edges(times, [bit4, bit3], 1.8, decisions)
    assert stray == pytest.approx([1.9e-6, 2.4124e-6], abs=0.5e-9)


def test_code_edges_refuse_a_short_bit():
    times, bit = steps([1.3e-6])
    with pytest.raises(trim.TrimError):
        trim.stray_code_edges(times, [bit[:-1]], 1.8, [1.3e-6])


PIXEL = """.subckt pixel VDDA VSSA IREF HIT
xbias VDDA VSSA IREF VBP bias
xlogic VDDD VSSD CLK
+ HIT INJ trim_sar
.ends
"""
DRIVE = """Iref vdda_src IREF_MASTER 1u
xdut VDDA VSSA IREF HIT pixel
xmaster VDDA VSSA IREF_MASTER IREF UNUSED2
+ UNUSED3 col_bias
Vclk clk_src 0 0
"""


def test_master_moves_in_ahead_of_the_logic():
    pixel, drive = trim.master_inside(PIXEL, DRIVE)
    lines = pixel.splitlines()
    assert lines[0] == ".global IREF_MASTER"
    assert lines.index("xmaster VDDA VSSA IREF_MASTER IREF UNUSED2") == lines.index("xlogic VDDD VSSD CLK") - 2
    assert lines.index("xbias VDDA VSSA IREF VBP bias") < lines.index("xmaster VDDA VSSA IREF_MASTER IREF UNUSED2")
    assert "xmaster" not in drive and "UNUSED3" not in drive
    assert drive == "Iref vdda_src IREF_MASTER 1u\nxdut VDDA VSSA IREF HIT pixel\nVclk clk_src 0 0\n"


def test_master_inside_needs_both_instances():
    with pytest.raises(trim.TrimError):
        trim.master_inside(PIXEL, DRIVE.replace("xmaster", "xother"))
    with pytest.raises(trim.TrimError):
        trim.master_inside(PIXEL.replace("xlogic", "xother"), DRIVE)
