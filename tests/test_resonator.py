"""Tests of the z-domain resonator model."""

import math

import numpy as np
import pytest

from korq import resonator, trim
from korq.resonator import Amplifier, Capacitors

FCLK = 8e6


def design(f0=500e3, q=5.0, fclk=FCLK):
    """Capacitors that put the ideal pole exactly at (f0, Q): Cq/CI1 and
    Ca Cb/(CI1 CI2) from (1+q) z^2 - (2+q-ab) z + 1 = 0, solved by hand."""
    z = resonator.design_pole(f0, q, fclk)
    q_ratio = 1 / abs(z)**2 - 1
    ab = 2 + q_ratio - 2 * z.real * (1 + q_ratio)
    ci1, ci2, ca = 4e-12, 2.4e-12, 2.25e-12
    cb = ab * ci1 * ci2 / ca
    return Capacitors(cin=0.8e-12, ca=ca, cq=q_ratio * ci1, ci1=ci1, cb=cb, ci2=ci2)


def test_ideal_resonator_has_the_design_f0_and_q():
    f0, q = resonator.predict(design(), FCLK)
    assert f0 == pytest.approx(500e3, rel=1e-9)
    assert q == pytest.approx(5.0, rel=1e-9)


def test_ideal_pole_is_the_root_of_the_ldi_polynomial():
    caps = Capacitors(cin=0.8e-12, ca=2.2e-12, cq=0.3e-12, ci1=4.1e-12, cb=0.7e-12, ci2=2.5e-12)
    expected = trim.pole_of(caps.cq / caps.ci1, caps.ca * caps.cb / (caps.ci1 * caps.ci2))
    assert resonator.pole(caps) == pytest.approx(expected, abs=1e-12)


def test_first_order_design_equations():
    # ab ~ (2 sin(pi f0/fclk))^2 and Cq/CI1 ~ 2 pi f0/(Q fclk): a factor of 2 in
    # either would move these by 100%
    caps = design()
    ab = caps.ca * caps.cb / (caps.ci1 * caps.ci2)
    assert ab == pytest.approx((2 * math.sin(math.pi / 16))**2, rel=0.05)
    assert caps.cq / caps.ci1 == pytest.approx(2 * math.pi / 80, rel=0.05)


def test_doubling_cq_halves_q():
    caps = design()
    _, q = resonator.predict(Capacitors(**{**caps.__dict__, "cq": 2 * caps.cq}), FCLK)
    assert q == pytest.approx(2.5, rel=0.05)


def test_bandpass_gain_at_f0_is_cin_over_cq():
    caps = design()
    gain = abs(resonator.response(caps, [500e3], FCLK)[0])
    assert gain == pytest.approx(caps.cin / caps.cq, rel=0.03)
    low, high = abs(resonator.response(caps, [250e3, 1e6], FCLK))
    assert low < gain / 3 and high < gain / 3


def leak(caps, gain):
    """Charge lost a clock by each integrator at finite gain, eq. 2.18:
    the branches reset each clock take C_s V_o/a0 with them."""
    return (caps.cin + caps.ca + caps.cp1) / (gain * caps.ci1), (caps.cb + caps.cp2) / (gain * caps.ci2)


@pytest.mark.parametrize("gain", [500.0, 1000.0, 3000.0])
def test_finite_gain_lowers_q_by_the_integrator_losses(gain):
    caps = design()
    amplifier = Amplifier(gain=gain)
    f0, q = resonator.predict(caps, FCLK, amplifier, amplifier)
    # 1/Q grows in proportion to (Cq/CI1 + both losses)
    expected = 5.0 * (caps.cq / caps.ci1) / (caps.cq / caps.ci1 + sum(leak(caps, gain)))
    assert q < 5.0
    assert q == pytest.approx(expected, rel=0.02)
    assert f0 == pytest.approx(500e3, rel=5e-3)


def test_finite_gain_of_one_integrator_only():
    caps = design()
    ideal = Amplifier()
    _, q1 = resonator.predict(caps, FCLK, Amplifier(gain=500.0), ideal)
    _, q2 = resonator.predict(caps, FCLK, ideal, Amplifier(gain=500.0))
    # INT1 carries Cin + Ca, INT2 only Cb: INT1's loss is the larger
    assert q1 < q2 < 5.0


def test_summing_node_parasitic_that_stays_costs_nothing_to_first_order():
    caps = design()
    with_parasitic = Capacitors(**{**caps.__dict__, "cn1": 0.5e-12, "cn2": 0.5e-12})
    amplifier = Amplifier(gain=1000.0)
    _, q = resonator.predict(caps, FCLK, amplifier, amplifier)
    _, q_parasitic = resonator.predict(with_parasitic, FCLK, amplifier, amplifier)
    assert q_parasitic == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("settle", [1e-3, 3e-3, 1e-2])
def test_incomplete_settling_raises_q(settle):
    caps = design()
    amplifier = Amplifier(settle=settle)
    _, q = resonator.predict(caps, FCLK, amplifier, amplifier)
    # eq. 2.28 to 2.30: each integrator leads by w0 T R_s e^-alpha2, with
    # R_s = C_s / (C_s + C_n + C_i); as in eq. 2.11, Q rises by 2 Q0 times
    # the summed lead
    lead = 2 * math.pi * 500e3 / FCLK * settle * (
        (caps.cin + caps.ca) / (caps.cin + caps.ca + caps.ci1 + caps.cq)
        + caps.cb / (caps.cb + caps.ci2))
    assert q > 5.0
    assert q / 5.0 - 1 == pytest.approx(2 * 5.0 * lead, rel=0.25)


def test_settling_effect_grows_with_residue():
    caps = design()
    rises = []
    for settle in (1e-4, 1e-3, 1e-2):
        amplifier = Amplifier(settle=settle)
        rises.append(resonator.predict(caps, FCLK, amplifier, amplifier)[1] - 5.0)
    assert 0 < rises[0] < rises[1] < rises[2]
    assert rises[1] / rises[0] == pytest.approx(10, rel=0.2)


def test_growing_resonator_is_an_error():
    caps = design()
    negative = Capacitors(**{**caps.__dict__, "cq": 1e-18})
    amplifier = Amplifier(settle=0.3)
    with pytest.raises(ValueError):
        resonator.predict(negative, FCLK, amplifier, amplifier)


@pytest.mark.parametrize("field, value", [("ci1", 0.0), ("ca", -1e-12), ("cq", float("nan"))])
def test_bad_capacitor_fails(field, value):
    caps = design()
    with pytest.raises(ValueError):
        Capacitors(**{**caps.__dict__, field: value})


@pytest.mark.parametrize("options", [{"gain": 1.0}, {"gain": float("nan")}, {"settle": 1.0},
                                     {"settle_hold": float("inf")}])
def test_bad_amplifier_fails(options):
    with pytest.raises(ValueError):
        Amplifier(**options)


def test_ktc_noise_estimate_size():
    # one 1 pF branch alone, at the peak: the density is flat enough over a
    # narrow band that the integral is variance * |H(f0)|^2 * 2/fclk * band
    caps = design()
    band = (499e3, 501e3)
    noise = resonator.output_noise(caps, FCLK, 27.0, band)
    kt = resonator.BOLTZMANN * 300.15
    density = 0.0
    for name, capacitance in (("q_in", caps.cin), ("q_a", caps.ca), ("q_q", caps.cq), ("q_b", caps.cb)):
        gain = abs(resonator.response(caps, [500e3], FCLK, input_name=name)[0])
        density += 4 * kt * capacitance * gain**2 * 2 / FCLK
    assert noise == pytest.approx(math.sqrt(density * 2e3), rel=0.02)


def test_noise_scales_with_temperature():
    caps = design()
    cold = resonator.output_noise(caps, FCLK, -40.0, (400e3, 600e3))
    hot = resonator.output_noise(caps, FCLK, 125.0, (400e3, 600e3))
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)


def test_noise_band_outside_nyquist_fails():
    with pytest.raises(ValueError):
        resonator.output_noise(design(), FCLK, 27.0, (400e3, 5e6))


def test_arrays_form_codes():
    arrays = resonator.Arrays(cin=1.0, ca=2.0, cb=3.0,
                              cq_fixed=25.0, cq_bits=(1.0, 2.0, 4.0, 8.0),
                              ci1_fixed=76.0, ci1_bits=(1.0, 2.0, 4.0),
                              ci2_fixed=38.0, ci2_bits=(0.5, 1.0, 2.0))
    caps = arrays.at((8, 4))
    assert (caps.cq, caps.ci1, caps.ci2) == (33.0, 80.0, 40.0)
    caps = arrays.at((5, 3))
    assert (caps.cq, caps.ci1, caps.ci2) == (30.0, 79.0, 39.5)
    for codes in ((16, 0), (0, 8), (-1, 0)):
        with pytest.raises(ValueError):
            arrays.at(codes)


def test_state_space_is_linear():
    caps = design()
    amplifier = Amplifier(gain=800.0, settle=1e-3, settle_hold=1e-4)
    a, b, n = resonator.state_space(caps, amplifier, amplifier)
    state = np.array([0.1, -2e-13, 0.05, 1e-13])
    stepped = resonator.clock(state, caps, amplifier, amplifier, vin=0.2)
    assert stepped == pytest.approx(a @ state + 0.2 * b, rel=1e-9, abs=1e-20)
