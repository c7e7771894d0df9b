"""Tests of the S-parameter figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import benchpost, sparam  # noqa: E402

HEADER = "frequency " + " ".join(sparam.COLUMNS)


def write(path, frequency, s11, s21, s12, s22):
    rows = [HEADER]
    for index, value in enumerate(frequency):
        cells = [value]
        for parameter in (s11, s21, s12, s22):
            cells += [np.real(parameter[index]), np.imag(parameter[index])]
        rows.append(" ".join(f"{cell:.12e}" for cell in cells))
    path.write_text("\n".join(rows) + "\n")


def flat(frequency, value):
    return np.full(frequency.size, value, dtype=complex)


# mu

def test_mu_of_matched_attenuator():
    port1, port2 = sparam.mu(0, 0.5, 0.5, 0)
    assert port1[0] == pytest.approx(4.0)
    assert port2[0] == pytest.approx(4.0)


def test_mu_tells_the_ports_apart():
    port1, port2 = sparam.mu(0.5, 2.0, 0.1, 0.2)
    assert port1[0] == pytest.approx(0.75 / 0.45)
    assert port2[0] == pytest.approx(0.96 / 0.72)

    # Swapping the reflections swaps the factors
    port1, port2 = sparam.mu(0.2, 2.0, 0.1, 0.5)
    assert port1[0] == pytest.approx(0.96 / 0.72)
    assert port2[0] == pytest.approx(0.75 / 0.45)


def test_mu_takes_the_conjugate():
    port1, _ = sparam.mu(0.5j, 2.0, 0.1, 0.2)
    assert port1[0] == pytest.approx(0.75 / (abs(0.15 - 0.1j) + 0.2))


def test_mu_negative_for_a_reflecting_port():
    port1, port2 = sparam.mu(1.2, 2.0, 0.1, 0.2)
    assert port1[0] < 0
    assert port2[0] > 0


def test_mu_rejects_bad_input():
    with pytest.raises(ValueError):
        sparam.mu([0.1, 0.2], [1.0], [0.1], [0.1])
    with pytest.raises(ValueError):
        sparam.mu(np.nan, 1.0, 0.1, 0.1)


def test_at_needs_a_grid_point():
    frequency = np.array([2.4e9, 2.45e9, 2.5e9])
    assert sparam.at(frequency, [1, 2, 3], 2.45e9) == 2
    with pytest.raises(ValueError):
        sparam.at(frequency, [1, 2, 3], 2.47e9)


# bench figures

def records(folder, dip_at):
    wide = np.geomspace(0.1e9, 30e9, 50)
    s22 = flat(wide, 0.2)
    s22[dip_at] = 0.9
    write(folder / "sparam_wide.dat", wide, flat(wide, 0.5), flat(wide, 2.0),
          flat(wide, 0.1), s22)
    band = np.linspace(2.4e9, 2.4835e9, 168)
    s21 = flat(band, 4.0)
    s21[10] = 3.0
    write(folder / "sparam_band.dat", band, flat(band, 0.25), s21, flat(band, 0.05),
          flat(band, 0.2))


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("dip_at", [3, 45])
def test_sparam_figures(tmp_path, capsys, dip_at):
    records(tmp_path, dip_at)
    benchpost.sparam(tmp_path)
    result = figures(capsys.readouterr().out)
    least = min(np.min(part) for part in sparam.mu(0.5, 2.0, 0.1, 0.9))
    assert result["mu_min"] == pytest.approx(least, abs=1e-5)
    assert result["s11_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-4)
    assert result["s12_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-4)
    assert result["gain_band_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-4)


def test_sparam_fails_on_missing_or_garbled_record(tmp_path):
    with pytest.raises(ValueError):
        benchpost.sparam(tmp_path)
    records(tmp_path, 3)
    text = (tmp_path / "sparam_band.dat").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[2], "nan")
    (tmp_path / "sparam_band.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        benchpost.sparam(tmp_path)


def test_sparam_fails_without_the_carrier(tmp_path):
    records(tmp_path, 3)
    band = np.linspace(2.401e9, 2.4835e9, 7)
    write(tmp_path / "sparam_band.dat", band, flat(band, 0.25), flat(band, 4.0),
          flat(band, 0.05), flat(band, 0.2))
    with pytest.raises(ValueError):
        benchpost.sparam(tmp_path)
