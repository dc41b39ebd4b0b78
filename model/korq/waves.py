"""Transient waveforms written by ngspice."""

import math
import os

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or too short."""


def read_wrdata(path):
    """Read a file from ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name (as in the header, e.g. 'time', 'v(voutp)')
    to a numpy array.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data lines")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: line 1 is not a header starting with 'time'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {number} has {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}: line {number} holds a NaN or infinity")
        rows.append(values)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, direction):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Values at the given instants, which must lie inside the waveform."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("a sample instant lies outside the simulated time")
    return np.interp(instants, time, value)


def phase_ends(time, phase, vdd, start, count):
    """The first count falling edges (at vdd/2) of a clock phase after start."""
    edges = crossings(time, phase, vdd / 2, "fall")
    edges = edges[edges > start]
    if edges.size < count:
        raise WaveError(f"only {edges.size} phase ends after {start:.3g} s, {count} needed")
    return edges[:count]


def settle_time(instants, values, tolerance, low, high, final=None):
    """First instant from which every later value lies within tolerance of the
    final one and inside [low, high].

    Without final, the last value stands for the final one, so the record must
    run well past settling. A record that never settles raises WaveError.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WaveError("fewer than two samples to judge settling")
    if final is None:
        final = values[-1]
    if not low <= final <= high:
        raise WaveError(f"the final value {final:.4g} lies outside {low} to {high}")
    good = (np.abs(values - final) <= tolerance) & (values >= low) & (values <= high)
    if not good[-1]:
        raise WaveError(f"the record ends {abs(values[-1] - final):.4g} from the final value {final:.4g}, "
                        f"more than {tolerance}: not settled")
    bad = np.nonzero(~good)[0]
    if bad.size == 0:
        return float(instants[0])
    first = bad[-1] + 1
    if first > values.size - 4:
        raise WaveError("the record ends before the value has settled")
    return float(instants[first])


def disturbance_settle(time, value, reference, start, window, tolerance, before=5e-9):
    """Settling of a disturbance that starts at start, judged against an
    undisturbed copy of the circuit run beside it.

    A clocked circuit has no flat final value, and a copy never matches to the
    millivolt, so the error is (value - reference) less its mean over the
    before seconds ahead of start, taken over [start, start + window]. Returns
    (settle, peak): the time from start to the last instant where the error
    exceeds tolerance (0 if it never does), and the largest error. An error
    still above tolerance in the last tenth of the window gives the whole
    window, a lower bound.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(value, dtype=float) - np.asarray(reference, dtype=float)
    if window <= 0 or before <= 0:
        raise ValueError("window and before must be positive")
    if start - before < time[0] or start + window > time[-1]:
        raise WaveError(f"the window {start - before:.4g} to {start + window:.4g} s lies outside the simulated time")
    ahead = (time >= start - before) & (time < start)
    inside = (time >= start) & (time <= start + window)
    if ahead.sum() < 2 or inside.sum() < 10:
        raise WaveError("too few points around the disturbance")
    t = time[inside]
    error = difference[inside] - difference[ahead].mean()
    large = np.nonzero(np.abs(error) > tolerance)[0]
    peak = float(np.abs(error).max())
    if large.size == 0:
        return 0.0, peak
    k = large[-1]
    if t[k] > start + 0.9 * window:
        return float(window), peak
    # interpolate the crossing after the last large point
    e0, e1 = abs(error[k]), abs(error[k + 1])
    last = t[k] + (e0 - tolerance) / (e0 - e1) * (t[k + 1] - t[k])
    return float(last - start), peak


def worst_disturbance(time, value, reference, starts, window, tolerance):
    """The slowest of several disturbances: (settle, start, smallest peak).

    Each start is judged by disturbance_settle; the smallest peak shows
    whether every disturbance was as large as intended.
    """
    if len(starts) == 0:
        raise ValueError("no disturbance to judge")
    results = [disturbance_settle(time, value, reference, start, window, tolerance) for start in starts]
    worst = max(range(len(starts)), key=lambda index: results[index][0])
    return results[worst][0], starts[worst], min(peak for _, peak in results)


def tail_drift(time, value, reference, start, period, before=5e-9):
    """How far the disturbed-minus-reference difference moved over the clock
    before start: its mean over the before seconds ahead of start less the
    same mean one period earlier. A clocked difference repeats each period,
    so this is the drift that a disturbance before start still leaves.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(value, dtype=float) - np.asarray(reference, dtype=float)
    if start - period - before < time[0] or start > time[-1]:
        raise WaveError(f"the clock before {start:.4g} s lies outside the simulated time")
    means = []
    for end in (start - period, start):
        ahead = (time >= end - before) & (time < end)
        if ahead.sum() < 2:
            raise WaveError("too few points ahead of the disturbance")
        means.append(difference[ahead].mean())
    return float(means[1] - means[0])
