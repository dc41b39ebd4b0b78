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


# the benches' records: 48 samples at the mid codes, 96 trimmed, about 0.4 V peak
BENCH_SAMPLES = (48, 96)
PEAK_V = 0.4
# the ring starts at its peak (phase 0), or at zero as a step's ring-down does
PEAK_PHASES = [0.0, -math.pi / 2]


def peaked_ring(n, phase):
    """500 kHz, Q 5 at 8 MHz, scaled so that its largest sample is PEAK_V."""
    z = pole(500e3, 5.0, 8e6)
    return ring(z, n, amplitude=PEAK_V / np.max(np.abs(ring(z, n, 1.0, phase))), phase=phase)


@pytest.mark.parametrize("phase", PEAK_PHASES)
@pytest.mark.parametrize("n", BENCH_SAMPLES)
def test_unclipped_peak_passes(n, phase):
    result = fit.fit_ringdown(peaked_ring(n, phase), 8e6)
    assert result.q == pytest.approx(5.0, rel=1e-6)


# a clip of 5% and of 10% of the 0.4 V peak; unguarded, the fit takes Q up by
# 0.7 to 4% (0.36 V, 96 samples, phase 0: Q 5.138, rms residual 0.89% of A)
@pytest.mark.parametrize("clip", [0.38, 0.36])
@pytest.mark.parametrize("phase", PEAK_PHASES)
@pytest.mark.parametrize("n", BENCH_SAMPLES)
def test_clipped_peak_fails(n, phase, clip):
    with pytest.raises(FitError, match="not a damped sinusoid"):
        fit.fit_ringdown(np.clip(peaked_ring(n, phase), -clip, clip), 8e6)


NOISE_SEEDS = range(20)
NOISE_V = 0.01 * PEAK_V


def noisy_ring(n, seed, sigma=NOISE_V):
    noise = np.random.default_rng(seed).normal(0.0, sigma, n)
    return ring(pole(500e3, 5.0, 8e6), n, dc=0.009) + noise


@pytest.mark.parametrize("seed", NOISE_SEEDS)
@pytest.mark.parametrize("n", BENCH_SAMPLES)
def test_white_noise_passes(n, seed):
    # white noise of 1% of the amplitude: the record's floor reads it, and Q
    # stays within 3 of its own standard errors (at most 2.1 over these seeds)
    result = fit.fit_ringdown(noisy_ring(n, seed), 8e6)
    assert result.noise_rel == pytest.approx(0.01, rel=0.35)
    assert result.residual_rel < fit.MAX_NOISE_RATIO * result.noise_rel
    assert abs(result.q / 5.0 - 1) < 3 * result.q_sigma_rel
    assert result.f0_hz == pytest.approx(500e3, rel=5e-3)


@pytest.mark.parametrize("n", BENCH_SAMPLES)
def test_white_noise_scatter_is_its_standard_error(n):
    # over the seeds, Q scatters as the fit's standard error says (sd 0.65% at
    # 96 samples, 0.88% at 48) and the floor averages the noise within 5%
    results = [fit.fit_ringdown(noisy_ring(n, seed), 8e6) for seed in NOISE_SEEDS]
    scatter = np.std([result.q / 5.0 - 1 for result in results])
    sigma = np.mean([result.q_sigma_rel for result in results])
    assert 0.5 * sigma < scatter < 1.5 * sigma
    assert np.mean([result.noise_rel for result in results]) == pytest.approx(0.01, rel=0.05)


@pytest.mark.parametrize("seed", range(3))
@pytest.mark.parametrize("n", BENCH_SAMPLES)
def test_heavy_noise_fails(n, seed):
    # 3% of the amplitude leaves Q uncertain by more than half a trim step
    with pytest.raises(FitError, match="too noisy"):
        fit.fit_ringdown(noisy_ring(n, seed, sigma=3 * NOISE_V), 8e6)


# listed misses: a clip under 1% white noise, phase 0, seeds 0 to 19; its
# misfit at the clipped sample is 3.5 (5%) to 7 (10%) noise floors, and the
# gate refuses only past 5.5
def _listed_miss(n, clip, reason):
    return pytest.param(n, clip, marks=pytest.mark.xfail(strict=False, reason=reason))


@pytest.mark.parametrize("n, clip", [
    _listed_miss(96, 0.38, "5% clip under 1% noise, 96 samples: 19 of 20 seeds accepted, "
                 "Q +0.83% to +2.72% (mean +1.56%)"),
    _listed_miss(96, 0.36, "10% clip under 1% noise, 96 samples: 3 of 20 seeds (3, 13, 14) "
                 "accepted, Q +2.86% to +3.15%"),
    _listed_miss(48, 0.38, "5% clip under 1% noise, 48 samples: 20 of 20 seeds accepted, "
                 "Q +0.59% to +4.43% (mean +2.22%)"),
    _listed_miss(48, 0.36, "10% clip under 1% noise, 48 samples: 4 of 20 seeds (3, 13, 14, 17) "
                 "accepted, Q +3.48% to +4.08%"),
])
def test_clip_under_noise_fails(n, clip):
    assert not any(_accepted(np.clip(peaked_ring(n, 0.0), -clip, clip), seed) for seed in NOISE_SEEDS)


def _accepted(v, seed):
    try:
        fit.fit_ringdown(v + np.random.default_rng(seed).normal(0.0, NOISE_V, len(v)), 8e6)
    except FitError:
        return False
    return True


def test_noise_floor_ignores_a_spike_and_a_slow_misfit():
    rng = np.random.default_rng(5)
    k = np.arange(SAMPLES)
    white = rng.normal(0.0, 1e-3, SAMPLES)
    assert fit.noise_floor(white) == pytest.approx(1e-3, rel=0.2)
    spoiled = white + np.where(k == 4, 0.03, 0.0) + 2e-3 * np.cos(2 * math.pi * k / 16)
    assert fit.noise_floor(spoiled) == pytest.approx(fit.noise_floor(white), rel=0.25)


# ring-downs on transistors at tt (extracted OTA), as the benches wrote them:
# filter_trim's mid-code record (48 samples) and trimmed record (96), and
# ringdown_linearity's record at a quarter of the step (96, 0.1 V peak)
TRANSISTOR_RECORDS = [
    ("ringdown_tt_mid.samples", 5.0761),
    ("ringdown_tt_trimmed.samples", 4.9323),
    ("ringdown_tt_small.samples", 5.0795),
]


@pytest.mark.parametrize("name, q", TRANSISTOR_RECORDS)
def test_transistor_ringdowns_pass_with_margin(name, q):
    # they leave 1/20 of the rms allowance at most, 1/40 of the worst-sample
    # allowance and 1/700 of the Q standard error allowed
    result = fit.fit_file(os.path.join(CASES, name), 8e6)
    assert result.q == pytest.approx(q, abs=5e-4)
    assert result.residual_rel < fit.MAX_MISFIT_REL / 15
    assert result.peak_residual_rel < fit.MAX_PEAK_MISFIT_REL / 30
    assert result.q_sigma_rel < fit.MAX_Q_SIGMA_REL / 500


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
