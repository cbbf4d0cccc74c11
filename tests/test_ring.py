"""Tests of the ring cases and the ring predictor."""

import math
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from test_csm_model import THRESHOLDS, VDD, constant, resistor, table

import zarc.bench.rings
from zarc.bench.rings import RingResult, RingRun, period_error, reference_times, ring_text, run_rings, stage_ratio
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
from zarc.ring.predictor import DEPARTURE_SHARE, HANDOVER_LEAD, MAX_LAPS, PredictionError, RingPrediction, StageSolve, finish, handover, predict_ring
from zarc.runner import Deck, Runner
from zarc.wire.ladder import Ladder, WIRE_CLASSES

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
