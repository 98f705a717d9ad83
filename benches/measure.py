#!/usr/bin/env python3
"""Waveform measurements for the pufquadlc benches: frequency, amplitude, I/Q lead, start-up time."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(RuntimeError):
    pass


# READING

def read_wrdata(path, names):
    """Read an ngspice wrdata file with one (time, value) column pair per vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if raw.shape[0] < 4 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and data, got shape {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(names)}


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few points")
    return time[keep], value[keep]


# CROSSINGS

def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, start, stop, level=0.0):
    """Mean frequency from the first to the last rising crossing inside the window."""
    t, v = window(time, value, start, stop)
    edges = crossings(t, v, level)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def amplitude(time, value, start, stop):
    """Peak amplitude: half of peak-to-peak over the window."""
    t, v = window(time, value, start, stop)
    if len(crossings(t, v, float(np.mean(v)))) < 2:
        raise MeasureError(f"no oscillation between {start:g} and {stop:g} s")
    return 0.5 * (float(np.max(v)) - float(np.min(v)))


def lead_deg(time, first, second, start, stop):
    """Phase by which first leads second, in 0 to 360 degrees (90 for I leading Q in quadrature)."""
    t, a = window(time, first, start, stop)
    _, b = window(time, second, start, stop)
    edges_a = crossings(t, a)
    edges_b = crossings(t, b)
    if len(edges_a) < 3 or len(edges_b) < 3:
        raise MeasureError("too few crossings for a phase")
    period = (edges_a[-1] - edges_a[0]) / (len(edges_a) - 1)
    phases = []
    for edge in edges_a[:-1]:
        later = edges_b[edges_b > edge]
        if len(later) == 0:
            break
        phases.append(360.0 * (later[0] - edge) / period)
    if not phases:
        raise MeasureError("no crossing of the second signal follows the first")
    # circular mean, so that 359 and 1 average to 0 and not 180
    angles = np.radians(phases)
    mean = math.degrees(math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))))
    return mean % 360.0


def envelope(time, value):
    """Per-cycle peak of |value| at each rising crossing's half cycle, as (times, peaks)."""
    edges = crossings(time, value)
    times, peaks = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        keep = (time >= left) & (time < right)
        if np.count_nonzero(keep) < 2:
            continue
        times.append(0.5 * (left + right))
        peaks.append(0.5 * (float(np.max(value[keep])) - float(np.min(value[keep]))))
    return np.array(times), np.array(peaks)


def settle_time(time, value, start, final_start, final_stop, share=0.9):
    """Time from start until the per-cycle amplitude first reaches share of its final value."""
    final = amplitude(time, value, final_start, final_stop)
    times, peaks = envelope(time, value)
    reached = np.where((times > start) & (peaks >= share * final))[0]
    if len(reached) == 0:
        raise MeasureError("the amplitude never reached its share of the final value")
    return float(times[reached[0]]) - start


def settled(time, value, end, span, tolerance=0.03):
    """Amplitude over the last span before end, after checking it against the span before.

    A chained bench measures a state only once its envelope has stopped moving.
    """
    final = amplitude(time, value, end - span, end)
    earlier = amplitude(time, value, end - 2 * span, end - span)
    drift = abs(final - earlier) / final
    if drift > tolerance:
        raise MeasureError(f"envelope still moving at {end:g} s: {earlier:.4g} then {final:.4g} V")
    return final


def recovery_pct(time, value, change, after, final, span=4e-9):
    """Distance of the envelope from its final value, after a given time from a change, in percent."""
    times, peaks = envelope(time, value)
    near = np.abs(times - (change + after)) <= span / 2
    if np.count_nonzero(near) == 0:
        # a quenched tank has no crossings to measure, which is as far as it can be from final
        return 100.0
    return 100.0 * abs(float(np.mean(peaks[near])) - final) / final


# COMMANDS

def report(name, number):
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["freq", "amp", "lead", "t90", "ratio"])
    parser.add_argument("file")
    parser.add_argument("--name", required=True, help="figure name to print")
    parser.add_argument("--vectors", required=True, help="comma-separated column names of the file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--from-time", type=float, default=0.0, help="t90: time of the enable edge")
    parser.add_argument("--scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    names = args.vectors.split(",")
    try:
        time, data = read_wrdata(args.file, names)
        first = data[names[0]]
        if args.what == "freq":
            value = frequency(time, first, args.start, args.stop)
        elif args.what == "amp":
            value = amplitude(time, first, args.start, args.stop)
        elif args.what == "lead":
            value = lead_deg(time, first, data[names[1]], args.start, args.stop)
        elif args.what == "t90":
            value = settle_time(time, first, args.from_time, args.start, args.stop)
        else:
            divided = data[names[1]]
            middle = 0.5 * (float(np.max(divided)) + float(np.min(divided)))
            value = frequency(time, first, args.start, args.stop) / frequency(
                time, divided, args.start, args.stop, level=middle
            )
        report(args.name, value * args.scale)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
