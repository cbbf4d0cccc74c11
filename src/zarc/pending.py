"""The pending list and what it leaves out."""

import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from zarc.config import Config

PENDING_FILE = Path("signoff") / "pending"
KEY = re.compile(r"^[A-Za-z0-9_*][A-Za-z0-9_*/.#-]*(:[A-Za-z0-9_*/.#-]+)*$")
MIN_REASON_WORDS = 3

# a measured error in a reason, such as "3.1%" or "4.2 ps"
MEASURED_ERROR = re.compile(r"\d(\.\d+)?\s*(%|ps\b)")

# signoff's checks whose items are delays, slews or the kit median, which a model
# library may never leave pending: a part that misses is left out instead
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ITEMS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "delay", "slew", "median")

# units of the [[spec]] rows that bound how fast a model runs, not how close it comes;
# such a row may stand unmet with its measured value once its bench is built
SPEED_UNITS = ("times",)


class PendingError(Exception):
    pass


class LeaveOutError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def parts(self) -> list[str]:
        return self.key.split(":")

    def matches(self, key: str) -> bool:
        """True where the row's key, with * standing for any text, covers key."""
        pattern = self.key.replace("[", "[[]").replace("?", "[?]")
        return fnmatchcase(key, pattern)


def parse_pending(text: str, source: str = "signoff/pending") -> list[Row]:
    """Rows of a pending list; a garbled or repeated row is an error."""
    rows = []
    seen = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{source}:{number}"
        if line[0].isspace():
            raise PendingError(f"{where}: a row starts with its key, not with white space")
        words = line.split()
        key, reason = words[0], " ".join(words[1:])
        if not KEY.match(key):
            raise PendingError(f"{where}: '{key}' is not a key")
        if len(words) - 1 < MIN_REASON_WORDS:
            raise PendingError(f"{where}: {key} needs its reason, in {MIN_REASON_WORDS} words or more")
        if key in seen:
            raise PendingError(f"{where}: {key} is listed already on line {seen[key]}")
        seen[key] = number
        rows.append(Row(key, reason, number))
    return rows


class Pending:
    """The pending list, read once."""

    def __init__(self, rows: list[Row], source: str = "signoff/pending"):
        self.rows = rows
        self.source = source

    @classmethod
    def read(cls, path: Path | str = PENDING_FILE) -> "Pending":
        path = Path(path)
        if not path.is_file():
            raise PendingError(f"the pending list {path} does not exist")
        return cls(parse_pending(path.read_text(), str(path)), str(path))

    def find(self, key: str) -> Row | None:
        for row in self.rows:
            if row.matches(key):
                return row
        return None

    def leave_out(self, keys: list[str], what: str, measured: str) -> Row:
        """The first row that lets a missing part be left out; any other miss is an error."""
        for key in keys:
            row = self.find(key)
            if row is not None:
                return row
        raise LeaveOutError(f"{what} misses: {measured}. It may be left out only where {self.source} lists {' or '.join(keys)} with its measured error")


def cell_key(config: str, cell: str, corner: str) -> str:
    """signoff's item for a cell that a configuration's library lacks."""
    return f"{config}:liberty:{cell}/{corner}/present"


def arc_key(cell: str, corner: str, arc: str) -> str:
    """The project's own key for an arc left out of a written cell."""
    return f"liberty:{cell}/{corner}/{arc}"


def check_rows(rows: list[Row], configs: dict[str, Config], cells: dict) -> list[str]:
    """What is wrong with the rows, given the configurations and the cells that cells.toml describes."""
    problems = []
    for row in rows:
        parts = row.parts
        where = f"line {row.line}: {row.key}"
        names = [name for name in configs if fnmatchcase(name, parts[0])]
        if not names:
            problems += _check_own_row(row, where, cells)
            continue
        if len(parts) < 2:
            problems.append(f"{where}: a signoff row is NAME:CHECK or NAME:CHECK:ITEM")
            continue
        check = parts[1]
        item = ":".join(parts[2:])

        # no accuracy item stands pending
        if check in ACCURACY_CHECKS and (check == "reference" or any(word in item for word in ACCURACY_ITEMS) or not item):
            problems.append(f"{where}: a delay, slew or kit-median item is never pending; leave the part out and list it")
            continue

        for name in names:
            config = configs[name]
            if check == "spec":
                problems += _check_spec_row(row, where, config, item)
            elif check == "liberty" and item.endswith("/present"):
                problems += _check_present_row(row, where, config, item, cells)
    return problems


def _check_spec_row(row: Row, where: str, config: Config, item: str) -> list[str]:
    spec = config.specs.get(item)
    if spec is None:
        return [f"{where}: configuration {config.name} has no [[spec]] row {item}"]
    if spec.get("stretch"):
        return [f"{where}: {item} is a stretch row of {config.name}, which gates nothing and so never fails"]
    bench = config.bench_of(item)
    if bench not in config.benches:
        return []

    # a speed figure of a built bench stands only with its measured value
    figure = spec["figure"].split(".", 1)[1]
    if spec.get("unit") in SPEED_UNITS:
        if re.match(rf"not met: {re.escape(figure)} \d", row.reason):
            return []
        return [f"{where}: the bench {bench} of {config.name} is built, so {item} stands only as 'not met: {figure} VALUE', with its measured value"]
    return [f"{where}: the bench {bench} of {config.name} is built, so the row passes or what misses is left out and listed"]


def _check_present_row(row: Row, where: str, config: Config, item: str, cells: dict) -> list[str]:
    fields = item.split("/")
    if len(fields) != 3:
        return [f"{where}: a cell row is NAME:liberty:CELL/CORNER/present"]
    cell, corner = fields[0], fields[1]
    if cell not in config.cells:
        return [f"{where}: configuration {config.name} does not name {cell}"]
    if corner != "*" and corner not in [c.name for c in config.corners]:
        return [f"{where}: configuration {config.name} has no corner {corner}"]
    if cell in cells and cells[cell].liberty and not MEASURED_ERROR.search(row.reason):
        return [f"{where}: cells.toml describes {cell}, so the row leaves it out and must give its measured error"]
    return []


def _check_own_row(row: Row, where: str, cells: dict) -> list[str]:
    """Rows of the project's own: an arc left out must be a real arc and give its error.

    A Liberty arc left out is liberty:CELL/CORNER/ARC. A current-source model not built
    yet is csm:CELL/ARC, and one left out of the stages and wires benches is
    csm:CELL/CORNER/ARC. An arc left out of the wires bench alone is wires:CELL/CORNER/ARC,
    and one left out of the playback bench alone is playback:CELL/CORNER/ARC.
    """
    parts = row.parts
    fields = ":".join(parts[1:]).split("/")
    if parts[0] == "csm":
        return _check_left_out_arc(row, where, cells, fields, "an arc left out of the stages bench") if len(fields) == 3 else []
    if parts[0] == "wires" and len(fields) == 3:
        return _check_left_out_arc(row, where, cells, fields, "an arc left out of the wires bench")
    if parts[0] == "playback":
        return _check_left_out_arc(row, where, cells, fields, "an arc left out of the playback bench") if len(fields) == 3 else [f"{where}: a playback row is playback:CELL/CORNER/ARC"]
    if parts[0] != "liberty":
        return []
    if len(fields) != 3:
        return [f"{where}: an arc row is liberty:CELL/CORNER/ARC"]
    return _check_left_out_arc(row, where, cells, fields, "a left-out arc")


def _check_left_out_arc(row: Row, where: str, cells: dict, fields: list[str], what: str) -> list[str]:
    cell, _, arc = fields
    if cell not in cells:
        return [f"{where}: cells.toml does not describe {cell}"]
    if arc not in [described.name for described in cells[cell].arcs]:
        return [f"{where}: {cell} has no arc {arc} in cells.toml"]
    if not MEASURED_ERROR.search(row.reason):
        return [f"{where}: {what} must give its measured error"]
    return []
