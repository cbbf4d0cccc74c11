"""First-order Req baseline of an arc."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarc.cells import Arc, Cell
from zarc.csm.stages import Stage, Subcircuit, exposed_name, write_exposed
from zarc.csm.tables import StageTable, TableError, exposed_nodes, forced_levels, instance_ports, node_name
from zarc.kit import Kit
from zarc.raw import Plot
from zarc.runner import Deck, fill
from zarc.stimulus import common_values
from zarc.thresholds import Thresholds

EDGES = ("rise", "fall")

# node capacitance is read from the imaginary part of the node's admittance at one
# frequency, at these bias points spread evenly over the half swing
CAPACITANCE_FREQUENCY = 1e8
CAPACITANCE_POINTS = 5


class BaselineError(Exception):
    pass


def opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def half_swing(edge: str, vdd: float, count: int) -> np.ndarray:
    """Output voltages from the starting rail to vdd/2."""
    start = 0.0 if edge == "rise" else vdd
    return np.linspace(start, vdd / 2, count)


def average(values: np.ndarray, voltages: np.ndarray) -> float:
    """Mean of a quantity over a voltage interval, by the trapezoid rule."""
    return float(np.trapezoid(values, voltages) / (voltages[-1] - voltages[0]))


def equivalent_resistance(table: StageTable, edge: str) -> float:
    """Req of the network that switches the output along an edge, averaged over the half swing.

    A falling output is pulled down with the input high, so Req averages Vout/I from
    vdd to vdd/2; a rising output is pulled up with the input low, over vdd - Vout.
    """
    vdd = table.vdd
    on_grid = (table.vout >= -1e-9) & (table.vout <= vdd + 1e-9)
    if edge == "fall":
        window = on_grid & (table.vout >= vdd / 2 - 1e-9)
        voltages = table.vout[window]
        across = voltages
        current = -table.along_output(vin=vdd)[window]
    else:
        window = on_grid & (table.vout <= vdd / 2 + 1e-9)
        voltages = table.vout[window]
        across = vdd - voltages
        current = table.along_output(vin=0.0)[window]
    if voltages.size < 2:
        raise BaselineError(f"{table.cell} {table.kind}: the table holds fewer than two points of the half swing")
    if not np.all(current > 0):
        raise BaselineError(f"{table.cell} {table.kind} {table.input} to {table.output}: the table does not drive the output {edge} over the whole half swing")
    order = np.argsort(voltages)
    return average((across / current)[order], voltages[order])


def exponential_share_time(percent: float) -> float:
    """Time, in time constants, for a first-order response to cover a share of its swing."""
    if not 0.0 < percent < 100.0:
        raise BaselineError(f"threshold {percent}% lies outside (0, 100)")
    return -math.log(1.0 - percent / 100.0)


def threshold_time(percent: float, edge: str) -> float:
    """Time, in time constants, for a first-order edge to reach a threshold given in % of vdd.

    A falling edge reaches 40% of vdd after covering 60% of its swing.
    """
    return exponential_share_time(percent if edge == "rise" else 100.0 - percent)


@dataclass(frozen=True)
class StageModel:
    """Req and own node capacitance of one stage, each by output edge (ohm and F)."""

    kind: str
    input: str
    output: str
    resistance: dict
    capacitance: dict


@dataclass(frozen=True)
class Prediction:
    delay: float
    slew: float
    stage_delays: tuple[float, ...]


@dataclass(frozen=True)
class ArcBaseline:
    cell: str
    arc: Arc
    stages: tuple[StageModel, ...]

    def stage_edges(self, output_edge: str) -> list[str]:
        """Output edge of each stage, every stage inverting."""
        edges = [output_edge]
        for _ in self.stages[1:]:
            edges.append(opposite(edges[-1]))
        edges.reverse()
        return edges

    def predict(self, output_edge: str, load: float, thresholds: Thresholds) -> Prediction:
        """Delay as the sum of each stage's first-order delay, and the last stage's slew (s).

        The load (F) is lumped at the output pin. Each stage delay is 0.69 Req C at the
        50% threshold; the slew of the 20 to 80% thresholds is ln(4) Req C.
        """
        if output_edge not in EDGES:
            raise BaselineError(f"unknown edge {output_edge!r}")
        if not (math.isfinite(load) and load >= 0):
            raise BaselineError(f"load {load} F must be finite and not negative")
        delays = []
        edges = self.stage_edges(output_edge)
        for position, (stage, edge) in enumerate(zip(self.stages, edges)):
            capacitance = stage.capacitance[edge] + (load if position == len(self.stages) - 1 else 0.0)
            delays.append(threshold_time(thresholds.output_pct(edge), edge) * stage.resistance[edge] * capacitance)
        lower, upper = thresholds.slew_pct(output_edge)
        last = self.stages[-1]
        time_constant = last.resistance[output_edge] * (last.capacitance[output_edge] + load)
        spread = abs(threshold_time(upper, output_edge) - threshold_time(lower, output_edge))
        return Prediction(sum(delays), spread * time_constant / thresholds.slew_derate_from_library, tuple(delays))


@dataclass(frozen=True)
class CapacitancePoint:
    stage: int
    edge: str
    bias: float


def capacitance_points(stages: list[Stage], vdd: float) -> list[CapacitancePoint]:
    return [CapacitancePoint(position, edge, float(bias)) for position in range(len(stages)) for edge in EDGES for bias in half_swing(edge, vdd, CAPACITANCE_POINTS)]


def capacitance_deck(kit: Kit, cell: Cell, arc: Arc, subcircuit: Subcircuit, stages: list[Stage], folder: Path) -> tuple[Deck, list[CapacitancePoint]]:
    """One instance for each stage, edge and bias point, every port forced by a source.

    The stage's output carries the small-signal drive and its input the same drive
    in opposite phase, so the gate-drain coupling counts twice, as it does while both
    swing in opposite directions. The next stage's output is held at its level
    before the edge, so its gates load the node without their own gain.
    """
    vdd = kit.corner.vdd
    nodes = exposed_nodes(subcircuit)
    exposed = write_exposed(subcircuit, nodes, folder)
    points = capacitance_points(stages, vdd)
    ports = list(subcircuit.ports) + sorted(set(nodes) - set(subcircuit.ports))

    instances, traces = [], []
    for number, point in enumerate(points):
        stage = stages[point.stage]
        prefix = f"b{number}_"
        levels = {node: (vdd if value else 0.0) for node, value in forced_levels(cell, arc, stage).items()}
        drive = {}
        levels[stage.input] = vdd if point.edge == "fall" else 0.0
        drive[stage.input] = "ac 1 180"
        levels[stage.output] = point.bias
        drive[stage.output] = "ac 1"
        if point.stage + 1 < len(stages):
            levels[stages[point.stage + 1].output] = 0.0 if point.edge == "fall" else vdd
        instances.append(f"x{number} {instance_ports(subcircuit, nodes, prefix)} {exposed_name(cell.name)}")
        for port in ports:
            if port in levels:
                instances.append(f"v{prefix}{node_name(port)} {prefix}{node_name(port)} 0 dc {levels[port]:.9g} {drive.get(port, '')}".rstrip())
        traces.append(f"i(v{prefix}{node_name(stage.output)})")
    text = fill(
        "node_capacitance.sp",
        **common_values(kit, cell.name),
        exposed=exposed,
        instances="\n".join(instances),
        frequency=f"{CAPACITANCE_FREQUENCY:g}",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.{arc.name}.node_capacitance", text, points=len(points)), points


def read_capacitances(plot: Plot, stages: list[Stage], points: list[CapacitancePoint], what: str) -> list[dict]:
    """Each stage's node capacitance by output edge (F), averaged over the half swing."""
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    values: dict[tuple[int, str], list[tuple[float, float]]] = {}
    for number, point in enumerate(points):
        stage = stages[point.stage]

        # the source's current flows into its plus terminal, so the node draws its negative
        current = complex(plot.trace(f"i(vb{number}_{node_name(stage.output)})")[0])
        capacitance = -current.imag / omega
        if not capacitance > 0:
            raise BaselineError(f"{what}: node {stage.output} shows {capacitance:.4g} F at {point.bias:.3f} V, which is not a capacitance")
        values.setdefault((point.stage, point.edge), []).append((point.bias, capacitance))
    found = []
    for position in range(len(stages)):
        by_edge = {}
        for edge in EDGES:
            pairs = sorted(values[(position, edge)])
            by_edge[edge] = average(np.array([value for _, value in pairs]), np.array([bias for bias, _ in pairs]))
        found.append(by_edge)
    return found


@dataclass(frozen=True)
class ClockedBaseline:
    """The baseline of an edge-triggered arc: the stages before its middle, the middle, and the stages after it.

    The middle has no DC table by design, so the baseline takes its delay from the
    same transients as the current-source model, at the input slew that the
    baseline gives the stage before it.
    """

    cell: str
    arc: Arc
    front: ArcBaseline
    middle: object
    back: ArcBaseline

    def predict(self, output_edge: str, load: float, thresholds: Thresholds) -> Prediction:
        middle_edge = opposite(self.arc.clock_edge) if len(self.front.stages) % 2 else self.arc.clock_edge
        before = self.front.predict(middle_edge, 0.0, thresholds)
        middle = self.middle.delay(output_edge, before.slew) + self.middle.lag(output_edge, before.slew) * threshold_time(thresholds.output_pct(output_edge), output_edge)
        after = self.back.predict(output_edge, load, thresholds)
        return Prediction(before.delay + middle + after.delay, after.slew, before.stage_delays + (middle,) + after.stage_delays)


def arc_baseline(cell: Cell, arc: Arc, stages: list[Stage], tables: list[StageTable], capacitances: list[dict], middle=None, split: int | None = None):
    """The stage models of one arc from its tables and node capacitances, with its middle where it has one."""
    if len(tables) != len(stages) or len(capacitances) != len(stages):
        raise BaselineError(f"{cell.name} {arc.name}: {len(stages)} stages, {len(tables)} tables and {len(capacitances)} capacitance sets")
    models = []
    for stage, table, capacitance in zip(stages, tables, capacitances):
        if (table.input, table.output) != (stage.input, stage.output):
            raise TableError(f"{cell.name}: the table of {table.input} to {table.output} does not belong to the stage {stage.name}")
        resistance = {edge: equivalent_resistance(table, edge) for edge in EDGES}
        models.append(StageModel(stage.kind, stage.input, stage.output, resistance, dict(capacitance)))
    if arc.clocked:
        if middle is None or split is None:
            raise BaselineError(f"{cell.name} {arc.name}: an edge-triggered arc's baseline needs its middle")
        return ClockedBaseline(cell.name, arc, ArcBaseline(cell.name, arc, tuple(models[:split])), middle, ArcBaseline(cell.name, arc, tuple(models[split:])))

    # check the stages invert as often as the arc's sense says
    inverting = arc.output_edge("rise") == "fall"
    if len(models) % 2 != (1 if inverting else 0):
        raise BaselineError(f"{cell.name} {arc.name}: {len(models)} inverting stages do not give a {arc.timing_sense} arc")
    return ArcBaseline(cell.name, arc, tuple(models))
