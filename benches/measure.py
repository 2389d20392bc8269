#!/usr/bin/env python3
"""Figures that the transistor benches compute from their saved waveforms."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from audio import A_POLES_HZ  # noqa: E402  IEC 61672-1 poles, kept in one place

LOAD_OHM = 32.0


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` signals as (time, [signal, ...])."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 4:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def resample(time, value, start, stop, points):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


# TONE

def tone_amplitude(time, value, frequency, periods=1, points=4096):
    """Peak amplitude of `frequency` over the last whole periods of the record."""
    length = periods / frequency
    stop = time[-1]
    _, samples = resample(time, value, stop - length, stop, points)
    phase = 2 * math.pi * periods * np.arange(points) / points
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def rising_edges(time, value, level):
    """Times at which `value` rises through `level`, by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def carrier_frequency(time, value, level, start):
    edges = rising_edges(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges after {start:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tone_figures(path, frequency, level, start):
    time, (load_left, load_right, pwm_left) = read_wrdata(path, 3)
    figures = {}
    for side, value in (("l", load_left), ("r", load_right)):
        amplitude = tone_amplitude(time, value, frequency)
        figures[f"power_mw_{side}"] = amplitude ** 2 / (2 * LOAD_OHM) * 1e3
    figures["power_mw"] = min(figures["power_mw_l"], figures["power_mw_r"])
    figures["carrier_mhz"] = carrier_frequency(time, pwm_left, level, start) * 1e-6
    return figures


# ISOLATION

CARRIER = 1 / 1.536e6
SETTLED_PS = 20.0  # largest carrier-to-carrier movement of a settled idle edge


def window_edges(path, time, value, level, start, stop):
    """Both-direction crossings of `level` inside the window, which the record from `path` must cover."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{path}: the record runs from {time[0]:g} to {time[-1]:g} s, short of {start:g} to {stop:g} s")
    rise = rising_edges(time, value, level)
    fall = rising_edges(time, -value, -level)
    keep = lambda edges: edges[(edges >= start) & (edges <= stop)]
    return keep(rise), keep(fall)


def edge_times(path, level, start, stop):
    """Both-direction crossings of `level` by the one signal in `path`, inside the window."""
    time, (value,) = read_wrdata(path, 1)
    return window_edges(path, time, value, level, start, stop)


def periodic_shift(reference, edges, period=CARRIER, settled_ps=SETTLED_PS):
    """Largest movement of any edge from the settled edge train that `reference` defines. With settled_ps
    None the reference is not held to a settled board."""
    if len(reference) < 2:
        raise MeasureError(f"{len(reference)} reference edges: at least two settled carriers are needed")
    if len(edges) == 0:
        raise MeasureError("no edges in the window")
    steps = np.diff(reference) - period
    if np.any(np.abs(np.round(np.diff(reference) / period) - 1) > 0):
        raise MeasureError("the reference edges are not one carrier apart")
    if settled_ps is not None and np.max(np.abs(steps)) > settled_ps * 1e-12:
        raise MeasureError(f"the idle edge moves {np.max(np.abs(steps)) * 1e12:.1f} ps a carrier before the step: "
                           f"the board is not settled")
    origin = np.mean(reference - period * np.arange(len(reference)))
    carriers = np.round((edges - origin) / period)
    if np.any(np.diff(carriers) != 1):
        raise MeasureError("an edge was lost or added in the window")
    return float(np.max(np.abs(edges - origin - period * carriers)))


def isolation_figures(folder, level, reference, start, stop):
    """Worst idle-edge movement of both directions, each against its own settled edges before the step."""
    figures = {}
    for idle in ("l", "r"):
        path = os.path.join(folder, f"iso_idle_{idle}.txt")
        before = edge_times(path, level, reference, start)
        after = edge_times(path, level, start, stop)
        shift = max(periodic_shift(before[0], after[0]), periodic_shift(before[1], after[1]))
        figures[f"shift_ns_idle_{idle}"] = shift * 1e9
    figures["shift_ns"] = max(figures["shift_ns_idle_l"], figures["shift_ns_idle_r"])
    return figures


# PAIRED ISOLATION
# Each idle channel against the same channel of a board that runs the same logic without the step, so
# that the idle board's own settling cancels. The boards must agree before the step.
PAIRED_PS = 20.0  # largest difference of two paired edges before the step


def paired_shift(edges, reference, start, stop, period=CARRIER):
    """Largest movement over start..stop of an edge against its twin in `reference`, the edges of the
    board without the step; `edges` starts where the paired boards are compared."""
    if len(edges) == 0:
        raise MeasureError("no edges in the window")
    if len(reference) < 2:
        raise MeasureError(f"the board without the step has {len(reference)} edges")
    later = np.clip(np.searchsorted(reference, edges), 1, len(reference) - 1)
    twin = np.where(edges - reference[later - 1] < reference[later] - edges, later - 1, later)
    difference = edges - reference[twin]
    if np.any(np.abs(difference) > period / 4) or np.any(np.diff(twin) != 1):
        raise MeasureError("an edge was lost or added against the board without the step")
    before = edges < start
    if not np.any(before):
        raise MeasureError("no paired edges before the step")
    if np.max(np.abs(difference[before])) > PAIRED_PS * 1e-12:
        raise MeasureError(f"the boards differ by {np.max(np.abs(difference[before])) * 1e12:.1f} ps before the "
                           f"step: they do not start alike")
    after = difference[(edges >= start) & (edges <= stop)]
    if len(after) == 0:
        raise MeasureError("no edges after the step")
    return float(np.max(np.abs(after)))


def paired_isolation_figures(paths, level, reference, start, stop):
    """Worst idle-edge movement of both directions. paths maps left, right and still to the switch-node
    records (out_l, out_r) of the board whose left channel steps, whose right steps, and of neither."""
    records = {board: read_wrdata(path, 2) for board, path in paths.items()}

    def edges(board, column):
        time, values = records[board]
        return window_edges(paths[board], time, values[column], level, reference, stop)

    figures = {}
    for idle, column, stepped in (("l", 0, "right"), ("r", 1, "left")):
        moved, still = edges(stepped, column), edges("still", column)
        figures[f"shift_ns_idle_{idle}"] = 1e9 * max(paired_shift(moved[k], still[k], start, stop) for k in (0, 1))
        own = [periodic_shift(e[e < start], e[e >= start], settled_ps=None) for e in still]
        figures[f"still_drift_ns_{idle}"] = 1e9 * max(own)
    figures["shift_ns"] = max(figures["shift_ns_idle_l"], figures["shift_ns_idle_r"])
    return figures


# CLICK
# A-weighting with the poles of model/audio.py, 0 dB at 1 kHz
CLICK_RATE = 2e6  # samples a second of the carrier-averaged earpiece voltage
CLICK_PAD = 0.2  # s of constant extension, far longer than the 7.7 ms of the lowest pole
CLICK_MARGIN = 10e-6  # the peak must come at least this long before the end of the record


def a_weighting(frequency):
    """Complex A-weighting response at `frequency` (Hz), 1 at 1 kHz."""
    def response(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        low, second, third, high = (2 * math.pi * pole for pole in A_POLES_HZ)
        return high ** 2 * s ** 4 / ((s + low) ** 2 * (s + second) * (s + third) * (s + high) ** 2)
    return response(frequency) / abs(response(1000.0))


def carrier_average(time, value, rate=CLICK_RATE):
    """Mean over the last carrier at each point of a uniform grid, which nulls the carrier and its harmonics."""
    if time[-1] - time[0] < 2 * CARRIER:
        raise MeasureError(f"the record is {time[-1] - time[0]:g} s long, shorter than two carriers")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    grid = np.arange(time[0] + CARRIER, time[-1], 1 / rate)
    return grid, (np.interp(grid, time, integral) - np.interp(grid - CARRIER, time, integral)) / CARRIER


def a_weighted(samples, rate=CLICK_RATE):
    """A-weighted samples, the record held at its first value before and its last value after."""
    pad = int(CLICK_PAD * rate)
    padded = np.concatenate((samples, np.full(pad, samples[-1]), np.full(pad, samples[0])))
    spectrum = np.fft.rfft(padded - samples[0])
    weighted = np.fft.irfft(spectrum * a_weighting(np.fft.rfftfreq(len(padded), 1 / rate)), len(padded))
    return weighted[:len(samples)]


def click_peak(time, value, start):
    """Peak of the A-weighted, carrier-averaged voltage from `start` on, and its time."""
    if not np.all(np.isfinite(value)):
        raise MeasureError("the earpiece voltage holds a value that is not a number")
    grid, averaged = carrier_average(time, value)
    weighted = np.abs(a_weighted(averaged))
    inside = grid >= start
    if not np.any(inside):
        raise MeasureError(f"no samples after {start:g} s")
    index = np.nonzero(inside)[0][np.argmax(weighted[inside])]
    if grid[-1] - grid[index] < CLICK_MARGIN:
        raise MeasureError(f"the A-weighted click still grows {(grid[-1] - grid[index]) * 1e6:.1f} us before the "
                           f"end of the record: the run is too short to hold its peak")
    return float(weighted[index]), float(grid[index])


def click_figures(path, start, paired=False):
    """Click of both earpieces, the worse one as click_mv. A paired record holds a reference board's
    earpieces after the bench's own, and the click is then that of the difference, which cancels what
    both boards carry from their common start."""
    if paired:
        time, (left, right, reference_left, reference_right) = read_wrdata(path, 4)
        left, right = left - reference_left, right - reference_right
    else:
        time, (left, right) = read_wrdata(path, 2)
    figures = {}
    for side, value in (("l", left), ("r", right)):
        peak, moment = click_peak(time, value, start)
        figures[f"click_mv_{side}"] = peak * 1e3
        figures[f"click_us_{side}"] = moment * 1e6
    figures["click_mv"] = max(figures["click_mv_l"], figures["click_mv_r"])
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    sub = parser.add_subparsers(dest="figure", required=True)
    tone = sub.add_parser("tone")
    tone.add_argument("--frequency", type=float, required=True)
    tone.add_argument("--level", type=float, default=0.9, help="logic threshold of the pwm input, V")
    tone.add_argument("--start", type=float, default=0.0, help="first time counted for the carrier, s")
    iso = sub.add_parser("isolation")
    iso.add_argument("--level", type=float, default=0.0, help="switch-node threshold, V")
    iso.add_argument("--reference", type=float, required=True, help="first time of the settled carriers, s")
    iso.add_argument("--start", type=float, required=True, help="the step, s")
    iso.add_argument("--stop", type=float, required=True)
    click = sub.add_parser("click")
    click.add_argument("--start", type=float, required=True, help="first time counted, s")
    click.add_argument("--paired", action="store_true", help="the record holds a reference board too")
    args = parser.parse_args(argv)

    try:
        if args.figure == "tone":
            figures = tone_figures(os.path.join(args.dir, "tone.txt"), args.frequency, args.level, args.start)
        elif args.figure == "click":
            figures = click_figures(os.path.join(args.dir, "click.txt"), args.start, args.paired)
        else:
            figures = isolation_figures(args.dir, args.level, args.reference, args.start, args.stop)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
