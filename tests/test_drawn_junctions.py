"""Tests of the neutraliser junctions written at their drawn values."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import drawn_junctions  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "drawn_junctions_core.spice"


def lines_of(text):
    return {line.split()[0]: line for line in text if line.startswith("X")}


def test_neutralisers_take_the_active_junction():
    lines, changed = drawn_junctions.redraw(CASE.read_text().splitlines(keepends=True))
    assert changed == 2
    devices = lines_of(lines)
    for name in ("X1", "X3"):
        assert "ad=1.32e-12" in devices[name] and "as=1.32e-12" in devices[name]
        assert "pd=7.64e-06" in devices[name] and "ps=7.64e-06" in devices[name]
        assert devices[name].endswith("m=105")


def test_other_lines_pass_unchanged():
    original = CASE.read_text().splitlines()
    lines, _ = drawn_junctions.redraw([line + "\n" for line in original])
    for before, after in zip(original, lines):
        if before.split()[:1] not in (["X1"], ["X3"]):
            assert before == after


def test_total_drain_junction_is_the_drawn_one():
    lines, _ = drawn_junctions.redraw(CASE.read_text().splitlines(keepends=True))
    devices = lines_of(lines)
    words = dict(word.split("=") for word in devices["X1"].split()[6:])
    area = 225 * 1.32e-12 + 105 * (float(words["ad"]) + float(words["as"]))
    assert area == pytest.approx(574.2e-12, rel=1e-3)


def test_no_active_finger_fails():
    text = [line for line in CASE.read_text().splitlines(keepends=True)
            if not line.startswith(("X0", "X2"))]
    with pytest.raises(ValueError, match="no active pair finger"):
        drawn_junctions.redraw(text)


def test_no_neutraliser_fails():
    text = [line for line in CASE.read_text().splitlines(keepends=True)
            if not line.startswith(("X1", "X3"))]
    with pytest.raises(ValueError, match="no neutraliser"):
        drawn_junctions.redraw(text)


def test_garbled_device_fails():
    text = CASE.read_text().replace("pre_layout=0 m=105", "pre_layout=0 m105", 1)
    with pytest.raises(ValueError, match="unparsed"):
        drawn_junctions.redraw(text.splitlines(keepends=True))
