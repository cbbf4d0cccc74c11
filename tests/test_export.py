"""Tests of the exported subcircuits and the playback's figures."""

import math
import os
import re
import shutil
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import modelled_tt_arcs, tt_model_decks
from test_csm_build import model_decks

import zarc.bench.playback
from zarc.bench.playback import (
    DRIVE_TOLERANCE_V,
    FIGURES,
    DeckTime,
    PlaybackRun,
    edge_sample,
    export_arcs,
    export_cases,
    export_receivers,
    judge_cases,
    playback_cases,
    playback_ratio,
    read_references,
    run_playback,
    speed_ratio,
    speed_ratios,
    summary_text,
    time_text,
    timed_runs,
)
from zarc.bench.stages import BenchError, model_loader, receiver_model
from zarc.cases.ring_reference import measure_ring, ring_deck
from zarc.cases.rings import RingCase, read_ring, stage_arc
from zarc.cases.stages import Substitute, case_edges, case_ladders, find_arc, instance, load_cases, read_case, receiver_arc, receiver_levels, reference_decks, substituted
from zarc.cells import load_cells
from zarc.csm.build import build_decks, build_models, model_path
from zarc.csm.clocked import ClockedModel
from zarc.csm.fit import Capacitances
from zarc.csm.middle import Middle, MiddleTable
from zarc.csm.model import CsmModel, simplify, solve_driven_wire
from zarc.csm.solve import Bilinear, SolveError, Waveform
from zarc.csm.stages import chain, read_subcircuit
from zarc.csm.tables import AXES, read_table, table_deck
from zarc.export.subcircuit import EXTENSION_V, ExportError, check_ports, export_model, export_receiver, table_name, table_text, write_exported
from zarc.kit import load_kit, read_subcircuit_ports
from zarc.measure import crossing, delay
from zarc.pending import Pending
from zarc.report.errors import ErrorRow
from zarc.runner import Deck, Result, RunError, Runner, deck_key
from zarc.thresholds import Thresholds

VDD = 1.8
BREAKPOINTS = (0.0, 0.45, 0.9, 1.35, 1.8)
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
CLOCK_GATE_PORTS = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_4"
FLIP_FLOP_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
CASES = Path(__file__).parent / "cases" / "stages"
HEADER = ".option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4"
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def arc_of(cells, cell: str):
    return cells[cell].arcs[0]


def constant(value: float) -> tuple[float, ...]:
    return (value,) * len(BREAKPOINTS)


def capacitances(output: float, stages: int = 1) -> Capacitances:
    """Capacitances with nothing but a constant one at the output."""
    return Capacitances(constant(0.0), tuple(constant(0.0) for _ in range(stages)), tuple(constant(0.0) for _ in range(stages - 1)), constant(output), BREAKPOINTS)


def table(function, points: int = 7) -> Bilinear:
    axis = np.linspace(-0.36, 2.16, points)
    return Bilinear(("vin", "vout"), (axis, axis), np.array([[function(x, y) for y in axis] for x in axis]))


def resistor_model(resistance: float, capacitance: float, corner: str = "tt") -> CsmModel:
    """One stage whose current is (vin - vout) / R, into a constant capacitance."""
    stage = [{"kind": "driver", "input": "CLK", "output": "GCLK", "held": {}}]
    sets = {edge: capacitances(capacitance) for edge in ("rise", "fall")}
    return CsmModel(CLOCK_GATE, "CLK_to_GCLK", corner, VDD, stage, [table(lambda x, y: (x - y) / resistance)], sets, False)


def run_deck(tmp_path: Path, name: str, body: str, traces: str):
    runner = Runner(tmp_path / "build", jobs=1, progress=lambda message: None)
    text = f"* {name}\n{body}\n{HEADER}\n.control\nset num_threads=1\n{traces[0]}\nwrite ${{raw}} {traces[1]}\n.endc\n.end\n"
    return runner.run_many([Deck(name, text)])[0].plots[0]


def test_table2d_matches_the_bilinear_lookup_off_the_grid(tmp_path):
    print("reading a 3 by 3 table with four unequal corners through table2D at five points")
    x_axis, y_axis = np.array([0.0, 0.7, 1.8]), np.array([0.0, 1.1, 1.8])
    values = np.array([[1.0 + 2 * x + 3 * y + 5 * x * y + x * x for y in y_axis] for x in x_axis]) * 1e-4
    lookup = Bilinear(("vin", "vout"), (x_axis, y_axis), values)
    file = tmp_path / table_name(table_text(lookup, "sample"))
    file.write_text(table_text(lookup, "sample"))

    # off the grid in both axes, in the first and the last interval, and past the grid
    points = [(0.3, 0.4), (1.5, 1.6), (0.3, 1.6), (1.79, 0.01), (2.2, -0.3)]
    lines = [f'.model sample table2d (offset=0 gain=1 order=2 file="{file}")']
    for number, (x, y) in enumerate(points):
        lines += [f"vx{number} x{number} 0 {x}", f"vy{number} y{number} 0 {y}", f"a{number} %vd(x{number} 0) %vd(y{number} 0) %id(0 o{number}) sample", f"r{number} o{number} 0 1"]
    plot = run_deck(tmp_path, "table2d", "\n".join(lines), ("op", " ".join(f"v(o{number})" for number in range(len(points)))))
    for number, (x, y) in enumerate(points):
        found = float(plot.trace(f"v(o{number})")[0])
        print(f"({x}, {y}): table2D {found:.9g} A, bilinear {lookup(vin=x, vout=y):.9g} A")
        assert found == pytest.approx(lookup(vin=x, vout=y), rel=1e-9, abs=1e-15)
    assert values[0, 0] != values[0, -1] != values[-1, -1] != values[-1, 0] != values[0, 0]


def test_resistor_stage_into_its_capacitance_delays_by_ln2_rc(cells, tmp_path):
    print("stepping a 10 kohm, 20 fF stage written as a subcircuit")
    resistance, capacitance = 10e3, 20e-15
    exported = export_model(resistor_model(resistance, capacitance), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, THRESHOLDS)
    path = write_exported(exported, tmp_path / "export")
    body = "\n".join(
        [
            f'.include "{path}"',
            "vvpwr vpwr 0 1.8",
            "vin in 0 pwl(0 0 100p 0 101p 1.8)",
            f"x1 in vpwr 0 0 vpwr vpwr out {exported.name}",
        ]
    )
    plot = run_deck(tmp_path, "resistor", body, ("tran 0.5p 1n 0 0.5p", "v(in) v(out)"))
    time, output = plot.trace("time"), plot.trace("v(out)")
    crossing = float(np.interp(VDD / 2, output, time))
    expected = 100.5e-12 + math.log(2) * resistance * capacitance
    print(f"50% at {crossing * 1e12:.3f} ps, ln 2 RC after the step's middle gives {expected * 1e12:.3f} ps")
    assert crossing == pytest.approx(expected, abs=0.5e-12)


def flip_flop_model() -> ClockedModel:
    """A CLK inverter, a middle of unequal rise and fall, and a non-inverting driver.

    The rise's delays end after its input's edge and the fall's before it.
    """
    inverter = table(lambda x, y: 1e-4 * ((VDD - x) - y))
    follower = table(lambda x, y: 1e-4 * (x - y))
    front = {edge: CsmModel(FLIP_FLOP, "CLK_to_Q", "tt", VDD, [{"kind": "receiver", "input": "CLK", "output": "a", "held": {}}], [inverter], {e: capacitances(2e-15) for e in ("rise", "fall")}, True) for edge in ("rise", "fall")}
    back = CsmModel(FLIP_FLOP, "CLK_to_Q", "tt", VDD, [{"kind": "driver", "input": "b", "output": "Q", "held": {}}], [follower], {e: capacitances(5e-15) for e in ("rise", "fall")}, False)
    slews = (10e-12, 200e-12)
    middle = Middle("a", "b", "fall", MiddleTable(slews, (40e-12, 100e-12), (20e-12, 30e-12), 0.0, VDD), MiddleTable(slews, (2e-12, 12e-12), (10e-12, 15e-12), VDD, 0.0))
    return ClockedModel(FLIP_FLOP, "CLK_to_Q", "tt", VDD, "rise", front, middle, back)


@pytest.mark.parametrize("ramp_ps", [20, 200])
@pytest.mark.parametrize("level, edge", [(1, "rise"), (0, "fall")])
def test_flip_flop_middle_follows_its_clock_stage_slew(cells, tmp_path, level, edge, ramp_ps):
    print(f"clocking the synthetic flip-flop with D at {level} by a CLK ramp of {ramp_ps} ps, both clock edges")
    model = flip_flop_model()
    arc = cells[FLIP_FLOP].arcs[0]
    exported = export_model(model, cells[FLIP_FLOP], arc, FLIP_FLOP_PORTS, THRESHOLDS)
    path = write_exported(exported, tmp_path / "export")
    assert "params:" not in exported.text
    body = "\n".join(
        [
            f'.include "{path}"',
            "vvpwr vpwr 0 1.8",
            f"vclk clk 0 pwl(0 0 200p 0 {200 + ramp_ps}p 1.8 1000p 1.8 {1000 + ramp_ps}p 0)",
            f"x1 clk {'vpwr' if level else '0'} 0 0 vpwr vpwr q {exported.name}",
        ]
    )
    plot = run_deck(tmp_path, f"flip_flop_{edge}_{ramp_ps}", body, ("tran 0.2p 1.6n 0 0.2p", "v(clk) v(x1.middle_in) v(x1.middle_out) v(x1.slew) v(q)"))
    time, q = plot.trace("time"), plot.trace("v(q)")
    start, settled, end = (float(np.interp(moment, time, q)) for moment in (150e-12, 999e-12, 1.55e-9))
    print(f"Q: {start:.3f} V before the clock, {settled:.3f} V after its rise, {end:.3f} V after its fall")
    stored = VDD if edge == "rise" else 0.0
    assert start == pytest.approx(VDD - stored, abs=0.01)
    assert settled == pytest.approx(stored, abs=0.01) and end == pytest.approx(stored, abs=0.01)

    # the slew node against the middle input's slew measured on its wave
    inner, middle, slew_node = plot.trace("v(x1.middle_in)"), plot.trace("v(x1.middle_out)"), plot.trace("v(x1.slew)")
    upper, trigger, lower = (crossing(time, inner, share * VDD, "fall", 200e-12) for share in (0.8, 0.5, 0.2))
    whole, early = lower - upper, 2 * (trigger - upper)
    written = float(np.interp(990e-12, time, slew_node)) * 1e-9
    print(f"middle input: slew {whole * 1e12:.2f} ps, early part scaled {early * 1e12:.2f} ps, slew node {written * 1e12:.2f} ps")
    assert written == pytest.approx(whole, rel=0.005)

    # The middle's 50% comes ln 2 lags after its delay. A delay that ends before
    # the edge reads the slew from the edge's early part, so the table's delays at
    # the slew and at the early part's estimate bound it.
    stepped = crossing(time, middle, VDD / 2, edge, trigger)
    lag = model.middle.lag(edge, whole)
    bounds = sorted(model.middle.delay(edge, value) for value in (whole, early))
    found = stepped - trigger - lag * math.log(2)
    print(f"middle delay {found * 1e12:.2f} ps, the table gives {bounds[0] * 1e12:.2f} to {bounds[1] * 1e12:.2f} ps")
    assert bounds[0] - 0.5e-12 <= found <= bounds[1] + 0.5e-12
    assert -0.001 < middle.min() and middle.max() < VDD + 0.001


@pytest.mark.parametrize(
    ("thresholds", "reason"),
    [
        (Thresholds(80, 80, 50, 50, 20, 20, 80, 80, 1.0), "timed from 1.44 V, which must lie between its slew thresholds 0.36 V and 1.44 V"),
        (Thresholds(20, 20, 50, 50, 20, 20, 80, 80, 1.0), "timed from 0.36 V, which must lie between"),
        (Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 0.0), "positive slew derate, not 0"),
    ],
    ids=["trigger_at_upper", "trigger_at_lower", "no_derate"],
)
def test_flip_flop_export_with_its_trigger_off_the_slew_span_fails(cells, tmp_path, thresholds, reason):
    with pytest.raises(ExportError, match=re.escape(reason)):
        export_model(flip_flop_model(), cells[FLIP_FLOP], cells[FLIP_FLOP].arcs[0], FLIP_FLOP_PORTS, thresholds)
    export_model(flip_flop_model(), cells[FLIP_FLOP], cells[FLIP_FLOP].arcs[0], FLIP_FLOP_PORTS, replace(thresholds, input_threshold_pct_rise=50, input_threshold_pct_fall=50, slew_derate_from_library=0.5))


def test_middle_slews_that_write_alike_fail(cells, tmp_path):
    model = flip_flop_model()
    rise = model.middle.rise
    for gap, fails in ((1e-22, True), (1e-19, False)):
        print(f"two slews {gap:g} s apart")
        close = replace(rise, slews=(rise.slews[0], rise.slews[0] + gap, rise.slews[1]), delays=(*rise.delays[:1], *rise.delays), lags=(*rise.lags[:1], *rise.lags))
        changed = replace(model, middle=replace(model.middle, rise=close))
        if fails:
            with pytest.raises(ExportError, match="do not ascend as written"):
                export_model(changed, cells[FLIP_FLOP], cells[FLIP_FLOP].arcs[0], FLIP_FLOP_PORTS, THRESHOLDS)
        else:
            export_model(changed, cells[FLIP_FLOP], cells[FLIP_FLOP].arcs[0], FLIP_FLOP_PORTS, THRESHOLDS)


def test_changed_table_changes_the_file_name_and_the_deck_key(cells, tmp_path):
    first = export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, THRESHOLDS)
    second = export_model(resistor_model(10.001e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, THRESHOLDS)
    assert set(first.tables) != set(second.tables)
    keys = []
    for number, exported in enumerate((first, second)):
        folder = tmp_path / f"export{number}"
        path = write_exported(exported, tmp_path)
        path = path.rename(folder.with_suffix(".sp"))
        keys.append(deck_key(Deck("keyed", f'* keyed\n.include "{path}"\n'), tmp_path))
    assert keys[0] != keys[1]


def test_missing_table_file_fails(cells, tmp_path):
    exported = export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, THRESHOLDS)
    path = write_exported(exported, tmp_path)
    (tmp_path / next(iter(exported.tables))).unlink()
    with pytest.raises(RunError, match=r"\.table, which does not exist"):
        deck_key(Deck("missing", f'* missing\n.include "{path}"\n'), tmp_path)


def test_table_with_a_nan_fails():
    axis = np.array([0.0, 1.0])
    garbled = SimpleNamespace(axes=(axis, axis), values=np.array([[0.0, 1.0], [float("nan"), 2.0]]))
    with pytest.raises(ExportError, match="not finite"):
        table_text(garbled, "garbled")
    with pytest.raises(SolveError, match="NaN"):
        Bilinear(("vin", "vout"), (axis, axis), garbled.values)


def test_table_extends_its_edge_cells_linearly():
    lookup = table(lambda x, y: 2 * x - 3 * y + 0.5 * x * y)
    lines = [line for line in table_text(lookup, "sample").splitlines() if not line.startswith("*")]
    vin = np.array(lines[2].split(), dtype=float)
    first_row = np.array(lines[4].split(), dtype=float)
    assert vin[0] == pytest.approx(-0.36 - EXTENSION_V) and vin[-1] == pytest.approx(2.16 + EXTENSION_V)
    assert first_row[0] == pytest.approx(lookup(vin=vin[0], vout=-0.36 - EXTENSION_V))


def test_pin_list_that_differs_from_the_cell_fails(cells, tmp_path):
    exported = export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, THRESHOLDS)
    check_ports(exported.text, exported.name, CLOCK_GATE_PORTS)
    with pytest.raises(ExportError, match="has ports CLK GATE VGND VNB VPB VPWR GCLK, where the cell has CLK VGND GATE"):
        check_ports(exported.text, exported.name, ["CLK", "VGND", "GATE", "VNB", "VPB", "VPWR", "GCLK"])
    with pytest.raises(ExportError, match="port GCLK is not among"):
        export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"], THRESHOLDS)
    with pytest.raises(ExportError, match="no subcircuit"):
        check_ports(exported.text, "zarc_other", CLOCK_GATE_PORTS)


def rows(pairs: list[tuple[float, float]], figure: str = "stage_delay") -> PlaybackRun:
    run = PlaybackRun()
    run.rows = [ErrorRow(f"case{number}", CLOCK_GATE, "CLK_to_GCLK", "resistive", "playback", "rise", figure, reference, model) for number, (reference, model) in enumerate(pairs)]
    return run


@pytest.mark.parametrize("pairs", [[(100.0, 101.0), (400.0, 430.0)], [(400.0, 430.0), (100.0, 101.0)]])
def test_playback_ratio_takes_the_worst_point_in_either_order(pairs):
    assert playback_ratio(rows(pairs), "stage_delay", 5.0, 2.0) == pytest.approx(1.5)


def test_playback_ratio_of_nothing_or_a_point_without_value_fails():
    with pytest.raises(BenchError, match="no stage delay"):
        playback_ratio(rows([(100.0, 101.0)], "far_slew"), "stage_delay", 5.0, 2.0)
    with pytest.raises(Exception, match="nan|NaN|not finite|no value"):
        playback_ratio(rows([(100.0, float("nan"))]), "stage_delay", 5.0, 2.0)


CASES = Path(__file__).resolve().parent / "cases" / "stages"
FLIP_FLOPS = ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_2")


def sample_edges(cells, sample) -> dict[tuple[str, str], set[str]]:
    """Output edges that a sample plays back, by cell and arc."""
    edges = {}
    for case in sample:
        arc = find_arc(cells[case.cell], case.arc, case.name)
        edges.setdefault((case.cell, case.arc), set()).update(output for _, output in case_edges(arc, case))
    return edges


def test_edge_sample_holds_both_edges_of_each_flip_flop(cells):
    cases = load_cases(CASES, cells)
    sample = edge_sample(cases, cells, load_kit("sky130hd", "tt"))
    print(len(sample), "of", len(cases), [case.name for case in sample])
    edges = sample_edges(cells, sample)
    print(edges)
    assert len(sample) == 9
    assert set(edges) == {(case.cell, case.arc) for case in cases}
    assert all(found == {"rise", "fall"} for found in edges.values())
    assert all(case.wire.wire_class == "resistive" for case in sample if case.cell not in FLIP_FLOPS)

    # each flip-flop edge on its slowest clock
    assert [case.name for case in sample if case.cell in FLIP_FLOPS] == ["dfrtp_2_q_fall_met1_300", "dfrtp_2_q_rise_met1_300", "dfxtp_4_q_fall_met1_900", "dfxtp_4_q_rise_met1_800"]


@pytest.mark.parametrize("order", [1, -1])
def test_edge_sample_takes_the_first_case_in_name_order_in_either_order(cells, order):
    cases = [case for case in load_cases(CASES, cells) if case.cell == CLOCK_GATE][::order]
    sample = edge_sample(cases, cells, load_kit("sky130hd", "tt"))
    print([case.name for case in cases], "->", [case.name for case in sample])
    assert [case.name for case in sample] == ["dlclkp_1_li1_100"]


SLOW_CLOCK_CASES = ("dfxtp_4_q_fall_li1_300", "dfxtp_4_q_rise_li1_300", "dfxtp_4_q_fall_met1_800", "dfxtp_4_q_fall_met1_900")


@pytest.mark.parametrize("order", [1, -1])
def test_edge_sample_takes_a_flip_flop_s_largest_upstream_capacitance_in_either_order(cells, order):
    kit = load_kit("sky130hd", "tt")
    cases = [read_case(CASES / f"{name}.toml", cells) for name in SLOW_CLOCK_CASES][::order]
    for case in cases:
        print(f"{case.name}: upstream {case_ladders(kit, case).upstream.capacitance * 1e15:.1f} fF")
    sample = [case.name for case in edge_sample(cases, cells, kit)]
    print(sample)
    assert sample == ["dfxtp_4_q_fall_met1_900", "dfxtp_4_q_rise_li1_300"]

    # of two equal upstream wires the first in name order counts
    (longest,) = [case for case in cases if case.name.endswith("met1_900")]
    twins = [replace(longest, name="twin_b"), replace(longest, name="twin_a")][::order]
    sample = [case.name for case in edge_sample([case for case in cases if "met1" not in case.name] + twins, cells, kit)]
    print(sample)
    assert sample == ["dfxtp_4_q_rise_li1_300", "twin_a"]


def test_edge_sample_without_a_case_of_a_flip_flop_edge_fails(cells):
    cases = [case for case in load_cases(CASES, cells) if not (case.cell == FLIP_FLOP and "q_rise" in case.name)]
    with pytest.raises(BenchError, match="no case of sky130_fd_sc_hd__dfxtp_4 CLK_to_Q \\(rise\\)"):
        edge_sample(cases, cells, load_kit("sky130hd", "tt"))


def test_edge_sample_of_an_arc_on_other_wires_only_fails(cells):
    cases = [case for case in load_cases(CASES, cells) if case.cell != CLOCK_GATE or case.wire.wire_class != "resistive"]
    with pytest.raises(BenchError, match="dlclkp_1 CLK_to_GCLK \\(fall, rise\\).*only resistive cases"):
        edge_sample(cases, cells, load_kit("sky130hd", "tt"))


def timed(*pairs: tuple[tuple[float, float], tuple[float, float]], cases: tuple[int, int] = (6, 6)) -> PlaybackRun:
    """A run whose pairs of decks took (total, without analysis) CPU seconds, references first."""
    run = PlaybackRun()
    for number, (reference, playback) in enumerate(pairs):
        run.reference_times.append(DeckTime(f"stages.case{number}", cases[0], *reference))
        run.playback_times.append(DeckTime(f"playback.case{number}", cases[1], *playback))
    return run


# the pairs of decks of zarc playback --one-case-per-edge at tt on 8 cores, on the change that timed them by CPU
SIX_CASES = ((36.78, 13.04), (4.94, 0.04))
THREE_CASES = ((17.80, 10.13), (1.19, 0.02))


@pytest.mark.parametrize("order", [1, -1])
def test_speed_ratio_is_the_lowest_pair_of_analysis_times_in_either_order(order):
    run = timed(*[SIX_CASES, THREE_CASES][::order])
    ratio = speed_ratio(run)
    print(f"{ratio:.4f}\n{time_text(run)}")
    assert ratio == pytest.approx((36.78 - 13.04) / (4.94 - 0.04), abs=1e-9)
    assert sorted(speed_ratios(run)) == pytest.approx(sorted([23.74 / 4.90, 7.67 / 1.17]), abs=1e-9)


@pytest.mark.parametrize(
    ("run", "reason"),
    [
        (timed(), "0 timed reference decks and 0 timed playback decks"),
        (PlaybackRun(reference_times=[DeckTime("stages.case0", 6, 36.78, 13.04)]), "1 timed reference decks and 0 timed playback decks"),
        (timed(SIX_CASES, cases=(6, 3)), "holds 6 cases and playback.case0 3"),
        (timed(((13.04, 13.04), (4.94, 0.04))), "analysis CPU times of 0 s"),
        (timed(((36.78, 13.04), (0.04, 4.94))), "analysis CPU times of 23.74 s for stages.case0 and -4.9 s"),
        (timed(((float("nan"), 13.04), (4.94, 0.04))), "analysis CPU times of nan s"),
    ],
    ids=["no_pair", "unpaired_reference", "other_cases", "no_analysis", "negative_playback", "not_a_number"],
)
def test_speed_ratio_without_both_times_of_every_pair_fails(run, reason):
    with pytest.raises(BenchError, match=re.escape(reason)):
        speed_ratio(run)
    assert "no ratio" in time_text(run)


def both_figures() -> PlaybackRun:
    """Rows of the stage delay and the far-end slew against ngspice and against the solver, with unequal errors."""
    run = PlaybackRun()
    for figure, errors in (("stage_delay", (2.0, -4.0, 1.0)), ("far_slew", (-0.5, 3.0, 0.25)), ("input_slew", (2.5, -1.0, 0.5))):
        for number, error in enumerate(errors):
            run.rows.append(ErrorRow(f"case{number}", CLOCK_GATE, "CLK_to_GCLK", "resistive", "playback", "rise", figure, 100.0, 100.0 + error))
            run.solver_rows.append(ErrorRow(f"case{number}", CLOCK_GATE, "CLK_to_GCLK", "resistive", "playback", "rise", figure, 200.0, 200.0 + error))
    return run


def test_summary_text_gives_both_figures_against_ngspice_and_the_solver():
    text = summary_text(both_figures())
    print(text)
    parts = text.split("\n\n")
    titles = [part.splitlines()[0] for part in parts]
    assert titles == [
        "the playback against ngspice, stage delay",
        "the playback against ngspice, far slew",
        "the playback against ngspice, input slew",
        "the playback against zarc's own solver, stage delay",
        "the playback against zarc's own solver, far slew",
        "the playback against zarc's own solver, input slew",
    ]

    # the median and the worst of each figure, in % of references of 100 ps and 200 ps
    expected = [
        ("stage_delay", "2.00", "-4.00", "-4.000"),
        ("far_slew", "0.50", "+3.00", "+3.000"),
        ("input_slew", "1.00", "+2.50", "+2.500"),
        ("stage_delay", "1.00", "-2.00", "-4.000"),
        ("far_slew", "0.25", "+1.50", "+3.000"),
        ("input_slew", "0.50", "+1.25", "+2.500"),
    ]
    for part, (figure, median, worst, worst_ps) in zip(parts, expected):
        (row,) = [line.split() for line in part.splitlines()[2:]]
        assert row[:3] == ["playback", figure, CLOCK_GATE] and row[5:9] == ["3", median, worst, worst_ps], row


class TimedStandIn:
    """A runner that gives each deck the next of its CPU times, run by run, and counts its calls."""

    def __init__(self, seconds: dict[str, list[float]]):
        self.seconds = {name: list(values) for name, values in seconds.items()}
        self.calls = 0

    def run_many(self, decks, fresh=False):
        assert fresh, "a timed run must be fresh"
        self.calls += 1
        return [Result(deck, deck.name, Path("."), [], cpu_seconds=self.seconds[deck.name].pop(0)) for deck in decks]


@pytest.mark.parametrize("order", [1, -1])
def test_timed_runs_take_each_deck_s_least_time_in_either_order(order):
    deck = Deck("stages.case0", f"* deck\n{HEADER}\n.control\nset num_threads=1\ntran 1p 1n\nwrite ${{raw}} v(a)\n.endc\n.end\n", points=6)
    times = {"stages.case0": [30.0, 24.0, 27.0][::order], "stages.case0.without_analysis": [11.0, 12.5, 10.0][::order]}
    runner = TimedStandIn(times)
    first, (timing,) = timed_runs(runner, [deck], runs=3)
    print(timing)
    assert runner.calls == 3 and first[0].cpu_seconds == times["stages.case0"][0]
    assert (timing.name, timing.cases, timing.total, timing.without_analysis) == ("stages.case0", 6, 24.0, 10.0)
    with pytest.raises(BenchError, match="0 timed runs"):
        timed_runs(TimedStandIn(times), [deck], runs=0)


def counting_ngspice(tmp_path: Path, monkeypatch) -> Path:
    """An ngspice first on PATH that adds a line to a file for each process and runs the real one."""
    real = shutil.which("ngspice")
    folder = tmp_path / "counting"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\necho "$PWD" >> "{folder / "runs"}"\nexec "{real}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder / "runs"


WARM_CASE = "dlclkp_1_li1_100"


def warm_case_decks(build: Path) -> list[Deck]:
    """The reference deck of the one case that the warm-cache test plays back."""
    cells = load_cells()
    return [deck for deck, _, _ in reference_decks(load_kit("sky130hd", "tt"), [read_case(CASES / f"{WARM_CASE}.toml", cells)], cells)]


def test_run_playback_on_a_warm_cache_runs_its_timed_decks_again(cells, tmp_path, monkeypatch, shared_runner):
    # one case of a clock gate into its own kind, with a one-resistor model of dlclkp_1 stored where the bench reads it
    kit = load_kit("sky130hd", "tt")
    case = read_case(CASES / f"{WARM_CASE}.toml", cells)
    resistor_model(5e3, 5e-15).save(model_path(tmp_path / "models", "tt", CLOCK_GATE, arc_of(cells, CLOCK_GATE)))

    # warm the cache with the case's reference
    (warm,) = shared_runner.run_many(warm_case_decks(shared_runner.build))
    assert shared_runner.run_many([warm.deck])[0].cached

    # play back once, counting the ngspice processes; the repeats are another test's
    monkeypatch.setattr(zarc.bench.playback, "TIMED_RUNS", 1)
    counted = counting_ngspice(tmp_path, monkeypatch)
    began = time.perf_counter()
    run = run_playback(kit, cells, [case], shared_runner, tmp_path / "report", tmp_path / "models", Pending([]))
    processes = counted.read_text().splitlines()
    print(f"run_playback in {time.perf_counter() - began:.1f} s, {len(processes)} ngspice processes\n{time_text(run)}")

    # the reference, the playback and both without analysis, each a process of this run
    assert len(processes) == 4 and len(set(processes)) == 4
    assert [timing.name for timing in run.reference_times + run.playback_times] == [warm.deck.name, f"playback.{case.name}"]
    assert run.seconds > 0 and all(timing.total > 0 and timing.without_analysis > 0 for timing in run.reference_times + run.playback_times)

    # A one-case reference analyses for about a second, which the CPU time of a
    # model load on a busy machine can exceed, so its ratio may have no value.
    reference, playback = run.reference_times[0], run.playback_times[0]
    if reference.analysis > 0 and playback.analysis > 0:
        assert speed_ratio(run) == pytest.approx(reference.analysis / playback.analysis)
    else:
        with pytest.raises(BenchError, match=re.escape(f"{reference.analysis:g} s for {reference.name}")):
            speed_ratio(run)

    # two edges of five figures against ngspice and against the solver
    for row in run.rows + run.solver_rows:
        print(f"{row.edge} {row.figure}: reference {row.reference_ps:.2f} ps, playback {row.model_ps:.2f} ps")
    assert not run.failures
    assert sorted((row.edge, row.figure) for row in run.rows) == sorted((edge, figure) for edge in ("rise", "fall") for figure in FIGURES)
    assert sorted((row.edge, row.figure) for row in run.solver_rows) == sorted((edge, figure) for edge in ("rise", "fall") for figure in FIGURES)
    assert all(row.reference_ps > 0 and row.model_ps > 0 for row in run.rows + run.solver_rows)
    assert (tmp_path / "report" / "errors.csv").is_file()
    assert sorted(run.receivers) == [(CLOCK_GATE, "CLK")]
    written = (tmp_path / "report" / "export").glob("*.sp")
    assert sorted(path.name for path in written) == [f"zarc_{CLOCK_GATE}__CLK_receiver__tt.sp", f"zarc_{CLOCK_GATE}__CLK_to_GCLK__tt.sp"]


def test_recorded_drive_keeps_every_point_past_its_tolerance(tmp_path):
    # a recorded RC wave, thinned
    plot = run_deck(tmp_path, "rc", "vin in 0 pwl(0 0 100p 0 300p 1.8)\nr1 in out 10k\nc1 out 0 20f", ("tran 1p 2n 0 1p", "v(out)"))
    time, voltage = plot.trace("time"), plot.trace("v(out)")
    kept_time, kept_voltage = simplify(time, voltage, DRIVE_TOLERANCE_V)
    line = np.interp(time, kept_time, kept_voltage)
    worst = float(np.max(np.abs(line - voltage)))
    print(f"{time.size} samples, {kept_time.size} kept, worst dropped sample {worst * 1e3:.4f} mV off the kept line")
    assert DRIVE_TOLERANCE_V == 1e-3
    assert kept_time.size < time.size / 10 and worst <= 1e-3

    # one sample 1.1 mV off a straight line stays, one 0.9 mV off goes
    straight = np.linspace(0.0, 1.0, 101)
    for offset, kept in ((1.1e-3, True), (0.9e-3, False)):
        wave = straight.copy()
        wave[40] += offset
        found, _ = simplify(straight * 1e-9, wave, DRIVE_TOLERANCE_V)
        print(f"{offset * 1e3:.1f} mV off: {found.size} samples kept")
        assert bool(np.isclose(found, 40e-11, rtol=0, atol=1e-15).any()) == kept
        assert kept or found.size == 2




SCALED_CASE = "dlclkp_1_li1_300"
LATCH = "sky130_fd_sc_hd__dlxbn_1"
RECEIVER_CASES = {LATCH: "dlclkp_1_li1_300_dlxbn_1", FLIP_FLOP: "dlclkp_1_li1_300_dfxtp_4_d0"}


def scaled_case_decks(build: Path) -> list[Deck]:
    """dlclkp_1's model decks and the reference of its case on 300 um of li1."""
    cells = load_cells()
    return model_decks(build) + [deck for deck, _, _ in reference_decks(load_kit("sky130hd", "tt"), [read_case(CASES / f"{SCALED_CASE}.toml", cells)], cells)]


def receiver_table_decks(build: Path) -> list[Deck]:
    """The DC table deck of the first stage of the latch's D arc and of the flip-flop's CLK arc."""
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    decks = []
    for name, pin in ((LATCH, "D"), (FLIP_FLOP, "CLK")):
        cell = cells[name]
        arc = receiver_arc(cell, pin, name)
        subcircuit = read_subcircuit(kit.netlist, name)
        stages = chain(subcircuit, cell, arc)
        decks.append(table_deck(kit, cell, arc, subcircuit, stages, stages[0], build / "netlists" / "tt"))
    return decks


RING = Path(__file__).parent / "cases" / "rings" / "ring7_met3.toml"
RING_CORNER = "ss"

# This sets only the length of both ring runs, at about 15 periods of the transistor
# ring at ss; measure_ring fails a run that holds too few crossings.
RING_PERIOD_NS = 12.5
RING_PERIOD_SHARE = 0.1


def ring_arcs(cells) -> tuple[RingCase, dict]:
    """ring7_met3 and the cell and arc of each of its stages."""
    ring = read_ring(RING, cells)
    return ring, {(stage.cell, stage.arc): (cells[stage.cell], stage_arc(cells, stage, ring.name)) for stage in ring.stages}


def ring_decks(build: Path) -> list[Deck]:
    """The model decks of ring7_met3's arcs at ss and the deck of the transistor ring."""
    kit, cells = load_kit("sky130hd", RING_CORNER), load_cells()
    ring, arcs = ring_arcs(cells)
    return build_decks(kit, list(arcs.values()), build / "netlists" / kit.corner.name)[1] + [ring_deck(kit, ring, cells, RING_PERIOD_NS)[0]]


EARLY_DECKS = {
    "test_run_playback_on_a_warm_cache_runs_its_timed_decks_again": warm_case_decks,
    "test_input_capacitance_scaled_by_four_moves_the_playback_past_its_bound": scaled_case_decks,
    "test_receiver_subcircuit_against_zarc_s_receiver": receiver_table_decks,
    "tt_models": tt_model_decks,
    "test_exported_ring7_met3_at_ss_starts_from_its_initial_condition": ring_decks,
}


TABLE_LINE = re.compile(r'^\.model (\S+) table2d \(.*\bfile="([^"]*)"\)$', re.MULTILINE)
SOURCE_LINE = re.compile(r"^a\d+ %vd\(\S+ VGND\) %vd\((\S+) VGND\) %id\(VGND (\S+)\) (\S+)$", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt \S+ (.*)$", re.MULTILINE)


def test_every_written_subcircuit_names_its_tables_beside_it(cells, tmp_path, tt_models):
    kit, arcs = modelled_tt_arcs()
    model_of = lambda cell, arc: tt_models(cell.name, arc.name)
    folder = tmp_path / "export"
    written = export_arcs(kit, arcs, model_of, folder)
    written.update(export_receivers(kit, cells, {(cell.name, arc.related_pin) for cell, arc in arcs.values()}, model_of, folder))
    print(f"reading the {len(written)} subcircuits that the export of every modelled arc at tt wrote")

    # check each table's name and each driven node's leak
    for exported, path in written.values():
        text = path.read_text()
        ports = SUBCKT.search(text).group(1).split()
        tables = dict(TABLE_LINE.findall(text))
        sources = SOURCE_LINE.findall(text)
        print(f"{path.name}: {len(tables)} tables, {sum(node not in ports for node, _, _ in sources)} internal nodes driven by a table")
        assert tables and len(sources) == len(tables) == len(exported.tables)
        for model, file in tables.items():
            assert Path(file).name == file and not Path(file).is_absolute(), f"{path.name}: {model} names {file}"
            assert (folder / file).read_text() == exported.tables[file]
        for node, into, model in sources:
            assert into == node and model in tables
            if node not in ports:
                assert re.search(rf"^r\S+ {node} VGND 1e\+?0?9$", text, re.MULTILINE), f"{path.name}: node {node} has no leak to VGND"


def test_exported_ring7_met3_at_ss_starts_from_its_initial_condition(cells, tmp_path, shared_runner):
    kit = load_kit("sky130hd", RING_CORNER)
    ring, arcs = ring_arcs(cells)
    build_models(kit, list(arcs.values()), shared_runner, tmp_path / "models")
    exported = export_arcs(kit, arcs, model_loader(tmp_path / "models", RING_CORNER), tmp_path / "export")

    # every stage a subcircuit, started as the transistor ring is
    substitutes = {number: Substitute(exported[(stage.cell, stage.arc)][0].name) for number, stage in enumerate(ring.stages)}
    includes = tuple(sorted(path for _, path in exported.values()))
    transistors, stop = ring_deck(kit, ring, cells, RING_PERIOD_NS)
    played, played_stop = ring_deck(kit, ring, cells, RING_PERIOD_NS, substitutes=substitutes, includes=includes)
    starts = [line for line in played.text.splitlines() if line.startswith(".ic")]
    print(f"{played.name}: {len(includes)} subcircuits, started by {' '.join(starts)}, run to {played_stop:g} ns")
    assert starts == [".ic v(s0_in)=0"] and stop == played_stop
    reads = [line for line in played.text.splitlines() if line.startswith((".include", ".lib", ".temp"))]
    assert reads == [f'.include "{path.resolve()}"' for path in includes]

    # both rings' periods
    results = shared_runner.run_many([transistors, played])
    reference = measure_ring(results[0].plots[0], ring, cells, kit, stop)
    found = measure_ring(results[1].plots[0], ring, cells, kit, stop, frozenset(substitutes))
    error = (found.period - reference.period) / reference.period
    print(f"ring7_met3 at ss: transistor ring {reference.period * 1e9:.4f} ns, exported subcircuits {found.period * 1e9:.4f} ns, {error * 100:+.2f}%")
    assert abs(error) <= RING_PERIOD_SHARE


def scaled_input(path: Path, pin: str, factor: float) -> None:
    """Multiply the input pin's capacitance in a written subcircuit, the first B source from the pin to ground."""
    text = path.read_text()
    scaled, count = re.subn(rf"^(b\S+ {pin} VGND i = )", rf"\g<1>{factor:g} * ", text, count=1, flags=re.MULTILINE)
    assert count == 1, f"no capacitance from {pin} to ground in {path}"
    path.write_text(scaled)


def test_input_capacitance_scaled_by_four_moves_the_playback_past_its_bound(cells, tmp_path, shared_runner):
    kit = load_kit("sky130hd", "tt")
    cell, arc = cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE)
    build_models(kit, [(cell, arc)], shared_runner, tmp_path / "models")
    model_of = model_loader(tmp_path / "models", "tt")
    case = read_case(CASES / f"{SCALED_CASE}.toml", cells)
    planned = reference_decks(kit, [case], cells)
    recorded = read_references(kit, cells, planned, shared_runner.run_many([deck for deck, _, _ in planned]))

    # play the case back with the written file, then with a copy whose Cin is 4 times larger
    worst = {}
    for factor in (1, 4):
        exported, receivers = export_cases(kit, cells, [case], model_of, tmp_path / f"export_{factor}")
        if factor != 1:
            scaled_input(exported[(CLOCK_GATE, arc.name)][1], "CLK", factor)
        decks = playback_cases(kit, cells, planned, recorded, exported, receivers)
        run = PlaybackRun()
        judge_cases(kit, cells, decks, shared_runner.run_many([deck for deck, _, _ in decks]), recorded, model_of, run)
        assert not run.failures
        for row in run.rows:
            if row.figure in ("stage_delay", "input_slew"):
                print(f"Cin x{factor} {row.edge} {row.figure}: ngspice {row.reference_ps:.2f} ps, playback {row.model_ps:.2f} ps, {(row.model_ps - row.reference_ps) / row.reference_ps * 100:+.2f}%")
        worst[factor] = max(playback_ratio(run, figure, 5.0, 2.0) for figure in ("stage_delay", "input_slew"))
    print(f"worst ratio of stage delay and input slew: {worst[1]:.3f} as written, {worst[4]:.3f} with Cin x4")
    assert worst[1] <= 1.0 < worst[4]


def receiver_capacitances(scale: float) -> Capacitances:
    """Unequal pin, Miller and node capacitances of a two-stage chain, each in its voltage."""
    shape = np.array([1.0, 1.15, 1.3, 1.2, 1.05])
    values = lambda femtofarads: tuple(float(value) for value in shape * femtofarads * scale * 1e-15)
    return Capacitances(values(1.7), (values(0.6), values(0.9)), (values(2.4),), values(3.0), BREAKPOINTS)


def receiver_models(tables: dict[str, Bilinear]) -> dict[str, object]:
    """The latch's D chain and the flip-flop's clocked model, each on its real first-stage table with capacitances of this test."""
    stages = [{"kind": "receiver", "input": "D", "output": "a", "held": {}}, {"kind": "inner", "input": "a", "output": "b", "held": {}}]
    latch = CsmModel(LATCH, "D_to_Q", "tt", VDD, stages, [tables[LATCH]] * 2, {"rise": receiver_capacitances(1.0), "fall": receiver_capacitances(1.4)}, False)
    clocked = flip_flop_model()
    for output_edge, scale in (("rise", 0.8), ("fall", 1.2)):
        front = clocked.fronts[output_edge]
        front.tables = [tables[FLIP_FLOP]]
        front.capacitances = {edge: replace(receiver_capacitances(scale * (1.0 if edge == "rise" else 1.3)), miller=(receiver_capacitances(scale).miller[0],), node=()) for edge in ("rise", "fall")}
    return {LATCH: latch, FLIP_FLOP: clocked}


def test_receiver_subcircuit_against_zarc_s_receiver(cells, tmp_path, shared_runner):
    kit = load_kit("sky130hd", "tt")
    thresholds = kit.thresholds()
    decks = receiver_table_decks(shared_runner.build)
    results = shared_runner.run_many(decks)
    tables = {}
    for name, result in zip((LATCH, FLIP_FLOP), results):
        cell = cells[name]
        arc = receiver_arc(cell, "D" if name == LATCH else "CLK", name)
        stage = chain(read_subcircuit(kit.netlist, name), cell, arc)[0]
        found = read_table(result.plots[0], kit, cell, arc, stage)
        tables[name] = Bilinear(AXES, (found.vin, found.vout), found.current)
    models = receiver_models(tables)

    # a ramp up and down at the near end of each case's wire, into the receiver subcircuit
    ramp = [(0.0, 0.0), (0.1e-9, 0.0), (0.3e-9, VDD), (2.5e-9, VDD), (2.7e-9, 0.0), (5.0e-9, 0.0)]
    windows = {"rise": (0.0, 2.5e-9), "fall": (2.5e-9, 5.0e-9)}
    for name, case_name in RECEIVER_CASES.items():
        case = read_case(CASES / f"{case_name}.toml", cells)
        cell = cells[name]
        arc = receiver_arc(cell, case.receiver_pin, case.name)
        exported = export_receiver(models[name], cell, arc, read_subcircuit_ports(kit, name))
        path = write_exported(exported, tmp_path / "export")
        wire = case_ladders(kit, case).wire
        levels = receiver_levels(cell, arc, case.receiver_side_pins, case.name)
        line = substituted(instance(kit, cell, arc, "rx", "far", "rx_out", levels), Substitute(exported.name))[0]
        body = "\n".join([f'.include "{path}"', "vvpwr vpwr 0 1.8", "vvgnd vgnd 0 0", f"vnear near 0 pwl({' '.join(f'{moment:g} {value:g}' for moment, value in ramp)})", wire.elements("w", "near", "far").rstrip(), line])
        plot = run_deck(tmp_path, f"receiver_{case_name}", body, ("tran 1p 5n 0 1p", "v(near) v(far)"))
        time, near, far = plot.trace("time"), plot.trace("v(near)"), plot.trace("v(far)")

        # the same wire and receiver in zarc's solver, edge by edge
        receiver = receiver_model(lambda cell, arc: models[name], cells, case)
        for edge, (start, end) in windows.items():
            points = [(moment, value) for moment, value in ramp if start <= moment <= end]
            solved = solve_driven_wire(Waveform(np.array([moment for moment, _ in points]), np.array([value for _, value in points])), end, wire, receiver, edge, thresholds)
            assert not solved.failed, solved.failure
            measured = delay(time, near, far, edge, edge, thresholds, VDD, start, min(end, float(time[-1])))
            print(f"{case_name} {edge}: far-end delay ngspice {measured * 1e12:.3f} ps, zarc {solved.delay * 1e12:.3f} ps")
            assert solved.delay == pytest.approx(measured, rel=0.01)
