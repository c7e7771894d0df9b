"""Tables of the runs outside CI."""

import argparse
import cmath
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

CARRIER_HZ = 2.45e9
REFERENCE_OHM = 50.0
VSWR_GAMMA = 1 / 3
LOAD_TOLERANCE = 1e-3
REACTANCE_FLOOR = 1e-3
PAGE = Path("doc/crossings.rst")
LOGS = ("run.log", "post.log", "command.log")
SOURCES = ("cells", "models", "benches", "divotpa", "signoff", "crossings", "Makefile")

# Block that each crossing bench stands for
BLOCKS = {"gain": "pa_pair", "sparam": "pa_pair", "dmkick": "pa_pair",
          "idle": "pa_bias", "wake": "pa_bias", "clamp": "pa_clamp",
          "cmstab": "pa_decap", "outloss": "pa_match"}

# Figures that no row names but that the tables show
EXTRA = {"cmstab": ["zeta_freq_ghz"], "dmkick": ["dm_ghz"]}


class Row(NamedTuple):
    name: str
    bench: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    corners: tuple
    stretch: bool

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.least is not None:
            parts.append(f"at least {self.least:g}{unit}")
        if self.most is not None:
            parts.append(f"at most {self.most:g}{unit}")
        return " and ".join(parts)

    def meets(self, value):
        return ((self.least is None or value >= self.least)
                and (self.most is None or value <= self.most))

    def worst(self, samples):
        """Name and value of the sample that comes closest to failing."""
        if not samples:
            raise ValueError(f"row {self.name} has no samples to judge")
        pick = min if self.least is not None else max
        name = pick(samples, key=lambda key: samples[key])
        return name, samples[name]


class Spread(NamedTuple):
    least: float
    mean: float
    greatest: float
    worst: str | None
    worst_value: float | None
    meeting: int | None


def load_rows(config, root=Path(".")):
    """Rows of a configuration and of the files that it includes, in order."""
    path = Path(root) / config
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include, root)
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise ValueError(f"{path}: row {spec['name']} names no bench figure")
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{path}: row {spec['name']} has no limit")
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), tuple(spec.get("corners", ())),
                        bool(spec.get("stretch", False))))
    return rows


def read_figures(folder, names):
    """Figures printed as 'name = number' in one run folder's logs."""
    folder = Path(folder)
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise ValueError(f"{folder} holds no run log")
    lines = [line for log in logs
             for line in log.read_text(errors="replace").splitlines()]
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
        values = set()
        for line in lines:
            match = pattern.match(line)
            if not match:
                continue
            try:
                value = float(match.group(1))
            except ValueError:
                raise ValueError(f"{folder}: {name} is not a number: {line.strip()!r}")
            if not math.isfinite(value):
                raise ValueError(f"{folder}: {name} is not finite: {line.strip()!r}")
            values.add(value)
        if not values:
            raise ValueError(f"{folder}: no figure {name} in {', '.join(LOGS)}")
        if len(values) > 1:
            raise ValueError(f"{folder}: {name} printed with {len(values)} values")
        figures[name] = values.pop()
    return figures


def spread(samples, row=None):
    """Least, mean and greatest of the samples, and the worst against the row."""
    if not samples:
        raise ValueError("no samples")
    values = list(samples.values())
    worst = worst_value = meeting = None
    if row is not None:
        worst, worst_value = row.worst(samples)
        meeting = sum(row.meets(value) for value in values)
    return Spread(min(values), sum(values) / len(values), max(values), worst,
                  worst_value, meeting)


def vswr_load(phase_degrees, gamma=VSWR_GAMMA):
    """Load (R, X) in ohm whose reflection to 50 ohm has this magnitude and phase."""
    reflection = cmath.rect(gamma, math.radians(phase_degrees))
    load = REFERENCE_OHM * (1 + reflection) / (1 - reflection)
    return load.real, load.imag


def element(reactance):
    """Series inductor or capacitor with this reactance at the carrier."""
    omega = 2 * math.pi * CARRIER_HZ
    if reactance > REACTANCE_FLOOR:
        return f"{1e9 * reactance / omega:.3f} nH"
    if reactance < -REACTANCE_FLOOR:
        return f"{1e12 / (-omega * reactance):.3f} pF"
    return "none"


def number(value):
    return f"{value:.5g}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        if len(cells) != len(header):
            raise ValueError("a table line has the wrong number of cells")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def write_section(page, key, lines):
    """Replace the generated lines between the page's markers for key."""
    page = Path(page)
    text = page.read_text()
    begin = f".. begin {key} (written by make {key}, edits here are lost)"
    end = f".. end {key}"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{page} must hold each marker of {key} exactly once")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    page.write_text(head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail)


def run_note(target, seconds, root=Path("."), jobs="three"):
    """Sentence that names the run: commit, date, changes and time taken."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short=10", "HEAD")
    changed = git("status", "--porcelain", "--", *SOURCES)
    state = (" with uncommitted changes to the sources" if changed else "")
    day = datetime.date.today().isoformat()
    return (f"These figures are from ``make {target}`` on commit {commit}{state}, "
            f"run on {day}. It took {seconds / 60:.1f} minutes of wall-clock time "
            f"with {jobs} simulations at a time.")


def _judge(label, row, values, failures):
    """Status of a row over several runs; unmet binding rows go on failures."""
    missed = [name for name, value in values.items()
              if value is not None and not row.meets(value)]
    lost = [name for name, value in values.items() if value is None]
    status = "met" if not missed else f"missed at {', '.join(missed)}"
    if lost:
        status += f", no figure at {', '.join(lost)}"
    if row.stretch:
        return f"stretch row, {status}"
    if row.corners:
        return f"{status} (for information, the row is set at {', '.join(row.corners)})"
    if missed:
        failures.append(f"{label}: row {row.name} {status}")
    return status


def crossings(arguments):
    rows = load_rows(arguments.config)
    failures = []
    table = []
    for bench in arguments.benches:
        if bench not in BLOCKS:
            raise ValueError(f"no block is given for bench {bench}")
        bench_rows = [row for row in rows if row.bench == bench]
        if not bench_rows:
            raise ValueError(f"no row names a figure of bench {bench}")

        # Leave out a restricted row that repeats an unrestricted one
        shown = [row for row in bench_rows
                 if not (row.corners and any(
                     not other.corners and other.figure == row.figure
                     and other.least == row.least and other.most == row.most
                     for other in bench_rows))]

        # Read every crossing
        figures = {}
        for corner in arguments.corners:
            folder = Path(arguments.build) / "spec" / bench / corner
            try:
                figures[corner] = read_figures(folder, sorted({row.figure for row in shown}))
            except (OSError, ValueError) as error:
                print(f"crossings: {error}")
                failures.append(f"{bench} at {corner}: {error}")
                figures[corner] = {}
        for row in shown:
            values = {corner: figures[corner].get(row.figure) for corner in arguments.corners}
            status = _judge(bench, row, values, failures)
            print(f"crossings: {BLOCKS[bench]} {bench}.{row.figure} ({row.limit()}): "
                  + ", ".join(f"{corner} {'none' if value is None else number(value)}"
                              for corner, value in values.items()) + f": {status}")
            table.append([BLOCKS[bench], f"{row.name} ({bench}.{row.figure})", row.limit()]
                         + ["none" if value is None else number(value)
                            for value in values.values()] + [status])

    lines = [run_note("crossings", arguments.seconds), ""]
    lines += list_table(["Block", "Row (figure)", "Limit"] + list(arguments.corners)
                        + ["Status"], table, [9, 16, 10] + [9] * len(arguments.corners) + [14])
    return lines, failures


def vswr(arguments):
    rows = {row.name: row for row in load_rows(arguments.config)}
    row = rows["dmkick"]
    loads = Path(arguments.build) / "loads" / "spec" / "dmkick_vswr"
    matched = Path(arguments.build) / "matched" / "spec" / "dmkick"
    failures = []
    findings = []
    table = []
    names = ["dm_zeta", "dm_ghz"]
    for phase in arguments.phases:
        resistance, reactance = vswr_load(phase)
        cells = [f"{phase:g}", f"{resistance:.2f} {'+' if reactance >= 0 else '-'} "
                 f"j{abs(reactance):.2f}", element(reactance)]
        for corner in arguments.corners:
            folder = loads / f"{corner}_phase_{float(phase)}"
            try:
                figures = read_figures(folder, names + ["load_r_ohm", "load_x_ohm"])
                error = abs(complex(figures["load_r_ohm"], figures["load_x_ohm"])
                            - complex(resistance, reactance))
                if error > LOAD_TOLERANCE * abs(complex(resistance, reactance)):
                    raise ValueError(f"the realised load {figures['load_r_ohm']:.3f} "
                                     f"{figures['load_x_ohm']:+.3f}j ohm is not the "
                                     f"load of phase {phase:g}")
            except (OSError, ValueError) as error:
                print(f"vswr: {error}")
                failures.append(f"phase {phase:g} at {corner}: {error}")
                cells += ["none", "none"]
                continue
            zeta, ghz = figures["dm_zeta"], figures["dm_ghz"]
            print(f"vswr: phase {phase:g} at {corner}: load {resistance:.2f} "
                  f"{reactance:+.2f}j ohm, dm_zeta {number(zeta)} at {ghz:.3f} GHz")
            cells += [number(zeta), f"{ghz:.3f}"]
            if not row.meets(zeta):
                kind = "grows" if zeta < 0 else f"is under the limit of the dmkick row ({row.limit()})"
                findings.append(f"phase {phase:g} at {corner}: dm_zeta {number(zeta)} "
                                f"at {ghz:.3f} GHz {kind}")
        table.append(cells)

    # Add the 50 ohm kick for comparison
    cells = ["matched", "50", "none"]
    for corner in arguments.corners:
        try:
            figures = read_figures(matched / corner, names)
            cells += [number(figures["dm_zeta"]), f"{figures['dm_ghz']:.3f}"]
            print(f"vswr: 50 ohm at {corner}: dm_zeta {number(figures['dm_zeta'])} "
                  f"at {figures['dm_ghz']:.3f} GHz")
        except (OSError, ValueError) as error:
            print(f"vswr: {error}")
            failures.append(f"50 ohm at {corner}: {error}")
            cells += ["none", "none"]
    table.append(cells)

    header = ["Phase (deg)", "Load (ohm)", "Series element"]
    for corner in arguments.corners:
        header += [f"dm_zeta {corner}", f"GHz {corner}"]
    lines = [run_note("vswr", arguments.seconds), ""]
    lines += list_table(header, table, [8, 14, 10] + [9, 8] * len(arguments.corners))
    lines.append("")
    if findings:
        lines.append(f"Cases under the dmkick row ({row.limit()}):")
        lines.append("")
        lines += [f"- {finding}" for finding in findings]
    else:
        lines.append(f"Every case meets the dmkick row ({row.limit()}).")
    for finding in findings:
        print(f"vswr: finding: {finding}")
    return lines, failures + findings


def mismatch(arguments):
    rows = load_rows(arguments.config)
    failures = []
    lost = []
    table = []
    for case in arguments.cases:
        bench, _, corner = case.partition(":")
        folder = Path(arguments.build) / bench / "spec" / bench
        bench_rows = {row.figure: row for row in rows
                      if row.bench == bench and not row.corners}
        names = list(bench_rows) + EXTRA.get(bench, [])
        if not names:
            raise ValueError(f"no figure is tabulated for bench {bench}")
        found = sorted(folder.glob(f"{corner}_sample_*"))
        if len(found) != arguments.samples:
            message = f"{folder} holds {len(found)} samples at {corner}, not {arguments.samples}"
            print(f"mismatch: {message}")
            failures.append(message)
        try:
            nominal = read_figures(folder / corner, names)
        except (OSError, ValueError) as error:
            print(f"mismatch: {error}")
            failures.append(f"{bench} at {corner}, nominal run: {error}")
            continue

        # Read each sample, listing those that give no figure
        samples = {}
        for index in range(1, arguments.samples + 1):
            try:
                samples[index] = read_figures(folder / f"{corner}_sample_{index}", names)
            except (OSError, ValueError) as error:
                print(f"mismatch: {error}")
                failures.append(f"{bench} at {corner}, sample {index}: {error}")
                lost.append(f"{bench} at {corner}, sample {index}")
        if not samples:
            continue

        for name in names:
            row = bench_rows.get(name)
            result = spread({index: figures[name] for index, figures in samples.items()}, row)
            worst = "none" if row is None else f"{number(result.worst_value)} (sample {result.worst})"
            meeting = "no row" if row is None else f"{result.meeting} of {arguments.samples}"
            print(f"mismatch: {bench}.{name} at {corner}: nominal {number(nominal[name])}, "
                  f"{number(result.least)} to {number(result.greatest)} over {len(samples)} "
                  f"samples, mean {number(result.mean)}, worst {worst}, meeting {meeting}")
            if row is not None and result.meeting < len(samples) and not row.stretch:
                failures.append(f"{bench}.{name} at {corner}: {meeting} samples meet "
                                f"row {row.name}")
            table.append([f"{bench}.{name}", corner,
                          "none" if row is None else f"{row.name}, {row.limit()}"
                          + (" (stretch)" if row.stretch else ""),
                          number(nominal[name]), number(result.least), number(result.mean),
                          number(result.greatest), worst, meeting])

    lines = [run_note("mismatch", arguments.seconds), ""]
    lines += list_table(["Figure", "Corner", "Row", "Nominal", "Least", "Mean", "Greatest",
                         "Worst", "Samples meeting"], table,
                        [14, 8, 16, 9, 9, 9, 9, 12, 9])
    lines.append("")
    if lost:
        lines.append("Samples that gave no figure, left out of the spread and counted as not meeting:")
        lines.append("")
        lines += [f"- {name}" for name in lost]
    else:
        lines.append("Every sample gave its figures.")
    return lines, failures


# Rows that the neutralisers' junctions move, and the netlists compared
JUNCTION_ROWS = ("gain", "gain_band", "s11")
JUNCTION_NETLISTS = (("extracted", "as signoff extract gives them"),
                     ("drawn", "at their drawn values"))


def junctions(arguments):
    rows = {row.name: row for row in load_rows(arguments.config)}
    failures = []
    table = []
    for name in JUNCTION_ROWS:
        if name not in rows:
            raise ValueError(f"no row {name} in {arguments.config}")
        row = rows[name]
        for netlist, label in JUNCTION_NETLISTS:
            values = {}
            for corner in arguments.corners:
                folder = Path(arguments.build) / netlist / "spec" / row.bench / corner
                try:
                    values[corner] = read_figures(folder, [row.figure])[row.figure]
                except (OSError, ValueError) as error:
                    print(f"junctions: {error}")
                    failures.append(f"{netlist} {row.bench} at {corner}: {error}")
                    values[corner] = None
            status = _judge(f"neutraliser junctions {label}", row, values, failures)
            print(f"junctions: {row.name} ({row.limit()}), junctions {label}: "
                  + ", ".join(f"{corner} {'none' if value is None else number(value)}"
                              for corner, value in values.items()) + f": {status}")
            table.append([f"{row.name} ({row.bench}.{row.figure})", row.limit(), label]
                         + ["none" if value is None else number(value)
                            for value in values.values()] + [status])

    lines = [run_note("junctions", arguments.seconds), ""]
    lines += list_table(["Row (figure)", "Limit", "Neutraliser junctions"]
                        + list(arguments.corners) + ["Status"], table,
                        [14, 9, 12] + [9] * len(arguments.corners) + [12])
    return lines, failures


def sample_sigma(values):
    """Mean and sample standard deviation (n - 1) of at least two values."""
    if len(values) < 2:
        raise ValueError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def ratio_mismatch(arguments):
    """The pair ratio's spread over the mismatch samples, against the row's bound on sigma/mean."""
    rows = {row.name: row for row in load_rows(arguments.config)}
    row = rows["pair_ratio_spread"]
    corner = arguments.corners[0]
    folder = Path(arguments.build) / "spec" / row.bench / corner
    failures = []
    found = sorted(folder.parent.glob(f"{corner}_sample_*"))
    if len(found) != arguments.samples:
        failures.append(f"{folder.parent} holds {len(found)} samples at {corner}, not {arguments.samples}")
    try:
        nominal = read_figures(folder, [row.figure])[row.figure]
    except (OSError, ValueError) as error:
        failures.append(f"nominal run: {error}")
        nominal = None

    # Read each sample, listing those that give no figure
    samples = {}
    for index in range(1, arguments.samples + 1):
        try:
            samples[index] = read_figures(folder.parent / f"{corner}_sample_{index}", [row.figure])[row.figure]
        except (OSError, ValueError) as error:
            failures.append(f"sample {index}: {error}")
    for failure in failures:
        print(f"ratio-mismatch: {failure}")
    lines = [run_note("ratio-mismatch", arguments.seconds, jobs="two"), ""]
    if len(samples) < 2:
        failures.append(f"{len(samples)} samples gave a figure, too few for a spread")
        return lines + [f"Only {len(samples)} samples gave a figure, so no spread is given.", ""] + [
            f"- {failure}" for failure in failures], failures
    mean, sigma = sample_sigma(list(samples.values()))
    relative = sigma / mean
    status = "met" if row.meets(relative) and len(samples) == arguments.samples else "missed"
    if not row.meets(relative):
        failures.append(f"sigma/mean {100 * relative:.2f}% is over {100 * row.most:g}%")
    print(f"ratio-mismatch: {row.figure} at {corner}: nominal {number(nominal) if nominal else 'none'}, "
          f"mean {number(mean)}, sigma {number(sigma)} ({100 * relative:.2f}%) over {len(samples)} samples: "
          f"{status}")

    lines += list_table(["Corner", "Nominal", "Mean", "Sigma", "Sigma/mean", "Least", "Greatest",
                         "Bound", "Status"],
                        [[corner, "none" if nominal is None else number(nominal), number(mean), number(sigma),
                          f"{100 * relative:.2f}%", number(min(samples.values())),
                          number(max(samples.values())), f"{100 * row.most:g}%", status]],
                        [8, 9, 9, 8, 9, 9, 9, 7, 7])
    lines += ["", "The samples, by number: " + ", ".join(
        f"{index} {number(value)}" for index, value in samples.items()) + "."]
    lost = [failure for failure in failures if failure.startswith(("sample", "nominal"))]
    lines += [""] + (["Runs that gave no figure:", ""] + [f"- {failure}" for failure in lost]
                     if lost else ["Every sample gave its figure."])
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m divotpa.crossings")
    parser.add_argument("target", choices=["crossings", "vswr", "mismatch", "junctions",
                                           "ratio-mismatch"])
    parser.add_argument("--config", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--seconds", type=float, required=True)
    parser.add_argument("--corners", type=lambda text: text.split(","))
    parser.add_argument("--benches", type=lambda text: text.split())
    parser.add_argument("--phases", type=lambda text: [float(p) for p in text.split(",")])
    parser.add_argument("--cases", type=lambda text: text.split())
    parser.add_argument("--samples", type=int)
    parser.add_argument("--page", default=str(PAGE))
    arguments = parser.parse_args(argv)
    needs = {"crossings": ("corners", "benches"), "vswr": ("corners", "phases"),
             "mismatch": ("cases", "samples"), "junctions": ("corners",),
             "ratio-mismatch": ("corners", "samples")}[arguments.target]
    for name in needs:
        if not getattr(arguments, name):
            parser.error(f"{arguments.target} needs --{name}")

    # Tabulate, record on the page, then report what failed
    table = {"crossings": crossings, "vswr": vswr, "mismatch": mismatch,
             "junctions": junctions, "ratio-mismatch": ratio_mismatch}[arguments.target]
    lines, failures = table(arguments)
    write_section(arguments.page, arguments.target, lines)
    print(f"{arguments.target}: table written to {arguments.page}")
    for failure in failures:
        print(f"{arguments.target}: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
