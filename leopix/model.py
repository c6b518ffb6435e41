"""Verilog-A model of the pixel: parameters from block runs of the transistors, and its 2 fC peak against theirs."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import minimize_scalar

from leopix.spice import FALLBACK, SpiceError, complex_columns, figures, need, real_columns, run
from leopix.trim import TrimError, crossing, edge_times, interpolate, levels_text

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pixel.va"
OSDI = ROOT / "build" / "model" / "pixel.osdi"
WRAPPER = ROOT / "model" / "pixel_analog.spice"
CARD = "pixel_model.spice"
MODEL_NAME = "pixmod"

HIT_CHARGE = 2e-15
LARGE_CHARGE = 5e-15
HIT_TIME = 100e-9
BASELINE_TIME = 95e-9
HIT_STOP = 1e-6
# hits of the edge comparison, (charge, time) in one transient, and VSF over its baseline where VTH puts the
# threshold (about 0.6 fC)
EDGE_HITS = ((1.5e-15, 100e-9), (2e-15, 1.1e-6), (8e-15, 2.1e-6))
EDGE_STOP = 2.4e-6
EDGE_THRESHOLD = 40e-3

# transistor probes, and the model's
VCSA = "xdut.xcore.VCSA"
VSF = "xdut.xcore.VSF"
TAIL = "xdut.xcore.xkrum_KT"
K = "xdut.xcore.xkrum_K"
VTHF = "xdut.xcore.xdin_VTHF"
MODEL_VSF = "xdut.VSF"

# Fit bands in Hz. The rise is fitted below the CSA's closed-loop bandwidth, where a cubic in s holds it, and K
# where its capacitor alone carries the right branch.
RISE_BAND = (1e5, 1e7)
TAIL_BAND = (1e5, 3e7)
K_BAND = (1e4, 1e5)
FOLLOWER_BAND = (1e5, 3e6)
INJECTION_BAND = (1e5, 1e6)
SECOND_BAND = (1e5, 1e7)
FIRST_BAND = (1e5, 2e7)
COUPLING_BAND = (1e5, 1e7)

# DC sweeps, kept short because at ss_1v62_0c every point of the pixel takes a gmin-stepped operating point
FOLLOWER_SPAN = 0.2
THRESHOLD_FOLLOWER_SPAN = (0.85, 1.05)
# leakage up to past the tail current, where the left branch carries it all
LEAKAGE_SWEEP = (0, 40e-9, 1e-9)
# VTH windows around the flip at code 16: predicted, found, and a step of one code further
COARSE_WINDOW = (60e-3, 2e-3)
FINE_WINDOW = (6e-3, 0.2e-3)
NEIGHBOUR_WINDOW = (6e-3, 0.5e-3)
# VTH ramped up and back down through the flip at code 16, where Z crosses both of the Schmitt trigger's trips:
# half its span and the time each way. DC sweeps land on either state inside the hysteresis.
SCHMITT_RAMP = (3e-3, 5e-6)
# Z from 12% to 88% of the analog supply, where the inverter after X is fitted
SHIFT_SPAN = (0.12, 0.88)
# sharpness of the model's Schmitt trips, over the supply (numerical, as in the model's default)
SCHMITT_WIDTH = 0.01
# tanh argument that takes a level from 12% to 88% across a width: 2 atanh(0.76)
SPREAD = 2 * math.atanh(0.76)

# every parameter of the card, with the unit and scale it is printed in
UNITS = {"cf": ("ff", 1e15), "tau_rise": ("ns", 1e9), "tau_rise2": ("ns", 1e9), "slew_rate": ("v_per_us", 1e-6),
         "vin": ("v", 1), "ik": ("na", 1e9), "n_ut": ("mv", 1e3), "c_tail": ("ff", 1e15), "c_gate": ("ff", 1e15),
         "sink_error": ("pct", 1e2), "cl": ("pf", 1e12), "n_ut_sink": ("mv", 1e3), "a_sf": ("v_per_v", 1),
         "vsf0": ("v", 1), "tau_sf": ("ns", 1e9), "n_ut_sf": ("mv", 1e3), "a_vth": ("v_per_v", 1),
         "vthf0": ("v", 1), "couple": ("pct", 1e2), "tau_couple": ("ns", 1e9), "vt16": ("mv", 1e3),
         "lsb": ("mv", 1e3), "tau_disc": ("ns", 1e9), "miller": ("pct", 1e2),
         "tau_second": ("ns", 1e9), "second_width": ("mv", 1e3), "second_trip": ("half_swings", 1),
         "shift_width": ("half_swings", 1), "tau_shift": ("ns", 1e9), "schmitt_rise": ("of_supply", 1),
         "schmitt_fall": ("of_supply", 1), "tau_schmitt": ("ns", 1e9), "cinj": ("ff", 1e15)}


class ModelError(SpiceError):
    pass


# fits

def least_squares(rows, rhs):
    """Least-squares solution of rows x = rhs, each column scaled to one."""
    matrix, values = np.asarray(rows, dtype=float), np.asarray(rhs, dtype=float)
    count = matrix.shape[1]
    if matrix.shape[0] < count:
        raise ModelError(f"{matrix.shape[0]} equations for {count} unknowns")
    scales = np.abs(matrix).max(axis=0)
    scales[scales == 0] = 1.0
    solution, _, rank, _ = np.linalg.lstsq(matrix / scales, values, rcond=None)
    if rank < count:
        raise ModelError("the fit is singular: the data do not fix every unknown")
    return list(solution / scales)


def line(xs, ys):
    """Slope and intercept of the least-squares line."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise ModelError(f"a line through {len(set(xs))} distinct points")
    slope, intercept = least_squares([[x, 1.0] for x in xs], ys)
    return slope, intercept


def within(xs, ys, low, high):
    pairs = [(x, y) for x, y in zip(xs, ys) if low <= x <= high]
    if len(pairs) < 3:
        raise ModelError(f"{len(pairs)} points between {low:g} and {high:g}")
    return [x for x, _ in pairs], [y for _, y in pairs]


def minimum(cost, low, high, tolerance=1e-7):
    """Minimum of a unimodal cost between low and high."""
    result = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": tolerance})
    if not result.success:
        raise ModelError(f"no minimum found between {low:g} and {high:g}: {result.message}")
    return float(result.x)


def pair_law(currents, vcsa, origin):
    """The Krummenacher pair past compensation: M4 is off, the left branch carries the leakage I and the right one
    ik - I, so VCSA = V0 + n ln(I / (ik - I)). Takes the points from 20 to 250 mV above origin and returns ik and n."""
    points = [(current, voltage) for current, voltage in zip(currents, vcsa) if 0.02 < voltage - origin < 0.25]
    if len(points) < 4:
        raise ModelError(f"{len(points)} points of the leakage sweep past compensation, too few for the pair")
    top = max(current for current, _ in points)

    def fit(log_tail):
        tail = math.exp(log_tail)
        logs = [math.log(current / (tail - current)) for current, _ in points]
        slope, intercept = line(logs, [voltage for _, voltage in points])
        return slope, sum((voltage - intercept - slope * u) ** 2 for u, (_, voltage) in zip(logs, points))

    best = minimum(lambda value: fit(value)[1], math.log(top * 1.0001), math.log(top * 4))
    slope, residue = fit(best)
    if slope <= 0 or math.sqrt(residue / len(points)) > 2e-3 or best > math.log(top * 3.9):
        raise ModelError("VCSA past compensation does not follow the pair's law n ln(I / (ik - I))")
    return math.exp(best), slope


def sink_law(currents, voltages, m4_current):
    """M4 under leakage up to half its current: K moves by n ln(1 - I/I0), with I0 its current without leakage.
    Returns n."""
    points = [(current, voltage) for current, voltage in zip(currents, voltages) if 0 <= current <= 0.5 * m4_current]
    if len(points) < 4 or points[0][0] != 0:
        raise ModelError(f"{len(points)} points of the leakage sweep from zero to half of M4's current")
    origin = points[0][1]
    logs = [math.log(1 - current / m4_current) for current, _ in points]
    shifts = [voltage - origin for _, voltage in points]
    (slope,) = least_squares([[u] for u in logs], shifts)
    residue = math.sqrt(sum((v - slope * u) ** 2 for u, v in zip(logs, shifts)) / len(points))
    if slope <= 0 or residue > 0.05 * (max(shifts) - min(shifts)):
        raise ModelError(f"K does not follow M4's exponential law under leakage (n = {slope * 1e3:.3g} mV)")
    return slope


def band_points(frequencies, low, high, *responses):
    points = [(frequency, *values) for frequency, *values in zip(frequencies, *responses) if low <= frequency <= high]
    if len(points) < 4:
        raise ModelError(f"{len(points)} AC points between {low:g} and {high:g} Hz")
    return points


def rise_fit(frequencies, impedance, tail_gain, k_gain, gm4, band=RISE_BAND):
    """The CSA's admittance I/VCSA less the Krummenacher network, as s cf (1 + s tau_rise + s^2 tau_rise tau_rise2).

    The left branch adds g VT and M4 takes gm4 VK, with VT and VK the tail and K over VCSA. Returns g, the left
    device's source transconductance, with cf, tau_rise and tau_rise2.
    """
    rows, rhs = [], []
    for frequency, z, tail, k in band_points(frequencies, *band, impedance, tail_gain, k_gain):
        omega = 2 * math.pi * frequency
        admittance = 1 / z
        weight = 1 / abs(admittance)
        target = admittance + gm4 * k
        rows.append([tail.real * weight, 0.0, -omega ** 2 * weight, 0.0])
        rhs.append(target.real * weight)
        rows.append([tail.imag * weight, omega * weight, 0.0, -omega ** 3 * weight])
        rhs.append(target.imag * weight)
    g, cf, first, second = least_squares(rows, rhs)
    if g <= 0 or cf <= 0 or first <= 0 or second < 0:
        raise ModelError(f"the CSA fit gave g = {g:.3g} S, cf = {cf:.3g} F, cf tau_rise = {first:.3g}, "
                         f"cf tau_rise tau_rise2 = {second:.3g}")
    return g, cf, first / cf, second / first


def tail_fit(frequencies, tail_gain, g_left, g_right, band=TAIL_BAND):
    """Tail capacitance and right-gate coupling from VT/VCSA = (g_right + s c_gate) / (g_left + g_right + s C)."""
    rows, rhs = [], []
    for frequency, tail in band_points(frequencies, *band, tail_gain):
        s = 2j * math.pi * frequency
        weight = 1 / abs(s * tail)
        left, right = s * tail * weight, -s * weight
        target = (g_right - (g_left + g_right) * tail) * weight
        rows += [[left.real, right.real], [left.imag, right.imag]]
        rhs += [target.real, target.imag]
    total, gate = least_squares(rows, rhs)
    if gate <= 0 or total <= gate:
        raise ModelError(f"the tail fit gave {total * 1e15:.3g} fF in all, {gate * 1e15:.3g} fF from the gate")
    return total - gate, gate


def k_capacitance(frequencies, tail_gain, k_gain, g_right, band=K_BAND):
    """Capacitance on K, which alone carries the right branch's signal current there."""
    values = [(g_right * (tail - 1) / (2j * math.pi * frequency * k)).real
              for frequency, tail, k in band_points(frequencies, *band, tail_gain, k_gain)]
    capacitance = sum(values) / len(values)
    if capacitance <= 0 or max(abs(value / capacitance - 1) for value in values) > 0.05:
        raise ModelError(f"K is not a plain capacitor between {band[0]:g} and {band[1]:g} Hz")
    return capacitance


def single_pole(frequencies, response, band=FOLLOWER_BAND):
    """Gain and time constant of a / (1 + s tau), fitted as 1/H = 1/a + s tau/a."""
    rows, rhs = [], []
    for frequency, value in band_points(frequencies, *band, response):
        inverse = 1 / value
        rows += [[1.0, 0.0], [0.0, 2 * math.pi * frequency]]
        rhs += [inverse.real, inverse.imag]
    inverse_gain, ratio = least_squares(rows, rhs)
    if inverse_gain <= 0 or ratio <= 0:
        raise ModelError(f"no single pole in the response (1/a = {inverse_gain:.3g}, tau/a = {ratio:.3g} s)")
    return 1 / inverse_gain, ratio / inverse_gain


def coupling_fit(frequencies, response, band=COUPLING_BAND):
    """Share and time constant of the high pass k s tau / (1 + s tau), fitted as H = s (k tau) - s tau H."""
    rows, rhs = [], []
    for frequency, value in band_points(frequencies, *band, response):
        s = 2j * math.pi * frequency
        rows += [[s.real, (-s * value).real], [s.imag, (-s * value).imag]]
        rhs += [value.real, value.imag]
    product, tau = least_squares(rows, rhs)
    if product <= 0 or tau <= 0 or product >= tau:
        raise ModelError(f"no high pass in VTHF against VSF (k tau = {product:.3g} s, tau = {tau:.3g} s)")
    return product / tau, tau


def first_stage_fit(frequencies, response, tau_second, band=FIRST_BAND):
    """The first stage's pole and the second stage's pull on it, from its response H to the overdrive with the
    second stage at its middle: 1/H = (1 + s tau + s M / (1 + s tau_second)) / g, fitted as
    (1 + s tau_second) / H = (1 + s (tau_second + tau + M) + s^2 tau_second tau) / g. Returns tau and M."""
    rows, rhs = [], []
    for frequency, value in band_points(frequencies, *band, response):
        s = 2j * math.pi * frequency
        target = (1 + s * tau_second) / value
        weight = 1 / abs(target)
        row = [1 + 0j, s, s * s]
        rows += [[term.real * weight for term in row], [term.imag * weight for term in row]]
        rhs += [target.real * weight, target.imag * weight]
    inverse_gain, linear, square = least_squares(rows, rhs)
    if inverse_gain <= 0:
        raise ModelError(f"the first stage's gain fitted to {1 / inverse_gain:.3g}")
    tau = square / inverse_gain / tau_second
    loading = linear / inverse_gain - tau_second - tau
    if tau <= 0 or loading < 0:
        raise ModelError(f"the first stage fitted to a pole of {tau * 1e9:.3g} ns and a pull of {loading * 1e9:.3g} ns")
    return tau, loading


def integrate(times, slope, start, what):
    """Solution of dy/dt = slope(t, y) from start at the given times, whose drive is linear between them."""
    times = np.asarray(times, dtype=float)
    # the stiff solver steps past a kink of the drive unless held to its samples
    solution = solve_ivp(slope, (times[0], times[-1]), [start], method="LSODA", t_eval=times,
                         max_step=float(np.max(np.diff(times))), rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ModelError(f"{what} did not solve: {solution.message}")
    return solution.y[0]


def follower_response(times, drive, tau, slope_voltage):
    """Output of tau dy/dt = n (exp((x - y)/n) - 1) for the drive x, from zero; x is linear between samples."""
    times, drive = np.asarray(times, dtype=float), np.asarray(drive, dtype=float)

    def slope(at, value):
        x = np.interp(at, times, drive)
        return slope_voltage / tau * (np.exp(np.minimum((x - value) / slope_voltage, 50.0)) - 1)

    return list(integrate(times, slope, 0.0, "the follower's response"))


def follower_slope(times, vcsa, vsf, a_sf, tau_sf, start=HIT_TIME):
    """The follower's n_ut_sf that best carries a large hit's VCSA to its VSF, both measured from start on."""
    points = [(t, c, f) for t, c, f in zip(times, vcsa, vsf) if t >= start]
    if len(points) < 10:
        raise ModelError(f"{len(points)} points of the large hit after {start:g} s")
    base_time = [t for t in times if t < start]
    if not base_time:
        raise ModelError("the large hit has no point before it")
    base_c, base_f = interpolate(times, vcsa, base_time[-1]), interpolate(times, vsf, base_time[-1])
    ts = [t for t, _, _ in points]
    drive = [a_sf * (c - base_c) for _, c, _ in points]
    target = [f - base_f for _, _, f in points]
    weights = [0.5 * (ts[min(k + 1, len(ts) - 1)] - ts[max(k - 1, 0)]) for k in range(len(ts))]

    def cost(log_slope):
        output = follower_response(ts, drive, tau_sf, math.exp(log_slope))
        return sum(w * (y - x) ** 2 for w, y, x in zip(weights, output, target))

    low, high = math.log(5e-3), math.log(1.0)
    best = minimum(cost, low, high)
    if best < low + 0.01:
        raise ModelError("the follower's slope voltage ran to the bottom of its range")
    return math.exp(best)


def fastest_rise(times, values, span=2e-9):
    """Steepest rise of values over any span of time, the far end interpolated."""
    if len(times) != len(values) or len(times) < 3 or times[-1] - times[0] <= span:
        raise ModelError(f"a waveform of {len(times)} times and {len(values)} values is too short for its slope")
    steepest, far = -math.inf, 1
    for start, value in zip(times, values):
        end = start + span
        if end > times[-1]:
            break
        while times[far] < end:
            far += 1
        share = (end - times[far - 1]) / (times[far] - times[far - 1])
        reached = values[far - 1] + share * (values[far] - values[far - 1])
        steepest = max(steepest, (reached - value) / span)
    if steepest <= 0:
        raise ModelError("the waveform never rises")
    return steepest


def flip(path):
    """VTH where HIT crosses half its supply, with VTHF and VSF there, the overdrive that takes HIT from 12%
    to 88%, and the second stage there in half swings from its middle, rising with the overdrive."""
    vth, (hit, vthf, vsf, digital, second, analog) = real_columns(path, 6)
    rail = sum(digital) / len(digital)
    try:
        at = crossing(vth, [value - rail / 2 for value in hit], 0.0)
        low = crossing(vth, [value - 0.12 * rail for value in hit], 0.0)
        high = crossing(vth, [value - 0.88 * rail for value in hit], 0.0)
    except TrimError as error:
        raise ModelError(f"{Path(path).name}: {error}")
    follower = interpolate(vth, vthf, at)
    width = abs(interpolate(vth, vthf, low) - interpolate(vth, vthf, high))
    trip = 1 - 2 * interpolate(vth, second, at) / interpolate(vth, analog, at)
    return at, follower, interpolate(vth, vsf, at), width, trip


def second_stage_flip(path):
    """VTH where the discriminator's second stage crosses half the analog supply."""
    vth, (_, _, _, _, second, analog) = real_columns(path, 6)
    try:
        return crossing(vth, [value - supply / 2 for value, supply in zip(second, analog)], 0.0)
    except TrimError as error:
        raise ModelError(f"{Path(path).name}: {error}")


def schmitt_flips(path):
    """The flip at code 16 from VTH ramped up (HIT falls) and back down (HIT rises).

    Returns VTH, VTHF and VSF where HIT falls, X there in half swings below its middle, Z over the digital supply
    at both trips of the Schmitt trigger, and the width of the inverter after X: the X in half swings that takes Z
    from 12% to 88% of the analog supply on the way up, fitted as atanh(2 Z - 1) on a line. The inverter is on the
    analog supply and the Schmitt trigger on the digital one; the model has one supply for both.
    """
    times, (hit, vthf, vsf, digital, x, analog, z, vth) = real_columns(path, 8)
    rail = sum(digital) / len(digital)
    edges = edge_times(times, [value - rail / 2 for value in hit], 0.0)
    if [sense for _, sense in edges] != [-1, 1] or hit[0] < rail / 2:
        raise ModelError(f"{Path(path).name}: HIT went {['up' if sense > 0 else 'down' for _, sense in edges]} "
                         "on the VTH ramp, expected down once and back up once")
    (fall_time, _), (rise_time, _) = edges
    turn = times[max(range(len(vth)), key=lambda k: vth[k])]
    if not fall_time < turn < rise_time:
        raise ModelError(f"{Path(path).name}: HIT flipped on the wrong side of the ramp's turn")

    def at(values, when):
        return interpolate(times, values, when)

    points = [(1 - 2 * position / supply, level / supply) for when, position, level, supply
              in zip(times, x, z, analog) if when < turn and SHIFT_SPAN[0] < level / supply < SHIFT_SPAN[1]]
    if len(points) < 4:
        raise ModelError(f"{Path(path).name}: {len(points)} points with Z between 12% and 88% of the analog supply")
    slope, _ = line([position for position, _ in points], [math.atanh(2 * level - 1) for _, level in points])
    if slope <= 0:
        raise ModelError(f"{Path(path).name}: Z falls as X falls")
    rise, fall = at(z, rise_time) / rail, at(z, fall_time) / rail
    if not 0 < fall < rise < 1:
        raise ModelError(f"the Schmitt trigger trips at {rise:.3g} rising and {fall:.3g} falling, of its supply")
    return {"vth": at(vth, fall_time), "vthf": at(vthf, fall_time), "vsf": at(vsf, fall_time),
            "second_trip": 1 - 2 * at(x, fall_time) / at(analog, fall_time),
            "schmitt_rise": rise, "schmitt_fall": fall, "shift_width": SPREAD / slope}


def shift_level(x, second_trip, shift_width, schmitt_fall):
    """Z over its supply that the inverter after X settles to, for X at x half swings below its middle."""
    return 0.5 * (1 + np.tanh(SPREAD * (np.asarray(x) - second_trip) / shift_width
                              + math.atanh(2 * schmitt_fall - 1)))


def lag_response(times, drive, tau, start):
    """Output of tau dy/dt = drive(y, t) - y from start, drive linear between its samples."""
    return integrate(times, lambda at, value: (drive(value, at) - value) / tau, start, "a lag")


def schmitt_response(times, z, tau, rise, fall, width=SCHMITT_WIDTH):
    """HIT over its supply from the model's Schmitt trigger for Z over its supply, from HIT low."""
    times, z = np.asarray(times, dtype=float), np.asarray(z, dtype=float)

    def target(value, at):
        trip = rise + (fall - rise) * value
        return 0.5 * (1 + np.tanh((np.interp(at, times, z) - trip) / width))

    return lag_response(times, target, tau, 0.0)


def fit_lag(times, measured, respond):
    """The time constant between 10 ps and 10 ns whose response best carries the measured edge."""
    times, measured = np.asarray(times, dtype=float), np.asarray(measured, dtype=float)
    weights = np.gradient(times)

    def cost(log_tau):
        return float(np.sum(weights * (respond(math.exp(log_tau)) - measured) ** 2))

    low, high = math.log(10e-12), math.log(10e-9)
    best = minimum(cost, low, high)
    if best < low + 0.01 or best > high - 0.01:
        raise ModelError(f"a time constant ran to the end of its range ({math.exp(best) * 1e9:.3g} ns)")
    return math.exp(best)


def edge_window(times, values, low=0.02, high=0.98, margin=5e-9, start=HIT_TIME):
    """Indices around the first rise of values (over their supply) from low to high after start."""
    first = next((k for k, (at, value) in enumerate(zip(times, values)) if at >= start and value > low), None)
    if first is None:
        raise ModelError(f"no rise past {low:g} of the supply after {start:g} s")
    last = next((k for k in range(first, len(times)) if values[k] > high), None)
    if last is None:
        raise ModelError(f"the rise after {times[first]:g} s never reaches {high:g} of the supply")
    begin = next(k for k in range(first, -1, -1) if times[k] <= times[first] - margin or k == 0)
    end = next(k for k in range(last, len(times)) if times[k] >= times[last] + margin or k == len(times) - 1)
    return slice(begin, end + 1)


def output_delays(times, x, z, hit, digital, analog, found):
    """Time constants of the inverter after X and of the Schmitt trigger from a hit's X, Z and HIT, each stage
    driven by the measured node ahead of it. Z is taken over the analog supply as the inverter's output and over
    the digital one as the Schmitt trigger's input."""
    times = np.asarray(times, dtype=float)
    position = 1 - 2 * np.asarray(x) / np.asarray(analog)
    level, high = np.asarray(z) / np.asarray(analog), np.asarray(hit) / np.asarray(digital)
    target = shift_level(position, found["second_trip"], found["shift_width"], found["schmitt_fall"])
    window = edge_window(times, level)
    ts, drive = times[window], target[window]
    tau_shift = fit_lag(ts, level[window],
                        lambda tau: lag_response(ts, lambda value, at: np.interp(at, ts, drive), tau, drive[0]))
    window = edge_window(times, high)
    ts, zs = times[window], (np.asarray(z) / np.asarray(digital))[window]
    tau_schmitt = fit_lag(ts, high[window], lambda tau: schmitt_response(ts, zs, tau, found["schmitt_rise"],
                                                                          found["schmitt_fall"]))
    return tau_shift, tau_schmitt


def peak_error(model_peak, transistor_peak):
    """Model peak against the transistors', in percent of theirs, as a size."""
    if transistor_peak <= 0:
        raise ModelError(f"the transistor pixel's peak is {transistor_peak * 1e3:.3g} mV")
    return abs(model_peak - transistor_peak) / transistor_peak * 100


# decks

def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run it through signoff sim")
    return header, netlist


def transistor_deck(title, params, control):
    """The pixel without its trim logic on the sign-off netlist, from the pixel benches' drive."""
    header, netlist = environment()
    lines = [f"leopix model: {title}", f'.include "{header}"', f'.include "{netlist}"', levels_text(logic=False),
             *[f'.include "{ROOT / "benches" / name}"' for name in ("drive.spice", "guess.spice", "code_pins.spice")],
             *params, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def osdi():
    """The compiled model; it must be newer than its source."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI.relative_to(ROOT)} is missing: build it with make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}: "
                         "rebuild it with make model")
    return OSDI


def model_deck(title, card, params, control):
    """The model pixel with the pixel benches' drive; the sign-off netlist gives HIT its gate load."""
    header, netlist = environment()
    lines = [f"leopix model: {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{WRAPPER}"',
             f'.include "{card}"',
             *[f'.include "{ROOT / "benches" / name}"' for name in ("drive.spice", "code_pins.spice")],
             *params, ".control", f"pre_osdi {osdi()}", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, outputs=(), minutes=10):
    """Run one deck; fails on any ngspice error, on an operating point from the transient fallback and on a
    missing output file."""
    for output in outputs:
        Path(folder, output).unlink(missing_ok=True)
    log = run(folder, name, text, minutes)
    if FALLBACK in log:
        raise ModelError(f"{name}: an operating point came from ngspice's transient fallback")
    for output in outputs:
        if not Path(folder, output).is_file():
            raise ModelError(f"{name}: ngspice wrote no {output}")
    return log


def block_control():
    """Operating point, the CSA's AC response to a current at IN and to VCALH, and DC sweeps of the leakage,
    VREF and VTH. The drive's own AC source on VREF is switched off."""
    probes = f"v({VCSA}) v({VSF}) v({TAIL}) v({K}) v({VTHF})"
    low, high, step = LEAKAGE_SWEEP
    return ["setplot const", "let start = 0", "let stop = 0",
            "alter @vref[acmag] = 0",
            "op",
            f"let vcsa_op = v({VCSA})", f"let vsf_op = v({VSF})", "let in_op = v(IN)", "let vref_op = v(VREF)",
            "print vcsa_op vsf_op in_op vref_op",
            "let const.start = vref_op - 0.05",
            f"let const.stop = vref_op + {FOLLOWER_SPAN + 0.05:g}",
            f"save {probes}",
            "ac dec 20 1k 1g",
            f"wrdata model_small_signal.dat {probes}",
            "alter @iac[acmag] = 0",
            "alter @vcalh[acmag] = 1",
            f"save v({VCSA})",
            "ac dec 20 1k 1g",
            f"wrdata model_injection.dat v({VCSA})",
            f"save v({K}) v({VCSA})",
            f"dc ileak {low:g} {high:g} {step:g}",
            f"wrdata model_leakage.dat v({K}) v({VCSA})",
            f"save v({VTHF})",
            f"dc vth {THRESHOLD_FOLLOWER_SPAN[0]:g} {THRESHOLD_FOLLOWER_SPAN[1]:g} 20m",
            f"wrdata model_threshold_follower.dat v({VTHF})",
            f"save v({VCSA}) v({VSF})",
            "dc vref $&start $&stop 20m",
            f"wrdata model_follower.dat v({VCSA}) v({VSF})"]


def flip_probes():
    return f"v(HIT) v({VTHF}) v({VSF}) v(VDDD) v(xdut.xdisc.X) v(VDDA)"


def schmitt_probes():
    return flip_probes() + " v(xdut.xdisc.Z)"


def schmitt_ramp(centre, ramp=SCHMITT_RAMP):
    """VTH ramped from below the flip at code 16 to above it and back, slowly against the discriminator's poles
    and the VTH filter."""
    half, duration = ramp
    probes = schmitt_probes() + " v(VTH)"
    return [*code_params(16), f"alterparam vth = {centre:.6f}", "reset",
            f"alter @vth_ramp[pwl] = [ 0 {-half:g} {duration:g} {half:g} {2 * duration:g} {-half:g} ]",
            f"save {probes}", f"tran {duration / 1000:g} {2 * duration:g}", f"wrdata model_schmitt.dat {probes}"]


def code_params(code):
    return [f"alterparam c{bit} = {code >> bit & 1}" for bit in range(5)]


def large_hit_control():
    probes = f"v({VCSA}) v({VSF}) v(xdut.xdisc.X) v(xdut.xdisc.Z) v(HIT) v(VDDD) v(VDDA)"
    return [f"alterparam q = {LARGE_CHARGE:g}", f"alterparam thit = {HIT_TIME:g}", "reset",
            f"save {probes}",
            f"tran 0.1n {HIT_STOP:g}",
            f"wrdata model_large_hit.dat {probes}"]


def peak_control(probe):
    return [f"alterparam q = {HIT_CHARGE:g}", f"alterparam thit = {HIT_TIME:g}", "reset",
            f"save v({probe})",
            f"tran 0.5n {HIT_STOP:g}",
            f"meas tran baseline find v({probe}) at={BASELINE_TIME:g}",
            f"meas tran peak max v({probe}) from={HIT_TIME:g} to={HIT_STOP:g}",
            "print baseline peak"]


def edge_params(vth):
    """VTH and the edge comparison's hits: the drive's own hit and one current source for each further hit."""
    (first_charge, first_time), *others = EDGE_HITS
    lines = [f".param vth={vth:.6f}"]
    for k, (charge, at) in enumerate(others):
        lines.append(f"Ihit_edge{k} IN SENSOR pwl(0 0 {at:g} 0 {at + 1e-9:g} {charge / 3e-9:g} {at + 3e-9:g} "
                     f"{charge / 3e-9:g} {at + 4e-9:g} 0)")
    return lines


def edge_control(output):
    (charge, at), *_ = EDGE_HITS
    return [f"alterparam q = {charge:g}", f"alterparam thit = {at:g}", "reset", "save v(HIT) v(VDDD)",
            f"tran 0.2n {EDGE_STOP:g}", f"wrdata {output} v(HIT) v(VDDD)"]


def hit_edges(path, hits=EDGE_HITS):
    """HIT's rise after each hit, from the hit, in seconds: HIT must be low when each hit comes and rise exactly
    once before the next."""
    times, (hit, digital) = real_columns(path, 2)
    rail = sum(digital) / len(digital)
    edges = edge_times(times, [value - rail / 2 for value in hit], 0.0)
    starts = [at for _, at in hits]
    result = []
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else times[-1]
        if interpolate(times, hit, start) > rail / 2:
            raise ModelError(f"{Path(path).name}: HIT was high when the hit at {start * 1e9:g} ns came")
        rises = [at for at, sense in edges if sense > 0 and start <= at < end]
        if len(rises) != 1:
            raise ModelError(f"{Path(path).name}: HIT rose {len(rises)} times after the hit at {start * 1e9:g} ns")
        result.append(rises[0] - start)
    return result


def edge_error(model_edges, transistor_edges):
    """Worst size of the model's edge less the transistors', over the hits."""
    if len(model_edges) != len(transistor_edges) or not model_edges:
        raise ModelError(f"{len(model_edges)} model edges against {len(transistor_edges)} of the transistors")
    return max(abs(model - transistor) for model, transistor in zip(model_edges, transistor_edges))


# extraction

def blocks(folder):
    """CSA, Krummenacher network, followers and injection from the operating point, AC and DC runs."""
    outputs = ["model_small_signal.dat", "model_injection.dat", "model_leakage.dat", "model_follower.dat",
               "model_threshold_follower.dat"]
    log = simulate(folder, "model_blocks", transistor_deck("blocks", [".param vth=0.95", "Iac IN VSSA dc 0 ac 1"],
                                                           block_control()), outputs)
    vcsa_op, vsf_op, in_op, vref_op = need(figures(log), "vcsa_op", "vsf_op", "in_op", "vref_op")

    # Krummenacher tail and M4
    currents, (k_dc, vcsa_dc) = real_columns(Path(folder, "model_leakage.dat"), 2)
    ik, n_ut_pair = pair_law(currents, vcsa_dc, vcsa_op)
    sink_error = math.tanh((vref_op - vcsa_op) / (2 * n_ut_pair))
    m4_current = ik * (1 - sink_error) / 2
    n_ut_sink = sink_law(currents, k_dc, m4_current)

    # CSA and pair, small signal
    frequencies, (vcsa, vsf, tail, k, vthf_ac) = complex_columns(Path(folder, "model_small_signal.dat"), 5)
    tail_gain = [t / c for t, c in zip(tail, vcsa)]
    k_gain = [v / c for v, c in zip(k, vcsa)]
    g_left, cf, tau_rise, tau_rise2 = rise_fit(frequencies, vcsa, tail_gain, k_gain, m4_current / n_ut_sink)
    g_right = g_left * (1 + sink_error) / (1 - sink_error)

    # The pair's slope from its small-signal transconductance, which the rise was fitted with, must agree with
    # the one past compensation.
    n_ut = m4_current / g_left
    if abs(n_ut / n_ut_pair - 1) > 0.1:
        raise ModelError(f"the pair's n UT is {n_ut * 1e3:.3g} mV in small signal but {n_ut_pair * 1e3:.3g} mV "
                         "past compensation")
    c_tail, c_gate = tail_fit(frequencies, tail_gain, g_left, g_right)
    cl = k_capacitance(frequencies, tail_gain, k_gain, g_right)
    _, tau_sf = single_pole(frequencies, [f / c for f, c in zip(vsf, vcsa)])
    couple, tau_couple = coupling_fit(frequencies, [t / f for t, f in zip(vthf_ac, vsf)])

    # test capacitor
    injected_frequencies, (injected,) = complex_columns(Path(folder, "model_injection.dat"), 1)
    if injected_frequencies != frequencies:
        raise ModelError("the two AC runs have different frequencies")
    charges = [(-value / (2j * math.pi * frequency * z)).real
               for frequency, value, z in band_points(frequencies, *INJECTION_BAND, injected, vcsa)]
    cinj = sum(charges) / len(charges)

    # follower gains
    _, (vcsa_dc, vsf_dc) = real_columns(Path(folder, "model_follower.dat"), 2)
    a_sf, _ = line(*within(vcsa_dc, vsf_dc, vcsa_op, vcsa_op + FOLLOWER_SPAN))
    vth, (vthf,) = real_columns(Path(folder, "model_threshold_follower.dat"), 1)
    a_vth, vthf0 = line(*within(vth, vthf, *THRESHOLD_FOLLOWER_SPAN))

    return {"cf": cf, "tau_rise": tau_rise, "tau_rise2": tau_rise2, "vin": in_op,
            "ik": ik, "n_ut": n_ut, "c_tail": c_tail, "c_gate": c_gate,
            "sink_error": sink_error, "cl": cl, "n_ut_sink": n_ut_sink,
            "a_sf": a_sf, "vsf0": vsf_op + a_sf * (vref_op - vcsa_op), "tau_sf": tau_sf,
            "a_vth": a_vth, "vthf0": vthf0, "couple": couple, "tau_couple": tau_couple, "cinj": cinj}


def sweep(code, centre, window, output):
    half, step = window
    return [*code_params(code), "reset", "save " + flip_probes(),
            f"dc vth {centre - half:.6f} {centre + half:.6f} {step:g}",
            f"wrdata {output} {flip_probes()}"]


def discriminator(folder, vsf0, a_vth, vthf0):
    """DC threshold at code 16, the LSB from codes 15 and 17, HIT's transition and the first stage's pole.

    The coarse sweep is centred where VTHF meets the VSF baseline; the threshold at code 16 lies within a few
    millivolts of that.
    """
    predicted = (vsf0 - vthf0) / a_vth
    coarse = [*sweep(16, predicted, COARSE_WINDOW, "model_flip_coarse.dat"),
              *sweep(15, predicted, COARSE_WINDOW, "model_flip_coarse_15.dat"),
              *sweep(17, predicted, COARSE_WINDOW, "model_flip_coarse_17.dat")]
    simulate(folder, "model_flip_coarse", transistor_deck("coarse DC sweeps at codes 15 to 17", [".param vth=0.95"],
                                                          coarse),
             ["model_flip_coarse.dat", "model_flip_coarse_15.dat", "model_flip_coarse_17.dat"])
    rough = flip(Path(folder, "model_flip_coarse.dat"))[0]
    neighbours = {code: flip(Path(folder, f"model_flip_coarse_{code}.dat"))[0] for code in (15, 17)}
    second_stage = second_stage_flip(Path(folder, "model_flip_coarse.dat"))

    # The first stage is measured at code 16 with the second stage at half supply, as the discriminator bench takes
    # it. At HIT's flip its pole is up to 8% faster (ss_1v62_0c).
    control = ["alter @vref[acmag] = 0", "alter @vth[acmag] = 1",
               f"save v(xdut.OUTA) v(xdut.OUTB) v({VSF}) v({VTHF}) v(xdut.xdisc.X) v(VDDA)",
               "ac dec 40 100k 10g",
               f"wrdata model_first_stage.dat v(xdut.OUTA) v(xdut.OUTB) v({VSF}) v({VTHF}) v(xdut.xdisc.X)",
               *sweep(16, rough, FINE_WINDOW, "model_flip_16.dat"),
               *schmitt_ramp(rough),
               *sweep(15, neighbours[15], NEIGHBOUR_WINDOW, "model_flip_15.dat"),
               *sweep(17, neighbours[17], NEIGHBOUR_WINDOW, "model_flip_17.dat")]
    simulate(folder, "model_flip_fine", transistor_deck("first stage and fine DC sweeps",
                                                       [f".param vth={second_stage:.6f}"], control),
             ["model_first_stage.dat", "model_flip_15.dat", "model_flip_16.dat", "model_flip_17.dat",
              "model_schmitt.dat"])
    flips = {code: flip(Path(folder, f"model_flip_{code}.dat")) for code in (15, 17)}
    thresholds = {code: vsf - vthf for code, (_, vthf, vsf, _, _) in flips.items()}
    output = schmitt_flips(Path(folder, "model_schmitt.dat"))
    thresholds[16] = output["vsf"] - output["vthf"]
    lsb = (thresholds[15] - thresholds[17]) / 2
    if lsb <= 0:
        raise ModelError(f"a higher code raised the threshold ({lsb * 1e3:.3g} mV per code)")

    # second stage
    frequencies, (outa, outb, vsf, vthf, second) = complex_columns(Path(folder, "model_first_stage.dat"), 5)
    _, tau_second = single_pole(frequencies, [x / (a - b) for x, a, b in zip(second, outa, outb)], SECOND_BAND)
    analog = real_columns(Path(folder, "model_flip_16.dat"), 6)[1][5]
    supply = sum(analog) / len(analog)
    second_width = supply / 2 / abs(second[0] / (vthf[0] - vsf[0]))
    tau_disc, loading = first_stage_fit(frequencies, [(b - a) / (f - t) for a, b, f, t in zip(outa, outb, vsf, vthf)],
                                        tau_second)
    return {"vt16": thresholds[16], "lsb": lsb, "tau_disc": tau_disc,
            "miller": loading * second_width / (tau_disc * supply / 2),
            "tau_second": tau_second, "second_width": second_width,
            "second_trip": output["second_trip"], "shift_width": output["shift_width"],
            "schmitt_rise": output["schmitt_rise"], "schmitt_fall": output["schmitt_fall"], "flip_vth": output["vth"]}


def parameters(folder):
    """Every parameter of the model card from block runs of the transistors at the sign-off corner, run in folder.

    The command's cells must be core, discriminator, dac5, inject, bias, vth_filter and sky130_fd_sc_hd__inv_1,
    which loads HIT.
    """
    return measure(folder)[0]


def measure(folder):
    """The model card's parameters and VTH at the DC flip of code 16."""
    found = blocks(folder)
    found.update(discriminator(folder, found["vsf0"], found["a_vth"], found["vthf0"]))
    simulate(folder, "model_large_hit", transistor_deck("large hit", [".param vth=0.95"], large_hit_control()),
             ["model_large_hit.dat"])
    times, (vcsa, vsf, x, z, hit, digital, analog) = real_columns(Path(folder, "model_large_hit.dat"), 7)
    found["slew_rate"] = fastest_rise(times, vcsa)
    found["n_ut_sf"] = follower_slope(times, vcsa, vsf, found["a_sf"], found["tau_sf"])
    found["tau_shift"], found["tau_schmitt"] = output_delays(times, x, z, hit, digital, analog, found)
    return {name: found[name] for name in UNITS}, found["flip_vth"]


def write_card(path, found, name=MODEL_NAME):
    """The .model card of the Verilog-A pixel, one parameter a line."""
    lines = [f".model {name} leopix_pixel"] + [f"+ {key}={value:.6e}" for key, value in found.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def transistor_peak(folder):
    """Baseline and peak of VSF for the 2 fC hit on the transistors."""
    log = simulate(folder, "model_transistor_hit", transistor_deck("2 fC hit", [".param vth=0.95"], peak_control(VSF)))
    return need(figures(log), "baseline", "peak")


def model_peak(folder, card):
    """The same on the model."""
    log = simulate(folder, "model_hit", model_deck("2 fC hit", card, [".param vth=0.95"], peak_control(MODEL_VSF)))
    return need(figures(log), "baseline", "peak")


def edges(folder, card, vth):
    """HIT's edges after the edge comparison's hits, on the transistors and on the model."""
    simulate(folder, "model_transistor_edges", transistor_deck("HIT edges", edge_params(vth),
                                                               edge_control("model_transistor_edges.dat")),
             ["model_transistor_edges.dat"])
    simulate(folder, "model_edges", model_deck("HIT edges", card, edge_params(vth), edge_control("model_edges.dat")),
             ["model_edges.dat"])
    return hit_edges(Path(folder, "model_transistor_edges.dat")), hit_edges(Path(folder, "model_edges.dat"))


def charge_name(charge):
    return f"{charge * 1e15:g}fc".replace(".", "p")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or sys.exit("model: SIGNOFF_DIR is not set")
    start = time.monotonic()
    try:
        osdi()
        found, flip_vth = measure(folder)
        card = Path(folder, CARD)
        write_card(card, found)
        transistor_base, transistor_top = transistor_peak(folder)
        model_base, model_top = model_peak(folder, card)
        error = peak_error(model_top - model_base, transistor_top - transistor_base)
        transistor_edges, model_edges = edges(folder, card, flip_vth + EDGE_THRESHOLD / found["a_vth"])
        worst = edge_error(model_edges, transistor_edges)
    except SpiceError as error:
        sys.exit(f"model: {error}")
    for name, value in found.items():
        unit, scale = UNITS[name]
        print(f"{name}_{unit} = {value * scale:.5g}")
    print(f"transistor_peak_mv = {(transistor_top - transistor_base) * 1e3:.4f}")
    print(f"model_peak_mv = {(model_top - model_base) * 1e3:.4f}")
    print(f"model_baseline_error_mv = {(model_base - transistor_base) * 1e3:.4f}")
    print(f"peak_error_pct = {error:.3f}")
    for (charge, _), transistor, model in zip(EDGE_HITS, transistor_edges, model_edges):
        print(f"transistor_edge_{charge_name(charge)}_ns = {transistor * 1e9:.3f}")
        print(f"model_edge_{charge_name(charge)}_ns = {model * 1e9:.3f}")
    print(f"edge_error_ns = {worst * 1e9:.3f}")
    print(f"seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
