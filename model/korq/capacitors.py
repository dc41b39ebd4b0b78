"""Korq capacitors as a simulation draws them."""

import dataclasses
import math
import re

from korq.resonator import F_BITS, Q_BITS, Arrays

# branch instances of korq_top, a pair each (p side, n side)
BRANCHES = {
    "cin": ("xcinp", "xcinn"),
    "ca": ("xcap", "xcan"),
    "cb": ("xcbp", "xcbn"),
    "cq": ("xcqp", "xcqn"),
    "ci1": ("xci1p", "xci1n"),
    "ci2": ("xci2p", "xci2n"),
}
ARRAY_BITS = {"cq": Q_BITS, "ci1": F_BITS, "ci2": F_BITS}
UNIT = re.compile(r"^xc(\d+)(?:_(\d+))?$")


class CapacitorError(ValueError):
    """A capacitor listing that is missing, garbled or incomplete."""


def parse_show(text):
    """Capacitances by device name from ngspice's `show c : c` listing."""
    values = {}
    names = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            if names is not None:
                raise CapacitorError(f"line {number}: device line without its values")
            names = fields[1:]
        elif fields[0] == "c" and names is not None:
            if len(fields) - 1 != len(names):
                raise CapacitorError(f"line {number}: {len(fields) - 1} values for {len(names)} devices")
            for name, field in zip(names, fields[1:]):
                try:
                    value = float(field)
                except ValueError:
                    raise CapacitorError(f"line {number}: {name} is not a number: {field}") from None
                if not (math.isfinite(value) and value > 0):
                    raise CapacitorError(f"line {number}: {name} = {field} is not a capacitance")
                values[name] = value
            names = None
    if names is not None:
        raise CapacitorError("listing ends after a device line")
    if not values:
        raise CapacitorError("no capacitor listing found")
    return values


def _groups(values, prefix, instance):
    """Units of one branch instance, summed by group (0 fixed, b + 1 bit b)."""
    groups = {}
    head = f"{prefix}.{instance}."
    for name, value in values.items():
        if not name.startswith(head):
            continue
        unit = name[len(head):].split(".")[0]
        match = UNIT.match(unit)
        if not match:
            raise CapacitorError(f"{name}: unit {unit!r} is not of the form xcN or xcG_N")
        group = int(match.group(1)) if match.group(2) else 0
        groups[group] = groups.get(group, 0.0) + value
    return groups


def sides(values, prefix="c.xtop", parasitics=None):
    """Arrays of each side of the differential circuit, (p side, n side).

    parasitics may give cn1, cn2, cp1 and cp2 (farads), measured elsewhere;
    both sides get them.
    """
    result = []
    for side in (0, 1):
        fields = {}
        for branch, instances in BRANCHES.items():
            groups = _groups(values, prefix, instances[side])
            if not groups:
                raise CapacitorError(f"no units of {prefix}.{instances[side]} in the listing")
            bits = ARRAY_BITS.get(branch)
            if bits is None:
                fields[branch] = sum(groups.values())
                continue
            missing = [group for group in range(bits + 1) if group not in groups]
            extra = [group for group in groups if group > bits]
            if missing or extra:
                raise CapacitorError(f"{prefix}.{instances[side]}: groups {sorted(groups)}, "
                                     f"expected 0..{bits}")
            fields[f"{branch}_fixed"] = groups[0]
            fields[f"{branch}_bits"] = tuple(groups[bit + 1] for bit in range(bits))
        result.append(Arrays(**fields, **(parasitics or {})))
    return tuple(result)


def mean_of_sides(p, n):
    """Arrays whose every capacitor is the mean of the two sides'."""
    def mean(a, b):
        if isinstance(a, tuple):
            return tuple((x + y) / 2 for x, y in zip(a, b))
        return (a + b) / 2

    names = [field.name for field in dataclasses.fields(Arrays)]
    return Arrays(**{name: mean(getattr(p, name), getattr(n, name)) for name in names})


def arrays(values, prefix="c.xtop", parasitics=None):
    """Arrays of the differential circuit, each the mean of its p and n sides.

    To first order in the mismatch this is the differential circuit (see
    korq.mismatch, coefficients); parasitics are as for sides.
    """
    return mean_of_sides(*sides(values, prefix, parasitics))
