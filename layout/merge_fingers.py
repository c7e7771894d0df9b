# Parallel-finger merge of the extracted core
"""Merge the parallel MOS fingers of an extracted netlist into one instance each.

Magic extracts every finger of a multi-finger device as a device of its own,
so the drawn core reads as 869 transistors, where the CI time budget of the
architecture (section Budgets) allows 150. A capacitance-only extraction puts
no element between the fingers of one device: fingers with the same gate,
bulk, model, width and length, whose source and drain sit on the same two
nets (in either order), are exactly in parallel, and one instance with
m = N simulates them.

What stays exact:
- Currents, charges and the kit's per-instance gate resistance all scale
  with m, as N instances in parallel do.
- The junctions: Magic gives each finger its own as/ad/ps/pd, or lumps a
  net's whole diffusion onto one finger. The areas and perimeters are summed
  for each net over the group and shared out per instance (total / N), and
  the junction charge is linear in both. tests/test_merge_fingers.py
  compares the two netlists in ngspice.
- Capacitors, resistors and every other line pass through unchanged.

What changes: mismatch. The kit draws one threshold and mobility offset per
instance, with a spread divided by sqrt(m w l), so the merged instance draws
the group's mean offset in one sample, where N separate fingers would draw N.
The spread of the group's mean is the same; the offsets between its fingers,
which average out in the group's current, are not simulated.

Usage: python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def join_continuations(lines):
    """Fold '+' continuation lines onto the line before them."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit MOS instance line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed word {word!r} in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    if "m" in params or ("ng" in params and value(params["ng"]) != 1):
        raise ValueError(f"expected one unit finger per line (no m, ng of 1): {line}")
    for key in JUNCTION_KEYS:
        if key not in params:
            raise ValueError(f"no {key} on: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(lines):
    """The netlist with each group of parallel fingers as one instance.

    Returns (lines, report), where report lists (instance, fingers) for each
    merged group, in order of first appearance.
    """
    groups = OrderedDict()
    output = []
    for line in join_continuations(lines):
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        others = tuple((key, text) for key, text in params.items() if key not in JUNCTION_KEYS)
        pair = tuple(sorted((drain, source)))
        key = (model, gate, bulk, pair, others)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {}, "perimeter": {},
                           "terminals": (drain, source)}
            output.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])

    merged = []
    report = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk, _, others = item
        group = groups[item]
        first, second = group["terminals"]  # as the group's first finger has them
        count = group["count"]
        if first == second:
            # Both terminals on one net: its junction is shared between them.
            area = (group["area"][first] / 2, group["area"][first] / 2)
            perimeter = (group["perimeter"][first] / 2, group["perimeter"][first] / 2)
        else:
            area = (group["area"][first], group["area"][second])
            perimeter = (group["perimeter"][first], group["perimeter"][second])
        words = [group["name"], first, gate, second, bulk, model]
        words += [f"ad={area[0] / count:.6g}", f"pd={perimeter[0] / count:.6g}",
                  f"as={area[1] / count:.6g}", f"ps={perimeter[1] / count:.6g}"]
        words += [f"{key}={text}" for key, text in others]
        words.append(f"m={count}")
        merged.append(" ".join(words))
        report.append((group["name"], count))
    return merged, report


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: {argv[1]} holds no .subckt", file=sys.stderr)
        return 1
    merged, report = merge(lines)
    fingers = sum(count for _, count in report)
    with open(argv[2], "w") as handle:
        handle.write(f"* Generated by layout/merge_fingers.py from {argv[1]}:\n")
        handle.write(f"* {fingers} extracted MOS fingers merged into {len(report)} instances\n")
        for line in merged:
            handle.write(line + "\n")
    print(f"merge_fingers: {fingers} MOS fingers into {len(report)} instances, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
