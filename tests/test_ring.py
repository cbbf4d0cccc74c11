"""Tests of the ring cases and the ring predictor."""

import math
from pathlib import Path

import numpy as np
import pytest
from test_csm_model import THRESHOLDS, VDD, constant, resistor

from zarc.bench.rings import RingResult, RingRun, analysis_seconds, period_error, stage_ratio
from zarc.bench.stages import BenchError
from zarc.cases.ring_reference import RingReference, StageDelay
from zarc.cases.rings import RingCase, inversions, load_rings, read_ring, start_levels
from zarc.cases.stages import CaseError
from zarc.cells import load_cells
from zarc.cli import rings_under_test
from zarc.csm.model import CsmModel, LadderLoad, StageResult
from zarc.csm.solve import Waveform
from zarc.report.errors import ErrorRow
from zarc.ring.predictor import MAX_LAPS, PredictionError, RingPrediction, predict_ring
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
    prediction = RingPrediction(name, period=predicted, seconds=1.0)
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


def test_analysis_seconds_reads_the_log_and_refuses_a_log_without_it(tmp_path):
    (tmp_path / "ngspice.log").write_text("No. of Data Rows : 18508\nTotal analysis time (seconds) = 14.83\n")
    assert analysis_seconds(tmp_path, "rings.test") == pytest.approx(14.83)
    (tmp_path / "ngspice.log").write_text("No. of Data Rows : 18508\n")
    with pytest.raises(BenchError, match="no 'Total analysis time' line"):
        analysis_seconds(tmp_path, "rings.test")


def test_rings_under_test_keep_the_rings_of_named_cells():
    rings = load_rings(RINGS, load_cells())
    chosen = rings_under_test(rings, ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__dlxbn_1"])
    assert [ring.name for ring in chosen] == ["ring3_li1"]
    assert rings_under_test(rings, None) == rings
    with pytest.raises(CaseError, match="no ring is made of sky130_fd_sc_hd__dlclkp_1 alone"):
        rings_under_test(rings, ["sky130_fd_sc_hd__dlclkp_1"])
