"""One captured clock period replayed as a PWL source."""

import numpy as np
import pytest

from korq import replay
from korq.waves import WaveError

PERIOD = 125e-9
VDD = 1.8


def phase(time, rise=0.53, fall=1.01, edge=0.2e-9, late=0.0):
    """A clock phase high from rise to fall (in clocks, modulo one clock) with
    rounded edges of about edge; late moves every edge after 2.3 clocks."""
    clock = time / PERIOD
    shift = np.where(clock > 2.3, late, 0.0) / PERIOD
    where = (clock - shift) % 1.0
    up = 0.5 * (1 + np.tanh((where - rise % 1.0) * PERIOD / edge))
    down = 0.5 * (1 + np.tanh((where - fall % 1.0) * PERIOD / edge))
    # high between rise and fall across the clock boundary
    return VDD * np.clip(up + (1 - down) - 1 if rise % 1.0 < fall % 1.0 else up + (1 - down), 0, 1)


def capture(late=0.0, stop=3.5):
    # dense at the edges as a simulator's steps are, sparse elsewhere
    time = np.unique(np.concatenate([np.linspace(0, stop * PERIOD, 2000),
                                     *[np.linspace((k + 0.50) * PERIOD, (k + 0.56) * PERIOD, 400)
                                       for k in range(4)],
                                     *[np.linspace((k + 0.99) * PERIOD, (k + 1.04) * PERIOD, 400)
                                       for k in range(4)]]))
    time = time[time <= stop * PERIOD]
    return time, phase(time, late=late)


def rebuilt(points, repeat, time):
    """The source's value at time, as ngspice repeats the PWL from repeat."""
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    end = times[-1]
    folded = np.where(time > end, repeat + (time - repeat) % (end - repeat), time)
    return np.interp(folded, times, levels)


def test_the_copy_stays_within_its_tolerance_over_later_clocks():
    time, value = capture()
    points = replay.captured_pwl(time, value, 2.25 * PERIOD, PERIOD, VDD)
    assert 2.25 * PERIOD in [t for t, _ in points]
    # far fewer points than the capture, every captured point within the
    # tolerance, and the later clocks the repeated period's (between the
    # captured points the copy is held to twice the tolerance)
    assert len(points) < 300
    assert np.abs(rebuilt(points, 2.25 * PERIOD, time) - value).max() <= replay.TOLERANCE * 1.001
    later = np.linspace(3.25 * PERIOD, 9 * PERIOD, 20001)
    assert np.abs(rebuilt(points, 2.25 * PERIOD, later) - phase(later)).max() <= 2 * replay.TOLERANCE


def test_the_edges_keep_their_times():
    time, value = capture()
    points = replay.captured_pwl(time, value, 2.25 * PERIOD, PERIOD, VDD)
    fine = np.linspace(1.25 * PERIOD, 3.25 * PERIOD, 400001)
    copy = replay.edges(fine, rebuilt(points, 2.25 * PERIOD, fine), VDD / 2)
    original = replay.edges(time[time > 1.25 * PERIOD], value[time > 1.25 * PERIOD], VDD / 2)
    assert len(copy) == len(original) == 4
    assert np.abs(copy - original).max() < 2e-12


def test_a_generator_not_yet_periodic_is_refused():
    time, value = capture(late=100e-12)
    with pytest.raises(WaveError, match="not periodic"):
        replay.captured_pwl(time, value, 2.25 * PERIOD, PERIOD, VDD)


def test_a_short_capture_is_refused():
    time, value = capture(stop=3.0)
    with pytest.raises(WaveError, match="capture runs"):
        replay.captured_pwl(time, value, 2.25 * PERIOD, PERIOD, VDD)


def test_the_source_line_repeats_from_its_start():
    line = replay.source_line("vr1", "r1", [(0.0, 0.0), (1e-9, 1.8), (2e-9, 0.0)], 0.5e-9)
    assert line.startswith("vr1 r1 0 pwl(0.000000000e+00 0 1.000000000e-09 1.8")
    assert line.endswith("r=5.000000000e-10")
