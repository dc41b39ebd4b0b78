"""Trim pick from a measured pole and the steps of the codes.

The steps are the model's (korq.resonator) with the typical capacitors that
ship with the IP (typical.json beside this file, read by load_model), or,
without a model, the nominal unit counts.
"""

import argparse
import cmath
import json
import math
import os
import sys

from korq import resonator

# Q trim: Cq = Lq (25 + k), k = 0..15; f0 trim: CI = Li (76 + j), j = 0..7
Q_CODES = range(16)
F_CODES = range(8)
Q_BASE = 25
F_BASE = 76
MID_CODES = (8, 4)

# pick tolerances: the weights of the f0 and Q errors
F0_TOLERANCE = 0.01
Q_TOLERANCE = 0.03


# the typical model that ships with the IP (scripts/typical_model.py writes it)
TYPICAL_MODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "typical.json")
MODEL_FORMAT = "korq typical model 1"
ARRAY_FIELDS = ("cin", "ca", "cb", "cq_fixed", "cq_bits", "ci1_fixed", "ci1_bits", "ci2_fixed", "ci2_bits")
PARASITIC_FIELDS = ("cn1", "cn2", "cp1", "cp2")
AMPLIFIER_FIELDS = ("gain", "settle", "settle_hold")


class TrimRangeError(ValueError):
    """The target lies outside what the trim codes can reach."""


class ModelFileError(ValueError):
    """A typical model file that is missing, garbled or incomplete."""


def coefficients(pole):
    """Return (q, ab) of (1+q) z^2 - (2+q-ab) z + 1 = 0 from a pole or a (q, ab) pair."""
    if isinstance(pole, (tuple, list)):
        q, ab = (float(x) for x in pole)
    else:
        z = complex(getattr(pole, "z", pole))
        if abs(z) >= 1:
            raise ValueError(f"pole |z| = {abs(z):.6f} >= 1: not a damped resonator")
        q = 1 / abs(z)**2 - 1
        ab = 2 + q - 2 * z.real * (1 + q)
    if not (q > 0 and ab > 0):
        raise ValueError(f"q = {q:.4g} and ab = {ab:.4g} must both be positive")
    return q, ab


def pole_of(q, ab):
    """Upper root of (1+q) z^2 - (2+q-ab) z + 1 = 0."""
    b = 2 + q - ab
    discriminant = b * b - 4 * (1 + q)
    if discriminant >= 0:
        raise ValueError(f"q = {q:.4g}, ab = {ab:.4g} give real poles: no resonance")
    return complex(b, math.sqrt(-discriminant)) / (2 * (1 + q))


def f0_and_q(z, fclk):
    """f0 and Q of the s-plane pole s = ln(z) fclk."""
    s = cmath.log(z) * fclk
    return abs(s) / (2 * math.pi), abs(s) / (2 * -s.real)


def nominal_steps(codes):
    """(q, ab) at codes, up to a constant factor each, from the unit counts."""
    k, j = codes
    return (Q_BASE + k) / (F_BASE + j), 1 / (F_BASE + j)**2


def model_steps(arrays, amplifiers=()):
    """(q, ab) at codes from the resonator model with these capacitor arrays."""
    def steps(codes):
        return coefficients(resonator.pole(arrays.at(codes), *amplifiers))

    return steps


def _femtofarads(path, name, value):
    """Farads from a field in fF, which must be a positive number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not (math.isfinite(value) and value > 0):
        raise ModelFileError(f"{path}: {name} = {value!r} is not a capacitance in fF")
    return value * 1e-15


def load_model(path=TYPICAL_MODEL):
    """(arrays, amplifiers) of a typical model file, for model_steps.

    The file is JSON: "format" is MODEL_FORMAT, "arrays_ff" holds the fields of
    korq.resonator.Arrays in fF (the parasitics cn1, cn2, cp1 and cp2 may be
    left out: zero), and "amplifiers" is empty (ideal OTAs) or two objects
    with gain, settle and settle_hold (korq.resonator.Amplifier). Anything
    else there, or a model that does not resonate at every code, is a
    ModelFileError.
    """
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelFileError(f"typical model {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise ModelFileError(f"typical model {path}: not JSON: {error}") from None
    if not isinstance(data, dict) or data.get("format") != MODEL_FORMAT:
        raise ModelFileError(f"{path}: format is not {MODEL_FORMAT!r}")
    given = data.get("arrays_ff")
    if not isinstance(given, dict):
        raise ModelFileError(f"{path}: no arrays_ff object")
    missing = [name for name in ARRAY_FIELDS if name not in given]
    unknown = [name for name in given if name not in ARRAY_FIELDS + PARASITIC_FIELDS]
    if missing or unknown:
        raise ModelFileError(f"{path}: arrays_ff lacks {missing} or has unknown {unknown}")
    fields = {}
    for name, value in given.items():
        if name.endswith("_bits"):
            if not isinstance(value, list):
                raise ModelFileError(f"{path}: {name} is not a list")
            fields[name] = tuple(_femtofarads(path, f"{name}[{bit}]", unit) for bit, unit in enumerate(value))
        elif name in PARASITIC_FIELDS and value == 0:
            fields[name] = 0.0
        else:
            fields[name] = _femtofarads(path, name, value)
    try:
        arrays = resonator.Arrays(**fields)
    except ValueError as error:
        raise ModelFileError(f"{path}: {error}") from None

    given = data.get("amplifiers")
    if not isinstance(given, list) or len(given) not in (0, 2):
        raise ModelFileError(f"{path}: amplifiers must be an empty list (ideal) or two objects")
    amplifiers = []
    for index, amplifier in enumerate(given, start=1):
        if not isinstance(amplifier, dict) or sorted(amplifier) != sorted(AMPLIFIER_FIELDS):
            raise ModelFileError(f"{path}: amplifier {index} needs exactly {', '.join(AMPLIFIER_FIELDS)}")
        try:
            values = {name: float(value) for name, value in amplifier.items()}
            amplifiers.append(resonator.Amplifier(**values))
        except (TypeError, ValueError) as error:
            raise ModelFileError(f"{path}: amplifier {index}: {error}") from None

    # every code must give a damped resonance, else a pick could fail later
    steps = model_steps(arrays, amplifiers)
    try:
        for codes in ((k, j) for k in Q_CODES for j in F_CODES):
            steps(codes)
    except ValueError as error:
        raise ModelFileError(f"{path}: the model at codes {codes}: {error}") from None
    return arrays, tuple(amplifiers)


def scaled_coefficients(q_meas, ab_meas, codes_meas, codes_new, steps=nominal_steps):
    """q and ab at new codes from those measured at codes_meas: the measurement
    scaled by the ratio of the steps at both codes."""
    q_old, ab_old = steps(codes_meas)
    q_new, ab_new = steps(codes_new)
    return q_meas * q_new / q_old, ab_meas * ab_new / ab_old


def _check_codes(codes):
    k, j = codes
    if k not in Q_CODES or j not in F_CODES:
        raise ValueError(f"codes ({k}, {j}) outside 0..{Q_CODES[-1]} and 0..{F_CODES[-1]}")


def predict(pole, codes_meas, codes_new, fclk, steps=nominal_steps):
    """(f0, Q) at codes_new from a pole (or q, ab) measured at codes_meas."""
    _check_codes(codes_meas)
    _check_codes(codes_new)
    q, ab = scaled_coefficients(*coefficients(pole), codes_meas, codes_new, steps)
    return f0_and_q(pole_of(q, ab), fclk)


def continuous_codes(pole, codes_meas, fclk, f0_target, q_target):
    """Unrounded codes (k, j) that put the pole exactly on the target, with the
    nominal steps: the range check of the pick."""
    if not (0 < f0_target < fclk / 2 and q_target > 0.5):
        raise ValueError(f"target f0 {f0_target:.6g} Hz, Q {q_target:.4g} is not a "
                         f"resonance below fclk/2")
    q_meas, ab_meas = coefficients(pole)
    k0, j0 = codes_meas
    w = 2 * math.pi * f0_target
    s = complex(-w / (2 * q_target), w * math.sqrt(1 - 1 / (4 * q_target**2)))
    q_target_coefficient, ab_target = coefficients(cmath.exp(s / fclk))
    # ab scales as (76 + j)^-2, q as (25 + k) / (76 + j)
    j = (F_BASE + j0) * math.sqrt(ab_meas / ab_target) - F_BASE
    k = (q_target_coefficient / q_meas * (Q_BASE + k0) * (F_BASE + j) / (F_BASE + j0)
         - Q_BASE)
    return k, j


def pick_codes(fit_or_pole, codes_meas=MID_CODES, fclk=None, f0_target=None, q_target=5.0,
               steps=nominal_steps):
    """Codes (k, j) nearest the target; TrimRangeError if it is out of reach."""
    if fclk is None:
        raise ValueError("fclk is required")
    if f0_target is None:
        f0_target = fclk / 16
    _check_codes(codes_meas)
    k_needed, j_needed = continuous_codes(fit_or_pole, codes_meas, fclk, f0_target, q_target)
    if not (F_CODES[0] - 0.5 <= j_needed <= F_CODES[-1] + 0.5):
        raise TrimRangeError(f"f0 {f0_target:.6g} Hz needs f code {j_needed:.2f}, "
                             f"outside 0..{F_CODES[-1]}")
    if not (Q_CODES[0] - 0.5 <= k_needed <= Q_CODES[-1] + 0.5):
        raise TrimRangeError(f"Q {q_target:.4g} needs q code {k_needed:.2f}, "
                             f"outside 0..{Q_CODES[-1]}")

    def cost(codes):
        f0, q = predict(fit_or_pole, codes_meas, codes, fclk, steps)
        return (abs(f0 / f0_target - 1) / F0_TOLERANCE
                + abs(q / q_target - 1) / Q_TOLERANCE)

    return min(((k, j) for k in Q_CODES for j in F_CODES), key=cost)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m korq.trim",
                                     description="Pick trim codes from a measured pole.",
                                     epilog="Without --model the steps between codes are the nominal unit "
                                            "counts; with it, the resonator model's with that file's "
                                            "capacitors (the IP ships model/korq/typical.json).")
    parser.add_argument("--z-re", type=float, required=True, help="real part of the pole")
    parser.add_argument("--z-im", type=float, required=True, help="imaginary part of the pole")
    parser.add_argument("--codes", type=int, nargs=2, default=MID_CODES, metavar=("K", "J"),
                        help="q code and f code of the measurement")
    parser.add_argument("--fclk", type=float, required=True, help="clock frequency in Hz")
    parser.add_argument("--f0-target", type=float, help="target f0 in Hz (default fclk/16)")
    parser.add_argument("--q-target", type=float, default=5.0, help="target Q")
    parser.add_argument("--model", metavar="FILE",
                        help="typical model file whose steps the pick uses "
                             "(default: the nominal unit counts)")
    arguments = parser.parse_args(argv)
    pole = complex(arguments.z_re, arguments.z_im)
    codes_meas = tuple(arguments.codes)
    try:
        steps = nominal_steps if arguments.model is None else model_steps(*load_model(arguments.model))
        k, j = pick_codes(pole, codes_meas, fclk=arguments.fclk,
                          f0_target=arguments.f0_target, q_target=arguments.q_target, steps=steps)
        f0, q = predict(pole, codes_meas, (k, j), arguments.fclk, steps)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"q_code = {k}")
    print(f"f_code = {j}")
    print(f"f0_predicted_hz = {f0:.9g}")
    print(f"q_predicted = {q:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
