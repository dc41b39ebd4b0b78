"""Ring-down fit: a damped sinusoid plus a DC term.

The fit is taken only if its residual r is what the record's own noise leaves:
with sigma = median|r[k+1] - r[k]| / (0.6745 sqrt 2), the noise floor,
    rms(r) <= A max(MAX_MISFIT_REL, MAX_NOISE_RATIO sigma / A)
    max|r| <= A max(MAX_PEAK_MISFIT_REL, MAX_PEAK_SIGMAS sigma / A)
and the floor must leave Q's standard error within MAX_Q_SIGMA_REL.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# time steps may differ from the median step by this fraction
PERIOD_JITTER = 0.01
# misfit the noise cannot explain is allowed up to these fractions of A, as
# rms and at the worst sample: the project's transistor ring-downs leave at
# most 0.10% and 0.61% (0.1 V peak) and 0.026% and 0.14% (0.4 V peak); a clip
# of 5% of a 0.4 V peak leaves at least 0.36% and 2.4% (48 or 96 samples, any
# phase); every clip of 2.25% or more is refused (design notes, "The fit took
# a clipped ring-down")
MAX_MISFIT_REL = 0.002
MAX_PEAK_MISFIT_REL = 0.012
# white noise gives rms / noise floor = sqrt((n - 5) / n), about 1, scattered
# by 0.11 (96 samples) to 0.15 (48); a clip gives 5.9 or more
MAX_NOISE_RATIO = 2.0
# nor is a sample beyond this many noise floors: 0.2% of white-noise records
# of 48 samples reach 5.5, a 10% clip under 1% noise does in 82% (48) to 92% (96)
MAX_PEAK_SIGMAS = 5.5
# the noise floor may leave Q uncertain by at most half a Q trim step (3.03%)
MAX_Q_SIGMA_REL = 0.015
# median |x| of a zero-mean gaussian is this many standard deviations
MEDIAN_ABS_SIGMAS = 0.6745
# the envelope must fall by at least this fraction over the record
MIN_RECORD_DECAY = 0.01
# pole radius must sit this many standard errors inside the unit circle
RADIUS_SIGMAS = 3.0


class FitError(ValueError):
    """The samples are unreadable or are not a decaying ring-down."""


@dataclass(frozen=True)
class RingdownFit:
    f0_hz: float
    q: float
    z: complex
    amplitude: float
    dc: float
    residual_rel: float
    n: int
    phase: float = 0.0
    noise_rel: float = 0.0
    peak_residual_rel: float = 0.0
    q_sigma_rel: float = 0.0


def read_samples(path):
    """Read "time value" lines; return (t, v) as float arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read: {error}") from None

    times, values, line_numbers = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected 2 columns (time value), "
                           f"found {len(fields)}: {line.strip()!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise FitError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        times.append(time)
        values.append(value)
        line_numbers.append(number)

    if not times:
        raise FitError(f"{path}: no samples")
    t = np.array(times)
    v = np.array(values)
    if len(t) < 2:
        return t, v

    steps = np.diff(t)
    for index, step in enumerate(steps):
        if step <= 0:
            raise FitError(f"{path}:{line_numbers[index + 1]}: time does not increase "
                           f"({t[index]:g} then {t[index + 1]:g})")
    period = float(np.median(steps))
    for index, step in enumerate(steps):
        if abs(step - period) > PERIOD_JITTER * period:
            raise FitError(f"{path}:{line_numbers[index + 1]}: non-uniform time step "
                           f"{step:g} s against a period of {period:g} s")
    return t, v


def check_period(t, fclk):
    """Raise FitError unless the sample times step by 1/fclk."""
    if len(t) < 2:
        return
    period = float(np.median(np.diff(t)))
    if abs(period * fclk - 1) > PERIOD_JITTER:
        raise FitError(f"sample period {period:g} s is not 1/fclk = {1 / fclk:g} s")


def _pencil_pole(v):
    """Start pole: matrix pencil of order 3 (the pair and the DC root near z = 1)."""
    n = len(v)
    depth = n // 3
    hankel = np.array([v[row:row + depth + 1] for row in range(n - depth)])
    _, _, vt = np.linalg.svd(hankel, full_matrices=False)
    signal = vt[:3].T
    poles = np.linalg.eigvals(np.linalg.pinv(signal[:-1]) @ signal[1:])
    pair = poles[np.argmax(poles.imag)]
    if pair.imag <= 0:
        raise FitError("no oscillating pole pair: the start finds real poles "
                       + ", ".join(f"{pole.real:.4g}" for pole in np.sort(poles.real)))
    return complex(pair)


def _amplitude_phase_dc(v, radius, theta):
    """Linear least squares for A, phi and c at a given pole."""
    k = np.arange(len(v))
    envelope = radius**k
    basis = np.column_stack([envelope * np.cos(theta * k),
                             envelope * np.sin(theta * k),
                             np.ones(len(v))])
    (cosine, sine, dc), *_ = np.linalg.lstsq(basis, v, rcond=None)
    # A cos(theta k + phi) = A cos(phi) cos(theta k) - A sin(phi) sin(theta k)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine), dc


def _model(parameters, k):
    amplitude, radius, theta, phase, dc = parameters
    return amplitude * radius**k * np.cos(theta * k + phase) + dc


def _jacobian(parameters, k):
    amplitude, radius, theta, phase, _ = parameters
    envelope = radius**k
    cosine = np.cos(theta * k + phase)
    sine = np.sin(theta * k + phase)
    return np.column_stack([
        envelope * cosine,
        amplitude * k * radius**(k - 1) * cosine,
        -amplitude * envelope * k * sine,
        -amplitude * envelope * sine,
        np.ones(len(k)),
    ])


def fit_ringdown(v, fclk, *, min_samples=16):
    """Fit v[k] = A r^k cos(theta k + phi) + c; f0 and Q of s = ln(z) fclk."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1:
        raise FitError(f"samples must be one-dimensional, got shape {v.shape}")
    if not (math.isfinite(fclk) and fclk > 0):
        raise FitError(f"fclk must be positive and finite, got {fclk!r}")
    n = len(v)
    if n < max(min_samples, 6):
        raise FitError(f"too few samples: {n}, need at least {max(min_samples, 6)}")
    if not np.all(np.isfinite(v)):
        raise FitError(f"samples contain NaN or inf (first at index {np.argmin(np.isfinite(v))})")
    if np.ptp(v) <= 1e-12 * max(1.0, float(np.max(np.abs(v)))):
        raise FitError("samples are constant: no ring-down")

    # start from a matrix pencil, then refine all five parameters
    start = _pencil_pole(v)
    radius, theta = abs(start), abs(np.angle(start))
    amplitude, phase, dc = _amplitude_phase_dc(v, radius, theta)
    k = np.arange(n, dtype=float)
    result = least_squares(lambda p: _model(p, k) - v, [amplitude, radius, theta, phase, dc],
                           jac=lambda p: _jacobian(p, k), method="lm",
                           xtol=1e-14, ftol=1e-14, gtol=1e-14)
    amplitude, radius, theta, phase, dc = (float(x) for x in result.x)

    # one sign convention: A > 0, 0 <= theta <= pi
    if amplitude < 0:
        amplitude, phase = -amplitude, phase + math.pi
    theta = theta % (2 * math.pi)
    if theta > math.pi:
        theta, phase = 2 * math.pi - theta, -phase
    phase = math.remainder(phase, 2 * math.pi)
    if amplitude <= 0:
        raise FitError("fitted amplitude is zero")

    # the residual against the record's own noise floor: white noise leaves an
    # rms near the floor and no sample far beyond it; a clip leaves its misfit
    # at the clipped peak, a second tone all along: neither is explained by the floor
    residual = result.fun
    residual_rel = float(np.sqrt(np.mean(residual**2)) / amplitude)
    worst = int(np.argmax(np.abs(residual)))
    peak_residual_rel = float(abs(residual[worst]) / amplitude)
    noise_rel = noise_floor(residual) / amplitude
    allowed = max(MAX_MISFIT_REL, MAX_NOISE_RATIO * noise_rel)
    if residual_rel > allowed:
        raise FitError(f"not a damped sinusoid: rms residual {residual_rel:.2%} of the "
                       f"amplitude exceeds {allowed:.2%} (the larger of {MAX_MISFIT_REL:.2%} "
                       f"and {MAX_NOISE_RATIO:g} x the noise floor {noise_rel:.3%})")
    allowed = max(MAX_PEAK_MISFIT_REL, MAX_PEAK_SIGMAS * noise_rel)
    if peak_residual_rel > allowed:
        raise FitError(f"not a damped sinusoid: residual {peak_residual_rel:.2%} of the "
                       f"amplitude at sample {worst} exceeds {allowed:.2%} (the larger of "
                       f"{MAX_PEAK_MISFIT_REL:.2%} and {MAX_PEAK_SIGMAS:g} x the noise floor "
                       f"{noise_rel:.3%})")

    # an oscillation needs half a cycle in the record, and must stay below Nyquist
    if theta * n < math.pi or (math.pi - theta) * n < math.pi:
        raise FitError(f"no oscillating pole pair: pole angle {theta:.4g} rad per sample")

    if radius >= 1:
        state = "growing" if radius > 1 else "undamped"
        raise FitError(f"{state} ring-down: pole radius |z| = {radius:.6f} >= 1")
    radius_sigma = _radius_sigma(result, n)
    if radius**(n - 1) > 1 - MIN_RECORD_DECAY or 1 - radius < RADIUS_SIGMAS * radius_sigma:
        raise FitError(f"undamped ring-down: pole radius |z| = {radius:.6f} "
                       f"(+- {radius_sigma:.2g}) is not resolved from 1")

    z = radius * complex(math.cos(theta), math.sin(theta))
    s = complex(math.log(radius), theta) * fclk
    f0_hz = abs(s) / (2 * math.pi)
    q = abs(s) / (2 * -s.real)

    # the noise gate: Q's standard error with the noise floor as the sample noise
    fitted_theta = math.remainder(float(result.x[2]), 2 * math.pi)
    q_sigma_rel = _q_sigma(result.jac, noise_rel * amplitude, radius, fitted_theta) / q
    if q_sigma_rel > MAX_Q_SIGMA_REL:
        raise FitError(f"too noisy: the noise floor {noise_rel:.2%} of the amplitude leaves "
                       f"Q uncertain by {q_sigma_rel:.2%}, over {MAX_Q_SIGMA_REL:.2%}")
    return RingdownFit(f0_hz=f0_hz, q=q, z=z, amplitude=float(amplitude), dc=float(dc),
                       residual_rel=residual_rel, n=n, phase=phase,
                       noise_rel=float(noise_rel), peak_residual_rel=peak_residual_rel,
                       q_sigma_rel=float(q_sigma_rel))


def noise_floor(residual):
    """Sample noise from sample-to-sample differences: sigma = median|d| / (0.6745 sqrt 2).

    White noise of sigma gives differences of sigma sqrt(2); the median ignores
    the few samples a clip spoils, and a smooth misfit near f0 = fclk / 16
    changes by only 2 sin(pi / 16) = 0.39 of itself from one sample to the next.
    """
    steps = np.diff(np.asarray(residual, dtype=float))
    return float(np.median(np.abs(steps)) / (MEDIAN_ABS_SIGMAS * math.sqrt(2)))


def _q_sigma(jacobian, sigma, radius, theta):
    """Standard error of Q = sqrt(a^2 + theta^2) / (2 a), a = -ln r, for sample noise sigma.

    theta is the fitted parameter as the Jacobian has it, in (-pi, pi].
    """
    covariance = np.linalg.pinv(jacobian.T @ jacobian) * sigma**2
    a = -math.log(radius)
    m = math.hypot(a, theta)
    gradient = np.zeros(5)
    gradient[1] = theta**2 / (2 * a * a * m) / radius   # dQ/dr = dQ/da * da/dr, da/dr = -1/r
    gradient[2] = theta / (2 * a * m)                     # dQ/dtheta
    return float(math.sqrt(max(gradient @ covariance @ gradient, 0.0)))


def _radius_sigma(result, n):
    """Standard error of the pole radius from the fit's Jacobian."""
    jacobian = result.jac
    variance = np.sum(result.fun**2) / max(n - 5, 1)
    covariance = np.linalg.pinv(jacobian.T @ jacobian) * variance
    return float(np.sqrt(max(covariance[1, 1], 0.0)))


def fit_file(path, fclk, **options):
    """Read a sample file, check its period against 1/fclk and fit it."""
    t, v = read_samples(path)
    try:
        check_period(t, fclk)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None
    try:
        return fit_ringdown(v, fclk, **options)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m korq.fit",
                                     description="Fit a ring-down; print f0 and Q.")
    parser.add_argument("file", help='text file of "time value" lines, one sample a clock')
    parser.add_argument("--fclk", type=float, required=True, help="clock frequency in Hz")
    arguments = parser.parse_args(argv)
    try:
        fit = fit_file(arguments.file, arguments.fclk)
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f0_hz = {fit.f0_hz:.9g}")
    print(f"q = {fit.q:.9g}")
    print(f"z_re = {fit.z.real:.12g}")
    print(f"z_im = {fit.z.imag:.12g}")
    print(f"residual_rel = {fit.residual_rel:.3g}")
    print(f"noise_rel = {fit.noise_rel:.3g}")
    print(f"q_sigma_rel = {fit.q_sigma_rel:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
