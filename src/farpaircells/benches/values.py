# ----------------------------------------------------------------------
# values.py   Errors and numbers of the bench post scripts
# ----------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path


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


VALUE_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")


def printed(path, names=None):
    """name = value lines of `print`, every name once; with names given,
    exactly those."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE_LINE.match(line.strip())
        if not match or (names is not None and match.group(1) not in names):
            raise BenchError(f"{path.name}: unparsed line '{line.strip()}'")
        if match.group(1) in found:
            raise BenchError(f"{path.name}: {match.group(1)} is printed twice")
        found[match.group(1)] = number(match.group(2), path.name)
    if names is not None and set(found) != set(names):
        raise BenchError(f"{path.name}: no {', '.join(sorted(set(names) - set(found)))}")
    return found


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
