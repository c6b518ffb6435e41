"""Serial decoding of the foot bench report."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import foot_report as report  # noqa: E402

PERIOD = 25e-9


def serial_trace(bits, start=3, cycles=40, step=0.25e-9):
    """CLK, DVALID and SOUT as the foot drives them: bit k is set up just after rising edge start + k."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, 1.8, 0.0)
    cycle = np.floor(time / PERIOD - 0.1).astype(int)
    index = cycle - start
    valid = (index >= 0) & (index < len(bits))
    sout = np.array([bits[k] if ok else 0 for k, ok in zip(index, valid)], dtype=float) * 1.8
    return time, clock, valid * 1.8, sout


def test_expected_bits_put_the_address_first():
    bits = report.expected_bits(10, 1)
    assert len(bits) == 27
    assert bits[:4] == [1, 0, 1, 0]
    assert bits[4:] == [0] * 22 + [1]


def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([0.0, 0.0, 1.8, 1.8])
    assert report.rising_edges(time, level) == pytest.approx([1.5])


def test_word_read_back_from_a_trace():
    sent = report.expected_bits(10, 5913750)
    time, clock, valid, sout = serial_trace(sent)
    valid_bits, data_bits = report.clocked_samples(time, clock, [valid, sout])
    read = report.words(valid_bits, data_bits)
    assert len(read) == 1
    assert sum(valid_bits) == 27
    assert report.word_errors(sent, read[0]) == 0


def test_a_flipped_bit_and_a_short_word_count():
    sent = report.expected_bits(3, 12345)
    received = list(sent)
    received[7] ^= 1
    assert report.word_errors(sent, received) == 1
    assert report.word_errors(sent, received[:-2]) == 3
    assert report.word_errors(sent, None) == 27


def test_two_runs_are_two_words():
    valid = [0, 1, 1, 0, 0, 1, 0]
    data = [1, 1, 0, 1, 1, 1, 0]
    assert report.words(valid, data) == [[1, 0], [1]]


def test_printed_figure_takes_the_last_value():
    log = "word_sent = 1.0000000000e+00\nnoise\nword_sent = 5.9137500000e+06\n"
    assert report.printed(log, "word_sent") == 5913750


def test_missing_figure_or_trace_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.printed("address_sent = 10\n", "word_sent")
    with pytest.raises(report.ReportError):
        report.read_trace(tmp_path / "foot.dat")
    (tmp_path / "run.log").write_text("word_sent = 5\naddress_sent = 10\n")
    with pytest.raises(report.ReportError):
        report.report(tmp_path)


def test_report_from_files(tmp_path, capsys):
    sent = report.expected_bits(10, 5913750)
    time, clock, valid, sout = serial_trace(sent)
    rows = np.column_stack([time, clock, valid, sout])
    header = "time v(CLK) v(DVALID) v(SOUT)\n"
    (tmp_path / "foot.dat").write_text(header + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows))
    (tmp_path / "run.log").write_text("word_sent = 5.9137500000e+06\naddress_sent = 1.0000000000e+01\n")
    report.report(tmp_path)
    out = capsys.readouterr().out
    assert "word_errors = 0" in out
    assert "dvalid_cycles = 27" in out
    assert "words = 1" in out
