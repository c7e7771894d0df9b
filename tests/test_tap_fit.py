"""Tests of the centre-tap fit of the common-mode bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import cmstab  # noqa: E402

FREQUENCY = np.logspace(np.log10(0.3e9), np.log10(30e9), 13)


def admittance(rpar, cpar, rdamp, cdamp, riso=None, cfar=None):
    s = 2j * np.pi * FREQUENCY
    y = 1 / rpar + s * cpar + 1 / (rdamp + 1 / (s * cdamp))
    if riso is not None:
        y = y + 1 / (riso + 1 / (s * cfar))
    return y


def test_one_branch_recovered():
    known = {"rpar": 6.7e6, "cpar": 97.6e-15, "rdamp": 16.5, "cdamp": 9.57e-12}
    fit, error = cmstab.fit_centre_tap(FREQUENCY, admittance(**known), branches=1)
    print("fit:", fit, "error:", error)
    assert error < 1e-6
    for name in ("cpar", "rdamp", "cdamp"):
        assert fit[name] == pytest.approx(known[name], rel=1e-3), name


def test_two_branches_recovered():
    """The GCT tap: damper at the tap, bias side behind its isolation resistor."""
    known = {"rpar": 8.2e3, "cpar": 87e-15, "rdamp": 170.0, "cdamp": 3.03e-12,
             "riso": 860.0, "cfar": 97e-15}
    fit, error = cmstab.fit_centre_tap(FREQUENCY, admittance(**known), branches=2)
    print("fit:", fit, "error:", error)
    assert error < 1e-6
    for name, value in known.items():
        assert fit[name] == pytest.approx(value, rel=1e-2), name


def test_damper_is_the_branch_with_the_larger_capacitor():
    known = {"rpar": 3.5e3, "cpar": 60e-15, "rdamp": 2.06e3, "cdamp": 31e-15,
             "riso": 148.5, "cfar": 2.78e-12}
    fit, error = cmstab.fit_centre_tap(FREQUENCY, admittance(**known), branches=2)
    print("fit:", fit, "error:", error)
    assert fit["rdamp"] == pytest.approx(148.5, rel=1e-2)
    assert fit["cdamp"] == pytest.approx(2.78e-12, rel=1e-2)
    assert fit["riso"] == pytest.approx(2.06e3, rel=1e-2)


@pytest.mark.parametrize("corner", ["ff_hot", "ff_cold"])
def test_recorded_gct_taps_fit_with_the_damper_named(corner):
    """Records of cmstab at the fast corners, where a single start once swapped
    the branches (ff_hot) or folded the bias side into rpar (ff_cold)."""
    path = Path(__file__).resolve().parent / "cases" / f"ygct_{corner}.dat"
    frequency, y = cmstab.read_admittance(path)
    fit, error = cmstab.fit_centre_tap(frequency, y, branches=2)
    print(f"{corner}: {fit}, error {error:.2%}")
    assert error < 0.005
    assert 120 < fit["rdamp"] < 200 and 2e-12 < fit["cdamp"] < 4e-12
    assert 1e3 < fit["riso"] < 3e3 and 20e-15 < fit["cfar"] < 60e-15


def test_one_branch_cannot_fit_two():
    """Left with one branch, the bias side shows as a fit error of percents."""
    y = admittance(8.2e3, 87e-15, 170.0, 3.03e-12, 860.0, 97e-15)
    _, error = cmstab.fit_centre_tap(FREQUENCY, y, branches=1)
    print(f"one-branch error {error:.2%}")
    assert error > 0.01


def test_damper_off_by_two_is_seen():
    y = admittance(6.7e6, 97.6e-15, 2 * 16.5, 9.57e-12)
    fit, _ = cmstab.fit_centre_tap(FREQUENCY, y, branches=1)
    assert fit["rdamp"] == pytest.approx(33.0, rel=1e-3)


@pytest.mark.parametrize("text", ["", "frequency real imag\n1e9 0.1\n2e9 0.2\n",
                                  "frequency real imag\n1e9 0.1 0.2\n"])
def test_garbled_admittance_record_fails(tmp_path, text):
    path = tmp_path / "ygct.dat"
    path.write_text(text)
    with pytest.raises((ValueError, IndexError)):
        cmstab.read_admittance(path)


def test_loop_estimates_need_both_dampers(tmp_path):
    path = tmp_path / "loops.json"
    path.write_text('{"pa_decap": {"loop_h": 3e-12}}')
    with pytest.raises(ValueError, match="pa_gct_damper"):
        cmstab.loop_estimates(path)
    path.write_text('{"pa_decap": {"loop_h": 3e-12}, "pa_gct_damper": {"loop_h": 9.7e-12}}')
    assert cmstab.loop_estimates(path) == {"ygct": 9.7e-12, "ydct": 3e-12}
