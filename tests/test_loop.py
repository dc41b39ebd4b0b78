"""Tests of the return ratio from two injections and of its phase margin."""

import numpy as np
import pytest

from korq import loop

FREQUENCY = np.logspace(3, 10, 701)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def margin_of_two_pole(gain, first, second):
    # |T| = 1 is a quadratic in w^2
    a, b = 1 / first ** 2, 1 / second ** 2
    w2 = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossover = np.sqrt(w2)
    return crossover, 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def injected(forward, drive_impedance, load_impedance):
    """v(a), v(b) of the voltage run and the source's current of the current
    run, at a break between a (impedance drive_impedance to ground, driven by
    a current -forward v(b)) and b (load_impedance to ground)."""
    x = drive_impedance * (forward + 1 / load_impedance)
    v_drive, v_load = -x / (1 + x), 1 / (1 + x)
    v_joined = 1 / (forward + 1 / drive_impedance + 1 / load_impedance)
    return v_drive, v_load, -v_joined / load_impedance


@pytest.mark.parametrize("load_capacitance", [0.0, 1e-12])
def test_return_ratio_of_a_two_pole_loop_with_resistive_source_and_load(load_capacitance):
    s = 2j * np.pi * FREQUENCY
    forward = two_pole(2e-2, 1e6, 200e6)
    drive, load = 5e3 + 0 * s, 1 / (1 / 20e3 + s * load_capacitance)
    expected = forward * drive * load / (drive + load)
    tv, ti = loop.injection_ratios(*injected(forward, drive, load))
    assert np.allclose(loop.return_ratio(tv, ti), expected, rtol=1e-9)
    # the voltage injection alone reads the loop high where the load is not open
    assert abs(tv[0] / expected[0] - 1) > 0.2


def test_margin_of_a_two_pole_loop():
    crossover, margin = margin_of_two_pole(100.0, 1e6, 200e6)
    found = loop.crossings(FREQUENCY, two_pole(100.0, 1e6, 200e6))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossover, rel=2e-3)
    assert found[0][1] == pytest.approx(margin, abs=0.05)


def test_margin_catches_a_factor_of_two():
    _, margin = margin_of_two_pole(100.0, 1e6, 200e6)
    _, doubled = loop.worst_margin(FREQUENCY, two_pole(200.0, 1e6, 200e6))
    assert abs(doubled - margin) > 5


def test_positive_feedback_is_refused():
    with pytest.raises(loop.LoopError, match="negative-feedback"):
        loop.crossings(FREQUENCY, -two_pole(100.0, 1e6, 200e6))


def three_crossings(first_margin, last_margin):
    """|T| crosses unity near 1 MHz, 10 MHz and 100 MHz; the phase sets the
    first and last margins."""
    logf = np.log10(FREQUENCY)
    level = np.interp(logf, [3, 5.5, 6.5, 7.5, 8.5, 10], [40, 6, -6, 6, -6, -40])
    phase = np.interp(logf, [3, 6, 7, 8, 10], [0, first_margin - 180, -90, last_margin - 180, last_margin - 180])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(40.0, 70.0), (70.0, 40.0)])
def test_worst_of_several_crossings_in_both_orders(first, last):
    found = loop.crossings(FREQUENCY, three_crossings(first, last))
    assert len(found) == 3
    assert loop.worst_margin(FREQUENCY, three_crossings(first, last))[1] == pytest.approx(min(first, last), abs=1)


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j), "never crosses"),
    (FREQUENCY[::-1], two_pole(100.0, 1e6, 200e6), "rise"),
    (FREQUENCY[:-1], two_pole(100.0, 1e6, 200e6), "one length"),
    (FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, two_pole(100.0, 1e6, 200e6)), "NaN"),
])
def test_garbled_records_are_refused(frequency, gain, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.crossings(frequency, gain)
