import pytest

from muxlet.kitrules import deck_path, load_deck


@pytest.fixture(scope="session")
def deck():
    return load_deck(deck_path())
