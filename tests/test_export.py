"""Tests of the exported subcircuits and the playback's figures."""

import math
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from zarc.bench.playback import FIGURES, PlaybackRun, edge_sample, playback_ratio, run_playback, speed_ratio, summary_text
from zarc.bench.stages import BenchError
from zarc.cases.stages import case_edges, find_arc, load_cases, read_case
from zarc.cells import load_cells
from zarc.csm.build import model_path
from zarc.csm.clocked import ClockedModel
from zarc.csm.fit import Capacitances
from zarc.csm.middle import Middle, MiddleTable
from zarc.csm.model import CsmModel
from zarc.csm.solve import Bilinear, SolveError
from zarc.export.subcircuit import EXTENSION_V, ExportError, check_ports, export_model, table_name, table_text, write_exported
from zarc.kit import load_kit
from zarc.pending import Pending
from zarc.report.errors import ErrorRow
from zarc.runner import Deck, RunError, Runner, deck_key

VDD = 1.8
BREAKPOINTS = (0.0, 0.45, 0.9, 1.35, 1.8)
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
CLOCK_GATE_PORTS = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_4"
FLIP_FLOP_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
CASES = Path(__file__).parent / "cases" / "stages"
HEADER = ".option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4"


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
    exported = export_model(resistor_model(resistance, capacitance), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, tmp_path / "export")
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
    """A CLK inverter, a middle of unequal rise and fall, and a non-inverting driver."""
    inverter = table(lambda x, y: 1e-4 * ((VDD - x) - y))
    follower = table(lambda x, y: 1e-4 * (x - y))
    front = {edge: CsmModel(FLIP_FLOP, "CLK_to_Q", "tt", VDD, [{"kind": "receiver", "input": "CLK", "output": "a", "held": {}}], [inverter], {e: capacitances(2e-15) for e in ("rise", "fall")}, True) for edge in ("rise", "fall")}
    back = CsmModel(FLIP_FLOP, "CLK_to_Q", "tt", VDD, [{"kind": "driver", "input": "b", "output": "Q", "held": {}}], [follower], {e: capacitances(5e-15) for e in ("rise", "fall")}, False)
    slews = (10e-12, 100e-12)
    middle = Middle("a", "b", "fall", MiddleTable(slews, (50e-12, 60e-12), (20e-12, 30e-12), 0.0, VDD), MiddleTable(slews, (80e-12, 90e-12), (10e-12, 15e-12), VDD, 0.0))
    return ClockedModel(FLIP_FLOP, "CLK_to_Q", "tt", VDD, "rise", front, middle, back)


@pytest.mark.parametrize("level, edge", [(1, "rise"), (0, "fall")])
def test_flip_flop_steps_once_by_its_d_level_and_holds(cells, tmp_path, level, edge):
    print(f"clocking the synthetic flip-flop with D at {level}, both clock edges")
    arc = cells[FLIP_FLOP].arcs[0]
    exported = export_model(flip_flop_model(), cells[FLIP_FLOP], arc, FLIP_FLOP_PORTS, tmp_path / "export")
    path = write_exported(exported, tmp_path / "export")
    delay = exported.parameters[f"delay_{edge}"]
    body = "\n".join(
        [
            f'.include "{path}"',
            "vvpwr vpwr 0 1.8",
            "vclk clk 0 pwl(0 0 200p 0 350p 1.8 600p 1.8 750p 0)",
            f"x1 clk {'vpwr' if level else '0'} 0 0 vpwr vpwr q {exported.name}",
        ]
    )
    plot = run_deck(tmp_path, f"flip_flop_{edge}", body, ("tran 2p 1.2n 0 2p", "v(clk) v(x1.middle_in) v(x1.middle_out) v(q)"))
    time, q = plot.trace("time"), plot.trace("v(q)")
    start, settled, end = (float(np.interp(moment, time, q)) for moment in (150e-12, 599e-12, 1.15e-9))
    print(f"Q: {start:.3f} V before the clock, {settled:.3f} V after its rise, {end:.3f} V after its fall; middle delay {delay * 1e12:.2f} ps")
    stored = VDD if edge == "rise" else 0.0
    assert start == pytest.approx(VDD - stored, abs=0.01)
    assert settled == pytest.approx(stored, abs=0.05) and end == pytest.approx(stored, abs=0.01)

    # the middle stays between its stored levels and steps the parameter's delay after its input crosses vdd/2
    inner, middle = plot.trace("v(x1.middle_in)"), plot.trace("v(x1.middle_out)")
    print(f"middle from {middle.min():.4f} V to {middle.max():.4f} V")
    assert -0.001 < middle.min() and middle.max() < VDD + 0.001
    falling = float(np.interp(VDD / 2, inner[::-1][(time[::-1] > 200e-12) & (time[::-1] < 500e-12)], time[::-1][(time[::-1] > 200e-12) & (time[::-1] < 500e-12)]))
    moved = time[(time > falling) & (np.abs(middle - middle[0]) > 1e-3)]
    assert moved[0] - falling == pytest.approx(delay, abs=2e-12)


def test_changed_table_changes_the_file_name_and_the_deck_key(cells, tmp_path):
    first = export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, tmp_path)
    second = export_model(resistor_model(10.001e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, tmp_path)
    assert set(first.tables) != set(second.tables)
    keys = []
    for number, exported in enumerate((first, second)):
        folder = tmp_path / f"export{number}"
        path = write_exported(exported, tmp_path)
        path = path.rename(folder.with_suffix(".sp"))
        keys.append(deck_key(Deck("keyed", f'* keyed\n.include "{path}"\n'), tmp_path))
    assert keys[0] != keys[1]


def test_missing_table_file_fails(cells, tmp_path):
    exported = export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, tmp_path)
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
    exported = export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), CLOCK_GATE_PORTS, tmp_path)
    check_ports(exported.text, exported.name, CLOCK_GATE_PORTS)
    with pytest.raises(ExportError, match="has ports CLK GATE VGND VNB VPB VPWR GCLK, where the cell has CLK VGND GATE"):
        check_ports(exported.text, exported.name, ["CLK", "VGND", "GATE", "VNB", "VPB", "VPWR", "GCLK"])
    with pytest.raises(ExportError, match="port GCLK is not among"):
        export_model(resistor_model(10e3, 20e-15), cells[CLOCK_GATE], arc_of(cells, CLOCK_GATE), ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"], tmp_path)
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
    sample = edge_sample(cases, cells)
    print(len(sample), "of", len(cases), [case.name for case in sample])
    edges = sample_edges(cells, sample)
    print(edges)
    assert len(sample) == 9
    assert set(edges) == {(case.cell, case.arc) for case in cases}
    assert all(found == {"rise", "fall"} for found in edges.values())
    for flip_flop in FLIP_FLOPS:
        chosen = [case.name for case in sample if case.cell == flip_flop]
        assert len(chosen) == 2 and any("q_rise" in name for name in chosen) and any("q_fall" in name for name in chosen)
    assert all(case.wire.wire_class == "resistive" for case in sample)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_sample_takes_the_first_case_in_name_order_in_either_order(cells, order):
    cases = [case for case in load_cases(CASES, cells) if case.cell == CLOCK_GATE][::order]
    sample = edge_sample(cases, cells)
    print([case.name for case in cases], "->", [case.name for case in sample])
    assert [case.name for case in sample] == ["dlclkp_1_li1_100"]


def test_edge_sample_without_a_resistive_case_of_an_edge_fails(cells):
    cases = [case for case in load_cases(CASES, cells) if not (case.cell == FLIP_FLOP and "q_rise" in case.name and case.wire.wire_class == "resistive")]
    with pytest.raises(BenchError, match="dfxtp_4 CLK_to_Q \\(rise\\)"):
        edge_sample(cases, cells)


def test_edge_sample_of_an_arc_on_other_wires_only_fails(cells):
    cases = [case for case in load_cases(CASES, cells) if case.cell != CLOCK_GATE or case.wire.wire_class != "resistive"]
    with pytest.raises(BenchError, match="dlclkp_1 CLK_to_GCLK \\(fall, rise\\)"):
        edge_sample(cases, cells)


def timed(reference: float, playback: float) -> PlaybackRun:
    run = PlaybackRun()
    run.reference_seconds, run.playback_seconds = reference, playback
    return run


def test_speed_ratio_is_reference_time_over_playback_time():
    # the CI run of 9899378: 370.0 s of references against 544.2 s of playback
    ratio = speed_ratio(timed(370.0, 544.2))
    print(ratio)
    assert ratio == pytest.approx(0.6799, abs=1e-4)
    assert speed_ratio(timed(544.2, 370.0)) == pytest.approx(1.4708, abs=1e-4)


@pytest.mark.parametrize("reference, playback", [(370.0, 0.0), (0.0, 544.2), (370.0, -1.0), (float("nan"), 544.2)])
def test_speed_ratio_without_both_times_fails(reference, playback):
    with pytest.raises(BenchError, match="no speed ratio"):
        speed_ratio(timed(reference, playback))


def both_figures() -> PlaybackRun:
    """Rows of the stage delay and the far-end slew against ngspice and against the solver, with unequal errors."""
    run = PlaybackRun()
    for figure, errors in (("stage_delay", (2.0, -4.0, 1.0)), ("far_slew", (-0.5, 3.0, 0.25))):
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
        "the playback against zarc's own solver, stage delay",
        "the playback against zarc's own solver, far slew",
    ]

    # the median and the worst of each figure, in % of references of 100 ps and 200 ps
    expected = [("stage_delay", "2.00", "-4.00", "-4.000"), ("far_slew", "0.50", "+3.00", "+3.000"), ("stage_delay", "1.00", "-2.00", "-4.000"), ("far_slew", "0.25", "+1.50", "+3.000")]
    for part, (figure, median, worst, worst_ps) in zip(parts, expected):
        (row,) = [line.split() for line in part.splitlines()[2:]]
        assert row[:3] == ["playback", figure, CLOCK_GATE] and row[5:9] == ["3", median, worst, worst_ps], row


def test_run_playback_of_one_case_gives_rows_and_times(cells, tmp_path):
    # one case of a clock gate into its own kind, with a one-resistor model of dlclkp_1 stored where the bench reads it
    kit = load_kit("sky130hd", "tt")
    case = read_case(CASES / "dlclkp_1_li1_100.toml", cells)
    resistor_model(5e3, 5e-15).save(model_path(tmp_path / "models", "tt", CLOCK_GATE, arc_of(cells, CLOCK_GATE)))
    runner = Runner(tmp_path / "build", jobs=2, progress=lambda message: None)
    began = time.perf_counter()
    run = run_playback(kit, cells, [case], runner, tmp_path / "report", tmp_path / "models", Pending([]))
    print(f"run_playback of {case.name} in {time.perf_counter() - began:.1f} s: references {run.reference_seconds:.2f} s, playback {run.playback_seconds:.2f} s of ngspice analysis")
    for row in run.rows + run.solver_rows:
        print(f"{row.edge} {row.figure}: reference {row.reference_ps:.2f} ps, playback {row.model_ps:.2f} ps")

    # two edges of four figures each, against ngspice and against the solver
    assert not run.failures
    assert run.reference_seconds > 0 and run.playback_seconds > 0 and run.seconds > 0
    assert sorted((row.edge, row.figure) for row in run.rows) == sorted((edge, figure) for edge in ("rise", "fall") for figure in FIGURES)
    assert len(run.solver_rows) == 8
    assert all(row.reference_ps > 0 and row.model_ps > 0 for row in run.rows + run.solver_rows)
    assert (tmp_path / "report" / "errors.csv").is_file()
