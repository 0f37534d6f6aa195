# ----------------------------------------------------------------------
# decks.py   Writes every generated bench deck
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import cascmirror_deck, neutcap_deck, rppdarray_deck

DECKS = {
    "neutcap.sp": neutcap_deck.deck,
    "neutcap_screen.sp": neutcap_deck.screen_deck,
    "cascmirror.sp": cascmirror_deck.deck,
    "rppdarray.sp": rppdarray_deck.deck,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farpaircells.benches.decks")
    parser.add_argument("folder", nargs="?", default="benches")
    options = parser.parse_args(argv)
    for name, deck in DECKS.items():
        (Path(options.folder) / name).write_text(deck())
        print(f"decks: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
