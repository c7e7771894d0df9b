"""Tests of the tables of the runs outside CI."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOW = crossings.Row("low", "dmkick", "dm_zeta", 0.1, None, "", (), False)
HIGH = crossings.Row("high", "outloss", "outnet_loss_db", None, 1.3, "dB", (), False)


def log(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


# Rows

def test_rows_follow_the_include_first():
    rows = crossings.load_rows("tests/cases/crossings_rows.toml", ROOT)
    assert [row.name for row in rows] == ["gain", "power_down", "kick", "loss"]
    gain, power_down, kick, loss = rows
    assert (gain.bench, gain.figure, gain.least, gain.most) == ("gain", "gain_db", 10, None)
    assert power_down.corners == ("ff_hot",) and power_down.most == 10
    assert kick.least == 0.1 and kick.unit == ""
    assert loss.stretch and loss.limit() == "at most 1.3 dB"


def test_rows_of_the_project_configuration():
    rows = {row.name: row for row in crossings.load_rows("crossings/divotpa-crossings.toml", ROOT)}
    assert rows["gain"].least == 10 and rows["dmkick"].least == 0.1
    assert rows["s12"].most == -20


def test_row_limits_on_both_sides():
    assert LOW.meets(0.1) and LOW.meets(0.2) and not LOW.meets(0.099)
    assert HIGH.meets(1.3) and not HIGH.meets(1.31) and HIGH.meets(-5)
    assert LOW.limit() == "at least 0.1"


# Figures

def test_figures_read_from_run_and_post(tmp_path):
    folder = log(tmp_path, "run.log", "Doing analysis at TEMP = 105\ngain_db = 11.3142\n")
    log(folder, "post.log", "  drain difference: zeta 0.1\ndm_zeta = 0.09905\ndm_ghz = 6.8969\n")
    figures = crossings.read_figures(folder, ["gain_db", "dm_zeta", "dm_ghz"])
    assert figures == {"gain_db": 11.3142, "dm_zeta": 0.09905, "dm_ghz": 6.8969}


def test_figures_of_a_command_bench(tmp_path):
    folder = log(tmp_path, "command.log", "cmstab: least damped\nzeta_min = 0.10595\n")
    assert crossings.read_figures(folder, ["zeta_min"]) == {"zeta_min": 0.10595}


def test_figure_repeated_with_one_value(tmp_path):
    folder = log(tmp_path, "run.log", "zeta = 0.2\nzeta = 0.2\n")
    assert crossings.read_figures(folder, ["zeta"]) == {"zeta": 0.2}


@pytest.mark.parametrize("text", ["dm_zeta = 0.1\ndm_zeta = 0.2\n", "dm_zeta = nan\n",
                                  "dm_zeta = 0.1x\n", "dm_ghz = 2.3\n", ""])
def test_figures_refuse_a_bad_log(tmp_path, text):
    folder = log(tmp_path, "post.log", text)
    with pytest.raises(ValueError):
        crossings.read_figures(folder, ["dm_zeta"])


def test_figures_refuse_a_folder_without_logs(tmp_path):
    with pytest.raises(ValueError):
        crossings.read_figures(tmp_path, ["dm_zeta"])
    with pytest.raises(ValueError):
        crossings.read_figures(tmp_path / "missing", ["dm_zeta"])


# Spread of samples

def test_spread_of_a_minimum_row_in_both_orders():
    for samples in ({1: 0.3, 2: 0.05, 3: 0.4}, {1: 0.4, 2: 0.3, 3: 0.05}):
        result = crossings.spread(samples, LOW)
        worst = next(key for key, value in samples.items() if value == 0.05)
        assert result.worst == worst and result.worst_value == 0.05
        assert result.least == 0.05 and result.greatest == 0.4
        assert result.mean == pytest.approx(0.25)
        assert result.meeting == 2


def test_spread_of_a_maximum_row_in_both_orders():
    for samples in ({1: 1.0, 2: 1.4, 3: 1.2}, {1: 1.4, 2: 1.2, 3: 1.0}):
        result = crossings.spread(samples, HIGH)
        assert samples[result.worst] == 1.4 and result.worst_value == 1.4
        assert result.meeting == 2


def test_spread_without_a_row():
    result = crossings.spread({1: 2.0, 2: 4.0, 3: 9.0})
    assert (result.least, result.mean, result.greatest) == (2.0, 5.0, 9.0)
    assert result.worst is None and result.meeting is None


def test_spread_refuses_no_samples():
    with pytest.raises(ValueError):
        crossings.spread({}, LOW)


# Loads of VSWR 2

@pytest.mark.parametrize("phase, load", [(0, (100, 0)), (90, (40, 30)), (180, (25, 0)),
                                         (270, (40, -30))])
def test_vswr_loads(phase, load):
    resistance, reactance = crossings.vswr_load(phase)
    assert resistance == pytest.approx(load[0])
    assert reactance == pytest.approx(load[1], abs=1e-9)


def test_vswr_loads_hold_the_reflection():
    for phase in range(0, 360, 45):
        load = complex(*crossings.vswr_load(phase))
        reflection = (load - 50) / (load + 50)
        assert abs(reflection) == pytest.approx(1 / 3)
        assert math.degrees(math.atan2(reflection.imag, reflection.real)) % 360 == \
            pytest.approx(phase, abs=1e-9)


def test_series_elements():
    assert crossings.element(30) == "1.949 nH"
    assert crossings.element(-30) == "2.165 pF"
    assert crossings.element(-5e-5) == "none"


# Page sections

def test_section_is_replaced_between_markers(tmp_path):
    page = tmp_path / "page.rst"
    begin = ".. begin vswr (written by make vswr, edits here are lost)"
    page.write_text(f"Title\n\n{begin}\n\nold\n\n.. end vswr\n\nAfter.\n")
    crossings.write_section(page, "vswr", ["new table"])
    text = page.read_text()
    assert "old" not in text and "new table" in text
    assert text.startswith("Title\n") and text.endswith("After.\n")


def test_section_needs_its_markers(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("Title\n\n.. end vswr\n")
    with pytest.raises(ValueError):
        crossings.write_section(page, "vswr", ["table"])


# Mismatch table

def test_mismatch_lists_a_sample_without_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run_note", lambda target, seconds: "run note")
    folder = tmp_path / "dmkick" / "spec" / "dmkick"
    for name, zeta in (("ff_cold", 0.14), ("ff_cold_sample_1", 0.15),
                       ("ff_cold_sample_2", 0.09), ("ff_cold_sample_3", None)):
        text = "" if zeta is None else f"dm_zeta = {zeta}\ndm_ghz = 2.3\n"
        log(folder / name, "post.log", text)
    arguments = crossings.argparse.Namespace(
        config="tests/cases/crossings_rows.toml", build=str(tmp_path), seconds=60,
        cases=["dmkick:ff_cold"], samples=3)
    monkeypatch.chdir(ROOT)
    lines, failures = crossings.mismatch(arguments)
    text = "\n".join(lines)
    assert "0.09 (sample 2)" in text and "1 of 3" in text
    assert "- dmkick at ff_cold, sample 3" in text
    assert any("sample 3" in failure for failure in failures)
    assert any("1 of 3 samples meet row kick" in failure for failure in failures)


# Neutraliser junctions

def junction_logs(tmp_path, drawn_gain, monkeypatch):
    monkeypatch.setattr(crossings, "run_note", lambda target, seconds: "run note")
    figures = {"extracted": {"gain_db": 11.9, "gain_band_db": 11.7, "s11_db": -13.5},
               "drawn": {"gain_db": drawn_gain, "gain_band_db": 12.0, "s11_db": -12.9}}
    for netlist, values in figures.items():
        for corner in ("tt", "ss_hot"):
            log(tmp_path / netlist / "spec" / "gain" / corner, "run.log",
                f"gain_db = {values['gain_db']}\n")
            log(tmp_path / netlist / "spec" / "sparam" / corner, "post.log",
                f"gain_band_db = {values['gain_band_db']}\ns11_db = {values['s11_db']}\n")
    return crossings.argparse.Namespace(config="signoff/divotpa.toml", build=str(tmp_path),
                                        corners=["tt", "ss_hot"], seconds=60.0)


def test_junctions_tabulate_both_netlists(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines, failures = crossings.junctions(junction_logs(tmp_path, 12.2, monkeypatch))
    assert failures == []
    text = "\n".join(lines)
    assert text.count("as signoff extract gives them") == 3
    assert text.count("at their drawn values") == 3
    assert "     - 12.2" in text and "     - -12.9" in text


def test_junctions_fail_a_missed_row_on_the_drawn_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    _, failures = crossings.junctions(junction_logs(tmp_path, 9.5, monkeypatch))
    assert len(failures) == 1 and "drawn values: row gain missed" in failures[0]


def test_junctions_fail_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    arguments = junction_logs(tmp_path, 12.2, monkeypatch)
    (tmp_path / "drawn" / "spec" / "sparam" / "ss_hot" / "post.log").unlink()
    _, failures = crossings.junctions(arguments)
    assert len(failures) == 2
    assert all("drawn sparam at ss_hot" in failure for failure in failures)
# Pair ratio under mismatch

def ratio_run(tmp_path, values, nominal=125.0):
    folder = tmp_path / "spec" / "core"
    log(folder / "tt", "run.log", f"pair_ratio = {nominal}\n")
    for index, value in enumerate(values, 1):
        log(folder / f"tt_sample_{index}", "run.log", "" if value is None else f"pair_ratio = {value}\n")
    return crossings.argparse.Namespace(
        config="crossings/pa_core-mismatch.toml", build=str(tmp_path), seconds=60,
        corners=["tt"], samples=len(values))


def test_sample_sigma_known_answer():
    mean, sigma = crossings.sample_sigma([1.0, 2.0, 3.0, 4.0])
    print("mean, sigma:", mean, sigma)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        crossings.sample_sigma([1.0])


@pytest.mark.parametrize("values, passed", [([100.0, 110.0, 120.0], False), ([120.0, 121.0, 122.0], True)])
def test_ratio_spread_against_its_bound(tmp_path, monkeypatch, values, passed):
    monkeypatch.setattr(crossings, "run_note", lambda target, seconds, jobs: "run note")
    monkeypatch.chdir(ROOT)
    lines, failures = crossings.ratio_mismatch(ratio_run(tmp_path, values))
    text = "\n".join(lines)
    print(text)
    assert ("met" if passed else "missed") in text
    assert (not failures) == passed


def test_ratio_sample_without_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run_note", lambda target, seconds, jobs: "run note")
    monkeypatch.chdir(ROOT)
    lines, failures = crossings.ratio_mismatch(ratio_run(tmp_path, [120.0, None, 121.0]))
    text = "\n".join(lines)
    assert "- sample 2" in text
    assert any("sample 2" in failure for failure in failures)
