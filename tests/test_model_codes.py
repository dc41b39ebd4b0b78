"""Tests of the f0 and Q table against trim code."""

import dataclasses
import json
import os
import sys

import pytest

from korq import resonator

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import model_codes  # noqa: E402

UNIT = 50e-15
ARRAYS = resonator.Arrays(cin=16 * UNIT, ca=45 * UNIT, cb=13 * UNIT,
                          cq_fixed=25 * 9.5e-15, cq_bits=tuple(k * 9.5e-15 for k in (1, 2, 4, 8)),
                          ci1_fixed=75 * UNIT, ci1_bits=tuple(k * UNIT for k in (1, 2, 4)),
                          ci2_fixed=75 * 0.6 * UNIT, ci2_bits=tuple(k * 0.6 * UNIT for k in (1, 2, 4)))


def write_model(path, arrays=ARRAYS):
    amplifiers = [resonator.Amplifier(gain=2000.0), resonator.Amplifier(gain=2000.0)]
    path.write_text(json.dumps({"fclk": 8e6, "temperature_c": 27.0, "codes": [8, 4],
                                "arrays": dataclasses.asdict(arrays),
                                "amplifiers": [dataclasses.asdict(a) for a in amplifiers]}))


def test_table_known_answer_and_directions(tmp_path):
    model = tmp_path / "model.json"
    write_model(model)
    output = tmp_path / "codes.md"
    assert model_codes.main(["model_codes.py", str(model), str(output), "a test"]) == 0
    arrays, amplifiers, fclk = model_codes.load(str(model))
    rows = {(k, j): (f0, q) for k, j, f0, q in model_codes.table(arrays, amplifiers, fclk)}
    assert rows[(8, 4)] == pytest.approx(resonator.predict(ARRAYS.at((8, 4)), 8e6, *amplifiers))
    # more CI lowers f0; more Cq lowers Q
    assert rows[(8, 0)][0] > rows[(8, 4)][0] > rows[(8, 7)][0]
    assert rows[(0, 4)][1] > rows[(8, 4)][1] > rows[(15, 4)][1]
    assert "| 7 |" in output.read_text()


def test_garbled_model_fails(tmp_path):
    model = tmp_path / "model.json"
    model.write_text('{"fclk": 8e6, "arrays": {"cin": 1}}')
    assert model_codes.main(["model_codes.py", str(model), str(tmp_path / "out.md"), "x"]) == 1
    assert model_codes.main(["model_codes.py", str(tmp_path / "none.json"), str(tmp_path / "out.md"), "x"]) == 1
