"""Tests of the current density of drawn paths."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import current_density as current  # noqa: E402


def test_single_layers_at_their_limits():
    print("Metal2 1 um:", current.metal_capacity([("Metal2", 1.0)]))
    assert current.metal_capacity([("Metal2", 1.0)]) == pytest.approx(2.0)
    assert current.metal_capacity([("TopMetal2", 2.0)]) == pytest.approx(32.0)
    assert current.metal_capacity([("Metal1", 0.16)]) == pytest.approx(0.36)
    assert current.cut_capacity("TopVia2", 2) == pytest.approx(20.0)


def test_stack_is_held_by_its_weakest_share():
    # Metal1 takes 0.088 / (0.088 + 0.110) of the current and has half the limit
    share = 0.088 / (0.088 + 0.110)
    expected = 1.0 / share
    got = current.metal_capacity([("Metal1", 1.0), ("Metal2", 1.0)])
    print("Metal1 and Metal2, 1 um:", got, expected)
    assert got == pytest.approx(expected)
    assert got < 3.0


def test_network_splits_by_conductance():
    network = current.Network()
    network.bar("short", "a", "ground", [("Metal2", 1.0)], 1.0)
    network.bar("long", "a", "ground", [("Metal2", 1.0)], 3.0)
    worst = network.solve({"a": 4.0}, "ground")
    print(worst)
    assert worst["short"][0] == pytest.approx(3.0)
    assert worst["long"][0] == pytest.approx(1.0)


def test_empty_path_and_no_cuts_fail():
    with pytest.raises(ValueError):
        current.metal_capacity([])
    with pytest.raises(ValueError):
        current.cut_capacity("Via1", 0)
    with pytest.raises(ValueError):
        current.Network().bar("none", "a", "b", [("Metal1", 1.0)], 0.0)


def test_failures_name_the_path_over_its_limit():
    rows = [("strap", "Metal1", 0.1, 1.6), ("track", "TopMetal2", 0.5, 32.0)]
    found = current.failures(rows, [("low", 10.0), ("high", 20.0)])
    print(found)
    assert found == ["strap at high: 2.00 mA against 1.60 mA"]
