"""Tests of the behavioural model's extraction and comparison."""

import hashlib
import math
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import benchpost, measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0 = benchpost.CARRIER_HZ
SAMPLES_PER_CYCLE = 32


class Curve(NamedTuple):
    """A synthetic amplifier with a Rapp AM-AM and AM-PM of known parameters."""

    gain_db: float = 13.0
    psat_dbm: float = 0.0
    smooth: float = 2.0
    phase_deg: float = 150.0
    ampm_deg: float = -12.0
    tau_bias: float = 20e-9
    idd_on: float = 12e-3
    idd_off: float = 2e-7
    r_ibias: float = 14e3

    def output(self, emf):
        """Peak output and its phase in degrees for a source EMF peak."""
        gain = 10 ** (self.gain_db / 20)
        saturated = math.sqrt(2 * 50 * measure.watts(self.psat_dbm))
        x = gain * np.asarray(emf) / 2 / saturated
        power = x ** (2 * self.smooth)
        amplitude = saturated * x / (1 + power) ** (1 / (2 * self.smooth))
        return amplitude, self.phase_deg + self.ampm_deg * power / (1 + power)


def grid(stop, step=None):
    step = step or 1 / (F0 * SAMPLES_PER_CYCLE)
    return np.arange(0.0, stop + step / 2, step)


def write_record(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


class SyntheticRun:
    """Stands in for ngspice: writes the records that the curve would give."""

    def __init__(self, folder, curve):
        self.folder = Path(folder)
        self.curve = curve
        self.names = []

    def transistors(self, name, template, **fields):
        self.names.append(name)
        curve = self.curve
        if template == "model_ac.sp":
            return f"gain_db = {curve.gain_db}\nphase_deg = {curve.phase_deg}\n"
        if template == "model_levels.sp":
            times, values = model.pwl_points(fields["levels"])
            t = grid(float(fields["stop"]))
            amp = np.interp(t, times, values)
            amplitude, phase = curve.output(amp)
            rfout = amplitude * np.sin(2 * np.pi * F0 * t + np.radians(phase))
            write_record(self.folder / fields["record"],
                         {"time": t, "v(amp)": amp, "v(rfout)": rfout})
            return ""
        if template == "model_wake.sp":
            t = grid(250e-9)
            pd = np.interp(t, [0, 20e-9, 20.1e-9, 250e-9], [1.2, 1.2, 0, 0])
            emf = 0.2
            amplitude, phase = curve.output(emf)
            rise = self.rise(t)
            write_record(self.folder / fields["record"], {
                "time": t,
                "v(rfout)": rise * amplitude * np.sin(2 * np.pi * F0 * t
                                                      + np.radians(phase)),
                "v(pd)": pd,
                "v(rfsrc)": emf * np.sin(2 * np.pi * F0 * t)})
            return ""
        if template == "model_idle.sp":
            t = grid(260e-9, 50e-12)
            on = np.interp(t, [0, 60e-9, 60.1e-9, 260e-9], [0, 0, 1, 1])
            vibias = 0.7
            write_record(self.folder / fields["record"], {
                "time": t, "v(pd)": 1.2 * (1 - on), "v(vsup)": np.full(t.size, 1.2),
                "v(vdd)": np.full(t.size, 1.2), "v(ibias)": vibias * on + 1.2 * (1 - on),
                "i(vidd)": curve.idd_off + on * (curve.idd_on - curve.idd_off),
                "i(vib)": on * vibias / curve.r_ibias})
            return ""
        raise AssertionError(f"no synthetic record for {template}")

    def rise(self, t):
        release = 20.05e-9
        return 1 - np.exp(-np.clip(t - release, 0, None) / self.curve.tau_bias)


class GrowingWakeRun(SyntheticRun):
    """A wake-up whose output still grows by 1 dB every 4 ns at the record end."""

    def rise(self, t):
        return np.exp((t - t[-1]) * math.log(10) / 20 / 4e-9)


# Smoothness fit

@pytest.mark.parametrize("smooth", [1.0, 2.0, 4.0])
def test_fit_smoothness_recovers_rapp(smooth):
    linear = np.array([-6.0, 0.0])
    output = model.rapp_db(10 ** (linear / 20), smooth)
    assert model.fit_smoothness(linear, output) == pytest.approx(smooth, rel=1e-6)
    assert model.fit_smoothness(linear[1:], output[1:]) == pytest.approx(smooth, rel=1e-6)


def test_fit_smoothness_leaves_out_an_uncompressed_level(capsys):
    # a 6 dB level 0.012 dB above linear, as the transient read at ff_cold
    smooth = 1.7
    output = float(model.rapp_db(1.0, smooth))
    for excess in (0.0, 0.012, model.UNCOMPRESSED_DB):
        found = model.fit_smoothness([-6.0, 0.0], [-6.0 + excess, output])
        assert found == pytest.approx(smooth, rel=1e-6)
    assert "left out of the smoothness fit" in capsys.readouterr().out


def test_rapp_db_at_saturation_drive():
    # x = 1 compresses by 3.01 / p dB below the linear output
    assert model.rapp_db(1.0, 1.5) == pytest.approx(-10 * math.log10(2) / 1.5)


@pytest.mark.parametrize("linear, output, message", [
    ([0.0], [0.5], "not compressed"),
    ([-6.0, 0.0], [-5.0, -1.0], "not compressed"),
    ([-6.0, 0.0], [-5.9, -3.0], "not compressed"),
    ([-6.0, 0.0], [-5.99, 0.01], "not compressed"),
    ([-6.0], [-5.99], "no level is compressed"),
    ([-6.0, 0.0], [-6.5], "matching"),
    ([0.0], [float("nan")], "finite"),
    ([0.0], [-1e-4], "edge"),
])
def test_fit_smoothness_rejects_bad_levels(linear, output, message):
    with pytest.raises(ValueError, match=message):
        model.fit_smoothness(linear, output)


# Whole extraction on a synthetic curve

@pytest.mark.parametrize("curve", [Curve(), Curve(smooth=1.0, psat_dbm=-3.0, tau_bias=40e-9)])
def test_extract_recovers_synthetic_curve(tmp_path, curve):
    run = SyntheticRun(tmp_path, curve)
    found = model.extract(run)
    assert run.names == ["small_signal", "overdrive", "backoff", "wake", "idle"]
    assert found.gain_db == pytest.approx(curve.gain_db, abs=1e-9)
    assert found.phase_deg == pytest.approx(curve.phase_deg, abs=1e-9)

    # The overdrive stands 20 dB or more past saturation here
    assert found.psat_dbm == pytest.approx(curve.psat_dbm, abs=0.05)
    assert found.smooth == pytest.approx(curve.smooth, rel=0.05)
    assert found.tau_bias == pytest.approx(curve.tau_bias, rel=0.03)
    assert found.idd_on == pytest.approx(curve.idd_on, rel=1e-6)
    assert found.idd_off == pytest.approx(curve.idd_off, rel=1e-6)
    assert found.r_ibias == pytest.approx(curve.r_ibias, rel=1e-6)


def test_extract_places_backoffs_from_saturation(tmp_path):
    curve = Curve()
    model.extract(SyntheticRun(tmp_path, curve))
    drives = sorted(level.pin_dbm for level in model.read_levels(tmp_path / "backoff.dat"))
    psat = model.level_at(model.read_levels(tmp_path / "overdrive.dat"),
                          model.OVERDRIVE_DBM).pout_dbm
    expected = sorted(model.backoff_drives(curve.gain_db, psat) + [model.OVERDRIVE_DBM])
    assert drives == pytest.approx(expected, abs=1e-4)
    assert expected[:2] == pytest.approx([psat - 19.0, psat - 13.0], abs=1e-9)


def test_extract_fails_on_wake_that_never_settles(tmp_path):
    with pytest.raises(ValueError, match="settle"):
        model.extract(GrowingWakeRun(tmp_path, Curve()))


# Picking levels

def level(pin_dbm, pout_dbm):
    emf = 2 * math.sqrt(2 * 50 * measure.watts(pin_dbm))
    out = math.sqrt(2 * 50 * measure.watts(pout_dbm))
    return benchpost.Level(0.0, 1.0, emf, complex(out, 0))


@pytest.mark.parametrize("order", [1, -1])
def test_level_at_picks_by_drive_in_either_order(order):
    levels = [level(-6.0, 5.0), level(7.0, 13.5), level(0.0, 11.0)][::order]
    assert model.level_at(levels, 0.0).pout_dbm == pytest.approx(11.0)
    assert model.level_at(levels, -6.0).pout_dbm == pytest.approx(5.0)
    assert model.level_at(levels, 7.0).pout_dbm == pytest.approx(13.5)


def test_level_at_rejects_missing_and_repeated_drive():
    with pytest.raises(ValueError, match="0 levels"):
        model.level_at([level(-6.0, 5.0)], 0.0)
    with pytest.raises(ValueError, match="2 levels"):
        model.level_at([level(0.0, 5.0), level(0.0, 5.1)], 0.0)


def sweep(pin, gain_db, psat_dbm, smooth):
    curve = Curve(gain_db=gain_db, psat_dbm=psat_dbm, smooth=smooth, ampm_deg=0.0)
    emf = 2 * np.sqrt(2 * 50 * measure.watts(pin))
    amplitude, phase = curve.output(emf)
    return model.Sweep(np.asarray(pin, dtype=float),
                       measure.dbm(measure.load_power(amplitude, 50)), phase)


@pytest.mark.parametrize("order", [1, -1])
def test_compare_in_either_level_order(order):
    pin = np.array([-25, -15, -8, -5, -3, -2, -1, 0, 1, 2, 3, 5, 7.0])
    low = sweep(pin, 13.0, 13.0, 2.0)
    high = sweep(pin, 12.0, 14.0, 2.0)

    def flip(result):
        return model.Sweep(*(values[::order] for values in result))

    p1db_low, p1db_high, gain_error = model.compare(flip(low), flip(high))
    assert p1db_low == pytest.approx(measure.p1db(low.pin, low.pout))
    assert p1db_high == pytest.approx(measure.p1db(high.pin, high.pout))
    assert p1db_high - p1db_low > 0.5

    # At 8 dBm out the first compresses more, so its gain reads lower by less than 1 dB
    assert -1.0 < gain_error < 1.0
    assert gain_error == pytest.approx(
        measure.gain_at(low.pout, low.pin, 8.0) - measure.gain_at(high.pout, high.pin, 8.0))
    reverse = model.compare(flip(high), flip(low))
    assert reverse[2] == pytest.approx(-gain_error)


def test_compare_rejects_unlike_levels():
    pin = np.array([-25, -5, 0, 3, 7.0])
    with pytest.raises(ValueError, match="differ in level"):
        model.compare(sweep(pin, 13, 13, 2), sweep(pin + 0.5, 13, 13, 2))
    with pytest.raises(ValueError, match="differ in level"):
        model.compare(sweep(pin, 13, 13, 2), sweep(pin[:-1], 13, 13, 2))


# Decks and fields

def test_fill_replaces_every_field():
    assert model.fill("a @x@ b @y@ @x@", {"x": 1, "y": "z"}) == "a 1 b z 1"
    assert model.fill("@m.xdut.m1[gm]", {}) == "@m.xdut.m1[gm]"


def test_fill_rejects_missing_and_unused_fields():
    with pytest.raises(ValueError, match="no value for the deck field @y@"):
        model.fill("@x@ @y@", {"x": 1})
    with pytest.raises(ValueError, match="no field for z"):
        model.fill("@x@", {"x": 1, "z": 2})


@pytest.mark.parametrize("name, extra", [
    ("model_ac.sp", {}),
    ("model_idle.sp", {"record": "r"}),
    ("model_wake.sp", {"record": "r"}),
    ("model_levels.sp", {"record": "r", "levels": "VAMP amp 0 pwl(0 1 1n 1)", "stop": "1n"}),
])
def test_every_deck_takes_its_fields(name, extra):
    text = model.fill((model.BENCHES / name).read_text(),
                      dict(header="h", circuit="c", fixture="f", **extra))
    assert model.FIELD.search(text) is None


def test_model_card_takes_every_parameter():
    text = model.fill((model.BENCHES / "model_dut.spice").read_text(),
                      {name: 1 for name in model.Parameters._fields})
    assert model.FIELD.search(text) is None
    assert ".model divotpa_model divotpa" in text


def test_sweep_levels_are_the_sweep_benches():
    statement, stop = model.sweep_levels()
    assert statement.startswith("VAMP amp 0 pwl(")
    assert stop == pytest.approx(240e-9)
    times, values = model.pwl_points(statement)
    assert values[0] == pytest.approx(0.03557)
    assert values[-1] == pytest.approx(1.41589)
    assert benchpost.emf_to_dbm(values[-1]) == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("model_sweep_no_vamp.sp", "no VAMP"),
    ("model_sweep_odd_pwl.sp", "time-value pairs"),
    ("model_sweep_backwards.sp", "do not increase"),
    ("model_absent.sp", "No such file"),
])
def test_sweep_levels_reject_garbled_decks(name, message):
    with pytest.raises((ValueError, OSError), match=message):
        model.sweep_levels(CASES / name)


def test_pwl_holds_each_level():
    statement, stop = model.pwl([7.0, -6.0, 0.0])
    times, values = model.pwl_points(statement)
    assert stop == pytest.approx(36e-9)
    assert times[-1] == pytest.approx(36e-9)
    assert [benchpost.emf_to_dbm(value) for value in values[::2]] == pytest.approx(
        [7.0, -6.0, 0.0], abs=1e-4)
    assert np.diff(times)[1] == pytest.approx(model.LEVEL_STEP_S)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def test_write_fixture_writes_only_its_own_file(tmp_path):
    sources = sorted((ROOT / "models").glob("*.spice")) + sorted((ROOT / "cells").glob("*.spice"))
    before = {path: digest(path) for path in sources}
    path = model.write_fixture(tmp_path / "fixture.spice", {"divotpa"})
    assert path == tmp_path / "fixture.spice"
    assert {path: digest(path) for path in sources} == before
    includes = [line.split()[1] for line in path.read_text().splitlines()
                if line.lower().startswith(".include")]
    assert all(Path(include).is_absolute() for include in includes)
    assert not any(include.endswith("cells/divotpa.spice") for include in includes)
    assert any(include.endswith("models/xfmr_out.spice") for include in includes)
    assert "XDUT rfin rfout pd ibias vdd 0 divotpa" in path.read_text()


# Missing or garbled records

def test_echoed_reads_values():
    text = (CASES / "model_small_signal.log").read_text()
    assert model.echoed(text, ["gain_db", "phase_deg"]) == {
        "gain_db": pytest.approx(13.1138), "phase_deg": pytest.approx(156.89)}


@pytest.mark.parametrize("name, message", [
    ("model_small_signal_missing.log", "echoed no phase_deg"),
    ("model_small_signal_garbled.log", "13.11x8"),
    ("model_small_signal_nan.log", "nan"),
])
def test_echoed_rejects_missing_or_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        model.echoed((CASES / name).read_text(), ["gain_db", "phase_deg"])


@pytest.mark.parametrize("name, message", [
    ("model_levels_garbled.txt", "non-numeric"),
    ("model_levels_absent.txt", "no such file"),
])
def test_read_levels_rejects_bad_records(name, message):
    with pytest.raises(ValueError, match=message):
        model.read_levels(CASES / name)


def test_idle_currents_need_a_release(tmp_path):
    t = grid(260e-9, 50e-12)
    ones = np.ones(t.size)
    write_record(tmp_path / "idle.dat", {
        "time": t, "v(pd)": 1.2 * ones, "v(vsup)": 1.2 * ones, "v(vdd)": 1.2 * ones,
        "v(ibias)": 1.2 * ones, "i(vidd)": 1e-7 * ones, "i(vib)": 0 * ones})
    with pytest.raises(ValueError, match="edge"):
        model.idle_currents(tmp_path / "idle.dat")


def test_model_card_round_trip(tmp_path):
    card = model.Parameters(13.1, 156.9, 13.6, 1.76, 11.6e-9, 12.4e-3, 6.9e-9, 14.4e3)
    path = model.write_model(tmp_path, card)
    assert model.read_card(path) == pytest.approx(card)
    with pytest.raises(ValueError, match="no tau_bias"):
        model.read_card(CASES / "model_card_missing.spice")


def test_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the run check cannot be tested")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = model.Run(tmp_path, empty)
    monkeypatch.setattr(model, "BENCHES", CASES)
    with pytest.raises(ValueError, match="ngspice failed on broken"):
        run.simulate("broken", "model_broken.sp", empty, empty)
    assert (tmp_path / "broken.log").is_file()
