"""Tests of the parallel-finger merge of the extracted core."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORE = CASES / "merge_fingers_core.spice"


def merged_core():
    merged, report = merge_fingers.merge(CORE.read_text().splitlines(keepends=True))
    devices = {line.split()[0]: line for line in merged if line.startswith("X")}
    return merged, report, devices


def params(line):
    return {key: merge_fingers.value(text) for key, text in
            (word.split("=", 1) for word in line.split()[6:] if "=" in word)}


# grouping

def test_groups_by_nets_in_either_order():
    _, report, devices = merged_core()
    print("groups:", report)
    assert report == [("X0", 3), ("X3", 2), ("X5", 1), ("X6", 1)]
    assert devices["X0"].split()[1:6] == ["D1", "G1", "VSS", "VSS", "sg13_hv_nmos"]
    assert params(devices["X0"])["m"] == 3
    assert params(devices["X5"])["m"] == 1


def test_junctions_follow_their_nets():
    """D1 carries 2.04 + 1.14 + 1.14 pF-um2 of drain over three fingers; VSS the rest."""
    _, _, devices = merged_core()
    first = params(devices["X0"])
    assert first["ad"] == pytest.approx((2.04e-12 + 1.14e-12 + 1.14e-12) / 3, rel=1e-9)
    assert first["as"] == pytest.approx((1.14e-12 + 1.14e-12 + 2.04e-12) / 3, rel=1e-9)
    assert first["pd"] == pytest.approx((12.68e-6 + 6.38e-6 + 6.38e-6) / 3, rel=1e-9)
    assert first["ps"] == pytest.approx((6.38e-6 + 6.38e-6 + 12.68e-6) / 3, rel=1e-9)


def test_lumped_diffusion_is_shared_over_the_group():
    """Both terminals on D2: the lumped 7.5 um2 and the fingers' own areas, halved each side."""
    _, _, devices = merged_core()
    shared = params(devices["X3"])
    total_area = 1.14e-12 + 7.5e-12 + 1.14e-12 + 0.0
    total_perimeter = 6.38e-6 + 48.2e-6 + 6.38e-6 + 0.0
    assert shared["ad"] == pytest.approx(total_area / 2 / 2, rel=1e-9)
    assert shared["as"] == shared["ad"]
    assert shared["pd"] == pytest.approx(total_perimeter / 2 / 2, rel=1e-9)
    assert shared["m"] == 2


def test_other_lines_pass_unchanged():
    merged, _, _ = merged_core()
    source = CORE.read_text().splitlines()
    for line in source:
        if not re.match(r"X\d+ .* sg13_(hv|lv)_[np]mos ", line):
            assert line in merged
    assert sum(line.startswith("X") for line in merged) == 5


# malformed input

def test_finger_with_m_is_refused():
    line = "X0 D G S B sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=6u l=0.45u m=2"
    with pytest.raises(ValueError, match="one unit finger"):
        merge_fingers.merge([line])


def test_missing_junction_is_refused():
    line = "X0 D G S B sg13_hv_nmos ad=1p pd=1u w=6u l=0.45u"
    with pytest.raises(ValueError, match="no as"):
        merge_fingers.merge([line])


def test_garbled_value_is_refused():
    line = "X0 D G S B sg13_hv_nmos ad=1p pd=1u as=1x ps=1u w=6u l=0.45u"
    with pytest.raises(ValueError, match="not a SPICE number"):
        merge_fingers.merge([line])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    assert merge_fingers.main(["merge_fingers", str(source), str(tmp_path / "out.spice")]) == 1


# in ngspice

DECK = """\
* merge equivalence
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 27
{netlist}
XDUT g1 g2 d1 d2 vdd 0 core
VG1 g1 0 dc 0.75 ac 1
VG2 g2 0 dc 0.7
VD1 d1 0 dc 1.1
VD2 d2 0 dc 1.2 ac 0
VDD vdd 0 1.2
.control
op
let idc = -i(vd1)
print idc
ac lin 1 2.45e9 2.45e9
let y21r = real(-i(vd1))
let y21i = imag(-i(vd1))
print y21r y21i
alter vg1 ac = 0
alter vd2 ac = 1
ac lin 1 2.45e9 2.45e9
let y22r = real(-i(vd2))
let y22i = imag(-i(vd2))
print y22r y22i
.endc
.end
"""

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set numdgt=12
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
"""


def simulate(folder, netlist):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not shutil.which("ngspice"):
        pytest.fail("ngspice or PDK_ROOT is missing")
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    (folder / "run.sp").write_text(DECK.format(models=models, netlist=netlist))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for name in ("idc", "y21r", "y21i", "y22r", "y22i"):
        match = re.search(rf"^{name} = (\S+)\s*$", result.stdout, re.M)
        assert match, f"ngspice printed no {name}:\n{result.stdout}"
        printed[name] = float(match.group(1))
    return {"idc": printed["idc"],
            "y21": complex(printed["y21r"], printed["y21i"]),
            "y22": complex(printed["y22r"], printed["y22i"])}


def shared_fingers(text):
    """The case with each group's junctions shared equally over its fingers, finger by finger."""
    merged, _, devices = merged_core()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            group = next(device for device in devices.values()
                         if device.split()[2] == words[2] and device.split()[5] == words[5]
                         and sorted(device.split()[1:4:2]) == sorted(words[1:4:2]))
            junction = {key: text for key, text in (word.split("=", 1) for word in group.split()[6:])
                        if key in ("ad", "as", "pd", "ps")}
            if group.split()[1] != words[1]:
                junction["ad"], junction["as"] = junction["as"], junction["ad"]
                junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
            rest = [word for word in words[6:] if word.split("=")[0] not in junction]
            line = " ".join(words[:6] + [f"{key}={junction[key]}" for key in ("ad", "pd", "as", "ps")]
                            + rest)
        lines.append(line)
    return "\n".join(lines)


def test_merged_core_simulates_as_its_fingers(tmp_path):
    """Merged instances give the fingers' DC current and Y to 1e-9 when junctions are shared."""
    fingers = simulate(tmp_path / "fingers", shared_fingers(CORE.read_text()))
    merged, _, _ = merged_core()
    single = simulate(tmp_path / "merged", "\n".join(merged))
    print("fingers:", fingers)
    print("merged: ", single)
    for name in ("idc", "y21", "y22"):
        assert abs(single[name] - fingers[name]) <= 1e-9 * abs(fingers[name]), name
