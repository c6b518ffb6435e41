"""Measurements of the pixel's TDC: the ring's period, fToA code edges by bisection on the hit time, bin widths,
DNL, INL and reads of hits next to a CLK edge."""

import itertools
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import bisect

from leopix.spice import SpiceError, figures, need, run

CLOCK_PERIOD = 25e-9
BIN = 1.5625e-9
PERIODS = 16
FREE_PERIODS = 15
HALVINGS = 6
WRAPPED = -1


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


# Transistor runs

ROOT = Path(__file__).resolve().parent.parent
LOCK_AT = 3e-6
LOCK_VCTRL = 0.97
PHASE = 4e-9
RELEASE = 1e-9
DECISION = PHASE + CLOCK_PERIOD
SETTLE = 4e-9
BUS_SETTLE = 6e-9
PROBE = 10e-9
FREE_AFTER = 0.15e-9
NEAR_EDGE = (-50e-12, 50e-12)
HIGH = 0.9


def read_last_point(path):
    """Every vector of an ngspice ASCII raw file at its last point, by name."""
    path = Path(path)
    if not path.is_file():
        raise TdcError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise TdcError(f"{path.name} is not an ASCII raw file")
    numbers = " ".join(lines[values:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise TdcError(f"{path.name}: {len(numbers)} numbers for {points} points of {count} vectors")
    last = numbers[-(count + 1):]
    return {name: float(value) for name, value in zip(names, last[1:])}


def held_state(values):
    """.ic lines for the PLL and the column's VCTRL nets, from the lock run's last point."""
    nets = {}
    for name, value in values.items():
        # the kit's cells name their inner nets a_X_Y#, which hold the flops' state; m.* are the FETs' own nodes
        match = re.fullmatch(r"v\(([^()]+)\)", name)
        if not match or match.group(1).startswith("m."):
            continue
        net = match.group(1).lower()
        if net.startswith("xpll.") or net in ("vctrl", "vctrl_local", "div") or net.startswith("vpixel"):
            nets[net] = value
    if "vctrl" not in nets or len(nets) < 20:
        raise TdcError(f"the lock run held {len(nets)} PLL nets")
    return [f".ic v({net})={value:.9g}" for net, value in sorted(nets.items())]


def includes():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise TdcError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run it through signoff sim")
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice" / "col_pll.spice"}"',
            f'.include "{ROOT / "benches" / "tdc_pll.spice"}"']


def lock(folder):
    """Lock the PLL from VCTRL near its value, check the divided clock's last periods and keep the state."""
    control = ["save all", f"tran 50p {LOCK_AT:.6e} {LOCK_AT - 100e-9:.6e}",
               "meas tran first when v(DIV)=0.9 rise=1", "meas tran third when v(DIV)=0.9 rise=3",
               "let lock_period = (third - first) / 2", "print lock_period",
               "set filetype=ascii", "write lock.raw"]
    text = "\n".join(["leopix tdc: PLL lock", *includes(), ".option klu",
                      f".ic v(VCTRL)={LOCK_VCTRL} v(xpll.xfilter.VZ)={LOCK_VCTRL}",
                      ".control", *control, ".endc", ".end"]) + "\n"
    found = figures(run(folder, "lock", text, 20))
    (period,) = need(found, "lock_period")
    if abs(period / CLOCK_PERIOD - 1) > 0.005:
        raise TdcError(f"the PLL is not locked: DIV period {period * 1e9:.4f} ns")
    return held_state(read_last_point(Path(folder) / "lock.raw"))


def hit_control(name, read_at, bus):
    """One transient from the locked state: HIT's time, the deciding clock edge, the ring's edges and the code."""
    nodes = [f"xtdc.fine_time_{k}" for k in range(5)] + ([f"DATA{k}" for k in range(23)] if bus else [])
    return ([f"save v(HIT) v(RING) v(CLK) v(RUN) " + " ".join(f"v({node})" for node in nodes),
             f"tran 50p {read_at:.4e}",
             "meas tran hit_at when v(HIT)=0.9 rise=1", "meas tran clock_at when v(CLK)=0.9 rise=2",
             "print hit_at clock_at", f"wrdata {name}_ring.dat v(RING)",
             f"meas tran bit_run find v(RUN) at={read_at - 0.1e-9:.4e}"]
            + [f"meas tran bit_{node.replace('xtdc.', '').lower()} find v({node}) at={read_at - 0.1e-9:.4e}"
               for node in nodes])


def simulate_hit(folder, state, name, hit, bus=False):
    """The code (and the word on the bus) of a hit that starts at hit at the discriminator's input."""
    read_at = DECISION + (CLOCK_PERIOD + BUS_SETTLE if bus else SETTLE)
    params = [f".param thit={hit:.6e} trst={RELEASE:g}",
              f".param tsel={DECISION + CLOCK_PERIOD + 1e-9:.4e}" if bus else ".param tsel=1"]
    text = "\n".join([f"leopix tdc: {name}", *includes(), f'.include "{ROOT / "benches" / "tdc.spice"}"',
                      ".option klu", *params, *state, ".control", *hit_control(name, read_at, bus), ".endc",
                      ".end"]) + "\n"
    found = figures(run(folder, name, text, 20))
    hit_at, clock_at, run_level = need(found, "hit_at", "clock_at", "bit_run")
    fine = sum(int(value > HIGH) << k for k, value in enumerate(need(found, *[f"bit_fine_time_{k}" for k in range(5)])))
    word = sum(int(value > HIGH) << k for k, value in enumerate(need(found, *[f"bit_data{k}" for k in range(23)]))) \
        if bus else None
    return {"fine": fine, "word": word, "hit_at": hit_at, "clock_at": clock_at, "running": run_level > HIGH,
            "ring": ring_edges(Path(folder) / f"{name}_ring.dat")}


def ring_edges(path):
    """Rising crossings of RING through half the supply, interpolated, from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TdcError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise TdcError(f"{path.name}: no ring waveform")
    return crossings(data[:, 0], data[:, 1])


def crossings(times, level, threshold=HIGH, rising=True):
    """Times at which level crosses threshold, rising or falling, interpolated between points."""
    times = np.asarray(times, dtype=float)
    level = np.asarray(level, dtype=float)
    if times.shape != level.shape or len(times) < 2:
        raise TdcError("a waveform with fewer than two points or mismatched columns")
    if rising:
        index = np.flatnonzero((level[:-1] < threshold) & (level[1:] >= threshold))
    else:
        index = np.flatnonzero((level[:-1] >= threshold) & (level[1:] < threshold))
    slope = (level[index + 1] - level[index]) / (times[index + 1] - times[index])
    return times[index] + (threshold - level[index]) / slope


def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("tdc: SIGNOFF_DIR is not set")
    start = time.monotonic()
    # hit runs are independent once the lock is kept, so they go out to a pool of single-threaded ngspice runs
    jobs = int(os.environ.get("TDC_JOBS") or len(os.sched_getaffinity(0)))
    numbers = itertools.count(1)
    numbering = threading.Lock()
    try:
        state = lock(folder)

        def hit(name, at, bus=False):
            with numbering:
                number = next(numbers)
            return simulate_hit(folder, state, f"{name}_{number}", at, bus)

        # a probe for the discriminator's delay, then a hit just after the first clock edge, which runs the ring
        # for the whole cycle and gives its period
        probe = hit("probe", PROBE)
        delay = probe["hit_at"] - PROBE
        free_at = probe["clock_at"] - CLOCK_PERIOD + FREE_AFTER - delay
        # RING rests high and rises a whole period after RUN, so a cycle holds 16 rising edges and 15 periods
        free = hit("free", free_at)
        period = ring_period(free["ring"], FREE_PERIODS)

        # Hits one period apart from there, then each step between two of them found by bisection. A hit too close
        # to the deciding edge waits for the next one, and its ring still runs when the code is read: it reads as
        # WRAPPED, below every code.
        def code_of(read):
            return WRAPPED if read["running"] else read["fine"]

        def code(at):
            return code_of(hit("edge", at))

        def decided(at):
            return WRAPPED if hit("edge", at)["running"] else 0

        stimulus = [free_at + k * period for k in range(1, PERIODS + 1)]
        with ThreadPoolExecutor(jobs) as pool:
            reads = [free] + list(pool.map(lambda at: hit("grid", at), stimulus))
        codes = [code_of(read) for read in reads]
        stimulus = [free_at] + stimulus
        if codes[0] == WRAPPED or codes[-1] != WRAPPED or WRAPPED in codes[1:-1]:
            raise TdcError(f"the grid does not end with the one hit that waits for the next edge: {codes}")
        if any(later > earlier for earlier, later in zip(codes, codes[1:])):
            raise TdcError(f"the code rises with a later hit: {codes}")
        brackets, edge_codes = [], []
        for early, late, now, after in zip(stimulus[:-2], stimulus[1:-1], codes, codes[1:-1]):
            if now - after > 1:
                raise TdcError(f"two code steps between hits {early:.4e} and {late:.4e} s")
            if now != after:
                brackets.append((early, late))
                edge_codes.append(now)

        # the cycle's last step, the wrap, is where a hit moves from this edge's decision to the next one's
        with ThreadPoolExecutor(jobs) as pool:
            steps = [pool.submit(code_edge, code, *bracket) for bracket in brackets]
            last = pool.submit(code_edge, decided, stimulus[-2], stimulus[-1])
            edges = [step.result() + delay for step in steps]
            wrap = last.result()

        # a code step between the last grid hit that is decided and the wrap is found as well
        before_wrap = code(wrap - (stimulus[-1] - stimulus[-2]) / 2 ** HALVINGS)
        if before_wrap != codes[-2]:
            edges.append(code_edge(code, stimulus[-2], wrap) + delay)
            edge_codes.append(codes[-2])
        result = linearity(edges)
        time_offset = offset(edges + [wrap + delay], edge_codes + [before_wrap], 1, period)

        # hits next to the deciding edge, read on the bus
        with ThreadPoolExecutor(jobs) as pool:
            near = list(pool.map(lambda side: hit("near", probe["clock_at"] + side - delay, bus=True), NEAR_EDGE))
        words = [(read["word"] >> 11, (read["word"] >> 6) & 31) for read in near]
        wrong = wrong_reads([read["hit_at"] for read in near], words, period, time_offset)
    except (SpiceError, TdcError) as error:
        sys.exit(f"tdc: {error}")

    print(f"ring_period_ns = {period * 1e9:.5f}")
    print(f"code_edges = {len(edges) + 1}")
    print(f"last_bin_ns = {(wrap + delay - max(edges)) * 1e9:.5f}")
    print(f"bin_mean_ns = {result['bin_mean'] * 1e9:.5f}")
    print(f"bin_worst_ns = {result['bin_worst'] * 1e9:.5f}")
    print(f"dnl_bins = {result['dnl']:.4f}")
    print(f"inl_bins = {result['inl']:.4f}")
    print(f"hit_delay_ns = {delay * 1e9:.4f}")
    for side, read in zip(NEAR_EDGE, near):
        print(f"near_edge_{'before' if side < 0 else 'after'}_{abs(side) * 1e12:.0f}ps_offset_ps = "
              f"{(read['hit_at'] - probe['clock_at']) * 1e12:.1f}")
    print(f"wrong_reads = {wrong}")
    print(f"hit_runs = {next(numbers) - 1}")
    print(f"run_time_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
