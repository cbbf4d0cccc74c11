"""Cell descriptions and their logic."""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS_FILE = Path(__file__).parent / "cells.toml"


# the input edge of each edge-triggered timing type
CLOCK_EDGES = {"rising_edge": "rise", "falling_edge": "fall"}

# nodes that bound a flip-flop's middle, which the current-source model takes from transients
MIDDLE_NODES = ("input", "output")

# the Liberty groups of a latch and a flip-flop, with the attributes each needs
SEQUENTIAL_KINDS = {"latch": ("data_in", "enable"), "ff": ("clocked_on", "next_state")}


class CellError(Exception):
    pass


@dataclass(frozen=True)
class SideState:
    """Side pin levels at the input's rising edge and at its falling edge."""

    rise: dict
    fall: dict

    def pins(self) -> list[str]:
        return list(self.rise)


@dataclass(frozen=True)
class EdgeState:
    """Side pin levels and stored values before a clock edge that give one output edge."""

    pins: dict
    held: dict


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    side_states: tuple[SideState, ...]
    held: dict
    edges: dict = field(default_factory=dict)
    middle: dict = field(default_factory=dict)
    current_source: bool = True

    @property
    def name(self) -> str:
        return f"{self.related_pin}_to_{self.pin}"

    @property
    def clocked(self) -> bool:
        """An edge-triggered arc, whose output edge follows its side pins and not its input edge."""
        return bool(self.edges)

    @property
    def clock_edge(self) -> str:
        """The input edge of an edge-triggered arc."""
        if self.timing_type not in CLOCK_EDGES:
            raise CellError(f"arc {self.name}: timing_type {self.timing_type} is not edge-triggered")
        return CLOCK_EDGES[self.timing_type]

    def output_edge(self, input_edge: str) -> str:
        """Output edge that an input edge gives on this arc."""
        if self.timing_sense == "positive_unate":
            return input_edge
        if self.timing_sense == "negative_unate":
            return "fall" if input_edge == "rise" else "rise"
        raise CellError(f"arc {self.name}: timing_sense {self.timing_sense} has no single output edge")


def side_levels(arc: Arc) -> dict[str, int]:
    """Side pin levels of the first side state that holds them through both edges."""
    for side in arc.side_states:
        if side.rise == side.fall:
            return dict(side.rise)
    raise CellError(f"arc {arc.name} has no side state that holds its side pins through both edges")


@dataclass(frozen=True)
class Statetable:
    inputs: tuple[str, ...]
    states: tuple[str, ...]
    rows: tuple[tuple[tuple[str, ...], tuple[str, ...], tuple[str, ...]], ...]

    def liberty_table(self) -> str:
        return ", ".join(" ".join(inputs) + " : " + " ".join(current) + " : " + " ".join(following) for inputs, current, following in self.rows)

    def next_state(self, inputs: dict[str, int], current: dict[str, int]) -> dict[str, int] | None:
        """The state that the first matching row gives, or None where no row matches."""
        for row_inputs, row_current, row_next in self.rows:
            if all(_matches(symbol, inputs[name]) for symbol, name in zip(row_inputs, self.inputs)) and all(
                _matches(symbol, current[name]) for symbol, name in zip(row_current, self.states)
            ):
                following = {}
                for symbol, name in zip(row_next, self.states):
                    if symbol == "N":
                        following[name] = current[name]
                    elif symbol in ("L", "H"):
                        following[name] = 1 if symbol == "H" else 0
                    else:
                        raise CellError(f"statetable next state '{symbol}' is not L, H or N")
                return following
        return None


def _matches(symbol: str, value: int) -> bool:
    if symbol == "-":
        return True
    if symbol in ("L", "H"):
        return value == (1 if symbol == "H" else 0)
    raise CellError(f"statetable symbol '{symbol}' is not L, H or -")


@dataclass(frozen=True)
class Cell:
    name: str
    footprint: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    clock_pins: tuple[str, ...]
    functions: dict
    storage: dict
    statetable: Statetable | None
    capacitance_states: dict
    arcs: tuple[Arc, ...]
    clock_gating: dict = field(default_factory=dict)
    liberty: bool = True
    sequential: dict = field(default_factory=dict)
    complements: dict = field(default_factory=dict)

    def stored_levels(self, state: dict[str, int]) -> dict[str, int]:
        """The level of every storage node in a state: its own value, or the opposite of the one it complements."""
        levels = {}
        for name in self.storage:
            if name in state:
                levels[name] = state[name]
            elif name in self.complements and self.complements[name] in state:
                levels[name] = 1 - state[self.complements[name]]
            else:
                raise CellError(f"{self.name}: the state {state} sets no level of the storage node {name}")
        return levels

    def evaluate(self, pin: str, values: dict[str, int]) -> int:
        return evaluate(self.functions[pin], values)

    def states(self) -> list[dict[str, int]]:
        """Every stable state: input vectors with each stored value the cell can hold there."""
        found = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            inputs = dict(zip(self.inputs, vector))
            names = self.statetable.states if self.statetable else ()
            for stored in itertools.product((0, 1), repeat=len(names)):
                current = dict(zip(names, stored))
                if self.statetable:
                    following = self.statetable.next_state(inputs, current)
                    if following is None or following != current:
                        continue
                state = {**inputs, **current}
                for output in self.outputs:
                    state[output] = self.evaluate(output, state)
                found.append(state)
        return found


TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[()!&|^*+']|[01])")


def evaluate(expression: str, values: dict[str, int]) -> int:
    """Value of a Liberty-style boolean expression (! ' & * | + ^, and 0 and 1)."""
    tokens = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CellError(f"cannot read '{expression}' at '{text[position:]}'")
        tokens.append(match.group(1))
        position = match.end()

    # Liberty binds XOR tighter than AND: A ^ B & C is (A ^ B) & C
    def parse_or(index):
        value, index = parse_and(index)
        while index < len(tokens) and tokens[index] in ("|", "+"):
            right, index = parse_and(index + 1)
            value = value | right
        return value, index

    def parse_and(index):
        value, index = parse_xor(index)
        while index < len(tokens) and tokens[index] in ("&", "*"):
            right, index = parse_xor(index + 1)
            value = value & right
        return value, index

    def parse_xor(index):
        value, index = parse_not(index)
        while index < len(tokens) and tokens[index] == "^":
            right, index = parse_not(index + 1)
            value = value ^ right
        return value, index

    def parse_not(index):
        if index >= len(tokens):
            raise CellError(f"'{expression}' ends early")
        if tokens[index] == "!":
            value, index = parse_not(index + 1)
            return 1 - value, index
        value, index = parse_atom(index)
        while index < len(tokens) and tokens[index] == "'":
            value, index = 1 - value, index + 1
        return value, index

    def parse_atom(index):
        token = tokens[index]
        if token == "(":
            value, index = parse_or(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise CellError(f"'{expression}' lacks a closing parenthesis")
            return value, index + 1
        if token in ("0", "1"):
            return int(token), index + 1
        if token not in values:
            raise CellError(f"'{expression}' names {token}, which has no value")
        return values[token], index + 1

    value, index = parse_or(0)
    if index != len(tokens):
        raise CellError(f"'{expression}' has extra text from '{tokens[index]}'")
    return value


def liberty_function(expression: str) -> str:
    """A function in Liberty's own operators."""
    return "(" + expression.replace("&", "*").replace("|", "+").replace(" ", "") + ")"


def _read_statetable(name: str, data: dict | None) -> Statetable | None:
    if data is None:
        return None
    rows = []
    for row in data["rows"]:
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(data["inputs"]) or len(parts[1]) != len(data["states"]) or len(parts[2]) != len(data["states"]):
            raise CellError(f"{name}: statetable row '{row}' does not fit its inputs and states")
        rows.append(tuple(tuple(part) for part in parts))
    return Statetable(tuple(data["inputs"]), tuple(data["states"]), tuple(rows))


def check_sequential(path: Path, cell: Cell) -> None:
    """One latch or ff group at most, with its two state variables and the attributes of its kind, and complements of storage nodes."""
    where = f"{path}: {cell.name}"
    if len(cell.sequential) > 1:
        raise CellError(f"{where} has both a latch and an ff group")
    for kind, group in cell.sequential.items():
        variables = group.get("variables")
        if not (isinstance(variables, list) and len(variables) == 2 and all(isinstance(name, str) and name for name in variables)):
            raise CellError(f"{where} {kind} group needs two state variables, not {variables!r}")
        missing = [key for key in SEQUENTIAL_KINDS[kind] if not isinstance(group.get(key), str)]
        if missing:
            raise CellError(f"{where} {kind} group lacks {missing[0]}")
        extra = sorted(set(group) - set(SEQUENTIAL_KINDS[kind]) - {"variables"})
        if extra:
            raise CellError(f"{where} {kind} group has the unknown key {extra[0]}")
    for name, complemented in cell.complements.items():
        if name not in cell.storage or complemented not in cell.storage:
            raise CellError(f"{where} complements {name} with {complemented}, which are not both storage nodes")


def check_clocked(path: Path, cell: Cell, arc: Arc) -> None:
    """An edge-triggered arc needs both output edges, each with side pins and stored values, and, where it has a current-source model, its middle's two nodes."""
    if not (arc.edges or arc.middle):
        return
    where = f"{path}: {cell.name} arc {arc.name}"
    if arc.timing_type not in CLOCK_EDGES:
        raise CellError(f"{where} has edges or a middle, but timing_type {arc.timing_type} is not edge-triggered")
    if set(arc.edges) != {"rise", "fall"}:
        raise CellError(f"{where} gives the output edges {sorted(arc.edges)}, not rise and fall")
    if arc.current_source and (set(arc.middle) != set(MIDDLE_NODES) or not all(isinstance(node, str) and node for node in arc.middle.values())):
        raise CellError(f"{where} middle = {arc.middle} does not name its {' and '.join(MIDDLE_NODES)} nodes")
    for edge, state in arc.edges.items():
        for pin, value in state.pins.items():
            if pin not in cell.inputs or pin == arc.related_pin or value not in (0, 1):
                raise CellError(f"{where} {edge} edge sets {pin} = {value}, which is no other input at 0 or 1")
        if set(state.held) != set(cell.storage):
            raise CellError(f"{where} {edge} edge sets the stored values of {sorted(state.held)}, not of every storage node {sorted(cell.storage)}")
        if any(value not in (0, 1) for value in state.held.values()):
            raise CellError(f"{where} {edge} edge sets a stored value other than 0 or 1")


def load_cells(path: Path | str = CELLS_FILE) -> dict[str, Cell]:
    """Read cells.toml; a missing key or an inconsistent entry is an error."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise CellError(f"{path}: {failure}") from None

    cells = {}
    for name, entry in data.items():
        try:
            arcs = tuple(
                Arc(
                    arc["related_pin"],
                    arc["pin"],
                    arc["timing_sense"],
                    arc["timing_type"],
                    tuple(SideState(dict(side["rise"]), dict(side["fall"])) for side in arc["side_states"]),
                    dict(arc.get("held", {})),
                    {edge: EdgeState(dict(state["pins"]), dict(state["held"])) for edge, state in arc.get("edges", {}).items()},
                    dict(arc.get("middle", {})),
                    arc.get("current_source", True),
                )
                for arc in entry["arc"]
            )
            sequential = {kind: dict(entry[kind]) for kind in SEQUENTIAL_KINDS if kind in entry}
            clock_gating = {key: entry[key] for key in entry if key.startswith("clock_gat")}
            cell = Cell(
                name=name,
                footprint=entry["footprint"],
                inputs=tuple(entry["inputs"]),
                outputs=tuple(entry["outputs"]),
                clock_pins=tuple(entry.get("clock_pins", ())),
                functions=dict(entry["functions"]),
                storage=dict(entry.get("storage", {})),
                statetable=_read_statetable(name, entry.get("statetable")),
                capacitance_states=dict(entry["capacitance_states"]),
                arcs=arcs,
                clock_gating=clock_gating,
                liberty=entry.get("liberty", True),
                sequential=sequential,
                complements=dict(entry.get("complements", {})),
            )
        except KeyError as missing:
            raise CellError(f"{path}: cell {name} lacks {missing}") from None

        # check pins and storage agree
        if not isinstance(cell.liberty, bool):
            raise CellError(f"{path}: {name} liberty = {cell.liberty!r} is not true or false")
        check_sequential(path, cell)
        for arc in cell.arcs:
            if arc.related_pin not in cell.inputs or arc.pin not in cell.outputs:
                raise CellError(f"{path}: {name} arc {arc.name} names a pin the cell lacks")
            for held in arc.held:
                if held not in cell.storage:
                    raise CellError(f"{path}: {name} arc {arc.name} holds {held}, which is no storage node")
            check_clocked(path, cell, arc)
            for side in arc.side_states:
                if set(side.rise) != set(side.fall):
                    raise CellError(f"{path}: {name} arc {arc.name} side state names other pins at the rise than at the fall")
                for pin, value in (*side.rise.items(), *side.fall.items()):
                    if pin not in cell.inputs or pin == arc.related_pin or value not in (0, 1):
                        raise CellError(f"{path}: {name} arc {arc.name} side state sets {pin} = {value}, which is no other input at 0 or 1")
        for pin in cell.inputs:
            if pin not in cell.capacitance_states:
                raise CellError(f"{path}: {name} gives no capacitance state for {pin}")
        cells[name] = cell
    return cells
