"""Tests of model_q's bias current: every deck's bias line is found and changed."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402
import model_q  # noqa: E402
import ringdown  # noqa: E402


def deck_text(deck):
    if deck == "ringdown":
        return ringdown.DECK
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        return handle.read()


@pytest.mark.parametrize("deck", sorted(model_q.BIAS_LINES))
def test_each_bias_line_is_in_its_deck_once(deck):
    lines = deck_text(deck).split("\n")
    for line in model_q.BIAS_LINES[deck]:
        assert lines.count(line) == 1


@pytest.mark.parametrize("deck", sorted(model_q.BIAS_LINES))
def test_another_bias_changes_every_bias_line(deck):
    changed = deckrun.change_lines(deck_text(deck), model_q.bias_changes(deck, 3e-6), deck).split("\n")
    sources = [line for line in changed if line.lower().startswith(("ib", "iib"))]
    assert sources and all(line.endswith(" 3e-06") for line in sources)


def test_the_datasheet_bias_changes_nothing():
    assert all(model_q.bias_changes(deck, 10e-6) == {} for deck in model_q.BIAS_LINES)


def test_change_lines_needs_the_line_once():
    assert deckrun.change_lines("a\nb\nc", {"b": "x"}, "text") == "a\nx\nc"
    with pytest.raises(RuntimeError):
        deckrun.change_lines("a\nb\nb", {"b": "x"}, "text")
    with pytest.raises(RuntimeError):
        deckrun.change_lines("a\nc", {"b": "x"}, "text")
