"""Common-mode half-circuit of the push-pull pair and its natural frequencies."""

from dataclasses import dataclass, field

import numpy as np
from scipy import linalg

from numpy.polynomial import polynomial as poly

# Elements are scaled to a 1 GHz radian frequency, so polynomial coefficients
# stay within a few decades of each other.
OMEGA_UNIT = 2 * np.pi * 1e9

# Two root sets agree when every root of one lies this close, relative to its
# magnitude, to a root of the other.
AGREE = 1e-4

# Polished roots this close, relative to their magnitude, are one root.
SAME_ROOT = 1e-6

# The determinant vanishes at a root when it is this small against its terms;
# at a cancelled common factor it stays of order one.
VANISHES = 1e-6

# Natural frequencies are judged below this magnitude: above it every root is
# an RC time constant of a few picoseconds, far above the device's transit
# frequency, and the polynomial roots lose their accuracy there.
BAND = 2 * np.pi * 200e9

POLISH_STEPS = 20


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
    """A centre-tap network as a whole: rpar, cpar and a series rdamp, cdamp, ldamp.

    ldamp is the damper loop's inductance, which a capacitance-only
    extraction leaves out; it is estimated from the drawn geometry. riso and
    cfar, where given, are a second series branch: circuitry behind an
    isolation resistor.
    """
    rpar: float
    cpar: float
    rdamp: float
    cdamp: float
    ldamp: float = 0.0
    riso: float = 0.0
    cfar: float = 0.0

    def shared(self):
        """The half-circuit's share, each element at twice its impedance."""
        return parallel(R(2 * self.rpar), C(self.cpar / 2),
                        series(R(2 * self.rdamp), C(self.cdamp / 2),
                               L(2 * self.ldamp) if self.ldamp > 0 else None),
                        series(R(2 * self.riso), C(self.cfar / 2)) if self.cfar > 0 else None)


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
    if kind in ("L", "C"):
        return value * OMEGA_UNIT
    return value


def _sum(first, second):
    """Sum of two ratios (numerator, denominator), lowest order first."""
    return (poly.polyadd(poly.polymul(first[0], second[1]), poly.polymul(second[0], first[1])),
            poly.polymul(first[1], second[1]))


def _product(first, second):
    return poly.polymul(first[0], second[0]), poly.polymul(first[1], second[1])


def _flip(ratio):
    return ratio[1], ratio[0]


def impedance(tree):
    """Impedance of a tree as (numerator, denominator) in s / OMEGA_UNIT.

    Polynomials are multiplied out without division, so no rounding enters
    through a factorisation; the common factors are cancelled on the roots.
    """
    kind, value = tree
    if kind == "R":
        return np.array([float(value)]), np.ones(1)
    if kind == "L":
        return np.array([0.0, _scaled(kind, value)]), np.ones(1)
    if kind == "C":
        if not value > 0:
            raise ValueError("a capacitor of zero has no impedance")
        return np.ones(1), np.array([0.0, _scaled(kind, value)])
    if kind == "series":
        total = (np.zeros(1), np.ones(1))
        for part in value:
            total = _sum(total, impedance(part))
        return total
    if kind == "parallel":
        admittance = (np.zeros(1), np.ones(1))
        for part in value:
            admittance = _sum(admittance, _flip(impedance(part)))
        return _flip(admittance)
    raise ValueError(f"unknown element {kind!r}")


def impedance_at(tree, s):
    """Impedance of a tree at one complex frequency s in rad/s."""
    kind, value = tree
    if kind == "R":
        return value
    if kind == "L":
        return s * value
    if kind == "C":
        return 1 / (s * value)
    if kind == "series":
        return sum(impedance_at(part, s) for part in value)
    if kind == "parallel":
        return 1 / sum(1 / impedance_at(part, s) for part in value)
    raise ValueError(f"unknown element {kind!r}")


def _loop_determinant(zg, zgs, zgd, zd, gm, add, times):
    # Equations 1 to 4: loop 1 through the gate branch and Cgs, loop 2 through
    # Cgd and the drain node; z11 z22 - z12 z21 reduces to this form
    return add(times(zg, add(add(add(zgd, zgs), zd), times(times(gm, zd), zgs))),
               times(zgs, add(zgd, zd)))


def determinant(half):
    """det Z of the two-loop network as (numerator, denominator)."""
    device = half.device
    ydrain = _sum(_flip(impedance(C(device.cds + half.drain_c))), _flip(impedance(half.drain)))
    if np.isfinite(device.ro):
        ydrain = _sum(ydrain, (np.array([1.0 / device.ro]), np.ones(1)))
    return _loop_determinant(impedance(half.gate), impedance(C(device.cgs + half.gate_c)),
                             impedance(C(device.cgd)), _flip(ydrain),
                             (np.array([device.gm]), np.ones(1)), _sum, _product)


def determinant_at(half, s):
    """det Z at one complex frequency s in rad/s, and the size of its terms."""
    device = half.device
    ydrain = s * (device.cds + half.drain_c) + 1 / impedance_at(half.drain, s)
    if np.isfinite(device.ro):
        ydrain = ydrain + 1 / device.ro
    parts = (impedance_at(half.gate, s), 1 / (s * (device.cgs + half.gate_c)),
             1 / (s * device.cgd), 1 / ydrain, device.gm)
    value = _loop_determinant(*parts, lambda a, b: a + b, lambda a, b: a * b)
    size = _loop_determinant(*(abs(part) for part in parts),
                             lambda a, b: a + b, lambda a, b: a * b)
    return value, size


def _polish(half, root):
    """Newton steps on the directly evaluated determinant.

    Returns the root, |det Z| against the size of its terms there (near zero
    at a natural frequency, of order one at a cancelled common factor) and
    whether the steps converged.
    """
    converged = False
    for _ in range(POLISH_STEPS):
        step = 1e-7 * abs(root)
        value, _ = determinant_at(half, root)
        slope = (determinant_at(half, root + step)[0]
                 - determinant_at(half, root - step)[0]) / (2 * step)
        if slope == 0 or not np.isfinite(slope):
            break
        move = value / slope
        if abs(move) > 0.1 * abs(root):
            break
        root = root - move
        if abs(move) <= 1e-13 * abs(root):
            converged = True
            break
    value, size = determinant_at(half, root)
    return root, abs(value) / size, converged or value == 0


def roots_by_determinant(half):
    """Zeros of det Z within the band, common factors cancelled.

    The multiplied-out numerator also holds the factors that its denominator
    shares. Each numerator root is polished on the determinant as evaluated
    from the element values, and kept only where the determinant vanishes.
    A cancelled factor close to a natural frequency can drift towards it
    without converging, so only converged roots are kept; the natural
    frequency itself is found from its own numerator root.
    """
    numerator, _ = determinant(half)
    zeros = poly.polyroots(numerator) * OMEGA_UNIT
    kept = []
    for zero in zeros[(np.abs(zeros) > 1e-6 * OMEGA_UNIT) & (np.abs(zeros) < BAND)]:
        root, residue, converged = _polish(half, zero)
        if not converged or residue > VANISHES or abs(root) >= BAND:
            continue
        if all(abs(root - other) > SAME_ROOT * abs(root) for other in kept):
            kept.append(root)
    return np.array(kept, dtype=complex)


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
    values = values[np.isfinite(values)] * OMEGA_UNIT
    return values[np.abs(values) < BAND]


def _significant(roots):
    roots = np.asarray(roots, dtype=complex)
    return roots[np.abs(roots) > 1e-6 * OMEGA_UNIT]


def natural_frequencies(half):
    """Natural frequencies from the nodal eigenvalues, checked against the roots of det Z.

    Every root of det Z must be an eigenvalue, and every eigenvalue a root of
    det Z, with one exception: a decaying real mode inside a tap network (its
    shunt capacitance discharging through the damper) nearly cancels against
    a pole of that network's own impedance, and the loop determinant then
    shows neither. Such a mode is passive and can't grow, so it is accepted
    when only the eigenvalues hold it. Raises ValueError for any other
    difference, which points at a branch built wrongly or a common factor
    left uncancelled.
    """
    by_det = np.sort_complex(_significant(roots_by_determinant(half)))
    by_eig = np.sort_complex(_significant(roots_by_eigenvalues(half)))
    extra, missing = _unmatched(by_det, by_eig)
    hidden = [root for root in missing if abs(root.imag) <= AGREE * abs(root) and root.real < 0]
    if extra or len(hidden) != len(missing):
        raise ValueError("determinant roots %s and nodal eigenvalues %s differ"
                         % (_ghz(by_det), _ghz(by_eig)))
    return by_eig


def _unmatched(first, second):
    """Roots of each list with no partner in the other, matched nearest first."""
    unused = list(second)
    extra = []
    for root in first:
        distance = [abs(root - other) for other in unused]
        best = int(np.argmin(distance)) if distance else None
        if best is None or distance[best] > AGREE * abs(root):
            extra.append(root)
            continue
        unused.pop(best)
    return extra, unused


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
    gate = series(L(lg), R(rg), C(cg) if cg is not None else None)
    drain = series(L(ld), R(rd))
    return HalfCircuit(device=device, gate=gate, drain=drain)
