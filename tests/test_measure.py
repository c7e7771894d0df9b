"""Tests of the transient measurements."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.45e9
PERIOD = 1 / F0


def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(stop / step * 1.2) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def rising(t, t_release, tau, final):
    elapsed = np.clip(t - t_release, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


# read_wrdata

def test_read_wrdata_case_file():
    data = measure.read_wrdata(CASES / "measure_rc.txt",
                               ["v(in)", "V(OUT)", "i(v1)"])
    assert set(data) == {"time", "v(in)", "V(OUT)", "i(v1)"}
    assert data["time"].size == 59
    assert data["time"][1] == pytest.approx(1e-13)
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(in)"][1] == pytest.approx(6.28318489e-04)
    assert data["V(OUT)"][2] == pytest.approx(1.88244508e-06)
    assert data["i(v1)"][2] == pytest.approx(-1.25475429e-06)


def test_read_wrdata_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the wrdata format cannot be checked")

    # Run the case deck in its own folder
    shutil.copy(CASES / "measure_rc.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "measure_rc.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # Check the source vector against its own formula
    data = measure.read_wrdata(tmp_path / "measure_rc.txt", ["v(in)", "v(out)"])
    expected = np.sin(2 * np.pi * 1e9 * data["time"])
    assert np.max(np.abs(data["v(in)"] - expected)) < 1e-6
    assert data["time"][-1] == pytest.approx(1e-9)
    assert 0 < np.max(data["v(out)"]) < 1


@pytest.mark.parametrize("name, message", [
    ("measure_short_row.txt", "3 cells"),
    ("measure_text_cell.txt", "non-numeric cell 'abc'"),
    ("measure_empty.txt", "empty file"),
    ("measure_no_header.txt", "no header"),
    ("measure_nan.txt", "NaN"),
    ("measure_time_backwards.txt", "does not increase"),
    ("measure_two_scales.txt", "wr_singlescale"),
    ("measure_absent.txt", "no such file"),
])
def test_read_wrdata_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(in)"])


def test_read_wrdata_missing_vector():
    with pytest.raises(ValueError, match="no vector 'v\\(dp\\)'"):
        measure.read_wrdata(CASES / "measure_rc.txt", ["v(in)", "v(dp)"])


# fundamental and envelope

def test_fundamental_amplitude_and_phase():
    t = uneven_grid(20e-9, PERIOD / 50)
    v = (0.1 + 0.3 * np.cos(2 * np.pi * F0 * t + 0.7)
         + 0.05 * np.cos(4 * np.pi * F0 * t) + 0.02 * np.sin(6 * np.pi * F0 * t))
    amplitude = measure.fundamental(t, v, F0, 5e-9, 20)
    assert abs(amplitude) == pytest.approx(0.3, rel=5e-3)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=0.01)


def test_fundamental_sine_lags():
    t = uneven_grid(10e-9, PERIOD / 50)
    amplitude = measure.fundamental(t, 0.3 * np.sin(2 * np.pi * F0 * t), F0,
                                    1e-9, 10)
    assert amplitude.real == pytest.approx(0.0, abs=2e-3)
    assert amplitude.imag == pytest.approx(-0.3, rel=5e-3)


def test_fundamental_window_follows_start():
    t = uneven_grid(20e-9, PERIOD / 50)
    step_time = 8e-9
    v = np.where(t < step_time, 0.3, 0.6) * np.cos(2 * np.pi * F0 * t)
    after = measure.fundamental(t, v, F0, step_time, 10)
    before = measure.fundamental(t, v, F0, step_time - 10 * PERIOD, 10)
    assert abs(after) == pytest.approx(0.6, rel=5e-3)
    assert abs(before) == pytest.approx(0.3, rel=5e-3)


def test_fundamental_rejects_bad_input():
    t = uneven_grid(10e-9, PERIOD / 50)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="outside the data"):
        measure.fundamental(t, v, F0, 8e-9, 10)
    with pytest.raises(ValueError, match="outside the data"):
        measure.fundamental(t, v, F0, -1e-9, 2)
    with pytest.raises(ValueError, match="whole number"):
        measure.fundamental(t, v, F0, 1e-9, 2.5)
    with pytest.raises(ValueError, match="whole number"):
        measure.fundamental(t, v, F0, 1e-9, 0)
    coarse = np.arange(0, 10e-9, PERIOD / 6)
    with pytest.raises(ValueError, match="too coarse"):
        measure.fundamental(coarse, np.cos(2 * np.pi * F0 * coarse), F0, 1e-9, 4)
    with pytest.raises(ValueError, match="NaN"):
        measure.fundamental(t, np.where(t > 5e-9, np.nan, v), F0, 1e-9, 4)


def test_envelope_follows_ramp():
    t = uneven_grid(60e-9, PERIOD / 50)
    amplitude = rising(t, 10e-9, 10e-9, 0.2)
    centres, values = measure.envelope(t, amplitude * np.cos(2 * np.pi * F0 * t),
                                       F0, 5e-9, 55e-9)
    count = math.floor(50e-9 * F0)
    assert values.size == count
    assert centres[0] == pytest.approx(5e-9 + PERIOD / 2)
    assert np.all(np.diff(centres) == pytest.approx(PERIOD))
    late = centres > 11e-9
    expected = rising(centres[late], 10e-9, 10e-9, 0.2)
    assert np.max(np.abs(values[late] - expected)) < 2e-3 * 0.2


# wake_time

def test_wake_time_rising():
    tau = 20e-9
    centres = 20e-9 + PERIOD * (np.arange(560) + 0.5)
    amplitudes = rising(centres, 20e-9, tau, 0.2)
    result = measure.wake_time(centres, amplitudes, 20e-9, 50)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert result.settled
    assert result.time == pytest.approx(expected, abs=PERIOD)


def test_wake_time_falling():
    tau = 20e-9
    centres = 20e-9 + PERIOD * (np.arange(560) + 0.5)
    amplitudes = 0.2 * (1 + 2 * np.exp(-(centres - 20e-9) / tau))
    result = measure.wake_time(centres, amplitudes, 20e-9, 50)
    expected = tau * math.log(2 / (10 ** (1 / 20) - 1))
    assert result.settled
    assert result.time == pytest.approx(expected, abs=PERIOD)


def test_wake_time_from_waveform():
    t_release = 20e-9
    tau = 15e-9
    t = uneven_grid(250e-9, PERIOD / 50)
    v = rising(t, t_release, tau, 0.15) * np.cos(2 * np.pi * F0 * t + 0.4)
    centres, values = measure.envelope(t, v, F0, t_release, 250e-9)
    result = measure.wake_time(centres, values, t_release, 50)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert result.settled
    assert result.time == pytest.approx(expected, abs=2 * PERIOD)


def test_wake_time_waits_for_late_dip():
    centres = PERIOD * (np.arange(400) + 0.5)
    amplitudes = np.full(400, 0.2)
    amplitudes[:20] = 0.01
    amplitudes[100:105] = 0.1
    result = measure.wake_time(centres, amplitudes, 0.0, 50)
    assert result.settled
    assert result.time == pytest.approx(105 * PERIOD)


def test_wake_time_not_settled():
    centres = PERIOD * (np.arange(400) + 0.5)
    amplitudes = 0.2 * np.exp((centres - centres[-1]) / 1e-9)
    result = measure.wake_time(centres, amplitudes, 10e-9, 20)
    assert not result.settled
    assert result.time == pytest.approx(400 * PERIOD - 10e-9)


def test_wake_time_rejects_dead_output():
    centres = PERIOD * (np.arange(100) + 0.5)
    with pytest.raises(ValueError, match="zero"):
        measure.wake_time(centres, np.zeros(100), 0.0, 20)
    with pytest.raises(ValueError, match="none"):
        measure.wake_time(centres, np.ones(100), 0.0, 100)


# window_means

def test_window_means_remove_the_carrier():
    t = uneven_grid(40e-9, PERIOD / 50)
    v = (0.8 + 2e6 * t + 0.2 * np.sin(2 * np.pi * F0 * t + 0.3)
         + 0.05 * np.cos(4 * np.pi * F0 * t))
    centres, means = measure.window_means(t, v, 5e-9, 35e-9, PERIOD)
    assert means.size == math.floor(30e-9 * F0)
    assert centres[0] == pytest.approx(5e-9 + PERIOD / 2)
    assert np.max(np.abs(means - (0.8 + 2e6 * centres))) < 2e-4


def test_window_means_reject_bad_input():
    t = uneven_grid(20e-9, PERIOD / 20)
    v = np.cos(2 * np.pi * F0 * t)
    coarse = np.arange(0, 20e-9, PERIOD / 6)
    with pytest.raises(ValueError, match="too coarse"):
        measure.window_means(coarse, np.cos(2 * np.pi * F0 * coarse), 1e-9, 19e-9, PERIOD)
    with pytest.raises(ValueError, match="no whole window"):
        measure.window_means(t, v, 5e-9, 5.2e-9, PERIOD)
    with pytest.raises(ValueError, match="outside the data"):
        measure.window_means(t, v, 5e-9, 25e-9, PERIOD)
    with pytest.raises(ValueError, match="must be positive"):
        measure.window_means(t, v, 5e-9, 15e-9, 0.0)
    with pytest.raises(ValueError, match="NaN"):
        measure.window_means(t, np.where(t > 8e-9, np.nan, v), 5e-9, 15e-9, PERIOD)


# approach and settled_level

def exponential(times, start, final, change, tau):
    return final + change * np.exp(-(times - start) / tau)


@pytest.mark.parametrize("tau", [30e-9, 75e-9])
@pytest.mark.parametrize("change", [-0.06, 0.04])
def test_approach_finds_time_constant(tau, change):
    times = np.arange(0, 300e-9, PERIOD)
    values = exponential(times, 20e-9, 0.86, change, tau)
    fit = measure.approach(times, values, 20e-9, 300e-9, 1e-3)
    assert fit.tau == pytest.approx(tau, rel=1e-4)
    assert fit.final == pytest.approx(0.86, abs=1e-6)
    assert fit.change == pytest.approx(change, rel=1e-3)
    assert fit.start == pytest.approx(times[times >= 20e-9][0])


def test_approach_window_leaves_out_the_fast_part():
    times = np.arange(0, 400e-9, PERIOD)
    values = (exponential(times, 0.0, 0.86, -0.3, 3e-9)
              + exponential(times, 0.0, 0.0, -0.08, 60e-9))
    fit = measure.approach(times, values, 40e-9, 400e-9, 1e-3)
    assert fit.tau == pytest.approx(60e-9, rel=1e-3)
    with pytest.raises(ValueError, match="one exponential"):
        measure.approach(times, values, 0.0, 400e-9, 1e-3)


@pytest.mark.parametrize("record, message", [
    ("flat", "no approach"), ("ramp", "does not level off"), ("jump", "jumps"),
    ("ringing", "one exponential")])
def test_approach_needs_an_approach(record, message):
    times = np.arange(0, 300e-9, PERIOD)
    values = {"flat": np.full(times.size, 0.86) + 1e-5 * np.sin(times / 7e-9),
              "ramp": 0.8 + 2e5 * times,
              "jump": np.where(times > 0, 0.86, 0.8),
              "ringing": 0.86 + 0.02 * np.sin(2 * np.pi * 20e6 * times)}[record]
    with pytest.raises(ValueError, match=message):
        measure.approach(times, values, 0.0, 300e-9, 1e-3)


def test_approach_rejects_bad_input():
    times = np.arange(0, 300e-9, PERIOD)
    values = exponential(times, 0.0, 0.86, -0.05, 50e-9)
    with pytest.raises(ValueError, match="NaN"):
        measure.approach(times, np.where(times > 1e-7, np.nan, values), 0.0, 3e-7, 1e-3)
    with pytest.raises(ValueError, match="differ in length"):
        measure.approach(times[:-1], values, 0.0, 3e-7, 1e-3)
    with pytest.raises(ValueError, match="fewer than 20"):
        measure.approach(times, values, 100e-9, 105e-9, 1e-3)
    with pytest.raises(ValueError, match="do not increase"):
        measure.approach(times[::-1], values, 0.0, 3e-7, 1e-3)


def test_settled_level_of_a_settled_approach():
    times = np.arange(0, 600e-9, PERIOD)
    values = exponential(times, 0.0, 0.5, -0.45, 75e-9)
    result = measure.settled_level(times, values, 60e-9, 20, 3e-3)
    assert result.level == pytest.approx(np.mean(values[-20:]))
    assert result.fit.tau == pytest.approx(75e-9, rel=1e-4)
    assert result.fit.final == pytest.approx(0.5, rel=1e-6)
    assert not result.flat
    assert result.drift < 0


@pytest.mark.parametrize("tau, message", [
    (200e-9, "last 20 windows"), (115e-9, "fewer than 5")])
def test_settled_level_fails_while_rising(tau, message):
    times = np.arange(0, 600e-9, PERIOD)
    values = exponential(times, 0.0, 0.5, -0.45, tau)
    with pytest.raises(ValueError, match=message):
        measure.settled_level(times, values, 60e-9, 20, 3e-3)


def test_settled_level_of_a_flat_record():
    times = np.arange(0, 60e-9, 1e-9)
    values = 3.243e-9 * (1 + 1e-6 * np.sin(times / 3e-9))
    result = measure.settled_level(times, values, 0.0, 18, 6e-12)
    assert result.flat
    assert result.level == pytest.approx(3.243e-9, rel=1e-6)


@pytest.mark.parametrize("record, message", [
    ("ramp", "not settled"), ("ringing", "does not follow")])
def test_settled_level_fails_on_drift(record, message):
    times = np.arange(0, 600e-9, 1e-9)
    values = {"ramp": 12e-3 * (1 + 1e-5 * times / 1e-9),
              "ringing": 12e-3 * (1 + 0.01 * np.sin(2 * np.pi * 50e6 * times))}[record]
    with pytest.raises(ValueError, match=message):
        measure.settled_level(times, values, 100e-9, 30, 24e-6)


def test_settled_level_rejects_bad_arguments():
    times = np.arange(0, 600e-9, 1e-9)
    values = np.full(times.size, 12e-3)
    with pytest.raises(ValueError, match="over half"):
        measure.settled_level(times, values, 500e-9, 60, 24e-6)
    with pytest.raises(ValueError, match="tolerance must be positive"):
        measure.settled_level(times, values, 100e-9, 30, 0.0)
    with pytest.raises(ValueError, match="whole number"):
        measure.settled_level(times, values, 100e-9, 0, 24e-6)


# ripple and settle_time

def test_ripple_of_steady_tone():
    # Centre the cosine on each window, so the trend fit does not tilt it
    t = uneven_grid(12e-9, 2e-12)
    v = 0.65 + 5e6 * t + 3e-3 * np.cos(2 * np.pi * 5e9 * t)
    ends, values = measure.ripple(t, v, 1e-9, 12e-9)
    assert ends == pytest.approx(1e-9 + 2e-9 * np.arange(1, 6))
    assert values == pytest.approx(np.full(5, 6e-3), rel=0.02)


def test_ripple_removes_trend():
    t = uneven_grid(12e-9, 10e-12)
    _, values = measure.ripple(t, 0.65 + 5e6 * t, 0.0, 12e-9)
    assert np.max(values) < 1e-9


def test_ripple_rejects_coarse_grid():
    t = np.arange(0, 12e-9, 100e-12)
    with pytest.raises(ValueError, match="too coarse"):
        measure.ripple(t, np.zeros_like(t), 0.0, 10e-9)


def test_settle_time_of_decaying_ring():
    event = 10e-9
    t = uneven_grid(40e-9, 10e-12)
    elapsed = np.clip(t - event, 0, None)
    ring = 20e-3 * np.exp(-elapsed / 5e-9) * np.sin(2 * np.pi * 5e9 * elapsed)
    v = 0.65 + 5e6 * t + ring
    ends, values = measure.ripple(t, v, event, 40e-9)
    result = measure.settle_time(ends, values, event)
    assert result.settled
    assert result.time == pytest.approx(16e-9)


@pytest.mark.parametrize("first, second", [(20e-3, 4e-3), (4e-3, 20e-3)])
def test_settle_time_takes_last_burst(first, second):
    event = 10e-9
    t = uneven_grid(50e-9, 10e-12)
    tone = np.sin(2 * np.pi * 5e9 * t)
    v = (0.65 + first * tone * ((t >= 12e-9) & (t <= 16e-9))
         + second * tone * ((t >= 30e-9) & (t <= 34e-9)))
    ends, values = measure.ripple(t, v, event, 50e-9)
    result = measure.settle_time(ends, values, event)
    assert result.settled
    assert result.time == pytest.approx(24e-9)


def test_settle_time_cases():
    ends = np.array([12e-9, 4e-9, 8e-9, 6e-9, 10e-9])
    quiet = np.array([1e-3, 9e-3, 1e-3, 3e-3, 1e-3])
    result = measure.settle_time(ends, quiet, 5e-9)
    assert result == (measure.Settling(6e-9 - 5e-9, True))
    result = measure.settle_time(ends, np.full(5, 1e-3), 5e-9)
    assert result == measure.Settling(0.0, True)
    loud = np.array([3e-3, 1e-3, 1e-3, 1e-3, 1e-3])
    result = measure.settle_time(ends, loud, 5e-9)
    assert not result.settled
    assert result.time == pytest.approx(7e-9)
    with pytest.raises(ValueError, match="after the event"):
        measure.settle_time(ends, quiet, 20e-9)
    with pytest.raises(ValueError, match="differ in length"):
        measure.settle_time(ends, quiet[:4], 5e-9)


# power sweep figures

def tanh_sweep(pin_dbm, voltage_gain=10.0, saturation=1.0):
    swing = np.sqrt(2 * 50 * measure.watts(pin_dbm))
    output = saturation * np.tanh(voltage_gain * swing / saturation)
    return measure.dbm(output ** 2 / (2 * 50))


def tanh_p1db(saturation=1.0):
    target = 10 ** (-1 / 20)
    low, high = 1e-3, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return measure.dbm((saturation * math.tanh(low)) ** 2 / (2 * 50))


def test_p1db_of_tanh_curve():
    pin = np.arange(-30.0, 1.0, 1.0)
    result = measure.p1db(pin, tanh_sweep(pin))
    assert result == pytest.approx(tanh_p1db(), abs=0.1)


def test_p1db_ignores_level_order():
    pin = np.arange(-30.0, 1.0, 1.0)
    pout = tanh_sweep(pin)
    rising_order = measure.p1db(pin, pout)
    assert measure.p1db(pin[::-1], pout[::-1]) == rising_order
    shuffle = np.random.default_rng(3).permutation(pin.size)
    assert measure.p1db(pin[shuffle], pout[shuffle]) == rising_order


def test_p1db_references_lowest_level():
    pin = np.arange(-20.0, -12.0)
    gain = np.array([20.0, 20.0, 20.3, 20.5, 20.2, 19.5, 18.6, 17.0])
    expected = 4.5 + 0.5 / 0.9 * 0.1
    assert measure.p1db(pin, pin + gain) == pytest.approx(expected, abs=1e-9)
    assert measure.p1db(pin[::-1], (pin + gain)[::-1]) == pytest.approx(expected,
                                                                        abs=1e-9)
    result = measure.p1db(pin, pin + gain, small_signal_points=2)
    assert result == pytest.approx(expected, abs=1e-9)


def test_p1db_rejects_bad_sweeps():
    pin = np.arange(-30.0, -24.0)
    with pytest.raises(ValueError, match="compresses by only"):
        measure.p1db(pin, tanh_sweep(pin))
    with pytest.raises(ValueError, match="repeat"):
        measure.p1db([-20, -10, -10], [0, 9, 8])
    with pytest.raises(ValueError, match="differ in length"):
        measure.p1db([-20, -10, 0], [0, 9])
    with pytest.raises(ValueError, match="NaN"):
        measure.p1db([-20, -10, 0], [0, np.nan, 8])


def test_pae_at_level_and_between():
    pout = np.arange(-2.0, 15.0)
    pin = pout - 10
    pdc = 20e-3 + 2 * measure.watts(pout)
    expected = 100 * (measure.watts(8.0) - measure.watts(-2.0)) / (
        20e-3 + 2 * measure.watts(8.0))
    assert measure.pae_at(pout, pin, pdc, 8.0) == pytest.approx(expected, rel=1e-9)
    low = measure.pae_at(pout, pin, pdc, 8.0)
    high = measure.pae_at(pout, pin, pdc, 9.0)
    middle = measure.pae_at(pout[::-1], pin[::-1], pdc[::-1], 8.5)
    assert middle == pytest.approx((low + high) / 2, rel=1e-9)
    assert low == pytest.approx(17.41, abs=0.01)


def test_pae_at_rejects_target_outside_sweep():
    pout = np.arange(-2.0, 7.0)
    with pytest.raises(ValueError, match="outside the swept output"):
        measure.pae_at(pout, pout - 10, np.full(pout.size, 0.02), 8.0)
    with pytest.raises(ValueError, match="positive"):
        measure.pae_at(pout, pout - 10, np.zeros(pout.size), 3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_at_level_and_between(order):
    pin = np.array([-10.0, -4.0, 0.0, 2.0, 6.0])
    pout = np.array([2.0, 7.0, 10.0, 11.0, 12.0])
    assert measure.gain_at(pout[::order], pin[::order], 7.0) == pytest.approx(11.0)
    assert measure.gain_at(pout[::order], pin[::order], 8.5) == pytest.approx(10.5)
    assert measure.gain_at(pout[::order], pin[::order], 12.0) == pytest.approx(6.0)


def test_gain_at_takes_first_crossing_with_rising_input():
    # The output falls back past 8 dBm at the top, which must not be taken
    pin = np.array([-10.0, -4.0, 0.0, 6.0])
    pout = np.array([2.0, 10.0, 11.0, 7.0])
    assert measure.gain_at(pout, pin, 8.0) == pytest.approx(13.5)
    assert measure.gain_at(pout[::-1], pin[::-1], 8.0) == pytest.approx(13.5)
    with pytest.raises(ValueError, match="outside the swept output"):
        measure.gain_at(pout, pin, 12.0)


def test_psat_and_units():
    assert measure.psat([3.0, 11.2, 9.0]) == 11.2
    assert measure.psat([11.2, 9.0, 3.0]) == 11.2
    assert measure.dbm(1e-3) == pytest.approx(0.0)
    assert measure.dbm(10e-3) == pytest.approx(10.0)
    assert measure.watts(8.0) == pytest.approx(6.3096e-3, rel=1e-4)
    assert measure.watts(measure.dbm(np.array([1e-4, 2e-2]))) == pytest.approx(
        [1e-4, 2e-2])
    with pytest.raises(ValueError, match="positive"):
        measure.dbm(0.0)
    with pytest.raises(ValueError, match="positive"):
        measure.dbm(-1e-3)


def test_load_and_dc_power():
    assert measure.load_power(0.3, 50) == pytest.approx(0.9e-3)
    assert measure.load_power(-0.3j, 50) == pytest.approx(0.9e-3)
    t = uneven_grid(10e-9, PERIOD / 50)
    current = (10e-3 + 5e-3 * np.cos(2 * np.pi * F0 * t + 0.3)
               + 2e-3 * np.cos(4 * np.pi * F0 * t))
    assert measure.dc_power(t, current, 1.2, F0, 1e-9, 10) == pytest.approx(
        12e-3, rel=1e-3)
    with pytest.raises(ValueError, match="negative"):
        measure.dc_power(t, -current, 1.2, F0, 1e-9, 10)
    assert measure.average(t, 2 * t, 2e-9, 4e-9) == pytest.approx(6e-9)


# cm_remainder and peak

def test_cm_remainder_of_periodic_signal():
    t = uneven_grid(60e-9, PERIOD / 50)
    v = (0.9 + 0.3 * np.cos(4 * np.pi * F0 * t + 0.3)
         + 0.1 * np.cos(6 * np.pi * F0 * t) + 0.02 * np.cos(2 * np.pi * F0 * t))
    assert measure.cm_remainder(t, v, F0, 20e-9, 40) < 5e-3 * np.ptp(v)


def test_cm_remainder_ignores_settling_drift():
    # Harmonic amplitude and mean drifting by 1% and 2 mV a period, as while
    # the bias settles; the first difference would read about 5 mV here
    t = uneven_grid(60e-9, PERIOD / 100)
    drift = t / PERIOD
    v = (0.9 + 2e-3 * drift
         + 0.25 * (1 + 0.01 * drift) * np.cos(4 * np.pi * F0 * t + 0.3))
    assert measure.cm_remainder(t, v, F0, 20e-9, 40) < 0.2e-3


@pytest.mark.parametrize("frequency", [F0 / 2, 6e9, 11.1e9])
def test_cm_remainder_shows_oscillation(frequency):
    t = uneven_grid(60e-9, PERIOD / 50)
    v = (0.9 + 0.05 * np.cos(4 * np.pi * F0 * t)
         + 5e-3 * np.sin(2 * np.pi * frequency * t + 0.3))
    expected = 8 * 5e-3 * math.sin(math.pi * frequency / F0) ** 2
    assert measure.cm_remainder(t, v, F0, 20e-9, 40) == pytest.approx(
        expected, rel=0.05)


def test_cm_remainder_rejects_bad_window():
    t = uneven_grid(20e-9, PERIOD / 50)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="whole number"):
        measure.cm_remainder(t, v, F0, 5e-9, 2)
    with pytest.raises(ValueError, match="outside the data"):
        measure.cm_remainder(t, v, F0, 5e-9, 40)


@pytest.mark.parametrize("early, late", [(3.5, -2.9), (-2.9, 3.5)])
def test_peak_between_bounds(early, late):
    """peak_between sees only its window and fails on an empty one."""
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(np.abs(t - 2e-9) < 0.1e-9, early, 0.0)
    v = v + np.where(np.abs(t - 7e-9) < 0.1e-9, late, 0.0)
    assert measure.peak_between(t, v, 5e-9, 9e-9) == abs(late)
    assert measure.peak_between(t, v, 0.0, 4e-9) == abs(early)
    assert measure.peak_between(t, v, 0.0, 10e-9) == 3.5
    with pytest.raises(ValueError, match="no sample"):
        measure.peak_between(t, v, 11e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.peak_between(t[:-1], v, 0.0, 4e-9)


# ringing

def damped(t, modes, start=0.0):
    """Sum of (amplitude, frequency, zeta, phase) modes from start, zero before."""
    elapsed = np.clip(t - start, 0, None)
    total = np.zeros_like(t)
    for amplitude, frequency, zeta, phase in modes:
        omega = 2 * np.pi * frequency
        rate = -zeta * omega / math.sqrt(1 - zeta ** 2)
        total += amplitude * np.exp(rate * elapsed) * np.cos(omega * elapsed + phase)
    return np.where(t >= start, total, 0.0)


def test_ringing_of_one_mode():
    t = uneven_grid(32e-9, 4e-12)
    v = 1.2 + damped(t, [(0.03, 2.24e9, 0.016, 0.4)], 1e-9)
    result = measure.ringing(t, v, 1.1e-9, 32e-9, 10e-12, 1e-4)
    assert result.frequency == pytest.approx(2.24e9, rel=1e-3)
    assert result.zeta == pytest.approx(0.016, rel=1e-2)
    assert [mode.significant for mode in result.modes] == [True]


@pytest.mark.parametrize("light, heavy", [
    ((0.01, 2.2e9, 0.02, 0.0), (0.05, 7e9, 0.2, 1.0)),
    ((0.05, 2.2e9, 0.2, 0.0), (0.01, 7e9, 0.02, 1.0)),
    ((0.01, 7e9, 0.2, 0.0), (0.05, 2.2e9, 0.02, 1.0)),
    ((0.05, 7e9, 0.02, 0.0), (0.01, 2.2e9, 0.2, 1.0)),
])
def test_ringing_picks_least_damped(light, heavy):
    t = uneven_grid(20e-9, 3e-12)
    v = 0.8 + damped(t, [light, heavy])
    least = min(light, heavy, key=lambda mode: mode[2])
    result = measure.ringing(t, v, 0.0, 20e-9, 6e-12, 1e-4)
    assert result.frequency == pytest.approx(least[1], rel=1e-3)
    assert result.zeta == pytest.approx(least[2], rel=1e-2)
    assert len(result.modes) == 2


@pytest.mark.parametrize("share, expected", [(0.02, 0.1), (0.1, 0.01)])
def test_ringing_judges_small_modes_by_share(share, expected):
    """A mode under 5% of the largest peak is fitted but not judged."""
    t = uneven_grid(20e-9, 3e-12)
    v = damped(t, [(0.05, 3e9, 0.1, 0.0), (0.05 * share, 5e9, 0.01, 0.5)])
    result = measure.ringing(t, v, 0.0, 20e-9, 6e-12, 1e-5)
    assert result.zeta == pytest.approx(expected, rel=1e-2)
    assert len(result.modes) == 2


def test_ringing_grows():
    t = uneven_grid(20e-9, 4e-12)
    v = 1.2 + damped(t, [(1e-3, 2.24e9, -0.01, 0.0), (0.02, 7e9, 0.2, 0.3)], 1e-9)
    result = measure.ringing(t, v, 1.1e-9, 20e-9, 10e-12, 1e-4)
    assert result.zeta == pytest.approx(-0.01, rel=1e-2)
    assert result.frequency == pytest.approx(2.24e9, rel=1e-3)


@pytest.mark.parametrize("growth, judged", [(0.03, False), (1.5, True)])
def test_ringing_leaves_a_slow_drift_unjudged(growth, judged):
    """A 20 MHz wobble over 10 ns is the level unless it grows by more than e."""
    t = uneven_grid(10e-9, 2e-12)
    rate = growth / 10e-9
    drift = 2e-3 * np.exp(rate * t) * np.cos(2 * np.pi * 20e6 * t + 0.3)
    v = 0.7 + damped(t, [(2e-3, 10e9, 0.13, 0.0)]) + drift
    result = measure.ringing(t, v, 0.0, 10e-9, 4e-12, 1e-5)
    if judged:
        assert result.zeta < 0
    else:
        assert result.frequency == pytest.approx(10e9, rel=1e-3)
        assert result.zeta == pytest.approx(0.13, rel=2e-2)


def test_ringing_rejects_bad_records():
    t = uneven_grid(20e-9, 4e-12)
    v = damped(t, [(0.03, 2.24e9, 0.03, 0.0)])
    with pytest.raises(ValueError, match="at least two samples"):
        measure.ringing([], [], 0.0, 20e-9, 10e-12, 1e-4)
    with pytest.raises(ValueError, match="NaN"):
        measure.ringing(t, np.where(t > 5e-9, np.nan, v), 0.0, 20e-9, 10e-12, 1e-4)
    with pytest.raises(ValueError, match="differ in shape"):
        measure.ringing(t[:-1], v, 0.0, 20e-9, 10e-12, 1e-4)
    with pytest.raises(ValueError, match="fewer than 64"):
        measure.ringing(t, v, 0.0, 0.5e-9, 10e-12, 1e-4)
    with pytest.raises(ValueError, match="outside the data"):
        measure.ringing(t, v, 1e-9, 25e-9, 10e-12, 1e-4)
    with pytest.raises(ValueError, match="too coarse"):
        measure.ringing(t, v, 0.0, 20e-9, 2e-12, 1e-4)
    with pytest.raises(ValueError, match="must be positive"):
        measure.ringing(t, v, 0.0, 20e-9, 0.0, 1e-4)


@pytest.mark.parametrize("record, message", [
    ("flat", "moves by"), ("decay", "oscillates or grows"), ("level", "only its level"),
    ("noise", "model order")])
def test_ringing_needs_ringing(record, message):
    t = uneven_grid(20e-9, 4e-12)
    v = {"flat": np.full_like(t, 1.2),
         "decay": 1.2 + 0.05 * np.exp(-t / 2e-9),
         "level": 1.2 + 0.05 * np.exp(-t / 200e-9),
         "noise": np.random.default_rng(3).normal(1.2, 0.01, t.size)}[record]
    with pytest.raises(ValueError, match=message):
        measure.ringing(t, v, 0.0, 20e-9, 10e-12, 1e-4)
