"""Common-mode damping of the PA at one corner."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from divotpa.halfcircuit import (C, L, R, Device, HalfCircuit, Tap, least_damped,
                                 natural_frequencies, series, winding_branch)
from divotpa.netlist import read_params

ROOT = Path(__file__).resolve().parent.parent
TWO_PORT_HZ = 1e9
FIT_LOW_HZ = 0.3e9
FIT_HIGH_HZ = 30e9
FIT_POINTS_PER_DECADE = 6
FIT_TOLERANCE = 0.05
LBIAS_SWEEP = np.linspace(0.0, 2e-9, 21)

DECK = """\
* divotpa common-mode extraction at {corner}
.include {header}
.include {netlist}
{fixture}

* whole circuit at its operating point, PD low, no RF
VSUP vsup 0 {{vdd}}
VRF rfsrc 0 0
VPD pdsrc 0 0

* core as a common-mode two-port, gates tied and drains tied
VG1 g1 0 dc 0.8 ac 0
VD1 d1 0 dc {{vdd}} ac 0
VGT gt1 0 dc 0.8 ac 0
VDT dt1 0 dc {{vdd}} ac 0
IB1 vdd1 ib1 {{ibias}}
VDD1 vdd1 0 {{vdd}}
XTP g1 g1 gt1 d1 d1 dt1 0 ib1 vdd1 0 pa_core

* output match alone
VM1 m1 0 dc 0 ac 1
XMA m1 0 pa_match

.control
set wr_singlescale
set wr_vecnames
op
let vgct = v(xdut.gct)
let vdct = v(vdd)
echo "op_vgct = $&vgct"
echo "op_vdct = $&vdct"
alter vg1 dc = $&vgct
alter vgt dc = $&vgct
alter vdt dc = $&vdct
alter vd1 dc = $&vdct
op
let ids = i(vd1)
echo "op_pair_a = $&ids"

* match capacitor
ac lin 1 {two_port} {two_port}
let cm = imag(-i(vm1))/(2*pi*{two_port})
echo "cmatch = $&cm"

{two_port_steps}
* gate centre tap admittance
alter vgt ac = 1
ac dec {fit_points} {fit_low} {fit_high}
let ygt = -i(vgt)
wrdata ygct.dat real(ygt) imag(ygt)

* drain centre tap admittance
alter vgt ac = 0
alter vdt ac = 1
ac dec {fit_points} {fit_low} {fit_high}
let ydt = -i(vdt)
wrdata ydct.dat real(ydt) imag(ydt)
.endc
.end
"""

# One port of the tied two-port driven at one frequency
PORT_STEPS = """\
* port {port} driven
alter {source} ac = 1
ac lin 1 {frequency} {frequency}
let y1{port} = -i({gate})
let y2{port} = -i({drain})
let y1{port}r = real(y1{port})
let y1{port}i = imag(y1{port})
echo "y1{port} = $&y1{port}r $&y1{port}i"
let y2{port}r = real(y2{port})
let y2{port}i = imag(y2{port})
echo "y2{port} = $&y2{port}r $&y2{port}i"
alter {source} ac = 0
"""


def two_port_steps(gate, drain, frequency):
    """ngspice steps that echo y11, y21, y12 and y22: port 1 the gates, port 2 the drains."""
    return "\n".join(PORT_STEPS.format(port=port, source=source, gate=gate, drain=drain,
                                        frequency=frequency)
                     for port, source in ((1, gate), (2, drain)))


SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
"""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"cmstab: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def fixture_text():
    """The benches' fixture, its includes made absolute for the run folder."""
    text = (ROOT / "benches" / "fixture.spice").read_text()
    return re.sub(r"^\.include\s+(\S+)",
                  lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)


def run_extraction(env):
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=env["PDK_ROOT"]))
    deck = DECK.format(corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
                       netlist=env["SIGNOFF_NETLIST"], fixture=fixture_text(),
                       two_port=TWO_PORT_HZ, fit_low=FIT_LOW_HZ, fit_high=FIT_HIGH_HZ,
                       fit_points=FIT_POINTS_PER_DECADE,
                       two_port_steps=two_port_steps("vg1", "vd1", TWO_PORT_HZ))
    (folder / "extract.sp").write_text(deck)

    # Run ngspice on one thread
    print("cmstab: running the common-mode extraction in ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", "extract.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        raise SystemExit(f"cmstab: ngspice failed, see {folder / 'extract.log'}")
    return result.stdout, folder


EXTRACTED = ("op_vgct", "op_vdct", "op_pair_a", "cmatch", "y11", "y21", "y12", "y22")


def parse_values(text, names=EXTRACTED):
    """Pick the echoed 'name = value [value]' lines of the extraction."""
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)(?: (\S+))?\s*$", text, re.M)
        if not match:
            raise ValueError(f"extraction printed no {name}")
        numbers = [float(part) for part in match.groups() if part is not None]
        values[name] = complex(*numbers) if len(numbers) == 2 else numbers[0]
    return values


def two_port_elements(values, frequency=TWO_PORT_HZ):
    """Half-circuit device values from the tied two-port, Y halved."""
    omega = 2 * np.pi * frequency
    y11, y12, y21, y22 = (values[name] / 2 for name in ("y11", "y12", "y21", "y22"))
    elements = {
        "cgs": (y11 + y12).imag / omega,
        "cgd": -y12.imag / omega,
        "cds": (y22 + y12).imag / omega,
        "gm": (y21 - y12).real,
        "ro": 1 / y22.real if y22.real > 0 else float("inf"),
    }
    for name in ("cgs", "cgd", "cds", "gm"):
        if not elements[name] > 0:
            raise ValueError(f"two-port gives {name} = {elements[name]:.4g}")
    return elements


def read_admittance(path):
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 5:
        raise ValueError(f"{path}: expected frequency, real and imaginary columns")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def fit_centre_tap(frequency, admittance, branches=1):
    """Fit a centre tap's admittance with one or two series R-C branches.

    Y = 1/rpar + s cpar + 1/(rdamp + 1/(s cdamp)) [+ 1/(riso + 1/(s cfar))].
    The second branch is the bias side behind the isolation resistor at GCT.
    """
    s = 2j * np.pi * frequency
    names = ["rpar", "cpar", "rdamp", "cdamp"] + (["riso", "cfar"] if branches == 2 else [])

    def model(p):
        values = dict(zip(names, np.exp(p)))
        y = 1 / values["rpar"] + s * values["cpar"] + 1 / (values["rdamp"] + 1 / (s * values["cdamp"]))
        if branches == 2:
            y = y + 1 / (values["riso"] + 1 / (s * values["cfar"]))
        return y

    def residual(p):
        error = (model(p) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    # Start the bias side both below and above the damper's resistance,
    # because from one start the fit can settle with the bias side folded
    # into rpar, and keep the closer fit
    starts = [[1e4, 50e-15, 50.0, 5e-12]]
    if branches == 2:
        starts = [starts[0] + [500.0, 100e-15], starts[0] + [2e3, 40e-15]]
    fits = [least_squares(residual, np.log(start), method="lm", max_nfev=20000) for start in starts]
    fit = min(fits, key=lambda result: np.max(np.abs(residual(result.x))))
    worst = float(np.max(np.abs(residual(fit.x))))
    values = dict(zip(names, np.exp(fit.x)))

    # Name the branch with the larger capacitor the damper, where the loop goes
    if branches == 2 and values["cfar"] > values["cdamp"]:
        values["rdamp"], values["riso"] = values["riso"], values["rdamp"]
        values["cdamp"], values["cfar"] = values["cfar"], values["cdamp"]
    return values, worst


def winding_resistance(params, inductance):
    return 2 * np.pi * params["f0"] * inductance / params["q"]


def design_half_circuit(device, gct, dct, lbias, cw_scale=1.0):
    """The PA's common-mode half-circuit from the model files and the corner run.

    Everything shared at a centre tap (the bias line, both tap networks, the
    package and the inter-winding capacitors) carries both halves' currents,
    so it enters at twice its impedance.
    """
    balun = read_params(ROOT / "models" / "balun_in.spice", "balun_in")
    output = read_params(ROOT / "models" / "xfmr_out.spice", "xfmr_out")
    fixture = read_params(ROOT / "benches" / "fixture.spice")

    # Gate: secondary half, then the inter-winding path and the bias line
    primary = series(C(cw_scale * balun["cw"] / 2), L(balun["lpri"] / 2),
                     R(winding_resistance(balun, balun["lpri"] / 2)))
    bias = series(L(2 * lbias) if lbias > 0 else None, gct.shared())
    gate = winding_branch(balun["lsec"] / 2,
                          winding_resistance(balun, balun["lsec"] / 2),
                          [primary, bias])

    # Drain: drain winding half, then the load winding, decoupler and package
    load = series(C(output["cw"] / 2), L(output["lsec"] / 2),
                  R(winding_resistance(output, output["lsec"] / 2)))
    package = series(L(2 * fixture["lpkg"]), R(2 * fixture["rpkg"]))
    drain = winding_branch(output["lpri"] / 2,
                           winding_resistance(output, output["lpri"] / 2),
                           [load, dct.shared(), package])

    return HalfCircuit(device=device, gate=gate, drain=drain,
                       gate_c=balun["cend"], drain_c=output["cend"])


def sweep(device, gct, dct, cw_scale=1.0):
    """Least damping over the bias-line sweep, with its root and inductance."""
    worst = None
    for lbias in LBIAS_SWEEP:
        half = design_half_circuit(device, gct, dct, lbias, cw_scale)
        root, ratio = least_damped(natural_frequencies(half))
        if worst is None or ratio < worst[1]:
            worst = (root, ratio, lbias)
    return worst


def loop_estimates(path):
    """Damper loop inductances of the drawn core: GCT damper and decoupler, in H."""
    with open(path) as handle:
        loops = json.load(handle)
    values = {}
    for tap, cell in (("ygct", "pa_gct_damper"), ("ydct", "pa_decap")):
        value = loops.get(cell, {}).get("loop_h")
        if not isinstance(value, (int, float)) or not 0 < value < 1e-9:
            raise ValueError(f"{path}: no loop inductance for {cell}")
        values[tap] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cmstab")
    parser.add_argument("--loops", required=True,
                        help="damper loop estimates of the drawn core (make layout)")
    args = parser.parse_args(argv)
    loops = loop_estimates(args.loops)
    env = environment()
    text, folder = run_extraction(env)
    values = parse_values(text)
    device = Device(**two_port_elements(values))
    print("cmstab: two-port cgs %.1f fF, cgd %.1f fF, cds %.1f fF, gm %.1f mS, ro %.0f ohm"
          % (device.cgs * 1e15, device.cgd * 1e15, device.cds * 1e15,
             device.gm * 1e3, device.ro), flush=True)

    # Fit the centre-tap networks as simulated at this corner
    taps = {}
    for name, branches in (("ygct", 2), ("ydct", 1)):
        frequency, admittance = read_admittance(folder / f"{name}.dat")
        fit, error = fit_centre_tap(frequency, admittance, branches)
        if error > FIT_TOLERANCE:
            raise SystemExit(f"cmstab: {name} fit is off by {error:.1%}")
        bias_side = (f", riso {fit['riso']:.4g} ohm, cfar {fit['cfar'] * 1e15:.1f} fF"
                     if branches == 2 else "")
        print(f"cmstab: {name} rpar {fit['rpar']:.4g} ohm, cpar {fit['cpar'] * 1e15:.1f} fF, "
              f"rdamp {fit['rdamp']:.4g} ohm, cdamp {fit['cdamp'] * 1e12:.3f} pF{bias_side}, "
              f"worst error {error:.2%}, loop {loops[name] * 1e12:.1f} pH", flush=True)
        taps[name] = Tap(**fit, ldamp=loops[name])

    # Sweep the bias line with the balun as drawn and with its capacitance doubled
    results = {}
    for label, scale in (("", 1.0), ("_2cw", 2.0)):
        root, ratio, lbias = sweep(device, taps["ygct"], taps["ydct"], scale)
        print(f"cmstab: least damped{label or ''} at lbias {lbias * 1e9:.2f} nH, "
              f"{abs(root.imag) / 2e9 / np.pi:.3f} GHz", flush=True)
        results[label] = (root, ratio)
    print(f"zeta_min = {results[''][1]:.5f}")
    print(f"zeta_min_2cw = {results['_2cw'][1]:.5f}")
    print(f"zeta_freq_ghz = {abs(results[''][0].imag) / 2e9 / np.pi:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"cmstab: {error}", file=sys.stderr)
        sys.exit(1)
