#!/usr/bin/env python3
"""Figures that the transistor benches compute from their saved waveforms."""

import argparse
import math
import os
import sys

import numpy as np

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


def edge_times(path, level, start, stop):
    """Both-direction crossings of `level` by the one signal in `path`, inside the window."""
    time, (value,) = read_wrdata(path, 1)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{path}: the record runs from {time[0]:g} to {time[-1]:g} s, short of {start:g} to {stop:g} s")
    rise = rising_edges(time, value, level)
    fall = rising_edges(time, -value, -level)
    keep = lambda edges: edges[(edges >= start) & (edges <= stop)]
    return keep(rise), keep(fall)


def periodic_shift(reference, edges, period=CARRIER):
    """Largest movement of any edge from the settled edge train that `reference` defines."""
    if len(reference) < 2:
        raise MeasureError(f"{len(reference)} reference edges: at least two settled carriers are needed")
    if len(edges) == 0:
        raise MeasureError("no edges in the window")
    steps = np.diff(reference) - period
    if np.any(np.abs(np.round(np.diff(reference) / period) - 1) > 0):
        raise MeasureError("the reference edges are not one carrier apart")
    if np.max(np.abs(steps)) > SETTLED_PS * 1e-12:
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
    args = parser.parse_args(argv)

    try:
        if args.figure == "tone":
            figures = tone_figures(os.path.join(args.dir, "tone.txt"), args.frequency, args.level, args.start)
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
