from pathlib import Path

import numpy as np
import pytest

from kanfold.measure import (average_power_mw, crossings, first_crossing, logic_level, parse_figures,
                             read_wrdata, worst)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def edges():
    return read_wrdata(CASES / "edges.data", ["out", "outb"])


@pytest.fixture
def supply():
    return read_wrdata(CASES / "supply.data", ["vdd", "ivdd"], single_scale=True)


def test_read_pairs(edges):
    assert list(edges) == ["time", "out", "outb"]
    assert edges["time"][-1] == 6e-9
    assert list(edges["out"][:3]) == [0.0, 0.0, 1.8]
    assert list(edges["outb"][:3]) == [1.8, 1.8, 0.0]


def test_read_single_scale(supply):
    assert len(supply["time"]) == 5
    assert supply["vdd"][2] == 1.8
    assert supply["ivdd"][2] == -3e-3


def test_crossings(edges):
    t, out = edges["time"], edges["out"]
    assert crossings(t, out, 0.9, "rise") == pytest.approx([1.5e-9, 5.25e-9], rel=1e-12)
    assert crossings(t, out, 0.9, "fall") == pytest.approx([3.25e-9], rel=1e-12)
    assert crossings(t, out, 0.45, "rise") == pytest.approx([1.25e-9, 5.125e-9], rel=1e-12)
    assert crossings(t, edges["outb"], 0.9, "rise") == pytest.approx([3.25e-9], rel=1e-12)
    with pytest.raises(ValueError):
        crossings(t, out, 0.9, "up")


def test_first_crossing(edges):
    t, out = edges["time"], edges["out"]
    assert first_crossing(t, out, 0.9, "rise", 0.0) == pytest.approx(1.5e-9, rel=1e-12)
    assert first_crossing(t, out, 0.9, "fall", 0.0) == pytest.approx(3.25e-9, rel=1e-12)
    assert first_crossing(t, out, 0.9, "rise", 2e-9) == pytest.approx(5.25e-9, rel=1e-12)
    assert first_crossing(t, out, 0.9, "rise", 1e-9, 2e-9) == pytest.approx(1.5e-9, rel=1e-12)
    with pytest.raises(ValueError):
        first_crossing(t, out, 0.9, "rise", 2e-9, 5e-9)
    with pytest.raises(ValueError):
        first_crossing(t, out, 0.9, "fall", 4e-9)
    with pytest.raises(ValueError):
        first_crossing(t, out, 0.9, "rise", 2e-9, 1e-9)


def test_logic_level(edges):
    t, out = edges["time"], edges["out"]
    assert logic_level(t, out, 2.5e-9, 1.8) == 1
    assert logic_level(t, out, 1.75e-9, 1.8) == 1
    assert logic_level(t, out, 1.25e-9, 1.8) == 0
    assert logic_level(t, edges["outb"], 2.5e-9, 1.8) == 0
    for at in (1.35e-9, 1.5e-9, 1.65e-9):
        with pytest.raises(ValueError):
            logic_level(t, out, at, 1.8)
    with pytest.raises(ValueError):
        logic_level(t, out, 7e-9, 1.8)


def test_average_power(supply):
    t, v, i = supply["time"], supply["vdd"], supply["ivdd"]
    assert average_power_mw(t, v, i, 0.0, 4e-9) == pytest.approx(2.7, rel=1e-9)
    assert average_power_mw(t, v, i, 1e-9, 3e-9) == pytest.approx(3.6, rel=1e-9)
    assert average_power_mw(t, v, i, 0.5e-9, 1.5e-9) == pytest.approx(2.25, rel=1e-9)

    # a source that absorbs power reports a positive current
    assert average_power_mw(t, v, -i, 0.0, 4e-9) == pytest.approx(-2.7, rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 2e-9), (3e-9, 1e-9)])
def test_power_window_outside_data(supply, t0, t1):
    with pytest.raises(ValueError):
        average_power_mw(supply["time"], supply["vdd"], supply["ivdd"], t0, t1)


def test_worst():
    assert worst([0.5, -2.0]) == (1, -2.0)
    assert worst([-2.0, 0.5]) == (0, -2.0)
    assert worst([-5.0, 1.0], key=lambda value: value) == (1, 1.0)
    assert worst([1.0, -5.0], key=lambda value: value) == (0, 1.0)
    assert worst(np.array([0.1, 0.3, -0.2])) == (1, 0.3)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0]])
def test_worst_raises(values):
    with pytest.raises(ValueError):
        worst(values)


def test_parse_figures():
    figures = parse_figures((CASES / "figures.log").read_text())
    assert figures == {"tdelay": 1.75e-9, "pavg": -1.8e-3, "vat": 0.9, "x": 2.5, "bad_codes": 0.0}


@pytest.mark.parametrize("text", [
    (CASES / "failed.log").read_text(),
    "power_mw = abc\n",
    "power_mw = 1.5 mW\n",
    "power_mw = nan\n",
    "bad_codes = 0\nbad_codes = 1\n",
])
def test_parse_figures_raises(text):
    with pytest.raises(ValueError):
        parse_figures(text)


def test_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such.data", ["out", "outb"])


@pytest.mark.parametrize("name", [
    "empty.data", "short_row.data", "text_entry.data", "nan_entry.data", "time_backwards.data",
    "scale_mismatch.data",
])
def test_garbled_file(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["out", "outb"])


@pytest.mark.parametrize("names, single_scale", [
    (["out"], False),
    (["out", "outb", "extra"], False),
    (["out", "outb"], True),
    (["out", "out"], False),
    ([], False),
])
def test_names_must_match_columns(names, single_scale):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "edges.data", names, single_scale=single_scale)
