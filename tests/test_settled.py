"""Tests of the settled bias figures on written records."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import benchpost  # noqa: E402
from records import figures, write  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = benchpost.CARRIER_HZ
PERIOD = 1 / F0
WAKE_CROSSING = math.log(1 / (1 - 10 ** (-1 / 20)))


def pd_drive(t, release, vdd=1.2):
    return np.interp(t, [0, release - 50e-12, release + 50e-12, t[-1]], [vdd, vdd, 0, 0])


def since(t, start):
    return np.clip(t - start, 0, None)


# Wake

WAKE_RELEASE = 20.05e-9


def write_wake(folder, tau, stop=620e-9):
    """Output rising as 1 - exp(-t/tau) after PD release, -10 dBm source."""
    t = np.arange(0, stop, PERIOD / 16)
    amplitude = 0.5 * -np.expm1(-since(t, WAKE_RELEASE) / tau)
    write(folder / "wake.dat", t, {
        "v(rfout)": amplitude * np.sin(2 * np.pi * F0 * t + 0.4),
        "v(pd)": pd_drive(t, WAKE_RELEASE),
        "v(rfsrc)": 0.2 * np.sin(2 * np.pi * F0 * t)})


@pytest.mark.parametrize("tau", [30e-9, 75e-9])
def test_wake_of_a_settled_exponential(tmp_path, capsys, tau):
    write_wake(tmp_path, tau)
    benchpost.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["wake_ns"] == pytest.approx(1e9 * tau * WAKE_CROSSING, abs=2e9 * PERIOD)
    assert found["gain_tran_db"] == pytest.approx(20 * math.log10(2 * 0.5 / 0.2), abs=0.01)


def test_wake_fails_while_the_output_rises(tmp_path):
    write_wake(tmp_path, 200e-9)
    with pytest.raises(ValueError, match="not settled"):
        benchpost.wake(tmp_path)


def test_wake_fails_on_a_short_record(tmp_path):
    write_wake(tmp_path, 30e-9, stop=250e-9)
    with pytest.raises(ValueError, match="ends 229.7 ns after PD release, under the 425 ns"):
        benchpost.wake(tmp_path)


def test_wake_fails_on_a_garbled_record(tmp_path):
    shutil.copy(CASES / "settled_wake_garbled.dat", tmp_path / "wake.dat")
    with pytest.raises(ValueError, match="non-numeric cell '1.2O000000e\\+00'"):
        benchpost.wake(tmp_path)
    (tmp_path / "wake.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        benchpost.wake(tmp_path)


# Idle

IDLE_RELEASE = 60.05e-9
PD_CURRENT = 3.243e-9
VDD_CURRENT = 12.6e-3
IBIAS_CURRENT = 50e-6


def write_idle(folder, tau, stop=660e-9, off_drift=0.0):
    """Supply current and IBIAS rising with tau after PD release."""
    t = np.arange(0, stop, 50e-12)
    on = t >= IDLE_RELEASE
    settle = np.exp(-since(t, IDLE_RELEASE) / tau)
    off = PD_CURRENT * (1 + off_drift * t / IDLE_RELEASE)
    write(folder / "idle.dat", t, {
        "v(pd)": pd_drive(t, IDLE_RELEASE),
        "v(vsup)": np.full(t.size, 1.2),
        "v(vdd)": np.full(t.size, 1.2),
        "v(ibias)": np.where(on, 0.72 + 0.03 * settle, 1.2),
        "i(vidd)": np.where(on, VDD_CURRENT * (1 - 0.6 * settle), off),
        "i(vib)": np.where(on, IBIAS_CURRENT, 0.0)})


@pytest.mark.parametrize("tau", [30e-9, 75e-9])
def test_idle_of_a_settled_exponential(tmp_path, capsys, tau):
    write_idle(tmp_path, tau)
    benchpost.idle(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["pd_current_ua"] == pytest.approx(1e6 * PD_CURRENT, abs=1e-6)
    assert found["quiescent_mw"] == pytest.approx(1.2e3 * (VDD_CURRENT + IBIAS_CURRENT),
                                                  rel=5e-4)
    assert found["ibias_headroom_v"] == pytest.approx(0.48, abs=1e-4)


def test_idle_fails_while_the_current_rises(tmp_path):
    write_idle(tmp_path, 150e-9)
    with pytest.raises(ValueError, match="not settled"):
        benchpost.idle(tmp_path)


def test_idle_fails_on_a_drifting_power_down_current(tmp_path):
    write_idle(tmp_path, 30e-9, off_drift=0.05)
    with pytest.raises(ValueError, match="not settled"):
        benchpost.idle(tmp_path)


def test_idle_fails_on_a_short_record(tmp_path):
    write_idle(tmp_path, 30e-9, stop=260e-9)
    with pytest.raises(ValueError, match="ends 199.9 ns after PD release, under the 425 ns"):
        benchpost.idle(tmp_path)


def test_idle_fails_on_a_garbled_record(tmp_path):
    shutil.copy(CASES / "settled_idle_no_vib.dat", tmp_path / "idle.dat")
    with pytest.raises(ValueError, match="no vector 'i\\(vib\\)'"):
        benchpost.idle(tmp_path)


# Gate-bias time constants

TAU_RELEASE = 10.05e-9
QUIET_END = 390e-9
STEP = 400.5e-9
SMALL_EMF = 0.03557
LARGE_EMF = 0.89337


def write_biastau(folder, tau_step, tau_wake, step=True, response=0.056):
    """GCT approaching 0.86 V after release and recovering from a drive step."""
    t = np.arange(0, 560e-9, PERIOD / 16)
    top = LARGE_EMF if step else SMALL_EMF
    amp = np.interp(t, [0, QUIET_END, QUIET_END + 0.5e-9, STEP - 0.5e-9, STEP, t[-1]],
                    [0, 0, SMALL_EMF, SMALL_EMF, top, top])
    wake = 0.86 - 0.08 * np.exp(-(t - TAU_RELEASE - 40e-9) / tau_wake)
    recovery = -response * np.exp(-since(t, STEP) / tau_step) * (t >= STEP)
    carrier = amp / LARGE_EMF * (0.03 * np.cos(4 * np.pi * F0 * t)
                                 + 0.01 * np.sin(2 * np.pi * F0 * t))
    gct = np.where(t >= TAU_RELEASE, wake + recovery + carrier, 0.0)
    write(folder / "biastau.dat", t, {"v(amp)": amp, "v(pd)": pd_drive(t, TAU_RELEASE),
                                      "v(xdut.gct)": gct})


@pytest.mark.parametrize("tau_step, tau_wake", [(30e-9, 75e-9), (75e-9, 30e-9)])
def test_biastau_finds_both_time_constants(tmp_path, capsys, tau_step, tau_wake):
    write_biastau(tmp_path, tau_step, tau_wake)
    benchpost.biastau(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gate_tau_ns"] == pytest.approx(1e9 * tau_step, rel=0.02)
    assert found["gate_tau_wake_ns"] == pytest.approx(1e9 * tau_wake, rel=0.01)


def test_biastau_needs_a_drive_step(tmp_path):
    write_biastau(tmp_path, 30e-9, 75e-9, step=False)
    with pytest.raises(ValueError, match="2 levels"):
        benchpost.biastau(tmp_path)


def test_biastau_needs_a_recovery(tmp_path):
    write_biastau(tmp_path, 30e-9, 75e-9, response=0.0)
    with pytest.raises(ValueError, match="no approach"):
        benchpost.biastau(tmp_path)


def test_biastau_needs_a_settled_bias_before_the_step(tmp_path):
    write_biastau(tmp_path, 30e-9, 250e-9)
    with pytest.raises(ValueError, match="had not settled"):
        benchpost.biastau(tmp_path)


def test_biastau_fails_on_a_garbled_record(tmp_path):
    shutil.copy(CASES / "settled_biastau_nan.dat", tmp_path / "biastau.dat")
    with pytest.raises(ValueError, match="NaN"):
        benchpost.biastau(tmp_path)
