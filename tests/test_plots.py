"""Tests of the datasheet plots' readers."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from divotpa import cmstab  # noqa: E402

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

CARRIER_HZ = 2.45e9
RELEASE = 5e-9
RISE = 10e-9


def fails_naming(path, call, *arguments):
    with pytest.raises(plots.RecordError) as error:
        call(*arguments)
    assert str(path) in str(error.value)
    return str(error.value)


# Sweep levels and efficiency

def test_levels_of_a_typed_log():
    pin, pout, gain, pdc = plots.read_levels(CASES / "plots_sweep_post.log")
    assert list(pin) == [-10.0, -5.0, 0.0]
    assert list(pout) == [0.0, 5.0, 10.0]
    assert list(gain) == [10.0, 10.0, 10.0]
    assert pdc == pytest.approx([9e-3, 20e-3, 36e-3])


def test_pae_of_known_levels():
    pin, pout, _, pdc = plots.read_levels(CASES / "plots_sweep_post.log")
    efficiency = plots.pae_percent(pin, pout, pdc)
    assert efficiency[0] == pytest.approx(10.0)
    assert efficiency[1] == pytest.approx(100 * (10 ** 0.5 - 10 ** -0.5) / 20)
    assert efficiency[2] == pytest.approx(25.0)

    # Input and output swapped give a loss, not the efficiency
    assert plots.pae_percent(pout, pin, pdc)[2] == pytest.approx(-25.0)


def test_pae_at_the_row_output():
    pout, efficiency, at_row = plots.read_pae(CASES / "plots_sweep_post.log")
    assert list(pout) == [0.0, 5.0, 10.0]
    assert efficiency[2] == pytest.approx(25.0)
    assert at_row == pytest.approx(efficiency[1] + 0.6 * (25.0 - efficiency[1]))


def test_pae_fails_against_another_post_log():
    path = CASES / "plots_sweep_pae.log"
    assert "pae_pct" in fails_naming(path, plots.read_pae, path)


def test_pae_needs_supply_power():
    with pytest.raises(ValueError):
        plots.pae_percent([0.0], [10.0], [0.0])


@pytest.mark.parametrize("name", ["plots_sweep_garbled.log", "plots_sweep_short.log",
                                  "plots_sweep_gain.log", "no_such_post.log"])
def test_levels_fail_on_a_bad_log(name):
    fails_naming(CASES / name, plots.read_levels, CASES / name)


# Logged figures

def test_figures_of_a_post_log():
    figures = plots.read_figures(CASES / "plots_cmring_post.log", ["ring_zeta", "ring_ghz"])
    assert figures == {"ring_zeta": 0.14771, "ring_ghz": 10.2915}


@pytest.mark.parametrize("name", ["plots_cmring_nan.log", "plots_cmring_no_ghz.log",
                                  "no_such_post.log"])
def test_figures_fail_on_a_bad_log(name):
    fails_naming(CASES / name, plots.read_figures, CASES / name, ["ring_zeta", "ring_ghz"])


def test_figures_fail_when_printed_twice(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("ring_zeta = 0.15\nring_zeta = 0.12\nring_ghz = 10.3\n")
    fails_naming(path, plots.read_figures, path, ["ring_zeta", "ring_ghz"])


# S-parameters

def test_sparam_of_a_typed_record():
    frequency, s11, s21, s22, mu = plots.read_sparam(CASES / "plots_sparam_wide.dat")
    assert list(frequency) == [1e8, 1e9]
    assert s11 == pytest.approx([20 * math.log10(0.5), 20 * math.log10(0.2)])
    assert s21 == pytest.approx([20 * math.log10(2.0)] * 2)
    assert s22 == pytest.approx([20 * math.log10(0.2), 20 * math.log10(0.5)])

    # The lesser factor is port 2 in the first row and port 1 in the second
    assert mu == pytest.approx([0.96 / 0.72, 0.96 / 0.72])


@pytest.mark.parametrize("name", ["plots_sparam_garbled.dat", "no_such_sparam.dat"])
def test_sparam_fails_on_a_bad_record(name):
    fails_naming(CASES / name, plots.read_sparam, CASES / name)


# Wake

def write_wake(folder, wake_ns=None):
    """Output rising as 1 - exp(-t/RISE) after PD release at RELEASE."""
    t = np.arange(0, 130e-9, 1 / (16 * CARRIER_HZ))
    elapsed = np.clip(t - RELEASE, 0, None)
    amplitude = 0.5 * (1 - np.exp(-elapsed / RISE))
    columns = {"v(rfout)": amplitude * np.sin(2 * np.pi * CARRIER_HZ * t),
               "v(pd)": np.interp(t, [0, RELEASE - 50e-12, RELEASE + 50e-12, t[-1]],
                                  [1.2, 1.2, 0, 0]),
               "v(rfsrc)": 0.2 * np.sin(2 * np.pi * CARRIER_HZ * t)}
    rows = np.column_stack([t] + list(columns.values()))
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")
    if wake_ns is not None:
        (folder / "post.log").write_text(f"wake_ns = {wake_ns:.4f}\n")


def test_wake_of_an_exponential_rise(tmp_path):
    write_wake(tmp_path)
    expected = RISE * math.log(1 / (1 - 10 ** (-1 / 20)))
    record = plots.benchpost.wake_record(tmp_path / "wake.dat")
    assert record.release == pytest.approx(RELEASE, abs=1e-12)
    assert record.settling.time == pytest.approx(expected, abs=1 / CARRIER_HZ)
    assert record.final == pytest.approx(0.5, rel=1e-3)

    # The post log must give the same wake time
    (tmp_path / "post.log").write_text(f"wake_ns = {1e9 * record.settling.time:.4f}\n")
    assert plots.read_wake(tmp_path).settling.time == record.settling.time


def test_wake_fails_against_another_post_log(tmp_path):
    write_wake(tmp_path, wake_ns=2 * 1e9 * RISE * math.log(1 / (1 - 10 ** (-1 / 20))))
    fails_naming(tmp_path / "post.log", plots.read_wake, tmp_path)


def test_wake_fails_without_its_records(tmp_path):
    fails_naming(tmp_path / "wake.dat", plots.read_wake, tmp_path)
    write_wake(tmp_path)
    fails_naming(tmp_path / "post.log", plots.read_wake, tmp_path)


# Common-mode roots

def test_cmstab_elements_of_a_typed_log():
    device, gct, dct, figures = plots.read_cmstab(CASES / "plots_cmstab_command.log")
    assert (device.cgs, device.cgd, device.cds) == pytest.approx((2200e-15, 650e-15, 1270e-15))
    assert (device.gm, device.ro) == pytest.approx((64e-3, 670.0))
    assert (gct.rpar, gct.cpar, gct.rdamp, gct.cdamp) == pytest.approx((8900, 78e-15, 170, 3e-12))
    assert (gct.riso, gct.cfar, gct.ldamp) == pytest.approx((1300, 92e-15, 9.4e-12))
    assert (dct.rpar, dct.cpar, dct.rdamp, dct.cdamp) == pytest.approx((6.7e6, 98e-15, 16.5, 9.6e-12))
    assert (dct.riso, dct.cfar, dct.ldamp) == pytest.approx((0.0, 0.0, 3e-12))
    assert figures == {"zeta_min": 0.11927, "zeta_freq_ghz": 49.9114}


@pytest.mark.parametrize("name", ["plots_cmstab_no_ydct.log", "plots_cmstab_no_cfar.log",
                                  "no_such_command.log"])
def test_cmstab_fails_on_a_bad_log(name):
    fails_naming(CASES / name, plots.read_cmstab, CASES / name)


def with_zeta_min(tmp_path, value):
    text = (CASES / "plots_cmstab_command.log").read_text().splitlines()
    text = [f"zeta_min = {value:.5f}" if line.startswith("zeta_min =") else line
            for line in text]
    path = tmp_path / "command.log"
    path.write_text("\n".join(text) + "\n")
    return path


def test_root_curve_matches_the_solver(tmp_path):
    device, gct, dct, _ = plots.read_cmstab(CASES / "plots_cmstab_command.log")
    root, ratio, lbias = cmstab.sweep(device, gct, dct)
    ratios, frequencies, least, _ = plots.read_roots(with_zeta_min(tmp_path, ratio))
    assert least == pytest.approx(ratio, abs=1e-12)

    # The curve holds the solver's worst root, its frequency in Hz
    index = int(np.argmin(np.abs(plots.LBIAS - lbias)))
    assert ratios[index] == pytest.approx(ratio, abs=1e-12)
    assert frequencies[index] == pytest.approx(abs(root.imag) / (2 * np.pi), rel=1e-9)


def test_root_curve_fails_against_another_zeta_min(tmp_path):
    device, gct, dct, _ = plots.read_cmstab(CASES / "plots_cmstab_command.log")
    _, ratio, _ = cmstab.sweep(device, gct, dct)
    path = with_zeta_min(tmp_path, 2 * ratio)
    assert "zeta_min" in fails_naming(path, plots.read_roots, path)


# Run folder

def test_netlist_label(tmp_path):
    folders = [tmp_path / name for name in ("first", "second")]
    for folder in folders:
        folder.mkdir()
        (folder / "cells.spice").write_text(f"* The cells of bench {folder.name}\n"
                                            "* pa_core, extracted by the project\n")
    assert plots.netlist_label(folders) == "extracted core"
    (folders[1] / "cells.spice").write_text("* The cells of bench second\n* pa_match\n")
    fails_naming(folders[1], plots.netlist_label, folders)
    (folders[0] / "cells.spice").write_text("* The cells of bench first\n* pa_match\n")
    assert plots.netlist_label(folders) == "schematic"


def test_run_label(tmp_path):
    (tmp_path / ".git").mkdir()
    run = tmp_path / "build" / "try" / "run1"
    run.mkdir(parents=True)
    assert plots.run_label(run) == "build/try/run1"


def test_empty_run_names_every_record(tmp_path):
    (tmp_path / "spec").mkdir()
    _, errors = plots.load(tmp_path)
    text = "\n".join(errors)
    for corner in plots.CORNERS:
        for record in ("sweep", "sparam", "cmstab", "cmring"):
            assert str(tmp_path / "spec" / record / corner) in text
    for corner in plots.WAKE_CORNERS:
        assert str(tmp_path / "spec" / "wake" / corner / "wake.dat") in text


def test_main_fails_without_a_run(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path)]) == 1
    assert str(tmp_path / "spec") in capsys.readouterr().err
    (tmp_path / "spec").mkdir()
    assert plots.main(["--run", str(tmp_path)]) == 1
    assert "no plot drawn" in capsys.readouterr().err


# Model bench sweeps

def test_model_sweeps_missing_fail(tmp_path):
    with pytest.raises(plots.RecordError, match="sweep_model.dat"):
        plots.read_model(tmp_path)


def test_model_sweeps_garbled_fail(tmp_path):
    (tmp_path / "sweep_model.dat").write_text("time v(rfout)\n0 0.1\n")
    (tmp_path / "sweep_transistors.dat").write_text("time v(rfout)\n0 0.1\n")
    with pytest.raises(plots.RecordError, match="sweep_model.dat"):
        plots.read_model(tmp_path)


@pytest.mark.parametrize("degrees, folded", [(190.0, -170.0), (-190.0, 170.0), (12.5, 12.5)])
def test_phase_folds_into_half_turns(degrees, folded):
    assert plots.model.wrap_deg(degrees) == pytest.approx(folded)
