"""Transistor-level references of the rings."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarc.cases.rings import RingCase, StartLevels, stage_arc, start_levels
from zarc.cases.stages import MAX_STEP_NS, CaseError, Substitute, device_lines, instance, substituted
from zarc.cells import Cell
from zarc.kit import Kit
from zarc.measure import EDGES, MeasureError, crossing
from zarc.raw import Plot, RawError
from zarc.runner import Deck, fill
from zarc.stimulus import level
from zarc.wire.ladder import ladder

# The run lasts 15 predicted periods and one lap, so that a prediction a few
# percent fast still leaves every stage input its 24 crossings of vdd/2.
RUN_PERIODS = 15
LAP_SHARE = 0.5
CROSSINGS = 24
START_CROSSINGS = 4
DROPPED_PERIODS = 4
PERIOD_SPREAD = 0.005
RAIL_SHARE = 0.1


@dataclass(frozen=True)
class StageDelay:
    """One stage's delay from its input to the next stage's input for one output edge, in seconds."""

    stage: int
    cell: str
    arc: str
    input_edge: str
    edge: str
    delay: float


@dataclass(frozen=True)
class RingReference:
    """A ring's period and stage delays from ngspice, in seconds."""

    ring: str
    period: float
    periods: list[float]
    delays: list[StageDelay]


def stage_nodes(number: int) -> dict[str, str]:
    """Instance and top-level node names of one stage of a ring."""
    prefix = f"s{number}"
    return {"instance": prefix, "input": f"{prefix}_in", "output": f"{prefix}_out", "wire": f"{prefix}w"}


def input_trace(number: int) -> str:
    return f"v({stage_nodes(number)['input']})"


def storage_trace(number: int, cell: Cell, name: str) -> str:
    return f"v(x{stage_nodes(number)['instance']}.{cell.storage[name]})"


def ring_deck(
    kit: Kit,
    ring: RingCase,
    cells: dict[str, Cell],
    predicted_period: float,
    header: Path | None = None,
    netlist: Path | None = None,
    substitutes: dict[int, Substitute] | None = None,
    includes: tuple[Path, ...] = (),
) -> tuple[Deck, float]:
    """A deck of the whole ring at a 2 ps maximum step, and its stop in ns.

    The predicted period is in ns. The stop is rounded up to a whole ns, so that a
    small change of the prediction leaves the deck's text and its cache key alone.
    A substitute from the subcircuit files of includes stands in for a stage's
    cell and holds no stored value to set. A ring whose every stage has one reads
    no device model, and is named as a playback.
    """
    if not (math.isfinite(predicted_period) and predicted_period > 0):
        raise CaseError(f"ring {ring.name}: predicted period {predicted_period} ns must be positive")
    substitutes = substitutes or {}
    strays = sorted(set(substitutes) - set(range(len(ring.stages))))
    if strays:
        raise CaseError(f"ring {ring.name}: a substitute for stage {strays[0]}, where the stages are 0 to {len(ring.stages) - 1}")
    vdd = kit.corner.vdd
    stop = float(math.ceil(round((RUN_PERIODS + LAP_SHARE) * predicted_period, 6)))
    starts = start_levels(ring, cells)

    # write each stage, its wire and its stored values
    circuits, traces = [], []
    initial_conditions = [f".ic v({stage_nodes(0)['input']})={level(starts[0].input, vdd)}"]
    for number, stage in enumerate(ring.stages):
        cell = cells[stage.cell]
        node = stage_nodes(number)
        following = stage_nodes((number + 1) % len(ring.stages))
        wire = ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments)
        lines = instance(kit, cell, stage_arc(cells, stage, ring.name), node["instance"], node["input"], node["output"], stage.side_pins)
        stored = starts[number].stored
        if number in substitutes:
            lines, stored = substituted(lines, substitutes[number]), {}
        circuits.append(f"* stage {number}: {stage.cell} {stage.arc}, {stage.wire.wire_class} {stage.wire.length_um:g} um in {stage.wire.segments} segments")
        circuits += [line for line in lines if not line.startswith(".ic")]
        circuits.append(wire.elements(node["wire"], node["output"], following["input"]).rstrip())
        initial_conditions += [f".ic {storage_trace(number, cell, name)}={level(value, vdd)}" for name, value in stored.items()]
        traces += [input_trace(number)] + [storage_trace(number, cell, name) for name in stored]

    # read the device models unless every stage is a subcircuit
    played = len(substitutes) == len(ring.stages)
    reads = [] if played else [device_lines(kit, header, netlist)]
    reads += [f'.include "{Path(path).resolve()}"' for path in includes]

    # fill the template
    text = fill(
        "ring.sp",
        device_lines="\n".join(reads),
        level="behavioural subcircuits" if played else "transistor level",
        vdd=f"{vdd:g}",
        name=ring.name,
        stages=len(ring.stages),
        circuits="\n".join(circuits),
        initial_conditions="\n".join(initial_conditions),
        max_step=f"{MAX_STEP_NS:g}n",
        stop=f"{stop:g}n",
        traces=" ".join(traces),
    )

    # count each stage as a watchdog point
    return Deck(f"{'playback' if played else 'rings'}.{ring.name}", text, points=len(ring.stages)), stop


def crossings(time: np.ndarray, voltage: np.ndarray, threshold: float, edge: str) -> np.ndarray:
    """Every time where a waveform crosses a level along an edge, linearly interpolated as zarc.measure does."""
    head, tail = voltage[:-1], voltage[1:]
    passing = (head < threshold) & (tail >= threshold) if edge == "rise" else (head > threshold) & (tail <= threshold)
    segments = np.flatnonzero(passing)
    fraction = (threshold - head[segments]) / (tail[segments] - head[segments])
    return time[segments] + fraction * (time[segments + 1] - time[segments])


def _trace(plot: Plot, name: str, size: int | None, where: str) -> np.ndarray:
    """A trace as a float array; a missing, garbled or non-finite trace is an error."""
    try:
        values = np.asarray(plot.trace(name), dtype=float)
    except RawError as failure:
        raise MeasureError(f"{where}: {failure}") from None
    if values.ndim != 1 or (size is not None and values.size != size):
        raise MeasureError(f"{where}: trace {name} holds {values.shape} samples where the time holds {size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{where}: trace {name} holds NaN or infinite samples")
    return values


def _time(plot: Plot, stop: float, where: str) -> np.ndarray:
    """The time of a run that starts at zero and reaches its stop in ns."""
    time = _trace(plot, "time", None, where)
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{where}: the time is not a strictly increasing run of samples")
    if time[0] != 0.0:
        raise MeasureError(f"{where}: the run starts at {time[0] * 1e9:.6g} ns, not at zero")
    if not (math.isfinite(stop) and stop > 0):
        raise MeasureError(f"{where}: stop {stop} ns must be positive")
    if time[-1] < (stop - MAX_STEP_NS) * 1e-9:
        raise MeasureError(f"{where}: the run ends at {time[-1] * 1e9:.6g} ns, short of its stop at {stop:g} ns")
    return time


def _check_start(plot: Plot, ring: RingCase, cells: dict[str, Cell], starts: list[StartLevels], size: int, vdd: float, where: str, played_stages: frozenset[int]) -> None:
    """Every storage node of a stage at transistor level within RAIL_SHARE of vdd of its .ic rail at time zero."""
    for number, (stage, start) in enumerate(zip(ring.stages, starts)):
        if number in played_stages:
            continue
        cell = cells[stage.cell]
        for name, value in start.stored.items():
            trace = storage_trace(number, cell, name)
            found = _trace(plot, trace, size, where)[0]
            rail = vdd if value else 0.0
            if not abs(found - rail) <= RAIL_SHARE * vdd:
                raise MeasureError(
                    f"{where}: start-up failed: stage {number} ({stage.cell}) storage node {name} {trace} is at {found:.3f} V at time zero, "
                    f"not within {RAIL_SHARE * vdd:.3g} V of its .ic rail {rail:g} V"
                )


def _check_crossings(time: np.ndarray, inputs: list[np.ndarray], stop: float, vdd: float, where: str) -> None:
    """Every stage input crosses vdd/2 at least CROSSINGS times, both directions counted."""
    counts = [sum(crossings(time, voltage, vdd / 2, edge).size for edge in EDGES) for voltage in inputs]
    fewest = int(np.argmin(counts))
    if counts[fewest] < START_CROSSINGS:
        raise MeasureError(f"{where}: the ring did not start: stage {fewest}'s input crosses vdd/2 {counts[fewest]} times in {stop:g} ns")
    if counts[fewest] < CROSSINGS:
        raise MeasureError(
            f"{where}: the run of {stop:g} ns was too short: stage {fewest}'s input crosses vdd/2 {counts[fewest]} times, "
            f"{CROSSINGS - counts[fewest]} short of the {CROSSINGS} needed"
        )


def measure_ring(plot: Plot, ring: RingCase, cells: dict[str, Cell], kit: Kit, stop: float, played_stages: frozenset[int] = frozenset()) -> RingReference:
    """The period and each stage's delay for each output edge, from a run of ring_deck with its stop in ns.

    A stage of played_stages is a subcircuit with no storage node whose start to check. Every
    failure's message begins with the ring's name, so a caller adds none.
    """
    where = f"ring {ring.name}"
    vdd = kit.corner.vdd
    thresholds = kit.thresholds()
    time = _time(plot, stop, where)
    inputs = [_trace(plot, input_trace(number), time.size, where) for number in range(len(ring.stages))]

    # check the start and the crossings
    _check_start(plot, ring, cells, start_levels(ring, cells), time.size, vdd, where, played_stages)
    _check_crossings(time, inputs, stop, vdd, where)

    # take the periods from stage 0's rising crossings
    rising = crossings(time, inputs[0], vdd / 2, "rise")
    kept = np.diff(rising)[DROPPED_PERIODS:]
    period = float(np.mean(kept))
    if (kept.max() - kept.min()) / period > PERIOD_SPREAD:
        raise MeasureError(
            f"{where}: the kept periods disagree: the largest {kept.max() * 1e12:.2f} ps and the least {kept.min() * 1e12:.2f} ps "
            f"differ by {(kept.max() - kept.min()) / period * 100:.3f}% of their mean, more than {PERIOD_SPREAD * 100:g}%"
        )

    # measure each stage's delay over the kept periods
    first, last = rising[DROPPED_PERIODS], rising[-1]
    delays = []
    for number, stage in enumerate(ring.stages):
        arc = stage_arc(cells, stage, ring.name)
        following = inputs[(number + 1) % len(ring.stages)]
        for edge in EDGES:
            input_edge = arc.output_edge(edge)
            input_times = crossings(time, inputs[number], thresholds.input_pct(input_edge) / 100 * vdd, input_edge)
            input_times = input_times[(input_times >= first) & (input_times < last)]
            if input_times.size != kept.size:
                raise MeasureError(f"{where}: stage {number}'s input has {input_times.size} {input_edge} crossings in the {kept.size} kept periods")
            found = []
            for start in input_times:
                try:
                    end = crossing(time, following, thresholds.output_pct(edge) / 100 * vdd, edge, after=start)
                except MeasureError as failure:
                    raise MeasureError(f"{where}: stage {number}, {input_edge} input at {start * 1e9:.4f} ns: {failure}") from None
                found.append(end - start)
            delay = float(np.mean(found))
            if not delay > 0:
                raise MeasureError(f"{where}: stage {number} {edge} delay {delay * 1e12:.3f} ps is not positive")
            delays.append(StageDelay(number, stage.cell, stage.arc, input_edge, edge, delay))
    return RingReference(ring.name, period, [float(value) for value in kept], delays)
