"""Tests of the trim prediction and pick."""

import cmath
import dataclasses
import functools
import json
import math

import numpy as np
import pytest

from korq import capacitors, fit, mismatch, resonator, trim
from korq.trim import TrimRangeError

MID = (8, 4)


def pole(f0, q, fclk):
    """z = exp(s T) of the s-plane pair with this f0 and Q."""
    w = 2 * math.pi * f0
    s = complex(-w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q)))
    return cmath.exp(s / fclk)


@pytest.mark.parametrize("fclk", [8e6, 12e6])
def test_nominal_pole_picks_mid_codes(fclk):
    assert trim.pick_codes(pole(fclk / 16, 5.0, fclk), MID, fclk) == MID


def test_nominal_coefficients_match_the_equation():
    # (1+q) z^2 - (2+q-ab) z + 1 = 0 has the measured pole as a root
    z = pole(500e3, 5.0, 8e6)
    q, ab = trim.coefficients(z)
    assert (1 + q) * z * z - (2 + q - ab) * z + 1 == pytest.approx(0, abs=1e-12)
    assert trim.pole_of(q, ab) == pytest.approx(z, abs=1e-12)
    # near the first-order plan: ab ~ (2 sin(pi/16))^2, q ~ 2 pi/(Q 16)
    assert ab == pytest.approx((2 * math.sin(math.pi / 16))**2, rel=0.05)
    assert q == pytest.approx(2 * math.pi / 80, rel=0.05)


@pytest.mark.parametrize("codes", [(8, 4), (0, 0), (15, 7), (3, 6)])
def test_predict_at_measurement_codes_returns_measurement(codes):
    f0, q = trim.predict(pole(510e3, 4.7, 8e6), codes, codes, 8e6)
    assert f0 == pytest.approx(510e3, rel=1e-9)
    assert q == pytest.approx(4.7, rel=1e-9)


def test_predict_takes_coefficients_or_pole():
    z = pole(490e3, 5.3, 8e6)
    from_pole = trim.predict(z, MID, (11, 2), 8e6)
    from_pair = trim.predict(trim.coefficients(z), MID, (11, 2), 8e6)
    assert from_pair == pytest.approx(from_pole, rel=1e-12)


def test_codes_move_f0_and_q_the_right_way():
    z = pole(500e3, 5.0, 8e6)
    f0_mid, q_mid = trim.predict(z, MID, MID, 8e6)
    f0_high_j, q_high_j = trim.predict(z, MID, (8, 7), 8e6)
    f0_high_k, q_high_k = trim.predict(z, MID, (15, 4), 8e6)
    # larger integrating capacitors lower f0 and leave Q nearly alone
    assert f0_high_j < f0_mid * 0.97
    assert q_high_j == pytest.approx(q_mid, rel=0.01)
    # a larger damping capacitor lowers Q and leaves f0 nearly alone
    assert q_high_k < q_mid * 0.85
    assert f0_high_k == pytest.approx(f0_mid, rel=0.005)


def test_f0_high_picks_larger_f_code():
    z = pole(1.03 * 500e3, 5.0, 8e6)
    k, j = trim.pick_codes(z, MID, 8e6)
    assert j > 4
    f0, q = trim.predict(z, MID, (k, j), 8e6)
    assert abs(f0 / 500e3 - 1) < 0.01
    assert abs(q / 5.0 - 1) < 0.03


def test_q_low_picks_smaller_q_code():
    z = pole(500e3, 0.9 * 5.0, 8e6)
    k, j = trim.pick_codes(z, MID, 8e6)
    assert k < 8
    f0, q = trim.predict(z, MID, (k, j), 8e6)
    assert abs(f0 / 500e3 - 1) < 0.01
    assert abs(q / 5.0 - 1) < 0.03


def test_pick_from_other_measurement_codes():
    # measured at (12, 1); the same capacitors as a nominal part at mid codes
    q_mid, ab_mid = trim.coefficients(pole(500e3, 5.0, 8e6))
    measured = trim.scaled_coefficients(q_mid, ab_mid, MID, (12, 1))
    assert trim.pick_codes(measured, (12, 1), 8e6) == MID


@pytest.mark.parametrize("f0_factor", [1.2, 0.8])
def test_f0_out_of_range_fails(f0_factor):
    with pytest.raises(TrimRangeError, match="f code"):
        trim.pick_codes(pole(f0_factor * 500e3, 5.0, 8e6), MID, 8e6)


@pytest.mark.parametrize("q_measured", [3.0, 8.0])
def test_q_out_of_range_fails(q_measured):
    with pytest.raises(TrimRangeError, match="q code"):
        trim.pick_codes(pole(500e3, q_measured, 8e6), MID, 8e6)


def test_fixed_500k_target_at_12_mhz_fails():
    # a part at 12 MHz rings at fclk/16 = 750 kHz; 500 kHz would need f code ~44
    z = pole(750e3, 5.0, 12e6)
    _, j_needed = trim.continuous_codes(z, MID, 12e6, 500e3, 5.0)
    assert j_needed == pytest.approx(44, abs=1)
    with pytest.raises(TrimRangeError, match="outside 0..7"):
        trim.pick_codes(z, MID, 12e6, f0_target=500e3)


def test_growing_pole_is_rejected():
    with pytest.raises(ValueError):
        trim.pick_codes(pole(500e3, -20.0, 8e6), MID, 8e6)
    with pytest.raises(ValueError):
        trim.predict(pole(500e3, 5.0, 8e6), MID, (16, 4), 8e6)


def test_fit_then_pick_reaches_target():
    # a part 2.5% low in f0 with Q 8% high, trimmed by its own equation
    fclk = 8e6
    measured = pole(0.975 * 500e3, 1.08 * 5.0, fclk)
    k = np.arange(96)
    ringdown = 0.4 * abs(measured)**k * np.cos(cmath.phase(measured) * k + 1.0) + 0.009
    result = fit.fit_ringdown(ringdown, fclk)
    codes = trim.pick_codes(result, MID, fclk)
    q, ab = trim.scaled_coefficients(*trim.coefficients(measured), MID, codes)
    f0, q_trimmed = trim.f0_and_q(trim.pole_of(q, ab), fclk)
    assert abs(f0 / 500e3 - 1) < 0.01
    assert abs(q_trimmed / 5.0 - 1) < 0.03


def test_command_line(capsys):
    z = pole(1.03 * 500e3, 5.0, 8e6)
    argv = ["--z-re", repr(z.real), "--z-im", repr(z.imag), "--codes", "8", "4", "--fclk", "8e6"]
    assert trim.main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (int(figures["q_code"]), int(figures["f_code"])) == trim.pick_codes(z, MID, 8e6)

    argv[-1] = "12e6"
    z = pole(750e3, 5.0, 12e6)
    argv[1], argv[3] = repr(z.real), repr(z.imag)
    assert trim.main(argv + ["--f0-target", "500e3"]) == 1
    assert "outside 0..7" in capsys.readouterr().err


def unit_arrays(cq_bit3=8.0):
    """Arrays in units of one Q step and one f step, Q bit 3 as given."""
    return resonator.Arrays(cin=16.0 * 5.28, ca=45.0 * 5.28, cb=13.0 * 5.28 * 0.6,
                            cq_fixed=25.0, cq_bits=(1.0, 2.0, 4.0, cq_bit3),
                            ci1_fixed=76 * 5.28, ci1_bits=(5.28, 2 * 5.28, 4 * 5.28),
                            ci2_fixed=76 * 5.28 * 0.6, ci2_bits=(5.28 * 0.6, 2 * 5.28 * 0.6, 4 * 5.28 * 0.6))


@pytest.mark.parametrize("measured", [(0.98, 1.06), (1.02, 0.93), (1.0, 1.0)])
def test_model_steps_of_equal_units_pick_as_the_nominal_steps(measured):
    z = pole(measured[0] * 500e3, measured[1] * 5.0, 8e6)
    steps = trim.model_steps(unit_arrays())
    assert trim.pick_codes(z, MID, 8e6, steps=steps) == trim.pick_codes(z, MID, 8e6)


def test_model_steps_follow_an_unequal_bit():
    # Q bit 3 drawn 20% large: from the mid code, leaving bit 3 on and
    # stepping the low bits down moves Q less than leaving it on and the rest
    # the nominal way, so the predictions differ at codes that change bit 3
    z = pole(500e3, 5.0 * 1.03, 8e6)
    nominal = trim.predict(z, MID, (7, 4), 8e6)
    unequal = trim.predict(z, MID, (7, 4), 8e6, steps=trim.model_steps(unit_arrays(cq_bit3=9.6)))
    # (25 + 7)/(25 + 8) nominal against (25 + 7)/(25 + 9.6) with the big bit
    assert unequal[1] / nominal[1] == pytest.approx((25 + 9.6) / 33, rel=0.01)
    assert unequal[0] == pytest.approx(nominal[0], rel=2e-3)


# ---- the typical model file that ships with the IP ------------------------

def write_model(path, **changes):
    """A copy of the shipped typical model with fields changed (None drops one)."""
    with open(trim.TYPICAL_MODEL) as handle:
        data = json.load(handle)
    for name, value in changes.items():
        target = data["arrays_ff"] if name in trim.ARRAY_FIELDS + trim.PARASITIC_FIELDS else data
        if value is None:
            del target[name]
        else:
            target[name] = value
    path.write_text(json.dumps(data))
    return str(path)


def test_shipped_model_is_the_nominal_capacitors():
    arrays, amplifiers = trim.load_model()
    assert amplifiers == ()
    # the kit's listing at tt is the model's nominal unit draw (korq.mismatch)
    nominal = mismatch.nominal_side()
    for name in trim.ARRAY_FIELDS:
        assert np.allclose(getattr(arrays, name), getattr(nominal, name), rtol=1e-9, atol=0), name
    with open(trim.TYPICAL_MODEL) as handle:
        data = json.load(handle)
    assert data["generated"].startswith("by scripts/typical_model.py")
    assert "Do not edit by hand" in data["generated"]


def test_model_file_with_amplifiers_and_parasitics_loads(tmp_path):
    amplifier = {"gain": 2000.0, "settle": 1e-6, "settle_hold": 5e-7}
    path = write_model(tmp_path / "model.json", amplifiers=[amplifier, amplifier], cn1=50.0)
    arrays, amplifiers = trim.load_model(path)
    assert arrays.cn1 == pytest.approx(50e-15)
    assert amplifiers == (resonator.Amplifier(**amplifier),) * 2


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(trim.ModelFileError, match="nothere.json"):
        trim.load_model(str(tmp_path / "nothere.json"))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"format": "korq typical model 1"}', "not json"])
def test_garbled_model_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(trim.ModelFileError):
        trim.load_model(str(path))


@pytest.mark.parametrize("changes", [
    {"format": "korq typical model 0"},
    {"format": None},
    {"cq_bits": None},
    {"cin": -800.0},
    {"cin": "800"},
    {"cin": True},
    {"cin": float("nan")},
    {"ci1_bits": [50.0, 100.0]},
    {"cq_bits": [9.5, 19.0, "38", 76.0]},
    {"cq_bits": 9.5},
    {"amplifiers": None},
    {"amplifiers": [{"gain": 2000.0, "settle": 0.0, "settle_hold": 0.0}]},
    {"amplifiers": [{"gain": 0.5, "settle": 0.0, "settle_hold": 0.0}] * 2},
    {"amplifiers": [{"gain": 2000.0, "settle": 0.0}] * 2},
    {"arrays_ff": None},
])
def test_incomplete_or_wrong_model_file_fails(tmp_path, changes):
    with pytest.raises(trim.ModelFileError):
        trim.load_model(write_model(tmp_path / "model.json", **changes))


def test_unknown_capacitor_in_model_file_fails(tmp_path):
    path = write_model(tmp_path / "model.json")
    data = json.loads(open(path).read())
    data["arrays_ff"]["cx"] = 1.0
    open(path, "w").write(json.dumps(data))
    with pytest.raises(trim.ModelFileError, match="cx"):
        trim.load_model(path)


def test_model_that_does_not_resonate_fails(tmp_path):
    # Cb a thousand times too large: real poles at some codes
    with pytest.raises(trim.ModelFileError, match="codes"):
        trim.load_model(write_model(tmp_path / "model.json", cb=650e3))


def cached(steps):
    """The steps, each code computed once."""
    return functools.lru_cache(maxsize=None)(steps)


def scaled(arrays, factor):
    """Every capacitor times factor, as the kit's MIM corners draw them."""
    return resonator.Arrays(**{name: tuple(factor * unit for unit in value) if isinstance(value, tuple)
                               else factor * value for name, value in dataclasses.asdict(arrays).items()})


@pytest.mark.parametrize("factor", [1.0, 1.157772, 0.856502])
def test_typical_model_picks_as_the_run_arrays_at_a_corner(factor):
    # a corner's listing scales every unit alike (1.157772 at ss, 0.856502 at
    # ff), so the steps' ratios and the pick are those of the run's own arrays
    arrays, amplifiers = trim.load_model()
    typical = cached(trim.model_steps(arrays, amplifiers))
    own = cached(trim.model_steps(scaled(arrays, factor)))
    for f0_factor in (0.965, 0.985, 1.0, 1.01, 1.025):
        for q_factor in (0.9, 0.96, 1.0, 1.05, 1.1):
            z = pole(f0_factor * 500e3, q_factor * 5.0, 8e6)
            assert trim.pick_codes(z, MID, 8e6, steps=typical) == trim.pick_codes(z, MID, 8e6, steps=own)


def test_typical_model_picks_as_each_part_own_arrays_for_drawn_parts():
    # 200 parts of the model's mismatch draw (seed 1), each measured at the
    # mid codes with its own draw; the pick with the typical file against the
    # pick with the part's own arrays (what filter_trim did before)
    arrays, amplifiers = trim.load_model()
    typical = cached(trim.model_steps(arrays, amplifiers))
    agree = 0
    for sides in mismatch.parts(200, seed=1):
        own = cached(trim.model_steps(capacitors.mean_of_sides(*sides)))
        with_file = mismatch.trim_part(sides, 8e6, steps=typical)
        with_own = mismatch.trim_part(sides, 8e6, steps=own)
        agree += with_file.codes == with_own.codes
        assert abs(with_file.f0 / 500e3 - 1) < 0.01
        assert abs(with_file.q / 5.0 - 1) < 0.03
    assert agree >= 195


def test_command_line_with_the_model_file(capsys):
    z = pole(0.98 * 500e3, 1.06 * 5.0, 8e6)
    argv = ["--z-re", repr(z.real), "--z-im", repr(z.imag), "--fclk", "8e6", "--model", trim.TYPICAL_MODEL]
    assert trim.main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    steps = trim.model_steps(*trim.load_model())
    codes = trim.pick_codes(z, MID, 8e6, steps=steps)
    assert (int(figures["q_code"]), int(figures["f_code"])) == codes
    q_predicted = trim.predict(z, MID, codes, 8e6, steps)[1]
    assert float(figures["q_predicted"]) == pytest.approx(q_predicted, rel=1e-8)


def test_command_line_with_a_missing_model_file_fails(capsys, tmp_path):
    z = pole(500e3, 5.0, 8e6)
    argv = ["--z-re", repr(z.real), "--z-im", repr(z.imag), "--fclk", "8e6",
            "--model", str(tmp_path / "nothere.json")]
    assert trim.main(argv) == 1
    captured = capsys.readouterr()
    assert "nothere.json" in captured.err
    assert "q_code" not in captured.out
