# ----------------------------------------------------------------------
# values.py   Errors and numbers of the bench post scripts
# ----------------------------------------------------------------------

import math
import os
import sys


class BenchError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{what} is not a number: '{word}'") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {word}")
    return value


def report(tag, figures, argv=None):
    """Print figures(folder) as name = value lines, for the run folder
    given as the one argument or in SIGNOFF_DIR; 1 on broken input."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except (BenchError, OSError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
