"""Capacitance fits of the current-source model."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import lsq_linear

from zarc.cells import Arc, Cell
from zarc.csm.stages import Stage
from zarc.kit import Kit
from zarc.raw import Plot
from zarc.runner import Deck, fill
from zarc.stimulus import Schedule, common_values, full_ramp, input_ramps, instance_ports, level, node_name, on_step, pwl
from zarc.thresholds import Thresholds

EDGES = ("rise", "fall")

# three slews and three loads of the kit's index make the fitting set
FIT_SLEW_POSITIONS = (1, 3, 5)
FIT_LOAD_POSITIONS = (1, 3, 5)

# breakpoints of each node's ground capacitance over 0 to vdd
BREAKPOINTS = 5

# fitting ramps run at the 2 ps step of the references, since the fit takes derivatives
MAX_STEP_NS = 0.002
LEAD_NS = 0.1
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Ramp:
    """A straight input ramp of a table slew (ns) into a lumped load (pF): the only stimulus the fit takes."""

    slew: float
    load: float


@dataclass(frozen=True)
class Capacitances:
    """Capacitances of one input edge in F.

    Each is piecewise linear, given at the breakpoints (V): the input pin's ground
    capacitance in the input voltage, each stage's Miller coupling in the voltage of
    that stage's output, and each inner node's and the output's ground capacitance
    in their own voltage.
    """

    input: tuple[float, ...]
    miller: tuple[tuple[float, ...], ...]
    node: tuple[tuple[float, ...], ...]
    output: tuple[float, ...]
    breakpoints: tuple[float, ...]

    def as_list(self) -> list[float]:
        return [*self.input, *(value for stage in self.miller for value in stage), *(value for node in self.node for value in node), *self.output]


def hats(voltage: np.ndarray, breakpoints: np.ndarray) -> np.ndarray:
    """Weights of the piecewise-linear basis at each voltage, held flat outside the breakpoints."""
    weights = np.zeros((voltage.size, breakpoints.size))
    for position in range(breakpoints.size):
        unit = np.zeros(breakpoints.size)
        unit[position] = 1.0
        weights[:, position] = np.interp(voltage, breakpoints, unit)
    return weights


@dataclass
class FittingPoint:
    """One edge of one fitting ramp: the input, each stage output and the input source current."""

    ramp: Ramp
    edge: str
    time: np.ndarray
    input: np.ndarray
    nodes: list[np.ndarray]
    input_current: np.ndarray


def ramp_schedule(ramp: Ramp, thresholds: Thresholds) -> Schedule:
    settle = SETTLE_NS + SETTLE_NS_PER_PF * ramp.load
    rise_start = on_step(LEAD_NS, MAX_STEP_NS)
    rise_end = rise_start + full_ramp(ramp.slew, thresholds, "rise")
    fall_start = on_step(rise_end + settle, MAX_STEP_NS)
    fall_end = fall_start + full_ramp(ramp.slew, thresholds, "fall")
    return Schedule(rise_start, rise_end, fall_start, fall_end, on_step(fall_end + settle, MAX_STEP_NS), MAX_STEP_NS)


def fitting_ramps(slews: tuple[float, ...], loads: tuple[float, ...]) -> list[Ramp]:
    """Three slews by three loads of an index."""
    return [Ramp(slews[row], loads[column]) for row in FIT_SLEW_POSITIONS for column in FIT_LOAD_POSITIONS]


def trace(node: str) -> str:
    """The trace of a cell node in a fitting deck: a pin at the top level, an internal node inside the instance."""
    return f"v(xdut.{node})" if node.startswith("a_") else f"v({node_name(node)})"


def path_traces(stages: list[Stage]) -> list[str]:
    """Trace names of the input, each stage's input where it is not the stage before's output, each stage output and the input source's current.

    A stage whose input no stage before drives follows a middle, whose output is probed too.
    """
    traces = [trace(stages[0].input)]
    for position, stage in enumerate(stages):
        if position and stage.input != stages[position - 1].output:
            traces.append(trace(stage.input))
        traces.append(trace(stage.output))
    return traces + ["i(vstim)"]


def fitting_deck(kit: Kit, cell: Cell, arc: Arc, stages: list[Stage], ramps: list[Ramp], pins: dict | None = None, held: dict | None = None, label: str = "") -> Deck:
    """One deck of rise-then-fall ramps, with the arc's first side state and its stored values set, or the side pins and stored values given."""
    vdd = kit.corner.vdd
    thresholds = kit.thresholds()
    if pins is None:
        side_state = arc.side_states[0]
        if side_state.rise != side_state.fall:
            raise FitError(f"{cell.name} {arc.name}: the first side state moves a side pin, so the fit cannot hold it")
        pins = side_state.rise
    side_sources = [f"v{pin.lower()} {node_name(pin)} 0 {level(value, vdd)}" for pin, value in pins.items()]
    initial_conditions = [f".ic v(xdut.{cell.storage[name]})={level(value, vdd)}" for name, value in (arc.held if held is None else held).items()]

    lines = []
    for ramp in ramps:
        times = ramp_schedule(ramp, thresholds)
        lines.append(f"alter @cload[capacitance] = {ramp.load * 1e-12:.6g}")
        lines.append(f"alter @vstim[pwl] = [ {pwl(input_ramps(times, vdd))} ]")
        lines.append(f"tran {MAX_STEP_NS:g}n {times.stop:.12g}n 0 {MAX_STEP_NS:g}n")
        lines.append(f"write ${{raw}} {' '.join(path_traces(stages))}")
    first = ramp_schedule(ramps[0], thresholds)
    text = fill(
        "csm_fitting.sp",
        **common_values(kit, cell.name),
        related_pin=arc.related_pin,
        pin=arc.pin,
        ports=instance_ports(kit, cell),
        output_node=node_name(arc.pin),
        input_node=node_name(arc.related_pin),
        first_load=f"{ramps[0].load * 1e-12:.6g}",
        first_ramp=pwl(input_ramps(first, vdd)),
        side_sources="\n".join(side_sources) or "* none",
        initial_conditions="\n".join(initial_conditions) or "* none",
        points="\n".join(lines),
    )
    return Deck(f"{cell.name}.{arc.name}.csm_fitting{label}", text, points=len(ramps), writes=len(ramps))


def read_fitting(plot: Plot, ramp: Ramp, stages: list[Stage], thresholds: Thresholds, edges: tuple[str, ...] = EDGES) -> list[FittingPoint]:
    """Edges of one fitting ramp, each in its own window, with the input and each stage output of the chain."""
    times = ramp_schedule(ramp, thresholds)
    traces = path_traces(stages)
    time = plot.trace("time")
    found = []
    windows = {"rise": (times.rise_start, times.fall_start), "fall": (times.fall_start, times.stop)}
    for edge in edges:
        start, end = windows[edge]
        window = (time >= start * 1e-9) & (time <= end * 1e-9)
        if np.count_nonzero(window) < 10:
            raise FitError(f"fitting ramp {ramp}: the {edge} window holds too few samples")

        # the source's current flows into its plus terminal, so the pin draws its negative
        found.append(
            FittingPoint(
                ramp,
                edge,
                time[window],
                plot.trace(traces[0])[window],
                [plot.trace(trace)[window] for trace in traces[1:-1]],
                -plot.trace(traces[-1])[window],
            )
        )
    return found


def bounded_fit(matrix: np.ndarray, target: np.ndarray, what: str) -> np.ndarray:
    """Linear least squares with every capacitance held at zero or above.

    Unbounded, the input pin's weights of dlclkp_4 came out at -0.61 fF at 0.75 vdd,
    which no charge can give.
    """
    result = lsq_linear(matrix, target, bounds=(0.0, np.inf))
    if not result.success:
        raise FitError(f"{what} did not converge: {result.message}")
    return result.x


def table_values(table, x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """A bilinear table's values at many points at once, as its evaluate gives them one by one."""
    x_axis, y_axis = table.axes
    row = np.clip(np.searchsorted(x_axis, x, side="right") - 1, 0, x_axis.size - 2)
    column = np.clip(np.searchsorted(y_axis, y, side="right") - 1, 0, y_axis.size - 2)
    x_share = (x - x_axis[row]) / (x_axis[row + 1] - x_axis[row])
    y_share = (y - y_axis[column]) / (y_axis[column + 1] - y_axis[column])
    values = table.values
    return (
        (1 - x_share) * (1 - y_share) * values[row, column]
        + x_share * (1 - y_share) * values[row + 1, column]
        + (1 - x_share) * y_share * values[row, column + 1]
        + x_share * y_share * values[row + 1, column + 1]
    )


def stage_currents(tables, point: FittingPoint) -> list[np.ndarray]:
    """Each stage's table current along the point's waveforms."""
    controls = [point.input] + point.nodes
    return [table_values(table, controls[position], controls[position + 1]) for position, table in enumerate(tables)]


def fit_capacitances(points: list[FittingPoint], tables, stage_count: int, loaded: bool = True, driven: bool = True, vdd: float | None = None) -> dict[str, Capacitances]:
    """Capacitances of each input edge by bounded linear least squares, no ODE solved.

    Every stage output node gives a row of Kirchhoff's law at each sample, in which
    the weights of its own capacitance and of the couplings on either side enter
    linearly. The input source's current gives rows of its own,
    i_in = Cin(Vin) dVin/dt + Cm(V1) (dVin/dt - dV1/dt), so the input pin's capacitance
    is seen and fitted together with the rest. Where the chain stops at a receiver
    (loaded false), its last node is inside the cell, and the ramp's load is not on it.
    Where the chain's input is an inner node that no source drives (driven false),
    its current is not known, and the input's own capacitance is left at zero. The
    breakpoints span 0 to vdd, which a source-driven input's swing gives where vdd
    is not given.
    """
    if not points:
        raise FitError("the fit has no fitting point")
    for point in points:
        if not isinstance(point, FittingPoint) or not isinstance(point.ramp, Ramp):
            stimulus = type(point.ramp).__name__ if isinstance(point, FittingPoint) else type(point).__name__
            raise FitError(f"the fit takes only ramps into lumped loads, not a {stimulus}")
        if len(point.nodes) != stage_count:
            raise FitError(f"fitting point {point.ramp} has {len(point.nodes)} path nodes where the chain has {stage_count} stages")
    if len(tables) != stage_count:
        raise FitError(f"{len(tables)} tables for {stage_count} stages")

    found = {}
    if vdd is None:
        vdd = float(np.max(np.abs(points[0].input)))
    breakpoints = vdd * np.linspace(0.0, 1.0, BREAKPOINTS)
    for edge in EDGES:
        chosen = [point for point in points if point.edge == edge]
        if len(chosen) < 2:
            raise FitError(f"the {edge} edge has {len(chosen)} fitting points, at least 2 are needed")

        # fit the input pin and every stage output node together: the input pin's
        # weights, each coupling's, then each node's own
        unknowns = (2 * stage_count + 1) * BREAKPOINTS
        rows, targets = [], []
        for point in chosen:
            voltages = [point.input] + point.nodes
            rates = [np.gradient(voltage, point.time) for voltage in voltages]
            weights = [hats(voltage, breakpoints) for voltage in voltages]
            currents = stage_currents(tables, point)
            load = point.ramp.load * 1e-12 if loaded else 0.0

            # the input source's current
            if driven:
                row = np.zeros((point.time.size, unknowns))
                row[:, :BREAKPOINTS] += weights[0] * rates[0][:, None]
                row[:, BREAKPOINTS : 2 * BREAKPOINTS] += weights[1] * (rates[0] - rates[1])[:, None]
                active = np.abs(rates[0]) > 0.01 * np.max(np.abs(rates[0]))
                scale = np.max(np.abs(point.input_current)) * math.sqrt(max(np.count_nonzero(active), 1))
                rows.append(row[active] / scale)
                targets.append(point.input_current[active] / scale)

            for node in range(1, stage_count + 1):
                row = np.zeros((point.time.size, unknowns))
                target = currents[node - 1].copy()

                # couple to the node before and the node after, ground the node itself
                before = node * BREAKPOINTS
                row[:, before : before + BREAKPOINTS] += weights[node] * (rates[node] - rates[node - 1])[:, None]
                if node < stage_count:
                    after = (node + 1) * BREAKPOINTS
                    row[:, after : after + BREAKPOINTS] += weights[node + 1] * (rates[node] - rates[node + 1])[:, None]
                else:
                    target -= load * rates[node]
                own = (stage_count + node) * BREAKPOINTS
                row[:, own : own + BREAKPOINTS] += weights[node] * rates[node][:, None]

                # weigh each point's edge alike, however long it lasts
                active = np.abs(rates[node]) > 0.01 * np.max(np.abs(rates[node]))
                scale = max(np.max(np.abs(currents[node - 1])), 1e-12) * math.sqrt(max(np.count_nonzero(active), 1))
                rows.append(row[active] / scale)
                targets.append(target[active] / scale)
        matrix = np.vstack(rows)

        # an input that no source drives has no rows for its own capacitance
        first = 0 if driven else BREAKPOINTS
        rank = np.linalg.matrix_rank(matrix[:, first:])
        if rank < unknowns - first:
            raise FitError(f"the {edge} fit has rank {rank} for {unknowns - first} unknowns")
        fitted = np.concatenate([np.zeros(first), bounded_fit(matrix[:, first:], np.concatenate(targets), f"the {edge} fit")])
        fitted = fitted.reshape(2 * stage_count + 1, BREAKPOINTS)
        input_capacitance, solution = fitted[0], fitted[1:]

        found[edge] = Capacitances(
            tuple(float(value) for value in input_capacitance),
            tuple(tuple(float(value) for value in row) for row in solution[:stage_count]),
            tuple(tuple(float(value) for value in row) for row in solution[stage_count:-1]),
            tuple(float(value) for value in solution[-1]),
            tuple(float(value) for value in breakpoints),
        )
    return found
