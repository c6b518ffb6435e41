"""Measurements of the pixel's TDC: the ring's period, fToA code edges by bisection on the hit time, bin widths,
DNL, INL and reads of hits next to a CLK edge."""

import numpy as np
from scipy.optimize import bisect

CLOCK_PERIOD = 25e-9
BIN = 1.5625e-9
PERIODS = 16
HALVINGS = 7


class TdcError(Exception):
    """A measurement whose input is missing, too short or inconsistent."""


def ring_period(edges, periods=PERIODS):
    """Mean period of a free-running ring over its first periods, from its rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < periods + 1:
        raise TdcError(f"{len(edges)} ring edges, need {periods + 1}")
    if not np.all(np.diff(edges[:periods + 1]) > 0):
        raise TdcError("ring edges out of order")
    return (edges[periods] - edges[0]) / periods


def code_edge(read_code, early, late, halvings=HALVINGS):
    """Hit time at which the fToA code drops from its value at early; read_code runs one hit and returns its code.

    The search is scipy's bisection bounded to halvings steps, so the edge is known to (late - early) / 2**halvings.
    """
    codes = {}

    # every hit time is simulated once, although scipy asks for both ends again
    def above(time):
        if time not in codes:
            codes[time] = read_code(time)
        return codes[time] - codes[early] + 0.5

    above(early)
    if above(late) > 0:
        raise TdcError(f"the code does not drop between {early:.4g} and {late:.4g} s")
    edge = bisect(above, early, late, xtol=1e-15, maxiter=halvings, disp=False)
    return edge


def bins(edges):
    """Bin widths from the code edges, in the order of hit time."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if len(edges) < 3:
        raise TdcError(f"{len(edges)} code edges, too few for a bin width")
    return np.diff(edges)


def linearity(edges):
    """Mean and worst bin width (s), and the largest DNL and INL in bins of the mean width.

    INL is each edge's distance from the least-squares line through all edges.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    widths = bins(edges)
    mean = widths.mean()
    dnl = widths / mean - 1
    index = np.arange(len(edges))
    line = np.polyval(np.polyfit(index, edges, 1), index)
    inl = (edges - line) / mean
    worst = widths[np.argmax(np.abs(widths - mean))]
    return {"bin_mean": mean, "bin_worst": worst, "dnl": float(np.max(np.abs(dnl))), "inl": float(np.max(np.abs(inl)))}


def gray_to_binary(code):
    value = int(code)
    if value < 0:
        raise TdcError(f"negative Gray code {code}")
    shift = value >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def hit_time(toa, ftoa, period, offset, clock=CLOCK_PERIOD):
    """Hit time of a read: ToA (Gray) clock periods less fToA ring periods, plus the offset found once."""
    return gray_to_binary(toa) * clock - ftoa * period + offset


def offset(edges, codes, stop_count, period, clock=CLOCK_PERIOD):
    """The fixed offset of hit_time from code edges found with the ring stopped at clock count stop_count.

    Edge k separates code codes[k] (the earlier hits) from codes[k] - 1. A read of code c then maps to the middle
    of its bin, half a period before the edge where c ends.
    """
    edges = np.asarray(edges, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(edges) == 0 or len(edges) != len(codes):
        raise TdcError("code edges and codes differ in number")
    ends = edges - (stop_count * clock - codes * period)
    return float(np.mean(ends)) - period / 2


def wrong_reads(hits, reads, period, offset_time, clock=CLOCK_PERIOD):
    """Reads whose hit time lies more than one bin from the true one; reads are (ToA as Gray, fToA) pairs."""
    if len(hits) == 0 or len(hits) != len(reads):
        raise TdcError("hits and reads differ in number")
    errors = [abs(hit_time(toa, ftoa, period, offset_time, clock) - hit) for hit, (toa, ftoa) in zip(hits, reads)]
    return sum(error > period for error in errors)
