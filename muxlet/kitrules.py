import json
import math
import os
from pathlib import Path

DECK_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class DeckError(Exception):
    pass


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root) / DECK_JSON


def load_deck(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DeckError(f"{path}: no such file")
    except OSError as error:
        raise DeckError(f"{path}: cannot be read ({error})")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: not JSON ({error})")
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise DeckError(f"{path}: no drc_rules table")
    return rules


def deck_key(citation):
    return citation.replace(".", "_")


def deck_value(deck, citation):
    key = deck_key(citation)
    if key not in deck:
        raise DeckError(f"rule {citation} is not in the deck")
    value = deck[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeckError(f"rule {citation} has no number in the deck ({value!r})")
    return float(value)


def compare(floors, ceilings, deck):
    """Problems with a rule table against the deck; an empty list means it agrees."""
    problems = []
    tolerance = 1e-9
    for name, (value, citation) in floors.items():
        try:
            kit = deck_value(deck, citation)
        except DeckError as error:
            problems.append(f"{name}: {error}")
            continue
        if value < kit - tolerance:
            problems.append(f"{name}: {value} is below {citation} = {kit}")
    for name, (value, citation) in ceilings.items():
        try:
            kit = deck_value(deck, citation)
        except DeckError as error:
            problems.append(f"{name}: {error}")
            continue
        if value > kit + tolerance:
            problems.append(f"{name}: {value} is above {citation} = {kit}")
    return problems
