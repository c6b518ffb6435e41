"""The column bench: a 2 fC hit in pixel 8 of the 16-pixel column, its word read at SOUT and the ring's crosstalk."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from leopix.spice import SpiceError, figures, need, require, run
from leopix.tdc import BIN, CLOCK_PERIOD, TdcError, crossings, gray_to_binary, hit_time

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 16
WHOLE = (7, 8, 9)
QUIET = tuple(k for k in range(PIXELS) if k not in WHOLE)
HIT_PIXEL = 8
WORD_BITS = 27
DATA_BITS = 23
TS_BITS = 12
HIGH = 0.9

# run
CHARGE = 2e-15
HIT_AT = 100e-9
CLOCK_DELAY = 5e-9
RELEASE = 20e-9
STOP = 1.15e-6
# VCTRL at lock from the pll bench at tt_1v80_27c (Column PLL document)
LOCK_VCTRL = 0.971
# rails as in column_analog.spice
RAIL_SEGMENT = 1.885
RAIL_CAP = 12e-15
BIAS_LINE_CAP = 10.5e-15
TS_CAP = 150e-15
DATA_CAP = 300e-15
FLAG_CAP = 150e-15


class ColumnError(Exception):
    """A waveform or word that the bench cannot read."""


# Waveforms

def level_at(times, level, at):
    times = np.asarray(times, dtype=float)
    if not times[0] <= at <= times[-1]:
        raise ColumnError(f"{at:.4e} s lies outside the run")
    return float(np.interp(at, times, level))


def bit_at(times, level, at, supply=1.8):
    """A logic level at one time; a level between 20% and 80% of the supply is not read."""
    value = level_at(times, level, at)
    if 0.2 * supply < value < 0.8 * supply:
        raise ColumnError(f"a logic line at {value:.3f} V at {at * 1e9:.2f} ns")
    return int(value > supply / 2)


def words(times, sout, dvalid, period=CLOCK_PERIOD, bits=WORD_BITS):
    """The words sent at SOUT, each sampled half a clock period into each of its bits from DVALID's rise.

    SOUT and DVALID leave the same flops on the same edge, so the middle of a bit lies half a period after it.
    A DVALID window that is not bits periods long is an error.
    """
    starts = crossings(times, dvalid, rising=True)
    ends = crossings(times, dvalid, rising=False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            raise ColumnError(f"DVALID rose at {start * 1e9:.2f} ns and did not fall within the run")
        length = (later[0] - start) / period
        if abs(length - bits) > 0.25:
            raise ColumnError(f"DVALID high for {length:.2f} clock periods, expected {bits}")
        word = 0
        for k in range(bits):
            word = (word << 1) | bit_at(times, sout, start + (k + 0.5) * period)
        found.append(word)
    return found


def split_word(word):
    """Address, ToA (Gray), fToA and ToT of a hit word as it leaves SOUT."""
    if not 0 <= word < 1 << WORD_BITS:
        raise ColumnError(f"word {word} is not {WORD_BITS} bits")
    return {"address": word >> 23, "toa": (word >> 11) & 0xFFF, "ftoa": (word >> 6) & 0x1F, "tot": word & 0x3F}


def count_pulses(times, level, threshold=HIGH):
    """Rising crossings of threshold after the first point."""
    return len(crossings(times, level, threshold))


def time_over_threshold(edges, hit_rise, hit_fall, limit=63):
    """ToT the pixel should count: the CLK rising edges after the deciding one at which HIT is still high.

    edges are CLK's rising edges, the first of them the deciding edge; HIT rose at hit_rise and fell at hit_fall.
    """
    count = 0
    for edge in edges[1:]:
        if not hit_rise < edge < hit_fall or count == limit:
            break
        count += 1
    return count


def peak_to_peak(times, level, start, end):
    times = np.asarray(times, dtype=float)
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise ColumnError(f"fewer than two points from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    window = np.asarray(level, dtype=float)[inside]
    return float(window.max() - window.min())


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: its columns by name."""
    path = Path(path)
    if not path.is_file():
        raise ColumnError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ColumnError(f"{path.name}: {error}")
    if data.shape[0] < 3 or data.shape[1] != len(names):
        raise ColumnError(f"{path.name}: {data.shape} numbers for {len(names)} names")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


# Quiet pixels' logic in d_cosim

def quiet_logic(quiet=QUIET):
    """The wrapper of every quiet pixel's trim_sar and pixel_tdc behind one d_cosim instance.

    Returns the module's text and its digital inputs and outputs in d_cosim's order (port by port, each port's
    highest bit first). Icarus's shim carries 32 bits a port, so the codes take three ports. The bus drivers are
    kit cells in the deck, so the module gives each pixel's TE_B and the word of the selected pixel.
    """
    count = len(quiet)
    code_ports = [list(range(first, min(first + 6, count))) for first in range(0, count, 6)]
    controls = ["clk", "rst_n", "trim_start", "trim_votes", "clear", "read_codes"] + \
        [f"cfg_code{k}" for k in range(5)] + [f"ts{k}" for k in range(TS_BITS)]
    inputs = [("controls", controls)] + [(name, [f"{name[:-1]}_{pixel}" for pixel in quiet])
                                         for name in ("hits", "rings", "selects", "loads")]
    outputs = [(f"codes{port}", [f"code{bit}_{quiet[k]}" for k in pixels for bit in range(5)])
               for port, pixels in enumerate(code_ports)]
    outputs += [(name, [f"{name[:-1]}_{pixel}" for pixel in quiet]) for name in ("runs", "injs", "flags", "te_bs")]
    outputs += [("word", [f"word{k}" for k in range(DATA_BITS)])]

    ports = [f"  input  logic [{len(bits) - 1}:0] {name}" for name, bits in inputs]
    ports += [f"  output logic [{len(bits) - 1}:0] {name}" for name, bits in outputs]
    lines = ["`timescale 1ns/1ps", "", "module column_quiet (", ",\n".join(ports), ");", "",
             f"  wire [{DATA_BITS * count - 1}:0] data;", f"  wire [{DATA_BITS * (count + 1) - 1}:0] selected;",
             f"  assign selected[{DATA_BITS - 1}:0] = '0;", ""]
    for k in range(count):
        port, low = divmod(k, 6)
        code = f"codes{port}[{5 * low + 4}:{5 * low}]"
        bus, before, after = (f"[{DATA_BITS * (n + 1) - 1}:{DATA_BITS * n}]" for n in (k, k, k + 1))
        lines += [f"  trim_sar trim{k} (.CLK(controls[0]), .RST_N(controls[1]), .TRIM_START(controls[2]),",
                  f"    .TRIM_VOTES(controls[3]), .CFG_LOAD(loads[{k}]), .CFG_CODE(controls[10:6]), .HIT(hits[{k}]),",
                  f"    .INJ(injs[{k}]), .TRIM_DONE(), .CODE({code}));",
                  f"  pixel_tdc tdc{k} (.CLK(controls[0]), .RST_N(controls[1]), .HIT(hits[{k}]), .RING(rings[{k}]),",
                  f"    .TS(controls[22:11]), .SEL(selects[{k}]), .CLEAR(controls[4]), .READ_CODES(controls[5]),",
                  f"    .CODE({code}), .RUN(runs[{k}]), .FLAG(flags[{k}]), .DATA(data{bus}));",
                  f"  assign te_bs[{k}] = ~selects[{k}];",
                  f"  assign selected{after} = selected{before} | (selects[{k}] ? data{bus} : '0);", ""]
    top = f"[{DATA_BITS * (count + 1) - 1}:{DATA_BITS * count}]"
    lines += [f"  assign word = selected{top};", "", "endmodule", ""]

    ordered_in = [bit for _, bits in inputs for bit in reversed(bits)]
    ordered_out = [bit for _, bits in outputs for bit in reversed(bits)]
    return "\n".join(lines), ordered_in, ordered_out


def build_logic(folder):
    top = Path(folder) / "column_quiet.sv"
    top.write_text(quiet_logic()[0])
    output = top.with_suffix(".vvp")
    sources = [ROOT / "rtl" / "trim_sar.sv", ROOT / "rtl" / "pixel_tdc.sv", top]
    done = subprocess.run([require("iverilog"), "-g2012", "-s", "column_quiet", "-o", str(output),
                           *map(str, sources)], capture_output=True, text=True, timeout=300)
    if done.returncode or not output.exists():
        raise ColumnError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return output


# Decks

def includes():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ColumnError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run it through signoff sim")
    return [f'.include "{header}"', f'.include "{netlist}"']


def calibration_deck():
    """VTH for a 0.6 fC threshold at code 16, on one analog pixel as the pixel's benches calibrate it."""
    code = ["Vpin4 pin4_src 0 {vddd}", "Rpin4 pin4_src CODE4 1k", "Vpin_low pin_low 0 0"]
    code += [f"Rpin{k} pin_low CODE{k} 1k" for k in range(4)]
    return "\n".join(["leopix column: VTH calibration on the analog pixel", *includes(),
                      f'.include "{ROOT / "spice" / "pixel_analog.spice"}"',
                      f'.include "{ROOT / "benches" / "drive.spice"}"', f'.include "{ROOT / "benches" / "guess.spice"}"',
                      ".param vth=0.95", *code, ".option klu", f'.include "{ROOT / "benches" / "calibrate.spice"}"',
                      ".control", "let vth_v = vth_cal", "print vth_v", ".endc", ".end"]) + "\n"


def rails():
    lines = []
    for rail in ("VDDA", "VSSA", "VDDD", "VSSD"):
        previous = rail
        for k in range(PIXELS):
            lines.append(f"R{rail.lower()}{k} {previous} {rail}{k} {RAIL_SEGMENT}")
            previous = f"{rail}{k}"
    for rail in ("VDDA", "VDDD", "VSSD"):
        lines += [f"C{rail.lower()}{k} {rail}{k} VSSA{k} {RAIL_CAP:g}" for k in range(PIXELS)]
    return lines


def quiet_pixel():
    """The analog pixel's blocks with CODE and INJ from the quiet logic, and the pixel's VCTRL filter and ring."""
    return [".subckt quiet_pixel VDDA VSSA VDDD VSSD IN IREF VREF VTH VCALH VCALL CODE4 CODE3 CODE2 CODE1 CODE0",
            "+ INJ VCTRL RUN HIT RING",
            "xbias VDDA VSSA IREF VBP VCP VCN VBK VBD bias",
            "xcore VDDA VSSA IN VREF VTH_LOCAL IREF VBP VCP VCN VBK OUTA OUTB core",
            "xdac VDDA VSSA VDDD VSSD VBD CODE4 CODE3 CODE2 CODE1 CODE0 OUTA OUTB dac5",
            "xdisc VDDA VSSA VDDD VSSD OUTA OUTB IREF HIT discriminator",
            "xinj VDDD VSSD IN INJ VCALH VCALL inject",
            "xvth VSSA VTH VTH_LOCAL vth_filter",
            "xfilter VSSD VCTRL VCTRL_LOCAL vctrl_filter",
            "xring VDDD VSSD VCTRL_LOCAL RUN RING gro",
            ".ends"]


def bits(name, count):
    return " ".join(f"{name}{k}" for k in reversed(range(count)))


def column_deck(vth, vvp, stop=STOP, hit_at=HIT_AT, charge=CHARGE):
    lines = ["leopix column: a 2 fC hit in pixel 8, its word at SOUT and the ring's crosstalk", *includes(),
             f'.include "{ROOT / "spice" / "column_pixel.spice"}"', *quiet_pixel(),
             ".option klu",
             f".param vref=0.9 vth={vth:.6f} vcalh=0.72 vcall=0.6 iref=1u tclk={CLOCK_PERIOD:g}"]

    # supplies and references at the foot
    lines += ["Vdda vdda_src 0 {vdd}", "Rdda vdda_src VDDA 1", "Vssa vssa_src 0 0", "Rssa vssa_src VSSA 1",
              "Vddd vddd_src 0 {vddd}", "Rddd vddd_src VDDD 1", "Vssd vssd_src 0 0", "Rssd vssd_src VSSD 1",
              "Iref vdda_src IREF {iref}", "Riref vdda_src IREF 1g",
              "Vref vref_src 0 {vref}", "Rref vref_src VREF 1k", "Vth vth_src 0 {vth}", "Rth vth_src VTH 1k",
              "Vcalh vcalh_src 0 {vcalh}", "Rcalh vcalh_src VCALH 1k",
              "Vcall vcall_src 0 {vcall}", "Rcall vcall_src VCALL 1k"]
    lines += rails()

    # column controls: clock, reset, no trim search, code 16, no configuration
    lines += [f"Vclk clk_src 0 pulse(0 {{vddd}} {CLOCK_DELAY:g} 0.2n 0.2n {{tclk/2-0.2n}} {{tclk}})",
              "Rclk clk_src CLK 50",
              f"Vrst rst_src 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-9:g} {{vddd}})", "Rrst rst_src RST_N 1k",
              "Vlow low_src 0 0", "Vhigh high_src 0 {vddd}",
              "Rstart low_src TRIM_START 1k", "Rvotes low_src TRIM_VOTES 1k", "Rread low_src READ_CODES 1k",
              "Rcfg low_src CFG_LOAD 1k", "Rcode4 high_src CFG_CODE4 1k"]
    lines += [f"Rcode{k} low_src CFG_CODE{k} 1k" for k in range(4)]
    lines += [f"Raddr{k} low_src CFG_ADDR{k} 1k" for k in range(4)]

    # VCTRL held by the loop filter alone at its locked value; no PLL, whose ring would pace the whole run
    lines += ["xloop VSSD VCTRL pll_filter", "Cline VCTRL VSSD 300f",
              f".ic v(VCTRL)={LOCK_VCTRL} v(xloop.VZ)={LOCK_VCTRL}"]

    # column wires
    lines += [f"Cts{k} TS{k} VSSD {TS_CAP:g}" for k in range(TS_BITS)]
    lines += [f"Cdata{k} DATA{k} VSSD {DATA_CAP:g}" for k in range(DATA_BITS)]
    lines += [f"Cflag{k} FLAG{k} VSSD {FLAG_CAP:g}" for k in range(PIXELS)]

    # sensors, bias lines; the hit in pixel 8 is q over 3 ns with 1 ns edges
    for k in range(PIXELS):
        lines += [f"Csensor{k} IN{k} VSSA{k} 100f", f"Cbias{k} IREF{k} VSSA{k} {(k + 1) * BIAS_LINE_CAP:g}"]
    lines.append(f"Ihit IN{HIT_PIXEL} VSSA{HIT_PIXEL} pwl(0 0 {hit_at:g} 0 {hit_at + 1e-9:g} {charge / 3e-9:g} "
                 f"{hit_at + 3e-9:g} {charge / 3e-9:g} {hit_at + 4e-9:g} 0)")

    # whole pixels
    ts, data = bits("TS", TS_BITS), bits("DATA", DATA_BITS)
    for k in WHOLE:
        lines += [f"xp{k} VDDA{k} VSSA{k} VDDD{k} VSSD{k} IN{k} IREF{k} VREF VTH VCALH VCALL CLK RST_N TRIM_START "
                  f"TRIM_VOTES PIXEL_CFG_LOAD{k} CFG_CODE4 CFG_CODE3 CFG_CODE2 CFG_CODE1 CFG_CODE0 VCTRL {ts}",
                  f"+ SEL{k} CLEAR PIXEL_READ_CODES HIT{k} DONE{k} FLAG{k} {data} column_pixel"]

    # quiet pixels: analog blocks on transistors, logic in d_cosim, its outputs through kit cells
    for k in QUIET:
        lines += [f"xq{k} VDDA{k} VSSA{k} VDDD{k} VSSD{k} IN{k} IREF{k} VREF VTH VCALH VCALL "
                  f"CODE4_{k} CODE3_{k} CODE2_{k} CODE1_{k} CODE0_{k} INJ_{k} VCTRL RUN_{k} HIT{k} RING_{k} quiet_pixel",
                  f"xhitload{k} HIT{k} VSSD{k} VSSD{k} VDDD{k} VDDD{k} HIT_B{k} sky130_fd_sc_hd__inv_1",
                  f"xflag{k} FLAG_{k} VSSD{k} VSSD{k} VDDD{k} VDDD{k} FLAG{k} sky130_fd_sc_hd__buf_1"]
        lines += [f"xdrive{k}_{bit} WORD{bit} TE_B_{k} VSSD{k} VSSD{k} VDDD{k} VDDD{k} DATA{bit} "
                  "sky130_fd_sc_hd__ebufn_2" for bit in range(DATA_BITS)]
    _, inputs, outputs = quiet_logic()
    analog_in = {"clk": "CLK", "rst_n": "RST_N", "trim_start": "TRIM_START", "trim_votes": "TRIM_VOTES",
                 "clear": "CLEAR", "read_codes": "PIXEL_READ_CODES"}
    analog_in.update({f"cfg_code{k}": f"CFG_CODE{k}" for k in range(5)})
    analog_in.update({f"ts{k}": f"TS{k}" for k in range(TS_BITS)})
    for k in QUIET:
        analog_in.update({f"hit_{k}": f"HIT{k}", f"ring_{k}": f"RING_{k}", f"select_{k}": f"SEL{k}",
                          f"load_{k}": f"PIXEL_CFG_LOAD{k}"})
    analog_out = {name: name.upper() for name in outputs}
    analog_out.update({f"flag_{k}": f"FLAG_{k}" for k in QUIET})
    lines += [f"aquiet_in{k} [{analog_in[name]}] [{name}_d] tologic" for k, name in enumerate(inputs)]
    lines += [f"aquiet [{' '.join(name + '_d' for name in inputs)}] [{' '.join(name + '_d' for name in outputs)}] "
              "null quietlogic"]
    # The logic's outputs are unknown in the operating point, so each bridge stands at the output's reset value
    # there (TE_B high, CODE at 16), not at mid-rail, which would kick VCTRL and the DACs when they settle.
    high = {name for name in outputs if name.startswith(("te_b_", "code4_"))}
    lines += [f"aquiet_out{k} [{name}_d] [{analog_out[name]}] {'fromlogic_high' if name in high else 'fromlogic'}"
              for k, name in enumerate(outputs)]
    lines += [".model tologic adc_bridge(in_low=0.9 in_high=0.9)",
              f'.model quietlogic d_cosim(simulation="ivlng" sim_args=["{vvp}"])',
              ".model fromlogic dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=0.1n t_fall=0.1n)",
              ".model fromlogic_high dac_bridge(out_low=0 out_high=1.8 out_undef=1.8 t_rise=0.1n t_fall=0.1n)"]

    # foot logic and bias master at the foot's end of the column
    lines += [f"xfoot VDDD VSSD CLK RST_N READ_CODES {bits('CFG_ADDR', 4)} CFG_LOAD {bits('FLAG', PIXELS)} {data} "
              f"{ts} {bits('SEL', PIXELS)} CLEAR PIXEL_READ_CODES {bits('PIXEL_CFG_LOAD', PIXELS)} SOUT DVALID col_foot",
              f"xmaster VDDA VSSA IREF {' '.join(f'IREF{k}' for k in range(PIXELS))} col_bias"]

    # guess: each CSA output at VREF, its input near the input device's VGS and K near 0.57 V
    cores = [f"xp{k}.xpixel.xcore" if k in WHOLE else f"xq{k}.xcore" for k in range(PIXELS)]
    lines += [f".nodeset v({core}.VCSA)=0.9 v(IN{k})=0.6 v({core}.xkrum_K)=0.57" for k, core in enumerate(cores)]

    saved = ["CLK", "SOUT", "DVALID", "VCTRL", f"xp{HIT_PIXEL}.VCTRL_LOCAL", f"xp{HIT_PIXEL}.RING", f"xp{HIT_PIXEL}.RUN"] + \
        [f"HIT{k}" for k in WHOLE] + [f"xp{k}.xpixel.xcore.VSF" for k in WHOLE] + \
        [f"TS{k}" for k in range(TS_BITS)] + [f"FLAG{k}" for k in range(PIXELS)]
    vectors = " ".join(f"v({node})" for node in saved)
    control = ["set num_threads=1", f"save {vectors}", f"tran 1n {stop:g}", "rusage time", "set wr_singlescale", "set wr_vecnames",
               f"wrdata column.dat {vectors}"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


# Results

def analyse(table, hit_at=HIT_AT):
    """The bench's figures from the run's waveforms."""
    times = table["time"]
    result = {f"hits_pixel{k}": count_pulses(times, table[f"v(hit{k})"]) for k in WHOLE}
    ring = crossings(times, table[f"v(xp{HIT_PIXEL}.ring)"])
    hit = crossings(times, table[f"v(hit{HIT_PIXEL})"])
    if len(hit) == 0:
        raise ColumnError(f"pixel {HIT_PIXEL} gave no HIT")
    hit_rise = hit[0]
    falls = crossings(times, table[f"v(hit{HIT_PIXEL})"], rising=False)
    hit_fall = falls[falls > hit_rise][0] if np.any(falls > hit_rise) else times[-1]
    run_start = crossings(times, table[f"v(xp{HIT_PIXEL}.run)"])
    run_end = crossings(times, table[f"v(xp{HIT_PIXEL}.run)"], rising=False)
    if len(run_start) != 1 or len(run_end) != 1:
        raise ColumnError(f"pixel {HIT_PIXEL}'s RUN rose {len(run_start)} and fell {len(run_end)} times")
    clock = crossings(times, table["v(clk)"])
    deciding = clock[clock > hit_rise]
    if len(deciding) < 2:
        raise ColumnError("no CLK edge after the hit")
    edge = deciding[0]

    # expected word: TS at the deciding edge from the foot's lines, the ring's edges, ToT from HIT and CLK
    ts_at = lambda at: sum(bit_at(times, table[f"v(ts{k})"], at) << k for k in range(TS_BITS))
    # A ring stopped in its low half returns to rest with one more rising edge, which the counter takes too, so
    # every edge after RUN rose counts.
    running = ring[(ring > run_start[0]) & (ring < run_end[0])]
    expected = {"address": HIT_PIXEL, "toa": ts_at(edge), "ftoa": int(np.count_nonzero(ring > run_start[0])),
                "tot": time_over_threshold(deciding, hit_rise, hit_fall)}
    period = float(np.mean(np.diff(running))) if len(running) > 2 else BIN

    # time zero of the counter from the foot's TS at the first clock edge after reset; with the edge at rest the
    # count is the nearest whole number of periods, so a code stands for the middle of its bin with no further offset
    first = clock[clock > RELEASE + 2e-9][0]
    offset = first - gray_to_binary(ts_at(first)) * CLOCK_PERIOD

    read = [split_word(word) for word in words(times, table["v(sout)"], table["v(dvalid)"])]
    errors = abs(len(read) - 1)
    word = read[0] if read else None
    if word:
        errors += sum(word[field] != expected[field] for field in expected)
        measured = hit_time(word["toa"], word["ftoa"], period, offset)
        error = measured - hit_rise
        errors += abs(error) > period
    result.update({"words": len(read), "word": word, "expected": expected, "period": period,
                   "time_error": error if word else None, "from_injection": measured - hit_at if word else None,
                   "hit_rise": hit_rise, "word_errors": errors})

    # crosstalk: VSF of the neighbours while the ring runs, and in windows as long before the hit and after the run
    length = run_end[0] - run_start[0]
    for k in (WHOLE[0], WHOLE[2]):
        vsf = table[f"v(xp{k}.xpixel.xcore.vsf)"]
        result[f"crosstalk_{k}"] = peak_to_peak(times, vsf, run_start[0], run_end[0])
        result[f"quiet_{k}"] = peak_to_peak(times, vsf, hit_at - 2e-9 - length, hit_at - 2e-9)
        result[f"after_{k}"] = peak_to_peak(times, vsf, run_end[0], run_end[0] + length)
    result["run_length"] = length

    # pixel 8's own VCTRL at its ring, against its level before the hit
    local = table[f"v(xp{HIT_PIXEL}.vctrl_local)"]
    before = level_at(times, local, hit_at - 2e-9)
    inside = (times >= run_start[0]) & (times <= run_end[0] + length)
    result["vctrl_kick"] = float(np.max(np.abs(local[inside] - before)))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("column: SIGNOFF_DIR is not set")
    start = time.monotonic()
    try:
        (vth,) = need(figures(run(folder, "calibrate", calibration_deck(), 20)), "vth_v")
        vvp = build_logic(folder)
        began = time.monotonic()
        log = run(folder, "column", column_deck(vth, vvp.name), 300)
        run_time = time.monotonic() - began
        result = analyse(read_table(Path(folder) / "column.dat"))
    except (SpiceError, ColumnError, TdcError) as error:
        sys.exit(f"column: {error}")

    word, expected = result["word"], result["expected"]
    print(f"vth_v = {vth:.5f}")
    for k in WHOLE:
        print(f"hits_pixel{k} = {result[f'hits_pixel{k}']}")
    print(f"hits_neighbours = {result[f'hits_pixel{WHOLE[0]}'] + result[f'hits_pixel{WHOLE[2]}']}")
    print(f"words = {result['words']}")
    for field in ("address", "toa", "ftoa", "tot"):
        print(f"word_{field} = {word[field] if word else -1}")
        print(f"expected_{field} = {expected[field]}")
    print(f"word_errors = {result['word_errors']}")
    print(f"ring_period_ns = {result['period'] * 1e9:.5f}")
    print(f"hit_at_ns = {result['hit_rise'] * 1e9:.4f}")
    if word:
        print(f"time_error_ns = {result['time_error'] * 1e9:.4f}")
        print(f"word_minus_injection_ns = {result['from_injection'] * 1e9:.4f}")
    print(f"ring_run_ns = {result['run_length'] * 1e9:.3f}")
    for k in (WHOLE[0], WHOLE[2]):
        print(f"crosstalk_pixel{k}_mv = {result[f'crosstalk_{k}'] * 1e3:.4f}")
        print(f"quiet_pixel{k}_mv = {result[f'quiet_{k}'] * 1e3:.4f}")
        print(f"after_run_pixel{k}_mv = {result[f'after_{k}'] * 1e3:.4f}")
    print(f"vctrl_local_kick_mv = {result['vctrl_kick'] * 1e3:.3f}")
    print(f"crosstalk_mv = {max(result[f'crosstalk_{k}'] for k in (WHOLE[0], WHOLE[2])) * 1e3:.4f}")
    print(f"column_run_time_s = {run_time:.0f}")
    print(f"run_time_s = {time.monotonic() - start:.0f}")
    if not word:
        sys.exit("column: no word at SOUT")


if __name__ == "__main__":
    main()
