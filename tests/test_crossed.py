import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossed_corners.toml"
LIMITS = ROOT / "signoff" / "kanfold.limits.toml"
# the specification's ranges: 1.71 to 1.89 V and -40 to 85 C
VDD_RANGE = (1.71, 1.89)
TEMP_RANGE = (-40, 85)


def corners(path):
    return tomllib.loads(path.read_text()).get("corner", [])


def make_crossings():
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^CROSSINGS := (.+)$", text, re.M)
    assert match, "Makefile has no CROSSINGS line"
    return match.group(1).split()


def signature(corner):
    return (corner["process"], corner["vdd"], corner["temp"], corner.get("res"), corner.get("cap"))


def test_make_runs_every_crossing_of_the_configuration():
    assert make_crossings() == [corner["name"] for corner in corners(CONFIG)]


def test_crossings_lie_inside_the_specification_ranges():
    found = corners(CONFIG)
    assert len(found) >= 5
    for corner in found:
        assert VDD_RANGE[0] <= corner["vdd"] <= VDD_RANGE[1], corner["name"]
        assert TEMP_RANGE[0] <= corner["temp"] <= TEMP_RANGE[1], corner["name"]
        assert corner["process"] in ("ss", "ff", "sf", "fs"), corner["name"]
        assert corner["res"] == corner["cap"] and corner["res"] in ("low", "high"), corner["name"]


def test_crossings_repeat_no_locked_corner_and_no_other_crossing():
    locked = {signature(corner) for corner in corners(LIMITS)}
    assert len(locked) == 3
    seen = [signature(corner) for corner in corners(CONFIG)]
    assert not locked & set(seen)
    assert len(set(seen)) == len(seen)


def test_configuration_judges_the_project_rows():
    assert tomllib.loads(CONFIG.read_text())["include"] == "signoff/kanfold.toml"
