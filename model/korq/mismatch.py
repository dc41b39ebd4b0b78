"""Korq capacitor mismatch, one draw a unit."""

import functools
import math
from dataclasses import dataclass

import numpy as np

from korq import trim
from korq.resonator import Arrays, pole as side_pole

# MIM matching as the kit draws it. The sky130A kit's ngspice models (SkyWater
# sky130 model library, combined models) give sky130_fd_pr__cap_mim_m3_1
# ("MIM Capacitor Model") each instance's capacitance as
#   C = sw_cap_mim_ca wc lc (1 + sw_mm_cmim g / sqrt(wc lc)),  g ~ N(0, 1)
#   wc = w + sw_cap_mim_dw,  lc = l + sw_cap_mim_dw  (um)
# with sw_mm_cmim = 4.7e-3 um from the global parameters' "Matching constants"
# ("MIM capacitor Ca CBCM data"), and sw_cap_mim_ca = 2 fF/um^2 and
# sw_cap_mim_dw = 0.15 um at the nominal capacitor corner
MATCHING_UM = 4.7e-3
CAPACITANCE_PER_UM2 = 2e-15
EDGE_UM = 0.15


@dataclass(frozen=True)
class Branch:
    """A branch of one side: the side of its square unit in um, and the
    units of each group (the fixed part, then one group a trim bit)."""

    side_um: float
    groups: tuple


# units a side, as scripts/gen_caps.py types them out and korq_top sizes them
# (CI1 with 4.85 um units, CI2 with 3.72 um units)
BRANCHES = {
    "cin": Branch(4.85, (16,)),
    "ca": Branch(4.85, (45,)),
    "cb": Branch(4.85, (13,)),
    "cq": Branch(2.03, (25, 1, 2, 4, 8)),
    "ci1": Branch(4.85, (75, 1, 2, 4)),
    "ci2": Branch(3.72, (75, 1, 2, 4)),
}


def unit_capacitance(side_um):
    """C0 = Ca (w + dw)^2 of a square unit, in farads."""
    return CAPACITANCE_PER_UM2 * (side_um + EDGE_UM)**2


def unit_sigma(side_um):
    """sigma(C) / C0 = sw_mm_cmim / (w + dw) of a square unit."""
    return MATCHING_UM / (side_um + EDGE_UM)


def _arrays(sums):
    """Arrays of one side from each branch's group sums."""
    fields = {}
    for name, groups in sums.items():
        if len(groups) == 1:
            fields[name] = groups[0]
        else:
            fields[f"{name}_fixed"] = groups[0]
            fields[f"{name}_bits"] = tuple(groups[1:])
    return Arrays(**fields)


def nominal_side():
    """One side with every unit at C0."""
    return _arrays({name: [count * unit_capacitance(branch.side_um) for count in branch.groups]
                    for name, branch in BRANCHES.items()})


def draw_side(rng):
    """One side, every unit its own draw: C = C0 (1 + sigma g)."""
    sums = {}
    for name, branch in BRANCHES.items():
        c0 = unit_capacitance(branch.side_um)
        sigma = unit_sigma(branch.side_um)
        units = c0 * (1 + sigma * rng.standard_normal(sum(branch.groups)))

        # sum each group's units, in the order of the groups
        starts = np.cumsum((0,) + branch.groups[:-1])
        sums[name] = np.add.reduceat(units, starts).tolist()
    return _arrays(sums)


def draw_part(rng):
    """(p side, n side) of one part, each side with draws of its own."""
    return draw_side(rng), draw_side(rng)


def parts(count, seed):
    """count parts from numpy's default generator with this seed."""
    rng = np.random.default_rng(seed)
    return [draw_part(rng) for _ in range(count)]


def coefficients(sides, codes, amplifiers=()):
    """(q, ab) of the differential circuit at codes: the mean of its sides'.

    Swapping the p and n sides maps the circuit onto itself and only flips
    the sign of the differential mode, so its pole is a symmetric function of
    the two sides, and is one side's pole when both sides are alike. Its
    first-order shift is then the mean of the shifts that each side alone
    would give; what the sides' difference adds is second order.
    """
    pairs = [trim.coefficients(side_pole(side.at(codes), *amplifiers)) for side in sides]
    return tuple(sum(values) / len(pairs) for values in zip(*pairs))


def pole(sides, codes, amplifiers=()):
    """The differential circuit's resonant pole at codes."""
    return trim.pole_of(*coefficients(sides, codes, amplifiers))


def typical_steps(amplifiers=()):
    """Steps of the model with nominal units, the same for every part; each
    code is computed once."""
    return functools.lru_cache(maxsize=None)(trim.model_steps(nominal_side(), amplifiers))


@dataclass(frozen=True)
class Trimmed:
    """One part through the trim: f0 and Q at the mid codes, the codes picked
    (None when out of range, with the reason) and f0 and Q at them."""

    f0_untrimmed: float
    q_untrimmed: float
    codes: tuple
    f0: float
    q: float
    reason: str = ""


def trim_part(sides, fclk, steps=trim.nominal_steps, amplifiers=(), f0_target=None, q_target=5.0):
    """Measure a part at the mid codes, pick its codes with steps that do not
    know its draw, and return it at those codes with its own draw."""
    measured = pole(sides, trim.MID_CODES, amplifiers)
    f0_mid, q_mid = trim.f0_and_q(measured, fclk)
    try:
        codes = trim.pick_codes(measured, trim.MID_CODES, fclk, f0_target, q_target, steps)
    except trim.TrimRangeError as error:
        return Trimmed(f0_mid, q_mid, None, math.nan, math.nan, str(error))
    f0, q = trim.f0_and_q(pole(sides, codes, amplifiers), fclk)
    return Trimmed(f0_mid, q_mid, codes, f0, q)
