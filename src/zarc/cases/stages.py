"""Stage cases and their transistor-level references."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zarc.cells import Arc, Cell, CellError, side_levels
from zarc.kit import Kit, read_kit_arc, read_subcircuit_ports
from zarc.measure import MeasureError, charge_over_swing, delay, slew
from zarc.raw import Plot
from zarc.runner import Deck, fill
from zarc.stimulus import SUPPLY_NODES, Point, Schedule as RampSchedule, full_ramp, input_ramps, level, on_step, pwl, schedule
from zarc.wire.ladder import DEFAULT_SEGMENTS, MIN_SEGMENTS, WIRE_CLASSES, Ladder, ladder

# references run at the architecture's 2 ps maximum step; each edge gets a fixed
# settling time and one that grows with the largest wire capacitance of its deck
MAX_STEP_NS = 0.002
LEAD_NS = 0.1
SETTLE_NS = 1.5
SETTLE_NS_PER_PF = 25.0
CASES_PER_DECK = 6
# a playback's PWL source gives this many time and value pairs on each line
PAIRS_PER_LINE = 8
SETTLED_SHARE = 0.1

FIGURES = ("cell_delay", "wire_delay", "stage_delay", "output_slew", "far_slew")


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Wire:
    wire_class: str
    length_um: float
    segments: int


@dataclass(frozen=True)
class StageCase:
    """A cell under test driven by an upstream cell's wire tail, driving a wire into a receiver pin."""

    name: str
    upstream_cell: str
    upstream_arc: str
    input_slew: float
    upstream_wire: Wire
    cell: str
    arc: str
    side_pins: dict
    wire: Wire
    receiver_cell: str
    receiver_pin: str
    receiver_side_pins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Reference:
    """Transistor-level figures of one case and output edge, in seconds."""

    case: str
    edge: str
    input_edge: str
    input_slew: float
    cell_delay: float
    wire_delay: float
    stage_delay: float
    output_slew: float
    far_slew: float

    def figure(self, name: str) -> float:
        return getattr(self, name)


def read_wire(data: dict, where: str) -> Wire:
    """A wire of a case, checked against its class without reading the LEF."""
    try:
        wire_class, length, segments = data["class"], float(data["length_um"]), data.get("segments", DEFAULT_SEGMENTS)
    except KeyError as missing:
        raise CaseError(f"{where} lacks {missing}") from None
    except (TypeError, ValueError) as failure:
        raise CaseError(f"{where}: {failure}") from None
    if wire_class not in WIRE_CLASSES:
        raise CaseError(f"{where}: unknown wire class {wire_class!r}")
    chosen = WIRE_CLASSES[wire_class]
    if not chosen.shortest_um <= length <= chosen.longest_um:
        raise CaseError(f"{where}: {length:g} um lies outside the {wire_class} range of {chosen.shortest_um:g} to {chosen.longest_um:g} um")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < MIN_SEGMENTS:
        raise CaseError(f"{where}: segments = {segments!r} must be a whole number of at least {MIN_SEGMENTS}")
    return Wire(wire_class, length, segments)


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{where}: {value!r} is not a number")
    return float(value)


def read_case(path: Path | str, cells: dict[str, Cell]) -> StageCase:
    """One case file; a missing key, an unknown cell, arc or pin, or side pins against the arc are errors."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise CaseError(f"{path}: {failure}") from None
    unknown = set(data) - {"upstream", "cell", "wire", "receiver"}
    if unknown:
        raise CaseError(f"{path}: unknown table {sorted(unknown)[0]}")
    try:
        upstream, under_test, receiver = data["upstream"], data["cell"], data["receiver"]
        if not all(isinstance(table, dict) for table in (upstream, under_test, receiver, data["wire"], upstream["wire"], under_test["side_pins"], receiver.get("side_pins", {}))):
            raise CaseError(f"{path}: upstream, upstream.wire, cell, cell.side_pins, wire, receiver and receiver.side_pins must be tables")
        case = StageCase(
            name=path.stem,
            upstream_cell=upstream["cell"],
            upstream_arc=upstream["arc"],
            input_slew=_number(upstream["input_slew_ns"], f"{path} input_slew_ns"),
            upstream_wire=read_wire(upstream["wire"], f"{path} [upstream.wire]"),
            cell=under_test["name"],
            arc=under_test["arc"],
            side_pins=dict(under_test["side_pins"]),
            wire=read_wire(data["wire"], f"{path} [wire]"),
            receiver_cell=receiver["cell"],
            receiver_pin=receiver["pin"],
            receiver_side_pins=dict(receiver.get("side_pins", {})),
        )
    except KeyError as missing:
        raise CaseError(f"{path} lacks {missing}") from None

    # check cells, arcs and pins
    if not (math.isfinite(case.input_slew) and case.input_slew > 0):
        raise CaseError(f"{path}: input_slew_ns = {case.input_slew} must be positive")
    for name in (case.upstream_cell, case.cell, case.receiver_cell):
        if name not in cells:
            raise CaseError(f"{path}: cells.toml does not describe {name}")
    # The reference's windows take the source's rise as the input's rise, so the
    # upstream arc must follow its input's edge.
    upstream_arc = find_arc(cells[case.upstream_cell], case.upstream_arc, path)
    if upstream_arc.clocked or upstream_arc.output_edge("rise") != "rise":
        raise CaseError(f"{path}: the upstream arc {case.upstream_cell} {case.upstream_arc} does not follow its input's edge")
    arc = find_arc(cells[case.cell], case.arc, path)
    if arc.clocked:
        first_edge = output_edge(arc, case.side_pins, path)
    elif case.side_pins != side_levels(arc):
        raise CaseError(f"{path}: side pins {case.side_pins} are not the arc's held side state {side_levels(arc)}")
    else:
        first_edge = arc.output_edge("rise")

    # check the receiver's side state, and that an edge-triggered receiver sees its clock edge first
    receiver = cells[case.receiver_cell]
    receiving = receiver_arc(receiver, case.receiver_pin, path)
    receiver_levels(receiver, receiving, case.receiver_side_pins, path)
    if receiving.clocked and first_edge != receiving.clock_edge:
        raise CaseError(f"{path}: the far end's first edge is a {first_edge}, so {case.receiver_pin} of {case.receiver_cell} would start past its {receiving.clock_edge} edge, where the stored values of its side state do not hold")
    return case


def output_edge(arc: Arc, side_pins: dict, where) -> str:
    """The output edge that an edge-triggered arc's side pins give at its clock edge."""
    for edge, state in arc.edges.items():
        if state.pins == side_pins:
            return edge
    raise CaseError(f"{where}: side pins {side_pins} give no output edge of {arc.name}, whose edges set {', '.join(str(state.pins) for state in arc.edges.values())}")


def case_edges(arc: Arc, case: "StageCase") -> list[tuple[str, str]]:
    """Input and output edge of each edge that a case measures: both of an arc, or the clock edge of an edge-triggered one."""
    if arc.clocked:
        return [(arc.clock_edge, output_edge(arc, case.side_pins, case.name))]
    return [(edge, arc.output_edge(edge)) for edge in ("rise", "fall")]


def find_arc(cell: Cell, name: str, where) -> Arc:
    for arc in cell.arcs:
        if arc.name == name:
            return arc
    raise CaseError(f"{where}: {cell.name} has no arc {name}")


def receiver_arc(cell: Cell, pin: str, where) -> Arc:
    """The modelled arc whose side state and stored values hold a receiver with its input on this pin."""
    for arc in cell.arcs:
        if arc.related_pin == pin and arc.current_source:
            return arc
    raise CaseError(f"{where}: {cell.name} has no modelled arc from pin {pin} to hold it by")


def receiver_states(arc: Arc) -> list[dict]:
    """The side states that define a receiver's stored values: one for each output edge of an edge-triggered arc."""
    if arc.clocked:
        return [dict(state.pins) for state in arc.edges.values()]
    return [side_levels(arc)]


def receiver_levels(cell: Cell, arc: Arc, side_pins: dict, where) -> dict:
    """The side pins that hold a receiver: the case's own, or the arc's only side state where the case gives none."""
    states = receiver_states(arc)
    needed = sorted({pin for state in states for pin in state})
    for pin, value in side_pins.items():
        if pin not in cell.inputs or pin == arc.related_pin:
            raise CaseError(f"{where}: the receiver {cell.name} {arc.related_pin} has no side pin {pin}; its side pins are {', '.join(needed) or 'none'}")
        if isinstance(value, bool) or value not in (0, 1):
            raise CaseError(f"{where}: receiver side pin {pin} = {value!r} is not 0 or 1")
    if not side_pins:
        if len(states) > 1:
            raise CaseError(f"{where}: the receiver {cell.name} {arc.related_pin} holds a state that its side pins set; give side_pins with {', '.join(needed)} in [receiver]")
        return states[0]
    missing = [pin for pin in needed if pin not in side_pins]
    if missing:
        raise CaseError(f"{where}: the receiver's side_pins lack {', '.join(missing)}")
    if side_pins not in states:
        raise CaseError(f"{where}: receiver side pins {side_pins} give {cell.name} no defined stored level; its arc {arc.name} defines {' or '.join(str(state) for state in states)}")
    return dict(side_pins)


def load_cases(folder: Path | str, cells: dict[str, Cell]) -> list[StageCase]:
    """Every case file of a folder, by name; an empty folder is an error."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise CaseError(f"{folder} holds no case file")
    return [read_case(path, cells) for path in paths]


@dataclass(frozen=True)
class Schedule:
    """Input edge times of a deck's cases and its stop, in ns."""

    rise_start: float
    fall_start: float
    stop: float


@dataclass(frozen=True)
class CaseLadders:
    upstream: Ladder
    wire: Ladder


def case_ladders(kit: Kit, case: StageCase) -> CaseLadders:
    return CaseLadders(
        ladder(kit.technology_lef, case.upstream_wire.wire_class, case.upstream_wire.length_um, case.upstream_wire.segments),
        ladder(kit.technology_lef, case.wire.wire_class, case.wire.length_um, case.wire.segments),
    )


def deck_schedule(kit: Kit, cases: list[StageCase]) -> Schedule:
    thresholds = kit.thresholds()
    ladders = [case_ladders(kit, case) for case in cases]
    largest = max(max(pair.upstream.capacitance, pair.wire.capacitance) for pair in ladders)
    ramp = max(full_ramp(case.input_slew, thresholds, edge) for case in cases for edge in ("rise", "fall"))
    settle = SETTLE_NS + SETTLE_NS_PER_PF * largest * 1e12
    rise_start = on_step(LEAD_NS, MAX_STEP_NS)
    fall_start = on_step(rise_start + ramp + settle, MAX_STEP_NS)
    return Schedule(rise_start, fall_start, on_step(fall_start + ramp + settle, MAX_STEP_NS))


def instance(kit: Kit, cell: Cell, arc: Arc, name: str, input_node: str, output_node: str, side_pins: dict | None = None) -> list[str]:
    """An instance line with its side pins tied to the rails, and the .ic lines of its stored values.

    An edge-triggered arc takes the side pins of its case, and the stored values of
    the output edge that they give.
    """
    levels = side_levels(arc) if side_pins is None else dict(side_pins)
    held = arc.edges[output_edge(arc, levels, name)].held if arc.clocked else arc.held
    nodes = []
    for port in read_subcircuit_ports(kit, cell.name):
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port == arc.related_pin:
            nodes.append(input_node)
        elif port == arc.pin:
            nodes.append(output_node)
        elif port in levels:
            nodes.append("vpwr" if levels[port] else "vgnd")
        elif port in cell.outputs:
            nodes.append(f"{name}_{port.lower()}")
        else:
            raise CellError(f"{cell.name}: input {port} has no level in the side state of {arc.name}")
    lines = [f"x{name} {' '.join(nodes)} {cell.name}"]
    vdd = kit.corner.vdd
    lines += [f".ic v(x{name}.{cell.storage[stored]})={level(value, vdd)}" for stored, value in held.items()]
    return lines


def nodes(number: int) -> dict[str, str]:
    """Top-level node names of one case in a deck."""
    prefix = f"c{number}"
    return {"source": f"{prefix}_src", "driver": f"{prefix}_drv", "input": f"{prefix}_in", "output": f"{prefix}_out", "far": f"{prefix}_far"}


def device_lines(kit: Kit, header: Path | None = None, netlist: Path | None = None) -> str:
    """The lines that read the device models, the corner's temperature and the cell netlists.

    Under signoff the header and netlist that it hands to a bench stand in for the
    kit's models and netlist, so the references simulate the circuit it judges.
    """
    if (header is None) != (netlist is None):
        raise CaseError("a reference needs both signoff's header and its netlist, or neither")
    if header is not None:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise CaseError(f"{path} does not exist")
        return f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"'
    return f'{kit.model_lines()}\n.include "{kit.netlist}"\n.temp {kit.corner.temp:g}'


@dataclass(frozen=True)
class Substitute:
    """A subcircuit with the cell's ports that stands in for a case's cell under test."""

    name: str


def substituted(lines: list[str], substitute: Substitute) -> list[str]:
    """An instance's line with its subcircuit swapped; the substitute holds no stored node to set."""
    words = lines[0].split()
    words[-1] = substitute.name
    return [" ".join(words)]


def reference_decks(
    kit: Kit,
    cases: list[StageCase],
    cells: dict[str, Cell],
    header: Path | None = None,
    netlist: Path | None = None,
) -> list[tuple[Deck, list[StageCase], Schedule]]:
    """Decks of whole cases at a 2 ps maximum step, CASES_PER_DECK cases each.

    Each case also records the upstream driver's output pin, which drives the
    case's playback.
    """
    vdd = kit.corner.vdd
    thresholds = kit.thresholds()
    built = []
    for first in range(0, len(cases), CASES_PER_DECK):
        chunk = cases[first : first + CASES_PER_DECK]
        times = deck_schedule(kit, chunk)
        circuits, initial_conditions, traces = [], [], []
        for number, case in enumerate(chunk):
            node = nodes(number)
            rise = full_ramp(case.input_slew, thresholds, "rise")
            fall = full_ramp(case.input_slew, thresholds, "fall")
            ramp = [(0.0, 0.0), (times.rise_start, 0.0), (times.rise_start + rise, vdd), (times.fall_start, vdd), (times.fall_start + fall, 0.0), (times.stop, 0.0)]
            upstream = cells[case.upstream_cell]
            lines = [f"* case {case.name}", f"vsrc{number} {node['source']} 0 pwl({pwl(ramp)})"]
            lines += instance(kit, upstream, find_arc(upstream, case.upstream_arc, case.name), f"c{number}up", node["source"], node["driver"])
            lines += case_circuit(kit, case, cells, number)
            circuits += [line for line in lines if not line.startswith(".ic")]
            initial_conditions += [line for line in lines if line.startswith(".ic")]
            traces += [f"v({node[role]})" for role in ("driver", "input", "output", "far")]
        text = fill(
            "stage_cases.sp",
            device_lines=device_lines(kit, header, netlist),
            vdd=f"{vdd:g}",
            names=", ".join(case.name for case in chunk),
            circuits="\n".join(circuits),
            initial_conditions="\n".join(initial_conditions) or "* none",
            max_step=f"{MAX_STEP_NS:g}n",
            stop=f"{times.stop:.12g}n",
            traces=" ".join(traces),
        )
        built.append((Deck(f"stages.{chunk[0].name}", text, points=len(chunk)), chunk, times))
    return built


def case_circuit(kit: Kit, case: StageCase, cells: dict[str, Cell], number: int, substitute: Substitute | None = None, receiver: Substitute | None = None) -> list[str]:
    """A case from its driver's output pin on: the upstream wire, the cell under test, its wire and the receiver, with their .ic lines.

    A substitute stands in for the cell under test, and another for the receiver.
    """
    node = nodes(number)
    ladders = case_ladders(kit, case)
    under_test = cells[case.cell]
    receiver_cell = cells[case.receiver_cell]
    lines = [ladders.upstream.elements(f"c{number}u", node["driver"], node["input"]).rstrip()]
    tested = instance(kit, under_test, find_arc(under_test, case.arc, case.name), f"c{number}dut", node["input"], node["output"], case.side_pins)
    lines += tested if substitute is None else substituted(tested, substitute)
    lines.append(ladders.wire.elements(f"c{number}w", node["output"], node["far"]).rstrip())
    receiving = receiver_arc(receiver_cell, case.receiver_pin, case.name)
    levels = receiver_levels(receiver_cell, receiving, case.receiver_side_pins, case.name)
    received = instance(kit, receiver_cell, receiving, f"c{number}rx", node["far"], f"c{number}rx_{receiving.pin.lower()}", levels)
    return lines + (received if receiver is None else substituted(received, receiver))


def drive_source(name: str, node: str, time: np.ndarray, voltage: np.ndarray) -> str:
    """A PWL voltage source from sampled times in s, a few pairs a line."""
    pairs = [f"{moment:.12g} {value:.6g}" for moment, value in zip(time, voltage)]
    lines = [f"{name} {node} 0 pwl("] + ["+ " + " ".join(pairs[first : first + PAIRS_PER_LINE]) for first in range(0, len(pairs), PAIRS_PER_LINE)]
    return "\n".join(lines) + ")"


def playback_decks(
    kit: Kit,
    planned: list[tuple[Deck, list[StageCase], Schedule]],
    cells: dict[str, Cell],
    substitutes: dict[str, Substitute],
    receivers: dict[str, Substitute],
    drives: dict[str, tuple[np.ndarray, np.ndarray]],
    includes: tuple[Path, ...],
) -> list[tuple[Deck, list[StageCase], Schedule]]:
    """Playback decks of the reference decks' cases in the same order, with no transistor and no device model.

    Each case's driver output pin follows the wave that its reference recorded
    there, so the subcircuit's input pin loads the upstream wire as the cell did,
    and a receiver subcircuit loads the far end.
    """
    vdd = kit.corner.vdd
    built = []
    for _, chunk, times in planned:
        circuits, traces = [], []
        for number, case in enumerate(chunk):
            if case.name not in drives:
                raise CaseError(f"case {case.name} has no recorded drive to play back")
            node = nodes(number)
            circuits += [f"* case {case.name}", drive_source(f"vdrv{number}", node["driver"], *drives[case.name])]
            circuits += case_circuit(kit, case, cells, number, substitutes[case.name], receivers[case.name])
            traces += [f"v({node[role]})" for role in ("input", "output", "far")]
        text = fill(
            "playback_cases.sp",
            includes="\n".join(f'.include "{Path(path).resolve()}"' for path in includes),
            vdd=f"{vdd:g}",
            names=", ".join(case.name for case in chunk),
            circuits="\n".join(circuits),
            max_step=f"{MAX_STEP_NS:g}n",
            stop=f"{times.stop:.12g}n",
            traces=" ".join(traces),
        )
        built.append((Deck(f"playback.{chunk[0].name}", text, points=len(chunk)), chunk, times))
    return built


def receiver_key(case: StageCase, cells: dict[str, Cell]) -> tuple:
    """A receiver pin and the side state that holds it, as the pin deck and its figures name them."""
    cell = cells[case.receiver_cell]
    arc = receiver_arc(cell, case.receiver_pin, case.name)
    return (cell.name, arc.related_pin, tuple(sorted(receiver_levels(cell, arc, case.receiver_side_pins, case.name).items())))


def receiver_pin_deck(kit: Kit, keys: list[tuple], cells: dict[str, Cell], header: Path | None = None, netlist: Path | None = None) -> tuple[Deck, list[tuple], RampSchedule]:
    """One deck that ramps each receiver pin up and down, held in the side state of its key (see receiver_key).

    Each instance is tied and initialised as in the references, with its outputs
    open, at the kit's middle input slew of the receiver's arc.
    """
    vdd = kit.corner.vdd
    if not keys:
        raise CaseError("no receiver pin to take")
    slews, loads = [], []
    for name, pin, _ in keys:
        arc = receiver_arc(cells[name], pin, name)
        kit_arc = read_kit_arc(kit, name, arc.pin, arc.related_pin)
        slews.append(kit_arc.input_slews[len(kit_arc.input_slews) // 2])
        loads.append(kit_arc.loads[0])
    times = schedule(Point(max(slews), max(loads)), kit.thresholds())
    instances, initial_conditions, traces = [], [], []
    for number, (name, pin, levels) in enumerate(keys):
        arc = receiver_arc(cells[name], pin, name)
        instances.append(f"vrx{number} rx{number}_in 0 pwl({pwl(input_ramps(times, vdd))})")
        lines = instance(kit, cells[name], arc, f"rx{number}", f"rx{number}_in", f"rx{number}_{arc.pin.lower()}", dict(levels))
        instances += [line for line in lines if not line.startswith(".ic")]
        initial_conditions += [line for line in lines if line.startswith(".ic")]
        traces.append(f"i(vrx{number})")
    text = fill(
        "receiver_pins.sp",
        device_lines=device_lines(kit, header, netlist),
        vdd=f"{vdd:g}",
        instances="\n".join(instances),
        initial_conditions="\n".join(initial_conditions) or "* none",
        max_step=f"{times.max_step:.6g}n",
        stop=f"{times.stop:.12g}n",
        traces=" ".join(traces),
    )
    return Deck("stages.receiver_pins", text), keys, times


def receiver_pins(plot: Plot, keys: list[tuple], times: RampSchedule, vdd: float) -> dict[tuple, tuple[float, float]]:
    """Rise and fall capacitance in pF of each receiver pin of the deck, as charge over swing."""
    return {key: charge_over_swing(plot, f"vrx{number}", times, vdd, f"receiver {key[0]} {key[1]} held at {dict(key[2])}") for number, key in enumerate(keys)}


def _check_settled(time, voltage, at: float, high: bool, vdd: float, what: str) -> None:
    value = float(np.interp(at, time, voltage))
    target = vdd if high else 0.0
    if not abs(value - target) <= SETTLED_SHARE * vdd:
        raise MeasureError(f"{what}: far end at {value:.3f} V at {at * 1e9:.3f} ns has not settled to {target:g} V")


def case_waveforms(plot: Plot, number: int) -> dict[str, np.ndarray]:
    """Time and the cell-under-test's input, output and far-end waveforms of one case in a deck."""
    node = nodes(number)
    return {"time": plot.trace("time"), **{role: plot.trace(f"v({node[role]})") for role in ("input", "output", "far")}}


def recorded_drive(plot: Plot, number: int) -> tuple[np.ndarray, np.ndarray]:
    """Time and the upstream driver's output pin of one case in a reference deck."""
    return plot.trace("time"), plot.trace(f"v({nodes(number)['driver']})")


def edge_window(times: Schedule, input_edge: str) -> tuple[float, float]:
    """Start and end of an input edge's window in a reference deck, in ns."""
    return (times.rise_start, times.fall_start) if input_edge == "rise" else (times.fall_start, times.stop)


def measure_case(plot: Plot, number: int, case: StageCase, arc: Arc, times: Schedule, kit: Kit) -> list[Reference]:
    """Cell, wire and stage delay and the output and far-end slews of each edge that the case measures."""
    thresholds = kit.thresholds()
    vdd = kit.corner.vdd
    waves = case_waveforms(plot, number)
    time = waves["time"]
    found = []
    for input_edge, edge in case_edges(arc, case):
        start, end = edge_window(times, input_edge)
        after, before = start * 1e-9, min(end * 1e-9, float(time[-1]))
        what = f"case {case.name}, input {input_edge}"
        _check_settled(time, waves["far"], before, edge == "rise", vdd, what)
        figures = {
            "input_slew": slew(time, waves["input"], input_edge, thresholds, vdd, after, before),
            "cell_delay": delay(time, waves["input"], waves["output"], input_edge, edge, thresholds, vdd, after, before),
            "wire_delay": delay(time, waves["output"], waves["far"], edge, edge, thresholds, vdd, after, before),
            "stage_delay": delay(time, waves["input"], waves["far"], input_edge, edge, thresholds, vdd, after, before),
            "output_slew": slew(time, waves["output"], edge, thresholds, vdd, after, before),
            "far_slew": slew(time, waves["far"], edge, thresholds, vdd, after, before),
        }
        for name, value in figures.items():
            if not value > 0:
                raise MeasureError(f"{what}: {name} = {value * 1e12:.3f} ps is not positive")
        found.append(Reference(case.name, edge, input_edge, **figures))
    return found
