"""Model errors against ngspice."""

import csv
import math
import statistics
from dataclasses import dataclass, fields
from numbers import Real
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

FIGURES = ("cell_delay", "wire_delay", "stage_delay", "output_slew", "far_slew", "input_slew")
EDGES = ("rise", "fall")
COLUMNS = ("case", "cell", "arc", "wire_class", "model", "edge", "figure",
           "reference_ps", "model_ps", "error_ps", "error_pct")
NAMES = ("case", "cell", "arc", "wire_class", "model")
SORT_FIELDS = ("model", "cell", "arc", "wire_class", "case", "edge", "figure")
EDGE_COLOURS = {"rise": "tab:red", "fall": "tab:blue"}


class ReportError(Exception):
    """An error row or report that cannot be written, read or summarised."""


@dataclass(frozen=True)
class ErrorRow:
    """One figure of one stage case and output edge, from a model and from transistor-level ngspice."""

    case: str
    cell: str
    arc: str
    wire_class: str
    model: str
    edge: str
    figure: str
    reference_ps: float
    model_ps: float

    @property
    def error_ps(self) -> float:
        """Model minus reference; negative when the model is below the reference."""
        return self.model_ps - self.reference_ps

    @property
    def error_pct(self) -> float:
        """Model minus reference as a percentage of the reference."""
        return 100.0 * (self.model_ps - self.reference_ps) / self.reference_ps


@dataclass(frozen=True)
class Summary:
    """Errors of one model and figure over one group of rows."""

    model: str
    figure: str
    group: tuple
    count: int
    median_abs_pct: float
    worst_pct: float
    worst_ps: float
    worst_case: str


def _sort_key(row: ErrorRow) -> tuple:
    return tuple(getattr(row, name) for name in SORT_FIELDS)


def check_row(row) -> None:
    """Raise ReportError unless the row has names, known edge and figure, and a percentage error."""
    if not isinstance(row, ErrorRow):
        raise ReportError(f"{row!r} is not an ErrorRow")

    # check the names
    for name in NAMES:
        value = getattr(row, name)
        if not isinstance(value, str) or not value.strip():
            raise ReportError(f"{row!r}: {name} {value!r} is empty")
    if row.edge not in EDGES:
        raise ReportError(f"{row.case}: unknown edge {row.edge!r}: expected one of {', '.join(EDGES)}")
    if row.figure not in FIGURES:
        raise ReportError(f"{row.case}: unknown figure {row.figure!r}: expected one of {', '.join(FIGURES)}")

    # check the values
    for name in ("reference_ps", "model_ps"):
        value = getattr(row, name)
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ReportError(f"{row.case} {row.edge} {row.figure}: {name} {value!r} is not a finite number")
    if not row.reference_ps > 0:
        raise ReportError(
            f"{row.case} {row.edge} {row.figure}: reference {row.reference_ps} ps is not positive, "
            "so the error has no percentage"
        )


def _checked(rows) -> list[ErrorRow]:
    """The rows as a list, each checked; no rows is an error."""
    rows = list(rows)
    if not rows:
        raise ReportError("no error rows: a report of nothing must not look like a pass")
    for row in rows:
        check_row(row)
    return rows


def write_csv(rows: list[ErrorRow], path) -> Path:
    """Write the rows, sorted, with their errors; return the path."""
    rows = _checked(rows)
    path = Path(path)

    # format the sorted rows
    lines = []
    for row in sorted(rows, key=_sort_key):
        lines.append([
            row.case, row.cell, row.arc, row.wire_class, row.model, row.edge, row.figure,
            f"{row.reference_ps:.3f}", f"{row.model_ps:.3f}", f"{row.error_ps:.3f}", f"{row.error_pct:.2f}",
        ])

    # write the file
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(lines)

    return path


def _number(text, path: Path, line: int, column: str) -> float:
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{path}, line {line}: {column} {text!r} is not a number") from None


def read_csv(path) -> list[ErrorRow]:
    """Read a file written by write_csv.

    The error columns must be numbers, but the rows' errors are computed again
    from the reference and model values.
    """
    path = Path(path)
    try:
        stream = path.open(newline="")
    except FileNotFoundError:
        raise ReportError(f"error file {path} does not exist") from None

    rows = []
    with stream:
        reader = csv.DictReader(stream)

        # check the header
        header = reader.fieldnames or []
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise ReportError(f"{path}, line 1: missing column {', '.join(missing)}")
        unknown = [column for column in header if column not in COLUMNS]
        if unknown:
            raise ReportError(f"{path}, line 1: unknown column {', '.join(unknown)}")

        # read each row
        for record in reader:
            line = reader.line_num
            if None in record or None in record.values():
                raise ReportError(f"{path}, line {line}: expected {len(COLUMNS)} fields")
            numbers = {column: _number(record[column], path, line, column) for column in COLUMNS[7:]}
            row = ErrorRow(
                **{name: record[name] for name in COLUMNS[:7]},
                reference_ps=numbers["reference_ps"],
                model_ps=numbers["model_ps"],
            )
            try:
                check_row(row)
            except ReportError as failure:
                raise ReportError(f"{path}, line {line}: {failure}") from None
            rows.append(row)

    if not rows:
        raise ReportError(f"{path}: no error rows")
    return rows


def summarise(rows, model: str, figure: str, by=("wire_class",)) -> list[Summary]:
    """One summary of the model's figure per group of rows, the groups named by the fields in by."""
    known = {field.name for field in fields(ErrorRow)}
    for name in by:
        if name not in known:
            raise ReportError(f"cannot group by {name!r}: not a field of ErrorRow")

    # select the rows in sorted order
    selected = sorted((row for row in _checked(rows) if row.model == model and row.figure == figure), key=_sort_key)
    if not selected:
        raise ReportError(f"no rows of model {model!r} and figure {figure!r}")

    # group the rows
    groups = {}
    for row in selected:
        groups.setdefault(tuple(getattr(row, name) for name in by), []).append(row)

    # summarise each group
    summaries = []
    for key in sorted(groups):
        group = groups[key]
        # max keeps the first of equal rows
        worst = max(group, key=lambda row: abs(row.error_pct))
        summaries.append(Summary(
            model=model,
            figure=figure,
            group=key,
            count=len(group),
            median_abs_pct=statistics.median(abs(row.error_pct) for row in group),
            worst_pct=worst.error_pct,
            worst_ps=worst.error_ps,
            worst_case=f"{worst.case} {worst.edge}",
        ))

    return summaries


def histograms(rows, folder, figure: str = "stage_delay") -> list[Path]:
    """One PNG histogram of the figure's percentage error per model, cell, arc and wire class."""
    if figure not in FIGURES:
        raise ReportError(f"unknown figure {figure!r}: expected one of {', '.join(FIGURES)}")
    selected = [row for row in _checked(rows) if row.figure == figure]
    if not selected:
        raise ReportError(f"no rows of figure {figure!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # group the rows
    groups = {}
    for row in sorted(selected, key=_sort_key):
        groups.setdefault((row.model, row.cell, row.arc, row.wire_class), []).append(row)

    paths = []
    for (model, cell, arc, wire_class), group in sorted(groups.items()):
        name = f"{model}.{cell}.{arc}.{wire_class}.{figure}.png"
        if "/" in name or "\\" in name:
            raise ReportError(f"file name {name!r} holds a path separator")

        # share the bins between the edges
        errors = {edge: [row.error_pct for row in group if row.edge == edge] for edge in EDGES}
        bins = np.histogram_bin_edges([row.error_pct for row in group], bins="auto")

        # draw the histogram
        plot, axes = plt.subplots(figsize=(6, 4))
        try:
            edges = [edge for edge in EDGES if errors[edge]]
            axes.hist([errors[edge] for edge in edges], bins=bins, stacked=True,
                      color=[EDGE_COLOURS[edge] for edge in edges], label=[f"output {edge}" for edge in edges])
            axes.axvline(0.0, color="black", linewidth=0.8)
            axes.set_xlabel(f"{figure} error (%)")
            axes.set_ylabel("cases")
            axes.yaxis.set_major_locator(MaxNLocator(integer=True))
            axes.set_title(f"{model}: {cell} {arc}, {wire_class} wires, {len(group)} values", fontsize=9)
            axes.legend()
            plot.tight_layout()
            path = folder / name
            plot.savefig(path, dpi=100)
        finally:
            plt.close(plot)
        paths.append(path)

    return paths


def format_summary(summaries) -> str:
    """A plain-text table of the summaries, one line each under a header."""
    summaries = list(summaries)
    if not summaries:
        raise ReportError("no summaries to format")

    # format the cells
    table = [("model", "figure", "group", "count", "median |err| %", "worst %", "worst ps", "worst case")]
    for summary in summaries:
        table.append((
            summary.model,
            summary.figure,
            " ".join(str(part) for part in summary.group) or "all",
            str(summary.count),
            f"{summary.median_abs_pct:.2f}",
            f"{summary.worst_pct:+.2f}",
            f"{summary.worst_ps:+.3f}",
            summary.worst_case,
        ))

    # align the columns, numbers to the right
    widths = [max(len(line[index]) for line in table) for index in range(len(table[0]))]
    lines = []
    for line in table:
        cells = [
            cell.rjust(width) if 3 <= index <= 6 else cell.ljust(width)
            for index, (cell, width) in enumerate(zip(line, widths))
        ]
        lines.append("  ".join(cells).rstrip())

    return "\n".join(lines)
