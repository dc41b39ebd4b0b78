"""Tests of where the ring-down's samples start: one clock after release."""

import cmath
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ringdown  # noqa: E402
from korq import fit  # noqa: E402

FCLK = 8e6
PERIOD = 1 / FCLK
VDD = 1.8
# rst falls on the rising clk edge at (k + 0.5) / fclk; phi2 ends 1.65 ns
# after each rising edge, as in filter_trim's tt run
RELEASE = 20.5 * PERIOD
PHI2_END = 1.65e-9
# V1 held by the reset, and where each OTA's offset takes it once rst falls
HELD, RELEASED = -2.5e-3, -10.4e-3
# the output common mode above vcm at the release edge and from 30 ns on
CM_HELD, CM_RUNNING = 5e-3, 1e-3
VCM = 0.9
F0, Q = 500e3, 5.0


def pole():
    w0 = 2 * math.pi * F0
    return cmath.exp(complex(-w0 / (2 * Q), w0 * math.sqrt(1 - 1 / (4 * Q * Q))) / FCLK)


def ring(n):
    """The ring at the nth phi2 end after the release edge's own (n = 0, 1, ...):
    a 0.4 V sine from RELEASED, decaying."""
    return RELEASED + 0.4 * (pole() ** n).imag


def waveform(path, count):
    """A wrdata file with ringdown.py's vectors: V1 held until the release
    edge's phi2 end, then at the offset, then stepping to the ring's value
    at every later phi2 end."""
    time = np.arange(0, RELEASE + (count + 3) * PERIOD, 0.05e-9)
    rising = (np.floor(time / PERIOD - 0.5) + 0.5) * PERIOD
    since = time - rising
    phi2 = np.where((since < PHI2_END) | (since > PERIOD / 2 + 2.5e-9), VDD, 0.0)
    phi1 = np.where((since > 4e-9) & (since < PERIOD / 2), VDD, 0.0)
    release_end = RELEASE + PHI2_END
    v1 = np.full(time.shape, HELD)
    after = time > release_end
    v1[after] = RELEASED
    for n in range(count + 2):
        # the value the nth later phi2 end samples settles 20 ns before it
        v1[time > release_end + (n + 1) * PERIOD - 20e-9] = ring(n)
    vcm = np.full(time.shape, VCM)
    cm = vcm + np.where(time > release_end + 30e-9, CM_RUNNING, CM_HELD)
    vcmi = np.full(time.shape, 0.25)
    columns = {"time": time, "v(voutp)": cm + v1 / 2, "v(voutn)": cm - v1 / 2, "v(xtop.v2p)": cm,
               "v(xtop.v2n)": cm, "v(xtop.phi1)": phi1, "v(xtop.phi2)": phi2, "v(xtop.vcm)": vcm,
               "v(xtop.vcmi)": vcmi, "v(xtop.x1p)": vcmi, "v(xtop.x1n)": vcmi}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("ringdown") / "ringdown.txt")
    waveform(path, ringdown.MID_SAMPLES)
    bench = ringdown.Ringdown({"SIGNOFF_FCLK": str(FCLK), "SIGNOFF_VDD": str(VDD)}, 8, 4,
                              samples=ringdown.MID_SAMPLES)
    bench.t_release = RELEASE
    bench.measure(path)
    return bench


def test_the_first_sample_is_one_clock_after_release(measured):
    assert measured.sample_times[0] == pytest.approx(RELEASE + PERIOD + PHI2_END - 1e-9, abs=0.1e-9)
    assert measured.samples[0] == pytest.approx(ring(0), abs=1e-9)
    assert measured.samples[-1] == pytest.approx(ring(ringdown.MID_SAMPLES - 1), abs=1e-9)


def test_the_ring_is_fitted_whole(measured):
    assert measured.fit.f0_hz == pytest.approx(F0, rel=1e-6)
    assert measured.fit.q == pytest.approx(Q, rel=1e-6)


def test_the_held_sample_is_off_the_ring():
    with pytest.raises(fit.FitError, match="not a damped sinusoid"):
        fit.fit_ringdown([HELD] + [ring(n) for n in range(ringdown.MID_SAMPLES - 1)], FCLK)


def test_the_release_figures_stay_at_the_release_edge(measured):
    # the common-mode figures read the release edge's own phi2 end, where
    # the common mode is still CM_HELD; one clock later it is CM_RUNNING
    assert measured.release_cm_error == pytest.approx(CM_HELD, abs=1e-9)
    assert measured.release_cm == pytest.approx([VCM + CM_HELD] * 2, abs=1e-9)
