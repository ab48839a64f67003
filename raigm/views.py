import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
LIMIT = 0.10

# Kind of comparison of each figure
FIGURES = {
    "transfer.error_pct": "rectified",
    "transfer.source_error_pct": "rectified",
    "halves.asymmetry_pct": "asymmetry",
    "quiescent.supply_ua": "current",
}


class ViewError(Exception):
    pass


@dataclass
class Comparison:
    row: str
    where: str
    index: int
    model: float
    cell: float
    kind: str
    measure: float  # ratio, or difference in points for the asymmetry

    @property
    def within(self):
        if self.kind == "asymmetry":
            return abs(self.measure) <= 100 * LIMIT
        return 1 - LIMIT <= self.measure <= 1 + LIMIT

    def __str__(self):
        unit = "points" if self.kind == "asymmetry" else "ratio"
        return (f"{self.row} [{self.where}] #{self.index + 1}: model {self.model:.6g}, cell {self.cell:.6g}, "
                f"{unit} {self.measure:.4f}{'' if self.within else ' OUTSIDE'}")


def row_figures(config, root):
    """Figure of every row of a sign-off configuration and the files it includes, whose paths are from root."""
    figures, files = {}, [Path(config)]
    while files:
        path = files.pop()
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ViewError(f"cannot read {path}: {error}") from None
        included = table.get("include", [])
        files += [Path(root) / name for name in ([included] if isinstance(included, str) else included)]
        for row in table.get("spec", []):
            figures[row["name"]] = row["figure"]
    return figures


def read_values(path):
    """Values of every row and place in a values.csv, in the order written: {(row, where): [value, ...]}."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no values at {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise ViewError(f"{path} does not begin with the header {','.join(HEADER)}")
    values = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(HEADER):
            raise ViewError(f"{path}, line {number}: {len(words)} columns under a header of {len(HEADER)}")
        try:
            value = float(words[2])
        except ValueError:
            raise ViewError(f"{path}, line {number}: {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ViewError(f"{path}, line {number}: {words[2]} is not a finite number")
        values.setdefault((words[0], words[1]), []).append(value)
    if not values:
        raise ViewError(f"{path} holds no values")
    return values


def measure(kind, model, cell):
    if kind == "asymmetry":
        return model - cell
    if kind == "rectified":
        model, cell = 1 + model / 100, 1 + cell / 100
    if model <= 0 or cell <= 0:
        raise ViewError(f"a {kind} figure of {model:g} against {cell:g} has no meaningful ratio")
    return model / cell


def compare(model_values, cell_values, figures):
    """One comparison for every value of the cell; both runs must hold the same rows, places and counts."""
    model, cell = read_values(model_values), read_values(cell_values)
    if missing := sorted(cell.keys() - model.keys()):
        raise ViewError(f"{model_values} lacks rows that {cell_values} holds: {missing}")
    if extra := sorted(model.keys() - cell.keys()):
        raise ViewError(f"{model_values} holds rows that {cell_values} lacks: {extra}")
    comparisons = []
    for (row, where), values in cell.items():
        if len(model[row, where]) != len(values):
            raise ViewError(f"{row} at {where}: {len(model[row, where])} values from the model, {len(values)} from the cell")
        kind = FIGURES.get(figures.get(row))
        if kind is None:
            raise ViewError(f"row {row} has the figure {figures.get(row)}, which has no comparison")
        comparisons += [Comparison(row, where, index, ours, theirs, kind, measure(kind, ours, theirs))
                        for index, (ours, theirs) in enumerate(zip(model[row, where], values))]
    return comparisons
