"""Tests of the cut that ota_cm makes in korq_ota's common-mode loop."""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ota_cm  # noqa: E402


def as_signoff_writes_it(tmp_path):
    """spice/korq_ota.spice with its M lines as X instances, as signoff's
    netlist has them."""
    with open(os.path.join(ROOT, "spice", "korq_ota.spice")) as handle:
        text = re.sub(r"^M", "XM", handle.read(), flags=re.MULTILINE)
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + text)
    return path


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[words[0]] = words[1:5]
    return found


def test_the_cut_moves_the_sink_gates_and_one_comparison_gate(tmp_path):
    out = tmp_path / "loop.spice"
    ota_cm.broken_loop(str(as_signoff_writes_it(tmp_path)), str(out))
    text = out.read_text()
    assert re.search(r"^\.subckt korq_ota_loop .* vdd vss g gb x xb$", text, re.MULTILINE)
    found = devices(out)
    assert found["XMGP"][1] == found["XMGN"][1] == "gb"
    assert found["XMD"][:2] == ["g", "g"]
    assert found["XMC1"][1] == "xb"
    assert found["XMC2"][1] == "xr"
    assert found["XMF"][2] == "x"
    # every other device is as it was
    before = devices(as_signoff_writes_it(tmp_path))
    changed = {name for name in before if before[name] != found[name]}
    assert changed == {"XMGP", "XMGN", "XMC1"}


def test_a_netlist_without_the_sinks_fails(tmp_path):
    path = as_signoff_writes_it(tmp_path)
    path.write_text(re.sub(r"^XMGN .*$", "", path.read_text(), flags=re.MULTILINE))
    with pytest.raises(RuntimeError, match="1 devices with gate g"):
        ota_cm.broken_loop(str(path), str(tmp_path / "loop.spice"))


def test_a_netlist_without_korq_ota_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt korq_bias a b\n.ends korq_bias\n")
    with pytest.raises(RuntimeError, match="no korq_ota"):
        ota_cm.broken_loop(str(path), str(tmp_path / "loop.spice"))
