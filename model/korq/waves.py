"""Transient waveforms written by ngspice."""

import math
import os

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or too short."""


def read_wrdata(path, scale="time"):
    """Read a file from ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name (as in the header, e.g. 'time', 'v(voutp)')
    to a numpy array. The first column must be the scale named (an AC
    analysis writes 'frequency'), and it must not run backwards.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data lines")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveError(f"{path}: line 1 is not a header starting with '{scale}'")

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
        raise WaveError(f"{path}: {scale} runs backwards")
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
    undisturbed reference: a copy run undisturbed, or own_reference.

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


def own_reference(time, value, start, period, window, before=5e-9):
    """An undisturbed reference for a disturbance at start, made from the
    waveform itself: the clock ahead of start, repeated across the window,
    with the drift that it carries (tail_drift) extrapolated one step a clock.

    A clocked waveform repeats each period once a disturbance has settled, so
    the clock ahead of a disturbance stands for the undisturbed waveform.
    Returns (reference, drift): the reference equals value outside
    [start - before, start + window], and drift is in volts a clock.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    drift = tail_drift(time, value, np.zeros_like(value), start, period, before)
    reference = value.copy()
    inside = (time >= start - before) & (time <= start + window)
    clocks = np.floor((time[inside] - start) / period) + 1
    reference[inside] = np.interp(time[inside] - clocks * period, time, value) + clocks * drift
    return reference, drift


def overshoot(time, value, reference, start, window, before=5e-9):
    """The largest excursion against the sign of a disturbance's peak, after
    the peak, as a share of the peak (0 when the error never crosses over).
    The error is taken as in disturbance_settle."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(value, dtype=float) - np.asarray(reference, dtype=float)
    ahead = (time >= start - before) & (time < start)
    inside = (time >= start) & (time <= start + window)
    if ahead.sum() < 2 or inside.sum() < 10:
        raise WaveError("too few points around the disturbance")
    error = difference[inside] - difference[ahead].mean()
    top = int(np.argmax(np.abs(error)))
    peak = error[top]
    if peak == 0:
        raise WaveError("no disturbance in the window")
    against = -np.sign(peak) * error[top:]
    return float(max(against.max(), 0.0) / abs(peak))


def event_settle(time, value, reference, start, window, tolerance, edges, before=5e-9):
    """Settling of a disturbance in a clocked circuit whose phase starts kick
    the waveform: each phase start (edges) after which the error had already
    settled is judged as an event of its own, from that edge.

    The error is taken as in disturbance_settle. The window is cut at every
    edge where the error stayed within tolerance over the before seconds
    ahead of it; an edge reached while the error is still large does not cut,
    so a slow disturbance is judged from its start. Returns the longest
    settling time of the pieces, each from its own start; an error still
    above tolerance in the last tenth of the window gives the whole window.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(value, dtype=float) - np.asarray(reference, dtype=float)
    if start - before < time[0] or start + window > time[-1]:
        raise WaveError(f"the window {start - before:.4g} to {start + window:.4g} s lies outside the simulated time")
    ahead = (time >= start - before) & (time < start)
    if ahead.sum() < 2:
        raise WaveError("too few points ahead of the disturbance")
    error = difference - difference[ahead].mean()
    cuts, first = [], start
    for edge in sorted(edge for edge in edges if start < edge < start + window):
        near = (time >= edge - before) & (time < edge)
        if near.any() and np.abs(error[near]).max() <= tolerance:
            cuts.append((first, edge))
            first = edge
    cuts.append((first, start + window))
    worst = 0.0
    for low, high in cuts:
        final = high == start + window
        inside = (time >= low) & ((time <= high) if final else (time < high))
        large = np.nonzero(np.abs(error[inside]) > tolerance)[0]
        if large.size == 0:
            continue
        last = time[inside][large[-1]]
        if final and last > start + 0.9 * window:
            return float(window)
        worst = max(worst, float(last - low))
    return worst
