"""Datasheet plots from the last sign-off run.

Writes doc/sweep.png from the sweep bench's post logs in build/signoff/divotpa.
The PNG is generated; rerun `make plots` after a sign-off run to renew it.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divotpa.benchpost import RATED_INPUT_DBM  # noqa: E402

RUN = ROOT / "build" / "signoff" / "divotpa" / "spec" / "sweep"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
LEVEL = re.compile(r"^\s*level\s+(\S+) dBm in\s+(\S+) dBm out\s+gain\s+(\S+) dB\s+pdc\s+(\S+) mW")


def read_levels(corner):
    path = RUN / corner / "post.log"
    rows = [LEVEL.match(line) for line in path.read_text().splitlines()]
    rows = [[float(value) for value in row.groups()] for row in rows if row]
    if not rows:
        raise SystemExit(f"plots: no sweep levels in {path}")
    return list(zip(*rows))


def main():
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        pin, pout, gain, _ = read_levels(corner)
        print(f"plots: {corner}, {len(pin)} levels")
        left.plot(pin, pout, marker=".", label=corner)
        right.plot(pout, gain, marker=".", label=corner)

    # Axes
    left.set_xlabel("Available input power (dBm)")
    left.set_ylabel("Output power (dBm)")
    left.axvline(RATED_INPUT_DBM, color="grey", linestyle=":", linewidth=1)
    right.set_xlabel("Output power (dBm)")
    right.set_ylabel("Transducer gain (dB)")
    right.axvline(8.0, color="grey", linestyle=":", linewidth=1)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    right.legend(fontsize=8)
    figure.suptitle("divotpa power sweep at 2.45 GHz, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sweep.png", dpi=80)
    print("plots: wrote doc/sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
