"""Datasheet plots from a sign-off run.

Generates doc/sweep.png, pae.png, sparam.png, wake.png, cmroots.png and model.png from
the records of one sign-off run (build/signoff/divotpa unless --run names
another). The PNGs must be generated again, with `make plots`, after a
sign-off run.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divotpa import benchpost, cmstab, measure, model, sparam  # noqa: E402
from divotpa.benchpost import RATED_INPUT_DBM  # noqa: E402
from divotpa.halfcircuit import (Device, Tap, least_damped,  # noqa: E402
                                 natural_frequencies)

DEFAULT_RUN = ROOT / "build" / "signoff" / "divotpa"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
WAKE_CORNERS = ["ss_cold", "tt"]
PAE_OUTPUT_DBM = 8.0
WAKE_BAND_DB = 1.0
DAMPING_LIMIT = 0.1
CMRING_LBIAS = 2e-9
LBIAS = np.linspace(0.0, 2e-9, 81)
FIGURE_SIZE = (9, 3.6)
DPI = 80

# The half-circuit is rebuilt from elements that cmstab prints to three to five
# digits, so its least damping can differ from the printed zeta_min by this much.
SOLVER_AGREEMENT = 0.001

# The sweep log gives its levels to 0.01 dB, so the PAE at 8 dBm read from them
# can differ from the post log's pae_pct by this many percentage points.
PAE_AGREEMENT = 0.2

# The wake time is read again from wake.dat and must match the post log to its
# printed digits.
WAKE_AGREEMENT_NS = 1e-3

EXTRACTED_MARK = "* pa_core, extracted by the project"
LEVEL = re.compile(r"^\s*level\s+(\S+) dBm in\s+(\S+) dBm out\s+gain\s+(\S+) dB"
                   r"\s+pdc\s+(\S+) mW\s*$")
LEVEL_COUNT = re.compile(r"^sweep: (\d+) levels from ")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ELEMENT = re.compile(r"(\w+) (\S+) (ohm|fF|pF|pH|mS)\b")
UNITS = {"ohm": 1.0, "fF": 1e-15, "pF": 1e-12, "pH": 1e-12, "mS": 1e-3}
DEVICE_NAMES = ("cgs", "cgd", "cds", "gm", "ro")
TAP_NAMES = {"ygct": ("rpar", "cpar", "rdamp", "cdamp", "riso", "cfar", "loop"),
             "ydct": ("rpar", "cpar", "rdamp", "cdamp", "loop")}


class RecordError(Exception):
    """A record of the run is missing or can't be read; the message names it."""


def _fail(path, text):
    raise RecordError(f"{path}: {text}")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        _fail(path, "no such file")
    text = path.read_text()
    if not text.strip():
        _fail(path, "empty file")
    return text


def _number(path, text, what):
    try:
        value = float(text)
    except ValueError:
        _fail(path, f"{what} {text!r} is not a number")
    if math.isnan(value):
        _fail(path, f"{what} is NaN")
    return value


def _named(path, error):
    """Turn a reader's ValueError into a RecordError that names the file."""
    text = str(error)
    return RecordError(text if str(path) in text else f"{path}: {text}")


# Run folder

def run_label(run):
    """The run's path inside the repository that holds it, for the titles."""
    run = Path(run).resolve()
    for folder in (run, *run.parents):
        if (folder / ".git").exists():
            return str(run.relative_to(folder))
    return str(run)


def netlist_label(folders):
    """'extracted core' or 'schematic', from the cells of every bench folder read."""
    extracted = []
    for folder in folders:
        lines = _read_text(Path(folder) / "cells.spice").splitlines()
        extracted.append(EXTRACTED_MARK in (line.strip() for line in lines))
    if all(extracted):
        return "extracted core"
    if not any(extracted):
        return "schematic"
    mixed = [str(folder) for folder, flag in zip(folders, extracted) if not flag]
    raise RecordError(f"bench folders disagree on the core netlist; schematic in "
                      f"{', '.join(mixed)}")


# Sweep levels and efficiency

def read_levels(path):
    """Input dBm, output dBm, gain dB and supply power W of each sweep level."""
    path = Path(path)
    lines = _read_text(path).splitlines()

    # Read the level count and every level row
    counts = [LEVEL_COUNT.match(line) for line in lines]
    counts = [int(match.group(1)) for match in counts if match]
    if len(counts) != 1:
        _fail(path, f"{len(counts)} sweep headers where one is expected")
    rows = []
    for number, line in enumerate(lines, 1):
        if not (line.lstrip().startswith("level ") and "dBm out" in line):
            continue
        match = LEVEL.match(line)
        if not match:
            _fail(path, f"line {number} is not a level row: {line.strip()!r}")
        rows.append([_number(path, value, f"line {number}") for value in match.groups()])
    if len(rows) != counts[0]:
        _fail(path, f"{len(rows)} level rows where the header gives {counts[0]}")
    if len(rows) < 2:
        _fail(path, "fewer than two sweep levels")

    # Check the columns against each other
    pin, pout, gain, pdc = (np.array(column) for column in zip(*rows))
    if np.any(np.abs(pout - pin - gain) > 0.011):
        _fail(path, "gain column differs from output minus input")
    if np.any(pdc <= 0):
        _fail(path, "supply power is not positive")
    return pin, pout, gain, 1e-3 * pdc


def pae_percent(pin_dbm, pout_dbm, pdc_w):
    """Power-added efficiency (Pout - Pin) / Pdc at each level, in percent."""
    pdc_w = np.asarray(pdc_w, dtype=float)
    if np.any(pdc_w <= 0):
        raise ValueError("supply power must be positive")
    return 100 * (measure.watts(pout_dbm) - measure.watts(pin_dbm)) / pdc_w


def read_pae(path):
    """Output dBm and PAE of each sweep level, and the PAE at the row's output."""
    pin, pout, _, pdc = read_levels(path)
    try:
        at_row = measure.pae_at(pout, pin, pdc, PAE_OUTPUT_DBM)
    except ValueError as error:
        raise _named(path, error) from None
    logged = read_figures(path, ["pae_pct"])["pae_pct"]
    if abs(at_row - logged) > PAE_AGREEMENT:
        _fail(path, f"pae_pct {logged:.4f} where the levels give {at_row:.4f}")
    return pout, pae_percent(pin, pout, pdc), at_row


def read_figures(path, names):
    """The 'name = value' figures that a post or command log prints."""
    path = Path(path)
    found = {}
    for line in _read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                _fail(path, f"{match.group(1)} is printed twice")
            found[match.group(1)] = _number(path, match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        _fail(path, f"no {', '.join(missing)}")
    return found


# S-parameters

def read_sparam(path):
    """Frequency, |S11|, |S21| and |S22| in dB, and the lesser of mu and mu'."""
    try:
        frequency, s11, s21, s12, s22 = sparam.read(path)
        port1, port2 = sparam.mu(s11, s21, s12, s22)
        decibels = [sparam.db(value) for value in (s11, s21, s22)]
    except ValueError as error:
        raise _named(path, error) from None
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        _fail(path, "frequency does not rise")
    return frequency, *decibels, np.minimum(port1, port2)


# Wake

def read_wake(folder):
    """The wake record of one corner, checked against the wake time in its post log."""
    folder = Path(folder)
    try:
        record = benchpost.wake_record(folder / "wake.dat")
    except ValueError as error:
        raise _named(folder / "wake.dat", error) from None
    if not record.settling.settled:
        _fail(folder / "wake.dat", "the output never settles within 1 dB")
    logged = read_figures(folder / "post.log", ["wake_ns"])["wake_ns"]
    if abs(1e9 * record.settling.time - logged) > WAKE_AGREEMENT_NS:
        _fail(folder / "post.log", f"wake_ns {logged:.4f} where wake.dat gives "
                                   f"{1e9 * record.settling.time:.4f}")
    return record


# Common-mode roots

def _elements(path, line, names):
    values = {}
    for name, value, unit in ELEMENT.findall(line):
        if name in names:
            values[name] = _number(path, value, name) * UNITS[unit]
    missing = [name for name in names if name not in values]
    if missing:
        _fail(path, f"no {', '.join(missing)} in {line.strip()!r}")
    return values


def _line(path, lines, start):
    found = [line for line in lines if line.startswith(start)]
    if len(found) != 1:
        _fail(path, f"{len(found)} lines begin {start!r} where one is expected")
    return found[0]


def read_cmstab(path):
    """Device and centre-tap elements that cmstab printed, and its least damping."""
    path = Path(path)
    lines = _read_text(path).splitlines()
    device = Device(**_elements(path, _line(path, lines, "cmstab: two-port "),
                                DEVICE_NAMES))
    taps = {}
    for name, names in TAP_NAMES.items():
        values = _elements(path, _line(path, lines, f"cmstab: {name} "), names)
        values["ldamp"] = values.pop("loop")
        taps[name] = Tap(**values)
    figures = read_figures(path, ["zeta_min", "zeta_freq_ghz"])
    return device, taps["ygct"], taps["ydct"], figures


def root_curve(device, gct, dct, lbias):
    """Least damping ratio and its root's frequency in Hz at each bias-line inductance."""
    ratios, frequencies = [], []
    for inductance in lbias:
        half = cmstab.design_half_circuit(device, gct, dct, inductance)
        root, ratio = least_damped(natural_frequencies(half))
        ratios.append(ratio)
        frequencies.append(abs(root.imag) / (2 * np.pi))
    return np.array(ratios), np.array(frequencies)


def read_roots(path):
    """The rebuilt root curve over LBIAS, checked against cmstab's own least damping."""
    device, gct, dct, figures = read_cmstab(path)
    try:
        ratios, frequencies = root_curve(device, gct, dct, LBIAS)
    except ValueError as error:
        raise _named(path, error) from None

    # Compare on the solver's own grid
    grid = np.array([np.argmin(np.abs(LBIAS - value)) for value in cmstab.LBIAS_SWEEP])
    if np.max(np.abs(LBIAS[grid] - cmstab.LBIAS_SWEEP)) > 1e-15:
        raise RecordError("the plot's inductance steps miss the solver's grid")
    least = float(np.min(ratios[grid]))
    if abs(least - figures["zeta_min"]) > SOLVER_AGREEMENT:
        _fail(path, f"the rebuilt half-circuit gives a least damping of {least:.5f} "
                    f"where cmstab printed zeta_min = {figures['zeta_min']:.5f}")
    return ratios, frequencies, least, figures


def read_model(folder):
    """The model's and the transistors' sweeps of the model bench at one corner."""
    sweeps = []
    for name in ("sweep_model.dat", "sweep_transistors.dat"):
        path = Path(folder) / name
        if not path.is_file():
            _fail(path, "no such record")
        try:
            sweeps.append(model.read_sweep(path))
        except (ValueError, IndexError) as error:
            raise _named(path, error) from None
    if sweeps[0].pin.size != sweeps[1].pin.size or np.any(np.abs(sweeps[0].pin - sweeps[1].pin) > 1e-6):
        _fail(folder, "the model's and the transistors' sweeps differ in level")
    return tuple(sweeps)


# Records of the whole run

def load(run):
    """Every record that the plots draw, or a list of what could not be read."""
    spec = Path(run) / "spec"
    records, errors, folders = {}, [], []

    def attempt(key, reader, folder, *arguments):
        folders.append(folder)
        try:
            records[key] = reader(*arguments)
        except RecordError as error:
            errors.append(str(error))

    for corner in CORNERS:
        attempt(("sweep", corner), read_levels, spec / "sweep" / corner,
                spec / "sweep" / corner / "post.log")
        attempt(("pae", corner), read_pae, spec / "sweep" / corner,
                spec / "sweep" / corner / "post.log")
        attempt(("sparam", corner), read_sparam, spec / "sparam" / corner,
                spec / "sparam" / corner / "sparam_wide.dat")
        attempt(("cmroots", corner), read_roots, spec / "cmstab" / corner,
                spec / "cmstab" / corner / "command.log")
        attempt(("cmring", corner), read_figures, spec / "cmring" / corner,
                spec / "cmring" / corner / "post.log", ["ring_zeta", "ring_ghz"])
        attempt(("model", corner), read_model, spec / "model" / corner, spec / "model" / corner)
    for corner in WAKE_CORNERS:
        attempt(("wake", corner), read_wake, spec / "wake" / corner,
                spec / "wake" / corner)
    try:
        records["netlist"] = netlist_label(sorted(set(folders)))
    except RecordError as error:
        errors.append(str(error))
    return records, errors


# Drawing

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _finish(figure, axes, title, name):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    _pyplot().close(figure)
    print(f"plots: wrote doc/{name}", flush=True)


def draw_sweep(records, title):
    figure, (left, right) = _pyplot().subplots(1, 2, figsize=FIGURE_SIZE)
    for corner in CORNERS:
        pin, pout, gain, _ = records[("sweep", corner)]
        left.plot(pin, pout, marker=".", label=corner)
        right.plot(pout, gain, marker=".", label=corner)

    # Label and mark the rated input and the PAE output
    left.set_xlabel("Available input power (dBm)")
    left.set_ylabel("Output power (dBm)")
    left.axvline(RATED_INPUT_DBM, color="grey", linestyle=":", linewidth=1)
    right.set_xlabel("Output power (dBm)")
    right.set_ylabel("Transducer gain (dB)")
    right.axvline(PAE_OUTPUT_DBM, color="grey", linestyle=":", linewidth=1)
    right.legend(fontsize=8)
    _finish(figure, (left, right), f"divotpa power sweep at 2.45 GHz, {title}",
            "sweep.png")


def draw_pae(records, title):
    figure, axis = _pyplot().subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        pout, efficiency, at_row = records[("pae", corner)]
        print(f"plots: {corner} PAE {at_row:.2f}% at {PAE_OUTPUT_DBM:.0f} dBm out")
        line, = axis.plot(pout, efficiency, marker=".", label=corner)
        axis.plot([PAE_OUTPUT_DBM], [at_row], marker="o", markersize=7,
                  markerfacecolor="none", color=line.get_color())

    # Label and mark the PAE row's output
    axis.axvline(PAE_OUTPUT_DBM, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("PAE (%)")
    axis.legend(fontsize=8)
    _finish(figure, [axis], f"divotpa PAE at 2.45 GHz, {title}", "pae.png")


def draw_sparam(records, title):
    figure, (left, right) = _pyplot().subplots(1, 2, figsize=FIGURE_SIZE)
    styles = (("S11", "--"), ("S21", "-"), ("S22", ":"))
    span = []
    for index, corner in enumerate(CORNERS):
        frequency, *decibels, mu = records[("sparam", corner)]
        colour = f"C{index}"
        span += [frequency[0] / 1e9, frequency[-1] / 1e9]
        for (name, style), values in zip(styles, decibels):
            left.plot(frequency / 1e9, values, linestyle=style, color=colour,
                      linewidth=1)
        right.plot(frequency / 1e9, mu, color=colour, linewidth=1, label=corner)
        worst = int(np.argmin(mu))
        print(f"plots: {corner} least mu {mu[worst]:.4f} at "
              f"{frequency[worst] / 1e9:.2f} GHz")

    # Label and mark unconditional stability
    for axis in (left, right):
        axis.set_xscale("log")
        axis.set_xlim(min(span), max(span))
        axis.set_xlabel("Frequency (GHz)")
    for name, style in styles:
        left.plot([], [], linestyle=style, color="black", linewidth=1, label=name)
    left.set_ylabel("|S| (dB)")
    left.legend(fontsize=8)
    right.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    right.set_ylabel("Lesser of mu and mu'")
    right.legend(fontsize=8)
    _finish(figure, (left, right), f"divotpa S-parameters, 50 ohm ports, {title}",
            "sparam.png")


def draw_wake(records, title):
    figure, axis = _pyplot().subplots(figsize=(7, 3.6))
    for corner in WAKE_CORNERS:
        record = records[("wake", corner)]
        colour = f"C{CORNERS.index(corner)}"
        after = 1e9 * (record.times - record.release)
        axis.plot(after, 1e3 * record.amplitudes, color=colour, linewidth=1,
                  label=f"{corner}, {1e9 * record.settling.time:.1f} ns")

        # Draw the 1 dB band and mark the wake time
        for sign in (-1, 1):
            axis.axhline(1e3 * record.final * 10 ** (sign * WAKE_BAND_DB / 20),
                         color=colour, linestyle="--", linewidth=0.8)
        axis.axvline(1e9 * record.settling.time, color=colour, linestyle=":",
                     linewidth=1)
        print(f"plots: {corner} wake {1e9 * record.settling.time:.2f} ns, "
              f"final {1e3 * record.final:.1f} mV peak")

    axis.plot([], [], color="grey", linestyle="--", linewidth=0.8,
              label=f"final level +/-{WAKE_BAND_DB:.0f} dB")
    axis.set_xlim(left=-5)
    axis.set_xlabel("Time after PD release (ns)")
    axis.set_ylabel("Output at 2.45 GHz (mV peak)")
    axis.legend(fontsize=8, loc="lower right")
    _finish(figure, [axis], f"divotpa wake from PD release, -10 dBm in, {title}",
            "wake.png")


def draw_cmroots(records, title):
    from matplotlib import ticker
    figure, (left, right) = _pyplot().subplots(1, 2, figsize=FIGURE_SIZE)
    for index, corner in enumerate(CORNERS):
        ratios, frequencies, least, figures = records[("cmroots", corner)]
        ring = records[("cmring", corner)]
        colour = f"C{index}"
        left.plot(1e9 * LBIAS, ratios, color=colour, linewidth=1, label=corner)
        right.plot(1e9 * LBIAS, frequencies / 1e9, color=colour, linewidth=1,
                   marker=".", markersize=3, linestyle="none")

        # Place cmring's figure beside the curve's end
        offset = 0.03 * (index - 2)
        left.plot([1e9 * CMRING_LBIAS + 0.08 + offset], [ring["ring_zeta"]],
                  marker="D", color=colour, markersize=5)
        right.plot([1e9 * CMRING_LBIAS + 0.08 + offset], [ring["ring_ghz"]],
                   marker="D", color=colour, markersize=5)
        print(f"plots: {corner} solver least damping {least:.4f} "
              f"(zeta_min {figures['zeta_min']:.4f}), at 2 nH {ratios[-1]:.4f} "
              f"at {frequencies[-1] / 1e9:.2f} GHz, cmring {ring['ring_zeta']:.4f} "
              f"at {ring['ring_ghz']:.2f} GHz")

    # Label and mark the damping limit
    left.axhline(DAMPING_LIMIT, color="grey", linestyle=":", linewidth=1,
                 label=f"limit {DAMPING_LIMIT}")
    left.plot([], [], marker="D", color="grey", linestyle="none",
              label="cmring at 2 nH")
    left.set_ylabel("Least damping ratio")
    left.legend(fontsize=7, loc="upper left", ncol=2)
    right.set_ylabel("Least-damped root (GHz)")
    right.set_yscale("log")
    right.set_yticks([5, 10, 20, 50])
    right.yaxis.set_major_formatter(ticker.ScalarFormatter())
    right.yaxis.set_minor_formatter(ticker.NullFormatter())
    for axis in (left, right):
        axis.set_xlabel("Bias-line inductance (nH)")
        axis.set_xlim(-0.05, 2.25)
    _finish(figure, (left, right), f"divotpa common-mode roots, {title}",
            "cmroots.png")


def draw_model(records, title):
    figure, (left, right) = _pyplot().subplots(1, 2, figsize=FIGURE_SIZE)
    for corner in CORNERS:
        behavioural, transistors = records[("model", corner)]
        line, = left.plot(transistors.pin, transistors.pout, marker=".", label=corner)
        left.plot(behavioural.pin, behavioural.pout, linestyle="--", color=line.get_color())
    behavioural, transistors = records[("model", "tt")]
    for sweep, style, label in ((transistors, "-", "transistors"), (behavioural, "--", "model")):
        shift = [model.wrap_deg(phase - sweep.phase[0]) for phase in sweep.phase]
        right.plot(sweep.pin, shift, linestyle=style, marker=".", label=label)

    # Axes
    left.set_xlabel("Available input power (dBm)")
    left.set_ylabel("Output power (dBm)")
    left.legend(fontsize=7, title="solid transistors, dashed model", title_fontsize=7)
    right.set_xlabel("Available input power (dBm)")
    right.set_ylabel("Phase at tt from lowest level (deg)")
    right.legend(fontsize=8)
    _finish(figure, (left, right), f"Behavioural model against the transistors, {title}", "model.png")


DRAWINGS = (draw_sweep, draw_pae, draw_sparam, draw_wake, draw_cmroots, draw_model)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN,
                        help="sign-off run folder (default build/signoff/divotpa)")
    args = parser.parse_args(argv)
    if not (args.run / "spec").is_dir():
        print(f"plots: {args.run / 'spec'}: no such folder", file=sys.stderr)
        return 1

    # Read every record before drawing any plot
    print(f"plots: reading {args.run}", flush=True)
    records, errors = load(args.run)
    if errors:
        for error in errors:
            print(f"plots: {error}", file=sys.stderr)
        print(f"plots: {len(errors)} records unreadable, no plot drawn", file=sys.stderr)
        return 1

    title = f"{records['netlist']}, {run_label(args.run)}"
    for drawing in DRAWINGS:
        drawing(records, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
