"""Deck building for the Liberty characteriser."""

import math
from dataclasses import dataclass

from zarc.cells import Arc, Cell
from zarc.kit import Kit, read_subcircuit_ports
from zarc.runner import Deck, fill
from zarc.thresholds import Thresholds

SUPPLY_NODES = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}

# the lead-in before the first edge, and the settling allowed after an edge:
# a fixed part and a part that grows with the load (ns and ns per pF)
LEAD_NS = 0.1
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
MAX_STEP_NS = 0.001
POINTS_PER_DECK = 16


@dataclass(frozen=True)
class Point:
    """One table point: input slew in ns and load in pF."""

    slew: float
    load: float


@dataclass(frozen=True)
class Schedule:
    """Edge times of a rise-then-fall input ramp, in ns."""

    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    stop: float


def full_ramp(slew: float, thresholds: Thresholds, edge: str) -> float:
    """Rail-to-rail time of a straight ramp whose table slew is `slew`."""
    lower, upper = thresholds.slew_pct(edge)
    return slew * thresholds.slew_derate_from_library * 100.0 / (upper - lower)


def settle(load: float) -> float:
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def on_step(time: float) -> float:
    """A time moved up to the next whole maximum step."""
    return math.ceil(round(time / MAX_STEP_NS, 6)) * MAX_STEP_NS


def schedule(point: Point, thresholds: Thresholds) -> Schedule:
    """Edge times with each edge starting on a whole maximum step.

    ngspice 45 stopped with 'timestep too small' at a ramp that started half a
    maximum step off its grid, so each edge starts on the grid and only its end
    falls between steps.
    """
    rise = full_ramp(point.slew, thresholds, "rise")
    fall = full_ramp(point.slew, thresholds, "fall")
    rise_end = LEAD_NS + rise
    fall_start = on_step(rise_end + settle(point.load))
    fall_end = fall_start + fall
    return Schedule(LEAD_NS, rise_end, fall_start, fall_end, on_step(fall_end + settle(point.load)))


def pwl(times: Schedule, vdd: float, start_high: bool = False) -> str:
    low, high = (vdd, 0.0) if start_high else (0.0, vdd)
    pairs = [
        (0.0, low),
        (times.rise_start, low),
        (times.rise_end, high),
        (times.fall_start, high),
        (times.fall_end, low),
        (times.stop, low),
    ]
    return " ".join(f"{time:.12g}n {level:.6g}" for time, level in pairs)


def node_name(pin: str, prefix: str = "") -> str:
    return SUPPLY_NODES.get(pin) or f"{prefix}{pin.lower()}"


def instance_ports(kit: Kit, cell: Cell, prefix: str = "", supply: str = "vpwr") -> str:
    nodes = []
    for port in read_subcircuit_ports(kit, cell.name):
        node = node_name(port, prefix)
        nodes.append(supply if node == "vpwr" else node)
    return " ".join(nodes)


def common_values(kit: Kit, cell: Cell) -> dict:
    return {
        "cell": cell.name,
        "models": kit.models,
        "process": kit.corner.process,
        "netlist": kit.netlist,
        "temp": f"{kit.corner.temp:g}",
        "vdd": f"{kit.corner.vdd:g}",
    }


def level(value: int, vdd: float) -> str:
    return f"{vdd if value else 0.0:g}"


def arc_decks(kit: Kit, cell: Cell, arc: Arc, side_state: dict, points: list[Point], thresholds: Thresholds, tag: str) -> list[Deck]:
    """Decks of rise-then-fall ramps on an arc's related pin, POINTS_PER_DECK points each."""
    vdd = kit.corner.vdd
    input_node = node_name(arc.related_pin)
    output_node = node_name(arc.pin)
    side_sources = "\n".join(f"v{pin.lower()} {node_name(pin)} 0 {level(value, vdd)}" for pin, value in side_state.items())
    initial_conditions = "\n".join(f".ic v(xdut.{cell.storage[name]})={level(value, vdd)}" for name, value in arc.held.items())

    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        chunk = points[first : first + POINTS_PER_DECK]
        lines = []
        for point in chunk:
            times = schedule(point, thresholds)
            lines += [
                f"alter @cload[capacitance] = {point.load * 1e-12:.6g}",
                f"alter @vstim[pwl] = [ {pwl(times, vdd).replace('n ', 'e-9 ')} ]",
                f"tran {MAX_STEP_NS}n {times.stop:.12g}n 0 {MAX_STEP_NS}n",
                f"write ${{raw}} v({input_node}) v({output_node})",
            ]
        text = fill(
            "arc_ramps.sp",
            **common_values(kit, cell),
            related_pin=arc.related_pin,
            pin=arc.pin,
            ports=instance_ports(kit, cell),
            output_node=output_node,
            input_node=input_node,
            first_load=f"{chunk[0].load * 1e-12:.6g}",
            first_ramp=pwl(schedule(chunk[0], thresholds), vdd),
            side_sources=side_sources or "* none",
            initial_conditions=initial_conditions or "* none",
            points="\n".join(lines),
        )
        decks.append(Deck(f"{cell.name}.{arc.name}.{tag}.{first // POINTS_PER_DECK}", text, points=len(chunk), writes=len(chunk)))
    return decks


def capacitance_deck(kit: Kit, cell: Cell, slew: float, load: float, thresholds: Thresholds) -> tuple[Deck, Schedule]:
    """One instance for each input pin, ramped up and down with the others held."""
    vdd = kit.corner.vdd
    times = schedule(Point(slew, load), thresholds)
    instances = []
    traces = []
    for pin in cell.inputs:
        prefix = f"{pin.lower()}_"
        instances.append(f"x{pin.lower()} {instance_ports(kit, cell, prefix)} {cell.name}")
        instances.append(f"vcap{pin.lower()} {node_name(pin, prefix)} 0 pwl({pwl(times, vdd)})")
        for other, value in cell.capacitance_states[pin].items():
            instances.append(f"v{prefix}{other.lower()} {node_name(other, prefix)} 0 {level(value, vdd)}")
        for output in cell.outputs:
            instances.append(f"c{prefix}{output.lower()} {node_name(output, prefix)} 0 {load * 1e-12:.6g}")
        traces += [f"v({node_name(pin, prefix)})", f"i(vcap{pin.lower()})"]
    text = fill(
        "pin_capacitance.sp",
        **common_values(kit, cell),
        instances="\n".join(instances),
        step=f"{MAX_STEP_NS}n",
        stop=f"{times.stop:.12g}n",
        max_step=f"{MAX_STEP_NS}n",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.capacitance", text), times


def leakage_deck(kit: Kit, cell: Cell, states: list[dict[str, int]]) -> Deck:
    """One instance for each state, each with its own supply source."""
    vdd = kit.corner.vdd
    instances, nodesets, traces = [], [], []
    for number, state in enumerate(states):
        prefix = f"s{number}_"
        supply = f"vpwr{number}"
        instances.append(f"vvpwr{number} {supply} 0 {vdd:g}")
        instances.append(f"xs{number} {instance_ports(kit, cell, prefix, supply)} {cell.name}")
        for pin in cell.inputs:
            instances.append(f"v{prefix}{pin.lower()} {node_name(pin, prefix)} 0 {level(state[pin], vdd)}")
        for name, node in cell.storage.items():
            nodesets.append(f".nodeset v(xs{number}.{node})={level(state[name], vdd)}")
            traces.append(f"v(xs{number}.{node})")
        traces.append(f"i(vvpwr{number})")
        traces += [f"v({node_name(output, prefix)})" for output in cell.outputs]
    text = fill(
        "leakage.sp",
        **common_values(kit, cell),
        instances="\n".join(instances),
        nodesets="\n".join(nodesets) or "* none",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.leakage", text)
