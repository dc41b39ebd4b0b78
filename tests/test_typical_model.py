"""Tests of the typical model file's generator (scripts/typical_model.py)."""

import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import typical_model  # noqa: E402
from korq import capacitors, mismatch, trim  # noqa: E402


def listing(scale=1.0):
    """A `show c : c` listing of korq_top with every unit at C0 times scale."""
    entries = []
    for branch, instances in capacitors.BRANCHES.items():
        unit = mismatch.BRANCHES[branch]
        c0 = scale * mismatch.unit_capacitance(unit.side_um)
        for instance in instances:
            for group, count in enumerate(unit.groups):
                for k in range(1, count + 1):
                    name = f"xc{group}_{k}" if len(unit.groups) > 1 else f"xc{k}"
                    entries.append((f"c.xtop.{instance}.{name}.c1", c0))
    lines = ["Circuit: test"]
    for start in range(0, len(entries), 3):
        block = entries[start:start + 3]
        lines.append("     device " + " ".join(f"{name:>24}" for name, _ in block))
        lines.append("          c " + " ".join(f"{value:24.9g}" for _, value in block))
    return "\n".join(lines) + "\n"


def write_run(root, bench, text):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    name = "cap_samples_caps.txt" if bench == "cap_samples" else "ringdown_q8_f4_caps.txt"
    (folder / name).write_text(text)


def test_generated_file_loads_as_the_listing(tmp_path):
    write_run(tmp_path / "run", "cap_samples", listing())
    out = tmp_path / "typical.json"
    assert typical_model.main([str(tmp_path / "run"), str(out), "--command", "signoff sim X"]) == 0
    data = json.loads(out.read_text())
    assert data["generated"].startswith("by scripts/typical_model.py")
    assert "`signoff sim X`" in data["generated"]
    arrays, amplifiers = trim.load_model(str(out))
    assert amplifiers == ()
    nominal = mismatch.nominal_side()
    for name in trim.ARRAY_FIELDS:
        assert np.allclose(getattr(arrays, name), getattr(nominal, name), rtol=1e-8, atol=0), name


def test_listings_of_two_benches_must_agree(tmp_path, capsys):
    write_run(tmp_path / "run", "cap_samples", listing())
    write_run(tmp_path / "run", "filter_trim", listing())
    out = tmp_path / "typical.json"
    assert typical_model.main([str(tmp_path / "run"), str(out), "--command", "x"]) == 0
    assert "filter_trim" in json.loads(out.read_text())["generated"]

    write_run(tmp_path / "other", "cap_samples", listing())
    write_run(tmp_path / "other", "model_q", listing(scale=1.01))
    assert typical_model.main([str(tmp_path / "other"), str(tmp_path / "other.json"), "--command", "x"]) == 1
    assert "different arrays" in capsys.readouterr().err
    assert not (tmp_path / "other.json").exists()


@pytest.mark.parametrize("text", [None, "", "garbled\n"])
def test_run_without_a_listing_fails(tmp_path, capsys, text):
    run = tmp_path / "run"
    run.mkdir()
    if text is not None:
        write_run(run, "cap_samples", text)
    assert typical_model.main([str(run), str(tmp_path / "typical.json"), "--command", "x"]) == 1
    assert "typical_model:" in capsys.readouterr().err
    assert not (tmp_path / "typical.json").exists()
