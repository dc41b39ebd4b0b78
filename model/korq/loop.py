"""Loop gain from two injections at one break, and its phase margin."""

import numpy as np


class LoopError(ValueError):
    """A loop-gain record that is garbled or has no unity-gain crossing."""


def injection_ratios(v_drive, v_load, i_source, i_injected=1.0):
    """The voltage and current injection ratios at one break.

    The loop is cut between its driving side (node a) and the side it drives
    (node b). A voltage source from a to b (positive at b) injects in one
    run: v_drive and v_load are v(a) and v(b) there. A current source into a
    injects i_injected in the other, with the voltage source at zero:
    i_source is ngspice's current of that voltage source, from b through the
    source to a, so that i_b = -i_source flows into the b side and the rest
    into the a side.
    """
    v_drive, v_load, i_source = (np.asarray(vector, dtype=complex) for vector in (v_drive, v_load, i_source))
    i_load = -i_source
    return -v_drive / v_load, (i_injected - i_load) / i_load


def return_ratio(tv, ti):
    """Loop gain T from the two injection ratios (Middlebrook's general
    method, in the form T = (Tv Ti - 1)/(Tv + Ti + 2)); exact whatever the
    impedances on either side of the break."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, loop):
    """Every unity-gain crossing of a negative-feedback loop gain, as
    (frequency, phase margin in degrees), in order of frequency.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has T real and positive; a loop whose phase starts more
    than 90 degrees away is refused, as is a record with a NaN, a frequency
    that does not rise, or no crossing at all.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise LoopError("frequency and loop gain must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop-gain record holds a NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must be positive and rise")
    if np.any(loop == 0):
        raise LoopError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} deg at the lowest frequency: "
                        "not a negative-feedback loop")
    level = 20 * np.log10(np.abs(loop))
    above = level >= 0
    where = np.nonzero(above[:-1] != above[1:])[0]
    if len(where) == 0:
        raise LoopError("the loop gain never crosses unity")
    found = []
    logf = np.log10(frequency)
    for index in where:
        share = level[index] / (level[index] - level[index + 1])
        at = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        found.append((at, margin))
    return found


def worst_margin(frequency, loop):
    """The crossing with the least phase margin: (frequency, margin in degrees)."""
    return min(crossings(frequency, loop), key=lambda crossing: crossing[1])
