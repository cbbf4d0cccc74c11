"""Deck building for the Liberty characteriser."""

from zarc.cells import Arc, Cell, SideState
from zarc.kit import Kit
from zarc.runner import Deck, fill
from zarc.stimulus import LEAD_NS, Point, Schedule, common_values, full_ramp, input_ramps, instance_ports, level, max_step, node_name, on_step, pwl, schedule, settle
from zarc.thresholds import Thresholds

SIDE_RAMP_NS = 0.05
POINTS_PER_DECK = 48

# stored values are set by .ic, which gmin stepping keeps where it drops .nodeset values,
# and leakage is read at the end of a transient. With a 1 ps step the release of the .ic
# values settled within 0.01% of the DC current by 0.45 ns at tt, ss and ff of dlclkp_1;
# a 10 ps step still left 0.4% at 1 ns.
LEAKAGE_STEP_NS = 0.001
LEAKAGE_STOP_NS = 1.0


def side_steps(times: Schedule, at_rise: float, at_fall: float) -> list[tuple[float, float]]:
    """A side pin that moves halfway between the input's two edges, where the output has settled."""
    middle = on_step((times.rise_end + times.fall_start) / 2, times.max_step)
    return [(0.0, at_rise), (middle, at_rise), (middle + SIDE_RAMP_NS, at_fall), (times.stop, at_fall)]


def arc_deck_text(kit: Kit, cell: Cell, arc: Arc, first_load: float, first_ramp: str, side_sources: str, initial_conditions: str, lines: list[str]) -> str:
    """The arc_ramps.sp deck of one arc: the first point's load and ramp, then the alter and tran lines of every point."""
    return fill(
        "arc_ramps.sp",
        **common_values(kit, cell.name),
        related_pin=arc.related_pin,
        pin=arc.pin,
        ports=instance_ports(kit, cell),
        output_node=node_name(arc.pin),
        input_node=node_name(arc.related_pin),
        first_load=f"{first_load * 1e-12:.6g}",
        first_ramp=first_ramp,
        side_sources=side_sources or "* none",
        initial_conditions=initial_conditions or "* none",
        points="\n".join(lines),
    )


def arc_decks(kit: Kit, cell: Cell, arc: Arc, side_state: SideState, points: list[Point], thresholds: Thresholds, tag: str) -> list[Deck]:
    """Decks of rise-then-fall ramps on an arc's related pin, POINTS_PER_DECK points each."""
    vdd = kit.corner.vdd
    input_node = node_name(arc.related_pin)
    output_node = node_name(arc.pin)
    initial_conditions = "\n".join(f".ic v(xdut.{cell.storage[name]})={level(value, vdd)}" for name, value in arc.held.items())

    # side pins that keep their level are plain sources, the others move between the edges
    moving = [pin for pin in side_state.pins() if side_state.rise[pin] != side_state.fall[pin]]

    def side_levels(pin: str) -> tuple[float, float]:
        return (vdd if side_state.rise[pin] else 0.0, vdd if side_state.fall[pin] else 0.0)

    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        chunk = points[first : first + POINTS_PER_DECK]
        first_times = schedule(chunk[0], thresholds)
        side_sources = []
        for pin in side_state.pins():
            if pin in moving:
                side_sources.append(f"v{pin.lower()} {node_name(pin)} 0 pwl({pwl(side_steps(first_times, *side_levels(pin)))})")
            else:
                side_sources.append(f"v{pin.lower()} {node_name(pin)} 0 {level(side_state.rise[pin], vdd)}")

        lines = []
        for point in chunk:
            times = schedule(point, thresholds)
            lines.append(f"alter @cload[capacitance] = {point.load * 1e-12:.6g}")
            lines.append(f"alter @vstim[pwl] = [ {pwl(input_ramps(times, vdd))} ]")
            for pin in moving:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(side_steps(times, *side_levels(pin)))} ]")
            lines.append(f"tran {times.max_step:.6g}n {times.stop:.12g}n 0 {times.max_step:.6g}n")
            lines.append(f"write ${{raw}} v({input_node}) v({output_node})")
        text = arc_deck_text(kit, cell, arc, chunk[0].load, pwl(input_ramps(first_times, vdd)), "\n".join(side_sources), initial_conditions, lines)
        decks.append(Deck(f"{cell.name}.{arc.name}.{tag}.{first // POINTS_PER_DECK}", text, points=len(chunk), writes=len(chunk)))
    return decks


def clock_schedule(point: Point, thresholds: Thresholds, edge: str) -> Schedule:
    """Times of a single clock edge, which ends the run once the output has settled."""
    step = max_step(point.load)
    start = on_step(LEAD_NS, step)
    end = start + full_ramp(point.slew, thresholds, edge)
    stop = on_step(end + settle(point.load), step)
    return Schedule(start, end, stop, stop, stop, step)


def clock_ramp(times: Schedule, edge: str, vdd: float) -> list[tuple[float, float]]:
    """The clock's edge from the other rail."""
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return [(0.0, before), (times.rise_start, before), (times.rise_end, after), (times.stop, after)]


def clocked_arc_decks(kit: Kit, cell: Cell, arc: Arc, output_edge: str, points: list[Point], thresholds: Thresholds, tag: str) -> list[Deck]:
    """Decks of an edge-triggered arc's clock edge with the side pins and stored values of one output edge, POINTS_PER_DECK points each."""
    vdd = kit.corner.vdd
    edge = arc.clock_edge
    state = arc.edges[output_edge]
    input_node, output_node = node_name(arc.related_pin), node_name(arc.pin)
    initial_conditions = "\n".join(f".ic v(xdut.{cell.storage[name]})={level(value, vdd)}" for name, value in state.held.items())
    side_sources = "\n".join(f"v{pin.lower()} {node_name(pin)} 0 {level(value, vdd)}" for pin, value in state.pins.items())
    decks = []
    for first in range(0, len(points), POINTS_PER_DECK):
        chunk = points[first : first + POINTS_PER_DECK]
        lines = []
        for point in chunk:
            times = clock_schedule(point, thresholds, edge)
            lines.append(f"alter @cload[capacitance] = {point.load * 1e-12:.6g}")
            lines.append(f"alter @vstim[pwl] = [ {pwl(clock_ramp(times, edge, vdd))} ]")
            lines.append(f"tran {times.max_step:.6g}n {times.stop:.12g}n 0 {times.max_step:.6g}n")
            lines.append(f"write ${{raw}} v({input_node}) v({output_node})")
        text = arc_deck_text(kit, cell, arc, chunk[0].load, pwl(clock_ramp(clock_schedule(chunk[0], thresholds, edge), edge, vdd)), side_sources, initial_conditions, lines)
        decks.append(Deck(f"{cell.name}.{arc.name}.{tag}.{output_edge}.{first // POINTS_PER_DECK}", text, points=len(chunk), writes=len(chunk)))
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
        instances.append(f"vcap{pin.lower()} {node_name(pin, prefix)} 0 pwl({pwl(input_ramps(times, vdd))})")
        for other, value in cell.capacitance_states[pin].items():
            instances.append(f"v{prefix}{other.lower()} {node_name(other, prefix)} 0 {level(value, vdd)}")
        for output in cell.outputs:
            instances.append(f"c{prefix}{output.lower()} {node_name(output, prefix)} 0 {load * 1e-12:.6g}")
        traces += [f"v({node_name(pin, prefix)})", f"i(vcap{pin.lower()})"]
    text = fill(
        "pin_capacitance.sp",
        **common_values(kit, cell.name),
        instances="\n".join(instances),
        step=f"{times.max_step:.6g}n",
        stop=f"{times.stop:.12g}n",
        max_step=f"{times.max_step:.6g}n",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.capacitance", text), times


def leakage_deck(kit: Kit, cell: Cell, states: list[dict[str, int]]) -> Deck:
    """One instance for each state, each with its own supply source."""
    vdd = kit.corner.vdd
    instances, initial_conditions, traces = [], [], []
    for number, state in enumerate(states):
        prefix = f"s{number}_"
        supply = f"vpwr{number}"
        instances.append(f"vvpwr{number} {supply} 0 {vdd:g}")
        instances.append(f"xs{number} {instance_ports(kit, cell, prefix, supply)} {cell.name}")
        for pin in cell.inputs:
            instances.append(f"v{prefix}{pin.lower()} {node_name(pin, prefix)} 0 {level(state[pin], vdd)}")
        stored = cell.stored_levels(state)
        for name, node in cell.storage.items():
            initial_conditions.append(f".ic v(xs{number}.{node})={level(stored[name], vdd)}")
            traces.append(f"v(xs{number}.{node})")
        traces.append(f"i(vvpwr{number})")
        traces += [f"v({node_name(output, prefix)})" for output in cell.outputs]
    text = fill(
        "leakage.sp",
        **common_values(kit, cell.name),
        instances="\n".join(instances),
        initial_conditions="\n".join(initial_conditions) or "* none",
        step=f"{LEAKAGE_STEP_NS:g}n",
        stop=f"{LEAKAGE_STOP_NS:g}n",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.leakage", text)
