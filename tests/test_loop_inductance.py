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


def split_return(length, spacing, width=1.0):
    """A closing feed along y = 0 with its return split over two halves at
    y = +spacing and -spacing, as the frame returns a damper's current."""
    meshes = []
    for sign in (1, -1):
        far = sign * spacing
        meshes.append((0.5, [
            loop.Bar("feed", (0, 0, 0), (length, 0, 0), (0, width, width), closing=True),
            loop.Bar("far end", (length, 0, 0), (length, far, 0), (width, 0, width), closing=True),
            loop.Bar("return", (length, far, 0), (0, far, 0), (0, width, width)),
            loop.Bar("near end", (0, far, 0), (0, 0, 0), (width, 0, width), closing=True),
        ]))
    return meshes


def test_split_return_matches_the_hand_sum():
    # Each return carries I/2, so its share is L/2 + M(2d)/2 - M(d) with the
    # long-wire forms L = mu0 l / 2 pi (ln(2l/g) - 1) and M = mu0 l / 2 pi
    # (ln(2l/d) - 1), which reduces to mu0 l / 4 pi ln(d / 2g).
    length, spacing, width = 2000.0, 10.0, 1.0
    gmd = 0.2235 * 2 * width
    expected = MU0 * length * 1e-6 / (4 * math.pi) * math.log(spacing / (2 * gmd))
    assert loop.mesh_inductance(split_return(length, spacing, width)) == pytest.approx(expected, rel=0.01)


def test_split_return_grows_with_the_spacing():
    near = loop.mesh_inductance(split_return(2000.0, 5.0))
    far = loop.mesh_inductance(split_return(2000.0, 20.0))
    assert far > 1.5 * near


def test_one_mesh_without_closing_bars_is_the_loop():
    bars = square(80.0, 2.0)
    assert loop.mesh_inductance([(1.0, bars)]) == pytest.approx(loop.loop_inductance(bars), rel=1e-9)


def test_two_half_meshes_on_one_path_are_one_loop():
    bars = square(80.0, 2.0)
    halves = loop.mesh_inductance([(0.5, bars), (0.5, bars)])
    assert halves == pytest.approx(loop.loop_inductance(bars), rel=1e-9)


def test_closing_bars_count_only_through_their_mutual():
    # The rest of a rectangle is its two long sides' partial L minus their mutual
    # inductance once; with the far side closing, the near side keeps L - M.
    length, spacing = 1000.0, 20.0
    bars = [
        loop.Bar("near", (0, 0, 0), (length, 0, 0), (0, 1, 1)),
        loop.Bar("right", (length, 0, 0), (length, spacing, 0), (1, 0, 1), closing=True),
        loop.Bar("far", (length, spacing, 0), (0, spacing, 0), (0, 1, 1), closing=True),
        loop.Bar("left", (0, spacing, 0), (0, 0, 0), (1, 0, 1), closing=True),
    ]
    near = loop.self_inductance(bars[0])
    mutual = loop.partial_mutual(bars[0], bars[2])
    assert loop.mesh_inductance([(1.0, bars)]) == pytest.approx(near - mutual, rel=1e-9)


# bad input

def test_open_loop_fails():
    bars = square(50.0, 1.0)[:3]
    with pytest.raises(ValueError, match="open"):
        loop.loop_inductance(bars)


def test_empty_loop_fails():
    with pytest.raises(ValueError, match="empty"):
        loop.loop_inductance([])


def test_open_mesh_fails():
    meshes = split_return(100.0, 10.0)
    meshes[1] = (0.5, meshes[1][1][:3])
    with pytest.raises(ValueError, match="open"):
        loop.mesh_inductance(meshes)


def test_diagonal_bar_fails():
    bar = loop.Bar("diagonal", (0, 0, 0), (1, 1, 0), (1, 1, 1))
    with pytest.raises(ValueError, match="axis-aligned"):
        loop.self_inductance(bar)
