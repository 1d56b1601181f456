import math
from pathlib import Path

import pytest

from muxlet.kitrules import DeckError, compare, deck_key, load_deck
from rules.sg13g2 import CEILINGS, RULES

CASES = Path(__file__).parent / "cases" / "deck"


def test_tables_agree_with_deck(deck):
    assert compare(RULES, CEILINGS, deck) == []


def test_every_citation_is_a_deck_key(deck):
    for name, (value, citation) in {**RULES, **CEILINGS}.items():
        assert deck_key(citation) in deck, name


# floors and ceilings at and just past the kit's value
@pytest.mark.parametrize("value, problems", [(0.125, 1), (0.13, 0), (0.135, 0)])
def test_floor(value, problems):
    assert len(compare({"poly_width": (value, "Gat.a")}, {}, {"Gat_a": 0.13})) == problems


@pytest.mark.parametrize("value, problems", [(20.005, 1), (20.0, 0), (19.995, 0)])
def test_ceiling(value, problems):
    assert len(compare({}, {"latchup_distance": (value, "LU.a")}, {"LU_a": 20.0})) == problems


def test_citation_missing_from_deck():
    problems = compare({"poly_width": (0.13, "Gat.z")}, {}, {"Gat_a": 0.13})
    assert len(problems) == 1 and "Gat.z" in problems[0]


@pytest.mark.parametrize("entry", ["0.13", None, True, math.nan, [0.13]])
def test_deck_value_not_a_number(entry):
    assert len(compare({"poly_width": (0.13, "Gat.a")}, {}, {"Gat_a": entry})) == 1
    assert len(compare({}, {"latchup_distance": (20.0, "LU.a")}, {"LU_a": entry})) == 1


# unreadable decks
@pytest.mark.parametrize("name", ["missing.json", "truncated.json", "no_rules.json"])
def test_load_deck_fails(name):
    with pytest.raises(DeckError):
        load_deck(CASES / name)


def test_deck_that_is_a_folder(tmp_path):
    with pytest.raises(DeckError):
        load_deck(tmp_path)
