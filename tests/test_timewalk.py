from pathlib import Path

import pytest

from leopix import model, timewalk

CASES = Path(__file__).resolve().parent / "cases"


def hit_wave(pulses, supply=1.8):
    """HIT at 0.1 ns steps over 1 us, high between each pair of times."""
    times = [k * 0.1e-9 for k in range(10001)]
    return times, [supply if any(rise <= t < fall for rise, fall in pulses) else 0.0 for t in times]


def test_pulse_finds_rise_and_fall():
    times, values = hit_wave([(130e-9, 480e-9)])
    rise, fall = timewalk.pulse(times, values, 1.8)
    assert rise == pytest.approx(130e-9, abs=0.1e-9)
    assert fall == pytest.approx(480e-9, abs=0.1e-9)


@pytest.mark.parametrize("pulses", [[], [(130e-9, 200e-9), (300e-9, 400e-9)], [(0.0, 50e-9), (130e-9, 400e-9)]])
def test_pulse_refuses_none_two_and_a_high_start(pulses):
    times, values = hit_wave(pulses)
    with pytest.raises(model.ModelError):
        timewalk.pulse(times, values, 1.8)


def test_walk_is_the_small_charge_less_the_large_in_any_order():
    rows = [(1.5, 33.5, 0.2), (8, 24.0, 0.68), (2, 29.0, 0.25)]
    assert timewalk.walk(rows) == pytest.approx(9.5)
    assert timewalk.walk(list(reversed(rows))) == pytest.approx(9.5)
    with pytest.raises(model.ModelError):
        timewalk.walk([(2, 29.0, 0.25), (8, 24.0, 0.68)])


def test_output_name_has_no_second_dot():
    assert timewalk.output_name(1.5) == "timewalk_1p5fc.dat"
    assert timewalk.output_name(10) == "timewalk_10fc.dat"


def test_table_round_trip(tmp_path):
    path = tmp_path / "timewalk.csv"
    timewalk.write_table(path, "tt_1v80_27c", [(1.5, 32.606, 0.1792), (8, 23.166, 0.6177)])
    assert timewalk.read_table(path) == [("tt_1v80_27c", 1.5, 32.606, 0.1792), ("tt_1v80_27c", 8.0, 23.166, 0.6177)]


def test_read_table_refuses_a_garbled_case_and_an_empty_table(tmp_path):
    with pytest.raises(model.ModelError):
        timewalk.read_table(CASES / "timewalk_garbled.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("corner,charge_fc,edge_ns,tot_us\n")
    with pytest.raises(model.ModelError):
        timewalk.read_table(empty)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("corner,charge_fc,tot_us,edge_ns\ntt_1v80_27c,2,0.2,28\n")
    with pytest.raises(model.ModelError):
        timewalk.read_table(wrong)


def test_collect_joins_the_corners(tmp_path):
    for corner, edge in (("ss_1v62_0c", 29.0), ("tt_1v80_27c", 28.2)):
        folder = tmp_path / "spec" / "timewalk" / corner
        folder.mkdir(parents=True)
        timewalk.write_table(folder / timewalk.TABLE, corner, [(2, edge, 0.22)])
    output = tmp_path / "timewalk.csv"
    assert timewalk.collect(tmp_path, output) == 2
    assert timewalk.read_table(output) == [("ss_1v62_0c", 2.0, 29.0, 0.22), ("tt_1v80_27c", 2.0, 28.2, 0.22)]
    with pytest.raises(model.ModelError):
        timewalk.collect(tmp_path / "spec" / "none", output)
