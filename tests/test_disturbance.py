"""Tests of the common-mode disturbance measures."""

import numpy as np
import pytest

from korq import waves

PERIOD = 125e-9


def clocked(t):
    """An undisturbed clocked waveform: 0.9 V with a 3 mV step each half clock."""
    return 0.9 + 3e-3 * ((t % PERIOD) > PERIOD / 2)


def disturbed(t, start, tau, size=0.1, offset=0.0, residue=0.0):
    decay = np.where(t >= start, size * np.exp(-(t - start) / tau), 0.0)
    step = np.where(t >= start, residue, 0.0)
    return clocked(t) + offset + decay + step


@pytest.fixture
def t():
    return np.arange(0, 10 * PERIOD, 0.05e-9)


def test_known_settling(t):
    # 100 mV decaying with tau 5 ns crosses 1 mV after tau ln(100) = 23.0 ns
    value = disturbed(t, 2 * PERIOD, 5e-9)
    settle, peak = waves.disturbance_settle(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD, 1e-3)
    assert settle == pytest.approx(5e-9 * np.log(100), rel=0.01)
    assert peak == pytest.approx(0.1, rel=0.01)


def test_factor_of_two_in_tau_shows(t):
    value = disturbed(t, 2 * PERIOD, 10e-9)
    settle, _ = waves.disturbance_settle(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD, 1e-3)
    assert settle == pytest.approx(10e-9 * np.log(100), rel=0.01)


def test_offset_between_copies_is_removed(t):
    value = disturbed(t, 2 * PERIOD, 5e-9, offset=5e-3)
    settle, _ = waves.disturbance_settle(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD, 1e-3)
    assert settle == pytest.approx(5e-9 * np.log(100), rel=0.01)


def test_lasting_residue_gives_the_window(t):
    value = disturbed(t, 2 * PERIOD, 5e-9, residue=2e-3)
    settle, _ = waves.disturbance_settle(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD, 1e-3)
    assert settle == 2 * PERIOD


def test_negative_disturbance(t):
    value = disturbed(t, 2 * PERIOD, 5e-9, size=-0.1)
    settle, peak = waves.disturbance_settle(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD, 1e-3)
    assert settle == pytest.approx(5e-9 * np.log(100), rel=0.01)
    assert peak == pytest.approx(0.1, rel=0.01)


def test_window_outside_the_record_fails(t):
    with pytest.raises(waves.WaveError):
        waves.disturbance_settle(t, clocked(t), clocked(t), 9 * PERIOD, 2 * PERIOD, 1e-3)


def test_tail_drift_reads_a_known_slope(t):
    # 0.1 mV a clock of drift ahead of the disturbance, on the clocked ripple
    value = clocked(t) + 1e-4 * t / PERIOD
    drift = waves.tail_drift(t, value, clocked(t), 6 * PERIOD, PERIOD)
    assert drift == pytest.approx(1e-4, rel=0.01)


def test_tail_drift_keeps_its_sign(t):
    value = clocked(t) - 2e-4 * t / PERIOD
    assert waves.tail_drift(t, value, clocked(t), 6 * PERIOD, PERIOD) == pytest.approx(-2e-4, rel=0.01)


def test_tail_drift_ignores_a_settled_offset(t):
    # a residue left well before the clock ahead is an offset, not a drift
    value = disturbed(t, 1 * PERIOD, 5e-9, residue=0.5e-3)
    assert abs(waves.tail_drift(t, value, clocked(t), 6 * PERIOD, PERIOD)) < 1e-6


def test_tail_drift_outside_the_record_fails(t):
    with pytest.raises(waves.WaveError):
        waves.tail_drift(t, clocked(t), clocked(t), 0.5 * PERIOD, PERIOD)


def test_own_reference_matches_the_undisturbed_waveform(t):
    # the clock ahead of the disturbance, repeated, is the undisturbed waveform
    value = disturbed(t, 4 * PERIOD, 5e-9)
    reference, drift = waves.own_reference(t, value, 4 * PERIOD, PERIOD, 2 * PERIOD)
    inside = (t >= 4 * PERIOD) & (t <= 6 * PERIOD)
    assert np.abs(reference[inside] - clocked(t[inside])).max() < 1e-9
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_own_reference_settles_as_the_undisturbed_copy(t):
    value = disturbed(t, 4 * PERIOD, 5e-9)
    reference, _ = waves.own_reference(t, value, 4 * PERIOD, PERIOD, 2 * PERIOD)
    settle, peak = waves.disturbance_settle(t, value, reference, 4 * PERIOD, 2 * PERIOD, 1e-3)
    assert settle == pytest.approx(5e-9 * np.log(100), rel=0.01)
    assert peak == pytest.approx(0.1, rel=0.01)


def test_own_reference_extrapolates_a_drift(t):
    # 0.3 mV a clock of drift would read 0.6 mV at the window's end without
    # the extrapolation; with it the error stays at zero
    value = disturbed(t, 4 * PERIOD, 5e-9) + 3e-4 * t / PERIOD
    reference, drift = waves.own_reference(t, value, 4 * PERIOD, PERIOD, 2 * PERIOD)
    assert drift == pytest.approx(3e-4, rel=0.01)
    late = (t >= 5 * PERIOD) & (t <= 6 * PERIOD)
    assert np.abs(value[late] - reference[late]).max() < 1e-5


def test_own_reference_outside_the_record_fails(t):
    with pytest.raises(waves.WaveError):
        waves.own_reference(t, clocked(t), 0.5 * PERIOD, PERIOD, 2 * PERIOD)


def ringing(t, start, size):
    """A disturbance that rings down: a cosine of 20 ns period decaying in 10 ns."""
    after = np.clip(t - start, 0, None)
    return np.where(t >= start, size * np.exp(-after / 10e-9) * np.cos(np.pi * after / 10e-9), 0.0)


@pytest.mark.parametrize("size", [0.1, -0.1])
def test_overshoot_reads_a_known_swing_back(t, size):
    # the first swing back is at tan(x) = -1/pi, x = pi - atan(1/pi), where
    # exp(-x/pi) cos(x) = -0.387
    value = clocked(t) + ringing(t, 2 * PERIOD, size)
    x = np.pi - np.arctan(1 / np.pi)
    rebound = waves.overshoot(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD)
    assert rebound == pytest.approx(-np.exp(-x / np.pi) * np.cos(x), rel=0.01)


def test_overshoot_of_a_plain_decay_is_zero(t):
    value = disturbed(t, 2 * PERIOD, 5e-9)
    assert waves.overshoot(t, value, clocked(t), 2 * PERIOD, 2 * PERIOD) == 0.0


def test_overshoot_without_a_disturbance_fails(t):
    with pytest.raises(waves.WaveError):
        waves.overshoot(t, clocked(t), clocked(t), 2 * PERIOD, 2 * PERIOD)


def kicked(t, start, edges, kick):
    """A disturbance that settles in 23 ns and leaves a kick at each later edge
    that decays in 2 ns."""
    value = disturbed(t, start, 5e-9)
    for edge in edges:
        value = value + np.where(t >= edge, kick * np.exp(-(t - edge) / 2e-9), 0.0)
    return value


def test_event_settle_judges_a_later_kick_from_its_edge(t):
    # a 3 mV kick 80 ns after the disturbance settles 2 ln 3 = 2.2 ns after its edge
    start, edges = 2 * PERIOD, [2 * PERIOD + 80e-9]
    value = kicked(t, start, edges, 3e-3)
    settle = waves.event_settle(t, value, clocked(t), start, 2 * PERIOD, 1e-3, edges)
    assert settle == pytest.approx(5e-9 * np.log(100), rel=0.02)
    strict, _ = waves.disturbance_settle(t, value, clocked(t), start, 2 * PERIOD, 1e-3)
    assert strict == pytest.approx(80e-9 + 2e-9 * np.log(3), rel=0.02)


def test_event_settle_keeps_a_slow_disturbance_whole(t):
    # an edge 20 ns after the start, while the error is still large, does not cut
    start, edges = 2 * PERIOD, [2 * PERIOD + 20e-9]
    value = clocked(t) + np.where(t >= start, 0.1 * np.exp(-(t - start) / 10e-9), 0.0)
    settle = waves.event_settle(t, value, clocked(t), start, 2 * PERIOD, 1e-3, edges)
    assert settle == pytest.approx(10e-9 * np.log(100), rel=0.02)


def test_event_settle_lasting_residue_gives_the_window(t):
    start, edges = 2 * PERIOD, [2 * PERIOD + 80e-9, 2 * PERIOD + 140e-9]
    value = disturbed(t, start, 5e-9, residue=2e-3)
    assert waves.event_settle(t, value, clocked(t), start, 2 * PERIOD, 1e-3, edges) == 2 * PERIOD


def test_event_settle_outside_the_record_fails(t):
    with pytest.raises(waves.WaveError):
        waves.event_settle(t, clocked(t), clocked(t), 9 * PERIOD, 2 * PERIOD, 1e-3, [])
