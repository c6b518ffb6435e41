import numpy as np
import pytest

from leopix import tdc

PERIOD = 1.6e-9
STOP = 100e-9


def ideal_code(time, period=PERIOD):
    """Ring periods completed between a hit and the stopping edge."""
    return int(np.floor((STOP - time) / period))


def test_ring_period_is_the_mean_of_sixteen():
    edges = 3e-9 + PERIOD * np.arange(20) + 1e-12 * np.sin(np.arange(20))
    assert tdc.ring_period(edges) == pytest.approx(PERIOD, rel=1e-3)


@pytest.mark.parametrize("edges", [np.arange(10) * PERIOD, np.arange(20)[::-1] * PERIOD, []])
def test_ring_period_refuses_short_or_reversed_edges(edges):
    with pytest.raises(tdc.TdcError):
        tdc.ring_period(edges)


def test_code_edge_finds_the_step_within_its_halvings():
    calls = []

    def read(time):
        calls.append(time)
        return ideal_code(time)

    true_edge = STOP - 10 * PERIOD
    early, late = true_edge - 0.7e-9, true_edge + 0.6e-9
    edge = tdc.code_edge(read, early, late)
    assert abs(edge - true_edge) <= (late - early) / 2 ** tdc.HALVINGS
    assert len(calls) <= tdc.HALVINGS + 2
    assert len(set(calls)) == len(calls)


def test_code_edge_refuses_a_bracket_without_a_step():
    with pytest.raises(tdc.TdcError):
        tdc.code_edge(ideal_code, STOP - 10.8 * PERIOD, STOP - 10.2 * PERIOD)


def test_linearity_of_a_perfect_tdc():
    edges = 5e-9 + PERIOD * np.arange(17)
    result = tdc.linearity(edges)
    assert result["bin_mean"] == pytest.approx(PERIOD)
    assert result["dnl"] == pytest.approx(0, abs=1e-9)
    assert result["inl"] == pytest.approx(0, abs=1e-9)


def test_linearity_of_one_wide_bin():
    widths = np.full(16, PERIOD)
    widths[5] = 1.5 * PERIOD
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    result = tdc.linearity(edges[::-1])
    mean = widths.mean()
    assert result["bin_mean"] == pytest.approx(mean)
    assert result["bin_worst"] == pytest.approx(1.5 * PERIOD)
    assert result["dnl"] == pytest.approx(1.5 * PERIOD / mean - 1)
    assert 0.2 < result["inl"] < 0.5


def test_gray_codes_decode():
    assert [tdc.gray_to_binary(code) for code in (0, 1, 3, 2, 6, 7, 5, 4)] == list(range(8))
    assert tdc.gray_to_binary(0b100000000000) == 4095
    with pytest.raises(tdc.TdcError):
        tdc.gray_to_binary(-1)


def gray(value):
    return value ^ (value >> 1)


def reads_of(hits, period=PERIOD, lag=0.2e-9):
    """An ideal pixel whose ring starts lag after the hit: ToA is the count at the next clock edge, fToA the ring
    periods completed by then."""
    reads = []
    for hit in hits:
        count = int(np.floor((hit + lag) / tdc.CLOCK_PERIOD)) + 1
        reads.append((gray(count), int(np.floor((count * tdc.CLOCK_PERIOD - hit - lag) / period))))
    return reads


def test_reads_next_to_clock_edges_are_right_after_the_offset():
    lag = 0.2e-9
    edges = [STOP - lag - k * PERIOD for k in range(1, 15)]
    codes = [k for k in range(1, 15)]
    offset = tdc.offset(edges, codes, STOP / tdc.CLOCK_PERIOD, PERIOD)
    hits = [k * tdc.CLOCK_PERIOD + side for k in (3, 4, 5) for side in (-50e-12, 50e-12)]
    assert tdc.wrong_reads(hits, reads_of(hits, lag=lag), PERIOD, offset) == 0


def test_a_swapped_fine_time_sign_is_counted_wrong():
    lag = 0.2e-9
    edges = [STOP - lag - k * PERIOD for k in range(1, 15)]
    offset = tdc.offset(edges, list(range(1, 15)), STOP / tdc.CLOCK_PERIOD, PERIOD)
    hits = [k * tdc.CLOCK_PERIOD + 12e-9 for k in (3, 4, 5)]
    reads = [(toa, -ftoa) for toa, ftoa in reads_of(hits, lag=lag)]
    assert tdc.wrong_reads(hits, reads, PERIOD, offset) == 3


def test_missing_reads_fail():
    with pytest.raises(tdc.TdcError):
        tdc.wrong_reads([1e-9, 2e-9], [(1, 2)], PERIOD, 0.0)
    with pytest.raises(tdc.TdcError):
        tdc.offset([], [], 4, PERIOD)
