"""Tests of the record writer for a bench's runs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import record_runs  # noqa: E402


def write_run(root, name, text):
    folder = root / "spec" / "ota_cm" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_worst_of_each_figure_in_both_orders(tmp_path):
    write_run(tmp_path, "ss_hot", "running\ncm_settle_ns = 20\ncm_settle_ns = 31\ncm_peak_mv = 115\n")
    write_run(tmp_path, "ss_hot_sample_2", "cm_settle_ns = 33\ncm_settle_ns = 25\ncm_peak_mv = 108\n")
    write_run(tmp_path, "ss_hot_sample_10", "cm_peak_mv = 120\n")
    lines, _ = record_runs.record(str(tmp_path), "ota_cm", [("cm_settle_ns", "max"), ("cm_peak_mv", "min")])
    assert lines[2] == "| ss_hot | 31 | 115 |"
    assert lines[3] == "| ss_hot_sample_2 | 33 | 108 |"
    assert lines[4] == "| ss_hot_sample_10 | not printed | 120 |"


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt", "cm_settle_ns = nan-ish\n")
    with pytest.raises(SystemExit):
        record_runs.record(str(tmp_path), "ota_cm", [("cm_settle_ns", "max")])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SystemExit):
        record_runs.record(str(tmp_path), "ota_cm", [("cm_settle_ns", "max")])


def test_run_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "ota_cm" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        record_runs.record(str(tmp_path), "ota_cm", [("cm_settle_ns", "max")])
