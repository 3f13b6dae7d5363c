"""Measurements on waveforms and sweeps that ngspice writes with wrdata."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Values of a wrdata file, as `count` columns (wrdata repeats the scale before every vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {count} vectors ({2 * count} columns), found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def integer_codes(code, *vectors, near=0.05):
    """Each vector at every whole code of a rising code scale, linearly interpolated; every whole code needs a
    point within `near` of a code, so a coarse or broken run fails rather than giving an interpolated guess."""
    code = np.asarray(code, float)
    if len(code) < 2 or np.any(np.diff(code) < 0):
        raise MeasureError("the code scale must rise")
    if abs(code[0]) > near:
        raise MeasureError(f"the code scale starts at {code[0]:g}, not at code 0")
    wanted = np.arange(0, math.floor(code[-1] + 1e-9) + 1)
    index = np.searchsorted(code, wanted)
    after, before = code[np.minimum(index, len(code) - 1)], code[np.maximum(index - 1, 0)]
    gap = np.minimum(np.abs(after - wanted), np.abs(before - wanted))
    if np.any(gap > near):
        raise MeasureError(f"no point within {near:g} of code {int(wanted[np.argmax(gap > near)])}")
    return (wanted,) + tuple(np.interp(wanted, code, np.asarray(vector, float)) for vector in vectors)


def transfer_errors(out):
    """DNL of each code step and INL of each code against the endpoint line, in LSB."""
    lsb = (out[-1] - out[0]) / (len(out) - 1)
    return np.diff(out) / lsb - 1, (out - out[0]) / lsb - np.arange(len(out))


def linearity(codes, out):
    """DNL and INL (endpoint line) in LSB, and the full-scale swing, from OUT at every code in order."""
    codes, out = np.asarray(codes, float), np.asarray(out, float)
    if len(out) != 256 or not np.array_equal(codes, np.arange(256)):
        raise MeasureError(f"the sweep must hold codes 0 to 255 in order, found {len(out)} points")
    swing = out[-1] - out[0]
    if swing <= 0:
        raise MeasureError(f"full-scale swing {swing:g} V is not positive")
    dnl, inl = transfer_errors(out)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))), "fs_v": float(swing),
            "monotonic": int(np.all(np.diff(out) > 0)), "worst_dnl_code": int(np.argmax(np.abs(dnl)) + 1)}


FALLBACKS = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping",
             "Transient op started")


def solver_fallbacks(path):
    """How often ngspice left plain Newton iteration for gmin or source stepping or a transient operating point."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if "Simulation executed" not in text and "No. of Data Rows" not in text:
        raise MeasureError(f"{path}: not an ngspice log of a finished run")
    return sum(text.count(note) for note in FALLBACKS)


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    signal = np.asarray(signal, float)
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_time(time, out, start, stop, tolerance):
    """Time from `start` until OUT last leaves the band of +-tolerance around its value at `stop`."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    final = np.interp(stop, time, out)
    inside = (time >= start) & (time <= stop)
    window_time, error = time[inside], np.abs(out[inside] - final)
    outside = np.flatnonzero(error > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(window_time):
        raise MeasureError("OUT is still outside the band at the end of the window")
    # interpolate the exit from the band between the last sample outside and the next one
    e0, e1 = error[last], error[last + 1]
    exit_time = window_time[last] + (e0 - tolerance) / (e0 - e1) * (window_time[last + 1] - window_time[last])
    return float(exit_time - start)


def update_edges(time, clock, data, threshold):
    """The clock's rising edges at which the registered data changes: the last edge before each data transition."""
    edges = crossings(time, clock, threshold, True)
    changes = np.sort(np.concatenate([crossings(time, data, threshold, True), crossings(time, data, threshold, False)]))
    found = []
    for change in changes:
        before = edges[edges < change]
        if len(before) == 0:
            raise MeasureError(f"a data change at {change:g} s has no clock edge before it")
        found.append(float(before[-1]))
    return found


def step(path, tolerance, hold):
    """Settling of the full-scale steps in a wrdata file of OUT, CLK, the registered MSB and SUM less VCM, each from its
    clock edge, and the largest excursion of SUM from VCM after an edge."""
    time, (out, clock, msb, sum_error) = read_columns(path, 4)
    threshold = 0.5 * (np.max(clock) + np.min(clock))
    edges = update_edges(time, clock, msb, threshold)
    if len(edges) < 2:
        raise MeasureError(f"expected a rising and a falling step, found {len(edges)} data changes")
    rising = np.interp(edges[0] + hold, time, out) > np.interp(edges[0], time, out)
    times = [settling_time(time, out, edge, edge + hold, tolerance) for edge in edges]
    after = np.zeros_like(time, dtype=bool)
    for edge in edges:
        after |= (time >= edge) & (time <= edge + hold)
    return {"t_settle_ns": max(times) * 1e9, "t_rise_ns": times[0] * 1e9 if rising else times[1] * 1e9,
            "t_fall_ns": times[1] * 1e9 if rising else times[0] * 1e9,
            "sum_excursion_mv": float(np.max(np.abs(sum_error[after]))) * 1e3}


STEPS = 34
EXPECTED = {33: "below", 34: "above"}


def step_margin(out, low, high, expected):
    """Distance of OUT to the nearer threshold on the side it should be, negative on the wrong side."""
    if expected == "below":
        return low - out
    if expected == "above":
        return out - high
    return min(out - low, high - out)


def bist(path, settle=0.5e-9):
    """OUT against its window at each of the 34 test clocks, the least margin, and the clocks to BIST_PASS."""
    time, (out, clock, enable, passed, failed, low, high) = read_columns(path, 7)
    threshold = 0.5 * (np.max(clock) + np.min(clock))
    starts = crossings(time, enable, threshold, True)
    if len(starts) != 1:
        raise MeasureError(f"BIST_EN must rise exactly once, it rose {len(starts)} times")
    start = starts[0]
    every = crossings(time, clock, threshold, True)
    edges = every[every > start][:STEPS]
    if len(edges) < STEPS:
        raise MeasureError(f"the run holds {len(edges)} test clocks after BIST_EN, not {STEPS}")
    lines, margins = [], []
    for number, edge in enumerate(edges, 1):
        at = edge - settle
        values = [float(np.interp(at, time, vector)) for vector in (out, low, high)]
        expected = EXPECTED.get(number, "inside")
        margins.append(step_margin(*values, expected))
        lines.append(f"step {number:2d}: OUT {values[0]:.4f} V, window {values[1]:.4f} to {values[2]:.4f} V, "
                     f"expected {expected}, margin {margins[-1] * 1e3:+.1f} mV")
    figures = {"margin_mv": min(margins) * 1e3}
    rises = crossings(time, passed, threshold, True)
    if len(rises):
        # test clocks are counted as rising TCLK edges after BIST_EN's rise, up to BIST_PASS's
        figures["pass_clocks"] = int(np.sum((every > start) & (every <= rises[0])))
        figures["pass_delay_ns"] = (rises[0] - every[every <= rises[0]][-1]) * 1e9
    fails = crossings(time, failed, threshold, True)
    figures["fail_seen"] = int(len(fails) > 0)
    return lines, figures


def main(arguments):
    if len(arguments) < 2:
        raise MeasureError("usage: measure.py linearity|step|bist FILE [LOG]")
    kind, path = arguments[0], arguments[1]
    if kind == "linearity":
        _, (code, out, sum_error) = read_columns(path, 3)
        codes, out, sum_error = integer_codes(code, out, sum_error)
        figures = linearity(codes, out)
        figures["sum_error_mv"] = float(np.max(np.abs(sum_error))) * 1e3
        if len(arguments) > 2:
            figures["solver_fallbacks"] = solver_fallbacks(arguments[2])
    elif kind == "step":
        figures = step(path, tolerance=0.98e-3, hold=150e-9)
    elif kind == "bist":
        lines, figures = bist(path)
        print("\n".join(lines))
    else:
        raise MeasureError(f"unknown measurement {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if kind == "bist" and "pass_clocks" not in figures:
        raise MeasureError("BIST_PASS never rose")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
