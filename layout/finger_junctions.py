# Replica and pair finger junctions
"""Drain and source junctions of the replica's fingers against the pair's.

Reads Magic's own netlist of the core (build/extracted/pa_core.spice, one
line per finger) and compares the replica XMR's fingers with the pair's
inner fingers, those whose drain and source strips are both shared with a
neighbouring finger.

Usage: python3 layout/finger_junctions.py build/extracted/pa_core.spice
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import merge_fingers  # noqa: E402

PAIR_SIDES = (("GP", "DP"), ("GN", "DN"))
REPLICA_GATE = "xbias_vb"
REPLICA_DRAIN = "IBIAS"
KEYS = ("ad", "as", "pd", "ps")


def read_fingers(lines):
    """Every kit MOS finger of a netlist as (d, g, s, junctions)."""
    fingers = []
    for line in merge_fingers.join_continuations(lines):
        device = merge_fingers.parse_mos(line)
        if device is None:
            continue
        _, drain, gate, source, _, _, params = device
        junctions = {key: merge_fingers.value(params[key]) for key in KEYS}
        fingers.append((drain, gate, source, junctions))
    return fingers


def split_fingers(fingers):
    """The replica's fingers and the pair's active fingers, as junction dicts."""
    replica, pair = [], []
    for drain, gate, source, junctions in fingers:
        nets = {drain, source}
        if gate == REPLICA_GATE and nets == {REPLICA_DRAIN, "VSS"}:
            replica.append(junctions)
        elif any(gate == g and nets == {d, "VSS"} for g, d in PAIR_SIDES):
            pair.append(junctions)
    if not replica:
        raise ValueError("no replica finger (gate on VB, drain on IBIAS) in the netlist")
    if not pair:
        raise ValueError("no active pair finger in the netlist")
    return replica, pair


def inner_fingers(pair):
    """Pair fingers whose drain and source are both the smallest strip share."""
    shared = min(finger["ad"] for finger in pair)
    return [finger for finger in pair
            if abs(finger["ad"] - shared) <= 1e-3 * shared and abs(finger["as"] - shared) <= 1e-3 * shared]


def compare(fingers, tolerance):
    """Rows of (key, replica worst, pair inner mean, relative error) and the pass flag."""
    replica, pair = split_fingers(fingers)
    inner = inner_fingers(pair)
    rows = []
    for key in KEYS:
        mean = sum(finger[key] for finger in inner) / len(inner)
        worst = max((finger[key] for finger in replica), key=lambda v: abs(v - mean))
        rows.append((key, worst, mean, (worst - mean) / mean))
    return rows, len(replica), len(inner), len(pair), all(abs(row[3]) <= tolerance for row in rows)


def main(path):
    rows, replica, inner, pair = compare(read_fingers(Path(path).read_text().splitlines()), 0.01)[:4]
    print(f"{replica} replica fingers, {inner} inner of {pair} active pair fingers")
    for key, worst, mean, error in rows:
        scale = 1e12 if key in ("ad", "as") else 1e6
        print(f"  {key}: replica {worst * scale:.3f}, pair inner {mean * scale:.3f} ({100 * error:+.1f}%)")


if __name__ == "__main__":
    main(sys.argv[1])
