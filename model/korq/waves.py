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
