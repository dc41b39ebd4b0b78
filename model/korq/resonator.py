"""Korq LDI resonator in the z domain."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# trim arrays: bits of the Q code (Cq) and of the f code (CI1 and CI2)
Q_BITS = 4
F_BITS = 3


@dataclass(frozen=True)
class Capacitors:
    """One side of the differential circuit at one trim code, in farads.

    cn1 and cn2 stay on the summing nodes (OTA input, switch junctions); cp1 and
    cp2 sit on the branch top plates and are reset to vcmi every clock.
    """

    cin: float
    ca: float
    cq: float
    ci1: float
    cb: float
    ci2: float
    cn1: float = 0.0
    cn2: float = 0.0
    cp1: float = 0.0
    cp2: float = 0.0

    def __post_init__(self):
        for name in ("cin", "ca", "cq", "ci1", "cb", "ci2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"capacitor {name} = {value!r} must be positive")
        for name in ("cn1", "cn2", "cp1", "cp2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"parasitic {name} = {value!r} must be zero or positive")


@dataclass(frozen=True)
class Arrays:
    """The capacitors as units, so that any trim code can be formed.

    cq_bits[k] is the capacitance that Q-code bit k adds (bit 0 first), and so
    for ci1_bits and ci2_bits with the f code.
    """

    cin: float
    ca: float
    cb: float
    cq_fixed: float
    cq_bits: tuple
    ci1_fixed: float
    ci1_bits: tuple
    ci2_fixed: float
    ci2_bits: tuple
    cn1: float = 0.0
    cn2: float = 0.0
    cp1: float = 0.0
    cp2: float = 0.0

    def __post_init__(self):
        if len(self.cq_bits) != Q_BITS or len(self.ci1_bits) != F_BITS or len(self.ci2_bits) != F_BITS:
            raise ValueError(f"arrays need {Q_BITS} Q bits and {F_BITS} f bits")

    def at(self, codes):
        """Capacitors at trim codes (q code, f code)."""
        k, j = codes
        if not (0 <= k < 2**Q_BITS and 0 <= j < 2**F_BITS) or int(k) != k or int(j) != j:
            raise ValueError(f"codes ({k}, {j}) outside 0..{2**Q_BITS - 1} and 0..{2**F_BITS - 1}")

        def switched(fixed, bits, code):
            return fixed + sum(unit for bit, unit in enumerate(bits) if (int(code) >> bit) & 1)

        return Capacitors(
            cin=self.cin, ca=self.ca, cb=self.cb,
            cq=switched(self.cq_fixed, self.cq_bits, k),
            ci1=switched(self.ci1_fixed, self.ci1_bits, j),
            ci2=switched(self.ci2_fixed, self.ci2_bits, j),
            cn1=self.cn1, cn2=self.cn2, cp1=self.cp1, cp2=self.cp2,
        )


@dataclass(frozen=True)
class Amplifier:
    """An OTA in its integrator: DC gain a0 and the settling residues.

    settle is exp(-alpha2), the fraction of a phase's step still unsettled at the
    sampling instant; settle_hold is exp(-alpha1), the factor by which the hold
    phase reduces what is left (Kaneshiro, eq. 2.26).
    """

    gain: float = math.inf
    settle: float = 0.0
    settle_hold: float = 0.0

    def __post_init__(self):
        if not (self.gain > 1):
            raise ValueError(f"OTA gain {self.gain!r} must exceed 1")
        for name in ("settle", "settle_hold"):
            value = getattr(self, name)
            if not (math.isfinite(value) and abs(value) < 1):
                raise ValueError(f"{name} = {value!r} must lie within -1..1")


IDEAL = Amplifier()


def integrate(v_out, charge, feedback, total, amplifier, noise=0.0):
    """One phase of an integrator whose summing node holds a fixed charge.

    charge is the summing node's charge, sum of C (v_node - v_far) over every
    capacitor on it: total is their sum and feedback the part whose far plate is
    the output. Finite gain puts the node at noise - v_out/a0 at the end of the
    phase (Kaneshiro, eq. 2.13, which gives eq. 2.18); the OTA output starts
    from where it stood and leaves the fraction settle of its step unsettled
    (eq. 2.26, which gives eq. 2.28). Returns (v_out, v_node) at the phase end.
    """
    final = (total * noise - charge) / (feedback + total / amplifier.gain)
    v_end = final + (v_out - final) * amplifier.settle
    return v_end, (charge + feedback * v_end) / total


def hold(v_out, charge, feedback, total, amplifier):
    """The hold phase: the node keeps its charge, the output settles further."""
    final = -charge / (feedback + total / amplifier.gain)
    return final + (v_out - final) * amplifier.settle_hold


def clock(state, caps, amp1, amp2, vin=0.0, noise=None):
    """One clock, from the end of phi2 to the end of the next phi2.

    state is (v1, q1, v2, q2): each OTA's output and the charge kept on its
    summing node. noise, optional, holds per clock the charge errors of the
    sampled branches (q_in, q_a, q_q, q_b, in coulombs) and the OTAs' input
    noise at their sampling instants (v_n1, v_n2).
    """
    c = caps
    v1, q1, v2, q2 = state
    n = noise or {}

    # phi1: INT2 integrates the charge Cb took from V1 at the end of phi2
    charge2 = q2 - c.cb * v1 + n.get("q_b", 0.0)
    total2 = c.ci2 + c.cn2 + c.cb + c.cp2
    v2, node2 = integrate(v2, charge2, c.ci2, total2, amp2, n.get("v_n2", 0.0))
    q2 = (c.ci2 + c.cn2) * node2 - c.ci2 * v2

    # phi1: INT1 holds
    v1 = hold(v1, q1, c.ci1, c.ci1 + c.cn1, amp1)

    # phi2: INT1 integrates Cin (vin), Ca (-V2, cross-wired) and the
    # delay-free Cq, whose bottom plate moves from vcm to V1
    charge1 = (q1 - c.cin * vin + c.ca * v2
               + n.get("q_in", 0.0) + n.get("q_a", 0.0) + n.get("q_q", 0.0))
    total1 = c.ci1 + c.cq + c.cn1 + c.cin + c.ca + c.cp1
    v1, node1 = integrate(v1, charge1, c.ci1 + c.cq, total1, amp1, n.get("v_n1", 0.0))
    q1 = (c.ci1 + c.cn1) * node1 - c.ci1 * v1

    # phi2: INT2 holds
    v2 = hold(v2, q2, c.ci2, c.ci2 + c.cn2, amp2)
    return np.array([v1, q1, v2, q2])


NOISE_INPUTS = ("q_in", "q_a", "q_q", "q_b", "v_n1", "v_n2")


def state_space(caps, amp1=IDEAL, amp2=IDEAL):
    """(A, B, N): state matrix, input column (vin) and noise columns.

    clock() is linear, so its columns are its response to unit vectors.
    """
    zero = np.zeros(4)
    a = np.column_stack([clock(unit, caps, amp1, amp2) for unit in np.eye(4)])
    b = clock(zero, caps, amp1, amp2, vin=1.0)
    n = np.column_stack([clock(zero, caps, amp1, amp2, noise={name: 1.0}) for name in NOISE_INPUTS])
    return a, b, n


def pole(caps, amp1=IDEAL, amp2=IDEAL):
    """The resonant pole z (upper half plane); ValueError if there is none."""
    a, _, _ = state_space(caps, amp1, amp2)
    eigenvalues = np.linalg.eigvals(a)
    complex_ones = [z for z in eigenvalues if z.imag > 1e-12]
    if not complex_ones:
        raise ValueError("no complex pole pair: the loop does not resonate")
    z = complex(max(complex_ones, key=abs))
    if abs(z) >= 1:
        raise ValueError(f"pole |z| = {abs(z):.6f} >= 1: the resonator grows")
    return z


def f0_and_q(z, fclk):
    """f0 and Q of the s-plane pole s = ln(z) fclk."""
    s = cmath.log(z) * fclk
    return abs(s) / (2 * math.pi), abs(s) / (2 * -s.real)


def predict(caps, fclk, amp1=IDEAL, amp2=IDEAL):
    """(f0 in Hz, Q) of the resonator."""
    return f0_and_q(pole(caps, amp1, amp2), fclk)


def response(caps, frequencies, fclk, amp1=IDEAL, amp2=IDEAL, input_name=None):
    """Complex gain from vin (or a noise input) to V1 at the end of phi2."""
    a, b, n = state_space(caps, amp1, amp2)
    column = b if input_name is None else n[:, NOISE_INPUTS.index(input_name)]
    gains = []
    for frequency in np.atleast_1d(frequencies):
        z = cmath.exp(2j * math.pi * frequency / fclk)
        gains.append(np.linalg.solve(z * np.eye(4) - a, column)[0])
    return np.array(gains)


def sampled_noise_variances(caps, temperature_c, ota_noise_v2=(0.0, 0.0)):
    """Variance per clock of each noise input, differential.

    Every switched branch leaves kT/C on its capacitor twice a clock (once when
    it samples, once when it transfers), on each side; the OTA terms are the
    input-referred noise variances at the sampling instants of OTA1 and OTA2,
    differential, from .noise.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    per_side = {"q_in": caps.cin, "q_a": caps.ca, "q_q": caps.cq, "q_b": caps.cb}
    variances = {name: 2 * 2 * kt * value for name, value in per_side.items()}
    variances["v_n1"], variances["v_n2"] = ota_noise_v2
    return variances


def output_noise(caps, fclk, temperature_c, band, amp1=IDEAL, amp2=IDEAL,
                 ota_noise_v2=(0.0, 0.0), points=401):
    """RMS differential output noise of V1 (volts) over band = (f_low, f_high).

    Each input is white from clock to clock; its one-sided density at V1 is
    variance * |H|^2 * 2 / fclk.
    """
    low, high = band
    if not (0 < low < high < fclk / 2):
        raise ValueError(f"band {band} must lie within 0..fclk/2")
    frequencies = np.linspace(low, high, points)
    variances = sampled_noise_variances(caps, temperature_c, ota_noise_v2)
    density = np.zeros(points)
    for name, variance in variances.items():
        gain = response(caps, frequencies, fclk, amp1, amp2, input_name=name)
        density += variance * np.abs(gain)**2 * 2 / fclk
    return math.sqrt(np.trapezoid(density, frequencies))


def design_pole(f0, q, fclk):
    """z = exp(s T) of the s-plane pair with this f0 and Q."""
    w = 2 * math.pi * f0
    s = complex(-w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q)))
    return cmath.exp(s / fclk)
