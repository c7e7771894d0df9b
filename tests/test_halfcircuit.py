"""Tests of the half-circuit solver."""

import itertools
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from divotpa import cmstab  # noqa: E402
from divotpa.halfcircuit import (C, L, R, Device, HalfCircuit, Tap,  # noqa: E402
                                 impedance_at, least_damped, natural_frequencies,
                                 parallel, published_case, roots_by_determinant,
                                 roots_by_eigenvalues, series)
from divotpa.netlist import read_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
GHZ = 2 * np.pi * 1e9


def published():
    with open(CASES / "published_cases.toml", "rb") as file:
        return tomllib.load(file)


def paper_device(with_ro):
    values = dict(published()["device"])
    if not with_ro:
        values.pop("ro")
    return Device(**values)


def winding_r(section):
    """Series resistances of the gate and drain inductors from Q at its frequency."""
    return (2 * np.pi * section["q_hz"] * section["lg"] / section["q"],
            2 * np.pi * section["q_hz"] * section["ld"] / section["q"])


def section_3(with_ro=False):
    case = published()["section_3"]
    rg, rd = winding_r(case)
    return published_case(case["lg"], rg, case["ld"], rd, device=paper_device(with_ro))


def section_4b(rg=None):
    case = published()["section_4b"]
    rg_q, rd = winding_r(case)
    return published_case(case["lg"], rg_q if rg is None else rg, case["ld"], rd,
                          cg=case["cg"], device=paper_device(True))


def ghz(root):
    return abs(root.imag) / GHZ


def report(label, roots):
    print(label + ": " + ", ".join(f"{root.real / GHZ:+.3f}{root.imag / GHZ:+.3f}j GHz"
                                   for root in roots))


def upper(roots):
    return [root for root in roots if root.imag > 0]


def one_near(roots, frequency, tolerance):
    near = [root for root in upper(roots) if abs(ghz(root) - frequency) < tolerance]
    assert len(near) == 1, f"{len(near)} roots within {tolerance} GHz of {frequency} GHz"
    return near[0]


# published cases

def test_section_3_roots():
    """Section III gives a damped pair at 40.94 GHz and an unstable pair at 23.45 GHz."""
    half = section_3()
    roots = natural_frequencies(half)
    report("Section III", roots)

    # Two complex pairs and nothing else
    assert len(roots) == 4
    assert all(abs(root.imag) > 0 for root in roots)
    assert len(upper(roots)) == 2

    damped = one_near(roots, 40.94, 0.01)
    unstable = one_near(roots, 23.45, 0.01)
    assert damped.real < 0
    assert unstable.real > 0

    # Printed as 40.93 x 2 pi (-0.34 +- j) and 23.46 x 2 pi (0.15 +- j) Grad/s
    assert -damped.real / damped.imag == pytest.approx(0.34, abs=0.005)
    assert unstable.real / unstable.imag == pytest.approx(0.15, abs=0.005)

    # No root near 43.76 GHz
    assert all(abs(ghz(root) - 43.76) > 0.5 for root in roots)


def test_section_3_methods_agree():
    """Determinant roots and nodal eigenvalues of Section III agree root by root to 1e-4."""
    half = section_3()
    by_det = list(roots_by_determinant(half))
    by_eig = [root for root in roots_by_eigenvalues(half) if abs(root) > 1e-6 * GHZ]
    assert len(by_det) == len(by_eig) == 4
    for root in by_det:
        distance = [abs(root - other) / abs(root) for other in by_eig]
        best = int(np.argmin(distance))
        assert distance[best] < 1e-4, f"{root} has no eigenvalue within 1e-4"
        by_eig.pop(best)


def test_section_3_with_ro():
    """Section III with ro 549 ohm moves the unstable pair to the printed 23.49 GHz."""
    roots = natural_frequencies(section_3(with_ro=True))
    report("Section III with ro", roots)
    unstable = one_near(roots, 23.49, 0.01)
    assert unstable.real > 0
    root, ratio = least_damped(roots)
    assert ratio < 0 and root.real == unstable.real


def test_section_4b_roots():
    """Section IV-B with Cg 150 fF has its unstable pair at 30.72 GHz."""
    # The printed roots come out with 150 fF in series with the gate, although
    # the section's text sets Cg to half the 150 fF coupling capacitance. With
    # 75 fF the unstable pair sits at 36.47 GHz.
    roots = natural_frequencies(section_4b())
    report("Section IV-B", roots)
    assert len(upper(roots)) == 2

    unstable = one_near(roots, 30.72, 0.01)
    assert unstable.real > 0
    assert unstable.real / unstable.imag == pytest.approx(0.06, abs=0.005)
    damped = one_near(roots, 44.3, 0.05)
    assert damped.real < 0


# design half-circuit

def series_groups(tree):
    """Every series group in a tree, as lists of leaf elements."""
    kind, value = tree
    if kind == "series":
        yield [part for part in value if part[0] in ("R", "L", "C")]
    if kind in ("series", "parallel"):
        for part in value:
            yield from series_groups(part)


def exactly(value):
    """Equal to rounding, with no absolute floor (pytest's default is 1e-12)."""
    return pytest.approx(value, rel=1e-12, abs=0)


def leaves(tree):
    kind, value = tree
    if kind in ("series", "parallel"):
        for part in value:
            yield from leaves(part)
    else:
        yield kind, value


DESIGN_DEVICE = Device(cgs=1.66e-12, cgd=0.318e-12, cds=0.292e-12, gm=55.9e-3, ro=757.0)
GCT = Tap(rpar=5.1e3, cpar=89e-15, rdamp=104.0, cdamp=3.0e-12)
DCT = Tap(rpar=1.7e8, cpar=22e-15, rdamp=16.0, cdamp=9.6e-12)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_design_gate_coupling_is_half_cw(scale):
    """The gate branch holds the balun's inter-winding capacitance halved, times cw_scale."""
    balun = read_params(ROOT / "models" / "balun_in.spice", "balun_in")
    half = cmstab.design_half_circuit(DESIGN_DEVICE, GCT, DCT, 1e-9, cw_scale=scale)

    # Find the primary half by its inductance
    primary = [group for group in series_groups(half.gate)
               if ("L", exactly(balun["lpri"] / 2)) in group]
    assert len(primary) == 1
    capacitors = [value for kind, value in primary[0] if kind == "C"]
    assert capacitors == [exactly(scale * balun["cw"] / 2)]
    print(f"cw_scale {scale}: gate coupling {capacitors[0] * 1e15:.1f} fF, "
          f"cw {balun['cw'] * 1e15:.1f} fF")

    # No other gate capacitor carries that value by chance
    gate_c = [value for kind, value in leaves(half.gate) if kind == "C"]
    assert sum(value == exactly(scale * balun["cw"] / 2) for value in gate_c) == 1


def test_tap_shared_doubles_impedance():
    """Tap.shared() holds R 2 rpar, C cpar/2, R 2 rdamp and C cdamp/2."""
    tap = Tap(rpar=1.2e3, cpar=70e-15, rdamp=33.0, cdamp=4.7e-12)
    shared = tap.shared()
    assert shared == parallel(R(2.4e3), C(35e-15), series(R(66.0), C(2.35e-12)))

    # Twice the whole network's impedance at three frequencies
    for frequency in (0.1e9, 2.45e9, 30e9):
        s = 2j * np.pi * frequency
        whole = 1 / (1 / tap.rpar + s * tap.cpar + 1 / (tap.rdamp + 1 / (s * tap.cdamp)))
        assert impedance_at(shared, s) == exactly(2 * whole)


def test_tap_loop_inductance_in_the_damper_branch():
    """ldamp sits in series with rdamp and cdamp, at twice its impedance."""
    tap = Tap(rpar=1.2e3, cpar=70e-15, rdamp=33.0, cdamp=4.7e-12, ldamp=50e-12)
    shared = tap.shared()
    assert shared == parallel(R(2.4e3), C(35e-15), series(R(66.0), C(2.35e-12), L(100e-12)))

    # The branch's series resonance moves down with the loop
    for frequency in (2.45e9, 30e9):
        s = 2j * np.pi * frequency
        branch = tap.rdamp + 1 / (s * tap.cdamp) + s * tap.ldamp
        whole = 1 / (1 / tap.rpar + s * tap.cpar + 1 / branch)
        assert impedance_at(shared, s) == exactly(2 * whole)


def test_cancelled_factor_near_a_root_is_not_counted_twice():
    """A cancelled factor that drifts towards a real root is dropped, not kept as a second root.

    The elements are one mismatch sample of the PA at ss_hot, where a
    numerator root at -1.55 GHz polished to within 1e-6 of the real root at
    -2.19 GHz and the solver counted that root twice.
    """
    device = Device(cgs=1.9769474611905227e-12, cgd=7.004256875031093e-13,
                    cds=1.0790843532557247e-12, gm=0.04857739340483278,
                    ro=816.4348215516783)
    gct = Tap(rpar=4257.2772592832935, cpar=9.744781467875e-14,
              rdamp=151.92642429571615, cdamp=3.23391290441561e-12)
    dct = Tap(rpar=30120000.0, cpar=2.57e-14, rdamp=17.755986379448874, cdamp=1.0585e-11)
    half = cmstab.design_half_circuit(device, gct, dct, 0.1e-9)
    roots = natural_frequencies(half)
    near = [root for root in roots if abs(root / (2e9 * np.pi) + 2.1935) < 0.01]
    assert len(near) == 1
    assert len(roots) == len(roots_by_eigenvalues(half))


def extracted_ff_hot(decoupler_loop):
    """The extracted core at ff_hot, where the decoupler's 97.5 fF discharges near 98 GHz."""
    device = Device(cgs=2228.1e-15, cgd=646.8e-15, cds=1179.6e-15, gm=55.4e-3, ro=771.0)
    gct = Tap(rpar=5352.0, cpar=191.2e-15, rdamp=126.4, cdamp=2.702e-12, ldamp=9.1e-12)
    dct = Tap(rpar=8.899e6, cpar=97.5e-15, rdamp=15.11, cdamp=8.612e-12, ldamp=decoupler_loop)
    return cmstab.design_half_circuit(device, gct, dct, 0.4e-9)


def test_decaying_real_mode_hidden_from_the_determinant_is_kept(monkeypatch):
    """A tap's own RC mode that det Z cancels is taken from the eigenvalues, and changes nothing else.

    Whether the polished determinant still finds the mode at this bias line
    turns on rounding, so the test drops it from det Z's roots itself.
    """
    half = extracted_ff_hot(3.0e-12)
    eigen = np.sort_complex(roots_by_eigenvalues(half))
    fast = [root for root in eigen if abs(root.imag) < 1e-3 * abs(root) and root.real < -2 * np.pi * 90e9]
    print("fast real eigenvalues (GHz):", [root.real / GHZ for root in fast])
    assert len(fast) == 1

    others = np.array([root for root in eigen if root != fast[0]])
    monkeypatch.setattr("divotpa.halfcircuit.roots_by_determinant", lambda _: others)
    roots = natural_frequencies(half)
    assert len(roots) == len(eigen)
    assert any(root == fast[0] for root in roots)

    root, ratio = least_damped(roots)
    monkeypatch.undo()
    _, plain_ratio = least_damped(natural_frequencies(extracted_ff_hot(0.0)))
    print(f"least damping {ratio:.4f} at {abs(root.imag) / GHZ:.3f} GHz, {plain_ratio:.4f} with no loop")
    assert ratio == pytest.approx(plain_ratio, abs=0.002)


@pytest.mark.parametrize("dropped", ["complex pair", "growing real root"])
def test_other_missing_roots_still_raise(monkeypatch, dropped):
    """Only a decaying real mode may be missing from det Z."""
    half = extracted_ff_hot(0.0)
    eigen = np.sort_complex(roots_by_eigenvalues(half))
    if dropped == "complex pair":
        target = max(eigen, key=lambda root: abs(root.imag))
        kept = [root for root in eigen if abs(root - target) > 1e-9 * abs(target)]
    else:
        kept = list(eigen)
        eigen = np.append(eigen, 2 * np.pi * 5e9 + 0j)
    monkeypatch.setattr("divotpa.halfcircuit.roots_by_eigenvalues", lambda _: eigen)
    monkeypatch.setattr("divotpa.halfcircuit.roots_by_determinant", lambda _: np.array(kept))
    with pytest.raises(ValueError, match="differ"):
        natural_frequencies(half)


# missing values

@pytest.mark.parametrize("label", ["gate C(0)", "cgd 0", "gate C(nan)"])
def test_missing_capacitance_raises(label):
    """A zero or NaN capacitor in the gate branch, or a zero Cgd, raises ValueError."""
    device = paper_device(True)
    gate = series(L(300e-12), R(2.5), C(150e-15))
    if label == "gate C(0)":
        gate = series(L(300e-12), R(2.5), C(0))
    elif label == "cgd 0":
        device.cgd = 0.0
    else:
        gate = series(L(300e-12), R(2.5), C(float("nan")))
    half = HalfCircuit(device=device, gate=gate, drain=series(L(200e-12), R(1.7)))
    with pytest.raises(ValueError):
        natural_frequencies(half)


# ngspice ring-down

def netlist(tree, a, b, count, kick=None):
    """SPICE lines for an impedance tree from node a to node b.

    The first inductor gets the start current kick, if one is given.
    """
    kind, value = tree
    if kind == "series":
        lines = []
        for index, part in enumerate(value):
            end = b if index == len(value) - 1 else f"n{next(count)}"
            lines += netlist(part, a, end, count, kick)
            a = end
        return lines
    if kind == "parallel":
        return [line for part in value for line in netlist(part, a, b, count, kick)]
    line = f"{kind}{next(count)} {a} {b} {value:.12g}"
    if kind == "L" and kick:
        line += f" ic={kick.pop()}"
    return [line]


RING_DECK = """\
* bare common-mode half-circuit ring-down
{gate}
{drain}
CGS g 0 {cgs:.12g}
CGD g d {cgd:.12g}
CDS d 0 {cds:.12g}
RO d 0 {ro:.12g}
GM d 0 g 0 {gm:.12g}
.options method=trap reltol=1e-7 abstol=1e-18 vntol=1e-12 chgtol=1e-20
.control
tran {step:.6g} {stop:.6g} 0 {step:.6g} uic
linearize
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(g) v(d)
.endc
.end
"""


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^Error", log, re.M), log
    return log


def zero_crossings(time, value):
    index = np.nonzero(np.sign(value[:-1]) != np.sign(value[1:]))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def envelope_peaks(time, value):
    """Peaks of |value|, refined by a parabola through each peak and its neighbours."""
    size = np.abs(value)
    index = np.nonzero((size[1:-1] > size[:-2]) & (size[1:-1] >= size[2:]))[0] + 1
    before, peak, after = size[index - 1], size[index], size[index + 1]
    shift = 0.5 * (before - after) / (before - 2 * peak + after)
    return time[index] + shift * (time[1] - time[0]), peak - 0.25 * (before - after) * shift


def test_ring_down_matches_ngspice(tmp_path):
    """The bare half-circuit in ngspice rings at the least-damped root: 1% in frequency, 5% in decay."""
    # Section IV-B with the gate resistance raised to 25 ohm, so every root is damped
    half = section_4b(rg=25.0)
    root, ratio = least_damped(natural_frequencies(half))
    assert 0.02 < ratio < 0.2
    frequency, decay = abs(root.imag) / (2 * np.pi), -root.real
    print(f"solver: {frequency / 1e9:.4f} GHz, decay {decay:.5g} 1/s, damping {ratio:.4f}")

    # 1 mA start current in the gate inductor, 0.05 ps step, 700 ps
    count = itertools.count(1)
    device = half.device
    deck = RING_DECK.format(gate="\n".join(netlist(half.gate, "g", "0", count, ["1m"])),
                            drain="\n".join(netlist(half.drain, "d", "0", count)),
                            cgs=device.cgs + half.gate_c, cgd=device.cgd,
                            cds=device.cds + half.drain_c, ro=device.ro, gm=device.gm,
                            step=0.05e-12, stop=700e-12)
    assert deck.count(" ic=") == 1
    (tmp_path / "ring.sp").write_text(deck)
    run_ngspice(tmp_path, "ring.sp")

    rows = np.loadtxt(tmp_path / "ring.txt", skiprows=1)
    assert rows.ndim == 2 and rows.shape[1] == 3 and rows.shape[0] > 10000
    assert frequency * (rows[1, 0] - rows[0, 0]) < 1 / 200

    # Fit from 100 ps, where the faster pair has decayed by e^-10, to 600 ps
    for column, node in ((1, "v(g)"), (2, "v(d)")):
        window = (rows[:, 0] > 100e-12) & (rows[:, 0] < 600e-12)
        time, value = rows[window, 0], rows[window, column]
        crossings = zero_crossings(time, value)
        assert len(crossings) > 20
        measured = 1 / (2 * np.polyfit(np.arange(len(crossings)), crossings, 1)[0])
        peak_time, peak = envelope_peaks(time, value)
        assert len(peak_time) > 20
        measured_decay = -np.polyfit(peak_time, np.log(peak), 1)[0]
        print(f"ngspice {node}: {measured / 1e9:.4f} GHz, decay {measured_decay:.5g} 1/s")
        assert measured == pytest.approx(frequency, rel=0.01)
        assert measured_decay == pytest.approx(decay, rel=0.05)


# two-sided netlist against the half-circuit

TWO_SIDED_DEVICE = Device(cgs=1655.7e-15, cgd=318.0e-15, cds=292.0e-15, gm=55.9e-3, ro=757.0)
TWO_SIDED_GCT = Tap(rpar=5124.0, cpar=89.4e-15, rdamp=103.8, cdamp=3.022e-12)
TWO_SIDED_DCT = Tap(rpar=1.73e8, cpar=21.7e-15, rdamp=16.2, cdamp=9.624e-12)

# 0.3 to 60 GHz at 20 points a decade
AC_START, AC_STOP, AC_POINTS = 0.3e9, 60e9, 20

TWO_SIDED_DECK = """\
* two-sided common-mode circuit: both sides, the real balun and output transformer
.include {balun}
.include {output}

* windings, with the balun primary ends and the load winding ends grounded
XB 0 0 gp gn ct balun_in
XO dp dn dct 0 0 xfmr_out

* bias line and gate centre-tap network
LBIAS ct gct {lbias:.12g}
{gct}

* drain centre-tap network and package
{dct}
LPKG dct pkg {lpkg:.12g}
RPKG pkg 0 {rpkg:.12g}

* one linear device a side
{plus}
{minus}

* 1 A into each gate, in common mode
IGP 0 gp ac 1
IGN 0 gn ac 1
.control
ac dec {points} {start:.6g} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {output_file} v(gp) v(gn) v(dp) v(dn)
.endc
.end
"""

HALF_DECK = """\
* common-mode half-circuit, 1 A into the gate
{gate}
{drain}
CEG g 0 {gate_c:.12g}
CED d 0 {drain_c:.12g}
{device}
IG 0 g ac 1
.control
ac dec {points} {start:.6g} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {output_file} v(g) v(d)
.endc
.end
"""


def device_lines(device, gate, drain, side):
    """A linear device: Cgs, Cgd, Cds, gm from the gate voltage into the drain, and ro."""
    return "\n".join([f"CGS{side} {gate} 0 {device.cgs:.12g}",
                      f"CGD{side} {gate} {drain} {device.cgd:.12g}",
                      f"CDS{side} {drain} 0 {device.cds:.12g}",
                      f"GM{side} {drain} 0 {gate} 0 {device.gm:.12g}",
                      f"RO{side} {drain} 0 {device.ro:.12g}"])


def tap_lines(tap, node, name):
    """A centre-tap network at its netlist values: rpar, cpar and rdamp in series with cdamp."""
    return "\n".join([f"RPAR{name} {node} 0 {tap.rpar:.12g}",
                      f"CPAR{name} {node} 0 {tap.cpar:.12g}",
                      f"RDAMP{name} {node} damp{name} {tap.rdamp:.12g}",
                      f"CDAMP{name} damp{name} 0 {tap.cdamp:.12g}"])


def read_ac(path, names):
    """Frequencies and complex node voltages from a wrdata file of an AC run."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    assert header == ["frequency"] + [name for name in names for _ in range(2)], header
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    assert rows.shape[1] == 1 + 2 * len(names)
    assert np.all(np.isfinite(rows))
    voltages = {name: rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
                for index, name in enumerate(names)}
    return rows[:, 0], voltages


def run_half_deck(folder, half, label):
    """Run one half-circuit in ngspice; return its frequencies, v(g) and v(d)."""
    count = itertools.count(1)
    deck = HALF_DECK.format(gate="\n".join(netlist(half.gate, "g", "0", count)),
                            drain="\n".join(netlist(half.drain, "d", "0", count)),
                            gate_c=half.gate_c, drain_c=half.drain_c,
                            device=device_lines(half.device, "g", "d", ""),
                            points=AC_POINTS, start=AC_START, stop=AC_STOP,
                            output_file=f"{label}.txt")
    (folder / f"{label}.sp").write_text(deck)
    log = run_ngspice(folder, f"{label}.sp")
    assert not re.search(r"^Warning", log, re.M), log
    frequency, voltages = read_ac(folder / f"{label}.txt", ["v(g)", "v(d)"])
    return frequency, voltages["v(g)"], voltages["v(d)"]


def relative_error(value, reference):
    return np.abs(value - reference) / np.abs(reference)


def gate_branch(balun, lbias, tap_tree):
    """The gate branch as design_half_circuit builds it, with the given tap tree."""
    primary = series(C(balun["cw"] / 2), L(balun["lpri"] / 2),
                     R(cmstab.winding_resistance(balun, balun["lpri"] / 2)))
    bias = series(L(2 * lbias) if lbias > 0 else None, tap_tree)
    return cmstab.winding_branch(balun["lsec"] / 2,
                                 cmstab.winding_resistance(balun, balun["lsec"] / 2),
                                 [primary, bias])


@pytest.mark.parametrize("lbias", [2e-9, 0.7e-9])
def test_half_circuit_equals_two_sided_netlist(tmp_path, lbias):
    """The half-circuit matches the two-sided netlist at gates and drains within 0.5% over 0.3 to 60 GHz, so the modes seen there share natural frequencies."""
    balun_path = ROOT / "models" / "balun_in.spice"
    output_path = ROOT / "models" / "xfmr_out.spice"
    fixture = read_params(ROOT / "benches" / "fixture.spice")
    device, gct, dct = TWO_SIDED_DEVICE, TWO_SIDED_GCT, TWO_SIDED_DCT

    # Run the two-sided circuit with its taps at their netlist values
    deck = TWO_SIDED_DECK.format(balun=balun_path, output=output_path, lbias=lbias,
                                 gct=tap_lines(gct, "gct", "G"),
                                 dct=tap_lines(dct, "dct", "D"),
                                 lpkg=fixture["lpkg"], rpkg=fixture["rpkg"],
                                 plus=device_lines(device, "gp", "dp", "P"),
                                 minus=device_lines(device, "gn", "dn", "N"),
                                 points=AC_POINTS, start=AC_START, stop=AC_STOP,
                                 output_file="two_sided.txt")
    (tmp_path / "two_sided.sp").write_text(deck)
    log = run_ngspice(tmp_path, "two_sided.sp")
    assert not re.search(r"^Warning", log, re.M), log
    frequency, two = read_ac(tmp_path / "two_sided.txt", ["v(gp)", "v(gn)", "v(dp)", "v(dn)"])
    assert len(frequency) == int(np.floor(AC_POINTS * np.log10(AC_STOP / AC_START))) + 1
    assert frequency[0] == pytest.approx(AC_START) and frequency[-1] <= AC_STOP

    # Check that both sides move together
    symmetry = max(np.max(relative_error(two["v(gn)"], two["v(gp)"])),
                   np.max(relative_error(two["v(dn)"], two["v(dp)"])))
    print(f"lbias {lbias * 1e9:.2f} nH: two-sided symmetry, largest error {symmetry:.2e}")
    assert symmetry < 1e-6

    # Run the solver's half-circuit and compare it point by point
    half = cmstab.design_half_circuit(device, gct, dct, lbias)
    half_frequency, gate, drain = run_half_deck(tmp_path, half, "half")
    assert np.array_equal(half_frequency, frequency)
    gate_error = relative_error(gate, two["v(gp)"])
    drain_error = relative_error(drain, two["v(dp)"])
    print(f"lbias {lbias * 1e9:.2f} nH: half-circuit against two-sided, largest error "
          f"{np.max(gate_error):.2e} at the gate ({frequency[np.argmax(gate_error)] / 1e9:.2f} GHz), "
          f"{np.max(drain_error):.2e} at the drain ({frequency[np.argmax(drain_error)] / 1e9:.2f} GHz)")
    assert np.max(gate_error) < 0.005
    assert np.max(drain_error) < 0.005

    root, ratio = least_damped(natural_frequencies(half))
    print(f"lbias {lbias * 1e9:.2f} nH: least damped root {ghz(root):.3f} GHz, ratio {ratio:.4f}")

    # Build the same half-circuit with the gate tap not doubled
    balun = read_params(balun_path, "balun_in")
    assert gate_branch(balun, lbias, gct.shared()) == half.gate
    whole = parallel(R(gct.rpar), C(gct.cpar), series(R(gct.rdamp), C(gct.cdamp)))
    wrong = HalfCircuit(device=device, gate=gate_branch(balun, lbias, whole), drain=half.drain,
                        gate_c=half.gate_c, drain_c=half.drain_c)

    # Show the comparison catches it, in the response and in the damping; at
    # these values the undoubled tap reads the damping lower, not higher
    _, wrong_gate, wrong_drain = run_half_deck(tmp_path, wrong, "undoubled")
    wrong_error = max(np.max(relative_error(wrong_gate, two["v(gp)"])),
                      np.max(relative_error(wrong_drain, two["v(dp)"])))
    wrong_root, wrong_ratio = least_damped(natural_frequencies(wrong))
    print(f"lbias {lbias * 1e9:.2f} nH: gate tap not doubled, largest error {wrong_error:.1%}, "
          f"least damped root {ghz(wrong_root):.3f} GHz, ratio {wrong_ratio:.4f}")
    assert wrong_error > 0.05
    assert abs(wrong_ratio - ratio) > 0.1 * ratio
