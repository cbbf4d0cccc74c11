"""Tests of the wires bench."""

from dataclasses import replace

import pytest

from zarc.bench.stages import BenchError, csm_key, left_out_arcs
from zarc.bench.wires import FINE_SEGMENTS, Convergence, WireRun, check_convergence, convergence_cases, gated_ratio, longest_gated, wire_key, write_reports
from zarc.cases.stages import Wire, load_cases
from zarc.cells import load_cells
from zarc.pending import Pending, Row
from zarc.report.errors import ErrorRow
from zarc.wire.ladder import DEFAULT_SEGMENTS

CASES = "tests/cases/stages"
CELL = "sky130_fd_sc_hd__dlclkp_1"
ERROR_PCT = 5.0
ERROR_PS = 2.0


CELLS = load_cells()


@pytest.fixture(scope="module")
def cases():
    return load_cases(CASES, CELLS)


def with_wire(cases, name, wire_class, length):
    """A clock gate's case with another name and wire."""
    case = next(case for case in cases if case.cell == CELL)
    return replace(case, name=name, wire=Wire(wire_class, length, 16))


def test_longest_gated_takes_the_longest_resistive_wire(cases):
    first, second = with_wire(cases, "short", "resistive", 120), with_wire(cases, "long", "resistive", 250)
    metal = with_wire(cases, "metal", "intermediate", 1500)
    print("resistive wires of 120 and 250 um, and a longer met1 wire")
    assert longest_gated([first, second, metal], CELLS).name == "long"
    assert longest_gated([metal, second, first], CELLS).name == "long"


def test_longest_gated_takes_the_first_name_among_equals(cases):
    one, other = with_wire(cases, "b_case", "resistive", 300), with_wire(cases, "a_case", "resistive", 300)
    assert longest_gated([one, other], CELLS).name == "a_case"
    assert longest_gated([other, one], CELLS).name == "a_case"


def test_longest_gated_of_the_committed_cases(cases):
    chosen = longest_gated(cases, CELLS)
    print(f"convergence case {chosen.name}")
    assert chosen.wire.wire_class == "resistive" and chosen.wire.length_um == 300
    assert not CELLS[chosen.cell].arcs[0].clocked


def test_longest_gated_without_a_resistive_case_fails(cases):
    with pytest.raises(BenchError, match="no stage case of an arc that times both edges has a resistive wire"):
        longest_gated([case for case in cases if case.wire.wire_class != "resistive"], CELLS)

    # a flip-flop's case times one edge only
    flip_flops = [case for case in cases if case.cell == "sky130_fd_sc_hd__dfxtp_4"]
    with pytest.raises(BenchError, match="no stage case of an arc that times both edges"):
        longest_gated(flip_flops, CELLS)


def test_convergence_cases_differ_only_in_segments(cases):
    case = longest_gated(cases, CELLS)
    coarse, fine = convergence_cases(case)
    assert (coarse.wire.segments, fine.wire.segments) == (DEFAULT_SEGMENTS, FINE_SEGMENTS)
    assert coarse.name != fine.name != case.name
    assert coarse.wire.length_um == fine.wire.length_um == case.wire.length_um
    assert (coarse.upstream_wire, coarse.receiver_pin) == (case.upstream_wire, case.receiver_pin)


def test_convergence_just_past_the_bound():
    # 5% of 500 ps is 25 ps, on either side of the fine ladder's delay
    for coarse in (524.99e-12, 475.01e-12):
        check_convergence([Convergence("synthetic", "rise", 300, coarse, 500e-12)], ERROR_PCT, ERROR_PS)
    for coarse in (525.01e-12, 474.99e-12):
        with pytest.raises(BenchError, match="too coarse"):
            check_convergence([Convergence("synthetic", "fall", 300, coarse, 500e-12)], ERROR_PCT, ERROR_PS)


def test_convergence_checks_every_edge():
    passing = Convergence("synthetic", "rise", 300, 500.1e-12, 500e-12)
    failing = Convergence("synthetic", "fall", 300, 530e-12, 500e-12)
    for order in ([passing, failing], [failing, passing]):
        with pytest.raises(BenchError, match="output fall"):
            check_convergence(order, ERROR_PCT, ERROR_PS)
    with pytest.raises(BenchError, match="measured nothing"):
        check_convergence([], ERROR_PCT, ERROR_PS)


def make_row(kind: str, wire_class: str, figure: str, reference_ps: float, model_ps: float) -> ErrorRow:
    return ErrorRow("synthetic", CELL, "CLK_to_GCLK", wire_class, kind, "rise", figure, reference_ps, model_ps)


def test_gated_ratio_takes_the_worst_resistive_point():
    small = make_row("pi", "resistive", "stage_delay", 100.0, 103.0)
    large = make_row("pi", "resistive", "stage_delay", 20.0, 23.0)
    print("ratios 0.6 and 1.5 on resistive wires")
    for rows in ([small, large], [large, small]):
        assert gated_ratio(WireRun(rows=rows), "pi", "stage_delay", ERROR_PCT, ERROR_PS) == pytest.approx(1.5)

    # add worse points of another class, reduction and figure, which are not judged
    others = [
        make_row("pi", "intermediate", "stage_delay", 100.0, 200.0),
        make_row("elmore", "resistive", "stage_delay", 100.0, 200.0),
        make_row("pi", "resistive", "far_slew", 100.0, 200.0),
    ]
    assert gated_ratio(WireRun(rows=[small, *others, large]), "pi", "stage_delay", ERROR_PCT, ERROR_PS) == pytest.approx(1.5)


def test_gated_ratio_without_a_resistive_point_fails():
    run = WireRun(rows=[make_row("pi", "capacitive", "stage_delay", 100.0, 101.0)])
    with pytest.raises(BenchError, match="no resistive point of stage_delay through the pi reduction"):
        gated_ratio(run, "pi", "stage_delay", ERROR_PCT, ERROR_PS)


def test_reports_of_no_solved_point_fail(tmp_path):
    with pytest.raises(BenchError, match="no reduced wire was solved"):
        write_reports(WireRun(), tmp_path)


def test_wires_bench_leaves_out_an_arc_by_either_key():
    cell = CELLS[CELL]
    arcs = {(CELL, cell.arcs[0].name): (cell, cell.arcs[0])}
    for key in (csm_key, wire_key):
        listed = Pending([Row(key(CELL, "ff", cell.arcs[0].name), "left out: far-end slew misses by 5.1% on one case", 1)])
        found = left_out_arcs(listed, arcs, "ff", (csm_key, wire_key))
        print(found)
        assert len(found) == 1 and "5.1%" in found[0]

        # the stages bench reads the csm key alone, and another corner is not left out
        assert len(left_out_arcs(listed, arcs, "ff")) == (1 if key is csm_key else 0)
        assert left_out_arcs(listed, arcs, "tt", (csm_key, wire_key)) == []


def test_wires_row_without_its_error_fails_the_bench():
    cell = CELLS[CELL]
    arcs = {(CELL, cell.arcs[0].name): (cell, cell.arcs[0])}
    listed = Pending([Row(wire_key(CELL, "ff", cell.arcs[0].name), "left out for now", 1)])
    with pytest.raises(BenchError, match="without its measured error"):
        left_out_arcs(listed, arcs, "ff", (csm_key, wire_key))
