"""Behavioural subcircuits of the models."""

import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zarc.cells import Arc, Cell
from zarc.csm.clocked import ClockedModel
from zarc.csm.middle import Middle
from zarc.csm.model import EDGES, CsmModel
from zarc.thresholds import Thresholds

GROUND = "VGND"

# Nodes that hold a state of the model, not a voltage of the cell, are read
# against the deck's ground, since a B source pays for every node it reads.
STATE = "0"
PROGRAM = "zarc export (src/zarc/export/subcircuit.py)"

# Table2D holds its last output where an input leaves the table, where zarc's own
# lookup extends the edge cell, so each axis gains a point this far out on both sides.
EXTENSION_V = 1.8

# each voltage's rate of change is read as the current of its copy into this capacitor
SENSE_CAPACITANCE = 1e-15

# table2D returns the bilinear value but takes its slopes from an essentially
# non-oscillatory fit of the table, and the slope in the output voltage can vanish at
# points that the operating-point iteration visits. Each node that a table drives
# inside the subcircuit therefore leaks to VGND through this resistance, which draws
# under 2 nA at each corner's supply.
LEAK_RESISTANCE = 1e9

# The input's direction is a node that a rising input drives to 1 and a falling one
# to 0 within about a ps once it moves at 1 V/ns, and that holds between edges. A
# weak pull towards the edge that the input's level allows next sets it at DC.
DIRECTION_CAPACITANCE = 1e-15
DIRECTION_GAIN = 1e-3
DIRECTION_SLOPE = 1e9
DIRECTION_PULL = 1e-9

# The middle's trigger steps within about 10 mV of its threshold, and a peak
# detector holds it once the clock edge has passed. The detector's leak gives it a
# DC path and lets it fall back only after a ms. Its time constant is far below
# ngspice's steps, where trapezoidal integration overshoots and the detector keeps
# the overshoot, so what it sends on is clamped at 1.
TRIGGER_WIDTH_V = 0.005
HOLD_CAPACITANCE = 1e-15
HOLD_GAIN = 0.1
HOLD_RESISTANCE = 1e12

# Timers hold a time in ns as a voltage: a current of TIMER_CAPACITANCE * 1e9 A
# while they run, into a capacitor of that size with the detector's leak.
TIMER_CAPACITANCE = 1e-15
TIMER_CURRENT = TIMER_CAPACITANCE * 1e9


class ExportError(Exception):
    pass


@dataclass(frozen=True)
class Weighted:
    """A capacitance from node first to node second, piecewise linear in the voltage of node control.

    Each set of values counts with the weight of its expression; the weights of one
    element add up to 1.
    """

    first: str
    second: str
    control: str
    breakpoints: tuple[float, ...]
    sets: tuple[tuple[str, tuple[float, ...]], ...]


@dataclass
class Exported:
    """A subcircuit's text, its name and ports, and its table files by name."""

    name: str
    ports: tuple[str, ...]
    text: str
    tables: dict[str, str] = field(default_factory=dict)


def subcircuit_name(cell: str, arc: str, corner: str) -> str:
    return f"zarc_{cell}__{arc}__{corner}"


def receiver_name(cell: str, pin: str, corner: str) -> str:
    return f"zarc_{cell}__{pin}_receiver__{corner}"


def extended(axis: np.ndarray) -> np.ndarray:
    return np.concatenate(([axis[0] - EXTENSION_V], axis, [axis[-1] + EXTENSION_V]))


def table_text(table, what: str) -> str:
    """A table2D file of a stage's current I(vin, vout) in A, each axis extended linearly by EXTENSION_V.

    The file gives the vin points, then the vout points, then one row of currents
    for each vout point.
    """
    vin, vout = (np.asarray(axis, dtype=float) for axis in table.axes)
    values = np.asarray(table.values, dtype=float)
    if values.shape != (vin.size, vout.size) or vin.size < 2 or vout.size < 2:
        raise ExportError(f"{what}: a table of shape {values.shape} on axes of {vin.size} and {vout.size} points")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ExportError(f"{what}: the table holds a value that is not finite")
    if not (np.all(np.diff(vin) > 0) and np.all(np.diff(vout) > 0)):
        raise ExportError(f"{what}: the table's axes do not increase")

    # extend each axis by its edge cell's slope
    grid = np.pad(values, 1)
    grid[0, 1:-1] = values[0] - (values[1] - values[0]) * EXTENSION_V / (vin[1] - vin[0])
    grid[-1, 1:-1] = values[-1] + (values[-1] - values[-2]) * EXTENSION_V / (vin[-1] - vin[-2])
    grid[:, 0] = grid[:, 1] - (grid[:, 2] - grid[:, 1]) * EXTENSION_V / (vout[1] - vout[0])
    grid[:, -1] = grid[:, -2] + (grid[:, -2] - grid[:, -3]) * EXTENSION_V / (vout[-1] - vout[-2])
    vin, vout = extended(vin), extended(vout)
    lines = [f"* {what}: I(vin, vout) in A, written by {PROGRAM}", str(vin.size), str(vout.size)]
    lines.append(" ".join(f"{value:.12g}" for value in vin))
    lines.append(" ".join(f"{value:.12g}" for value in vout))
    lines += [" ".join(f"{value:.12g}" for value in grid[:, column]) for column in range(vout.size)]
    return "\n".join(lines) + "\n"


def table_name(text: str) -> str:
    """A table file's name, a hash of its contents."""
    return f"{hashlib.sha256(text.encode()).hexdigest()[:20]}.table"


def pwl(node: str, breakpoints: tuple[float, ...], values: tuple[float, ...]) -> str:
    pairs = ", ".join(f"{voltage:.6g}, {value:.9g}" for voltage, value in zip(breakpoints, values))
    return f"pwl(v({node}, {GROUND}), {pairs})"


def capacitance_line(name: str, element: Weighted, rate: str) -> str:
    """A B source whose current from first to second is C(v(control)) times rate, the expression of d(v(first) - v(second))/dt."""
    for _, values in element.sets:
        if len(values) != len(element.breakpoints) or not all(math.isfinite(value) for value in values):
            raise ExportError(f"capacitance {name}: {len(values)} values that are not all finite for {len(element.breakpoints)} breakpoints")
    terms = " + ".join(f"{weight} * {pwl(element.control, element.breakpoints, values)}" for weight, values in element.sets)
    return f"b{name} {element.first} {element.second} i = ({terms}) * {rate}"


class Writer:
    """The lines of one subcircuit body and the tables it reads."""

    def __init__(self, name: str, ports: list[str]):
        self.name = name
        self.ports = tuple(ports)
        self.lines: list[str] = []
        self.tables: dict[str, str] = {}
        self.rates: dict[tuple[str, str], str] = {}
        self.count = 0

    def table(self, table, input_node: str, output_node: str, what: str) -> None:
        """A table2D source of a stage's current into its output node, which names its table file without a folder, with a leak to VGND where that node is internal."""
        text = table_text(table, what)
        file = table_name(text)
        self.tables[file] = text
        self.count += 1
        model = f"{self.name}_table{self.count}"
        self.lines += [
            f"a{self.count} %vd({input_node} {GROUND}) %vd({output_node} {GROUND}) %id({GROUND} {output_node}) {model}",
            f'.model {model} table2d (offset=0 gain=1 order=2 file="{file}")',
        ]
        if output_node not in self.ports:
            self.lines.append(f"rleak{self.count} {output_node} {GROUND} {LEAK_RESISTANCE:g}")

    def rate(self, first: str, second: str) -> str:
        """The expression of d(v(first) - v(second))/dt, the current of a copy of that voltage into a small capacitor.

        ngspice integrates the capacitor itself, where ddt() in a B source held the
        solver at steps of 1e-24 s.
        """
        key = (first, second)
        if key not in self.rates:
            number = len(self.rates) + 1
            self.lines += [
                f"erate{number} rate{number} {GROUND} {first} {second} 1",
                f"vrate{number} rate{number} sensed{number} 0",
                f"crate{number} sensed{number} {GROUND} {SENSE_CAPACITANCE:g}",
            ]
            self.rates[key] = f"i(vrate{number}) / {SENSE_CAPACITANCE:g}"
        return self.rates[key]

    def capacitance(self, element: Weighted) -> None:
        self.count += 1
        self.lines.append(capacitance_line(f"c{self.count}", element, self.rate(element.first, element.second)))

    def direction(self, pin: str, node: str, vdd: float) -> None:
        """A node at 1 after the pin rises and at 0 after it falls."""
        slope = f"{self.rate(pin, GROUND)} / {DIRECTION_SLOPE:g}"
        self.lines += [
            f"c{node} {node} {GROUND} {DIRECTION_CAPACITANCE:g}",
            f"b{node} {GROUND} {node} i = {DIRECTION_GAIN:g} * (max({slope}, 0) * (1 - v({node}, {GROUND})) - max(-{slope}, 0) * v({node}, {GROUND}))"
            f" + {DIRECTION_PULL:g} * ((1 - v({pin}, {GROUND}) / {vdd:g}) - v({node}, {GROUND}))",
        ]


def chain_elements(model: CsmModel, input_pin: str, nodes: list[str], weights: list[tuple[str, str]]) -> tuple[list[tuple[int, str, str]], list[Weighted]]:
    """The table sources and capacitances of a chain from input_pin through nodes.

    weights pairs an expression with the input edge whose capacitances it weighs.
    """
    sources, elements = [], []
    first = model.capacitances[weights[0][1]]
    breakpoints = tuple(first.breakpoints)
    for _, edge in weights:
        if tuple(model.capacitances[edge].breakpoints) != breakpoints:
            raise ExportError(f"{model.cell} {model.arc}: the capacitances of both edges must share their breakpoints")
    elements.append(Weighted(input_pin, GROUND, input_pin, breakpoints, tuple((weight, tuple(model.capacitances[edge].input)) for weight, edge in weights)))
    count = len(model.stages)
    for position in range(count):
        before = input_pin if position == 0 else nodes[position - 1]
        sources.append((position, before, nodes[position]))
        miller = tuple((weight, tuple(model.capacitances[edge].miller[position])) for weight, edge in weights)
        own = tuple((weight, tuple(model.capacitances[edge].node[position] if position < count - 1 else model.capacitances[edge].output)) for weight, edge in weights)
        elements.append(Weighted(nodes[position], before, nodes[position], breakpoints, miller))
        elements.append(Weighted(nodes[position], GROUND, nodes[position], breakpoints, own))
    return sources, elements


def export_model(model, cell: Cell, arc: Arc, ports: list[str], thresholds: Thresholds) -> Exported:
    """A subcircuit with the cell's own ports, and the table files it reads from its own folder.

    A chain's capacitances follow the direction of its input's last edge. A
    flip-flop's front and back follow the output edge that its side pins give, and
    its middle steps through a delay and a first-order lag that follow the slew of
    the CLK stage's output, read at the library's thresholds.
    """
    for pin in (arc.related_pin, arc.pin, GROUND):
        if pin not in ports:
            raise ExportError(f"{cell.name}: port {pin} is not among the cell's ports {' '.join(ports)}")
    name = subcircuit_name(cell.name, arc.name, model.corner)
    writer = Writer(name, ports)
    if isinstance(model, ClockedModel):
        clocked_body(writer, model, arc, thresholds)
    elif isinstance(model, CsmModel):
        chain_body(writer, model, arc)
    else:
        raise ExportError(f"{cell.name} {arc.name}: a model of kind {type(model).__name__} has no export")
    header = [
        f"* {cell.name} {arc.name} at {model.corner}, the current-source model as a behavioural subcircuit, written by {PROGRAM}",
        f".subckt {name} {' '.join(ports)}",
    ]
    text = "\n".join(header + writer.lines + [f".ends {name}"]) + "\n"
    return Exported(name, tuple(ports), text, writer.tables)


def chain_body(writer: Writer, model: CsmModel, arc: Arc) -> None:
    """Each stage's table and capacitances from the input pin to the output pin."""
    nodes = [f"stage{position}" for position in range(len(model.stages) - 1)] + [arc.pin]
    writer.direction(arc.related_pin, "direction", model.vdd)
    weights = [("v(direction, VGND)", "rise"), ("(1 - v(direction, VGND))", "fall")]
    sources, elements = chain_elements(model, arc.related_pin, nodes, weights)
    for position, before, node in sources:
        writer.table(model.tables[position], before, node, f"{model.cell} {model.arc} stage {position}")
    for element in elements:
        writer.capacitance(element)


def deciding_pin(arc: Arc) -> tuple[str, int]:
    """The side pin whose level picks a flip-flop's output edge, and its level for a rising output."""
    rise, fall = arc.edges["rise"].pins, arc.edges["fall"].pins
    differing = [pin for pin in rise if rise[pin] != fall.get(pin)]
    if len(differing) != 1:
        raise ExportError(f"arc {arc.name}: {len(differing)} side pins tell the output edges apart, where one must")
    return differing[0], int(rise[differing[0]])


def clocked_front(writer: Writer, model: ClockedModel, arc: Arc) -> None:
    """A flip-flop's CLK stage into node middle_in, with the capacitances of the side state that its deciding pin gives."""
    pin, level = deciding_pin(arc)
    vdd = model.vdd
    rising = f"v({pin}, {GROUND}) / {vdd:g}" if level == 1 else f"(1 - v({pin}, {GROUND}) / {vdd:g})"
    writer.lines.append(f"brising rising {STATE} v = {rising}")
    writer.lines.append(f"rrising rising {STATE} 1e9")

    # the receiver of each output edge's side state, by the clock's direction
    fronts = {edge: model.receiver(edge) for edge in EDGES}
    if not np.array_equal(fronts["rise"].tables[0].values, fronts["fall"].tables[0].values):
        raise ExportError(f"{model.cell} {model.arc}: the receivers of both output edges have different tables")
    writer.direction(arc.related_pin, "direction", vdd)
    weights = []
    for output_edge, side in (("rise", "v(rising)"), ("fall", "(1 - v(rising))")):
        weights += [(f"{side} * v(direction, VGND)", (output_edge, "rise")), (f"{side} * (1 - v(direction, VGND))", (output_edge, "fall"))]
    writer.table(fronts["rise"].tables[0], arc.related_pin, "middle_in", f"{model.cell} {model.arc} receiver")
    for element in front_elements(fronts, arc.related_pin, weights):
        writer.capacitance(element)


def clocked_body(writer: Writer, model: ClockedModel, arc: Arc, thresholds: Thresholds) -> None:
    """The CLK stage, the middle and the chain after it."""
    vdd = model.vdd
    clocked_front(writer, model, arc)

    # the middle: a trigger held from the clock edge, a timer from it, and the slew of its input
    middle = model.middle
    edge = middle.input_edge
    trigger = thresholds.input_pct(edge) / 100 * vdd
    writer.lines += held_lines("held", passed("middle_in", trigger, edge))
    writer.lines += timer_lines("age", "min(v(held), 1)")
    slew_lines(writer, middle, thresholds, vdd)

    # rise along each edge's lag once its delay has passed
    levels = {}
    for output_edge in EDGES:
        table = middle.table(output_edge)
        delay = slew_pwl(table.slews, table.delays, f"{model.cell} {model.arc} middle delay, output {output_edge}")
        lag = slew_pwl(table.slews, table.lags, f"{model.cell} {model.arc} middle lag, output {output_edge}")
        lagged = f"(1 - exp(-max(v(age) - {delay}, 0) / max({lag}, {min(table.lags) * 1e9:.9g})))"
        levels[output_edge] = f"({table.start:.9g} + {table.end - table.start:.9g} * {lagged})"
    writer.lines.append(f"bmiddle middle_out {GROUND} v = v(rising) * {levels['rise']} + (1 - v(rising)) * {levels['fall']}")

    # the chain after the middle, by the output edge
    back = model.back
    nodes = [f"stage{position}" for position in range(len(back.stages) - 1)] + [arc.pin]
    sources, elements = chain_elements(back, "middle_out", nodes, [("v(rising)", "rise"), ("(1 - v(rising))", "fall")])
    for position, before, node in sources:
        writer.table(back.tables[position], before, node, f"{model.cell} {model.arc} stage {position + 2}")
    for element in elements[1:]:
        writer.capacitance(element)


def passed(node: str, level: float, edge: str) -> str:
    """An expression that steps from 0 to 1 within about 10 mV as the node passes level in the direction of edge."""
    sense = f"({level:g} - v({node}, {GROUND}))" if edge == "fall" else f"(v({node}, {GROUND}) - {level:g})"
    return f"0.5 * (1 + tanh({sense} / {TRIGGER_WIDTH_V:g}))"


def held_lines(node: str, source: str) -> list[str]:
    """A peak detector that follows source up and holds it."""
    return [
        f"c{node} {node} {STATE} {HOLD_CAPACITANCE:g}",
        f"r{node} {node} {STATE} {HOLD_RESISTANCE:g}",
        f"b{node} {STATE} {node} i = {HOLD_GAIN:g} * max({source} - v({node}), 0)",
    ]


def timer_lines(node: str, running: str) -> list[str]:
    """A timer whose voltage grows by 1 V a ns while the expression running is 1."""
    return [
        f"c{node} {node} {STATE} {TIMER_CAPACITANCE:g}",
        f"r{node} {node} {STATE} {HOLD_RESISTANCE:g}",
        f"b{node} {STATE} {node} i = {TIMER_CURRENT:g} * {running}",
    ]


def window(node: str, low: float, high: float) -> str:
    """A pwl() that is 1 while the node lies between two levels and 0 outside, ramping from TRIGGER_WIDTH_V below each level to TRIGGER_WIDTH_V above it."""
    half = TRIGGER_WIDTH_V
    points = [(low - 10.0, 0.0), (low - half, 0.0), (low + half, 1.0), (high - half, 1.0), (high + half, 0.0), (high + 10.0, 0.0)]
    return f"pwl(v({node}, {GROUND}), {', '.join(f'{level:.9g}, {value:g}' for level, value in points)})"


def slew_lines(writer: Writer, middle: Middle, thresholds: Thresholds, vdd: float) -> None:
    """Node slew, the slew of the middle's input in ns as far as the edge has shown it.

    Timer span runs while the input lies between the slew thresholds. Until the
    input passes its last slew threshold, span less the timer from the trigger is
    the early part of the edge, from its first slew threshold to the trigger, and
    the slew is span, or the early part scaled to the whole span, whichever is
    larger. A short delay can end before the edge does. On the middle decks of both
    flip-flops at tt, the early part scaled to the span came within 16% of the
    whole slew, where the span at the trigger is about half of it.

    Once the middle has stepped and settled, nothing reads the slew, so span need
    not stop when the clock falls.
    """
    edge = middle.input_edge
    lower, upper = (share / 100 * vdd for share in thresholds.slew_pct(edge))
    trigger = thresholds.input_pct(edge) / 100 * vdd
    derate = thresholds.slew_derate_from_library
    if not (lower < trigger < upper and derate > 0):
        raise ExportError(f"the middle is timed from {trigger:g} V, which must lie between its slew thresholds {lower:g} V and {upper:g} V, with a positive slew derate, not {derate:g}")
    first, last = (upper, lower) if edge == "fall" else (lower, upper)
    scale = (upper - lower) / abs(trigger - first)
    before = window("middle_in", last, 2 * vdd) if edge == "fall" else window("middle_in", -vdd, last)
    writer.lines += [
        *timer_lines("span", window("middle_in", lower, upper)),
        f"bslew slew {STATE} v = (v(span) + {before} * max({scale:.9g} * (v(span) - v(age)) - v(span), 0)) / {derate:g}",
    ]


def slew_pwl(slews: tuple, values: tuple, what: str) -> str:
    """A B source's pwl() of a middle table's values in ns against the slew node in ns.

    It holds the fastest slew's value down to 0, as the model does, and extends
    the last interval past the slowest slew, where the model has no value.
    """
    points = [(0.0, values[0] * 1e9)] + [(slew * 1e9, value * 1e9) for slew, value in zip(slews, values)]
    written = [(f"{slew:.9g}", f"{value:.9g}") for slew, value in points]
    if not all(float(later[0]) > float(earlier[0]) for earlier, later in zip(written, written[1:])):
        raise ExportError(f"{what}: slews {', '.join(slew for slew, _ in written[1:])} ns do not ascend as written")
    return f"pwl(v(slew), {', '.join(f'{slew}, {value}' for slew, value in written)})"


def front_elements(fronts: dict[str, CsmModel], pin: str, weights: list[tuple[str, tuple[str, str]]]) -> list[Weighted]:
    """The receiver's pin, Miller and output capacitances, weighted by output edge and clock direction."""
    breakpoints = tuple(fronts["rise"].capacitances["rise"].breakpoints)
    found = []
    for name, first, second in (("input", pin, GROUND), ("miller", "middle_in", pin), ("output", "middle_in", GROUND)):
        sets = []
        for weight, (output_edge, input_edge) in weights:
            values = fronts[output_edge].capacitances[input_edge]
            if tuple(values.breakpoints) != breakpoints:
                raise ExportError(f"{fronts[output_edge].cell}: the receiver's capacitances must share their breakpoints")
            chosen = {"input": values.input, "miller": values.miller[0], "output": values.output}[name]
            sets.append((weight, tuple(chosen)))
        control = pin if name == "input" else "middle_in"
        found.append(Weighted(first, second, control, breakpoints, tuple(sets)))
    return found


def chain_receiver(writer: Writer, model: CsmModel, pin: str) -> None:
    """A chain's first stage from its input pin into node stage0, as zarc's solver loads a far end with it.

    The stage after it is not written, so its Miller coupling counts to ground, where
    that stage's node stays near its rail while the pin swings.
    """
    writer.direction(pin, "direction", model.vdd)
    weights = [("v(direction, VGND)", "rise"), ("(1 - v(direction, VGND))", "fall")]
    breakpoints = tuple(model.capacitances["rise"].breakpoints)
    if tuple(model.capacitances["fall"].breakpoints) != breakpoints:
        raise ExportError(f"{model.cell} {model.arc}: the capacitances of both edges must share their breakpoints")

    # take each edge's pin, Miller and node capacitances
    inputs, millers, nodes = [], [], []
    for weight, edge in weights:
        values = model.capacitances[edge]
        own = np.add(values.node[0], values.miller[1]) if values.node else np.asarray(values.output)
        inputs.append((weight, tuple(values.input)))
        millers.append((weight, tuple(values.miller[0])))
        nodes.append((weight, tuple(float(value) for value in own)))
    writer.table(model.tables[0], pin, "stage0", f"{model.cell} {model.arc} receiver")
    for element in (Weighted(pin, GROUND, pin, breakpoints, tuple(inputs)), Weighted("stage0", pin, "stage0", breakpoints, tuple(millers)), Weighted("stage0", GROUND, "stage0", breakpoints, tuple(nodes))):
        writer.capacitance(element)


def export_receiver(model, cell: Cell, arc: Arc, ports: list[str]) -> Exported:
    """A subcircuit with the cell's own ports that holds only the first stage of the arc that starts at its input pin.

    It loads a wire's far end as the receiver of zarc's solver does. A flip-flop's
    CLK stage takes the capacitances of the side state that its D pin gives.
    """
    for pin in (arc.related_pin, GROUND):
        if pin not in ports:
            raise ExportError(f"{cell.name}: port {pin} is not among the cell's ports {' '.join(ports)}")
    name = receiver_name(cell.name, arc.related_pin, model.corner)
    writer = Writer(name, ports)
    if isinstance(model, ClockedModel):
        clocked_front(writer, model, arc)
    elif isinstance(model, CsmModel):
        chain_receiver(writer, model, arc.related_pin)
    else:
        raise ExportError(f"{cell.name} {arc.name}: a model of kind {type(model).__name__} has no receiver")
    header = [
        f"* {cell.name} pin {arc.related_pin} at {model.corner}, the first stage of {arc.name} as a receiver, written by {PROGRAM}",
        f".subckt {name} {' '.join(ports)}",
    ]
    text = "\n".join(header + writer.lines + [f".ends {name}"]) + "\n"
    return Exported(name, tuple(ports), text, writer.tables)


SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)(?:\s+params:.*)?$", re.IGNORECASE | re.MULTILINE)


def check_ports(text: str, name: str, ports: list[str]) -> None:
    """A subcircuit's port list must be the cell's, in the cell's order."""
    for found in SUBCKT_LINE.finditer(text):
        if found.group(1) != name:
            continue
        written = found.group(2).split()
        if written != list(ports):
            raise ExportError(f"subcircuit {name} has ports {' '.join(written)}, where the cell has {' '.join(ports)}")
        return
    raise ExportError(f"no subcircuit {name} in the text")


def write_exported(exported: Exported, folder: Path) -> Path:
    """The subcircuit file and its tables, each table under its hash."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in exported.tables.items():
        path = folder / file
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
    path = folder / f"{exported.name}.sp"
    path.write_text(exported.text)
    return path
