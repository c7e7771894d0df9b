"""The compiled model against the Rapp formula in ngspice."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.45e9
CARD = dict(gain_db=13.0, psat_dbm=14.0, smooth=1.5, phase_deg=30.0)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the model cannot be checked")
    return path


def test_compiled_model_follows_rapp(tmp_path):
    # Compile for a generic CPU, never the host's own
    osdi = tmp_path / "divotpa.osdi"
    build = subprocess.run([tool("openvaf"), "--target_cpu", "generic", "-o", str(osdi),
                            str(ROOT / "models" / "divotpa.va")],
                           capture_output=True, text=True)
    assert build.returncode == 0 and osdi.is_file(), build.stdout + build.stderr

    # One level near saturation, where both gain and smoothness bear
    emf = 1.0
    deck = model.fill((CASES / "model_one_level.sp").read_text(),
                      dict(CARD, emf=emf, osdi=osdi))
    (tmp_path / "one_level.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running the compiled model in ngspice")
    run = subprocess.run([tool("ngspice"), "-b", "one_level.sp"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not model.ERROR.search(run.stdout + run.stderr), run.stdout + run.stderr

    # Fundamental over the last ten cycles, after the envelope filter has settled
    data = measure.read_wrdata(tmp_path / "one_level.dat", ["v(src)", "v(rfout)", "i(vdd)"])
    t = data["time"]
    start = t[-1] - 10 / F0
    output = measure.fundamental(t, data["v(rfout)"], F0, start, 10)
    source = measure.fundamental(t, data["v(src)"], F0, start, 10)

    gain = 10 ** (CARD["gain_db"] / 20)
    saturated = math.sqrt(2 * 50 * measure.watts(CARD["psat_dbm"]))
    x = gain * emf / 2 / saturated
    power = x ** (2 * CARD["smooth"])
    expected = gain * emf / 2 / (1 + power) ** (1 / (2 * CARD["smooth"]))
    phase = CARD["phase_deg"]
    print(f"output {abs(output):.5f} V against {expected:.5f} V, "
          f"phase {np.angle(output / source, deg=True):.3f} against {phase:.3f} deg")
    assert 20 * math.log10(abs(output) / expected) == pytest.approx(0, abs=0.02)
    assert np.angle(output / source, deg=True) == pytest.approx(phase, abs=0.2)

    # This level is 3 dB into compression, so a linear model would miss by that much
    assert 20 * math.log10(gain * emf / 2 / expected) > 2.5
    assert np.mean(data["i(vdd)"][t > start]) == pytest.approx(-12e-3, rel=1e-3)
