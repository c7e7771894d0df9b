# Damper loop inductance
"""Loop inductance of a drawn current path from partial inductances.

The path is a closed chain of straight, axis-aligned rectangular bars. The
loop inductance is the sum over every pair of parallel bars of the signed
partial mutual inductance (Ruehli's partial-inductance loop sum); bars at
right angles couple nothing. The partial inductance of two parallel
filaments is Grover's closed form, and a bar's cross-section enters through
its geometric mean distance, 0.2235 (w + t) to itself. Wide bars are split
into strips that carry equal shares of the current, which keeps every strip
long against its width and gives the uniform (low-frequency) current
distribution. Skin and proximity effects crowd the current towards the
return at high frequency and only lower the figure.

A path that splits, such as a return through the two halves of a frame,
is given as closed meshes, each carrying a share of the current, and the
sum runs over the superposed bars. Bars marked closing close a mesh
through parts that are modelled elsewhere (feeds, windings): their own
partial inductances are left out, and only their mutual inductance with
the rest is counted, split evenly between the two, so that the figure is
the rest's part of the whole loop.
"""

import math
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi
AXES = "xyz"

# Widest strip of a split bar, in um
STRIP_UM = 0.5


@dataclass(frozen=True)
class Bar:
    """A straight conductor that carries the loop current from start to end.

    Points are (x, y, z) in um; the bar runs along exactly one axis. size is
    its extent (x, y, z) in um, of which the entry along the bar is ignored.
    """

    name: str
    start: tuple
    end: tuple
    size: tuple
    closing: bool = False

    @property
    def axis(self):
        moving = [index for index in range(3) if self.start[index] != self.end[index]]
        if len(moving) != 1:
            raise ValueError(f"bar {self.name} is not axis-aligned: {self.start} to {self.end}")
        return moving[0]

    @property
    def length(self):
        return abs(self.end[self.axis] - self.start[self.axis])

    @property
    def sign(self):
        return 1.0 if self.end[self.axis] > self.start[self.axis] else -1.0


def _strips(bar):
    """Split a bar into strips across its wider transverse side.

    Returns arrays of strip centres in the two transverse axes, their
    self geometric mean distances, and the along-axis extent.
    """
    axis = bar.axis
    across = [index for index in range(3) if index != axis]
    widths = [bar.size[index] for index in across]
    centres = [bar.start[index] for index in across]
    wide = 0 if widths[0] >= widths[1] else 1
    narrow = 1 - wide
    count = max(1, math.ceil(widths[wide] / max(STRIP_UM, widths[narrow])))
    pitch = widths[wide] / count
    offsets = (np.arange(count) + 0.5) * pitch - widths[wide] / 2
    position = np.zeros((count, 2))
    position[:, wide] = centres[wide] + offsets
    position[:, narrow] = centres[narrow]
    gmd = 0.2235 * (pitch + widths[narrow])
    low = min(bar.start[axis], bar.end[axis])
    high = max(bar.start[axis], bar.end[axis])
    return position, gmd, (low, high)


def _g(v, d):
    return v * np.arcsinh(v / d) - np.sqrt(v * v + d * d)


def filament_mutual(a, b, d):
    """Partial mutual inductance in H of two parallel filaments.

    a and b are (low, high) extents along the common axis in um, d their
    separation in um (Grover's formula, from Neumann's integral).
    """
    a1, a2 = a
    b1, b2 = b
    value = _g(b2 - a1, d) - _g(b2 - a2, d) - _g(b1 - a1, d) + _g(b1 - a2, d)
    return MU0 / (4 * math.pi) * value * 1e-6


def partial_mutual(first, second):
    """Partial mutual inductance in H of two parallel bars (self for one bar)."""
    if first.axis != second.axis:
        return 0.0
    p1, gmd1, a = _strips(first)
    p2, gmd2, b = _strips(second)
    distance = np.sqrt(((p1[:, None, :] - p2[None, :, :]) ** 2).sum(axis=2))
    if first is second:
        np.fill_diagonal(distance, gmd1)
    distance = np.maximum(distance, 0.5 * (gmd1 + gmd2))
    return float(filament_mutual(a, b, distance).mean())


def check_closed(bars, tolerance=1e-6):
    """Fail unless each bar ends where the next one starts, round the loop."""
    if not bars:
        raise ValueError("empty loop")
    for here, following in zip(bars, bars[1:] + bars[:1]):
        gap = max(abs(here.end[index] - following.start[index]) for index in range(3))
        if gap > tolerance:
            raise ValueError(f"loop open between {here.name} and {following.name}: {gap} um")


def loop_inductance(bars):
    """Loop inductance in H of a closed chain of bars."""
    check_closed(bars)
    total = 0.0
    for first in bars:
        for second in bars:
            if first.axis == second.axis:
                total += first.sign * second.sign * partial_mutual(first, second)
    return total


def mesh_inductance(meshes):
    """Inductance in H of closed meshes of bars, each (share, bars), with their
    currents superposed, without the closing bars' own part."""
    terms = []
    for share, bars in meshes:
        check_closed(bars)
        terms += [(share, bar) for bar in bars]
    total = 0.0
    for share, first in terms:
        for other, second in terms:
            if first.axis != second.axis or (first.closing and second.closing):
                continue
            weight = 0.5 if first.closing or second.closing else 1.0
            total += weight * share * other * first.sign * second.sign * partial_mutual(first, second)
    return total


def self_inductance(bar):
    """Partial self inductance in H of one bar."""
    return partial_mutual(bar, bar)


def report(name, meshes):
    """Print each bar's partial self inductance and the meshes', and return the latter in H."""
    if meshes and isinstance(meshes[0], Bar):
        meshes = [(1.0, meshes)]
    seen = set()
    print(f"{name}: {len(meshes)} mesh(es)")
    for share, bars in meshes:
        for bar in bars:
            if bar in seen:
                continue
            seen.add(bar)
            size = " x ".join(f"{bar.size[index]:g}" for index in range(3) if index != bar.axis)
            role = "closing" if bar.closing else f"share {share:g}"
            print(f"  {bar.name:<32} {AXES[bar.axis]} {bar.length:7.2f} um  {size:>14} um"
                  f"  {self_inductance(bar) * 1e12:6.2f} pH  {role}")
    total = mesh_inductance(meshes)
    print(f"{name}: loop inductance {total * 1e12:.1f} pH")
    return total
