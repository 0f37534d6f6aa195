# ----------------------------------------------------------------------
# ratings.py   DC current ratings of the SG13G2 metals and cuts
# ----------------------------------------------------------------------

import math
from collections import namedtuple

from ..kit import GRID, RULES, RuleError


class RatingError(RuleError):
    pass


# ----------------------------------------------------------------------
# Ratings
# ----------------------------------------------------------------------
# SG13G2 Process Specification, section 2.15 Maximum Current Densities,
# for a lifetime of 11 years at 105 C. Currents in mA, widths in um.

# A track up to the top of its narrow band is rated at a fixed current,
# and above it by its width. The top metals have no narrow band and are
# rated at any positive width.
Track = namedtuple("Track", "least narrow narrow_current density")

TRACKS = {
    #                  least  narrow  mA    mA/um
    "Metal1":    Track(0.16,  0.36,   0.36,  1.0),
    "Metal2":    Track(0.20,  0.30,   0.60,  2.0),
    "Metal3":    Track(0.20,  0.30,   0.60,  2.0),
    "Metal4":    Track(0.20,  0.30,   0.60,  2.0),
    "Metal5":    Track(0.20,  0.30,   0.60,  2.0),
    "TopMetal1": Track(0.0,   0.0,    0.0,  15.0),
    "TopMetal2": Track(0.0,   0.0,    0.0,  16.0),
}

CUTS = {
    # mA a cut
    "Cont":    0.3,
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}

# SG13G2 Process Specification, section 2.8 Rppd
RPPD_DENSITY = 1.2          # mA/um of width, one string

# Ratings are rounded to 1e-9 mA, so that a product such as 2 * 0.305
# equals the current 0.61 that it was sized for.
DIGITS = 9


# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

def checked_current(current):
    if isinstance(current, bool) or not isinstance(current, (int, float)):
        raise RatingError(f"current {current!r} is not a number")
    if not math.isfinite(current) or current < 0:
        raise RatingError(f"current {current!r} mA is not a finite non-negative number")
    return float(current)


def track(metal):
    if metal not in TRACKS:
        raise RatingError(f"no current rating for metal '{metal}'; "
                          f"rated are {', '.join(TRACKS)}")
    return TRACKS[metal]


def cut_rating(cut):
    if cut not in CUTS:
        raise RatingError(f"no current rating for cut '{cut}'; rated are {', '.join(CUTS)}")
    return CUTS[cut]


# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

def track_rating(metal, width):
    """DC rating in mA of a track of width um."""
    rated = track(metal)
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
        raise RatingError(f"{metal} width {width!r} is not a number")
    if width <= 0:
        raise RatingError(f"{metal} width {width:g} um is not positive")
    if width < rated.least:
        raise RatingError(f"{metal} width {width:g} um is under its least rated width "
                          f"of {rated.least:g} um")
    if width <= rated.narrow:
        return rated.narrow_current
    return round(rated.density * width, DIGITS)


def least_width(metal, current):
    """Least width on the grid whose rating holds current, never under the metal's least."""
    rated = track(metal)
    current = checked_current(current)
    least = max(rated.least, GRID)
    if current <= rated.narrow_current:
        return least
    # Rounded first, so that float noise in the quotient does not add a grid step
    steps = math.ceil(round(current / rated.density / GRID, 6))
    return max(least, round(steps * GRID, 6))


def check_track(name, metal, width, current):
    """The rating of track name; RatingError when it is under current."""
    try:
        current = checked_current(current)
        rating = track_rating(metal, width)
    except RatingError as error:
        raise RatingError(f"track {name}: {error}") from None
    if rating < current:
        raise RatingError(f"track {name}: {current:g} mA on {width:g} um of {metal} is over "
                          f"its rating of {rating:g} mA, and needs at least "
                          f"{least_width(metal, current):g} um")
    return rating


# ----------------------------------------------------------------------
# Cuts
# ----------------------------------------------------------------------

def least_cuts(cut, current):
    """Least number of cuts whose rating holds current, at least one."""
    rating = cut_rating(cut)
    current = checked_current(current)
    return max(1, math.ceil(round(current / rating, 6)))


def check_cuts(name, cut, count, current):
    """The rating of count cuts; RatingError when it is under current."""
    try:
        rating = cut_rating(cut)
        current = checked_current(current)
    except RatingError as error:
        raise RatingError(f"cuts {name}: {error}") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RatingError(f"cuts {name}: {count!r} is not a positive number of {cut} cuts")
    total = round(count * rating, DIGITS)
    if total < current:
        raise RatingError(f"cuts {name}: {current:g} mA through {count} {cut} is over their "
                          f"rating of {total:g} mA, and needs at least "
                          f"{least_cuts(cut, current)} cuts")
    return total


# ----------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------

def check_rppd(name, width, current):
    """The rating of one rppd string of width um; RatingError when it is under current."""
    try:
        current = checked_current(current)
    except RatingError as error:
        raise RatingError(f"rppd {name}: {error}") from None
    least = RULES["Rppd.a"]
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
        raise RatingError(f"rppd {name}: width {width!r} is not a number")
    if width < least:
        raise RatingError(f"rppd {name}: width {width:g} um is under Rppd.a ({least:g} um)")
    rating = round(RPPD_DENSITY * width, DIGITS)
    if rating < current:
        needed = max(least, math.ceil(round(current / RPPD_DENSITY / GRID, 6)) * GRID)
        raise RatingError(f"rppd {name}: {current:g} mA in one string of {width:g} um width is "
                          f"over its rating of {rating:g} mA, and needs at least {needed:g} um")
    return rating
