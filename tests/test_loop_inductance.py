"""Tests of the loop inductance estimate."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import loop_inductance as loop  # noqa: E402

MU0 = 4e-7 * math.pi


def square(side, width):
    """A square loop in the xy plane, counter-clockwise, of square-section bars."""
    a = side
    return [
        loop.Bar("bottom", (0, 0, 0), (a, 0, 0), (0, width, width)),
        loop.Bar("right", (a, 0, 0), (a, a, 0), (width, 0, width)),
        loop.Bar("top", (a, a, 0), (0, a, 0), (0, width, width)),
        loop.Bar("left", (0, a, 0), (0, 0, 0), (width, 0, width)),
    ]


def plates(length, width, gap, thickness=0.1):
    """Two wide strips stacked gap um apart, joined at both ends."""
    return [
        loop.Bar("upper", (0, 0, gap), (length, 0, gap), (0, width, thickness)),
        loop.Bar("far end", (length, 0, gap), (length, 0, 0), (thickness, width, 0)),
        loop.Bar("lower", (length, 0, 0), (0, 0, 0), (0, width, thickness)),
        loop.Bar("near end", (0, 0, 0), (0, 0, gap), (thickness, width, 0)),
    ]


# known answers

def test_square_loop_matches_grover():
    side, width = 100.0, 1.0
    gmd = 0.2235 * 2 * width
    expected = 2 * MU0 * side * 1e-6 / math.pi * (math.log(side / gmd) - 0.774)
    assert loop.loop_inductance(square(side, width)) == pytest.approx(expected, rel=0.01)


def test_wide_plates_approach_the_parallel_plate_limit():
    length, width, gap = 100.0, 50.0, 2.0
    expected = MU0 * gap * length / width * 1e-6
    assert loop.loop_inductance(plates(length, width, gap)) == pytest.approx(expected, rel=0.15)


def test_plates_scale_with_their_gap():
    near = loop.loop_inductance(plates(100.0, 50.0, 1.0))
    far = loop.loop_inductance(plates(100.0, 50.0, 2.0))
    assert far / near == pytest.approx(2.0, rel=0.1)


def test_long_wire_self_inductance():
    length, width, thickness = 1000.0, 2.0, 1.0
    bar = loop.Bar("wire", (0, 0, 0), (length, 0, 0), (0, width, thickness))
    expected = MU0 * length * 1e-6 / (2 * math.pi) * (
        math.log(2 * length / (width + thickness)) + 0.5)
    assert loop.self_inductance(bar) == pytest.approx(expected, rel=0.02)


def test_direction_of_travel_does_not_matter():
    forward = square(60.0, 2.0)
    backward = [loop.Bar(bar.name, bar.end, bar.start, bar.size) for bar in reversed(forward)]
    assert loop.loop_inductance(backward) == pytest.approx(loop.loop_inductance(forward), rel=1e-9)


def test_return_beside_the_feed_lowers_the_loop():
    tight = loop.loop_inductance(plates(100.0, 20.0, 1.0))
    loose = loop.loop_inductance(plates(100.0, 20.0, 8.0))
    assert loose > 3 * tight


# bad input

def test_open_loop_fails():
    bars = square(50.0, 1.0)[:3]
    with pytest.raises(ValueError, match="open"):
        loop.loop_inductance(bars)


def test_empty_loop_fails():
    with pytest.raises(ValueError, match="empty"):
        loop.loop_inductance([])


def test_diagonal_bar_fails():
    bar = loop.Bar("diagonal", (0, 0, 0), (1, 1, 0), (1, 1, 1))
    with pytest.raises(ValueError, match="axis-aligned"):
        loop.self_inductance(bar)
