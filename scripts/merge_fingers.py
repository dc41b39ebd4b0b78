#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a transistor as its own instance; korq_ota's 42
devices come out as about 200, and ngspice spends its time in them. Fingers
with the same model, gate, bulk, length and width between the same two nets
(in either orientation) become one instance with nf fingers, their total
width and summed junction areas and perimeters. Capacitors and all wiring
capacitance pass through unchanged. Usage:
    python3 scripts/merge_fingers.py build/extracted/korq_ota.spice OUT
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")


def parameters(text):
    values = {}
    for field in text.split():
        if "=" not in field:
            raise ValueError(f"unexpected field {field!r}")
        key, value = field.split("=", 1)
        values[key] = float(value)
    return values


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if values.get("nf", 1) != 1 or "m" in values:
            raise ValueError(f"already merged or multiplied: {line.strip()}")
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "place": len(out)}
            out.append(None)
        group = groups[key]
        # fingers drawn the other way round swap their drain and source areas
        same = drain == group["drain"]
        group["count"] += 1
        group["ad"] += values["ad"] if same else values["as"]
        group["as"] += values["as"] if same else values["ad"]
        group["pd"] += values["pd"] if same else values["ps"]
        group["ps"] += values["ps"] if same else values["pd"]
    for number, (key, group) in enumerate(groups.items()):
        model, gate, bulk, _, length, width = key
        count = group["count"]
        out[group["place"]] = (
            f"XM{number} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={width * count:.6g} l={length:.6g} nf={count} ad={group['ad']:.6g} as={group['as']:.6g} "
            f"pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
    return out, sum(group["count"] for group in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: {source} holds no subcircuit")
    out, fingers, devices = merge(lines)
    out.insert(1, "* fingers merged by scripts/merge_fingers.py\n")
    with open(target, "w") as handle:
        handle.writelines(out)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")


if __name__ == "__main__":
    main()
