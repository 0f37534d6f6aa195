# ----------------------------------------------------------------------
# test_decks.py   The deck writer against the committed decks
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from farpaircells.benches import decks

ROOT = Path(__file__).resolve().parents[1]


def test_every_written_deck_is_the_committed_one(tmp_path):
    assert decks.main([str(tmp_path)]) == 0
    for name in decks.DECKS:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decks.main([str(tmp_path / "absent")])
