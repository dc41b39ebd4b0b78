"""Tests of the block results that the model takes."""

import math
import os

import numpy as np
import pytest

from korq import blocks
from korq.blocks import BlockError

CASES = os.path.join(os.path.dirname(__file__), "cases")
WHITE = os.path.join(CASES, "ota_noise_white.txt")


def load_listing(ci=4e-12, cq=0.3e-12, cin=0.8e-12, ca=2.2e-12, ci2=2.4e-12, cb=0.65e-12):
    caps = {}
    for side in ("xl1p", "xl1n"):
        caps.update({f"c.{side}.xci.c1": ci, f"c.{side}.xcq.c1": cq,
                     f"c.{side}.xcin.c1": cin, f"c.{side}.xca.c1": ca})
    for side in ("xl2p", "xl2n"):
        caps.update({f"c.{side}.xci.c1": ci2, f"c.{side}.xcb.c1": cb})
    return caps


def figures(beta1, beta2):
    return {"gain": [2000.0, 1500.0], "beta": [beta1, beta2], "crossover_hz": [40e6, 50e6]}


def test_parasitic_from_feedback_factor():
    # 50 fF on OTA1's node and 30 fF on OTA2's give these feedback factors
    beta1 = 4.3e-12 / (4.3e-12 + 3.0e-12 + 50e-15)
    beta2 = 2.4e-12 / (2.4e-12 + 0.65e-12 + 30e-15)
    otas = blocks.ota_figures(figures(beta1, beta2), load_listing(), [WHITE, WHITE])
    assert otas[0].parasitic == pytest.approx(50e-15, rel=1e-6)
    assert otas[1].parasitic == pytest.approx(30e-15, rel=1e-6)
    assert (otas[0].gain, otas[1].gain) == (2000.0, 1500.0)


def test_sampled_noise_of_white_density():
    # white 10 nV/sqrt(Hz) through one pole at 40 MHz: (pi/2) 40 MHz (1e-8)^2,
    # less the part above the grid's 10 GHz end (2/pi * fc/10 GHz of it)
    otas = blocks.ota_figures(figures(0.5, 0.7), load_listing(), [WHITE, WHITE])
    expected = 1e-16 * 40e6 * (math.pi / 2 - 40e6 / 10e9)
    assert otas[0].sampled_noise_v2 == pytest.approx(expected, rel=0.02)
    assert otas[1].sampled_noise_v2 == pytest.approx(expected * 50 / 40, rel=0.02)


def test_negative_parasitic_fails():
    with pytest.raises(BlockError, match="negative"):
        blocks.ota_figures(figures(0.7, 0.7), load_listing(), [WHITE, WHITE])


@pytest.mark.parametrize("broken", [
    {"gain": [2000.0]},
    {"beta": [0.5, float("nan")]},
    {"crossover_hz": [40e6, -1.0]},
    {"beta": [1.2, 0.7]},
])
def test_missing_or_garbled_figures_fail(broken):
    values = {**figures(0.5, 0.7), **broken}
    with pytest.raises(BlockError):
        blocks.ota_figures(values, load_listing(), [WHITE, WHITE])


def test_missing_load_capacitor_fails():
    caps = load_listing()
    del caps["c.xl2n.xcb.c1"]
    with pytest.raises(BlockError, match="xl2n"):
        blocks.ota_figures(figures(0.5, 0.7), caps, [WHITE, WHITE])


@pytest.mark.parametrize("text", ["", "frequency inoise_spectrum\n1e3 1e-8\n",
                                  "frequency onoise_spectrum\n1e3 1e-8\n1e4 1e-8\n",
                                  "frequency inoise_spectrum\n1e3 1e-8\n1e4 x\n",
                                  "frequency inoise_spectrum\n1e4 1e-8\n1e3 1e-8\n"])
def test_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(BlockError):
        blocks.ota_figures(figures(0.5, 0.7), load_listing(), [str(path), WHITE])


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.ota_figures(figures(0.5, 0.7), load_listing(), [str(tmp_path / "none.txt"), WHITE])


def settle_waves(residues, fclk=8e6, vdd=1.8):
    """Clock phases as in ota_settle.cir and two outputs that step 0.5 V 4 ns
    into their integrating phase and settle exponentially, leaving the given
    residue where the filter samples."""
    period = 1 / fclk
    time = np.arange(0, 9 * period, 0.05e-9)
    phase_of = (time % period) / period
    # phi1 while clk is high (second half of each period), phi2 in the first
    # half, each with 2 ns gaps
    phi1 = np.where((phase_of > 0.5 + 0.016) & (phase_of < 1 - 0.016), vdd, 0.0)
    phi2 = np.where((phase_of > 0.016) & (phase_of < 0.5 - 0.016), vdd, 0.0)
    data = {"time": time, "v(phi1)": phi1, "v(phi2)": phi2}
    for index, (clocks, residue) in enumerate(zip((6.0, 6.5), residues), start=1):
        start = clocks * period + 4e-9
        sample = (clocks + 0.5 - 0.016) * period - 1e-9
        tau = (sample - start) / -math.log(residue)
        rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
        data[f"v(op{index})"] = 0.9 - 0.125 + 0.25 * rise
        data[f"v(on{index})"] = 0.9 + 0.125 - 0.25 * rise
    return data


@pytest.mark.parametrize("residues", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_settling_residue_known_answer(residues):
    found = blocks.settling_residues(settle_waves(residues), 1.8, 8e6)
    assert found[0].settle == pytest.approx(residues[0], rel=0.05)
    assert found[1].settle == pytest.approx(residues[1], rel=0.05)
    assert 0 < found[0].settle_hold < residues[0]


def test_settling_without_step_fails():
    data = settle_waves((1e-3, 1e-3))
    data["v(op2)"] = np.full_like(data["time"], 0.9)
    data["v(on2)"] = np.full_like(data["time"], 0.9)
    with pytest.raises(BlockError, match="OTA2"):
        blocks.settling_residues(data, 1.8, 8e6)


def test_settling_record_too_short_fails():
    data = settle_waves((1e-3, 1e-3))
    keep = data["time"] < 6.2 / 8e6
    with pytest.raises(ValueError):
        blocks.settling_residues({name: value[keep] for name, value in data.items()}, 1.8, 8e6)
