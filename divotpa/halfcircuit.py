"""Common-mode half-circuit of the push-pull pair and its natural frequencies."""

from dataclasses import dataclass, field

import numpy as np
from scipy import linalg

from divotpa.rational import Ratio

# Elements are scaled to a 1 GHz radian frequency, so polynomial coefficients
# stay within a few decades of each other.
OMEGA_UNIT = 2 * np.pi * 1e9

# Two root sets agree when every root of one lies this close, relative to its
# magnitude, to a root of the other.
AGREE = 1e-4


def R(value):
    return ("R", float(value))


def L(value):
    return ("L", float(value))


def C(value):
    return ("C", float(value))


def series(*parts):
    return ("series", [part for part in parts if part is not None])


def parallel(*parts):
    return ("parallel", [part for part in parts if part is not None])


@dataclass
class Device:
    cgs: float
    cgd: float
    cds: float
    gm: float
    ro: float = float("inf")


@dataclass
class Tap:
    """A centre-tap network as a whole: rpar, cpar and a series rdamp, cdamp."""
    rpar: float
    cpar: float
    rdamp: float
    cdamp: float

    def shared(self):
        """The half-circuit's share, each element at twice its impedance."""
        return parallel(R(2 * self.rpar), C(self.cpar / 2),
                        series(R(2 * self.rdamp), C(self.cdamp / 2)))


@dataclass
class HalfCircuit:
    """Device, gate branch and drain branch of the common-mode half-circuit.

    Each branch is an impedance tree from the device terminal to ground. The
    gate and drain end capacitances sit at the terminals, beside Cgs and Cds.
    """
    device: Device
    gate: tuple
    drain: tuple
    gate_c: float = 0.0
    drain_c: float = 0.0
    notes: dict = field(default_factory=dict)


def winding_branch(inductance, resistance, paths):
    """Winding half to its centre, then the centre's paths to ground in parallel.

    With no path the centre is grounded.
    """
    centre = parallel(*paths) if paths else None
    return series(L(inductance), R(resistance), centre)


def _scaled(kind, value):
    if kind == "L":
        return value * OMEGA_UNIT
    if kind == "C":
        return value * OMEGA_UNIT
    return value


def impedance(tree):
    """Rational impedance of a tree, in the scaled frequency s / OMEGA_UNIT."""
    kind, value = tree
    if kind == "R":
        return Ratio.constant(value)
    if kind == "L":
        return Ratio([0.0, _scaled(kind, value)])
    if kind == "C":
        if not value > 0:
            raise ValueError("a capacitor of zero has no impedance")
        return Ratio.fraction([1.0], [0.0, _scaled(kind, value)])
    if kind == "series":
        total = Ratio.constant(0.0)
        for part in value:
            total = total + impedance(part)
        return total
    if kind == "parallel":
        admittance = Ratio.constant(0.0)
        for part in value:
            admittance = admittance + impedance(part).reciprocal()
        return admittance.reciprocal()
    raise ValueError(f"unknown element {kind!r}")


def determinant(half):
    """det Z of the two-loop network, equations 1 to 4 of the cited analysis."""
    device = half.device
    zg = impedance(half.gate)
    zgs = impedance(C(device.cgs + half.gate_c))
    zgd = impedance(C(device.cgd))

    # Drain node: Cds, ro and the drain branch in parallel
    yd = impedance(C(device.cds + half.drain_c)).reciprocal() + impedance(half.drain).reciprocal()
    if np.isfinite(device.ro):
        yd = yd + 1.0 / device.ro
    zd = yd.reciprocal()

    # Expand z11 z22 - z12 z21, which reduces to the form below
    return zg * (zgd + zgs + zd + device.gm * zd * zgs) + zgs * (zgd + zd)


def roots_by_determinant(half):
    return determinant(half).zeros() * OMEGA_UNIT


class _Nodal:
    """Nodal matrices G + sC, with a current unknown for each inductor."""

    def __init__(self):
        self.nodes = 0
        self.stamps = []

    def node(self):
        self.nodes += 1
        return self.nodes

    def add(self, tree, a, b):
        kind, value = tree
        if kind == "series":
            parts = value
            for index, part in enumerate(parts):
                end = b if index == len(parts) - 1 else self.node()
                self.add(part, a, end)
                a = end
        elif kind == "parallel":
            for part in value:
                self.add(part, a, b)
        else:
            self.stamps.append((kind, _scaled(kind, value), a, b))

    def matrices(self, gm=None):
        inductors = [stamp for stamp in self.stamps if stamp[0] == "L"]
        size = self.nodes + len(inductors)
        g = np.zeros((size + 1, size + 1))
        c = np.zeros((size + 1, size + 1))
        row = self.nodes
        for kind, value, a, b in self.stamps:
            if kind == "R":
                target, entry = g, 1.0 / value
            elif kind == "C":
                target, entry = c, value
            if kind in ("R", "C"):
                target[a, a] += entry
                target[b, b] += entry
                target[a, b] -= entry
                target[b, a] -= entry
                continue
            row += 1
            g[a, row] += 1.0
            g[b, row] -= 1.0
            g[row, a] += 1.0
            g[row, b] -= 1.0
            c[row, row] -= value
        if gm is not None:
            value, drain, gate = gm
            g[drain, gate] += value
        return g[1:, 1:], c[1:, 1:]


def roots_by_eigenvalues(half):
    """Natural frequencies as generalized eigenvalues of the nodal matrices."""
    device = half.device
    net = _Nodal()
    gate, drain = net.node(), net.node()
    net.add(half.gate, gate, 0)
    net.add(C(device.cgs + half.gate_c), gate, 0)
    net.add(C(device.cgd), gate, drain)
    net.add(C(device.cds + half.drain_c), drain, 0)
    if np.isfinite(device.ro):
        net.add(R(device.ro), drain, 0)
    net.add(half.drain, drain, 0)
    g, c = net.matrices(gm=(device.gm, drain, gate))

    # Solve G x = -s C x, keeping the finite eigenvalues
    values = linalg.eig(g, -c, right=False)
    finite = values[np.isfinite(values) & (np.abs(values) < 1e6)]
    return finite * OMEGA_UNIT


def _significant(roots):
    roots = np.asarray(roots, dtype=complex)
    return roots[np.abs(roots) > 1e-6 * OMEGA_UNIT]


def natural_frequencies(half):
    """Roots of det Z, checked against the nodal eigenvalues.

    Raises ValueError when the two sets differ, which points at a branch
    built wrongly or a common factor left uncancelled.
    """
    by_det = np.sort_complex(_significant(roots_by_determinant(half)))
    by_eig = np.sort_complex(_significant(roots_by_eigenvalues(half)))
    if len(by_det) != len(by_eig) or not _agree(by_det, by_eig):
        raise ValueError("determinant roots %s and nodal eigenvalues %s differ"
                         % (_ghz(by_det), _ghz(by_eig)))
    return by_det


def _agree(first, second):
    unused = list(second)
    for root in first:
        distance = [abs(root - other) for other in unused]
        best = int(np.argmin(distance))
        if distance[best] > AGREE * abs(root):
            return False
        unused.pop(best)
    return True


def _ghz(roots):
    return ", ".join(f"{root.real / 2e9 / np.pi:.3f}{root.imag / 2e9 / np.pi:+.3f}j GHz" for root in roots)


def damping(root):
    """Damping ratio -Re(s)/|s|; negative for a growing root."""
    return -root.real / abs(root)


def least_damped(roots):
    """The root of least damping and its ratio."""
    if len(roots) == 0:
        raise ValueError("no natural frequency to judge")
    ratios = [damping(root) for root in roots]
    index = int(np.argmin(ratios))
    return roots[index], ratios[index]


def published_case(lg, rg, ld, rd, cg=None, device=None):
    """The half-circuit of the cited analysis: gate and drain inductors to ground.

    A gate capacitor cg in series with the gate inductor gives Section IV-B.
    """
    gate = series(L(lg), R(rg), C(cg) if cg else None)
    drain = series(L(ld), R(rd))
    return HalfCircuit(device=device, gate=gate, drain=drain)
