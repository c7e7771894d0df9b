"""Two-port S-parameter figures."""

import numpy as np

from divotpa import measure

COLUMNS = [f"{part}(s_{row}_{column})" for row, column in ((1, 1), (2, 1), (1, 2), (2, 2))
           for part in ("real", "imag")]


def read(path):
    """Return frequency and the complex S11, S21, S12 and S22 written by wrdata."""
    data = measure.read_wrdata(path, COLUMNS)
    if "frequency" not in data:
        raise ValueError(f"{path}: the scale is not frequency")
    frequency = data["frequency"]
    values = [data[COLUMNS[index]] + 1j * data[COLUMNS[index + 1]]
              for index in range(0, len(COLUMNS), 2)]
    return (frequency, *values)


def _matrix(s11, s21, s12, s22):
    arrays = [np.atleast_1d(np.asarray(value, dtype=complex))
              for value in (s11, s21, s12, s22)]
    if len({array.shape for array in arrays}) > 1:
        raise ValueError("S-parameter arrays differ in shape")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("S-parameters hold NaN or infinite values")
    return arrays


def mu(s11, s21, s12, s22):
    """Return the Edwards-Sinsky stability factors (mu at port 1, mu' at port 2).

    Each is 1 or more at a frequency exactly when the two-port is
    unconditionally stable there. A port whose reflection already exceeds 1
    gives a negative value.
    """
    s11, s21, s12, s22 = _matrix(s11, s21, s12, s22)
    delta = s11 * s22 - s12 * s21
    feedback = np.abs(s12 * s21)
    port1 = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + feedback)
    port2 = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + feedback)
    return port1, port2


def db(value):
    """Return 20 log10 |value|."""
    magnitude = np.abs(np.asarray(value, dtype=complex))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("magnitude must be positive and finite")
    result = 20 * np.log10(magnitude)
    return float(result) if result.ndim == 0 else result


def at(frequency, values, target, tolerance=1e-6):
    """Return the value on the grid point at target, which must be on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance * target:
        raise ValueError(f"{target:.6g} Hz is not on the frequency grid")
    return np.asarray(values)[index]
