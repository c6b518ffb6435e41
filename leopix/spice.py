"""One ngspice deck run in its folder, its log checked and its printed figures read: the part every bench
command shares."""

import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# log lines after which a run is not read: ngspice's own errors, a stopped transient, a file or model it did not
# find, and what d_cosim and Icarus print when the logic did not run as built
ERRORS = re.compile(r"(?i)^\s*(error\b|.*\berror:)|simulation\(s\) aborted|timestep too small|\bfatal\b|"
                    r"can't find|cannot open|could not|no such file|unknown (?:model|subckt|device)|"
                    r"icarus shim failed|can not be reused|mismatched xspice|event is in the past|impossible delay")
# printed when no operating point converged and the transient started from one of its own
FALLBACK = "Transient op started"


class SpiceError(Exception):
    """A deck that did not run cleanly, or printed less than its bench reads."""


def require(tool):
    path = shutil.which(tool)
    if not path:
        raise SpiceError(f"{tool} is not on PATH")
    return path


def figures(text):
    """Every 'name = number' line (a max or min measure adds 'at= time'), the last value of each name."""
    return {name.lower(): float(value)
            for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s+at\s*=.*)?\s*$", text)}


def need(found, *names):
    """The values of names in found, in their order; fails on the first ones missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing[:5])}")
    return [found[name] for name in names]


# wrdata files

def table(path, width):
    """The rows of a wrdata file, each of width numbers."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path.name}: a row that is not numbers, '{line.strip()}'")
        if len(row) != width:
            raise SpiceError(f"{path.name}: a row of {len(row)} numbers, expected {width}")
        rows.append(row)
    if len(rows) < 3:
        raise SpiceError(f"{path.name}: {len(rows)} rows, too few")
    return rows


def real_columns(path, count):
    """The x column and count y columns of a wrdata file of real vectors."""
    rows = table(path, 2 * count)
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


def complex_columns(path, count):
    """The frequencies and count complex responses of a wrdata file of an AC analysis."""
    rows = table(path, 3 * count)
    responses = [[complex(row[3 * k + 1], row[3 * k + 2]) for row in rows] for k in range(count)]
    return [row[0] for row in rows], responses


# runs

def check_log(log, returncode, path):
    errors = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if returncode or errors:
        raise SpiceError(f"ngspice failed ({errors[0] if errors else f'exit {returncode}'}); see {path}")


def run(folder, name, text, minutes=30):
    """Write the deck name.sp in folder, run it in batch there and keep its log beside it; returns the log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run([require("ngspice"), "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {minutes} minutes")
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    check_log(log, done.returncode, path.with_suffix(".log"))
    return log
