"""Tests of the kick benches' figures on written records."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import benchpost  # noqa: E402
from records import figures, write  # noqa: E402

KICK_START = 1e-9
KICK_END = 1.05e-9


def grid(stop, step=4e-12):
    rng = np.random.default_rng(5)
    steps = step * rng.uniform(0.5, 1.0, int(stop / step * 2) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def ring(t, modes):
    """Sum of (amplitude, frequency, zeta) modes started at the kick's end."""
    elapsed = np.clip(t - KICK_END, 0, None)
    total = np.zeros_like(t)
    for amplitude, frequency, zeta in modes:
        omega = 2 * np.pi * frequency
        rate = -zeta * omega / math.sqrt(1 - zeta ** 2)
        total += amplitude * np.exp(rate * elapsed) * np.sin(omega * elapsed)
    return total


def kick(t):
    return np.interp(t, [0, KICK_START - 5e-12, KICK_START + 5e-12,
                         KICK_END - 5e-12, KICK_END + 5e-12, t[-1]],
                     [0, 0, 1, 1, 0, 0])


def dm_record(folder, modes, gct_drift=0.0, stop=33e-9, saturate=None):
    t = grid(stop)
    difference = ring(t, modes)
    if saturate:
        difference = saturate * np.tanh(difference / saturate)
    write(folder / "dmkick.dat", t, {
        "v(kick)": kick(t),
        "v(xdut.dp)": 1.2 + difference / 2,
        "v(xdut.dn)": 1.2 - difference / 2,
        "v(xdut.gct)": 0.8 + gct_drift * t / stop})


def test_dmkick_figures(tmp_path, capsys):
    dm_record(tmp_path, [(0.06, 7.2e9, 0.19), (0.024, 2.24e9, 0.016),
                         (0.024, 2.85e9, 0.31)])
    benchpost.dmkick(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["dm_zeta"] == pytest.approx(0.016, rel=1e-2)
    assert result["dm_ghz"] == pytest.approx(2.24, rel=1e-3)


def test_dmkick_growing(tmp_path, capsys):
    """A growing oscillation is fitted before it saturates and reads negative."""
    dm_record(tmp_path, [(0.02, 2.24e9, -0.02), (0.05, 7.2e9, 0.2)], saturate=0.5)
    benchpost.dmkick(tmp_path)
    output = capsys.readouterr().out
    assert figures(output)["dm_zeta"] == pytest.approx(-0.02, rel=0.1)
    fitted = re.search(r"fitted from \S+ to (\S+) ns", output)
    assert float(fitted.group(1)) < 30


def test_dmkick_rejects_bad_records(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        benchpost.dmkick(tmp_path)

    # unsettled bias
    dm_record(tmp_path, [(0.03, 2.24e9, 0.02)], gct_drift=0.05)
    with pytest.raises(ValueError, match="has not settled"):
        benchpost.dmkick(tmp_path)

    # no response to the kick
    dm_record(tmp_path, [])
    with pytest.raises(ValueError, match="no ringing"):
        benchpost.dmkick(tmp_path)

    # garbled
    text = (tmp_path / "dmkick.dat").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "dmkick.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        benchpost.dmkick(tmp_path)

    # too short after the kick
    dm_record(tmp_path, [(0.03, 2.24e9, 0.02)], stop=1.5e-9)
    with pytest.raises(ValueError, match="fewer than"):
        benchpost.dmkick(tmp_path)

    # no kick
    t = grid(20e-9)
    write(tmp_path / "dmkick.dat", t, {
        "v(kick)": np.zeros_like(t), "v(xdut.dp)": np.full_like(t, 1.2),
        "v(xdut.dn)": np.full_like(t, 1.2), "v(xdut.gct)": np.full_like(t, 0.8)})
    with pytest.raises(ValueError, match="no edge"):
        benchpost.dmkick(tmp_path)


@pytest.mark.parametrize("gate, drain", [(0.12, 0.2), (0.2, 0.12)])
def test_cmring_takes_the_least_damped_record(tmp_path, capsys, gate, drain):
    t = grid(11e-9, 1e-12)
    gate_cm = 0.8 + ring(t, [(2e-3, 10.8e9, gate), (2e-3, 1e9, 0.7)])
    drain_cm = 1.2 + ring(t, [(5e-3, 10.7e9, drain), (1e-2, 6.5e9, 0.5)])
    write(tmp_path / "cmring.dat", t, {
        "v(kick)": kick(t), "v(xdut.gp)": gate_cm, "v(xdut.gn)": gate_cm,
        "v(xdut.dp)": drain_cm + 0.01 * ring(t, [(1, 2.24e9, 0.3)]),
        "v(xdut.dn)": drain_cm - 0.01 * ring(t, [(1, 2.24e9, 0.3)]),
        "v(xdut.gct)": np.where(t < KICK_START, 0.8, 0.81)})
    benchpost.cmring(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["ring_zeta"] == pytest.approx(0.12, rel=1e-2)
    assert result["ring_ghz"] == pytest.approx(10.8 if gate < drain else 10.7, rel=1e-3)
