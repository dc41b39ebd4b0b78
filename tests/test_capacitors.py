"""Tests of the capacitor listing reader."""

import pytest

from korq import capacitors
from korq.capacitors import CapacitorError

# unit counts of korq_top: Cin 16, Ca 45, Cb 13; Cq 25 + 1, 2, 4, 8; CI 75 + 1, 2, 4
UNITS = {"cin": 16, "ca": 45, "cb": 13}
ARRAYS = {"cq": (25, (1, 2, 4, 8)), "ci1": (75, (1, 2, 4)), "ci2": (75, (1, 2, 4))}
UNIT_F = {"cin": 50e-15, "ca": 50e-15, "cb": 50e-15, "cq": 9.5e-15, "ci1": 50e-15, "ci2": 29e-15}


def names_and_values(scale_n=1.0):
    """Every unit of both sides, the n side scaled by scale_n."""
    entries = []
    for branch, (p, n) in capacitors.BRANCHES.items():
        for instance, scale in ((p, 1.0), (n, scale_n)):
            value = UNIT_F[branch] * scale
            if branch in UNITS:
                entries += [(f"c.xtop.{instance}.xc{k}.c1", value) for k in range(1, UNITS[branch] + 1)]
            else:
                fixed, bits = ARRAYS[branch]
                entries += [(f"c.xtop.{instance}.xc0_{k}.c1", value) for k in range(1, fixed + 1)]
                for bit, count in enumerate(bits):
                    entries += [(f"c.xtop.{instance}.xc{bit + 1}_{k}.c1", value) for k in range(1, count + 1)]
    return entries


def listing(entries):
    """The layout of ngspice's `show c : c`: three devices a block."""
    lines = ["Circuit: test"]
    for start in range(0, len(entries), 3):
        block = entries[start:start + 3]
        lines.append(" Capacitor: Fixed capacitor")
        lines.append("     device " + " ".join(f"{name:>21}" for name, _ in block))
        lines.append("      model " + " ".join(f"{'C':>21}" for _ in block))
        lines.append("          c " + " ".join(f"{value:21.6g}" for _, value in block))
    return "\n".join(lines) + "\n"


def test_parse_reads_every_device():
    entries = names_and_values()
    values = capacitors.parse_show(listing(entries))
    assert len(values) == len(entries)
    assert values["c.xtop.xcinp.xc3.c1"] == pytest.approx(50e-15)


def test_arrays_known_answer():
    # the n side 10% larger: each array is the mean of its sides
    arrays = capacitors.arrays(capacitors.parse_show(listing(names_and_values(scale_n=1.1))))
    assert arrays.cin == pytest.approx(16 * 50e-15 * 1.05)
    assert arrays.ca == pytest.approx(45 * 50e-15 * 1.05)
    assert arrays.cq_fixed == pytest.approx(25 * 9.5e-15 * 1.05)
    assert arrays.cq_bits == pytest.approx(tuple(k * 9.5e-15 * 1.05 for k in (1, 2, 4, 8)))
    caps = arrays.at((8, 4))
    assert caps.cq == pytest.approx(33 * 9.5e-15 * 1.05)
    assert caps.ci1 == pytest.approx(79 * 50e-15 * 1.05)
    assert caps.ci2 == pytest.approx(79 * 29e-15 * 1.05)


def test_sides_keep_p_and_n_apart():
    # the n side 10% larger: each side keeps its own units
    p, n = capacitors.sides(capacitors.parse_show(listing(names_and_values(scale_n=1.1))))
    assert p.ca == pytest.approx(45 * 50e-15)
    assert n.ca == pytest.approx(45 * 50e-15 * 1.1)
    assert n.ci2_bits == pytest.approx(tuple(k * 29e-15 * 1.1 for k in (1, 2, 4)))
    assert p.at((8, 4)).cq == pytest.approx(33 * 9.5e-15)


def test_parasitics_pass_through():
    arrays = capacitors.arrays(capacitors.parse_show(listing(names_and_values())),
                               parasitics={"cn1": 50e-15, "cn2": 40e-15})
    assert arrays.at((0, 0)).cn1 == 50e-15 and arrays.at((0, 0)).cn2 == 40e-15


def test_missing_branch_fails():
    entries = [entry for entry in names_and_values() if ".xcbn." not in entry[0]]
    with pytest.raises(CapacitorError, match="xcbn"):
        capacitors.arrays(capacitors.parse_show(listing(entries)))


def test_missing_trim_bit_fails():
    entries = [entry for entry in names_and_values() if ".xcqp.xc4_" not in entry[0]]
    with pytest.raises(CapacitorError, match="xcqp"):
        capacitors.arrays(capacitors.parse_show(listing(entries)))


@pytest.mark.parametrize("text", [
    "",
    "Circuit: nothing here\n",
    "     device c.a.c1 c.b.c1\n          c 1e-15\n",
    "     device c.a.c1\n          c one\n",
    "     device c.a.c1\n          c -1e-15\n",
    "     device c.a.c1\n",
])
def test_garbled_listing_fails(text):
    with pytest.raises(CapacitorError):
        capacitors.parse_show(text)
