"""Channel-connected stages of a cell."""

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from zarc.cells import Arc, Cell, side_levels

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SIZE = re.compile(r"^([wl])=([0-9.eE+-]+)(u?)$", re.IGNORECASE)


# The feedback inverter of an open latch sits in series with a clock device that
# is off, so its gate's level does not move the stage's table; it is held low.
FEEDBACK_LEVEL = 0


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float

    @property
    def channel(self) -> tuple[str, str]:
        return self.drain, self.source


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    body: tuple[str, ...]

    def nodes(self) -> set[str]:
        found = set(self.ports)
        for transistor in self.transistors:
            found.update((transistor.drain, transistor.gate, transistor.source, transistor.bulk))
        return found


@dataclass(frozen=True)
class Component:
    """Transistors joined through source and drain, with the supplies as boundaries."""

    transistors: tuple[str, ...]
    nodes: frozenset[str]
    gates: frozenset[str]


@dataclass(frozen=True)
class Stage:
    """One component on an arc's path, with its switching input and its held gate inputs."""

    kind: str
    component: Component
    input: str
    output: str
    held: dict

    @property
    def name(self) -> str:
        return f"{self.kind} {self.input} to {self.output}"


def _size(field: str, source: str) -> tuple[str, float]:
    match = SIZE.match(field)
    if not match:
        raise StageError(f"{source}: cannot read the device size '{field}'")
    value = float(match.group(2))

    # the kit writes sizes in micro-units, so w=650000u is 0.65 um
    return match.group(1).lower(), value * 1e-6 if match.group(3) else value * 1e6


def read_subcircuit(netlist: Path | str, cell: str) -> Subcircuit:
    """A cell's subcircuit from the kit's netlist, with continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise StageError(f"netlist {path} does not exist")

    # join continuation lines
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    # find the subcircuit
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            start = number
            break
    if start is None:
        raise StageError(f"{path}: no subcircuit {cell}")
    ports = tuple(lines[start].split()[2:])

    body = []
    transistors = []
    for line in lines[start + 1 :]:
        if line.lower().startswith(".ends"):
            break
        if not line or line.startswith("*"):
            continue
        body.append(line)
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 8:
            raise StageError(f"{path}: {cell} holds '{line}', which is no four-terminal device instance")
        sizes = dict(_size(field, str(path)) for field in fields[6:])
        if set(sizes) != {"w", "l"}:
            raise StageError(f"{path}: {cell} device {fields[0]} lacks w or l")
        transistors.append(Transistor(fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], sizes["w"], sizes["l"]))
    else:
        raise StageError(f"{path}: subcircuit {cell} has no .ends")
    return Subcircuit(cell, ports, tuple(transistors), tuple(body))


def components(subcircuit: Subcircuit) -> list[Component]:
    """Channel-connected components, in the order of their first transistor."""
    parent: dict[str, str] = {}

    def find(node: str) -> str:
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # join each channel's inner nodes
    for transistor in subcircuit.transistors:
        inner = [node for node in transistor.channel if node not in SUPPLIES]
        for node in inner:
            find(node)
        if len(inner) == 2:
            parent[find(inner[0])] = find(inner[1])

    # group transistors by the root of their channel
    groups: dict[str, list[Transistor]] = {}
    for transistor in subcircuit.transistors:
        inner = [node for node in transistor.channel if node not in SUPPLIES]
        if not inner:
            raise StageError(f"{subcircuit.name}: device {transistor.name} joins two supplies")
        groups.setdefault(find(inner[0]), []).append(transistor)
    found = []
    for members in groups.values():
        nodes = frozenset(node for transistor in members for node in transistor.channel if node not in SUPPLIES)
        gates = frozenset(transistor.gate for transistor in members)
        found.append(Component(tuple(transistor.name for transistor in members), nodes, gates))
    return found


def held_levels(cell: Cell, arc: Arc) -> dict[str, int]:
    """Every node that the arc holds, by node name: side pins and storage nodes."""
    levels = side_levels(arc)
    for name, value in arc.held.items():
        levels[cell.storage[name]] = value
    return levels


def is_inverter(component: Component) -> bool:
    """A component of one gate input and one node: an inverter, however many fingers it has."""
    return len(component.gates) == 1 and len(component.nodes) == 1


def implied_levels(found: list[Component], levels: dict[str, int]) -> dict[str, int]:
    """The levels of held nodes, and of every node an inverter drives from a node with a level."""
    implied = dict(levels)
    changed = True
    while changed:
        changed = False
        for component in found:
            if not is_inverter(component):
                continue
            (gate,), (node,) = component.gates, component.nodes
            if gate in implied and node not in implied:
                implied[node] = 1 - implied[gate]
                changed = True
    return implied


def shortest_path(found: list[Component], source: str, target: str, where: str) -> tuple[list[int], list[str]]:
    """The shortest run of components from those that node source gates to the one that holds node target, with each one's output."""
    starts = [number for number, component in enumerate(found) if source in component.gates]
    goal = {number for number, component in enumerate(found) if target in component.nodes}
    previous: dict[int, int | None] = {number: None for number in starts}
    queue = deque(starts)
    end = None
    while queue:
        number = queue.popleft()
        if number in goal:
            end = number
            break
        for following, component in enumerate(found):
            if following not in previous and found[number].nodes & component.gates:
                previous[following] = number
                queue.append(following)
    if end is None:
        raise StageError(f"{where}: no chain of components leads from {source} to {target}")
    path = [end]
    while previous[path[-1]] is not None:
        path.append(previous[path[-1]])
    path.reverse()

    # name each component's output
    outputs = []
    for position, number in enumerate(path[:-1]):
        joins = sorted(found[number].nodes & found[path[position + 1]].gates)
        if len(joins) != 1:
            raise StageError(f"{where}: stage {position} after {source} meets the next one at {joins or 'no node'}, not at one node")
        outputs.append(joins[0])
    return path, outputs + [target]


def chain(subcircuit: Subcircuit, cell: Cell, arc: Arc) -> list[Stage]:
    """The shortest chain of components from the arc's input pin to its output pin.

    A gate of a stage that is neither the stage's input nor held by the arc takes
    its level from an inverter that a held node drives, such as a latch's internal
    clock. A gate that a later stage of the chain drives is the feedback of a latch
    that the side state has opened, and is held at FEEDBACK_LEVEL.

    Where the arc has a middle, the chain runs to the middle's input and on from
    its output, and the middle itself is no stage. The stage that drives the
    driver's gate must be a component, since the driver's Miller current loads it.

    """
    found = components(subcircuit)
    levels = implied_levels(found, held_levels(cell, arc))
    where = f"{cell.name} {arc.name}"

    # find the components, before and after the middle
    if arc.middle:
        front, front_outputs = shortest_path(found, arc.related_pin, arc.middle["input"], where)
        back, back_outputs = shortest_path(found, arc.middle["output"], arc.pin, where)
        if len(back) < 2:
            raise StageError(f"{where}: the middle would drive the driver's gate, which must be a component's output")
        path, outputs = front + back, front_outputs + back_outputs
        inputs = [arc.related_pin] + front_outputs[:-1] + [arc.middle["output"]] + back_outputs[:-1]
    else:
        path, outputs = shortest_path(found, arc.related_pin, arc.pin, where)
        inputs = [arc.related_pin] + outputs[:-1]
    if len(path) < 2:
        raise StageError(f"{where}: a single-stage chain has no receiver apart from its driver")

    # name each stage's held gates
    stages = []
    for position, number in enumerate(path):
        component = found[number]
        input_node, output = inputs[position], outputs[position]
        held = {}
        for gate in sorted(component.gates - {input_node}):
            if gate in levels:
                held[gate] = levels[gate]
            elif gate in outputs[position + 1 :]:
                held[gate] = FEEDBACK_LEVEL
            else:
                raise StageError(f"{where}: gate input {gate} of the stage {input_node} to {output} is neither a side pin, a held storage node, a node an inverter drives from them, nor a later stage's output")
        kind = "receiver" if position == 0 else "driver" if position == len(path) - 1 else "inner"
        stages.append(Stage(kind, component, input_node, output, held))
    return stages


def middle_position(stages: list[Stage], arc: Arc) -> int | None:
    """The number of stages before an arc's middle, or None where it has none."""
    if not arc.middle:
        return None
    for position, stage in enumerate(stages):
        if stage.output == arc.middle["input"]:
            return position + 1
    raise StageError(f"arc {arc.name}: no stage ends at the middle's input {arc.middle['input']}")


def exposed_name(cell: str) -> str:
    return f"{cell}__exposed"


def write_exposed(subcircuit: Subcircuit, nodes: list[str], folder: Path | str) -> Path:
    """A copy of the subcircuit with internal nodes brought out as ports after the cell's own."""
    inner = sorted(set(nodes) - set(subcircuit.ports))
    missing = [node for node in inner if node not in subcircuit.nodes()]
    if missing:
        raise StageError(f"{subcircuit.name} has no node {missing[0]} to bring out")
    name = exposed_name(subcircuit.name)
    text = "\n".join(
        [
            f"* {subcircuit.name} with {', '.join(inner) or 'no node'} brought out, written by zarc.csm.stages",
            f".subckt {name} {' '.join(subcircuit.ports + tuple(inner))}",
            *subcircuit.body,
            ".ends",
            "",
        ]
    )
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"

    # an unchanged copy keeps its time stamp, so the cache keys of its decks stay put
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path
