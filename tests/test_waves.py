"""Tests of the waveform reader and the edge, sample and settling measures."""

import os

import numpy as np
import pytest

from korq import waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(period=125e-9, cycles=10, vdd=1.8):
    """A clock low in the first half of each period and high in the second, 1 ns edges."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(cycles):
        start = k * period
        corners_t += [start + period / 2, start + period / 2 + 1e-9, start + period, start + period + 1e-9]
        corners_v += [0.0, vdd, vdd, 0.0]
    t = np.arange(0, cycles * period, 0.1e-9)
    return t, np.interp(t, corners_t, corners_v)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time  v(x)  v(y)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    data = waves.read_wrdata(str(path))
    assert list(data) == ["time", "v(x)", "v(y)"]
    assert data["v(y)"][2] == 6


@pytest.mark.parametrize("name", ["waves_garbled_text.txt", "waves_garbled_columns.txt",
                                  "waves_garbled_nan.txt", "waves_no_header.txt"])
def test_read_wrdata_rejects_garbled(name):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(os.path.join(CASES, name))


def test_read_wrdata_of_an_ac_run(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  t_re  t_im\n 1e3 2 -1\n 1e4 1 -2\n")
    assert waves.read_wrdata(str(path), scale="frequency")["t_im"][1] == -2
    with pytest.raises(waves.WaveError, match="'time'"):
        waves.read_wrdata(str(path))


def test_read_wrdata_rejects_missing(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.read_wrdata(str(tmp_path / "absent.txt"))


def test_crossings_tell_rise_from_fall():
    t, v = square()
    rises = waves.crossings(t, v, 0.9, "rise")
    falls = waves.crossings(t, v, 0.9, "fall")
    # rising half way through the first 1 ns edge at 62.5 ns, falling at 125 ns
    assert rises[0] == pytest.approx(63.0e-9, abs=0.05e-9)
    assert falls[0] == pytest.approx(125.5e-9, abs=0.05e-9)
    assert np.allclose(np.diff(rises), 125e-9, atol=0.05e-9)
    assert np.allclose(np.diff(falls), 125e-9, atol=0.05e-9)


def test_phase_ends_count_and_start():
    t, v = square(cycles=10)
    ends = waves.phase_ends(t, v, 1.8, 200e-9, 5)
    assert ends.size == 5
    assert ends[0] > 200e-9
    with pytest.raises(waves.WaveError):
        waves.phase_ends(t, v, 1.8, 200e-9, 50)


def test_sample_inside_only():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 4.0])
    assert waves.sample(t, v, [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(waves.WaveError):
        waves.sample(t, v, [2.5])


def test_settle_time_known_answer():
    instants = np.arange(20) * 1e-7
    values = np.full(20, 0.95)
    values[:6] = [0.0, 0.3, 0.6, 0.8, 0.9, 0.97]
    assert waves.settle_time(instants, values, 0.010, 0.75, 1.05) == pytest.approx(6e-7)


def test_settle_time_rejects_out_of_band_final():
    values = np.full(20, 0.70)
    with pytest.raises(waves.WaveError, match="outside"):
        waves.settle_time(np.arange(20.0), values, 0.010, 0.75, 1.05)


def test_settle_time_rejects_unsettled_record():
    values = np.linspace(0.8, 1.0, 20)
    with pytest.raises(waves.WaveError, match="settled"):
        waves.settle_time(np.arange(20.0), values, 0.001, 0.75, 1.05)


def test_settle_time_against_a_given_final():
    # a record that is flat at its end but 30 mV from the true final value
    instants = np.arange(20) * 1e-7
    values = np.full(20, 0.93)
    with pytest.raises(waves.WaveError, match="not settled"):
        waves.settle_time(instants, values, 0.010, 0.75, 1.05, final=0.90)
    values[:10] = 0.93
    values[10:] = 0.905
    assert waves.settle_time(instants, values, 0.010, 0.75, 1.05, final=0.90) == pytest.approx(1e-6)
