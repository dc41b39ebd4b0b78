"""Tests of the capacitor mismatch draw."""

import math
import os
import re

import numpy as np
import pytest

from korq import capacitors, mismatch, resonator, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the kit's figures, typed in: sw_mm_cmim (um) and sw_cap_mim_dw (um)
KIT_MATCHING_UM = 4.7e-3
KIT_EDGE_UM = 0.15

# enough draws that a variance off by a factor of 2 lies many standard errors
# outside the tolerance: the relative standard error of a variance from M
# draws is sqrt(2 / (M - 1)), 2.2% at 4000 and 3.2% at 2000
SIDE_DRAWS = 4000
PART_DRAWS = 2000
VARIANCE_TOLERANCE = 0.15


def kit_sigma(side_um):
    return KIT_MATCHING_UM / (side_um + KIT_EDGE_UM)


def test_unit_figures_from_the_kit():
    print("unit capacitance and sigma of the 4.85 um and 2.03 um units")
    assert mismatch.unit_capacitance(4.85) == pytest.approx(50e-15)
    assert mismatch.unit_sigma(4.85) == pytest.approx(9.4e-4)
    assert mismatch.unit_sigma(2.03) == pytest.approx(4.7e-3 / 2.18)


def test_ratio_of_units_has_the_closed_form_variance():
    # Cq's 25 units of 2.03 um against CI1's 75 units of 4.85 um on one side:
    # var(r) / r^2 = sigma_q^2 / 25 + sigma_i^2 / 75
    rng = np.random.default_rng(20240611)
    ratios = np.array([side.cq_fixed / side.ci1_fixed
                       for side in (mismatch.draw_side(rng) for _ in range(SIDE_DRAWS))])
    nominal = 25 * (2.18 / 5.0)**2 / 75
    expected = kit_sigma(2.03)**2 / 25 + kit_sigma(4.85)**2 / 75
    measured = np.var(ratios, ddof=1) / nominal**2
    print(f"ratio variance {measured:.4g}, closed form {expected:.4g}, {SIDE_DRAWS} draws")
    assert np.mean(ratios) == pytest.approx(nominal, rel=1e-4)
    assert measured / expected == pytest.approx(1, abs=VARIANCE_TOLERANCE)


def test_part_averages_its_two_sides():
    # the part's q = Cq / CI1 at the mid codes (ideal OTAs) is the mean of
    # two independent sides: var(q) / q^2 = (sigma_q^2 / 33 + sigma_i^2 / 79) / 2
    rng = np.random.default_rng(7)
    values = np.array([mismatch.coefficients(mismatch.draw_part(rng), trim.MID_CODES)[0]
                       for _ in range(PART_DRAWS)])
    nominal = 33 * (2.18 / 5.0)**2 / 79
    expected = (kit_sigma(2.03)**2 / 33 + kit_sigma(4.85)**2 / 79) / 2
    measured = np.var(values, ddof=1) / nominal**2
    print(f"part q variance {measured:.4g}, closed form {expected:.4g}, {PART_DRAWS} parts")
    assert measured / expected == pytest.approx(1, abs=VARIANCE_TOLERANCE)


def test_sides_are_drawn_apart():
    rng = np.random.default_rng(3)
    pairs = [mismatch.draw_part(rng) for _ in range(PART_DRAWS)]
    p = np.array([side.ci1_fixed for side, _ in pairs])
    n = np.array([side.ci1_fixed for _, side in pairs])
    correlation = np.corrcoef(p, n)[0, 1]
    print(f"p and n side correlation {correlation:.3f} over {PART_DRAWS} parts")
    assert all(side_p != side_n for side_p, side_n in pairs)
    assert abs(correlation) < 0.1


def test_seeds_reproduce():
    first, again, other = mismatch.parts(5, seed=11), mismatch.parts(5, seed=11), mismatch.parts(5, seed=12)
    assert first == again
    assert first != other


def test_alike_sides_give_the_side_pole():
    side = mismatch.draw_side(np.random.default_rng(5))
    assert mismatch.pole((side, side), (3, 2)) == pytest.approx(resonator.pole(side.at((3, 2))), abs=1e-12)


def test_differential_pole_to_first_order():
    # opposite errors on the two sides leave the pole within second order
    nominal = mismatch.nominal_side()
    scale = 1e-3

    def scaled(sign):
        return resonator.Arrays(**{**nominal.__dict__, "cq_fixed": nominal.cq_fixed * (1 + sign * scale)})

    z0 = resonator.pole(nominal.at(trim.MID_CODES))
    z = mismatch.pole((scaled(1), scaled(-1)), trim.MID_CODES)
    z_side = resonator.pole(scaled(1).at(trim.MID_CODES))
    assert abs(z - z0) < 1e-2 * abs(z_side - z0)


def test_nominal_part_trims_inside():
    nominal = mismatch.nominal_side()
    result = mismatch.trim_part((nominal, nominal), 8e6)
    print(f"nominal part: codes {result.codes}, f0 {result.f0:.1f} Hz, Q {result.q:.4f}")
    assert result.codes == (9, 4)
    assert abs(result.f0 / 500e3 - 1) < 0.01 and abs(result.q / 5 - 1) < 0.03


def test_part_out_of_range_is_reported():
    nominal = mismatch.nominal_side()
    low_q = resonator.Arrays(**{**nominal.__dict__, "cq_fixed": 2 * nominal.cq_fixed})
    result = mismatch.trim_part((low_q, low_q), 8e6)
    assert result.codes is None and math.isnan(result.q) and "q code" in result.reason


def units_in_netlists():
    """(side in um, units by group) of each branch's p instance in korq_top."""
    texts = {name: open(os.path.join(ROOT, "spice", name + ".spice")).read()
             for name in ("korq_top", "korq_units", "korq_capi", "korq_capq")}
    subcircuits = {}
    for text in texts.values():
        for name, body in re.findall(r"^\.subckt (\w+)(.*?)^\.ends", text, re.M | re.S):
            subcircuits[name] = body
    found = {}
    for branch, (instance, _) in capacitors.BRANCHES.items():
        line = re.search(rf"^{instance} .*$", texts["korq_top"], re.M | re.I).group(0)
        cell = re.search(r"(korq_\w+)", line).group(1)
        parameter = re.search(r"wu=([\d.]+)", line)
        groups, sides = {}, set()
        units = re.findall(r"^X(C\S*) .*sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=", subcircuits[cell], re.M)
        for name, w in units:
            group = int(name[1:].split("_")[0]) if "_" in name else 0
            groups[group] = groups.get(group, 0) + 1
            sides.add(float(parameter.group(1)) if w == "{wu}" else float(w))
        assert len(sides) == 1
        found[branch] = (sides.pop(), tuple(groups[group] for group in sorted(groups)))
    return found


def test_units_as_the_netlists_draw_them():
    for branch, (side_um, groups) in units_in_netlists().items():
        print(f"{branch}: {groups} units of {side_um} um")
        assert mismatch.BRANCHES[branch].side_um == side_um
        assert mismatch.BRANCHES[branch].groups == groups
