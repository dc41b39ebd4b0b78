"""Tests of the common-mode disturbance measure against an undisturbed copy."""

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


@pytest.mark.parametrize("order", [(3e-9, 9e-9), (9e-9, 3e-9)])
def test_worst_of_two_in_both_orders(t, order):
    starts = [2 * PERIOD, 6 * PERIOD]
    value = clocked(t)
    for start, tau in zip(starts, order):
        value = value + np.where(t >= start, 0.1 * np.exp(-(t - start) / tau), 0.0)
    settle, start, peak = waves.worst_disturbance(t, value, clocked(t), starts, 2 * PERIOD, 1e-3)
    assert settle == pytest.approx(9e-9 * np.log(100), rel=0.01)
    assert start == starts[order.index(9e-9)]
    assert peak == pytest.approx(0.1, rel=0.01)


def test_no_disturbance_to_judge_fails(t):
    with pytest.raises(ValueError):
        waves.worst_disturbance(t, clocked(t), clocked(t), [], 2 * PERIOD, 1e-3)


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
