"""Foot bench report: the words at SOUT, read on CLK's rising edges while DVALID is high, against the word sent."""

import os
import re
import sys
from pathlib import Path

import numpy as np

WORD_BITS = 23
ADDRESS_BITS = 4
HIGH = 0.9
# a receiver samples just before each rising edge, where the foot's registers have settled
SETUP = 1e-9


class ReportError(Exception):
    pass


def read_trace(path):
    """Time and the named columns of a wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path.name} is missing")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise ReportError(f"{path.name} holds no trace")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def rising_edges(time, level, threshold=HIGH):
    """Times at which level rises through threshold, interpolated."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    rising = np.flatnonzero((level[:-1] < threshold) & (level[1:] >= threshold))
    return time[rising] + (threshold - level[rising]) * (time[rising + 1] - time[rising]) / (
        level[rising + 1] - level[rising])


def clocked_samples(time, clock, signals, setup=SETUP, threshold=HIGH):
    """Each signal as a list of bits, sampled setup before every rising clock edge."""
    edges = rising_edges(time, clock, threshold) - setup
    edges = edges[edges >= time[0]]
    return [list(np.interp(edges, time, signal) > threshold) for signal in signals]


def words(valid, data):
    """The runs of data bits under valid, in order."""
    found, current = [], None
    for flag, bit in zip(valid, data):
        if flag:
            current = [] if current is None else current
            current.append(int(bit))
        elif current is not None:
            found.append(current)
            current = None
    if current is not None:
        found.append(current)
    return found


def expected_bits(address, word):
    """The word as the foot sends it: the pixel's address, then the pixel's word, most significant first."""
    value = (address << WORD_BITS) | word
    width = ADDRESS_BITS + WORD_BITS
    return [(value >> (width - 1 - k)) & 1 for k in range(width)]


def word_errors(expected, received):
    """Bits that differ, with each bit missing or extra counted as one."""
    if received is None:
        return len(expected)
    wrong = sum(a != b for a, b in zip(expected, received))
    return wrong + abs(len(expected) - len(received))


def printed(log, name):
    """A figure the deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        raise ReportError(f"the deck printed no {name}")
    return float(found[-1])


def report(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ReportError("run.log is missing")
    text = log.read_text(errors="replace")
    word, address = printed(text, "word_sent"), printed(text, "address_sent")
    if word != int(word) or not 0 <= word < 2 ** WORD_BITS or address != int(address) or not 0 <= address < 16:
        raise ReportError(f"word {word} or address {address} out of range")

    trace = read_trace(folder / "foot.dat")
    for name in ("v(clk)", "v(dvalid)", "v(sout)"):
        if name not in trace:
            raise ReportError(f"foot.dat has no {name}")
    valid, data = clocked_samples(trace["time"], trace["v(clk)"], [trace["v(dvalid)"], trace["v(sout)"]])
    if not valid:
        raise ReportError("no rising CLK edge in foot.dat")
    read = words(valid, data)

    expected = expected_bits(int(address), int(word))
    received = read[0] if read else None
    if received is not None:
        print("word at SOUT  " + "".join(map(str, received)))
    print("word sent     " + "".join(map(str, expected)))
    print(f"words = {len(read)}")
    print(f"dvalid_cycles = {sum(valid)}")
    print(f"word_errors = {word_errors(expected, received)}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("foot_report: SIGNOFF_DIR is not set")
    try:
        report(folder)
    except ReportError as error:
        sys.exit(f"foot_report: {error}")


if __name__ == "__main__":
    main()
