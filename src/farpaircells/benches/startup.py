# ----------------------------------------------------------------------
# startup.py   Post script of the cgm_bias start-up bench
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

from farpaircells.benches.values import BenchError, number, report

BAND = 0.01                 # settled: within 1 % of the operating point
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(?:\w+\.)?(\w+)\s*=\s*({NUMBER})\s*$")


def waveform(text):
    """Time and feed pairs from wrdata, in order of time."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"unparsed waveform line: '{line.strip()}'")
        time = number(words[0], "time")
        if points and time < points[-1][0]:
            raise BenchError(f"time runs back at {time:g} s")
        points.append((time, number(words[1], f"feed at {time:g} s")))
    if len(points) < 2:
        raise BenchError("the waveform holds fewer than two points")
    return points


def values(text):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise BenchError(f"unparsed line: '{line.strip()}'")
        found[match.group(1)] = number(match.group(2), match.group(1))
    for name in ("op_ua", "ramp"):
        if name not in found:
            raise BenchError(f"{name} is missing")
    return found


def settling(points, settled, ramp, band=BAND):
    """Time after the ramp until the feed stays within band of settled.

    A feed that is still outside the band at the last point gives the
    whole window after the ramp, so that the figure fails a bound
    instead of voiding the run.
    """
    if settled <= 0:
        return points[-1][0] - ramp
    last_out = None
    for time, feed in points:
        if abs(feed - settled) > band * settled:
            last_out = time
    if last_out is None:
        return 0.0
    if last_out >= points[-1][0]:
        return points[-1][0] - ramp
    following = next(time for time, _ in points if time > last_out)
    return max(0.0, following - ramp)


def figures(folder):
    folder = Path(folder)
    for name in ("startup.txt", "startup_op.txt"):
        if not (folder / name).is_file():
            raise BenchError(f"{name} is missing in {folder}")
    points = waveform((folder / "startup.txt").read_text())
    found = values((folder / "startup_op.txt").read_text())
    settled, ramp = found["op_ua"], found["ramp"]
    if ramp >= points[-1][0]:
        raise BenchError("the waveform ends before the ramp")
    ratio = points[-1][1] / settled if settled > 0 else 0.0
    return {
        "feed_ua": settled,
        "start_ratio": ratio,
        "settle_us": settling(points, settled, ramp) * 1e6,
    }


def main(argv=None):
    return report("startup", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
