"""Tests of the finger merge applied to the extracted korq_ota netlist."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X3 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw0 a b 1e-15
.ends cell
"""


def test_fingers_in_both_orientations_merge():
    out, fingers, devices = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert (fingers, devices) == (3, 2)
    merged = [line for line in out if line.startswith("XM")]
    # the second finger runs b to a, so its source area is the group's drain area
    assert merged[0].split()[6:] == ["w=10", "l=0.5", "nf=2", "ad=2", "as=5", "pd=8", "ps=14"]
    assert "w=2 " in merged[1] and "nf=1" in merged[1]


def test_other_lines_pass_through():
    out, _, _ = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert any(line.startswith("X3 a b sky130_fd_pr__cap_mim_m3_1") for line in out)
    assert any(line.startswith("Cw0") for line in out)


def test_merged_input_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1 as=1 pd=1 ps=1\n"])


def test_garbled_parameter_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 junk\n"])
