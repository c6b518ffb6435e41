"""Model pixels around their trim_sar logic in ngspice, with Icarus running the SARs through d_cosim."""

import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from leopix import trim
from leopix.spice import SpiceError, figures, require, run

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "model" / "pixel.va"

SUPPLY = 1.8
CLOCK_PERIOD = 25e-9
EDGE = 1e-9
VCALL = 0.6
CINJ_DEFAULT = 5.12e-15
CODE_BITS = 5
START_CYCLE = 6
START_CYCLES = 5
SYNC_CYCLES = 3
SPARE_CYCLES = 4
VOTES_PER_BIT = 8
PORT_BITS = 32
PIXELS_PER_PORT = 4
DECK_PIXELS = 40

# output bits of one pixel in the wrapper's vector, lowest first
OUTPUT_BITS = ["inj", "done", "code0", "code1", "code2", "code3", "code4"]
CONTROLS = ["clk", "rst_n", "start", "votes", "load", "cfg0", "cfg1", "cfg2", "cfg3", "cfg4"]

class ArrayError(SpiceError):
    pass


@dataclass
class Pixel:
    """A model pixel: its .model parameters, the test charge in coulombs and the rms VTH noise in volts."""
    card: dict
    charge: float = 0.6e-15
    noise: float = 0.0

    def vcalh(self):
        return VCALL + self.charge / self.card.get("cinj", CINJ_DEFAULT)


@dataclass
class Outputs:
    code: int
    done: bool
    inject: bool


@dataclass
class Activity:
    inject: bool
    done: bool


@dataclass
class Sequence:
    """Levels of the shared control inputs, each a list of (clock cycle, level) from level 0 at time zero.

    A cycle k is the falling clock edge at (k + 0.5) clock periods, so no input moves at a rising edge.
    """
    steps: dict = field(default_factory=dict)

    @classmethod
    def search(cls, votes=False, start=START_CYCLE):
        return cls({"RST_N": [(2, 1)], "TRIM_START": [(start, 1), (start + START_CYCLES, 0)],
                    "TRIM_VOTES": [(0, int(votes))]})

    def add(self, name, cycle, level):
        if name not in ("RST_N", "TRIM_START", "TRIM_VOTES", "CFG_LOAD", "CFG_CODE"):
            raise ArrayError(f"no control input {name}")
        self.steps.setdefault(name, []).append((cycle, level))
        self.steps[name].sort()
        return self


def cycle_time(cycle):
    return (cycle + 0.5) * CLOCK_PERIOD


def trial_phases(rtl_text):
    """WAIT_CYCLES, INJECT_CYCLES and RECOVER_CYCLES of the RTL, as the trim command reads them."""
    phases = trim.trial_phases(rtl_text)
    return [phases[name] for name in ("WAIT_CYCLES", "INJECT_CYCLES", "RECOVER_CYCLES")]


def search_cycles(rtl_text, votes):
    """Clock cycles from TRIM_START to TRIM_DONE."""
    return SYNC_CYCLES + CODE_BITS * (VOTES_PER_BIT if votes else 1) * sum(trial_phases(rtl_text))


def search_stop(votes, start=START_CYCLE, rtl=RTL):
    """When a search from the given start cycle has ended, with a few spare cycles; outputs are read there."""
    return cycle_time(start + search_cycles(Path(rtl).read_text(), votes) + SPARE_CYCLES)


def injection_cycle(start, trial, rtl=RTL):
    """The middle of a trial's INJ pulse, for a search started at the given cycle."""
    wait, inject, recover = trial_phases(Path(rtl).read_text())
    return start + SYNC_CYCLES + trial * (wait + inject + recover) + wait + inject // 2


# deck

def pwl(changes, high=SUPPLY):
    """PWL corners of a logic level that starts low and takes each (time, level) with a 1 ns edge."""
    points = [(0.0, 0.0)]
    for at, level in changes:
        points += [(at, points[-1][1]), (at + EDGE, high * level)]
    return " ".join(f"{at:.6g} {value:.6g}" for at, value in points)


def control_sources(sequence):
    bits = {name: [] for name in CONTROLS[1:]}
    names = {"RST_N": "rst_n", "TRIM_START": "start", "TRIM_VOTES": "votes", "CFG_LOAD": "load"}
    for name, steps in sequence.steps.items():
        for cycle, level in steps:
            if name == "CFG_CODE":
                if not 0 <= level < 32:
                    raise ArrayError(f"CFG_CODE {level} does not fit five bits")
                for bit in range(CODE_BITS):
                    bits[f"cfg{bit}"].append((cycle_time(cycle), level >> bit & 1))
            else:
                if level not in (0, 1):
                    raise ArrayError(f"{name} level {level}, expected 0 or 1")
                bits[names[name]].append((cycle_time(cycle), level))
    lines = [f"vclk clk 0 pulse(0 {SUPPLY} 0 {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})"]
    lines += [f"v{name} {name} 0 pwl({pwl(changes)})" for name, changes in bits.items()]
    return lines


def card_text(name, card):
    return f".model {name} leopix_pixel " + " ".join(f"{key}={value:.9g}" for key, value in sorted(card.items()))


def measure_name(kind, index, pixel, signal):
    return f"{kind}{index}_{pixel}_{signal}"


def wrapper(count):
    """Verilog top of count trim_sar instances, with its input and output ports in SPICE order.

    ngspice's Icarus shim carries one 32-bit word per port, and a wider port stalls the run with no message. The
    top therefore has a control port, HIT ports of up to 32 pixels and output ports of four pixels each.
    """
    hit_ports = [range(first, min(first + PORT_BITS, count)) for first in range(0, count, PORT_BITS)]
    out_ports = [range(first, min(first + PIXELS_PER_PORT, count)) for first in range(0, count, PIXELS_PER_PORT)]
    ports = [f"  input  logic [{len(CONTROLS) - 1}:0] controls"]
    ports += [f"  input  logic [{len(pixels) - 1}:0] hits{k}" for k, pixels in enumerate(hit_ports)]
    ports += [f"  output logic [{len(OUTPUT_BITS) * len(pixels) - 1}:0] outputs{k}"
              for k, pixels in enumerate(out_ports)]
    lines = ["`timescale 1ns/1ps", "", "module sar_array (", ",\n".join(ports), ");", ""]
    for i in range(count):
        hit = f"hits{i // PORT_BITS}[{i % PORT_BITS}]"
        low = len(OUTPUT_BITS) * (i % PIXELS_PER_PORT)
        word = f"outputs{i // PIXELS_PER_PORT}"
        lines += [f"  trim_sar pixel{i} (.CLK(controls[0]), .RST_N(controls[1]), .TRIM_START(controls[2]),",
                  f"    .TRIM_VOTES(controls[3]), .CFG_LOAD(controls[4]), .CFG_CODE(controls[9:5]), .HIT({hit}),",
                  f"    .INJ({word}[{low}]), .TRIM_DONE({word}[{low + 1}]), .CODE({word}[{low + 6}:{low + 2}]));"]
    lines += ["", "endmodule", ""]

    # each port lists its highest bit first
    inputs = list(reversed(CONTROLS))
    for pixels in hit_ports:
        inputs += [f"hit{i}" for i in reversed(pixels)]
    outputs = []
    for pixels in out_ports:
        outputs += [f"{signal}_{i}" for i in reversed(pixels) for signal in reversed(OUTPUT_BITS)]
    return "\n".join(lines), inputs, outputs


def deck(pixels, vth, sequence, stop, vvp, osdi, samples=(), windows=(), seed=1):
    count = len(pixels)
    # Under the default trapezoidal rule one model pixel's first stage at ss_1v62_0c stopped the transient with
    # "timestep too small"; Gear integrates its stiff state equations through.
    lines = [f"leopix trim logic around {count} model pixels", f".options seed={seed}", ".options method=gear",
             f"vdd vdd 0 {SUPPLY}", f"vvth vth 0 {vth:.9g}", f"vvcall vcall 0 {VCALL}"]
    lines += control_sources(sequence)

    # bridges and the logic
    # One dac_bridge for a few hundred outputs crashes ngspice, so every pixel has bridges of its own.
    _, inputs, outputs = wrapper(count)
    digital = [f"[{' '.join(nodes)}] [{' '.join(name + '_d' for name in nodes)}]" for nodes in
               [CONTROLS] + [[f"hit{i}"] for i in range(count)]]
    lines += [f"ainputs{k} {ports} tologic" for k, ports in enumerate(digital)]
    lines += [f"alogic [{' '.join(name + '_d' for name in inputs)}] [{' '.join(name + '_d' for name in outputs)}] "
              "null sarlogic"]
    lines += [f"aoutputs{i} [{' '.join(f'{signal}_{i}_d' for signal in OUTPUT_BITS)}] "
              f"[{' '.join(f'{signal}_{i}' for signal in OUTPUT_BITS)}] fromlogic" for i in range(count)]
    lines += [f".model tologic adc_bridge(in_low={SUPPLY / 2} in_high={SUPPLY / 2})",
              f'.model sarlogic d_cosim(simulation="ivlng" sim_args=["{vvp}"])',
              f".model fromlogic dac_bridge(out_low=0 out_high={SUPPLY} t_rise={EDGE:g} t_fall={EDGE:g})"]

    # model pixels
    for i, pixel in enumerate(pixels):
        threshold = "vth"
        if pixel.noise > 0:
            # trrandom holds each draw for 100 ns, well inside a trial, so every injection sees a fresh one. The
            # draws change 7 ns after a rising clock edge, because a step on the edge stalled the time step.
            threshold = f"vthn{i}"
            lines.append(f"vnoise{i} vthn{i} vth dc 0 trrandom(2 100n 7n {pixel.noise:.6g} 0)")
        lines += [card_text(f"pixel{i}", pixel.card), f"vvcalh{i} vcalh{i} 0 {pixel.vcalh():.9g}",
                  f"n{i} in{i} {threshold} inj_{i} vcalh{i} vcall code4_{i} code3_{i} code2_{i} code1_{i} code0_{i} "
                  f"hit{i} vsf{i} vdd 0 pixel{i}"]

    # measures
    nodes = [f"{signal}_{i}" for i in range(count) for signal in OUTPUT_BITS]
    control = [f"pre_osdi {osdi}", "set num_threads=1", f"save {' '.join(nodes)}",
               f"tran 5n {stop + CLOCK_PERIOD:.6g}", "rusage time"]
    for k, at in enumerate([*samples, stop]):
        control += [f"meas tran {measure_name('s', k, i, signal)} find v({signal}_{i}) at={at:.6g}"
                    for i in range(count) for signal in OUTPUT_BITS]
    for k, (start, end) in enumerate(windows):
        control += [f"meas tran {measure_name('w', k, i, signal)} max v({signal}_{i}) from={start:.6g} to={end:.6g}"
                    for i in range(count) for signal in ("inj", "done")]
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


# results

def logic_level(found, name, supply=SUPPLY):
    if name not in found:
        raise ArrayError(f"ngspice printed no {name}")
    value = found[name]
    if 0.2 * supply < value < 0.8 * supply or not -0.1 * supply < value < 1.1 * supply:
        raise ArrayError(f"{name} is {value:.4g} V, neither 0 nor 1")
    return value > supply / 2


def read_outputs(found, count, index, kind="s"):
    """The outputs of every pixel in one sample."""
    result = []
    for i in range(count):
        level = {signal: logic_level(found, measure_name(kind, index, i, signal)) for signal in OUTPUT_BITS}
        code = sum(level[f"code{bit}"] << bit for bit in range(CODE_BITS))
        result.append(Outputs(code, level["done"], level["inj"]))
    return result


def read_activity(found, count, index):
    return [Activity(*(logic_level(found, measure_name("w", index, i, signal)) for signal in ("inj", "done")))
            for i in range(count)]


# runs

def build_model(folder, source=MODEL):
    output = Path(folder) / "pixel.osdi"
    done = subprocess.run([require("openvaf"), str(source), "-o", str(output)], capture_output=True, text=True,
                          timeout=300)
    if done.returncode or not output.exists():
        raise ArrayError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-400:]}")
    return output


def build_logic(folder, name, count, rtl=RTL):
    top = Path(folder) / f"{name}.sv"
    top.write_text(wrapper(count)[0])
    output = top.with_suffix(".vvp")
    done = subprocess.run([require("iverilog"), "-g2012", "-s", "sar_array", "-o", str(output), str(rtl), str(top)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode or not output.exists():
        raise ArrayError(f"iverilog failed on {rtl}: {(done.stdout + done.stderr).strip()[-400:]}")
    return output


@dataclass
class Result:
    final: list
    samples: list
    windows: list
    seconds: float


def run_deck(folder, name, pixels, vth, sequence, stop, osdi, samples, windows, seed, rtl, minutes):
    vvp = build_logic(folder, name, len(pixels), rtl)
    text = deck(pixels, vth, sequence, stop, vvp.name, Path(osdi).resolve(), samples, windows, seed)
    began = time.monotonic()
    log = run(folder, name, text, minutes)
    seconds = time.monotonic() - began
    found = figures(log)
    count = len(pixels)
    taken = [read_outputs(found, count, k) for k in range(len(samples) + 1)]
    return Result(taken.pop(), taken, [read_activity(found, count, k) for k in range(len(windows))], seconds)


def simulate(folder, name, pixels, vth, sequence, stop, osdi, samples=(), windows=(), seed=1, require_done=True,
             rtl=RTL, jobs=1, minutes=30):
    """Outputs of every pixel at stop and at each sample time, and their activity in each window.

    Raises SpiceError on any tool error, a missing or undecided output, and, with require_done, on a pixel
    whose TRIM_DONE is still low at stop. A deck holds at most DECK_PIXELS pixels, because an XSPICE instance
    with about 390 connections or more crashes ngspice and two Icarus instances can't share one ngspice run.
    The decks of a larger array run jobs at a time, each on one thread, with seed, seed + 1 and so on.
    """
    if not pixels:
        raise ArrayError("no pixels")
    groups = [pixels[first:first + DECK_PIXELS] for first in range(0, len(pixels), DECK_PIXELS)]
    names = [name if len(groups) == 1 else f"{name}_{k}" for k in range(len(groups))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(lambda k: run_deck(folder, names[k], groups[k], vth, sequence, stop, osdi, samples,
                                                 windows, seed + k, rtl, minutes), range(len(groups))))

    result = Result([], [[] for _ in samples], [[] for _ in windows], sum(part.seconds for part in parts))
    for part in parts:
        result.final += part.final
        for k in range(len(samples)):
            result.samples[k] += part.samples[k]
        for k in range(len(windows)):
            result.windows[k] += part.windows[k]
    if require_done:
        unfinished = [i for i, outputs in enumerate(result.final) if not outputs.done]
        if unfinished:
            raise ArrayError(f"{name}: TRIM_DONE still low at {stop * 1e6:.3f} us for pixels "
                             f"{', '.join(map(str, unfinished))}")
    return result
