"""Tests of the common-mode two-port of the pair."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa.cmstab import (SPICEINIT, TWO_PORT_HZ, parse_values,  # noqa: E402
                            two_port_elements, two_port_steps)

ROOT = Path(__file__).resolve().parents[1]
EXTRA_C = 2e-12

DECK = """\
* pa_pair common-mode two-port at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {cell}

* gates tied, drains tied through a zero-volt source
VG g 0 dc 0.75 ac 0
VD dp 0 dc 1.2 ac 0
VT dp dn 0
X1 g g dp dn 0 pa_pair
{extra}

.control
{steps}
.endc
.end
"""


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in ("models/cornerMOShv.lib", "osdi/psp103.osdi"):
        if not (kit / name).is_file():
            pytest.fail(f"{kit / name} is missing")
    return pdk


def pair_elements(folder, extra):
    """Run the tied pair with an extra element line and return the halved device values."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    pdk = kit_root()
    folder.mkdir()
    spiceinit = SPICEINIT.format(pdk=pdk)
    assert "set num_threads=1" in spiceinit
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "pair.sp").write_text(DECK.format(
        models=f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models",
        cell=ROOT / "cells" / "pa_pair.spice", extra=extra,
        steps=two_port_steps("vg", "vd", TWO_PORT_HZ)))
    run = subprocess.run([ngspice, "-b", "pair.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^Error", log, re.M), log
    elements = two_port_elements(parse_values(log, ("y11", "y21", "y12", "y22")))
    print(f"{extra or 'as drawn'}: " + ", ".join(f"{name} {value:.6g}"
                                                 for name, value in elements.items()))
    return elements


def test_drain_to_drain_cap_leaves_two_port(tmp_path):
    """A 2 pF capacitor across DP and DN leaves the tied pair's values unchanged to 1e-6."""
    # The capacitor sits across the zero-volt tie, so it never carries current.
    # ngspice echoes six digits, so equal values print identically.
    plain = pair_elements(tmp_path / "plain", "")
    across = pair_elements(tmp_path / "across", f"CX dp dn {EXTRA_C:g}")
    for name in ("cgs", "cgd", "cds", "gm", "ro"):
        assert across[name] == pytest.approx(plain[name], rel=1e-6, abs=0), name


def test_drain_to_ground_cap_moves_cds(tmp_path):
    """A 2 pF capacitor from DP to ground raises the halved cds by 1 pF within 2%."""
    plain = pair_elements(tmp_path / "plain", "")
    grounded = pair_elements(tmp_path / "grounded", f"CX dp 0 {EXTRA_C:g}")
    assert grounded["cds"] - plain["cds"] == pytest.approx(EXTRA_C / 2, rel=0.02)
    for name in ("cgs", "cgd", "gm", "ro"):
        assert grounded[name] == pytest.approx(plain[name], rel=1e-6, abs=0), name
