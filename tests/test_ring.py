"""Tests of the ring cases and the ring predictor."""

import math
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import tt_model_decks
from test_csm_model import THRESHOLDS, VDD, constant, resistor, table

import zarc.bench.rings
from zarc.bench.rings import RingResult, RingRun, period_error, reference_times, ring_ladders, ring_text, run_rings, stage_ratio
from zarc.bench.stages import BenchError
from zarc.cases.ring_reference import RingReference, StageDelay
from zarc.cases.rings import RingCase, inversions, load_rings, read_ring, stage_arc, start_levels
from zarc.cases.stages import CaseError, Wire
from zarc.cells import load_cells
from zarc.cli import rings_under_test
from zarc.csm.build import model_path
from zarc.csm.model import CsmModel, LadderLoad, StageResult
from zarc.csm.solve import Waveform
from zarc.kit import load_kit
from zarc.pending import Pending, parse_pending
from zarc.report.errors import ErrorRow
from zarc.ring.predictor import DEPARTURE_SHARE, HANDOVER_LEAD, MAX_LAPS, SETTLE, SETTLE_PER_FARAD, SETTLED_SHARE, WINDOW_MARGIN, WINDOW_STRETCH, PredictionError, RingPrediction, StageSolve, finish, handover, input_crossing, predict_ring, settled_time
from zarc.runner import Deck, Runner
from zarc.wire.ladder import Ladder, WIRE_CLASSES

# the seven models' decks start in the early runs
EARLY_DECKS = {"tt_models": tt_model_decks}

RINGS = Path(__file__).parent / "cases" / "rings"
SAMPLE = RINGS / "ring3_li1.toml"


def test_committed_rings_cover_every_ring_arc():
    cells = load_cells()
    rings = load_rings(RINGS, cells)
    print([(ring.name, len(ring.stages), inversions(ring, cells)) for ring in rings])
    assert sorted(len(ring.stages) for ring in rings) == [3, 5, 7]

    # one wire class a ring, every wire inside its class
    assert sorted({ring.stages[0].wire.wire_class for ring in rings}) == sorted(WIRE_CLASSES)
    for ring in rings:
        assert len({stage.wire.wire_class for stage in ring.stages}) == 1, ring.name
        for stage in ring.stages:
            chosen = WIRE_CLASSES[stage.wire.wire_class]
            assert chosen.shortest_um <= stage.wire.length_um <= chosen.longest_um and stage.wire.segments >= 8, ring.name

    # every transparent arc in a ring, the 3-stage ring of the cells that CI models at every corner
    arcs = {(stage.cell, stage.arc) for ring in rings for stage in ring.stages}
    expected = {(name, arc.name) for name, cell in cells.items() for arc in cell.arcs if not arc.clocked}
    assert arcs == expected
    small = [ring for ring in rings if len(ring.stages) == 3][0]
    assert {stage.cell for stage in small.stages} <= {"sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__dlxbn_1"}


EDITS = {
    "even ring": ('arc = "D_to_Q_N"', 'arc = "D_to_Q"', "2 inversions|0 inversions, an even count"),
    "flip-flop stage": ('cell = "sky130_fd_sc_hd__dlclkp_4"\narc = "CLK_to_GCLK"\nside_pins = { GATE = 1 }', 'cell = "sky130_fd_sc_hd__dfxtp_4"\narc = "CLK_to_Q"\nside_pins = {}', "edge-triggered, not a transparent path"),
    "missing wire": ('wire = { class = "resistive", length_um = 150, segments = 8 }\n', "", "lacks 'wire'"),
    "garbled file": ("[[stage]]", "[[stage]", "Expected|Invalid|expected"),
    "unknown key": ('arc = "D_to_Q_N"', 'arc = "D_to_Q_N"\nspeed = 2', "unknown key speed"),
    "wire past its class": ("length_um = 250", "length_um = 350", "outside the resistive range"),
    "side pins against the arc": ("side_pins = { GATE_N = 0 }", "side_pins = { GATE_N = 1 }", "held side state"),
    "unknown table": ('[[stage]]\ncell = "sky130_fd_sc_hd__dlclkp_4"', '[[notstage]]\ncell = "sky130_fd_sc_hd__dlclkp_4"', "unknown table notstage"),
}


@pytest.mark.parametrize("old, new, message", EDITS.values(), ids=EDITS.keys())
def test_read_ring_refuses(tmp_path, old, new, message):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / SAMPLE.name
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CaseError, match=message) as failure:
        read_ring(path, load_cells())
    print(failure.value)


def test_read_ring_names_the_ring_of_an_even_count(tmp_path):
    path = tmp_path / "evenring.toml"
    path.write_text(SAMPLE.read_text().replace('arc = "D_to_Q_N"', 'arc = "D_to_Q"'))
    with pytest.raises(CaseError, match="ring evenring: 0 inversions"):
        read_ring(path, load_cells())


def test_start_levels_pass_the_low_input_along():
    cells = load_cells()
    ring = read_ring(RINGS / "ring7_met3.toml", cells)
    levels = start_levels(ring, cells)
    print([(level.input, level.stored) for level in levels])

    # clock gates hold M0, latches follow D, and Q_N inverts
    assert [level.input for level in levels] == [0, 0, 0, 1, 1, 1, 0]
    assert [level.stored for level in levels] == [{"M0": 1}, {"M0": 1}, {"IQ": 0}, {"M0": 1}, {"IQ": 1}, {"IQ": 1}, {"IQ": 0}]


class DelayStage:
    """A stage that hands its input on after fixed delays by output edge, inverting or not."""

    def __init__(self, name: str, delays: dict[str, float], inverting: bool, growth: float = 0.0):
        self.cell, self.arc, self.vdd = name, "noarc", VDD
        self.delays, self.inverting, self.growth, self.calls = delays, inverting, growth, 0

    def output_edge(self, input_edge: str) -> str:
        return ("fall" if input_edge == "rise" else "rise") if self.inverting else input_edge

    def solve_stage(self, input_edge, waveform, stop, load, thresholds, output_edge):
        assert output_edge == self.output_edge(input_edge)
        delay = self.delays[output_edge] + self.growth * self.calls
        self.calls += 1
        voltage = VDD - waveform.voltage if self.inverting else waveform.voltage
        return StageResult(delay, delay, 10e-12, 10e-12, 0.0), Waveform(waveform.time + delay, voltage)


def ladders(count: int) -> list[Ladder]:
    return [Ladder("resistive", "li1", 100.0, 8, 10.0, 1e-15)] * count


def synthetic_ring():
    """The 3-stage ring, whose stages the tests replace with synthetic ones."""
    return read_ring(SAMPLE, load_cells())


def test_period_of_stages_with_known_delays_is_their_sum():
    ring = synthetic_ring()
    delays = [{"rise": 300e-12, "fall": 250e-12}, {"rise": 410e-12, "fall": 380e-12}, {"rise": 520e-12, "fall": 460e-12}]
    stages = [DelayStage("first", delays[0], False), DelayStage("second", delays[1], False), DelayStage("third", delays[2], True)]
    prediction = predict_ring(ring, stages, ladders(3), THRESHOLDS)
    expected = sum(value for stage in delays for value in stage.values())
    print(f"period {prediction.period * 1e12:.3f} ps after {prediction.laps} laps against {expected * 1e12:.3f} ps")
    assert prediction.period == pytest.approx(expected, rel=1e-12)
    for number, stage in enumerate(delays):
        for edge, value in stage.items():
            assert prediction.stage_delays[(number, edge)] == pytest.approx(value, rel=1e-12), f"stage {number} {edge}"


def test_a_lap_time_that_keeps_moving_fails():
    ring = synthetic_ring()
    stages = [DelayStage("first", {"rise": 300e-12, "fall": 250e-12}, False, growth=0.0501e-12), DelayStage("second", {"rise": 400e-12, "fall": 350e-12}, False), DelayStage("third", {"rise": 500e-12, "fall": 450e-12}, True)]
    with pytest.raises(PredictionError, match=f"still moves by 0.100 ps after {MAX_LAPS} laps") as failure:
        predict_ring(ring, stages, ladders(3), THRESHOLDS)
    print(failure.value)


def test_a_lap_time_that_settles_just_under_the_limit_passes():
    ring = synthetic_ring()

    # the first stage, 0.0499 ps later each lap, moves like laps by 0.0998 ps
    stages = [DelayStage("first", {"rise": 300e-12, "fall": 250e-12}, False, growth=0.0499e-12), DelayStage("second", {"rise": 400e-12, "fall": 350e-12}, False), DelayStage("third", {"rise": 500e-12, "fall": 450e-12}, True)]
    prediction = predict_ring(ring, stages, ladders(3), THRESHOLDS)
    print(f"movements {[round(value * 1e12, 4) for value in prediction.movements]} ps")
    assert prediction.laps == 3


class StuckStage(DelayStage):
    """A stage whose output stays at the rail it starts from."""

    def solve_stage(self, input_edge, waveform, stop, load, thresholds, output_edge):
        result, _ = super().solve_stage(input_edge, waveform, stop, load, thresholds, output_edge)
        return result, Waveform(waveform.time, np.zeros_like(waveform.voltage))


def test_a_stage_that_never_switches_names_its_ring_once():
    ring = synthetic_ring()
    stages = [DelayStage("first", {"rise": 300e-12, "fall": 250e-12}, False), StuckStage("second", {"rise": 400e-12, "fall": 350e-12}, False), DelayStage("third", {"rise": 500e-12, "fall": 450e-12}, True)]
    with pytest.raises(PredictionError) as failure:
        predict_ring(ring, stages, ladders(3), THRESHOLDS)
    message = str(failure.value)
    print(message)
    assert message == "ring ring3_li1, lap 0, stage 1 (second noarc, input rise): the far end never leaves its starting rail"
    assert message.count("ring3_li1") == 1


def departing(step: float) -> Waveform:
    """A far end at 0 V that steps to a sample at step (V), then rises to vdd, one sample a ns."""
    return Waveform(np.arange(5) * 1e-9, np.array([0.0, 0.0, step, VDD / 2, VDD]))


@pytest.mark.parametrize("share, leaves_at", [(1 - 1e-9, 3), (1.0, 3), (1 + 1e-9, 2)], ids=["just under", "at the limit", "just past"])
def test_handover_starts_where_the_far_end_passes_its_departure_limit(share, leaves_at):
    # the handed-on waveform begins a lead before the sample ahead of the first one past the limit
    limit = DEPARTURE_SHARE * VDD
    handed = handover(departing(limit * share), VDD, "sample")
    print(f"a sample at {share:.9f} of the {limit * 1e3:.1f} mV limit: handed on from {handed.time[0] * 1e9:.3f} ns")
    assert handed.time[0] == pytest.approx((leaves_at - 1) * 1e-9 - HANDOVER_LEAD, abs=1e-18)
    assert handed.voltage[-1] == VDD


def test_handover_of_a_far_end_that_reaches_only_its_limit_fails():
    limit = DEPARTURE_SHARE * VDD
    with pytest.raises(PredictionError, match="^sample: the far end never leaves its starting rail$"):
        handover(Waveform(np.arange(3) * 1e-9, np.array([0.0, limit, limit])), VDD, "sample")
    handed = handover(Waveform(np.arange(3) * 1e-9, np.array([0.0, limit, limit * (1 + 1e-9)])), VDD, "sample")
    assert handed.time[0] == pytest.approx(1e-9 - HANDOVER_LEAD, abs=1e-18)


def solved_laps(stages: int, laps: int) -> list[StageSolve]:
    """The solves of an inverting ring's stages over some laps, each stage delay a whole ps apart from the others."""
    flat = Waveform(np.array([0.0, 1e-9]), np.array([0.0, VDD]))
    solves = []
    edge = "rise"
    for lap in range(laps):
        for number in range(stages):
            delay = (100 + 10 * lap + number) * 1e-12
            solves.append(StageSolve(lap, number, edge, edge, flat, 0.0, 1e-9, delay, delay / 2, 20e-12, 0.0))
        edge = "fall" if edge == "rise" else "rise"
    return solves


@pytest.mark.parametrize("dropped, added, count", [(1, 0, 5), (0, 0, 6), (0, 1, 7)], ids=["one short", "exactly", "one over"])
def test_finish_needs_exactly_two_delays_a_stage(dropped, added, count):
    prediction = RingPrediction("ring3_li1", solves=solved_laps(3, 4))
    prediction.solves = prediction.solves[: len(prediction.solves) - dropped]
    if added:
        prediction.solves.append(replace(prediction.solves[-1], stage=3))
    if count != 6:
        with pytest.raises(PredictionError) as failure:
            finish(prediction, 3)
        print(failure.value)
        assert str(failure.value) == f"ring ring3_li1: the last two laps give {count} stage delays, not 6"
        return

    # the period is the sum of the last two laps, one of each edge at every stage
    finish(prediction, 3)
    expected = sum((100 + 10 * lap + number) * 1e-12 for lap in (2, 3) for number in range(3))
    print(f"period {prediction.period * 1e12:.3f} ps")
    assert prediction.period == pytest.approx(expected, rel=1e-12)
    assert prediction.stage_delays[(2, "fall")] == pytest.approx(132e-12, rel=1e-12)
    assert prediction.stage_delays[(2, "rise")] == pytest.approx(122e-12, rel=1e-12)


def inverter_model(name: str, resistance: float, output: float) -> CsmModel:
    """One inverting stage of a linear resistor into its own output capacitance."""
    capacitances = constant(1e-15, (0.0, 0.0), 0.0, output)
    stage = {"kind": "inverter", "input": "A", "output": "Y", "held": {}}
    single = type(capacitances)(capacitances.input, capacitances.miller[:1], (), capacitances.output, capacitances.breakpoints)
    return CsmModel(name, "A_to_Y", "tt", VDD, [stage], [resistor(resistance)], {"rise": single, "fall": single}, True)


def test_a_ring_stage_equals_its_single_stage_solve():
    ring = synthetic_ring()
    models = [inverter_model("first", 8e3, 2e-15), inverter_model("second", 5e3, 3e-15), inverter_model("third", 12e3, 1.5e-15)]
    wires = [Ladder("resistive", "li1", 100.0, 8, 400.0, 4e-15), Ladder("resistive", "li1", 150.0, 8, 600.0, 6e-15), Ladder("resistive", "li1", 80.0, 8, 300.0, 3e-15)]
    prediction = predict_ring(ring, models, wires, THRESHOLDS)
    print(f"period {prediction.period * 1e12:.3f} ps after {prediction.laps} laps")

    # solve the middle stage of the last lap alone, on the waveform the ring handed it
    last = [solve for solve in prediction.solves if solve.lap == prediction.laps - 1 and solve.stage == 1][0]
    alone = models[1].solve_point(last.input_edge, last.input, last.stop, LadderLoad(wires[1], models[2]), THRESHOLDS, last.output_edge)
    print(f"stage 1 {last.output_edge}: {last.stage_delay * 1e12:.4f} ps in the ring, {alone.stage_delay * 1e12:.4f} ps alone")
    assert alone.stage_delay == pytest.approx(last.stage_delay, rel=1e-9)
    assert prediction.stage_delays[(1, last.output_edge)] == last.stage_delay

    # a resistor into the wire and the next pin, lumped, is within a factor of 1.5 of ln 2 RC
    lumped = math.log(2) * 5e3 * (3e-15 + 6e-15 + 1e-15)
    assert 0.67 < last.stage_delay / lumped < 1.5, f"{last.stage_delay * 1e12:.3f} ps against {lumped * 1e12:.3f} ps lumped"


# the settling stage's far end: its ramp, and the share of vdd short of its rail where the ramp ends
RAMP = 100e-12
TAIL_SHARE = 0.01


class SettlingStage(DelayStage):
    """A stage whose far end ramps over RAMP, centred its delay after the input's crossing, to within TAIL_SHARE of vdd of its rail, then creeps onto the rail over a tail.

    Each new input takes the next (delay, tail) of shapes, the last one for ever
    after, and a second solve of the same input keeps its shape. A solve stopped
    before the ramp ends fails as a real one does. Each far end is kept with its stop.
    """

    def __init__(self, name: str, inverting: bool, shapes: list[tuple[float, float]]):
        super().__init__(name, {}, inverting)
        self.shapes, self.inputs, self.fars = shapes, [], []

    def solve_stage(self, input_edge, waveform, stop, load, thresholds, output_edge):
        if not (self.inputs and self.inputs[-1] is waveform):
            self.inputs.append(waveform)
        delay, tail = self.shapes[min(len(self.inputs), len(self.shapes)) - 1]
        begin, end = (0.0, VDD) if output_edge == "rise" else (VDD, 0.0)
        middle = input_crossing(waveform, input_edge, thresholds, VDD, "settling stage") + delay
        time = np.array([waveform.time[0], middle - RAMP / 2, middle + RAMP / 2, middle + RAMP / 2 + tail])
        voltage = np.array([begin, begin, end + (begin - end) * TAIL_SHARE, end])
        if stop < time[2]:
            return StageResult(failure=f"the far node does not finish its {output_edge}"), None
        kept = time < stop
        far = Waveform(np.append(time[kept], stop), np.append(voltage[kept], np.interp(stop, time, voltage)))
        self.fars.append((stop, far))
        return StageResult(delay, delay, 10e-12, 10e-12, 0.0), far


def settling_ring(shapes: list[list[tuple[float, float]]]) -> list[SettlingStage]:
    """The 3-stage ring of settling stages, the last one inverting, each with its list of shapes."""
    return [SettlingStage(f"stage{number}", number == 2, shape) for number, shape in enumerate(shapes)]


def settling_window(delay: float, tail: float) -> float:
    """The window that a settling stage's solve teaches, from its input's crossing to a later lap's stop."""
    settled = delay + RAMP / 2 + tail * (1 - SETTLED_SHARE / TAIL_SHARE)
    return settled * (1 + WINDOW_STRETCH) + WINDOW_MARGIN


def last_threshold_crossing(far: Waveform, edge: str) -> float:
    """The time at which a far end crosses the last slew threshold of its edge for the last time."""
    level = THRESHOLDS.slew_pct(edge)[1 if edge == "rise" else 0] / 100 * VDD
    beyond = far.voltage >= level if edge == "rise" else far.voltage <= level
    index = int(np.flatnonzero(~beyond[:-1] & beyond[1:])[-1])
    return float(np.interp(level, sorted(far.voltage[index : index + 2]), far.time[index : index + 2] if edge == "rise" else far.time[index : index + 2][::-1]))


def test_a_learned_stop_is_past_the_far_ends_last_threshold_and_the_margin():
    # tails that change from one input to the next, within what the stretch allows
    ring = synthetic_ring()
    shapes = [[(300e-12, tail) for tail in (200e-12, 150e-12, 240e-12)], [(400e-12, tail) for tail in (300e-12, 250e-12, 180e-12)], [(500e-12, tail) for tail in (100e-12, 200e-12, 130e-12)]]
    stages = settling_ring(shapes)
    prediction = predict_ring(ring, stages, ladders(3), THRESHOLDS)
    print(f"period {prediction.period * 1e12:.3f} ps after {prediction.laps} laps, fallbacks {prediction.fallbacks}")
    assert not prediction.fallbacks

    # every stop of every solve, cold or learned, against its own far end
    gaps = []
    for solve in prediction.solves:
        stop, far = stages[solve.stage].fars[solve.lap]
        assert stop == solve.stop
        gaps.append((solve.lap, solve.stage, stop - last_threshold_crossing(far, solve.output_edge)))
    print("stop less the far end's last threshold crossing:", [(lap, stage, round(gap * 1e12, 3)) for lap, stage, gap in gaps], "ps")
    assert all(gap >= WINDOW_MARGIN for _, _, gap in gaps)

    # the last lap stops where the first like lap taught it
    cold = [solve for solve in prediction.solves if solve.stop == pytest.approx(solve.input_crossing + SETTLE + SETTLE_PER_FARAD * 1e-15, abs=1e-18)]
    learned = [solve for solve in prediction.solves if solve.lap == 2]
    assert len(cold) == 6 and len(learned) == 3
    for solve in learned:
        delay, tail = shapes[solve.stage][0]
        assert solve.stop - solve.input_crossing == pytest.approx(settling_window(delay, tail), rel=1e-9)


@pytest.mark.parametrize("share, fallbacks", [(1 - 1e-6, 0), (1 + 1e-6, 1)], ids=["just inside", "just past"])
def test_a_far_end_that_settles_too_late_for_its_learned_stop_is_solved_cold(share, fallbacks):
    # stage 1's third input settles this share of the latest tail that its learned stop allows
    delay, tail = 400e-12, 300e-12
    allowed = (settling_window(delay, tail) - WINDOW_MARGIN - delay - RAMP / 2) / (1 - SETTLED_SHARE / TAIL_SHARE)
    shapes = [[(300e-12, 200e-12)], [(delay, tail), (delay, tail), (delay, allowed * share)], [(500e-12, 100e-12)]]
    messages = []
    stages = settling_ring(shapes)
    warm = predict_ring(synthetic_ring(), stages, ladders(3), THRESHOLDS, progress=messages.append)
    cold = predict_ring(synthetic_ring(), settling_ring(shapes), ladders(3), THRESHOLDS, warm=False)
    stop, far = stages[1].fars[2]
    print(f"a tail of {allowed * share * 1e12:.6f} ps where {allowed * 1e12:.6f} ps is allowed: settled {(stop - settled_time(far, 'rise', THRESHOLDS, VDD)) * 1e12:.6f} ps before the learned stop; {warm.fallbacks}")
    assert stop - settled_time(far, "rise", THRESHOLDS, VDD) == pytest.approx(WINDOW_MARGIN, rel=1e-5)
    print(f"period warm {warm.period * 1e12:.3f} ps, cold {cold.period * 1e12:.3f} ps")
    assert len(warm.fallbacks) == fallbacks and not cold.fallbacks
    assert warm.period == cold.period
    if fallbacks:
        (message,) = warm.fallbacks
        assert message in messages
        assert re.fullmatch(r"ring ring3_li1, lap 2, stage 1 \(stage1 noarc, input rise\): the learned stop at [\d.]+ ns was not enough \(its far end settles at [\d.]+ ns, less than 0.100 ns before the stop\), so it was solved again to the cold stop at [\d.]+ ns", message)
        (second,) = [solve for solve in warm.solves if solve.lap == 2 and solve.stage == 1]
        assert second.stop == pytest.approx(second.input_crossing + SETTLE + SETTLE_PER_FARAD * 1e-15, abs=1e-18)


def test_a_learned_stop_that_cuts_the_far_ends_ramp_is_solved_cold():
    # stage 1's delay grows by 600 ps from its third input on, past its learned stop
    shapes = [[(300e-12, 200e-12)], [(400e-12, 300e-12), (400e-12, 300e-12), (1000e-12, 300e-12)], [(500e-12, 100e-12)]]
    messages = []
    prediction = predict_ring(synthetic_ring(), settling_ring(shapes), ladders(3), THRESHOLDS, progress=messages.append)
    print("\n".join(prediction.fallbacks))
    print(f"period {prediction.period * 1e12:.3f} ps after {prediction.laps} laps")
    assert [message.split(": the learned stop at ")[0] for message in prediction.fallbacks] == [
        "ring ring3_li1, lap 2, stage 1 (stage1 noarc, input rise)",
        "ring ring3_li1, lap 3, stage 1 (stage1 noarc, input fall)",
    ]
    assert "(the far node does not finish its rise)" in prediction.fallbacks[0] and "(the far node does not finish its fall)" in prediction.fallbacks[1]
    assert prediction.fallbacks == [message for message in messages if "learned stop" in message]
    assert prediction.stage_delays[(1, "rise")] == 1000e-12


def test_a_far_end_that_does_not_settle_in_the_cold_window_teaches_no_stop():
    # stage 2's tail of 2 ns outlasts its cold window, so its far end ends outside the band
    shapes = [[(300e-12, 200e-12)], [(400e-12, 300e-12)], [(500e-12, 2e-9)]]
    prediction = predict_ring(synthetic_ring(), settling_ring(shapes), ladders(3), THRESHOLDS)
    print("\n".join(prediction.fallbacks))
    left = TAIL_SHARE * VDD * (1 - (SETTLE + SETTLE_PER_FARAD * 1e-15 - 500e-12 - RAMP / 2) / 2e-9)
    assert prediction.fallbacks == [
        f"ring ring3_li1, lap 2, stage 2 (stage2 noarc, input rise): solved to the cold stop, since the last solve of this edge learned no window: the far end ends {left * 1e3:.4f} mV from its fall rail, more than 1.8000 mV",
    ]
    (last,) = [solve for solve in prediction.solves if solve.lap == 2 and solve.stage == 2]
    assert last.stop == pytest.approx(last.input_crossing + SETTLE + SETTLE_PER_FARAD * 1e-15, abs=1e-18)


def test_a_stage_that_fails_in_its_cold_window_too_fails_the_ring():
    # stage 1's delay of 2 ns from its third input on outlasts even its cold window
    shapes = [[(300e-12, 200e-12)], [(400e-12, 300e-12), (400e-12, 300e-12), (2e-9, 300e-12)], [(500e-12, 100e-12)]]
    with pytest.raises(PredictionError) as failure:
        predict_ring(synthetic_ring(), settling_ring(shapes), ladders(3), THRESHOLDS)
    print(failure.value)
    assert str(failure.value) == "ring ring3_li1, lap 2, stage 1 (stage1 noarc, input rise): the far node does not finish its rise"


def tail_far(ends: list[float], edge: str = "rise") -> Waveform:
    """A far end that ramps from its starting rail across the swing by 1 ns, then lies at each distance from its rail (V) a ns apart."""
    distances = np.array([VDD, VDD / 2, 0.0, *ends])
    voltage = VDD - distances if edge == "rise" else distances
    return Waveform(np.arange(distances.size) * 1e-9, voltage)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, settles", [(1 - 1e-9, True), (1 + 1e-9, False)], ids=["just inside", "just past"])
def test_a_far_end_settles_only_if_it_ends_inside_its_band(share, settles, edge):
    band = SETTLED_SHARE * VDD
    found = settled_time(tail_far([0.01 * VDD, band * share], edge), edge, THRESHOLDS, VDD)
    print(f"{edge}, ending at {share:.9f} of the {band * 1e3:.1f} mV band: {found}")
    if settles:
        assert found == pytest.approx(3e-9 + (0.01 * VDD - band) / (0.01 * VDD - band * share) * 1e-9, rel=1e-12)
    else:
        assert found == f"the far end ends {band * share * 1e3:.4f} mV from its {edge} rail, more than {band * 1e3:.4f} mV"


def test_a_far_end_settles_where_it_last_enters_its_band():
    # a bounce out of the band and back, the larger one first and then the smaller one first
    band = SETTLED_SHARE * VDD
    for bounces in ([3 * band, 0.0, 2 * band, 0.0], [2 * band, 0.0, 3 * band, 0.0]):
        found = settled_time(tail_far(bounces), "rise", THRESHOLDS, VDD)
        print(f"bounces of {[round(value * 1e3, 1) for value in bounces]} mV: settled at {found * 1e9:.4f} ns")
        assert found == pytest.approx(5e-9 + (1 - band / bounces[2]) * 1e-9, rel=1e-12)


def test_a_far_end_that_misses_its_last_threshold_does_not_settle():
    # inside the band all along, and a fall that stops at half swing
    band = SETTLED_SHARE * VDD
    flat = settled_time(Waveform(np.array([0.0, 1e-9]), np.array([VDD, VDD - band / 2])), "rise", THRESHOLDS, VDD)
    half = settled_time(Waveform(np.array([0.0, 1e-9]), np.array([VDD, 0.5 * VDD])), "fall", THRESHOLDS, VDD)
    print(f"{flat}; {half}")
    assert flat == "the far end has no rise crossing of 1.440 V"
    assert half == "the far end has no fall crossing of 0.360 V"


def test_a_warm_predictor_gives_the_period_of_a_cold_one_on_ring3_li1(tt_models):
    kit = load_kit("sky130hd", "tt")
    thresholds = kit.thresholds()
    ring = [ring for ring in load_rings(RINGS, load_cells()) if ring.name == "ring3_li1"][0]
    models = [tt_models(stage.cell, stage.arc) for stage in ring.stages]
    wires = ring_ladders(kit, ring)
    cold = predict_ring(ring, models, wires, thresholds, warm=False)
    messages = []
    warm = predict_ring(ring, models, wires, thresholds, progress=messages.append)
    difference = (warm.period - cold.period) / cold.period * 100
    print(f"period cold {cold.period * 1e12:.3f} ps in {cold.laps} laps and {cold.cpu_seconds:.2f} s of CPU, warm {warm.period * 1e12:.3f} ps in {warm.laps} laps and {warm.cpu_seconds:.2f} s of CPU, {difference:+.5f}%")
    print("\n".join(message for message in messages if "lap" in message and ": lap " not in message))
    assert abs(difference) < 0.01

    # the solves that stopped on what they learned
    learned = [solve for solve in warm.solves if solve.stop < solve.input_crossing + SETTLE + SETTLE_PER_FARAD * wires[solve.stage].capacitance]
    print(f"{len(learned)} of {len(warm.solves)} solves stopped on what they learned, {len(warm.fallbacks)} fell back")
    assert learned

    # each receiver's inner node settled by the learned stop
    for solve in learned:
        model, receiver = models[solve.stage], models[(solve.stage + 1) % len(models)]
        result, solution, _ = model.solved(solve.input_edge, solve.input, solve.stop, LadderLoad(wires[solve.stage], receiver), thresholds, solve.output_edge)
        assert not result.failed, result.failure
        steps = np.asarray(solution.solution.ts, dtype=float)
        inner = np.asarray(solution.solution(steps), dtype=float)[-1]
        rail = 0.0 if solve.output_edge == "rise" else model.vdd
        outside = np.flatnonzero(np.abs(inner - rail) > SETTLED_SHARE * model.vdd)
        print(f"lap {solve.lap} stage {solve.stage}: receiver inside its band from {steps[outside[-1] + 1] * 1e9:.4f} ns, stop {solve.stop * 1e9:.4f} ns")
        assert outside.size and outside[-1] + 1 < steps.size


def ring_result(name: str, stages: int, predicted: float, measured: float) -> RingResult:
    """A ring whose prediction and reference give the periods (s), spread evenly over its stages and edges."""
    ring = RingCase(name, tuple(read_ring(SAMPLE, load_cells()).stages[:1]) * stages)
    prediction = RingPrediction(name, period=predicted, cpu_seconds=1.0)
    prediction.stage_delays = {(number, edge): predicted / (2 * stages) for number in range(stages) for edge in ("rise", "fall")}
    delays = [StageDelay(number, "nocell", "noarc", edge, edge, measured / (2 * stages)) for number in range(stages) for edge in ("rise", "fall")]
    return RingResult(ring, prediction, RingReference(name, measured, [measured], delays), measured, 2.0)


def test_period_error_takes_the_worst_ring_in_either_order():
    # a 7-stage ring 1% off beside a 3-stage ring 10.01% off
    long_ring = ring_result("long", 7, 10.1e-9, 10e-9)
    short_ring = ring_result("short", 3, 1.1001e-9, 1e-9)
    for results in ([long_ring, short_ring], [short_ring, long_ring]):
        found = period_error(RingRun(results=results))
        print(f"{[result.ring.name for result in results]}: {found:.4f}%")
        assert found == pytest.approx(10.01, rel=1e-9)

    # no ring to judge
    with pytest.raises(BenchError, match="no ring to judge"):
        period_error(RingRun())


def test_ring_text_prints_a_slow_ring_with_a_positive_error():
    # zarc 10% slow, the baseline 20% fast, every stage 10% slow
    result = ring_result("slow", 3, 1.1e-9, 1e-9)
    result.baseline_period = 0.8e-9
    result.prediction.solves = solved_laps(3, 4)
    text = ring_text(result, 5.0, 2.0)
    print(text)
    lines = text.splitlines()
    assert lines[1] == "  period: zarc 1100.00 ps, ngspice 1000.00 ps, error +10.00%; Req baseline 800.00 ps, error -20.00%"
    stages = lines[3:-1]
    assert len(stages) == 6 and all(line.split()[-2] == "+10.00%" for line in stages)
    assert lines[-1] == "  time: predictor 1.00 s of CPU, ngspice analysis 2.00 s of CPU, ratio 2.0"

    # a reference from the cache gives no ratio
    result.reference_seconds = None
    assert result.speed is None
    assert ring_text(result, 5.0, 2.0).splitlines()[-1] == "  time: predictor 1.00 s of CPU; the reference came from the cache, so the ring was not timed"


def test_stage_ratio_takes_the_worst_stage_in_either_order():
    # a long stage 4% off (ratio 0.8) and a short stage 2.1 ps off (ratio 1.05)
    slow = ErrorRow("long.0", "nocell", "noarc", "resistive", "csm", "rise", "stage_delay", 500.0, 520.0)
    fast = ErrorRow("short.0", "nocell", "noarc", "resistive", "csm", "fall", "stage_delay", 30.0, 27.9)
    baseline = ErrorRow("short.0", "nocell", "noarc", "resistive", "baseline", "fall", "stage_delay", 30.0, 90.0)
    for rows in ([slow, fast, baseline], [baseline, fast, slow]):
        assert stage_ratio(RingRun(rows=rows), 5.0, 2.0) == pytest.approx(1.05, rel=1e-9)

    # a stage with no value, and no stage at all
    with pytest.raises(BenchError, match="no value"):
        stage_ratio(RingRun(rows=[slow, ErrorRow("long.1", "nocell", "noarc", "resistive", "csm", "rise", "stage_delay", 500.0, math.nan)]), 5.0, 2.0)
    with pytest.raises(BenchError, match="no stage delay"):
        stage_ratio(RingRun(rows=[baseline]), 5.0, 2.0)


def test_reference_times_take_the_runs_of_this_call_less_their_model_load(tmp_path):
    # an RC deck of 200,000 steps of 1 ps run here, and the same deck from the cache on a second call
    runner = Runner(tmp_path / "build", jobs=2, progress=lambda message: None)
    deck = Deck("rings.rc", (Path(__file__).parent / "cases" / "runner_rc.sp").read_text().replace("tran 10p 5n", "tran 1p 200n 0 1p"))
    first = runner.run_many([deck])
    times = reference_times(runner, first, progress=print)
    print(f"analysis CPU time of a run here: {times}")
    assert set(times) == {"rings.rc"}
    assert 0.5 * first[0].cpu_seconds < times["rings.rc"] < first[0].cpu_seconds
    second = runner.run_many([deck])
    assert second[0].cached and reference_times(runner, second, progress=print) == {}


def test_rings_under_test_keep_the_rings_of_named_cells():
    rings = load_rings(RINGS, load_cells())
    chosen = rings_under_test(rings, ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__dlxbn_1"])
    assert [ring.name for ring in chosen] == ["ring3_li1"]
    assert rings_under_test(rings, None) == rings
    with pytest.raises(CaseError, match="no ring is made of sky130_fd_sc_hd__dlclkp_1 alone"):
        rings_under_test(rings, ["sky130_fd_sc_hd__dlclkp_1"])


def follower(resistance: float):
    """A linear resistor from the input to the output."""
    return table(lambda vin, vout: (vin - vout) / resistance)


def ring_model(cell: str, arc: str, inverting: bool, resistance: float) -> CsmModel:
    """One stage of a linear resistor into 2 fF, inverting or following its input, stored under a real arc's name."""
    capacitances = constant(1e-15, (0.0, 0.0), 0.0, 2e-15)
    single = type(capacitances)(capacitances.input, capacitances.miller[:1], (), capacitances.output, capacitances.breakpoints)
    stage = {"kind": "inverter" if inverting else "driver", "input": "A", "output": "Y", "held": {}}
    lookup = resistor(resistance) if inverting else follower(resistance)
    return CsmModel(cell, arc, "tt", VDD, [stage], [lookup], {"rise": single, "fall": single}, inverting)


class NoBaselines:
    """Baseline decks that plan nothing, for a run whose ring fails before its baseline is read."""

    def __init__(self, kit, arcs, netlists):
        self.decks = []

    def read(self, results):
        assert results == []

    def baselines(self, model_of):
        return {}


@pytest.fixture(scope="module")
def synthetic_rings_run(tmp_path_factory):
    """ring3_li1's stages on 50 um of li1 through run_rings, with one-resistor models of their arcs, which predict it several times too fast.

    The reference then runs 3 ns, too short for the ring to cross vdd/2 24 times,
    so it fails, and the predicted ring is still timed in OpenSTA. The baseline's
    DC tables and capacitances would take most of a minute of ngspice, and the ring
    needs none of them once its reference fails, so none are planned.
    """
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    short = Wire("resistive", 50.0, 8)
    ring = RingCase("ring3_li1_50", tuple(replace(stage, wire=short) for stage in read_ring(SAMPLE, cells).stages))
    folder = tmp_path_factory.mktemp("rings")
    for stage in ring.stages:
        arc = stage_arc(cells, stage, ring.name)
        ring_model(stage.cell, stage.arc, arc.output_edge("rise") == "fall", 2e3).save(model_path(folder / "models", "tt", stage.cell, arc))
    pending = Pending(parse_pending("sta:zarc_liberty/ring3_li1_50/* not built for this test\n"))
    runner = Runner(folder / "build", jobs=2, progress=lambda message: None)
    began = time.perf_counter()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(zarc.bench.rings, "BaselineDecks", NoBaselines)
        run = run_rings(kit, cells, [ring], runner, folder / "report", folder / "models", pending, folder / "none.lib")
    print(f"run_rings on {ring.name} in {time.perf_counter() - began:.1f} s, {runner.ran} ngspice runs")
    return ring, run


def test_run_rings_predicts_and_times_one_ring(synthetic_rings_run):
    ring, run = synthetic_rings_run
    prediction = run.predictions[ring.name]
    print(f"period {prediction.period * 1e12:.2f} ps after {prediction.laps} laps; OpenSTA failures {run.sta_failures}")
    assert len(prediction.stage_delays) == 6 and prediction.period > 0
    assert not run.sta_failures and run.timings[ring.name].annotated == 6
    assert "does not exist" in run.timings[ring.name].own_note


def test_failed_ring_names_the_ring_once(synthetic_rings_run):
    ring, run = synthetic_rings_run
    print("\n".join(run.failures))
    assert not run.results and len(run.failures) == 1
    (failure,) = run.failures
    assert re.match(r"ring ring3_li1_50: (the ring did not start|the run of \d+ ns was too short): ", failure)
    assert failure.count("ring3_li1_50") == 1
