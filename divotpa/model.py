"""Behavioural model of divotpa against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from divotpa import benchpost, measure
from divotpa.netlist import parse_value

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Block runs
# The overdrive is the sweep's top level, where the psat row reads the
# saturated output. Each back-off is from the input whose linear output would
# be that saturated output.
OVERDRIVE_DBM = 7.0
BACKOFFS_DB = (6.0, 0.0)
LEVEL_S = 12e-9
LEVEL_STEP_S = 0.5e-9
SMOOTHNESS_RANGE = (0.2, 20.0)

# Largest excess of a back-off level over its linear output that is left out of
# the smoothness fit rather than refused: the transient level against the AC gain
# read 0.012 dB at ff_cold
UNCOMPRESSED_DB = 0.05

# Comparison and records
TARGET_OUTPUT_DBM = 8.0
RECORD_LEVELS_DBM = np.linspace(-25.0, 14.0, 40)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

# A first-order rise from zero comes within 1 dB of its final value after this
# many time constants
WAKE_TIME_CONSTANTS = -math.log(1 - 10 ** (-1 / 20))

FIELD = re.compile(r"@(\w+)@")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such (vector|command)|unable to open|undefined parameter|"
                   r"unknown (model|parameter|subckt|device)|could not find|"
                   r"not a valid .* line", re.I | re.M)
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


class Parameters(NamedTuple):
    """Model card of one corner, in the units of models/divotpa.va."""

    gain_db: float
    phase_deg: float
    psat_dbm: float
    smooth: float
    tau_bias: float
    idd_on: float
    idd_off: float
    r_ibias: float


class Sweep(NamedTuple):
    """Input and output powers and output phases of a power sweep."""

    pin: np.ndarray
    pout: np.ndarray
    phase: np.ndarray


# Decks

def fill(template, fields):
    """Return template with each @name@ replaced by fields[name].

    A field with no value, or a value that no field takes, raises ValueError.
    """
    used = set()

    def value(match):
        name = match.group(1)
        if name not in fields:
            raise ValueError(f"no value for the deck field @{name}@")
        used.add(name)
        return str(fields[name])

    text = FIELD.sub(value, template)
    unused = sorted(set(fields) - used)
    if unused:
        raise ValueError(f"the deck has no field for {', '.join(unused)}")
    return text


def subcircuits(path):
    """Lower-case names of the subcircuits that a SPICE file defines."""
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}


def write_fixture(path, provided):
    """Write the benches' fixture to path with its includes made absolute.

    An include that defines any of the subcircuits in provided is left out,
    because the netlist or the model already holds them.
    """
    lines = []
    for line in (BENCHES / "fixture.spice").read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = ROOT / match.group(1)
            if subcircuits(included) & provided:
                lines.append(f"* {match.group(1)} comes from the circuit")
                continue
            line = f".include {included}"
        lines.append(line)
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl(levels_dbm, hold=LEVEL_S, step=LEVEL_STEP_S):
    """VAMP statement and stop time of drive levels, each held for hold."""
    emfs = [2 * math.sqrt(2 * benchpost.SOURCE_OHM * measure.watts(level))
            for level in levels_dbm]
    points, time = [(0.0, emfs[0])], 0.0
    for index, emf in enumerate(emfs):
        if index:
            points.append((time + step, emf))
        time += hold
        points.append((time, emf))
    pairs = " ".join(f"{when * 1e9:.6g}n {emf:.6g}" for when, emf in points)
    return f"VAMP amp 0 pwl({pairs})", time


def pwl_points(statement):
    """Times and values of a PWL source statement, continuation lines joined."""
    text = " ".join(line.lstrip("+") for line in statement.splitlines())
    match = re.search(r"pwl\s*\(([^)]*)\)", text, re.I)
    if not match:
        raise ValueError("the source is not a PWL source")
    words = match.group(1).split()
    if len(words) < 4 or len(words) % 2:
        raise ValueError(f"the PWL source holds {len(words)} values, not time-value pairs")
    times = np.array([parse_value(word) for word in words[0::2]])
    values = np.array([parse_value(word) for word in words[1::2]])
    if np.any(np.diff(times) <= 0):
        raise ValueError("the PWL times do not increase")
    return times, values


def sweep_levels(path=BENCHES / "sweep.sp"):
    """The VAMP statement of the sweep bench and the end of its last level."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.upper().startswith("VAMP "):
            statement = [line]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                statement.append(more)
            break
    else:
        raise ValueError(f"{path}: no VAMP source")
    try:
        times, _ = pwl_points("\n".join(statement))
    except ValueError as error:
        raise ValueError(f"{path}: VAMP: {error}") from None
    return "\n".join(statement), times[-1]


class Run:
    """ngspice runs of one corner in one folder, through the sign-off's header."""

    def __init__(self, folder, header, netlist=None, spiceinit=None):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist) if netlist else None
        self.environment = dict(os.environ)
        if spiceinit:
            self.environment["SPICE_USERINIT_DIR"] = str(spiceinit)
        if self.netlist:
            self.transistor_fixture = write_fixture(self.folder / "fixture.spice",
                                                    subcircuits(self.netlist))
        self.model_fixture = write_fixture(self.folder / "fixture_model.spice",
                                           subcircuits(BENCHES / "model_dut.spice"))

    def simulate(self, name, template, circuit, fixture, **fields):
        """Fill benches/template, run it as name.sp and return its output."""
        deck = fill((BENCHES / template).read_text(),
                    dict(header=self.header, circuit=circuit, fixture=fixture, **fields))
        (self.folder / f"{name}.sp").write_text(deck)
        print(f"model: running {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                env=self.environment, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        failures = [match.group(0).strip() for match in ERROR.finditer(text)]
        if result.returncode != 0 or failures:
            reason = failures[0] if failures else f"exit code {result.returncode}"
            raise ValueError(f"ngspice failed on {name} ({reason}), "
                             f"see {self.folder / (name + '.log')}")
        return text

    def transistors(self, name, template, **fields):
        if not self.netlist:
            raise ValueError(f"{name} needs the transistor netlist")
        return self.simulate(name, template, self.netlist, self.transistor_fixture,
                             **fields)

    def model(self, name, template, card, **fields):
        return self.simulate(name, template, card, self.model_fixture, **fields)


def echoed(text, names):
    """Values that a deck echoed as 'name = number'; a missing or garbled one raises."""
    found = dict(ECHO.findall(text))
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"the run echoed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"the run echoed {name} = {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"the run echoed {name} = {found[name]}")
    return values


# Extraction

def level_at(levels, drive_dbm):
    """The one level of a record whose available input is drive_dbm."""
    found = [level for level in levels if abs(level.pin_dbm - drive_dbm) < 1e-3]
    if len(found) != 1:
        raise ValueError(f"{len(found)} levels of the record are at {drive_dbm:.3f} dBm")
    return found[0]


def read_levels(path):
    data = measure.read_wrdata(path, ["v(amp)", "v(rfout)"])
    return benchpost.levels(data["time"], data["v(amp)"], data["v(rfout)"])


def backoff_drives(gain_db, psat_dbm, backoffs=BACKOFFS_DB):
    """Available inputs whose linear output lies each back-off below psat_dbm."""
    return [psat_dbm - gain_db - backoff for backoff in backoffs]


def rapp_db(x, smooth):
    """Rapp output in dB of saturation at linear output x, both over saturation."""
    x = np.asarray(x, dtype=float)
    return 20 * np.log10(x) - 10 / smooth * np.log10(1 + x ** (2 * smooth))


def fit_smoothness(linear_db, output_db):
    """Rapp smoothness from outputs at known linear outputs, both in dB of saturation.

    The fit is least squares in dB. A level that is not compressed below its
    linear output by more than UNCOMPRESSED_DB tells nothing of the knee and is
    left out. An output at or above saturation, one further above its linear
    output, no level left, or a fit that ends at the edge of the range raises
    ValueError.
    """
    linear = np.asarray(linear_db, dtype=float)
    output = np.asarray(output_db, dtype=float)
    if linear.ndim != 1 or linear.shape != output.shape or linear.size < 1:
        raise ValueError("linear and measured outputs must be matching lists")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(output))):
        raise ValueError("outputs must be finite")
    if np.any(output >= 0) or np.any(output > linear + UNCOMPRESSED_DB):
        raise ValueError("an output is not compressed below both saturation and "
                         "its linear value")

    # Leave out the levels that show no compression
    compressed = output < linear
    for level, value in zip(linear[~compressed], output[~compressed]):
        print(f"model: the level {-level:g} dB below saturation reads {value - level:+.4f} dB "
              "against its linear output and is left out of the smoothness fit", flush=True)
    if not compressed.any():
        raise ValueError("no level is compressed below its linear value")
    linear, output = linear[compressed], output[compressed]
    x = 10 ** (linear / 20)
    low, high = SMOOTHNESS_RANGE
    fit = least_squares(lambda p: rapp_db(x, p[0]) - output, [1.5], bounds=([low], [high]))
    smooth = float(fit.x[0])
    if not low * 1.001 < smooth < high * 0.999:
        raise ValueError(f"the smoothness fit ends at {smooth:.3g}, the edge of "
                         f"{low} to {high}")
    return smooth


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def signed(value):
    """Two decimals with a sign, and no minus on a value that rounds to zero."""
    return f"{round(value, 2) + 0.0:+.2f}"


def extract(run):
    """Model card of the run's corner from short runs of the transistor circuit."""

    # Read the small-signal gain and phase
    values = echoed(run.transistors("small_signal", "model_ac.sp"),
                    ["gain_db", "phase_deg"])
    gain_db, phase_deg = values["gain_db"], values["phase_deg"]
    print(f"model: small-signal gain {gain_db:.3f} dB, phase {phase_deg:.2f} deg",
          flush=True)

    # Measure the saturated output
    levels, stop = pwl([OVERDRIVE_DBM])
    run.transistors("overdrive", "model_levels.sp", levels=levels, stop=stop,
                    record="overdrive.dat")
    saturated = level_at(read_levels(run.folder / "overdrive.dat"), OVERDRIVE_DBM)
    psat_dbm = saturated.pout_dbm
    print(f"model: {psat_dbm:.3f} dBm at {OVERDRIVE_DBM:g} dBm in", flush=True)

    # Fit the smoothness to the back-off levels
    # A rising drive step pulls GCT down, and it recovers over several gate-bias
    # time constants. So the 6 dB level comes first, from the idle bias, and the
    # 0 dB level after the overdrive. At tt the 0 dB level read 0.23 dB below the sweep at the
    # same input 12 ns after a 6 dB rising step, and 0.01 dB below it when
    # entered from the overdrive.
    drives = backoff_drives(gain_db, psat_dbm)
    order = [drives[0], OVERDRIVE_DBM, drives[1]]
    levels, stop = pwl(order)
    run.transistors("backoff", "model_levels.sp", levels=levels, stop=stop,
                    record="backoff.dat")
    measured = read_levels(run.folder / "backoff.dat")
    linear_db, output_db = [], []
    for backoff, drive in zip(BACKOFFS_DB, drives):
        level = level_at(measured, drive)
        linear_db.append(-backoff)
        output_db.append(level.pout_dbm - psat_dbm)
        print(f"model: {backoff:g} dB back-off, {drive:.2f} dBm in, "
              f"{level.pout_dbm:.3f} dBm out", flush=True)
    smooth = fit_smoothness(linear_db, output_db)
    print(f"model: smoothness {smooth:.4f}", flush=True)

    # Take the bias time constant from the wake-up
    run.transistors("wake", "model_wake.sp", record="wake.dat")
    wake = benchpost.wake_record(run.folder / "wake.dat")
    if not wake.settling.settled:
        raise ValueError("the wake record ends before the output settles")
    tau_bias = wake.settling.time / WAKE_TIME_CONSTANTS
    print(f"model: wake {1e9 * wake.settling.time:.2f} ns, bias time constant "
          f"{1e9 * tau_bias:.2f} ns", flush=True)

    # Read the supply and bias currents
    run.transistors("idle", "model_idle.sp", record="idle.dat")
    idd_on, idd_off, r_ibias = idle_currents(run.folder / "idle.dat")
    print(f"model: VDD {1e3 * idd_on:.4f} mA on, {1e6 * idd_off:.5f} uA off, "
          f"IBIAS {r_ibias / 1e3:.3f} kohm", flush=True)

    return Parameters(gain_db, phase_deg, psat_dbm, smooth, tau_bias, idd_on, idd_off,
                      r_ibias)


def idle_currents(path):
    """VDD current with PD low and high, and V(IBIAS) / I(IBIAS) with PD low."""
    data = measure.read_wrdata(path, ["v(pd)", "v(ibias)", "i(vidd)", "i(vib)"])
    t = data["time"]
    off, on = benchpost.idle_windows(t, data["v(pd)"])
    idd_on = measure.average(t, data["i(vidd)"], *on)
    idd_off = measure.average(t, data["i(vidd)"], *off)
    ibias = measure.average(t, data["i(vib)"], *on)
    if not idd_on > 0 or not ibias > 0:
        raise ValueError(f"the idle record draws {idd_on:.4g} A from VDD and "
                         f"{ibias:.4g} A from IBIAS with PD low")
    return idd_on, idd_off, measure.average(t, data["v(ibias)"], *on) / ibias


# Model

def write_model(folder, parameters):
    """Write the model's subcircuit and card for these parameters."""
    values = parameters._asdict()
    fields = {name: f"{value:.8g}" for name, value in values.items()}
    path = Path(folder) / "divotpa_model.spice"
    path.write_text(fill((BENCHES / "model_dut.spice").read_text(), fields))
    return path


def read_sweep(path):
    levels = read_levels(path)
    return Sweep(np.array([level.pin_dbm for level in levels]),
                 np.array([level.pout_dbm for level in levels]),
                 np.array([level.phase_deg for level in levels]))


def compare(model, transistors):
    """P1dB of the model's and the transistors' sweeps, and the model's gain less
    theirs at TARGET_OUTPUT_DBM."""
    if model.pin.size != transistors.pin.size or np.any(
            np.abs(model.pin - transistors.pin) > 1e-6):
        raise ValueError("the model's and the transistors' sweeps differ in level")
    p1db_model = measure.p1db(model.pin, model.pout)
    p1db_transistors = measure.p1db(transistors.pin, transistors.pout)
    gain_error = (measure.gain_at(model.pout, model.pin, TARGET_OUTPUT_DBM)
                  - measure.gain_at(transistors.pout, transistors.pin, TARGET_OUTPUT_DBM))
    return p1db_model, p1db_transistors, gain_error


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    spiceinit = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if "divotpa.osdi" not in spiceinit.read_text():
        raise ValueError(f"{spiceinit} loads no divotpa.osdi; add it to [spice] osdi")
    return {name: os.environ[name] for name in names}


def bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    # Take the parameters from the blocks
    parameters = extract(run)
    model = write_model(folder, parameters)

    # Sweep both on the sweep bench's levels
    levels, stop = sweep_levels()
    run.model("sweep_model", "model_levels.sp", model, levels=levels, stop=stop,
              record="sweep_model.dat")
    run.transistors("sweep_transistors", "model_levels.sp", levels=levels, stop=stop,
                    record="sweep_transistors.dat")
    model_sweep = read_sweep(folder / "sweep_model.dat")
    transistor_sweep = read_sweep(folder / "sweep_transistors.dat")
    for pin, pout, reference in zip(model_sweep.pin, model_sweep.pout,
                                    transistor_sweep.pout):
        print(f"  level {pin:6.2f} dBm in  model {pout:6.2f} dBm  "
              f"transistors {reference:6.2f} dBm")

    # Show any expansion, which the model cannot follow
    gain = transistor_sweep.pout - transistor_sweep.pin
    expansion = float(np.max(gain) - gain[np.argmin(transistor_sweep.pin)])

    print(f"gain_expansion_db = {expansion:.4f}")

    # Compare the sweeps
    p1db_model, p1db_transistors, gain_error = compare(model_sweep, transistor_sweep)
    print(f"p1db_model_dbm = {p1db_model:.4f}")
    print(f"p1db_transistor_dbm = {p1db_transistors:.4f}")
    print(f"p1db_error_db = {abs(p1db_model - p1db_transistors):.4f}")
    print(f"gain_error_8dbm_db = {gain_error:.4f}")
    return 0


# Records outside CI

def read_card(path):
    """Parameters of a model card written by write_model."""
    text = Path(path).read_text()
    found = dict(re.findall(r"(\w+)=(\S+)", text.split(".model", 1)[-1]))
    missing = [name for name in Parameters._fields if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} in the model card")
    return Parameters(*(float(found[name]) for name in Parameters._fields))


def wake_envelope(path, after_release_s):
    """Wake of a record, and its output in dB of final at times after release."""
    wake = benchpost.wake_record(path)
    data = measure.read_wrdata(path, ["v(rfout)"])
    times, amplitudes = measure.envelope(data["time"], data["v(rfout)"],
                                         benchpost.CARRIER_HZ, data["time"][0],
                                         data["time"][-1])
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.interp(wake.release + np.asarray(after_release_s),
                                        times, amplitudes) / wake.final)
    return wake, level


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def records(build, corners=CORNERS):
    """AM-AM, AM-PM and wake-up of the model at each corner of a bench run in build."""
    build = Path(build).resolve()
    spiceinit = build / "spice"
    cards, sweeps, wakes = {}, {}, {}
    wake_times = np.array([0, 5, 10, 15, 20, 30, 40, 60, 80, 100, 150]) * 1e-9
    for corner in corners:
        bench_folder = build / "spec" / "model" / corner
        card = bench_folder / "divotpa_model.spice"
        for path in (card, bench_folder / "header.spice", bench_folder / "wake.dat",
                     spiceinit / ".spiceinit"):
            if not path.is_file():
                raise ValueError(f"{path} is missing; run the model bench at {corner} "
                                 f"into {build} first")
        folder = build / "records" / corner
        folder.mkdir(parents=True, exist_ok=True)
        run = Run(folder, bench_folder / "header.spice", spiceinit=spiceinit)
        cards[corner] = read_card(card)

        # Run AM-AM and AM-PM over 40 levels
        levels, stop = pwl(RECORD_LEVELS_DBM)
        run.model("amam", "model_levels.sp", card, levels=levels, stop=stop,
                  record="amam.dat")
        sweeps[corner] = read_sweep(folder / "amam.dat")

        # Run the wake-up and read the transistors'
        run.model("wake", "model_wake.sp", card, record="wake.dat")
        wakes[corner] = (wake_envelope(folder / "wake.dat", wake_times),
                         wake_envelope(bench_folder / "wake.dat", wake_times))

    sections = [f"# divotpa model records\n\nWritten by `python3 -m divotpa.model "
                f"records {build}` from the model bench's run in {build}."]

    # Tabulate the parameters
    rows = [[corner, f"{card.gain_db:.3f}", f"{card.phase_deg:.2f}", f"{card.psat_dbm:.3f}",
             f"{card.smooth:.4f}", f"{1e9 * card.tau_bias:.2f}", f"{1e3 * card.idd_on:.4f}",
             f"{1e6 * card.idd_off:.5f}", f"{card.r_ibias / 1e3:.3f}"]
            for corner, card in cards.items()]
    sections.append("## Parameters\n\n" + markdown(
        ["corner", "gain_db", "phase_deg", "psat_dbm", "smooth", "tau_bias ns",
         "idd_on mA", "idd_off uA", "r_ibias kohm"], rows))

    # Tabulate AM-AM and AM-PM
    header = ["input dBm"] + [f"{corner} out dBm, deg" for corner in sweeps]
    rows = []
    for index, pin in enumerate(RECORD_LEVELS_DBM):
        row = [f"{pin:.1f}"]
        for sweep in sweeps.values():
            shift = wrap_deg(sweep.phase[index] - sweep.phase[0])
            row.append(f"{sweep.pout[index]:.2f}, {signed(shift)}")
        rows.append(row)
    sections.append("## AM-AM and AM-PM of the model\n\nOutput power into 50 ohm and "
                    "output phase from the lowest level, 12 ns levels.\n\n"
                    + markdown(header, rows))

    # Tabulate the wake-up
    header = ["ns after release"] + [f"{corner} model, transistors dB" for corner in wakes]
    rows = []
    for index, when in enumerate(wake_times):
        rows.append([f"{1e9 * when:.0f}"] + [f"{signed(model[1][index])}, "
                                           f"{signed(transistors[1][index])}"
                                           for model, transistors in wakes.values()])
    rows.append(["wake ns"] + [f"{1e9 * model[0].settling.time:.2f}, "
                               f"{1e9 * transistors[0].settling.time:.2f}"
                               for model, transistors in wakes.values()])
    sections.append("## Wake-up\n\nOutput envelope in dB of its final value after PD "
                    "release, -10 dBm tone, and the wake time to within 1 dB.\n\n"
                    + markdown(header, rows))

    # Compare AM-PM with the transistors at tt
    if "tt" in corners:
        bench_folder = build / "spec" / "model" / "tt"
        model = read_sweep(bench_folder / "sweep_model.dat")
        transistors = read_sweep(bench_folder / "sweep_transistors.dat")
        rows = [[f"{pin:.2f}", f"{transistors.pout[index]:.2f}", f"{model.pout[index]:.2f}",
                 signed(wrap_deg(transistors.phase[index] - transistors.phase[0])),
                 signed(wrap_deg(model.phase[index] - model.phase[0]))]
                for index, pin in enumerate(transistors.pin)]
        worst = max(abs(wrap_deg(model.phase[index] - model.phase[0]
                                 - transistors.phase[index] + transistors.phase[0]))
                    for index in range(transistors.pin.size))
        sections.append("## AM-PM at tt against the transistors\n\nThe sweep records of "
                        f"the model bench at tt. The largest difference is {worst:.2f} deg."
                        "\n\n" + markdown(["input dBm", "transistors dBm", "model dBm",
                                            "transistors deg", "model deg"], rows))

    path = build / "records.md"
    path.write_text("\n\n".join(sections) + "\n")
    print(path.read_text())
    return 0


def main(argv):
    if argv and argv[0] == "records" and len(argv) == 2:
        return records(argv[1])
    if argv:
        print("usage: python3 -m divotpa.model [records BUILD]", file=sys.stderr)
        return 2
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
