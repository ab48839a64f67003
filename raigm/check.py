"""Corner and mismatch runs of a cell's benches through `signoff sim`, summed up in a short report."""

import csv
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")
PARAMETER = re.compile(r"([A-Za-z][A-Za-z0-9_]*?)_([-+]?[0-9.][^_]*)(?:_|$)")
LOOP_POINT = re.compile(r"^loop at (.+?): (.*)$")
MARGINS = re.compile(r"phase margin ([-+0-9.eE]+) degrees, gain margin ([-+0-9.eE]+) dB")
HEADROOM = re.compile(r"^headroom_(rest|positive|negative)_(\w+)_mv$")
# The headroom bench has no row to set its points: it runs at every temperature and supply of the table
HEADROOM_AT = ("temp=-40,27,85", "vdd=1.08,1.2")
IDLE_NA = 1.0  # a device under this current at a point has no headroom to keep there
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")


class CheckError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    samples: int = 0
    statistic: str | None = None
    stretch: bool = False
    at: dict = field(default_factory=dict)
    about: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    params: dict
    sample: int | None
    figures: dict = field(default_factory=dict)
    trouble: str | None = None
    log: Path | None = None
    text: str = ""

    @property
    def point(self):
        return " ".join([self.corner] + [f"{key}={value}" for key, value in self.params.items()])

    @property
    def where(self):
        return self.point if self.sample is None else f"{self.point} sample {self.sample}"


# CONFIGURATION
def read_config(path, root=Path(".")):
    """Rows, benches and corner names of a sign-off configuration, with its includes."""
    root = Path(root)
    rows, benches, corners = [], [], []
    seen = set()

    def read(name):
        file = root / name
        if file in seen:
            raise CheckError(f"{name} includes itself")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise CheckError(f"no configuration {name}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise CheckError(f"{name} is not TOML: {error}") from None
        included = data.get("include", [])
        for inner in [included] if isinstance(included, str) else included:
            read(inner)
        for kind, names in (("bench", benches), ("corner", corners)):
            for entry in data.get(kind, []):
                if "name" not in entry:
                    raise CheckError(f"a {kind} of {name} has no name")
                names.append(entry["name"])
        for spec in data.get("spec", []):
            rows.append(row_of(spec, name))

    read(path)
    return rows, benches, corners


def row_of(spec, source):
    try:
        name, figure = spec["name"], spec["figure"]
    except KeyError as missing:
        raise CheckError(f"a row of {source} has no {missing.args[0]}") from None
    bench, _, printed = figure.partition(".")
    if not printed:
        raise CheckError(f"row {name} of {source} has the figure {figure}, which names no bench")
    statistic = spec.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        raise CheckError(f"row {name} of {source} has the statistic {statistic}")
    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise CheckError(f"row {name} of {source} has an at that is not a table")
    return Row(name, bench, printed, spec.get("min"), spec.get("max"), spec.get("unit", ""),
               int(spec.get("samples", 0)), statistic, bool(spec.get("stretch", False)), at, spec.get("about", ""))


# RUNS
def parse_folder(name, corners):
    """Corner, parameters and sample of a run folder named as signoff sim names it."""
    sample = None
    match = SAMPLE.match(name)
    if match:
        name, sample = match.group(1), int(match.group(2))
    corner = next((c for c in sorted(corners, key=len, reverse=True) if name == c or name.startswith(c + "_")),
                  None)
    if corner is None:
        raise CheckError(f"run folder {name} starts with no corner of the configuration")
    rest = name[len(corner) + 1:]
    params = {}
    while rest:
        match = PARAMETER.match(rest)
        if not match:
            raise CheckError(f"run folder {name}: cannot read {rest!r} as parameters")
        params[match.group(1)] = match.group(2)
        rest = rest[match.end():]
    # a run at the corner's own temperature and supply names neither
    if params and not {"temp", "vdd"} <= params.keys():
        raise CheckError(f"run folder {name} names no temperature and supply")
    return corner, params, sample


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def read_run(folder, bench, corners):
    corner, params, sample = parse_folder(folder.name, corners)
    run = Run(bench, corner, params, sample)
    # a deck's post script writes post.log beside the deck's run.log
    logs = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).is_file()]
    if not logs:
        run.trouble = "left no log"
        return run
    run.log = logs[0]
    run.text = "\n".join(log.read_text(errors="replace") for log in logs)
    trouble = [line.strip() for line in run.text.splitlines() if spice.TROUBLE.search(line)]
    run.figures = figures_of(run.text)
    if trouble:
        run.trouble = trouble[0]
    elif not run.figures:
        run.trouble = "printed no figure"
    return run


def read_runs(folder, bench, corners):
    """Every run of one bench under a signoff sim output folder."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return []
    return [read_run(run, bench, corners) for run in sorted(base.iterdir()) if run.is_dir()]


def read_values(path):
    """Rows of signoff sim's values.csv as (row, where, value)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no values file {path}")
    entries = []
    with path.open(newline="") as file:
        reader = csv.reader(file)
        head = next(reader, None)
        if head is None or head[:3] != ["row", "where", "value"]:
            raise CheckError(f"{path} does not start with row,where,value")
        for number, line in enumerate(reader, 2):
            try:
                entries.append((line[0], line[1], float(line[2])))
            except (IndexError, ValueError):
                raise CheckError(f"{path} line {number} is not a row, a place and a number: {line}") from None
    return entries


# FIGURES
def margin(value, minimum, maximum):
    """Distance of a figure inside its limits, negative outside; the least is the worst."""
    sides = [value - minimum] if minimum is not None else []
    sides += [maximum - value] if maximum is not None else []
    if not sides:
        raise CheckError("a row with no limit has no worst figure")
    return min(sides)


def worst(values, minimum, maximum):
    """Index of the figure with the least margin; the first of equals."""
    if not values:
        raise CheckError("no figure to pick from")
    margins = [margin(value, minimum, maximum) for value in values]
    return margins.index(min(margins))


def statistic(values, kind):
    """The statistic of a row over its samples: mean, sigma (n - 1), sigma/mean, or the two ends
    of mean -+ 3 sigma."""
    if any(not math.isfinite(value) for value in values):
        raise CheckError("a sample figure is not a number")
    if len(values) < 2:
        raise CheckError(f"{len(values)} sample figures give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if kind == "mean":
        return [mean]
    if kind == "sigma":
        return [sigma]
    if kind == "sigma/mean":
        if mean == 0:
            raise CheckError("sigma/mean of samples whose mean is zero")
        return [sigma / mean]
    if kind == "3sigma":
        return [mean - 3 * sigma, mean + 3 * sigma]
    raise CheckError(f"unknown statistic {kind}")


def same_point(run, point):
    """Whether a run sits at a place that values.csv names, such as 'tt temp=-40 vdd=1.08'."""
    corner, *pairs = point.split()
    if any("=" not in pair for pair in pairs):
        raise CheckError(f"cannot read the place {point!r}")
    wanted = dict(pair.split("=", 1) for pair in pairs)
    return (corner == run.corner and wanted.keys() == run.params.keys()
            and all(same_value(value, run.params[key]) for key, value in wanted.items()))


def same_value(first, second):
    try:
        return float(first) == float(second)
    except (TypeError, ValueError):
        return str(first) == str(second)


def belongs(run, row, overridden=()):
    """Whether a run is one of a row's: its settings are among the row's, and it sets nothing the row
    does not, leaving out the settings given to every run (--at)."""
    if (run.sample is not None) != (row.samples > 0):
        return False
    for key, wanted in row.at.items():
        if key in overridden:
            continue
        if key not in run.params:
            return False
        if not any(same_value(run.params[key], value) for value in (wanted if isinstance(wanted, list) else [wanted])):
            return False
    extra = set(run.params) - set(row.at) - set(overridden) - {"temp", "vdd"}
    return not extra


@dataclass
class Summary:
    row: Row
    worst: float | None = None
    where: str = ""
    figures: int = 0
    failed: list = field(default_factory=list)
    spread: list = field(default_factory=list)  # (point, samples, mean, sigma, least, greatest)

    @property
    def status(self):
        if self.failed:
            return f"failed: {len(self.failed)} runs gave no figure"
        if self.worst is None:
            return "failed: no figure"
        return ""


def summarise(row, values, runs, overridden=()):
    """The worst figure of a row and where it was, from values.csv and the bench's runs. A failed run
    of the row fails it, because that run may have been its worst."""
    summary = Summary(row)
    summary.failed = [run for run in runs if run.trouble and belongs(run, row, overridden)]
    entries = [(where, value) for name, where, value in values if name == row.name]
    if row.statistic:
        points = list(dict.fromkeys(where.split(",")[0] for where, _ in entries))
        picked = []
        for point in points:
            samples = [run for run in runs if run.sample is not None and not run.trouble and same_point(run, point)]
            figures = [run.figures[row.figure] for run in samples if row.figure in run.figures]
            if len(figures) < len(samples):
                summary.failed += [run for run in samples if row.figure not in run.figures]
            for index in range(min((len(found) for found in figures), default=0)):
                column = [found[index] for found in figures]
                summary.spread.append((point, len(column), *statistic(column, "mean"), *statistic(column, "sigma"),
                                       min(column), max(column)))
                for value in statistic(column, row.statistic):
                    picked.append((f"{point}, {row.statistic} of {len(column)} samples", value))
        entries = picked
    if entries:
        index = worst([value for _, value in entries], row.minimum, row.maximum)
        summary.where, summary.worst = entries[index]
        summary.figures = len(entries)
    return summary


# LOOP AND HEADROOM
def loop_halves(run):
    """Least phase and gain margins of a loop run at rest, in the positive half and in the negative
    half (the hand-over points included), each with its point; points without margins are listed."""
    halves = {"rest": [], "positive": [], "negative": []}
    broken = []
    for line in run.text.splitlines():
        match = LOOP_POINT.match(line.strip())
        if not match:
            continue
        point, rest = match.groups()
        found = MARGINS.search(rest)
        if not found:
            broken.append(f"{point}: {rest}")
            continue
        if point == "rest":
            half = "rest"
        elif "hand-over" in point or point.startswith("-"):
            half = "negative"
        elif point.startswith("+"):
            half = "positive"
        else:
            raise CheckError(f"loop point {point!r} of {run.where} is in neither half")
        halves[half].append((float(found.group(1)), float(found.group(2)), point))
    least = {}
    for half, points in halves.items():
        if points:
            phase = min(points, key=lambda p: p[0])
            gain = min(points, key=lambda p: p[1])
            least[half] = (phase[0], phase[2], gain[1], gain[2])
    return least, broken


def headroom_figures(run):
    """(point, device, mV, nA) for each headroom figure of a run."""
    for name, values in run.figures.items():
        match = HEADROOM.match(name)
        if not match:
            continue
        point, device = match.groups()
        current = run.figures.get(f"current_{point}_{device}_na")
        if current is None:
            raise CheckError(f"{run.where} prints {name} without its current")
        yield point, device, values[0], current[0]


def headroom(runs):
    """Least headroom of each device at rest and at either peak over the runs, where it carries
    current, as {device: {point: (mV, where) or None when idle everywhere}}."""
    table = {}
    for run in runs:
        if run.trouble or run.sample is not None:
            continue
        for point, device, margin_mv, current in headroom_figures(run):
            entry = table.setdefault(device, {}).setdefault(point, None)
            if abs(current) >= IDLE_NA and (entry is None or margin_mv < entry[0]):
                table[device][point] = (margin_mv, run.where)
    return table


def headroom_by_run(runs):
    """The device with the least headroom at rest and at either peak in each run, where it carries
    current, as [(where, {point: (mV, device)})]."""
    table = []
    for run in runs:
        if run.trouble or run.sample is not None:
            continue
        least = {}
        for point, device, margin_mv, current in headroom_figures(run):
            if abs(current) >= IDLE_NA and (point not in least or margin_mv < least[point][0]):
                least[point] = (margin_mv, device)
        table.append((run.where, least))
    return table


# RUNNING
def headroom_at(at):
    """The settings of the headroom runs: every temperature and supply, unless --at sets them."""
    given = {item.split("=", 1)[0] for item in at}
    return [*at, *(item for item in HEADROOM_AT if item.split("=", 1)[0] not in given)]


def simulate(config, bench, out, corners, samples, schematic, jobs, at=(), progress=None, root=Path(".")):
    """One signoff sim of one bench in its own folder; returns its exit status and whether it ran
    to its end."""
    command = ["signoff", "sim", str(config), bench, "--out", str(out), "--corner", ",".join(corners),
               "--samples", str(samples)]
    command += ["--schematic"] if schematic else []
    command += ["-j", str(jobs)] if jobs else []
    for item in at:
        command += ["--at", item]
    Path(out).mkdir(parents=True, exist_ok=True)
    lines, runs = [], 0
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
    except FileNotFoundError:
        raise CheckError("signoff is not on the PATH") from None
    with process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(f"{bench} "):
                runs += 1
                if progress:
                    progress(bench, runs)
    (Path(out) / "sim.log").write_text("".join(lines))
    (Path(out) / "sim.status").write_text(f"{process.returncode}\n")
    return process.returncode, sim_ended(process.returncode, lines)


def earlier_sim(out):
    """Exit status of a signoff sim that an earlier check left in out, and whether it ran to its end."""
    try:
        status = int((Path(out) / "sim.status").read_text())
        lines = (Path(out) / "sim.log").read_text().splitlines()
    except (FileNotFoundError, ValueError):
        raise CheckError(f"{out} holds no finished signoff sim to report on") from None
    return status, sim_ended(status, lines)


def sim_ended(status, lines):
    """Whether signoff sim ran to its end: it exits 1 when a row is missed, and its last line says
    that it is not a sign-off."""
    last = next((line.strip() for line in reversed(lines) if line.strip()), "")
    return status in (0, 1) and last.startswith("Not a sign-off.")


def check(cell, corners, samples, schematic=True, jobs=None, benches=None, config=None, at=(), out=None,
          root=Path("."), progress=None, reuse=False):
    """Run the benches and write the report; returns (report text, whether every run gave figures).
    With reuse, the report is written from the runs an earlier check left in out."""
    root = Path(root)
    config = config or (f"signoff/{cell}_check.toml" if (root / f"signoff/{cell}_check.toml").is_file()
                        else f"signoff/{cell}.toml")
    # signoff sim runs in root, so a relative folder is taken from there
    out = root / (out or Path("build") / cell / "check")
    rows, known, corner_names = read_config(config, root)
    unknown = [corner for corner in corners if corner not in corner_names]
    if unknown:
        raise CheckError(f"{config} has no corner {', '.join(unknown)}")
    wanted = benches or list(dict.fromkeys([row.bench for row in rows if row.bench in known] +
                                           (["headroom"] if "headroom" in known else [])))
    missing = [bench for bench in wanted if bench not in known]
    if missing:
        raise CheckError(f"{config} has no bench {', '.join(missing)}")

    # A bench with no mismatch row would run its samples at the corner's own temperature and supply
    with_samples = {row.bench for row in rows if row.samples}
    results = {}
    for bench in wanted:
        folder = out / bench
        # the headroom bench reads device quantities by instance name, which only the schematic keeps
        if reuse:
            status = earlier_sim(folder)
        else:
            status = simulate(config, bench, folder, corners, samples if bench in with_samples else 0,
                              schematic or bench == "headroom", jobs,
                              headroom_at(at) if bench == "headroom" else at, progress, root)
        runs = read_runs(folder, bench, corner_names)
        values_file = folder / "spec" / "values.csv"
        values = read_values(values_file) if values_file.is_file() else []
        results[bench] = (status, runs, values)

    overridden = {item.split("=", 1)[0] for item in at}
    text, clean = report(cell, config, corners, samples, schematic, rows, results, overridden)
    (out / "report.md").write_text(text)
    return text, clean


# REPORT
def limit_text(row):
    parts = [f"at least {row.minimum:g}"] if row.minimum is not None else []
    parts += [f"at most {row.maximum:g}"] if row.maximum is not None else []
    return ", ".join(parts)


def report(cell, config, corners, samples, schematic, rows, results, overridden=()):
    view = "schematic" if schematic else "extracted netlist"
    lines = [f"# raigm check of the {cell}", "",
             f"`{config}` at {', '.join(corners)}, {samples} mismatch samples, on the {view}. Generated by "
             "`raigm check`; the sign-off judges the rows, and this report gives each row's worst figure and where "
             "it was.", ""]
    clean = True
    for bench, ((status, ended), _, _) in results.items():
        if not ended:
            lines.append(f"- signoff sim of {bench} did not run to its end (exit status {status}).")
            clean = False
    lines.append("")

    lines += ["## Rows", "", "| row | limit | worst | unit | where | figures | runs |", "|---|---|---|---|---|---|---|"]
    spreads = []
    for row in rows:
        if row.bench not in results:
            continue
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if row.samples and not samples:
            lines.append(f"| {name} | {limit_text(row)} | | {row.unit} | | 0 | not run: no mismatch samples asked |")
            continue
        status, runs, values = results[row.bench]
        summary = summarise(row, values, runs, overridden)
        state = summary.status or ("" if status[1] else "failed: signoff sim did not run to its end")
        clean = clean and not state
        worst_text = f"{summary.worst:.4g}" if summary.worst is not None else "none"
        lines.append(f"| {name} | {limit_text(row)} | {worst_text} | {row.unit} | {summary.where} | "
                     f"{summary.figures} | {state or 'all gave figures'} |")
        spreads += [(row.name, *entry) for entry in summary.spread]
        for run in summary.failed:
            lines.append(f"| | | | | {run.where}: {run.trouble} | | failed |")

    if spreads:
        lines += ["", "## Mismatch", "", "Mean and sigma (n - 1) of each figure over the samples at each point.", "",
                  "| row | point | samples | mean | sigma | least | greatest |", "|---|---|---|---|---|---|---|"]
        for name, point, count, mean, sigma, least, greatest in spreads:
            lines.append(f"| {name} | {point} | {count} | {mean:.4g} | {sigma:.4g} | {least:.4g} | {greatest:.4g} |")

    if "loop" in results:
        lines += ["", "## Loop margins of both halves", "",
                  "Least phase margin (degrees) and gain margin (dB) of the return ratio at G1, with the point where "
                  "each was least. The negative half holds the hand-over points.", "",
                  "| run | rest | positive half | negative half |", "|---|---|---|---|"]
        for run in results["loop"][1]:
            if run.sample is not None:
                continue
            least, broken = loop_halves(run)
            cells = []
            for half in ("rest", "positive", "negative"):
                if half in least:
                    phase, phase_at, gain, gain_at = least[half]
                    cells.append(f"{phase:.1f} ({phase_at}), {gain:.2f} ({gain_at})")
                else:
                    cells.append("none")
            lines.append(f"| {run.where} | {' | '.join(cells)} |")
            for entry in broken + ([run.trouble] if run.trouble else []):
                lines.append(f"| | {entry} | | |")
                clean = False

    if "headroom" in results:
        table = headroom(results["headroom"][1])
        lines += ["", "## Headroom", "",
                  "Least |VDS| - |VDSAT| in mV of each device over the corners, at rest and at either peak of the "
                  "100 mV tone (schematic, IOUT at VDD/2), with the run; idle marks a device under 1 nA there. "
                  "The hand sizing record holds no headroom figures to compare with.", "",
                  "| device | rest | positive peak | negative peak |", "|---|---|---|---|"]
        for device, points in table.items():
            cells = []
            for point in ("rest", "positive", "negative"):
                entry = points.get(point)
                cells.append("idle" if entry is None else f"{entry[0]:.0f} ({entry[1]})")
            lines.append(f"| {device.upper()} | {' | '.join(cells)} |")
        lines += ["", "The device with the least headroom in each run:", "",
                  "| run | rest | positive peak | negative peak |", "|---|---|---|---|"]
        for where, least in headroom_by_run(results["headroom"][1]):
            cells = [f"{least[point][0]:.0f} ({least[point][1].upper()})" if point in least else "none"
                     for point in ("rest", "positive", "negative")]
            lines.append(f"| {where} | {' | '.join(cells)} |")
        for run in results["headroom"][1]:
            if run.trouble:
                lines.append(f"- headroom run {run.where} failed: {run.trouble}")
                clean = False
    return "\n".join(lines) + "\n", clean
