"""Tests of the ring-down reader and fit."""

import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from korq import fit
from korq.fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SAMPLES = 96


def pole(f0, q, fclk):
    """z = exp(s T) of the s-plane pair with this f0 and Q."""
    w = 2 * math.pi * f0
    s = complex(-w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q)))
    return cmath.exp(s / fclk)


def ring(z, n=SAMPLES, amplitude=0.4, phase=0.3, dc=0.0):
    k = np.arange(n)
    return amplitude * abs(z)**k * np.cos(cmath.phase(z) * k + phase) + dc


def write_samples(path, v, fclk):
    lines = ["# time_s v1_diff_v"] + [f"{k / fclk:.12e} {value:.9e}" for k, value in enumerate(v)]
    path.write_text("\n".join(lines) + "\n")


CASES_F0_Q = [
    (500e3, 5.0, 8e6),
    (750e3, 5.0, 12e6),
    (520e3, 4.4, 8e6),
    (480e3, 5.8, 8e6),
    (400e3, 8.0, 8e6),
    (600e3, 3.0, 12e6),
]


@pytest.mark.parametrize("f0, q, fclk", CASES_F0_Q)
def test_known_f0_and_q(f0, q, fclk):
    result = fit.fit_ringdown(ring(pole(f0, q, fclk)), fclk)
    assert result.f0_hz == pytest.approx(f0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=5e-3)
    assert result.z == pytest.approx(pole(f0, q, fclk), abs=1e-9)
    assert result.amplitude == pytest.approx(0.4, rel=1e-6)
    assert result.n == SAMPLES
    assert result.residual_rel < 1e-6


def test_flipped_sign_same_f0_and_q():
    z = pole(510e3, 4.7, 8e6)
    upright = fit.fit_ringdown(ring(z), 8e6)
    flipped = fit.fit_ringdown(-ring(z), 8e6)
    assert flipped.f0_hz == pytest.approx(upright.f0_hz, rel=1e-6)
    assert flipped.q == pytest.approx(upright.q, rel=1e-6)
    assert flipped.amplitude > 0


@pytest.mark.parametrize("dc", [0.009, -0.009, 0.95])
def test_offset_same_f0_and_q(dc):
    result = fit.fit_ringdown(ring(pole(500e3, 5.0, 8e6), dc=dc), 8e6)
    assert result.f0_hz == pytest.approx(500e3, rel=1e-3)
    assert result.q == pytest.approx(5.0, rel=5e-3)
    assert result.dc == pytest.approx(dc, abs=1e-6)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_small_noise_within_tolerance(seed):
    noise = np.random.default_rng(seed).normal(0.0, 0.5e-3, SAMPLES)
    result = fit.fit_ringdown(ring(pole(500e3, 5.0, 8e6), dc=0.009) + noise, 8e6)
    assert result.f0_hz == pytest.approx(500e3, rel=1e-3)
    assert result.q == pytest.approx(5.0, rel=5e-3)
    assert result.residual_rel < 0.005


def test_growing_sine_fails():
    with pytest.raises(FitError, match="growing"):
        fit.fit_ringdown(ring(pole(500e3, -40.0, 8e6)), 8e6)


def test_undamped_sine_fails():
    z = cmath.exp(2j * math.pi / 16)
    with pytest.raises(FitError, match="undamped|growing"):
        fit.fit_ringdown(ring(z), 8e6)


def test_undamped_noisy_sine_fails():
    noise = np.random.default_rng(7).normal(0.0, 1e-3, SAMPLES)
    with pytest.raises(FitError, match="undamped|growing"):
        fit.fit_ringdown(ring(cmath.exp(2j * math.pi / 16)) + noise, 8e6)


def test_real_poles_fail():
    k = np.arange(SAMPLES)
    with pytest.raises(FitError, match="no oscillating"):
        fit.fit_ringdown(0.4 * 0.9**k + 0.1 * 0.7**k + 0.01, 8e6)


def test_clipped_ring_fails():
    clipped = np.clip(ring(pole(500e3, 5.0, 8e6), phase=0.0), -0.3, 0.3)
    with pytest.raises(FitError, match="not a damped sinusoid"):
        fit.fit_ringdown(clipped, 8e6)


def test_two_tones_fail():
    v = ring(pole(500e3, 5.0, 8e6)) + ring(pole(300e3, 5.0, 8e6), amplitude=0.1)
    with pytest.raises(FitError, match="not a damped sinusoid"):
        fit.fit_ringdown(v, 8e6)


def test_bad_sample_arrays_fail():
    v = ring(pole(500e3, 5.0, 8e6))
    with pytest.raises(FitError, match="too few"):
        fit.fit_ringdown(v[:10], 8e6)
    with pytest.raises(FitError, match="constant"):
        fit.fit_ringdown(np.full(SAMPLES, 0.2), 8e6)
    with pytest.raises(FitError, match="NaN"):
        fit.fit_ringdown(np.where(np.arange(SAMPLES) == 40, np.nan, v), 8e6)


def test_read_round_trip(tmp_path):
    path = tmp_path / "ring.samples"
    v = ring(pole(520e3, 4.4, 8e6), dc=0.009)
    write_samples(path, v, 8e6)
    t, read = fit.read_samples(path)
    assert len(t) == SAMPLES
    assert read == pytest.approx(v, abs=1e-9)
    result = fit.fit_file(path, 8e6)
    assert result.f0_hz == pytest.approx(520e3, rel=1e-3)
    assert result.q == pytest.approx(4.4, rel=5e-3)


@pytest.mark.parametrize("name, message", [
    ("garbled_text.txt", r"garbled_text.txt:4: not a number"),
    ("garbled_one_column.txt", r"garbled_one_column.txt:3: expected 2 columns"),
    ("garbled_nan.txt", r"garbled_nan.txt:4: not a finite number"),
    ("garbled_empty.txt", r"garbled_empty.txt: no samples"),
    ("garbled_time_order.txt", r"garbled_time_order.txt:4: time does not increase"),
    ("garbled_time_step.txt", r"garbled_time_step.txt:5: non-uniform time step"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(FitError, match=message):
        fit.read_samples(os.path.join(CASES, name))


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(FitError, match="empty.txt: no samples"):
        fit.read_samples(empty)
    with pytest.raises(FitError, match="absent.txt: no such file"):
        fit.read_samples(tmp_path / "absent.txt")


def test_period_must_match_clock(tmp_path):
    path = tmp_path / "ring.samples"
    write_samples(path, ring(pole(500e3, 5.0, 8e6)), 8e6)
    with pytest.raises(FitError, match="not 1/fclk"):
        fit.fit_file(path, 12e6)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "ring.samples"
    write_samples(path, ring(pole(750e3, 5.0, 12e6)), 12e6)
    assert fit.main([str(path), "--fclk", "12e6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f0_hz"]) == pytest.approx(750e3, rel=1e-3)
    assert float(figures["q"]) == pytest.approx(5.0, rel=5e-3)

    assert fit.main([os.path.join(CASES, "garbled_nan.txt"), "--fclk", "8e6"]) == 1
    assert "garbled_nan.txt:4" in capsys.readouterr().err


def test_module_runs(tmp_path):
    path = tmp_path / "ring.samples"
    write_samples(path, ring(pole(500e3, 5.0, 8e6)), 8e6)
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "model"))
    run = subprocess.run([sys.executable, "-m", "korq.fit", str(path), "--fclk", "8e6"],
                         capture_output=True, text=True, env=environment, check=False)
    assert run.returncode == 0, run.stderr
    assert "f0_hz = " in run.stdout and "q = " in run.stdout
    run = subprocess.run([sys.executable, "-m", "korq.fit", str(tmp_path / "absent.txt"),
                          "--fclk", "8e6"], capture_output=True, text=True, env=environment,
                         check=False)
    assert run.returncode != 0
    assert "no such file" in run.stderr
