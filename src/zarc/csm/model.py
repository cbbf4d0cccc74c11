"""Current-source model of one arc."""

import json
import math
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zarc.csm.fit import Capacitances
from zarc.csm.solve import GROUND, INPUT, Bilinear, Event, Network, Solution, SolveError, TableSource, Varying, Waveform, solve
from zarc.csm.tables import AXES
from zarc.measure import delay, slew
from zarc.thresholds import Thresholds
from zarc.wire.ladder import Ladder
from zarc.wire.reduce import Reduction

EDGES = ("rise", "fall")
FORMAT = "zarc-csm-1"

# a sampled input keeps only the samples that a straight line between its neighbours
# would miss by more than this, so the solver meets tens of intervals, not thousands
SIMPLIFY_VOLTS = 0.5e-3
SIMPLIFY_WINDOW = 256


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class LumpedLoad:
    capacitance: float


@dataclass(frozen=True)
class LadderLoad:
    """An RC ladder with the receiver stage of the next cell at its far end."""

    ladder: Ladder
    receiver: "CsmModel"


@dataclass(frozen=True)
class ReducedLoad:
    """A wire reduced to a pi or to the Elmore lump, with its far end's transfer."""

    reduction: Reduction


def load_name(load) -> str:
    """A load as a failure message names it."""
    if isinstance(load, LumpedLoad):
        return f"a lumped {load.capacitance * 1e15:.3f} fF"
    if isinstance(load, LadderLoad):
        return f"a {load.ladder.segments}-segment ladder into {load.receiver.cell}"
    if isinstance(load, ReducedLoad):
        return f"the {load.reduction.kind} reduction"
    return repr(load)


def far_waveform(solution, node: int) -> Waveform:
    """A node of a solution at each step end and at the middle of each step, thinned."""
    steps = np.asarray(solution.ts, dtype=float)
    time = np.sort(np.concatenate([steps, (steps[:-1] + steps[1:]) / 2]))
    voltage = np.asarray(solution(time), dtype=float)[node]
    return Waveform(*simplify(time, voltage))


def receiver_stage(receiver: "CsmModel", far_edge: str, far: int, inner: int) -> tuple[list[Varying], TableSource]:
    """A receiver's first stage from the far end to its inner node: its pin, Miller and node capacitances, and its table."""
    values = receiver.capacitances[far_edge]
    breakpoints = np.array(values.breakpoints)
    varying = [
        Varying(far, GROUND, far, breakpoints, np.array(values.input)),
        Varying(inner, far, inner, breakpoints, np.array(values.miller[0])),
        Varying(inner, GROUND, inner, breakpoints, np.array(values.node[0] if values.node else values.output)),
    ]

    # The receiver's next coupling goes to a node that is not solved here, which
    # stays near its rail while the far end swings, so it counts to ground.
    if values.node:
        varying.append(Varying(inner, GROUND, inner, breakpoints, np.array(values.miller[1])))
    return varying, TableSource(receiver.tables[0], (far, inner), inner)


def driven_wire(ladder: Ladder, receiver: "CsmModel", input_edge: str) -> tuple[Network, np.ndarray, int]:
    """A ladder whose near end is the input itself, into a receiver's first stage; returns the network, a guess and the far end's index.

    The first segment's resistor joins the input to a node, which a table source of
    (u - v) / R does, and a bilinear lookup holds that current exactly.
    """
    segments = ladder.segments
    size = segments + 1
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    node_capacitances = ladder.node_capacitances()
    conductive = 1.0 / ladder.segment_resistance

    # place the ladder's nodes after the near end
    for node in range(segments):
        capacitance[node, node] = node_capacitances[node + 1]
    for near in range(segments - 1):
        conductance[np.ix_([near, near + 1], [near, near + 1])] += conductive * np.array([[1.0, -1.0], [-1.0, 1.0]])
    reach = np.array([-2.0 * receiver.vdd, 2.0 * receiver.vdd])
    resistor = Bilinear(AXES, (reach, reach), conductive * (reach[:, None] - reach[None, :]))

    # add the receiver's first stage at the far end
    far, inner = segments - 1, segments
    varying, source = receiver_stage(receiver, input_edge, far, inner)
    level = 0.0 if input_edge == "rise" else receiver.vdd
    names = [f"ladder{position}" for position in range(1, segments + 1)] + [f"receiver.{receiver.stages[0]['output']}"]
    network = Network(names, capacitance, np.zeros(size), conductance, [TableSource(resistor, (INPUT, 0), 0), source], varying)
    return network, np.array([level] * segments + [receiver.vdd - level]), far


@dataclass(frozen=True)
class WireResult:
    """The delay from a driven near end to the far end and the far end's slew in s, or the reason there are none."""

    delay: float = math.nan
    far_slew: float = math.nan
    failure: str = ""

    @property
    def failed(self) -> bool:
        return bool(self.failure)


def solve_driven_wire(waveform: Waveform, stop: float, ladder: Ladder, receiver: "CsmModel", input_edge: str, thresholds: Thresholds) -> WireResult:
    """A wire's near end driven by a sampled waveform, into a receiver's first stage: delay and far-end slew of one edge."""
    network, guess, far = driven_wire(ladder, receiver, input_edge)
    vdd = receiver.vdd
    sense = 1 if input_edge == "rise" else -1
    lower, upper = (share / 100 * vdd for share in thresholds.slew_pct(input_edge))
    events = [
        Event(INPUT, thresholds.input_pct(input_edge) / 100 * vdd, sense),
        Event(far, thresholds.output_pct(input_edge) / 100 * vdd, sense),
        Event(far, lower, sense),
        Event(far, upper, sense),
    ]
    try:
        near, middle, lows, highs = solve(network, waveform, guess, stop, events).crossings
    except SolveError as failure:
        return WireResult(failure=f"solve of a {ladder.segments}-segment ladder into {receiver.cell}, input {input_edge}, failed: {failure}")
    if not near:
        return WireResult(failure=f"the near end does not cross its threshold on its {input_edge}")
    started, ended = (lows, highs) if input_edge == "rise" else (highs, lows)
    if not (middle and ended):
        return WireResult(failure=f"the far end does not finish its {input_edge}")
    before = [moment for moment in started if moment <= ended[0]]
    if not before:
        return WireResult(failure=f"the far end does not start its {input_edge} before it ends")
    delay_found = middle[0] - near[0]
    if not delay_found > 0:
        return WireResult(failure=f"the wire's delay of {delay_found * 1e12:.3f} ps is not positive")
    return WireResult(delay_found, (ended[0] - before[-1]) / thresholds.slew_derate_from_library)


@dataclass(frozen=True)
class StageResult:
    """Figures of one solved point in s, or the reason it failed."""

    cell_delay: float = math.nan
    stage_delay: float = math.nan
    output_slew: float = math.nan
    far_slew: float = math.nan
    seconds: float = 0.0
    failure: str = ""

    @property
    def failed(self) -> bool:
        return bool(self.failure)


def save_arrays(path: Path | str, arrays: dict[str, np.ndarray]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)
    return path


def read_arrays(path: Path | str, build):
    """What build makes of a stored file's arrays; a missing, truncated or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"current-source model {path} does not exist")
    try:
        with np.load(path) as data:
            return build(data)
    except (OSError, KeyError, ValueError, TypeError, EOFError, zipfile.BadZipFile) as failure:
        raise ModelError(f"{path}: {type(failure).__name__}: {failure}") from None


def opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def simplify(time: np.ndarray, voltage: np.ndarray, tolerance: float = SIMPLIFY_VOLTS) -> tuple[np.ndarray, np.ndarray]:
    """Samples of a waveform that keep every other sample within tolerance of the line through them.

    From each kept sample the line is stretched to later samples until one sample
    between would leave the tolerance, and the sample before that end is kept. A
    line from the kept sample misses no sample by more than the tolerance while
    its slope lies between every sample's lowest and highest allowed slope, so the
    first end whose slope leaves that running interval is found without a loop.
    """
    kept = [0]
    anchor = 0
    count = time.size
    window = SIMPLIFY_WINDOW
    while anchor + 2 < count:
        last = min(anchor + window, count)
        span = time[anchor + 1 : last] - time[anchor]
        rise = voltage[anchor + 1 : last] - voltage[anchor]

        # find the first end whose line leaves the slopes allowed before it
        lowest = np.maximum.accumulate((rise - tolerance) / span)
        highest = np.minimum.accumulate((rise + tolerance) / span)
        slopes = rise[1:] / span[1:]
        failing = np.flatnonzero((slopes < lowest[:-1]) | (slopes > highest[:-1]))
        if failing.size:
            anchor += int(failing[0]) + 1
            kept.append(anchor)
            window = SIMPLIFY_WINDOW
        elif last == count:
            break
        else:
            window *= 2
    kept.append(count - 1)
    return time[kept], voltage[kept]


@dataclass
class CsmModel:
    """Tables and capacitances of an arc's chain of stages."""

    cell: str
    arc: str
    corner: str
    vdd: float
    stages: list[dict]
    tables: list[Bilinear]
    capacitances: dict[str, Capacitances]
    inverting: bool
    fit_report: list[dict] = field(default_factory=list)

    def output_edge(self, input_edge: str) -> str:
        return opposite(input_edge) if self.inverting else input_edge

    def arrays(self, prefix: str = "") -> dict[str, np.ndarray]:
        """The model as named arrays: a JSON header and each stage's table, every name after a prefix."""
        header = {
            "format": FORMAT,
            "cell": self.cell,
            "arc": self.arc,
            "corner": self.corner,
            "vdd": self.vdd,
            "inverting": self.inverting,
            "stages": self.stages,
            "axes": list(AXES),
            "capacitances": {edge: {"input": list(value.input), "miller": [list(stage) for stage in value.miller], "node": [list(node) for node in value.node], "output": list(value.output), "breakpoints": list(value.breakpoints)} for edge, value in self.capacitances.items()},
            "fit_report": self.fit_report,
        }
        arrays = {f"{prefix}header": np.array(json.dumps(header))}
        for number, table in enumerate(self.tables):
            arrays[f"{prefix}table{number}_vin"] = table.axes[0]
            arrays[f"{prefix}table{number}_vout"] = table.axes[1]
            arrays[f"{prefix}table{number}_current"] = table.values
        return arrays

    def save(self, path: Path | str) -> Path:
        """The model as an .npz file with a JSON header."""
        return save_arrays(path, self.arrays())

    @classmethod
    def load(cls, path: Path | str) -> "CsmModel":
        """Read a stored model once; a missing file or a foreign format is an error."""
        return read_arrays(path, lambda data: cls.from_arrays(data, path))

    @classmethod
    def from_arrays(cls, data, path: Path | str, prefix: str = "") -> "CsmModel":
        """A model from named arrays as arrays() writes them; a foreign format or a missing name is an error."""
        header = json.loads(str(data[f"{prefix}header"]))
        if header.get("format") != FORMAT:
            raise ModelError(f"{path}: format {header.get('format')!r} is not {FORMAT}")
        tables = []
        for number in range(len(header["stages"])):
            axes = (np.array(data[f"{prefix}table{number}_vin"]), np.array(data[f"{prefix}table{number}_vout"]))
            tables.append(Bilinear(tuple(header["axes"]), axes, np.array(data[f"{prefix}table{number}_current"])))
        capacitances = {
            edge: Capacitances(tuple(value["input"]), tuple(tuple(stage) for stage in value["miller"]), tuple(tuple(node) for node in value["node"]), tuple(value["output"]), tuple(value["breakpoints"]))
            for edge, value in header["capacitances"].items()
        }
        return cls(header["cell"], header["arc"], header["corner"], header["vdd"], header["stages"], tables, capacitances, header["inverting"], header["fit_report"])

    def chain_network(self, input_edge: str) -> tuple[list[str], np.ndarray, np.ndarray, list[TableSource], list[Varying]]:
        """Nodes, constant capacitance and input coupling (none), table sources and voltage-dependent capacitances of the chain."""
        count = len(self.stages)
        values = self.capacitances[input_edge]
        names = [stage["output"] for stage in self.stages]
        breakpoints = np.array(values.breakpoints)

        # couple each stage's input to its output, ground each output
        varying = []
        for position in range(count):
            before = INPUT if position == 0 else position - 1
            varying.append(Varying(position, before, position, breakpoints, np.array(values.miller[position])))
            own = values.node[position] if position < count - 1 else values.output
            varying.append(Varying(position, GROUND, position, breakpoints, np.array(own)))
        sources = [TableSource(table, (INPUT if position == 0 else position - 1, position), position) for position, table in enumerate(self.tables)]
        return names, np.zeros((count, count)), np.zeros(count), sources, varying

    def rails(self, input_level: float) -> list[float]:
        """Each stage output's level before the edge, every stage inverting."""
        levels, level = [], input_level
        for _ in self.stages:
            level = self.vdd - level
            levels.append(level)
        return levels

    def network(self, input_edge: str, load) -> tuple[Network, np.ndarray, int]:
        """The stage network with its load, a starting guess and the far end's state index."""
        names, capacitance, coupling, sources, varying = self.chain_network(input_edge)
        start = 0.0 if input_edge == "rise" else self.vdd
        guess = self.rails(start)
        count = len(names)
        if isinstance(load, LumpedLoad):
            capacitance[-1, -1] += load.capacitance
            return Network(names, capacitance, coupling, np.zeros((count, count)), sources, varying), np.array(guess), count - 1
        if isinstance(load, ReducedLoad):
            return self.reduced_network(names, capacitance, coupling, sources, varying, guess, load.reduction)
        if not isinstance(load, LadderLoad):
            raise ModelError(f"unknown load {load!r}")

        # add the ladder's nodes after the output
        segments = load.ladder.segments
        receiver = load.receiver
        size = count + segments + 1
        matrix = np.zeros((size, size))
        matrix[:count, :count] = capacitance
        conductance = np.zeros((size, size))
        node_capacitances = load.ladder.node_capacitances()
        ladder_nodes = [count - 1] + list(range(count, count + segments))
        for position, node in enumerate(ladder_nodes):
            matrix[node, node] += node_capacitances[position]
        conductive = 1.0 / load.ladder.segment_resistance
        for near, far in zip(ladder_nodes[:-1], ladder_nodes[1:]):
            conductance[near, near] += conductive
            conductance[far, far] += conductive
            conductance[near, far] -= conductive
            conductance[far, near] -= conductive

        # add the receiver's first stage at the far end
        far = ladder_nodes[-1]
        inner = size - 1
        received, source = receiver_stage(receiver, self.output_edge(input_edge), far, inner)
        varying = varying + received
        sources = sources + [source]
        output_level = guess[-1]
        guess = guess + [output_level] * segments + [receiver.vdd - output_level]
        names = names + [f"ladder{position}" for position in range(1, segments + 1)] + [f"receiver.{receiver.stages[0]['output']}"]
        return Network(names, matrix, np.concatenate([coupling, np.zeros(segments + 1)]), conductance, sources, varying), np.array(guess), far

    def reduced_network(self, names, capacitance, coupling, sources, varying, guess, reduction: Reduction) -> tuple[Network, np.ndarray, int]:
        """The chain into a reduced wire, with the far end's transfer as states that do not load it."""
        values = (reduction.near, reduction.resistance, reduction.far, reduction.first, reduction.second)
        if not (all(math.isfinite(value) for value in values) and min(values) >= 0 and reduction.first > 0 and reduction.capacitance > 0):
            raise ModelError(f"{reduction.kind} reduction {reduction} needs finite values of at least zero, a positive a1 and a capacitance")
        if reduction.resistance > 0 and reduction.far <= 0:
            raise ModelError(f"{reduction.kind} reduction has a series resistance but no far capacitance")
        output = len(names) - 1
        nodes = list(names)

        # add the pi's far node behind its resistor
        pi_far = None
        if reduction.resistance > 0:
            pi_far = len(nodes)
            nodes.append("pi.far")

        # The far end's transfer 1 / (1 + a1 s + a2 s^2) runs as states y and z = a1 dy/dt,
        # driven by the output but drawing no current from it. Each row is scaled by the
        # wire's capacitance over a1, so the states weigh like nodes of the wire.
        far = len(nodes)
        nodes.append("far")
        if reduction.second > 0:
            nodes.append("far.rate")
        size = len(nodes)
        matrix = np.zeros((size, size))
        matrix[: len(names), : len(names)] = capacitance
        conductance = np.zeros((size, size))
        scale = reduction.capacitance / reduction.first

        # place the reduced wire
        matrix[output, output] += reduction.near
        if pi_far is not None:
            matrix[pi_far, pi_far] += reduction.far
            conductive = 1.0 / reduction.resistance
            conductance[np.ix_([output, pi_far], [output, pi_far])] += conductive * np.array([[1.0, -1.0], [-1.0, 1.0]])

        # place the transfer states
        matrix[far, far] = scale * reduction.first
        if reduction.second > 0:
            rate = far + 1
            conductance[far, rate] = -scale
            matrix[rate, rate] = scale * reduction.second / reduction.first
            conductance[rate, [rate, far, output]] = [scale, scale, -scale]
        else:
            conductance[far, [far, output]] = [scale, -scale]

        # start the wire at the output's level and the rate at zero
        level = guess[-1]
        guess = list(guess) + [level] * (far + 1 - len(names)) + [0.0] * (size - far - 1)
        return Network(nodes, matrix, np.concatenate([coupling, np.zeros(size - len(names))]), conductance, sources, varying), np.array(guess), far

    def solve_point(self, input_edge: str, waveform: Waveform, stop: float, load, thresholds: Thresholds, output_edge: str | None = None) -> StageResult:
        """Cell and stage delay and the output and far-end slews of one edge; a point with no crossing or a negative delay fails.

        An output edge, where given, must be the one that the input edge gives.
        """
        return self.solved(input_edge, waveform, stop, load, thresholds, output_edge)[0]

    def solve_stage(self, input_edge: str, waveform: Waveform, stop: float, load, thresholds: Thresholds, output_edge: str | None = None) -> tuple[StageResult, Waveform | None]:
        """The figures of solve_point and the far end's solved waveform, thinned; a failed point has no waveform."""
        result, solution, far = self.solved(input_edge, waveform, stop, load, thresholds, output_edge)
        return result, None if result.failed else far_waveform(solution.solution, far)

    def solved(self, input_edge: str, waveform: Waveform, stop: float, load, thresholds: Thresholds, output_edge: str | None) -> tuple[StageResult, Solution | None, int]:
        """A point's figures, its solution where it has one, and the far end's state index."""
        edge = self.output_edge(input_edge)
        if output_edge is not None and output_edge != edge:
            raise ModelError(f"{self.cell} {self.arc}: an input {input_edge} gives an output {edge}, not {output_edge}")
        network, guess, far = self.network(input_edge, load)
        output = len(self.stages) - 1
        sense = 1 if edge == "rise" else -1
        lower, upper = thresholds.slew_pct(edge)
        levels = {
            "input": thresholds.input_pct(input_edge) / 100 * self.vdd,
            "middle": thresholds.output_pct(edge) / 100 * self.vdd,
            "lower": lower / 100 * self.vdd,
            "upper": upper / 100 * self.vdd,
        }
        events = [Event(INPUT, levels["input"], 1 if input_edge == "rise" else -1)]
        for node in (output, far):
            events += [Event(node, levels[name], sense) for name in ("middle", "lower", "upper")]
        try:
            solution = solve(network, waveform, guess, stop, events)
        except SolveError as failure:
            return StageResult(failure=f"solve of {self.cell} {self.arc}, input {input_edge} into {load_name(load)}, failed: {failure}"), None, far
        found = solution.crossings

        # take the input's crossing, then the output's and far end's after it
        if not found[0]:
            return StageResult(seconds=solution.seconds, failure=f"the input does not cross {levels['input']:.3f} V"), None, far
        start = found[0][0]
        figures = {}
        for name, first in (("output", 1), ("far", 4)):
            middle, lows, highs = found[first], found[first + 1], found[first + 2]
            if not middle:
                return StageResult(seconds=solution.seconds, failure=f"the {name} node has no {edge} crossing of {levels['middle']:.3f} V"), None, far
            figures[f"{name}_delay"] = middle[0] - start
            near, far_levels = (lows, highs) if edge == "rise" else (highs, lows)
            if not far_levels:
                return StageResult(seconds=solution.seconds, failure=f"the {name} node does not finish its {edge}"), None, far
            end = far_levels[0]
            before = [moment for moment in near if moment <= end]
            if not before:
                return StageResult(seconds=solution.seconds, failure=f"the {name} node does not start its {edge} before it ends"), None, far
            figures[f"{name}_slew"] = (end - before[-1]) / thresholds.slew_derate_from_library
        for name in ("output_delay", "far_delay"):
            if not figures[name] > 0:
                return StageResult(seconds=solution.seconds, failure=f"{name.replace('_', ' ')} of {figures[name] * 1e12:.3f} ps is not positive"), None, far
        return StageResult(figures["output_delay"], figures["far_delay"], figures["output_slew"], figures["far_slew"], solution.seconds), solution, far

    def output_timing(self, input_edge: str, waveform: Waveform, stop: float, load, thresholds: Thresholds) -> tuple[float, float] | str:
        """The time of the last stage's output threshold crossing and its slew (s), or why there is none.

        Unlike solve_point, this times a node against the clock and not against the
        input, so it serves a receiver's inner node, which can cross before its input.
        """
        network, guess, _ = self.network(input_edge, load)
        output = len(self.stages) - 1
        edge = self.output_edge(input_edge)
        sense = 1 if edge == "rise" else -1
        lower, upper = (share / 100 * self.vdd for share in thresholds.slew_pct(edge))
        events = [Event(output, thresholds.output_pct(edge) / 100 * self.vdd, sense), Event(output, lower, sense), Event(output, upper, sense)]
        try:
            middle, lows, highs = solve(network, waveform, guess, stop, events).crossings
        except SolveError as failure:
            return f"solve of {self.cell} {self.arc}, input {input_edge} into {load_name(load)}, failed: {failure}"
        near, far = (lows, highs) if edge == "rise" else (highs, lows)
        if not (middle and far):
            return f"the output node does not finish its {edge}"
        before = [moment for moment in near if moment <= far[0]]
        if not before:
            return f"the output node does not start its {edge} before it ends"
        return middle[0], (far[0] - before[-1]) / thresholds.slew_derate_from_library

    def solve_many(self, points: list[tuple[str, Waveform, float, object]], thresholds: Thresholds) -> list[StageResult]:
        """Many (input edge, waveform, stop, load) points on one loaded model."""
        return [self.solve_point(edge, waveform, stop, load, thresholds) for edge, waveform, stop, load in points]


def confirm_point(model, point, input_edge: str, output_edge: str, thresholds: Thresholds) -> dict:
    """One fitting point solved into its lumped load against its own ngspice run, delay and slew errors in %."""
    entry = {"slew_ns": point.ramp.slew, "load_pf": point.ramp.load, "input_edge": input_edge, "output_edge": output_edge}
    waveform = Waveform(*simplify(point.time, point.input))
    result = model.solve_point(input_edge, waveform, float(point.time[-1]), LumpedLoad(point.ramp.load * 1e-12), thresholds, output_edge)
    if result.failed:
        entry["failure"] = result.failure
        return entry
    reference_delay = delay(point.time, point.input, point.nodes[-1], input_edge, output_edge, thresholds, model.vdd)
    reference_slew = slew(point.time, point.nodes[-1], output_edge, thresholds, model.vdd)
    entry["delay_error_pct"] = round(100 * (result.cell_delay - reference_delay) / reference_delay, 3)
    entry["slew_error_pct"] = round(100 * (result.output_slew - reference_slew) / reference_slew, 3)
    return entry
