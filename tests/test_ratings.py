# ----------------------------------------------------------------------
# test_ratings.py   Current ratings of tracks and cuts, the current table
# ----------------------------------------------------------------------

import math
import shutil

import pytest

from farpaircells.blocks import currents, ratings
from farpaircells.blocks.ratings import RatingError
from farpaircells.kit import GRID
from farpaircells.study import cgd

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("metal, current, least", [
    ("Metal1", 0.5, 0.5),
    ("Metal3", 1.0, 0.5),
])
def test_a_track_just_under_and_just_over_its_least_width(metal, current, least):
    assert ratings.least_width(metal, current) == least
    with pytest.raises(RatingError):
        ratings.check_track("feed", metal, least - GRID, current)
    assert ratings.check_track("feed", metal, least, current) == pytest.approx(current)
    assert ratings.check_track("feed", metal, least + GRID, current) > current


@pytest.mark.parametrize("current, passes", [(0.6, True), (0.61, False)])
def test_the_narrow_band_of_metal3(current, passes):
    if passes:
        assert ratings.check_track("feed", "Metal3", 0.3, current) == 0.6
    else:
        with pytest.raises(RatingError):
            ratings.check_track("feed", "Metal3", 0.3, current)


def test_a_failed_track_names_itself_and_its_least_width():
    with pytest.raises(RatingError) as caught:
        ratings.check_track("vdd strap", "Metal2", 0.4, 1.0)
    message = str(caught.value)
    for word in ("vdd strap", "Metal2", "0.4 um", "1 mA", "0.8 mA", "0.5 um"):
        assert word in message


@pytest.mark.parametrize("metal, width", [
    ("Metal1", 0.155),
    ("Metal4", 0.195),
    ("TopMetal1", 0),
    ("Metal9", 1.0),
    ("nokit", 1.0),
])
def test_a_track_off_the_table_fails(metal, width):
    with pytest.raises(RatingError):
        ratings.track_rating(metal, width)


@pytest.mark.parametrize("current", [-0.1, math.nan, math.inf, "1"])
def test_a_current_that_is_no_current_fails(current):
    with pytest.raises(RatingError):
        ratings.check_track("feed", "Metal1", 1.0, current)
    with pytest.raises(RatingError):
        ratings.check_cuts("feed", "Via1", 4, current)


@pytest.mark.parametrize("metal", list(ratings.TRACKS))
@pytest.mark.parametrize("current", [0, 0.2, 0.36, 0.6, 0.61, 1.0, 7.3, 25.0])
def test_least_width_round_trip(metal, current):
    width = ratings.least_width(metal, current)
    assert width == pytest.approx(round(width / GRID) * GRID, abs=1e-9)
    assert ratings.track_rating(metal, width) >= current
    narrower = round(width - GRID, 6)
    if narrower >= max(ratings.TRACKS[metal].least, GRID):
        assert ratings.track_rating(metal, narrower) < current


def test_the_top_metals_by_width_alone():
    assert ratings.track_rating("TopMetal1", 2.0) == 30.0
    assert ratings.track_rating("TopMetal2", 2.0) == 32.0
    assert ratings.least_width("TopMetal2", 32.0) == 2.0


# ----------------------------------------------------------------------
# Cuts and rppd
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cut, current, least", [
    ("Cont", 0.3, 1),
    ("Cont", 0.31, 2),
    ("Via1", 1.0, 3),
    ("TopVia1", 2.8, 2),
    ("TopVia2", 10.5, 2),
])
def test_cuts_just_under_and_just_over(cut, current, least):
    assert ratings.least_cuts(cut, current) == least
    assert ratings.check_cuts("feed", cut, least, current) >= current
    if least > 1:
        with pytest.raises(RatingError) as caught:
            ratings.check_cuts("feed", cut, least - 1, current)
        assert f"{least} cuts" in str(caught.value)


def test_no_current_takes_one_cut():
    assert ratings.least_cuts("Via3", 0) == 1


@pytest.mark.parametrize("cut, count", [("Via9", 1), ("Via1", 0), ("Via1", 1.5)])
def test_cuts_off_the_table_fail(cut, count):
    with pytest.raises(RatingError):
        ratings.check_cuts("feed", cut, count, 0.1)


def test_an_rppd_string():
    assert ratings.check_rppd("XR2.XA1", 2.0, 2.4) == pytest.approx(2.4)
    with pytest.raises(RatingError):
        ratings.check_rppd("XR2.XA1", 2.0, 2.41)
    with pytest.raises(RatingError):
        ratings.check_rppd("XR2.XA1", 0.4, 0.1)


# ----------------------------------------------------------------------
# Current table
# ----------------------------------------------------------------------

def row(scale=1.0):
    return {name: round(scale * (index + 1) * 0.5, 4)
            for index, name in enumerate(currents.BRANCHES)}


def text(data):
    lines = []
    for corner, values in data.items():
        lines.append(f"[{corner}]")
        lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write(tmp_path, data):
    path = tmp_path / "currents.toml"
    if isinstance(data, bytes):
        path.write_bytes(data)
    else:
        path.write_text(text(data) if isinstance(data, dict) else data)
    return path


def full():
    return {corner: row(1 + index / 10) for index, corner in enumerate(cgd.CORNERS)}


def test_a_full_table_loads(tmp_path):
    table = currents.load(write(tmp_path, full()))
    assert list(table) == list(cgd.CORNERS)
    assert table["tt"] == row()


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_highest_picks_the_largest_and_its_corner(order):
    rows = {"tt": {"stage1": 1.9}, "sf": {"stage1": 2.1}}
    table = {corner: rows[corner] for corner in order}
    assert currents.highest(table, "stage1") == (2.1, "sf")


def test_highest_over_a_loaded_table(tmp_path):
    data = full()
    data["fs"]["block"] = 99.0
    table = currents.load(write(tmp_path, data))
    assert currents.highest(table, "block") == (99.0, "fs")
    with pytest.raises(RatingError):
        currents.highest(table, "nokit")


def garbled(edit):
    data = full()
    edit(data)
    return data


@pytest.mark.parametrize("content", [
    "[tt\nstage1 = 1\n",
    b"\xff\xfe",
    garbled(lambda data: data.pop("ss_cold")),
    garbled(lambda data: data.update(nokit=row())),
    garbled(lambda data: data["tt"].pop("replica")),
    garbled(lambda data: data["sf"].update(stage3=1.0)),
    garbled(lambda data: data["tt"].update(block='"7 mA"')),
    garbled(lambda data: data["tt"].update(block=-1.0)),
    garbled(lambda data: data["tt"].update(block="nan")),
    garbled(lambda data: data["tt"].update(block="true")),
], ids=["unreadable", "not utf-8", "missing corner", "unknown corner", "missing branch",
        "unknown branch", "text value", "negative value", "nan value", "boolean value"])
def test_a_garbled_table_fails(tmp_path, content):
    with pytest.raises(RatingError):
        currents.load(write(tmp_path, content))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(RatingError, match="is missing"):
        currents.load(tmp_path / "currents.toml")


# ----------------------------------------------------------------------
# The committed table against a run at tt
# ----------------------------------------------------------------------

def test_the_committed_table_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    measured = currents.measure("tt", tmp_path)
    committed = currents.load()["tt"]
    for name in currents.BRANCHES:
        assert measured[name] == pytest.approx(committed[name], rel=5e-3), name
