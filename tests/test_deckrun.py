"""Tests of the command benches' deck runner on a garbled or failing deck."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import deckrun  # noqa: E402


def env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def run_text(tmp_path, monkeypatch, text):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "case.cir").write_text(text)
    monkeypatch.setattr(deckrun, "ROOT", str(tmp_path))
    return deckrun.run("case.cir", "case", str(tmp_path), env(tmp_path))


def test_figures_of_a_plain_deck(tmp_path, monkeypatch):
    figures = run_text(tmp_path, monkeypatch, "divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k\n"
                       ".control\nop\nlet vb = v(b)\necho \"vb_v = $&vb\"\n.endc\n.end\n")
    assert figures["vb_v"] == [pytest.approx(1.35)]


def test_ngspice_error_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_text(tmp_path, monkeypatch, "broken\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n")


def test_non_numeric_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_text(tmp_path, monkeypatch, "text\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"vb_v = nothing\"\n.endc\n.end\n")


def test_failed_measure_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_text(tmp_path, monkeypatch, "meas\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                 "meas op nothing when v(a)=5\n.endc\n.end\n")


def test_report_checks_the_count(tmp_path, monkeypatch, capsys):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "two.cir").write_text("two\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"x_v = 1\"\n.endc\n.end\n")
    monkeypatch.setattr(deckrun, "ROOT", str(tmp_path))
    deckrun.report("two.cir", {"x_v": 1}, str(tmp_path), env(tmp_path))
    assert "x_v = 1" in capsys.readouterr().out
    with pytest.raises(RuntimeError):
        deckrun.report("two.cir", {"x_v": 2}, str(tmp_path), env(tmp_path))


def test_block_in_the_netlist_is_not_included_twice(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "case.cir").write_text("case\n.include $ROOT/spice/korq_tg.spice\n"
                                      ".include $ROOT/spice/korq_bias.spice\n.end\n")
    monkeypatch.setattr(deckrun, "ROOT", str(tmp_path))
    values = env(tmp_path)
    with open(values["SIGNOFF_NETLIST"], "w") as handle:
        handle.write(".SUBCKT korq_tg a b en enb vdd vss\n.ends\n")
    text = open(deckrun.write_deck("case.cir", "case", str(tmp_path), values)).read()
    assert f".include {tmp_path}/spice/korq_tg.spice" not in text
    assert "* korq_tg comes from signoff's netlist" in text
    assert f".include {tmp_path}/spice/korq_bias.spice" in text


def test_changes_replace_a_line(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "param.cir").write_text("param\n.param k = 1\nv1 a 0 {k}\nr1 a 0 1k\n"
                                       ".control\nop\nlet va = v(a)\necho \"va_v = $&va\"\n.endc\n.end\n")
    monkeypatch.setattr(deckrun, "ROOT", str(tmp_path))
    figures = deckrun.run("param.cir", "param", str(tmp_path), env(tmp_path), {".param k = 1": ".param k = 0.25"})
    assert figures["va_v"] == [pytest.approx(0.25)]


def test_change_of_a_missing_line_fails(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "param.cir").write_text("param\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(deckrun, "ROOT", str(tmp_path))
    with pytest.raises(RuntimeError):
        deckrun.run("param.cir", "param", str(tmp_path), env(tmp_path), {".param k = 1": ".param k = 0"})
