import math
import re
from pathlib import Path

from . import check

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s+(?:from|at)=")
CORNER_COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class DatasheetError(Exception):
    pass


# INPUTS
def ports_table(note):
    """The ports table of a design note's Ports section, as its markdown lines."""
    note = Path(note)
    if not note.is_file():
        raise DatasheetError(f"no design note {note}")
    lines = note.read_text().splitlines()
    try:
        start = lines.index("## Ports")
    except ValueError:
        raise DatasheetError(f"{note} has no Ports section") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"the Ports section of {note} holds no table")
    return table


def pending_rows(path, cell):
    """Row names of the cell's spec items in the pending list."""
    path = Path(path)
    if not path.is_file():
        return set()
    prefix = f"{cell}:spec:"
    return {line.split()[0][len(prefix):] for line in path.read_text().splitlines()
            if line.startswith(prefix)}


def transfer_points(run):
    """(source amplitude in mV, rectified current in nA, error in %) of each tone of a transfer run.

    The rectified current is the mean output less the rest, which the bench gives as
    (1 + error / 100) 2 Vpk / (pi R_in) with the peak at VIN and R_in as it measured them."""
    measured = []
    for line in run.text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            measured.append((match.group(1), float(match.group(2))))
    errors = run.figures.get("error_pct", [])
    tones = []
    current = {}
    for name, value in measured:
        current[name] = value
        if name == "trough":
            tones.append(current)
            current = {}
    if len(tones) != len(errors):
        raise DatasheetError(f"{run.log}: {len(tones)} measured tones for {len(errors)} errors")
    points = []
    for tone, error in zip(tones, errors):
        try:
            peak = (tone["top"] - tone["bottom"]) / 2
            resistance = tone["dropint"] / tone["sizeint"]
            amplitude = (tone["crest"] - tone["trough"]) / 2
        except (KeyError, ZeroDivisionError):
            raise DatasheetError(f"{run.log}: a tone lacks the measurements of its input") from None
        rectified = (1 + error / 100) * 2 * peak / (math.pi * resistance)
        points.append((amplitude * 1e3, rectified * 1e9, error))
    return points


def check_config(cell, root, config):
    own = f"signoff/{cell}_check.toml"
    return own if (Path(root) / own).is_file() else config


def binding(runs, row):
    """The runs of a row that gave figures, with no sample."""
    return [run for run in runs if run.sample is None and not run.trouble and check.belongs(run, row)]


# ROWS
def cell_text(text):
    return str(text).replace("|", "\\|")


def row_lines(rows, values, runs, pending, folder):
    lines = ["| row | what | limit | worst | unit | where | run | status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        summary = check.summarise(row, values, runs.get(row.bench, []))
        if summary.worst is None:
            worst, where, source = "none", "", ""
        elif row.bench not in runs:
            worst, where, source = f"{summary.worst:.4g}", summary.where, "the sign-off's own check"
        else:
            worst, where = f"{summary.worst:.4g}", summary.where
            source = run_of(row, summary.where, runs[row.bench], folder)
        if summary.status:
            status = summary.status
        elif row.minimum is None and row.maximum is None:
            status = "figure only"
        elif check.margin(summary.worst, row.minimum, row.maximum) >= 0:
            status = "met"
        else:
            status = "missed"
        if row.stretch:
            status += ", stretch"
        elif row.name in pending and status != "met":
            status += ", pending"
        lines.append(f"| {row.name} | {cell_text(row.about)} | {check.limit_text(row)} | {worst} | {row.unit} | {where} | "
                     f"{source} | {status} |")
    return lines


def run_of(row, where, runs, folder):
    point, _, sample = where.split(",")[0].partition(" sample ")
    wanted = int(sample) if sample else None
    found = [run for run in runs if run.sample == wanted and check.same_point(run, point)]
    if row.statistic:
        count = len([run for run in runs if run.sample is not None and check.same_point(run, point)])
        return f"{count} sample runs under spec/{row.bench}/"
    if found and found[0].log is not None:
        return f"spec/{row.bench}/{found[0].log.parent.name}"
    return f"no run of {row.bench} in {folder}"


def check_lines(checks, config, root):
    """Worst figure of every row that each raigm check folder measured, named by the check."""
    rows, _, corners = check.read_config(config, root)
    lines = ["| check | row | limit | worst | unit | where |", "|---|---|---|---|---|---|"]
    for name, folder in checks:
        folder = Path(folder)
        if not folder.is_dir():
            raise DatasheetError(f"no raigm check folder {folder}")
        found = 0
        for bench in sorted(entry.name for entry in folder.iterdir() if (entry / "spec" / "values.csv").is_file()):
            values = check.read_values(folder / bench / "spec" / "values.csv")
            runs = check.read_runs(folder / bench, bench, corners)
            for row in rows:
                # A row whose runs all failed has no values, and is listed with its failed runs
                measured = any(entry[0] == row.name for entry in values)
                if row.bench != bench or not (measured or any(check.belongs(run, row) for run in runs)):
                    continue
                summary = check.summarise(row, values, runs)
                worst = "none" if summary.worst is None else f"{summary.worst:.4g}"
                state = f" ({summary.status})" if summary.status else ""
                lines.append(f"| {name} | {row.name} | {check.limit_text(row)} | {worst}{state} | {row.unit} | "
                             f"{summary.where} |")
                found += 1
        if not found:
            raise DatasheetError(f"the raigm check folder {folder} holds no measured row")
    return lines


# PLOTS
def plot_transfer(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    for run in runs:
        points = transfer_points(run)
        amplitudes = [point[0] for point in points]
        colour = CORNER_COLOURS.get(run.corner, "black")
        left.loglog(amplitudes, [point[1] for point in points], "o-", color=colour, alpha=0.5, markersize=3)
        right.semilogx(amplitudes, [point[2] for point in points], "o-", color=colour, alpha=0.5, markersize=3,
                       label=run.corner)
    left.set_xlabel("tone amplitude (mV)")
    left.set_ylabel("mean rectified current (nA)")
    left.set_title("Transfer")
    right.set_xlabel("tone amplitude (mV)")
    right.set_ylabel("error against 2|I_in|/pi (%)")
    right.axhline(10, color="grey", linestyle="--")
    right.axhline(-10, color="grey", linestyle="--")
    right.set_title("Error over corners")
    handles, labels = right.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    right.legend(unique.values(), unique.keys())
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_histogram(figures, point, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5))
    axes.hist(figures, bins=12, color="tab:blue")
    axes.set_xlabel("asymmetry at 10 mV (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(figures)} samples, {point}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def mismatch_figures(row, values, runs):
    """The sample figures of a statistic row at its worst point."""
    summary = check.summarise(row, values, runs)
    if summary.worst is None:
        raise DatasheetError(f"row {row.name} has no worst figure to plot")
    point = summary.where.split(",")[0]
    samples = [run for run in runs if run.sample is not None and not run.trouble and check.same_point(run, point)]
    figures = [run.figures[row.figure][0] for run in samples if row.figure in run.figures]
    if len(figures) < 2:
        raise DatasheetError(f"row {row.name} has {len(figures)} sample figures at {point}")
    return point, figures


# DATASHEET
def write(cell, run, name, config=None, out=None, root=Path("."), checks=()):
    """The datasheet from a sign-off run, with the rows of raigm check runs given as (name, folder)."""
    root = Path(root)
    run = Path(run)
    config = config or f"signoff/{cell}.toml"
    out = Path(out) if out is not None else root / "doc" / cell
    rows, benches, corners = check.read_config(config, root)
    values = check.read_values(run / "spec" / "values.csv")
    runs = {bench: check.read_runs(run, bench, corners) for bench in {row.bench for row in rows} if bench in benches}
    named = {row.name: row for row in rows}
    for needed in ("rectified_error", "asymmetry_mc"):
        if needed not in named:
            raise DatasheetError(f"{config} has no {needed} row")
    transfer = binding(runs.get("transfer", []), named["rectified_error"])
    if not transfer:
        raise DatasheetError(f"{run} holds no transfer runs of the rectified_error row")

    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(transfer, out / "datasheet_transfer.png")
    mismatch = named["asymmetry_mc"]
    point, figures = mismatch_figures(mismatch, values, runs[mismatch.bench])
    plot_histogram(figures, point, out / "datasheet_asymmetry_mc.png")

    pending = pending_rows(root / "signoff" / "pending", cell)
    lines = [f"# Datasheet of the {cell}", "",
             f"Generated by `raigm datasheet {cell}` from {name}; do not edit. Every figure is the worst over the "
             "points of its row, on the extracted netlist, at the place and in the run that the table gives. The "
             f"runs lie under the sign-off's folder (build/signoff/{cell}) of that run. Every row except the `_rtc` "
             "rows holds the xhigh_po resistors still over temperature, because the kit's combined models give them "
             "no temperature coefficient in ngspice.", "",
             "## Ports", "", *ports_table(root / "doc" / cell / "design.md"), "",
             "## Rows", "", *row_lines(rows, values, runs, pending, run), "",
             *(["## Other corners and settings", "",
                 "Worst figure of each row in runs of `raigm check` at corners and settings that the sign-off does "
                 "not hold (Corners and crossings of the rectifier).", "",
                 *check_lines(checks, check_config(cell, root, config), root), ""] if checks else []),
             "## Transfer", "",
             f"Mean rectified current and its error against 2|I_in|/pi at every tone, over the {len(transfer)} "
             "points of the rectified_error row (tt green, ss blue, ff red).", "",
             "![Transfer and error](datasheet_transfer.png)", "",
             "## Mismatch", "",
             f"Asymmetry at 10 mV of the {len(figures)} samples at {point}, where mean and 3 sigma are worst.", "",
             "![Asymmetry over mismatch](datasheet_asymmetry_mc.png)", ""]
    target = out / "datasheet.md"
    target.write_text("\n".join(lines))
    return target
