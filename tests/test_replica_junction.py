"""Tests of the replica's finger junctions against the pair's inner fingers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import finger_junctions  # noqa: E402

CASE = ROOT / "tests" / "cases" / "replica_fingers.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pa_core.spice"
SOURCES = [ROOT / "layout" / "pa_core.py", *sorted((ROOT / "cells").glob("pa_*.spice"))]

# Magic prints areas and perimeters to three digits, so 1% admits only its
# rounding. An end strip reads 2.04 um2 against 1.14 um2, 79% more.
TOLERANCE = 0.01


def case_lines(replace=None):
    lines = CASE.read_text().splitlines()
    if replace:
        lines = [line.replace(*replace) for line in lines]
    return lines


def extracted_core():
    """Magic's netlist of the core, extracted again when missing or older than the layout."""
    stale = not EXTRACTED.exists() or EXTRACTED.stat().st_mtime < max(p.stat().st_mtime for p in SOURCES)
    if stale:
        print("extracting the core: make extract")
        subprocess.run(["make", "extract"], cwd=ROOT, check=True)
    return EXTRACTED.read_text().splitlines()


# reading a netlist

def test_case_splits_replica_and_inner_fingers():
    replica, pair = finger_junctions.split_fingers(finger_junctions.read_fingers(case_lines()))
    inner = finger_junctions.inner_fingers(pair)
    print(f"{len(replica)} replica, {len(inner)} inner of {len(pair)} pair fingers")
    assert len(replica) == 2
    assert len(pair) == 4
    assert len(inner) == 3


def test_end_strip_on_the_replica_fails():
    rows, *_, passed = finger_junctions.compare(finger_junctions.read_fingers(case_lines()), TOLERANCE)
    errors = {key: error for key, _, _, error in rows}
    print("errors:", errors)
    assert not passed
    assert errors["as"] == pytest.approx(2.04 / 1.14 - 1, rel=1e-6)
    assert errors["ad"] == pytest.approx(0.0, abs=1e-9)


def test_matching_replica_passes():
    lines = [line.replace("as=2.04p ps=12.68u", "as=1.14p ps=6.38u") if line.startswith("X7") else line
             for line in case_lines()]
    rows, *_, passed = finger_junctions.compare(finger_junctions.read_fingers(lines), TOLERANCE)
    print("rows:", rows)
    assert passed


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        finger_junctions.read_fingers(case_lines(("ad=1.14p pd=6.38u as=1.14p", "ad=1.14p pd=6.38u as=1.1x4p")))


def test_missing_replica_fails():
    with pytest.raises(ValueError, match="no replica"):
        finger_junctions.split_fingers(finger_junctions.read_fingers(case_lines(("xbias_vb", "xbias_vf"))))


# the drawn core

def test_drawn_replica_matches_inner_fingers():
    rows, replica, inner, pair, passed = finger_junctions.compare(
        finger_junctions.read_fingers(extracted_core()), TOLERANCE)
    print(f"{replica} replica fingers, {inner} inner of {pair} active pair fingers")
    for key, worst, mean, error in rows:
        print(f"  {key}: replica {worst:.4g}, pair inner {mean:.4g} ({100 * error:+.2f}%)")
    assert replica == 2
    assert inner == pair * 3 // 5
    assert passed
