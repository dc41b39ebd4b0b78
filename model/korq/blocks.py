"""Korq block results that the model takes: OTA gain, loading, noise and settling."""

import math
from dataclasses import dataclass

import numpy as np

from korq import waves

# the OTA bench loads (ota_loads.inc): feedback and sampling capacitors by
# instance, for OTA1 (load_int1 in xl1p, xl1n) and OTA2 (load_int2 in xl2p, xl2n)
LOADS = (
    {"sides": ("xl1p", "xl1n"), "feedback": ("xci", "xcq"), "sampled": ("xcin", "xca")},
    {"sides": ("xl2p", "xl2n"), "feedback": ("xci",), "sampled": ("xcb",)},
)

# the rising step of ota_settle.cir: OTA1 steps 4 ns into phi2 at clock 6,
# OTA2 half a clock later into phi1 (the falling steps 4 clocks later leave
# too short a record after them for a final value)
STEP_CLOCKS = (6.0, 6.5)
STEP_DELAY = 4e-9
# the filter samples 1 ns before a phase ends, when the top-plate switch opens
SAMPLE_LEAD = 1e-9


class BlockError(ValueError):
    """A block result that is missing, garbled or out of its range."""


@dataclass(frozen=True)
class OtaFigures:
    gain: float
    beta: float
    crossover_hz: float
    parasitic: float
    sampled_noise_v2: float


@dataclass(frozen=True)
class Residue:
    settle: float
    settle_hold: float


def _one(figures, name, index, count=2):
    values = figures.get(name)
    if values is None or len(values) != count:
        raise BlockError(f"{name}: {0 if values is None else len(values)} values, {count} expected")
    value = values[index]
    if not (math.isfinite(value) and value > 0):
        raise BlockError(f"{name} = {value!r} is not a positive number")
    return value


def _load(caps, load, group):
    """Mean over both sides of the named capacitors of one load."""
    totals = []
    for side in load["sides"]:
        names = [f"c.{side}.{instance}.c1" for instance in load[group]]
        missing = [name for name in names if name not in caps]
        if missing:
            raise BlockError(f"capacitor {missing[0]} missing from the load listing")
        totals.append(sum(caps[name] for name in names))
    return sum(totals) / len(totals)


def read_noise(path):
    """(frequency, input-referred density in V/sqrt(Hz)) from a wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    if len(lines) < 3 or lines[0] != ["frequency", "inoise_spectrum"]:
        raise BlockError(f"{path}: not a frequency, inoise_spectrum listing")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path}: a line is not numeric") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data <= 0) \
            or np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: frequencies must rise and densities be positive")
    return data[:, 0], data[:, 1]


def sampled_noise(frequency, density, crossover_hz):
    """Input-referred noise variance at a sampling instant of the integrator.

    The closed loop passes the input noise up to about its crossover: a single
    pole there, integrated over the .noise grid (from its lowest frequency).
    """
    weight = 1 / (1 + (frequency / crossover_hz)**2)
    return float(np.trapezoid(density**2 * weight, frequency))


def ota_figures(figures, load_caps, noise_paths):
    """OTA1 and OTA2 figures from model_q_ota.cir's printout, its capacitor
    listing and its two noise files."""
    results = []
    for index, load in enumerate(LOADS):
        gain = _one(figures, "gain", index)
        beta = _one(figures, "beta", index)
        crossover = _one(figures, "crossover_hz", index)
        if not beta < 1:
            raise BlockError(f"feedback factor {beta:.4g} must be below 1")
        feedback = _load(load_caps, load, "feedback")
        sampled = _load(load_caps, load, "sampled")
        # all that the summing node carries beyond the bench's capacitors
        parasitic = feedback / beta - feedback - sampled
        if parasitic < 0:
            raise BlockError(f"OTA{index + 1}: feedback factor {beta:.4g} leaves a negative "
                             f"parasitic ({parasitic * 1e15:.3g} fF)")
        frequency, density = read_noise(noise_paths[index])
        results.append(OtaFigures(gain, beta, crossover, parasitic,
                                  sampled_noise(frequency, density, crossover)))
    return results


def settling_residues(data, vdd, fclk):
    """Settling residue of OTA1 and OTA2 from ota_settle.cir's waveforms.

    The residue is the fraction of the step still unsettled where the filter
    samples: (v_sample - v_final) / (v_start - v_final), v_final taken one clock
    later, from the rising step. The hold phase is taken to settle at the same
    rate for half a clock.
    """
    period = 1 / fclk
    time = data["time"]
    residues = []
    for index, (phase, clocks) in enumerate(zip(("v(phi2)", "v(phi1)"), STEP_CLOCKS), start=1):
        outputs = data[f"v(op{index})"] - data[f"v(on{index})"]
        start = clocks * period + STEP_DELAY
        sample = waves.phase_ends(time, data[phase], vdd, start, 1)[0] - SAMPLE_LEAD
        final = sample + period
        v_start, v_sample, v_final = waves.sample(time, outputs, [start, sample, final])
        if abs(v_final - v_start) < 0.1:
            raise BlockError(f"OTA{index}: step of {v_final - v_start:.3g} V, about 0.5 V expected")
        settle = float((v_sample - v_final) / (v_start - v_final))
        hold_factor = float(abs(settle) ** (0.5 * period / (sample - start)))
        residues.append(Residue(settle, hold_factor))
    return residues
