"""A clocked waveform captured over one period and replayed as a PWL source.

A bench that runs a block for many clocks with korq_clkgen's phases can run
the clock generator once, for a few clocks with the block's own loads, and then
drive the block from voltage sources that play the captured clocks and repeat
the last captured period. Each phase is kept as a piecewise-linear copy of the
captured waveform whose straight pieces stay within a set distance of every
simulated point, so the edges keep their shape and their timing.
"""

import numpy as np

from korq.waves import WaveError, crossings

# largest distance of a simulated point from the PWL copy (V)
TOLERANCE = 2e-3
# the edges of the last two captured periods must agree to this (s): the
# clock generator has reached its periodic state. The simulator's own
# clock-to-clock scatter of korq_clkgen's edges, at a 0.5 ns largest step,
# reads up to 30 ps (ss_hot)
REPEAT = 50e-12


def simplify(time, value, tolerance=TOLERANCE):
    """Indices of the points kept: each straight piece between two kept points
    passes within tolerance of every point between them."""
    keep = [0]
    first = 0
    count = len(time)
    while first < count - 1:
        last = first + 1
        while last + 1 < count:
            span = slice(first, last + 2)
            chord = value[first] + (value[last + 1] - value[first]) * \
                (time[span] - time[first]) / (time[last + 1] - time[first])
            if np.abs(value[span] - chord).max() > tolerance:
                break
            last += 1
        keep.append(last)
        first = last
    return keep


def edges(time, value, level):
    """Crossing times of level, both directions, in order."""
    both = np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")])
    return np.sort(both)


def captured_pwl(time, value, start, period, vdd, tolerance=TOLERANCE):
    """The PWL points (time, value) of a captured phase from time zero to one
    period past start, for a source that repeats the last period (r=start).
    Fails unless the period before start has the same edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > 0 or start < period or time[-1] < start + period:
        raise WaveError(f"the capture runs {time[0]:.4g} to {time[-1]:.4g} s, not from 0 over "
                        f"{start - period:.4g} to {start + period:.4g} s")
    ahead = (time >= start - period) & (time <= start)
    inside = (time >= start) & (time <= start + period)
    before = edges(time[ahead], value[ahead], vdd / 2)
    now = edges(time[inside], value[inside], vdd / 2)
    if len(now) == 0:
        raise WaveError("the captured period has no edge")
    if len(before) != len(now) or np.abs(before + period - now).max() > REPEAT:
        raise WaveError(f"the phase is not periodic yet: edges {before} then {now} s")
    # the period's ends, interpolated, made equal so that the repeat is seamless
    span = np.concatenate([time[time < start], [start], time[inside & (time > start) & (time < start + period)],
                           [start + period]])
    level = np.interp(span, time, value)
    end = level[len(span) - 1]
    first = np.interp(start, time, value)
    if abs(end - first) > tolerance:
        raise WaveError(f"the phase is not periodic yet: the period starts at {first:.4g} V "
                        f"and ends at {end:.4g} V")
    level[-1] = first
    # the repeat starts on a kept point
    head = np.searchsorted(span, start)
    kept = simplify(span[:head + 1], level[:head + 1], tolerance)
    kept += [head + index for index in simplify(span[head:], level[head:], tolerance)[1:]]
    return [(span[index], level[index]) for index in kept]


def source_line(name, node, points, start):
    """An ngspice voltage source that repeats the points from start."""
    text = " ".join(f"{time:.9e} {level:.6g}" for time, level in points)
    return f"{name} {node} 0 pwl({text}) r={start:.9e}"
