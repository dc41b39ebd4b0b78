"""Tests of the korq_ctrl flow script's report reading, on small reports."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "ctrl_flow.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ctrl_flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_timing_met():
    assert ctrl_flow.parse_timing(case("ctrl_flow_timing_met.txt")) == (pytest.approx(96.9932), pytest.approx(0.3221))


def test_timing_miss_is_read_not_hidden():
    assert ctrl_flow.parse_timing(case("ctrl_flow_timing_hold_miss.txt"))[1] == pytest.approx(-0.0412)


@pytest.mark.parametrize("name", ["ctrl_flow_timing_no_hold.txt", "ctrl_flow_timing_no_paths.txt",
                                  "ctrl_flow_timing_garbled.txt", "ctrl_flow_timing_unconstrained.txt",
                                  "ctrl_flow_timing_unannotated.txt", "ctrl_flow_timing_no_check.txt",
                                  "ctrl_flow_timing_cut.txt"])
def test_timing_unreadable_fails(name):
    with pytest.raises(RuntimeError):
        ctrl_flow.parse_timing(case(name))


def test_drc_markers_counted():
    assert ctrl_flow.parse_drc(case("ctrl_flow_drc_two.rpt"), case("ctrl_flow_route_two.log")) == 2


def test_drc_clean():
    assert ctrl_flow.parse_drc(case("ctrl_flow_drc_clean.rpt"), case("ctrl_flow_route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("ctrl_flow_drc_cut.rpt", "ctrl_flow_route_two.log"),
    ("ctrl_flow_drc_garbled.rpt", "ctrl_flow_route_two.log"),
    ("ctrl_flow_drc_clean.rpt", "ctrl_flow_route_two.log"),
    ("ctrl_flow_drc_clean.rpt", "ctrl_flow_route_no_count.log"),
])
def test_drc_unreadable_or_disagreeing_fails(report, log):
    with pytest.raises(RuntimeError):
        ctrl_flow.parse_drc(case(report), case(log))


def test_layout_clean():
    assert ctrl_flow.parse_layout(case("ctrl_flow_layout_clean.txt")) == (0, 0, 96, pytest.approx(3468.3264))


def test_layout_antenna_violations():
    assert ctrl_flow.parse_layout(case("ctrl_flow_layout_antenna.txt"))[:2] == (3, 4)


@pytest.mark.parametrize("name", ["ctrl_flow_layout_no_antenna.txt", "ctrl_flow_layout_garbled.txt"])
def test_layout_unreadable_fails(name):
    with pytest.raises(RuntimeError):
        ctrl_flow.parse_layout(case(name))


def test_variables_missing_fails():
    with pytest.raises(RuntimeError, match="FAST_LIB_FILES"):
        ctrl_flow.parse_variables("SLOW_LIB_FILES: /a/slow.lib\nFAST_LIB_FILES: \n",
                                  ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def fake_flow(tmp_path, finish, openroad_output):
    """A stand-in for the flow's Makefile and openroad: finish runs the given
    recipe lines; openroad prints a case file chosen by the script it is given."""
    flow = tmp_path / "flow"
    flow.mkdir()
    openroad = tmp_path / "openroad"
    timing, layout = openroad_output
    openroad.write_text("#!/bin/sh\ncase \"$*\" in\n"
                        f"  *timing.tcl) cat {os.path.join(CASES, timing)} ;;\n"
                        f"  *) cat {os.path.join(CASES, layout)} ;;\nesac\n")
    openroad.chmod(0o755)
    recipe = "".join(f"\t{line}\n" for line in finish)
    (flow / "Makefile").write_text(
        "RESULTS_DIR = $(WORK_HOME)/results\nREPORTS_DIR = $(WORK_HOME)/reports\nLOG_DIR = $(WORK_HOME)/logs\n"
        f"OPENROAD_EXE = {openroad}\nSLOW_LIB_FILES = slow.lib\nFAST_LIB_FILES = fast.lib\n"
        "print-%:\n\t@echo '$*: $($*)'\n"
        f"finish:\n{recipe}")
    env = dict(os.environ, FLOW_HOME=str(flow), PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, timeout=60)


FINISHED = ["mkdir -p $(RESULTS_DIR) $(REPORTS_DIR) $(LOG_DIR)",
            "touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef",
            f"cp {os.path.join(CASES, 'ctrl_flow_drc_clean.rpt')} $(REPORTS_DIR)/5_route_drc.rpt",
            f"cp {os.path.join(CASES, 'ctrl_flow_route_clean.log')} $(LOG_DIR)/5_2_route.log"]


def test_script_prints_figures(tmp_path):
    result = fake_flow(tmp_path, FINISHED, ("ctrl_flow_timing_met.txt", "ctrl_flow_layout_clean.txt"))
    assert result.returncode == 0, result.stderr
    for line in ["setup_slack_slow_ns = 96.9932", "hold_slack_fast_ns = 0.3221", "drc_violations = 0",
                 "antenna_violations = 0", "cells = 96", "area_um2 = 3468.33"]:
        assert line in result.stdout.splitlines()


def test_script_fails_with_the_flow(tmp_path):
    result = fake_flow(tmp_path, ["exit 2"], ("ctrl_flow_timing_met.txt", "ctrl_flow_layout_clean.txt"))
    assert result.returncode != 0
    assert "make exited" in result.stderr
    assert "slack" not in result.stdout


def test_script_fails_on_a_missing_report(tmp_path):
    result = fake_flow(tmp_path, FINISHED[:3], ("ctrl_flow_timing_met.txt", "ctrl_flow_layout_clean.txt"))
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert result.stdout == ""


def test_script_fails_on_garbled_timing(tmp_path):
    result = fake_flow(tmp_path, FINISHED, ("ctrl_flow_timing_cut.txt", "ctrl_flow_layout_clean.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
