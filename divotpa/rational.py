"""Ratios of polynomials in s."""

import numpy as np
from numpy.polynomial import polynomial as poly

EPS = np.finfo(float).eps

# Two factors closer than this (relative) are taken as the same factor.
SAME_FACTOR = 1e-8

# A numerator whose value at a factor's root is this small against the sum of
# its terms there is taken as divisible by the factor.
DIVISIBLE = 1e-8


def _trim(coefficients):
    coefficients = np.atleast_1d(np.asarray(coefficients, dtype=float))
    nonzero = np.flatnonzero(coefficients)
    if nonzero.size == 0:
        return np.zeros(1)
    return coefficients[: nonzero[-1] + 1].copy()


def _add(first, second):
    size = max(len(first), len(second))
    first = np.pad(first, (0, size - len(first)))
    second = np.pad(second, (0, size - len(second)))
    total = first + second

    # Zero what is left of an exact cancellation, because a rounding residue in
    # the leading coefficient would show up as a huge spurious root.
    residue = np.abs(total) <= 64 * EPS * (np.abs(first) + np.abs(second))
    total[residue] = 0.0
    return _trim(total)


def _factor_roots(factor):
    if len(factor) == 2:
        return np.array([-factor[0]], dtype=complex)
    return np.roots(factor[::-1]).astype(complex)


def _same(first, second):
    if len(first) != len(second):
        return False
    scale = max(np.max(np.abs(first)), np.max(np.abs(second)))
    return bool(np.all(np.abs(first - second) <= SAME_FACTOR * scale))


def _split(monic):
    """Split a monic polynomial into monic real factors of degree one or two."""
    roots = poly.polyroots(monic) if len(monic) > 1 else np.array([])
    factors = []
    tolerance = 1e-9
    upper = [root for root in roots if root.imag > tolerance * abs(root)]
    real = [root.real for root in roots if abs(root.imag) <= tolerance * abs(root)]
    for root in upper:
        factors.append(np.array([abs(root) ** 2, -2.0 * root.real, 1.0]))
    for root in real:
        factors.append(np.array([-root, 1.0]))
    return _merge([], [(factor, 1) for factor in factors], np.add)


def _merge(first, second, combine):
    merged = [[factor, count] for factor, count in first]
    for factor, count in second:
        for entry in merged:
            if _same(entry[0], factor):
                entry[1] = combine(entry[1], count)
                break
        else:
            merged.append([factor, combine(0, count)])
    return [(factor, int(count)) for factor, count in merged if count > 0]


def _expand(factors):
    product = np.ones(1)
    for factor, count in factors:
        for _ in range(count):
            product = poly.polymul(product, factor)
    return product


def _divisible(numerator, factor):
    for root in _factor_roots(factor):
        powers = root ** np.arange(len(numerator))
        scale = np.sum(np.abs(numerator) * np.abs(powers))
        if scale == 0.0 or abs(np.dot(numerator, powers)) > DIVISIBLE * scale:
            return False
    return True


class Ratio:
    """A numerator polynomial over a product of monic real factors.

    Coefficients are lowest order first. Every operation cancels the factors
    that divide the numerator, so a ratio is kept in lowest terms.
    """

    def __init__(self, numerator, factors=()):
        self.numerator = _trim(numerator)
        self.factors = [(np.asarray(factor, dtype=float), int(count)) for factor, count in factors]
        self._cancel()

    @classmethod
    def fraction(cls, numerator, denominator):
        denominator = _trim(denominator)
        if not np.any(denominator):
            raise ZeroDivisionError("ratio with a zero denominator")
        lead = denominator[-1]
        return cls(np.asarray(numerator, dtype=float) / lead, _split(denominator / lead))

    @classmethod
    def constant(cls, value):
        return cls([value])

    def _cancel(self):
        if not np.any(self.numerator):
            self.factors = []
            return
        kept = []
        for factor, count in self.factors:
            while count > 0 and len(self.numerator) >= len(factor) and _divisible(self.numerator, factor):
                quotient, _ = poly.polydiv(self.numerator, factor)
                self.numerator = _trim(quotient)
                count -= 1
            if count > 0:
                kept.append((factor, count))
        self.factors = kept

    def is_zero(self):
        return not np.any(self.numerator)

    def denominator(self):
        return _expand(self.factors)

    def zeros(self):
        if len(self.numerator) < 2:
            return np.array([], dtype=complex)
        return poly.polyroots(self.numerator).astype(complex)

    def poles(self):
        if not self.factors:
            return np.array([], dtype=complex)
        return np.concatenate([np.repeat(_factor_roots(factor), count) for factor, count in self.factors])

    def __call__(self, s):
        return poly.polyval(s, self.numerator) / poly.polyval(s, self.denominator())

    def _lift(self, other):
        return other if isinstance(other, Ratio) else Ratio.constant(float(other))

    def __add__(self, other):
        other = self._lift(other)
        common = _merge(self.factors, other.factors, max)
        mine = _expand(_merge(common, [(f, -c) for f, c in self.factors], np.add))
        theirs = _expand(_merge(common, [(f, -c) for f, c in other.factors], np.add))
        numerator = _add(poly.polymul(self.numerator, mine), poly.polymul(other.numerator, theirs))
        return Ratio(numerator, common)

    __radd__ = __add__

    def __neg__(self):
        return Ratio(-self.numerator, self.factors)

    def __sub__(self, other):
        return self + (-self._lift(other))

    def __rsub__(self, other):
        return self._lift(other) + (-self)

    def __mul__(self, other):
        other = self._lift(other)
        return Ratio(poly.polymul(self.numerator, other.numerator), _merge(self.factors, other.factors, np.add))

    __rmul__ = __mul__

    def reciprocal(self):
        if self.is_zero():
            raise ZeroDivisionError("reciprocal of a zero ratio")
        lead = self.numerator[-1]
        return Ratio(self.denominator() / lead, _split(self.numerator / lead))

    def __truediv__(self, other):
        return self * self._lift(other).reciprocal()

    def __rtruediv__(self, other):
        return self._lift(other) * self.reciprocal()

    def __repr__(self):
        return f"Ratio(numerator={self.numerator!r}, poles={self.poles()!r})"


def parallel(*impedances):
    """Impedance of branches in parallel."""
    admittance = Ratio.constant(0.0)
    for impedance in impedances:
        admittance = admittance + impedance.reciprocal()
    return admittance.reciprocal()
