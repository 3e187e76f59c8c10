import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402


@pytest.fixture(autouse=True)
def own_deck_runs(tmp_path, monkeypatch):
    """Runs that a test keeps go to its own folder, never to the tree's."""
    monkeypatch.setattr(decks, "RUNS", str(tmp_path / "deck_runs"))
    monkeypatch.setattr(decks, "HELD", set())
