"""Measurements on ngspice transients."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize_scalar

MIN_SAMPLES_PER_CYCLE = 8
RIPPLE_SAMPLES_PER_WINDOW = 40
RESAMPLE_POINTS_PER_CYCLE = 64
RING_MIN_SAMPLES = 64
RING_RANK_TOLERANCE = 1e-3
RING_MAX_ORDER = 40
RING_FIT_TOLERANCE = 0.02
RING_SIGNIFICANCE = 0.05
RING_SAMPLES_PER_CYCLE = 4
APPROACH_MIN_SAMPLES = 20
APPROACH_GRID = 200
APPROACH_LONGEST_SPANS = 4
APPROACH_FIT_TOLERANCE = 0.02
SETTLED_TIME_CONSTANTS = 5


class Mode(NamedTuple):
    """One damped exponential of a ringing record.

    rate is Re(s), negative for a decaying mode. zeta is -Re(s)/|s|, so a
    non-oscillating mode reads 1 when it decays and -1 when it grows. peak is
    the mode's largest magnitude within the fitted record.
    """

    frequency: float
    zeta: float
    rate: float
    peak: float
    significant: bool


class Ringing(NamedTuple):
    """The least-damped significant mode of a record, with every mode fitted."""

    frequency: float
    zeta: float
    modes: tuple
    residual: float


class Approach(NamedTuple):
    """An exponential approach, final + change * exp(-(t - start) / tau).

    The fit runs from start to stop, and residual is its rms misfit in the
    unit of the values.
    """

    final: float
    change: float
    tau: float
    start: float
    stop: float
    residual: float

    def at(self, t):
        return self.final + self.change * np.exp(-(np.asarray(t) - self.start) / self.tau)

    @property
    def spans(self):
        """Time constants from the start of the fit to its end."""
        return (self.stop - self.start) / self.tau

    @property
    def moved(self):
        """Size of the fitted change from the start of the fit to its end."""
        return abs(self.change) * -math.expm1(-self.spans)


class Settled(NamedTuple):
    """The final level of a record whose last windows have settled.

    level is the mean of the last windows and drift is level less the fitted
    final value of the approach. flat is True when the fitted exponential
    moves by no more than the tolerance, so its time constant was not judged.
    """

    level: float
    drift: float
    fit: Approach
    flat: bool


class Settling(NamedTuple):
    """A time from an event, with settled False when the record ended first.

    When settled is False, time is the record end less the event time, so it
    fails any limit the record was sized to show.
    """

    time: float
    settled: bool


def read_wrdata(path, names):
    """Read vectors from a file written by ngspice wrdata.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one header line of vector names and then rows whose first column is
    the scale. The result maps each requested name, and the scale's own header
    name, to a numpy array. Names match without regard to case because ngspice
    writes them in lower case.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # Split non-blank lines into cells
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check the header
    header = lines[0][1]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")
    keys = [name.lower() for name in header]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise ValueError(f"{path}: header repeats {', '.join(repeated)} "
                         "(set wr_singlescale)")

    # Check and convert the rows
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    for number, cells in rows:
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells where the "
                             f"header names {len(header)}")
    try:
        data = np.array([cells for _, cells in rows], dtype=float)
    except ValueError:
        for number, cells in rows:
            for cell in cells:
                if not _is_number(cell):
                    raise ValueError(f"{path}:{number}: non-numeric cell "
                                     f"{cell!r}") from None
        raise
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise ValueError(f"{path}:{rows[bad[0]][0]}: NaN or infinite value")
    backwards = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if backwards.size:
        raise ValueError(f"{path}:{rows[backwards[0] + 1][0]}: scale "
                         f"{header[0]} does not increase")

    # Pick the requested vectors
    result = {header[0]: data[:, 0]}
    for name in names:
        if name.lower() not in keys:
            raise ValueError(f"{path}: no vector {name!r} in header "
                             f"{' '.join(header)}")
        result[name] = data[:, keys.index(name.lower())]
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape ({t.shape} "
                         f"and {v.shape})")
    if t.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _window(t, v, start, stop):
    if not stop > start:
        raise ValueError(f"empty window {start:.6g} s to {stop:.6g} s")

    # Allow rounding at the record ends only
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s lies outside "
                         f"the data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    start = max(start, t[0])
    stop = min(stop, t[-1])

    # Add interpolated end points
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside],
                             [np.interp(stop, t, v)]))
    return times, values


def _check_steps(times, longest, what):
    step = np.diff(times)
    worst = int(np.argmax(step))
    if step[worst] > longest * (1 + 1e-9):
        raise ValueError(f"step of {step[worst]:.4g} s at {times[worst]:.6g} s "
                         f"is longer than {longest:.4g} s, too coarse for {what}")


def _trapezoid(y, x):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1])) / 2)


def _check_count(value, label="cycles", least=1):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise ValueError(f"{label} must be a whole number of at least {least}, "
                         f"not {value!r}")
    return int(value)


def _check_frequency(f0):
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError(f"frequency must be positive, not {f0!r}")
    return 1.0 / f0


def _resample(t, v, grid):
    # Use cubic Hermite pieces because linear interpolation leaves about 2% of a
    # second harmonic behind at 50 points a cycle, which masks a small remainder.
    step = np.diff(t)
    slope = np.diff(v) / step
    tangent = np.empty_like(v)
    tangent[1:-1] = ((step[1:] * slope[:-1] + step[:-1] * slope[1:])
                     / (step[1:] + step[:-1]))
    tangent[0] = slope[0]
    tangent[-1] = slope[-1]

    index = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, t.size - 2)
    u = (grid - t[index]) / step[index]
    return ((1 + 2 * u) * (1 - u) ** 2 * v[index]
            + u * (1 - u) ** 2 * step[index] * tangent[index]
            + u * u * (3 - 2 * u) * v[index + 1]
            + u * u * (u - 1) * step[index] * tangent[index + 1])


def fundamental(t, v, f0, t_start, cycles):
    """Return the complex peak amplitude of the f0 component of v.

    The quadrature runs over exactly `cycles` periods from t_start with the
    trapezoid rule on the samples, so an adaptive grid is accepted. The phase
    is referred to t = 0, so A cos(2 pi f0 t + phi) reads A exp(j phi).
    """
    t, v = _trace(t, v)
    period = _check_frequency(f0)
    cycles = _check_count(cycles)
    return _fundamental(t, v, f0, t_start, cycles)


def _fundamental(t, v, f0, start, cycles):
    duration = cycles / f0
    times, values = _window(t, v, start, start + duration)
    _check_steps(times, 1 / f0 / MIN_SAMPLES_PER_CYCLE,
                 f"{MIN_SAMPLES_PER_CYCLE} samples a cycle")
    phase = 2 * math.pi * f0 * times
    in_phase = _trapezoid(values * np.cos(phase), times)
    quadrature = _trapezoid(values * np.sin(phase), times)
    return complex(2 * in_phase / duration, -2 * quadrature / duration)


def envelope(t, v, f0, t_start, t_stop):
    """Return cycle centre times and the fundamental amplitude of each cycle.

    Whole cycles are taken from t_start, and a part cycle before t_stop is
    dropped.
    """
    t, v = _trace(t, v)
    period = _check_frequency(f0)
    count = int(math.floor((t_stop - t_start) / period + 1e-9))
    if count < 1:
        raise ValueError(f"no whole cycle between {t_start:.6g} s and "
                         f"{t_stop:.6g} s")
    starts = t_start + period * np.arange(count)
    amplitudes = np.array([abs(_fundamental(t, v, f0, start, 1))
                           for start in starts])
    return starts + period / 2, amplitudes


def window_means(t, v, t_start, t_stop, width):
    """Return centre times and the time average of v over each whole window.

    Windows of `width` are taken from t_start, a part window before t_stop is
    dropped, and every window must hold MIN_SAMPLES_PER_CYCLE steps or more.
    Over whole carrier periods this removes the carrier from a bias record.
    """
    t, v = _trace(t, v)
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"window width must be positive, not {width!r}")
    count = int(math.floor((t_stop - t_start) / width + 1e-9))
    if count < 1:
        raise ValueError(f"no whole window of {width:.4g} s between "
                         f"{t_start:.6g} s and {t_stop:.6g} s")
    edges = t_start + width * np.arange(count + 1)
    times, _ = _window(t, v, edges[0], edges[-1])
    _check_steps(times, width / MIN_SAMPLES_PER_CYCLE,
                 f"{MIN_SAMPLES_PER_CYCLE} samples a window")

    # Integrate the linear interpolant up to each edge
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    inside = edges - t[index]
    level = np.interp(edges, t, v)
    total = area[index] + inside * (v[index] + level) / 2
    return edges[:-1] + width / 2, np.diff(total) / width


def _fit_exponential(times, values):
    """Least-squares final + change * exp(-(t - t0) / tau) over every sample.

    For a given tau the level and change are linear, so the search runs over
    tau alone, on a log grid from the sample spacing to APPROACH_LONGEST_SPANS
    times the record and then refined between the grid's neighbours.
    """
    offset = times - times[0]
    span = float(offset[-1])
    shortest = float(np.min(np.diff(offset)))
    longest = APPROACH_LONGEST_SPANS * span

    def solve(log_tau):
        basis = np.column_stack((np.ones_like(offset), np.exp(-offset / math.exp(log_tau))))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients, values - basis @ coefficients

    def cost(log_tau):
        return float(np.sum(solve(log_tau)[1] ** 2))

    grid = np.linspace(math.log(shortest), math.log(longest), APPROACH_GRID)
    best = int(np.argmin([cost(point) for point in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    log_tau = minimize_scalar(cost, bounds=(low, high), method="bounded",
                              options={"xatol": 1e-6}).x
    if cost(grid[best]) < cost(log_tau):
        log_tau = grid[best]
    (final, change), residual = solve(log_tau)
    return (float(final), float(change), math.exp(log_tau), shortest, longest,
            float(np.sqrt(np.mean(residual ** 2))))


def _fit_samples(times, values, t_start, t_stop):
    times, values = _levels("times", times, "values", values)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times do not increase")
    inside = (times >= t_start) & (times <= t_stop)
    if np.count_nonzero(inside) < APPROACH_MIN_SAMPLES:
        raise ValueError(f"{np.count_nonzero(inside)} samples from {t_start:.6g} s "
                         f"to {t_stop:.6g} s, fewer than {APPROACH_MIN_SAMPLES}")
    return times[inside], values[inside]


def approach(times, values, t_start, t_stop, least):
    """Fit one exponential approach to the samples from t_start to t_stop.

    The samples must already be free of the carrier (window_means). A record
    that moves by `least` or less peak to peak, whose fitted time constant
    is one sample spacing or less (a jump) or as long as the search allows (a
    ramp that does not level off), or that misses the fit by more than 2% rms
    of its peak to peak, raises ValueError.
    """
    times, values = _fit_samples(times, values, t_start, t_stop)
    moved = float(np.ptp(values))
    if not moved > least:
        raise ValueError(f"no approach: the record moves by {moved:.4g} peak to "
                         f"peak, not more than {least:.4g}")
    final, change, tau, shortest, longest, residual = _fit_exponential(times, values)
    if tau <= shortest * (1 + 1e-6):
        raise ValueError(f"the record jumps within one sample of {shortest:.4g} s "
                         "and holds no exponential approach")
    if tau >= longest * (1 - 1e-6):
        raise ValueError(f"the record does not level off between {t_start:.6g} s "
                         f"and {t_stop:.6g} s")
    if residual > APPROACH_FIT_TOLERANCE * moved:
        raise ValueError(f"the record does not fit one exponential: {residual:.4g} "
                         f"rms left over on {moved:.4g} peak to peak")
    return Approach(final, change, tau, float(times[0]), float(times[-1]), residual)


def settled_level(times, values, t_start, last, tolerance):
    """Return the mean of the last windows once the record is shown settled.

    One exponential approach is fitted from t_start to the record end. The
    record has settled when the fit follows it within `tolerance` rms, the
    mean of the `last` windows lies within tolerance of the fitted final
    value, and the fit spans SETTLED_TIME_CONSTANTS time constants or more.
    A fit whose exponential moves by no more than tolerance over its whole
    span is flat there, and its time constant is not judged. Otherwise
    ValueError is raised.
    """
    times, values = _fit_samples(times, values, t_start, np.inf)
    last = _check_count(last, "last")
    if last > times.size // 2:
        raise ValueError(f"{last} last windows take over half of the "
                         f"{times.size} fitted")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")

    final, change, tau, *_, residual = _fit_exponential(times, values)
    fit = Approach(final, change, tau, float(times[0]), float(times[-1]), residual)
    level = float(np.mean(values[-last:]))
    if residual > tolerance:
        raise ValueError(f"the record does not follow one exponential approach: "
                         f"{residual:.4g} rms left over, more than {tolerance:.4g}")
    if abs(level - final) > tolerance:
        raise ValueError(f"the record has not settled: its last {last} windows "
                         f"read {level:.6g} against a fitted final {final:.6g}, "
                         f"more than {tolerance:.4g} apart")
    flat = fit.moved <= tolerance
    if not flat and fit.spans < SETTLED_TIME_CONSTANTS:
        raise ValueError(f"the record has not settled: the fit from {t_start:.6g} s "
                         f"spans {fit.spans:.2f} time constants of {tau:.4g} s, "
                         f"fewer than {SETTLED_TIME_CONSTANTS}")
    return Settled(level, level - final, fit, flat)


def wake_time(times, amplitudes, t_release, final_cycles, tol_db=1.0):
    """Return the wake time after release as a Settling.

    The final amplitude is the mean of the last `final_cycles` envelope values.
    The wake time runs from t_release to the start of the first cycle from
    which every cycle stays within tol_db of the final amplitude, and is never
    negative. If that stretch starts inside the cycles that set the final
    amplitude, the record is too short to show settling, and the result is the
    record end from t_release with settled False. A final amplitude of zero
    raises ValueError.
    """
    times, amplitudes = _trace(times, amplitudes)
    final_cycles = _check_count(final_cycles, "final_cycles")
    if final_cycles >= times.size:
        raise ValueError(f"{final_cycles} final cycles leave none of the "
                         f"{times.size} to judge")
    if np.any(amplitudes < 0):
        raise ValueError("envelope holds negative amplitudes")

    # Take the cycle length from the centre spacing
    spacing = np.diff(times)
    period = float(np.mean(spacing))
    if np.max(np.abs(spacing - period)) > 1e-6 * period:
        raise ValueError("envelope cycles are not evenly spaced")
    record_end = times[-1] + period / 2
    if t_release >= record_end:
        raise ValueError(f"release at {t_release:.6g} s is after the record "
                         f"end {record_end:.6g} s")

    # Find the last cycle outside tolerance
    final = float(np.mean(amplitudes[-final_cycles:]))
    if final <= 0:
        raise ValueError("final amplitude is zero, so the part never woke")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitudes / final)
    outside = np.flatnonzero(np.abs(level) > tol_db)
    first = outside[-1] + 1 if outside.size else 0

    if first >= times.size - final_cycles:
        return Settling(float(record_end - t_release), False)
    return Settling(max(float(times[first] - period / 2 - t_release), 0.0), True)


def ripple(t, v, t_start, t_stop, window=2e-9):
    """Return window end times and the ripple of v in each window.

    The ripple is the peak-to-peak of v less its least-squares straight line
    over the window. The fit weights each sample by the time it covers, so a
    dense stretch of an adaptive grid does not pull the line. A part window
    before t_stop is dropped.
    """
    t, v = _trace(t, v)
    if not window > 0:
        raise ValueError(f"window must be positive, not {window!r}")
    count = int(math.floor((t_stop - t_start) / window + 1e-9))
    if count < 1:
        raise ValueError(f"no whole window between {t_start:.6g} s and "
                         f"{t_stop:.6g} s")

    ends = t_start + window * np.arange(1, count + 1)
    values = np.empty(count)
    for index, end in enumerate(ends):
        times, samples = _window(t, v, end - window, end)

        # Require 40 samples a window so that a 5 GHz ring in 2 ns has four a period
        _check_steps(times, window / RIPPLE_SAMPLES_PER_WINDOW,
                     f"{RIPPLE_SAMPLES_PER_WINDOW} samples a ripple window")

        # Fit the weighted straight line
        step = np.diff(times)
        weight = np.concatenate(([step[0]], step[:-1] + step[1:], [step[-1]])) / 2
        offset = times - times[0]
        matrix = np.column_stack((np.ones_like(offset), offset))
        root = np.sqrt(weight)
        line, *_ = np.linalg.lstsq(matrix * root[:, None], samples * root,
                                   rcond=None)
        residual = samples - matrix @ line
        values[index] = np.ptp(residual)
    return ends, values


def settle_time(window_ends, ripples, t_event, threshold=2e-3):
    """Return the time after t_event until the ripple stays at or under threshold.

    The time is the end of the last window whose ripple is above threshold,
    measured from t_event, or 0 if none is above. Windows that end at or
    before t_event are ignored. If the last window is above threshold, the
    result is the record end from t_event with settled False.
    """
    ends, values = _levels("window ends", window_ends, "ripples", ripples,
                           least=1)
    order = np.argsort(ends, kind="stable")
    ends, values = ends[order], values[order]
    if np.any(values < 0):
        raise ValueError("ripple values are negative")

    after = ends > t_event
    if not after.any():
        raise ValueError(f"no ripple window ends after the event at "
                         f"{t_event:.6g} s")
    ends, values = ends[after], values[after]

    above = np.flatnonzero(values > threshold)
    if above.size == 0:
        return Settling(0.0, True)
    if above[-1] == values.size - 1:
        return Settling(float(ends[-1] - t_event), False)
    return Settling(float(ends[above[-1]] - t_event), True)


def _levels(*named, least=2):
    labels = named[0::2]
    arrays = [np.asarray(values, dtype=float) for values in named[1::2]]
    for label, values in zip(labels, arrays):
        if values.ndim != 1:
            raise ValueError(f"{label} must be a one-dimensional array")
        if values.size < least:
            raise ValueError(f"{label} holds {values.size} values, fewer "
                             f"than {least}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{label} holds NaN or infinite values")
    if len({values.size for values in arrays}) > 1:
        raise ValueError(f"{', '.join(labels)} differ in length")
    return arrays


def _by_input(pin, *others):
    order = np.argsort(pin, kind="stable")
    pin = pin[order]
    if np.any(np.diff(pin) == 0):
        raise ValueError("input levels repeat")
    return (pin,) + tuple(values[order] for values in others)


def dbm(power_w):
    """Convert watts to dBm."""
    power = np.asarray(power_w, dtype=float)
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ValueError(f"power must be positive and finite, not {power_w!r}")
    result = 10 * np.log10(power / 1e-3)
    return float(result) if result.ndim == 0 else result


def watts(power_dbm):
    """Convert dBm to watts."""
    power = np.asarray(power_dbm, dtype=float)
    if not np.all(np.isfinite(power)):
        raise ValueError(f"power must be finite, not {power_dbm!r}")
    result = 1e-3 * 10 ** (power / 10)
    return float(result) if result.ndim == 0 else result


def p1db(pin_dbm, pout_dbm, small_signal_points=1):
    """Return the output power in dBm at 1 dB gain compression.

    Levels may come in any order. The small-signal gain is the mean over the
    `small_signal_points` lowest input levels. The result is interpolated
    linearly in dB at the first level, with rising input, whose gain is 1 dB
    or more below it. A sweep that never compresses by 1 dB raises ValueError.
    """
    pin, pout = _levels("input levels", pin_dbm, "output levels", pout_dbm)
    pin, pout = _by_input(pin, pout)
    small_signal_points = _check_count(small_signal_points, "small_signal_points")
    if small_signal_points >= pin.size:
        raise ValueError(f"{small_signal_points} small-signal levels leave "
                         f"none of the {pin.size} to compress")

    gain = pout - pin
    compression = np.mean(gain[:small_signal_points]) - gain
    hits = np.flatnonzero(compression >= 1.0)
    if hits.size == 0:
        raise ValueError(f"gain compresses by only {np.max(compression):.2f} dB "
                         f"up to {pin[-1]:.2f} dBm input")
    index = hits[0]
    if index < small_signal_points:
        raise ValueError("small-signal levels already differ by 1 dB or more")

    # Interpolate between the levels either side of 1 dB
    fraction = ((1.0 - compression[index - 1])
                / (compression[index] - compression[index - 1]))
    return float(pout[index - 1] + fraction * (pout[index] - pout[index - 1]))


def pae_at(pout_dbm, pin_dbm, pdc_w, target_dbm):
    """Return the PAE in percent at target_dbm output.

    PAE is (Pout - Pin) / Pdc at each level, interpolated linearly in output
    dBm at the first crossing of the target with rising input. A target
    outside the swept output raises ValueError.
    """
    pout, pin, pdc = _levels("output levels", pout_dbm, "input levels", pin_dbm,
                             "DC powers", pdc_w)
    if np.any(pdc <= 0):
        raise ValueError("DC power must be positive")
    efficiency = 100 * (watts(pout) - watts(pin)) / pdc
    return at_output(pout, pin, efficiency, target_dbm)


def gain_at(pout_dbm, pin_dbm, target_dbm):
    """Return the gain in dB at target_dbm output, as at_output finds it."""
    pout, pin = _levels("output levels", pout_dbm, "input levels", pin_dbm)
    return at_output(pout, pin, pout - pin, target_dbm)


def at_output(pout_dbm, pin_dbm, values, target_dbm):
    """Return values at target_dbm output.

    Levels may come in any order. The result is interpolated linearly in
    output dBm at the first level pair, with rising input, that brackets the
    target. A target outside the swept output raises ValueError.
    """
    pout, pin, values = _levels("output levels", pout_dbm, "input levels", pin_dbm,
                                "values", values)
    pin, pout, values = _by_input(pin, pout, values)

    # Find the first level pair that brackets the target
    for index in range(pin.size - 1):
        low, high = pout[index], pout[index + 1]
        if low == target_dbm:
            return float(values[index])
        if min(low, high) <= target_dbm <= max(low, high):
            fraction = (target_dbm - low) / (high - low)
            return float(values[index] + fraction * (values[index + 1] - values[index]))
    raise ValueError(f"{target_dbm} dBm lies outside the swept output "
                     f"{np.min(pout):.2f} to {np.max(pout):.2f} dBm")


def psat(pout_dbm):
    """Return the highest output power of a sweep in dBm."""
    (pout,) = _levels("output levels", pout_dbm, least=1)
    return float(np.max(pout))


def load_power(amplitude, resistance):
    """Return the power in watts of a peak voltage amplitude into a resistor."""
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, not {resistance!r}")
    return abs(amplitude) ** 2 / (2 * resistance)


def average(t, v, t_start, t_stop):
    """Return the time average of v from t_start to t_stop."""
    t, v = _trace(t, v)
    times, values = _window(t, v, t_start, t_stop)
    return _trapezoid(values, times) / (times[-1] - times[0])


def dc_power(t, supply_current, vdd, f0, t_start, cycles):
    """Return the DC power in watts drawn from vdd over whole cycles.

    supply_current is the current drawn from the supply, positive. Note that
    ngspice reports the branch current of a voltage source as negative while
    it delivers power, so pass -i(vdd). A negative mean raises ValueError.
    """
    period = _check_frequency(f0)
    cycles = _check_count(cycles)
    current = average(t, supply_current, t_start, t_start + cycles * period)
    if current < 0:
        raise ValueError(f"mean supply current is negative ({current:.4g} A); "
                         "pass the current drawn, -i(source)")
    return vdd * current


def cm_remainder(t, vcm, f0, t_start, cycles):
    """Return the peak-to-peak of vcm(t) - 2 vcm(t - T) + vcm(t - 2T) over a window.

    The data window is `cycles` carrier periods from t_start, so the second
    difference covers its last cycles - 2 periods. Both are taken on a uniform
    grid of 64 points a period, resampled with cubic Hermite pieces. A signal
    periodic in the carrier gives about zero, and so does one whose mean or
    harmonic amplitudes still drift linearly, as they do while the bias
    settles after a level step. A common-mode oscillation at any other
    frequency f shows as 8 A sin(pi f / f0)**2 peak to peak.
    """
    t, v = _trace(t, vcm)
    period = _check_frequency(f0)
    cycles = _check_count(cycles, least=3)
    t_stop = t_start + cycles * period
    times, _ = _window(t, v, t_start, t_stop)
    _check_steps(times, period / MIN_SAMPLES_PER_CYCLE,
                 f"{MIN_SAMPLES_PER_CYCLE} samples a cycle")

    step = period / RESAMPLE_POINTS_PER_CYCLE
    count = (cycles - 2) * RESAMPLE_POINTS_PER_CYCLE + 1
    grid = np.clip(t_start + 2 * period + step * np.arange(count), t[0], t[-1])
    difference = (_resample(t, v, grid) - 2 * _resample(t, v, grid - period)
                  + _resample(t, v, grid - 2 * period))
    return float(np.ptp(difference))


def peak_between(t, v, t_start, t_stop):
    """Return the largest |v| among the samples from t_start to t_stop."""
    t, v = _trace(t, v)
    inside = (t >= t_start) & (t <= t_stop)
    if not inside.any():
        raise ValueError(f"no sample from {t_start:.6g} to {t_stop:.6g} s")
    return float(np.max(np.abs(v[inside])))


def ringing(t, v, t_start, t_stop, step, least):
    """Fit v from t_start to t_stop as a sum of damped exponentials.

    The record is resampled with cubic Hermite pieces on a uniform grid of
    `step`, no coarser than the record itself, and its mean is removed. The
    poles come from a matrix pencil whose order is the number of singular
    values of the Hankel matrix above 1e-3 of the largest, and the amplitudes
    from a linear least-squares fit to the samples. A mode that completes
    less than one cycle within the record and whose magnitude changes by less
    than a factor e over it is taken as the level and is not judged, because
    its damping cannot be read from the record (a slow bias recovery fits as
    such a mode); a slow mode that grows or decays faster is judged. Of the other modes, those whose peak within the record is
    at least 5% of the largest are significant, and the least-damped of them
    is returned. A growing mode gives a negative zeta.

    A record that is too short, whose peak-to-peak is `least` or less, that
    does not fit within 2% rms, or whose significant modes are not
    oscillating and do not grow, raises ValueError.
    """
    t, v = _trace(t, v)
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"resampling step must be positive, not {step!r}")
    count = int(math.floor((t_stop - t_start) / step + 1e-9)) + 1
    if count < RING_MIN_SAMPLES:
        raise ValueError(f"{t_start:.6g} s to {t_stop:.6g} s holds {count} samples "
                         f"of {step:.4g} s, fewer than {RING_MIN_SAMPLES}")
    times, _ = _window(t, v, t_start, t_stop)
    _check_steps(times, step, "the ringing fit's resampling step")

    # Resample and check for a response
    grid = np.minimum(t_start + step * np.arange(count), t[-1])
    samples = _resample(t, v, grid)
    samples = samples - np.mean(samples)
    if not np.ptp(samples) > least:
        raise ValueError(f"no ringing: the record moves by {np.ptp(samples):.4g} "
                         f"peak to peak, not more than {least:.4g}")

    # Find the poles by matrix pencil
    columns = count // 3 + 1
    hankel = np.lib.stride_tricks.sliding_window_view(samples, columns)
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    order = int(np.sum(singular > RING_RANK_TOLERANCE * singular[0]))
    if order > RING_MAX_ORDER:
        raise ValueError(f"no clear model order: {order} singular values lie "
                         f"within {RING_RANK_TOLERANCE:g} of the largest")
    basis = right[:order].T
    poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])

    # Fit the amplitudes and check the fit
    powers = poles[None, :] ** np.arange(count)[:, None]
    if not np.all(np.isfinite(powers)):
        raise ValueError("a fitted mode grows beyond the range of the numbers")
    amplitudes, *_ = np.linalg.lstsq(powers, samples.astype(complex), rcond=None)
    residual = float(np.sqrt(np.mean((samples - (powers @ amplitudes).real) ** 2))
                     / np.sqrt(np.mean(samples ** 2)))
    if residual > RING_FIT_TOLERANCE:
        raise ValueError(f"the record does not fit damped sinusoids: {residual:.1%} "
                         f"rms left over with {order} modes")

    # Describe each mode once, without its conjugate and without the level
    duration = grid[-1] - grid[0]
    with np.errstate(divide="ignore"):
        rates = np.log(poles.astype(complex)) / step
    found = []
    for rate, amplitude, pole in zip(rates, amplitudes, poles):
        if pole.imag < 0 or (abs(rate.imag) * duration < 2 * math.pi
                             and abs(rate.real) * duration < 1):
            continue
        scale = 2 if pole.imag > 0 else 1
        peak = scale * abs(amplitude) * max(1.0, math.exp(rate.real * duration))
        found.append((rate.imag / (2 * math.pi), -rate.real / abs(rate),
                      rate.real, peak))
    if not found:
        raise ValueError("no ringing: the record holds only its level")

    # Pick the least-damped significant mode
    largest = max(peak for *_, peak in found)
    modes = tuple(sorted((Mode(*mode, mode[3] >= RING_SIGNIFICANCE * largest)
                          for mode in found), key=lambda mode: -mode.frequency))
    chosen = min((mode for mode in modes if mode.significant),
                 key=lambda mode: mode.zeta)
    if chosen.frequency == 0 and chosen.zeta > 0:
        raise ValueError("no ringing: no significant mode oscillates or grows")
    fastest = max(mode.frequency for mode in modes if mode.significant)
    if fastest * step * RING_SAMPLES_PER_CYCLE > 1:
        raise ValueError(f"a significant mode at {fastest / 1e9:.3f} GHz has fewer "
                         f"than {RING_SAMPLES_PER_CYCLE} samples a cycle")
    return Ringing(chosen.frequency, chosen.zeta, modes, residual)
