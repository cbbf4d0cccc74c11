"""Ring predictor from the current-source models."""

import time as clock
from dataclasses import dataclass, field

import numpy as np

from zarc.cases.rings import RingCase
from zarc.csm.model import CsmModel, LadderLoad
from zarc.csm.solve import Waveform
from zarc.stimulus import full_ramp
from zarc.thresholds import Thresholds
from zarc.wire.ladder import Ladder

MAX_LAPS = 12
SETTLED_PS = 0.1

# stage 0's first input, a rising ramp after a flat lead, in s
FIRST_SLEW = 0.1e-9
FIRST_LEAD = 0.05e-9

# each stage is solved until its input's crossing plus a fixed time and one that
# grows with its wire's capacitance, as the references settle
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 25.0e3

# A far-end waveform is handed on from where it leaves its rail by this share of
# vdd, less a lead, so each stage starts from its DC state.
DEPARTURE_SHARE = 0.001
HANDOVER_LEAD = 0.02e-9

# A far end has settled where it last enters a band of this share of vdd about
# the rail it ends on, a band that the cold stop leaves the far ends of the
# committed rings inside. A later lap's solve of the same
# stage and edge stops that long after its own input's crossing, stretched by a
# share and lengthened by a margin for the drift between laps, and the solve
# stands only where its far end settles at least the margin before its stop.
SETTLED_SHARE = 0.001
WINDOW_STRETCH = 0.1
WINDOW_MARGIN = 0.1e-9


class PredictionError(Exception):
    pass


@dataclass(frozen=True)
class StageSolve:
    """One stage of one lap: its edges, its input waveform and crossing (s) and its figures."""

    lap: int
    stage: int
    input_edge: str
    output_edge: str
    input: Waveform
    input_crossing: float
    stop: float
    stage_delay: float
    cell_delay: float
    far_slew: float
    seconds: float


@dataclass
class RingPrediction:
    """The laps of a ring up to convergence, its period, each stage's delays and far-end slew by output edge, the CPU time of the prediction, and each solve that stopped cold where a warm one would have stopped on what it learned, with the reason."""

    ring: str
    solves: list[StageSolve] = field(default_factory=list)
    movements: list[float] = field(default_factory=list)
    period: float = float("nan")
    stage_delays: dict[tuple[int, str], float] = field(default_factory=dict)
    cell_delays: dict[tuple[int, str], float] = field(default_factory=dict)
    far_slews: dict[tuple[int, str], float] = field(default_factory=dict)
    cpu_seconds: float = 0.0
    fallbacks: list[str] = field(default_factory=list)

    @property
    def laps(self) -> int:
        return 1 + max(solve.lap for solve in self.solves)


def first_input(vdd: float, thresholds: Thresholds) -> Waveform:
    """Stage 0's input on the first lap: a rising ramp after a flat lead."""
    ramp = full_ramp(FIRST_SLEW * 1e9, thresholds, "rise") * 1e-9
    return Waveform(np.array([0.0, FIRST_LEAD, FIRST_LEAD + ramp]), np.array([0.0, 0.0, vdd]))


def handover(waveform: Waveform, vdd: float, where: str) -> Waveform:
    """A far end's waveform from just before it leaves its starting rail."""
    start = float(waveform.voltage[0])
    moved = np.flatnonzero(np.abs(waveform.voltage - start) > DEPARTURE_SHARE * vdd)
    if moved.size == 0:
        raise PredictionError(f"{where}: the far end never leaves its starting rail")
    begin = max(float(waveform.time[0]), float(waveform.time[max(moved[0] - 1, 0)]) - HANDOVER_LEAD)
    kept = waveform.time > begin
    return Waveform(np.concatenate(([begin], waveform.time[kept])), np.concatenate(([float(waveform.value(begin))], waveform.voltage[kept])))


def predict_ring(ring: RingCase, models: list[CsmModel], ladders: list[Ladder], thresholds: Thresholds, max_laps: int = MAX_LAPS, progress=None, warm: bool = True) -> RingPrediction:
    """Solve the ring stage by stage and lap by lap until stage 0's lap time settles.

    Each stage drives its ladder into the next stage's receiver, and its far end's
    waveform is the next stage's input. Lap n starts at stage 0's input crossing of
    lap n - 1, so the crossing measured from it is lap n - 1's time. The loop stops
    when that moves by less than SETTLED_PS between laps n and n + 2, since like
    edges are two laps apart, and fails with the last movement after max_laps laps.

    Every solve starts where its input is handed over. Cold, each one stops at
    SETTLE plus SETTLE_PER_FARAD of its wire after its input's crossing. Warm, the
    first solve of each stage and edge stops cold, and each later one stops where
    the last like solve's far end settled (learned_window), or cold if that is
    sooner. A warm solve that fails, or whose far end settles later than
    WINDOW_MARGIN before its stop, is solved again to the cold stop, and a solve
    whose last like solve learned no window stops cold; each such fallback goes to
    progress and to the prediction's fallbacks. Only the far end is watched, so
    the receiver's inner node counts only through its pull on the far end.
    """
    count = len(ring.stages)
    if not (len(models) == count and len(ladders) == count):
        raise PredictionError(f"ring {ring.name}: {len(models)} models and {len(ladders)} ladders for {count} stages")
    began = clock.process_time()
    vdd = models[0].vdd
    prediction = RingPrediction(ring.name)
    waveform = first_input(vdd, thresholds)
    input_edge = "rise"
    lap_starts: list[float] = []
    windows: dict[tuple[int, str], float | str] = {}
    for lap in range(max_laps):
        for number, model in enumerate(models):
            receiver = models[(number + 1) % count]
            ladder = ladders[number]
            load = LadderLoad(ladder, receiver)
            where = f"ring {ring.name}, lap {lap}, stage {number} ({model.cell} {model.arc}, input {input_edge})"
            crossing = input_crossing(waveform, input_edge, thresholds, vdd, where)
            output_edge = model.output_edge(input_edge)

            # choose the stop
            cold = crossing + SETTLE + SETTLE_PER_FARAD * ladder.capacitance
            learned = windows.get((number, input_edge)) if warm else None
            if isinstance(learned, str):
                note(prediction, progress, f"{where}: solved to the cold stop, since the last solve of this edge learned no window: {learned}")
            stop = min(crossing + learned, cold) if isinstance(learned, float) else cold

            # solve the stage into its ladder and the next stage's receiver
            result, far = model.solve_stage(input_edge, waveform, stop, load, thresholds, output_edge)
            settled = result.failure if result.failed else settled_time(far, output_edge, thresholds, vdd)
            if stop < cold and not (isinstance(settled, float) and settled <= stop - WINDOW_MARGIN):
                reason = settled if isinstance(settled, str) else f"its far end settles at {settled * 1e9:.4f} ns, less than {WINDOW_MARGIN * 1e9:.3f} ns before the stop"
                note(prediction, progress, f"{where}: the learned stop at {stop * 1e9:.4f} ns was not enough ({reason}), so it was solved again to the cold stop at {cold * 1e9:.4f} ns")
                stop = cold
                result, far = model.solve_stage(input_edge, waveform, stop, load, thresholds, output_edge)
                settled = result.failure if result.failed else settled_time(far, output_edge, thresholds, vdd)
            if result.failed:
                raise PredictionError(f"{where}: {result.failure}")
            windows[(number, input_edge)] = learned_window(settled, crossing)
            prediction.solves.append(StageSolve(lap, number, input_edge, output_edge, waveform, crossing, stop, result.stage_delay, result.cell_delay, result.far_slew, result.seconds))
            if number == 0:
                lap_starts.append(crossing)

            # hand the far end on
            waveform = handover(far, vdd, where)
            input_edge = output_edge

        # compare the lap's time with that of two laps before
        lap_starts_next = lap_starts + [input_crossing(waveform, input_edge, thresholds, vdd, f"ring {ring.name}, lap {lap + 1}, stage 0")]
        times = np.diff(lap_starts_next)
        if progress:
            progress(f"ring {ring.name}: lap {lap} of {times[-1] * 1e12:.2f} ps")
        if times.size >= 3:
            movement = abs(float(times[-1] - times[-3]))
            prediction.movements.append(movement)
            if movement < SETTLED_PS * 1e-12:
                finish(prediction, count)
                prediction.cpu_seconds = clock.process_time() - began
                return prediction
    last = f"{prediction.movements[-1] * 1e12:.3f} ps" if prediction.movements else "not measured"
    raise PredictionError(f"ring {ring.name}: the lap time still moves by {last} after {max_laps} laps, more than {SETTLED_PS} ps")


def note(prediction: RingPrediction, progress, message: str) -> None:
    """Keep a fallback to the cold stop and tell progress of it."""
    prediction.fallbacks.append(message)
    if progress:
        progress(message)


def settled_time(far: Waveform, edge: str, thresholds: Thresholds, vdd: float) -> float | str:
    """Where a far end last enters the band of SETTLED_SHARE of vdd about the rail of its edge, or why it has no such time.

    The far end must cross its last slew threshold and end inside the band. The band
    lies inside that threshold, so the far end settles after the crossing.
    """
    rail = vdd if edge == "rise" else 0.0
    band = SETTLED_SHARE * vdd
    distance = np.abs(far.voltage - rail)

    # check the last slew threshold and the end
    level = thresholds.slew_pct(edge)[1 if edge == "rise" else 0] / 100 * vdd
    if not np.any((distance[:-1] > abs(rail - level)) & (distance[1:] <= abs(rail - level))):
        return f"the far end has no {edge} crossing of {level:.3f} V"
    if not distance[-1] <= band:
        return f"the far end ends {distance[-1] * 1e3:.4f} mV from its {edge} rail, more than {band * 1e3:.4f} mV"

    # find where it last enters the band
    index = int(np.flatnonzero(distance > band)[-1])
    return float(np.interp(band, distance[index : index + 2][::-1], far.time[index : index + 2][::-1]))


def learned_window(settled: float | str, crossing: float) -> float | str:
    """The time from an input's crossing to a later lap's stop, from where the far end settled; a reason for none passes through."""
    if isinstance(settled, str):
        return settled
    return (settled - crossing) * (1 + WINDOW_STRETCH) + WINDOW_MARGIN


def input_crossing(waveform: Waveform, edge: str, thresholds: Thresholds, vdd: float, where: str) -> float:
    """The first crossing of the input threshold by a waveform in the direction of its edge; where begins a failure's message."""
    level = thresholds.input_pct(edge) / 100 * vdd
    above = waveform.voltage >= level if edge == "rise" else waveform.voltage <= level
    passing = np.flatnonzero(above[1:] & ~above[:-1])
    if passing.size == 0:
        raise PredictionError(f"{where}: the waveform has no {edge} crossing of {level:.3f} V")
    index = int(passing[0])
    head, tail = waveform.voltage[index], waveform.voltage[index + 1]
    return float(waveform.time[index] + (level - head) / (tail - head) * (waveform.time[index + 1] - waveform.time[index]))


def finish(prediction: RingPrediction, count: int) -> None:
    """The period and each stage's figures of the last two laps, one of each edge at stage 0."""
    last = max(solve.lap for solve in prediction.solves)
    kept = [solve for solve in prediction.solves if solve.lap >= last - 1]
    for solve in kept:
        prediction.stage_delays[(solve.stage, solve.output_edge)] = solve.stage_delay
        prediction.cell_delays[(solve.stage, solve.output_edge)] = solve.cell_delay
        prediction.far_slews[(solve.stage, solve.output_edge)] = solve.far_slew
    if len(prediction.stage_delays) != 2 * count:
        raise PredictionError(f"ring {prediction.ring}: the last two laps give {len(prediction.stage_delays)} stage delays, not {2 * count}")
    prediction.period = sum(solve.stage_delay for solve in kept)
