"""Ring cases."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from zarc.cases.stages import CaseError, Wire, find_arc, read_wire
from zarc.cells import Arc, Cell, side_levels

MIN_STAGES = 3
STAGE_KEYS = {"cell", "arc", "side_pins", "wire"}


@dataclass(frozen=True)
class RingStage:
    """A cell and arc of a ring, held in its side state, and the wire to the next stage's input."""

    cell: str
    arc: str
    side_pins: dict
    wire: Wire


@dataclass(frozen=True)
class RingCase:
    name: str
    stages: tuple[RingStage, ...]


@dataclass(frozen=True)
class StartLevels:
    """A stage's input level and stored values at time zero, with stage 0's input held low."""

    input: int
    stored: dict


def stage_arc(cells: dict[str, Cell], stage: RingStage, where) -> Arc:
    if stage.cell not in cells:
        raise CaseError(f"{where}: cells.toml does not describe {stage.cell}")
    return find_arc(cells[stage.cell], stage.arc, where)


def read_ring(path: Path | str, cells: dict[str, Cell]) -> RingCase:
    """One ring file; a missing or garbled field, a stage that is not a transparent path or an even inversion count is an error."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise CaseError(f"{path}: {failure}") from None
    unknown = set(data) - {"stage"}
    if unknown:
        raise CaseError(f"{path}: unknown table {sorted(unknown)[0]}")
    entries = data.get("stage")
    if not isinstance(entries, list) or len(entries) < MIN_STAGES:
        raise CaseError(f"{path}: a ring needs at least {MIN_STAGES} [[stage]] tables")

    # read each stage
    stages = []
    for number, entry in enumerate(entries):
        where = f"{path} stage {number}"
        missing = sorted(STAGE_KEYS - set(entry))
        if missing:
            raise CaseError(f"{where} lacks {missing[0]!r}")
        extra = sorted(set(entry) - STAGE_KEYS)
        if extra:
            raise CaseError(f"{where}: unknown key {extra[0]}")
        if not isinstance(entry["side_pins"], dict) or not isinstance(entry["wire"], dict):
            raise CaseError(f"{where}: side_pins and wire must be tables")
        stage = RingStage(str(entry["cell"]), str(entry["arc"]), dict(entry["side_pins"]), read_wire(entry["wire"], f"{where} wire"))
        arc = stage_arc(cells, stage, where)
        if arc.clocked:
            raise CaseError(f"{where}: {stage.cell} {stage.arc} is edge-triggered, not a transparent path that a ring can pass through")
        if stage.side_pins != side_levels(arc):
            raise CaseError(f"{where}: side pins {stage.side_pins} are not the arc's held side state {side_levels(arc)}")
        stages.append(stage)
    ring = RingCase(path.stem, tuple(stages))

    # check the inversions
    count = inversions(ring, cells)
    if count % 2 == 0:
        raise CaseError(f"ring {ring.name}: {count} inversions, an even count, so it does not oscillate")
    return ring


def inversions(ring: RingCase, cells: dict[str, Cell]) -> int:
    """The number of stages whose output edge is opposite to their input edge."""
    return sum(1 for stage in ring.stages if stage_arc(cells, stage, ring.name).output_edge("rise") == "fall")


def load_rings(folder: Path | str, cells: dict[str, Cell]) -> list[RingCase]:
    """Every ring file of a folder, by name; an empty folder is an error."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise CaseError(f"{folder} holds no ring file")
    return [read_ring(path, cells) for path in paths]


def start_levels(ring: RingCase, cells: dict[str, Cell]) -> list[StartLevels]:
    """Each stage's input and stored values at time zero, passed along the ring from stage 0's input held low.

    A latch's stored value follows its statetable at the levels it is given, and a
    value that the statetable keeps is the arc's held value from cells.toml.
    """
    level = 0
    found = []
    for stage in ring.stages:
        cell = cells[stage.cell]
        arc = stage_arc(cells, stage, ring.name)
        inputs = {**stage.side_pins, arc.related_pin: level}
        stored = {name: arc.held.get(name, 0) for name in cell.storage}
        if cell.statetable is not None:
            following = cell.statetable.next_state({name: inputs[name] for name in cell.statetable.inputs}, stored)
            if following is None:
                raise CaseError(f"ring {ring.name}: no statetable row of {cell.name} matches {inputs}")
            stored.update(following)
        found.append(StartLevels(level, stored))
        level = cell.evaluate(arc.pin, {**inputs, **stored})
    return found
