"""Tests of the stage bench."""

import math
from pathlib import Path

import numpy as np
import pytest
from test_csm_clocked import clocked_model

from zarc.bench.stages import BenchError, bound_ratio, receiver_model, slew_points, worst_ratio
from zarc.cases.stages import CaseError, load_cases, receiver_pins
from zarc.cells import load_cells
from zarc.cli import cases_under_test, staged
from zarc.config import ConfigError
from zarc.kit import load_kit, read_kit_arc
from zarc.measure import MeasureError
from zarc.raw import Plot, RawError
from zarc.report.errors import ErrorRow
from zarc.stimulus import Schedule
from zarc.thresholds import Thresholds

CELL = "sky130_fd_sc_hd__dlclkp_1"
STAGES = Path(__file__).parent / "cases" / "stages"
ERROR_PCT = 5.0
ERROR_PS = 2.0

# a 10-90% window and a derate of 0.5
ODD_THRESHOLDS = Thresholds(50, 50, 50, 50, 10, 10, 90, 90, 0.5)


def make_row(figure: str, reference_ps: float, model_ps: float) -> ErrorRow:
    return ErrorRow("synthetic", CELL, "CLK_to_GCLK", "resistive", "baseline", "rise", figure, reference_ps, model_ps)


def test_bound_ratio_share_arm():
    # 5% of 100 ps is above 2 ps
    assert bound_ratio(100.0, 104.99, ERROR_PCT, ERROR_PS) < 1
    assert bound_ratio(100.0, 105.01, ERROR_PCT, ERROR_PS) > 1


def test_bound_ratio_fixed_arm():
    # 2 ps is above 5% of 20 ps
    assert bound_ratio(20.0, 21.99, ERROR_PCT, ERROR_PS) < 1
    assert bound_ratio(20.0, 22.01, ERROR_PCT, ERROR_PS) > 1


def test_bound_ratio_counts_model_below_reference():
    assert bound_ratio(100.0, 94.99, ERROR_PCT, ERROR_PS) == pytest.approx(bound_ratio(100.0, 105.01, ERROR_PCT, ERROR_PS))
    assert bound_ratio(100.0, 95.01, ERROR_PCT, ERROR_PS) < 1
    assert bound_ratio(100.0, 94.99, ERROR_PCT, ERROR_PS) > 1


@pytest.mark.parametrize("reference_ps, model_ps", [(math.nan, 100.0), (100.0, math.nan)])
def test_bound_ratio_refuses_nan(reference_ps, model_ps):
    with pytest.raises(BenchError):
        bound_ratio(reference_ps, model_ps, ERROR_PCT, ERROR_PS)


def test_worst_ratio_takes_largest():
    small = make_row("stage_delay", 100.0, 103.0)
    large = make_row("stage_delay", 20.0, 23.0)
    print("ratios 0.6 and 1.5")
    assert worst_ratio([small, large], "stage_delay", ERROR_PCT, ERROR_PS) == pytest.approx(1.5)
    assert worst_ratio([large, small], "stage_delay", ERROR_PCT, ERROR_PS) == pytest.approx(1.5)

    # add a far slew row of ratio 20
    other = make_row("far_slew", 100.0, 200.0)
    assert worst_ratio([small, other, large], "stage_delay", ERROR_PCT, ERROR_PS) == pytest.approx(1.5)


def test_worst_ratio_of_one_model():
    baseline = make_row("stage_delay", 100.0, 160.0)
    model = ErrorRow("synthetic", CELL, "CLK_to_GCLK", "resistive", "csm", "rise", "stage_delay", 100.0, 103.0)

    # the baseline's ratio of 12 stays out of the model's
    assert worst_ratio([baseline, model], "stage_delay", ERROR_PCT, ERROR_PS, "csm") == pytest.approx(0.6)
    assert worst_ratio([model, baseline], "stage_delay", ERROR_PCT, ERROR_PS, "baseline") == pytest.approx(12.0)
    with pytest.raises(BenchError, match="no point of stage_delay of nomodel"):
        worst_ratio([baseline, model], "stage_delay", ERROR_PCT, ERROR_PS, "nomodel")


@pytest.mark.parametrize("rows", [[], [make_row("far_slew", 100.0, 103.0)]], ids=["no rows", "other figure"])
def test_worst_ratio_refuses_missing_figure(rows):
    with pytest.raises(BenchError, match="no point of stage_delay"):
        worst_ratio(rows, "stage_delay", ERROR_PCT, ERROR_PS)


def test_slew_points_with_kit_thresholds():
    kit = load_kit("sky130hd", "tt")
    kit_slews = read_kit_arc(kit, CELL, "GCLK", "CLK").input_slews
    points = slew_points(kit_slews, kit.thresholds())
    print(points)

    # check the exercise ramps
    found = dict(points)
    for ramp, slew in ((1.0, 0.6), (2.0, 1.2), (5.0, 3.0), (10.0, 6.0), (20.0, 12.0)):
        assert found[ramp] == pytest.approx(slew)

    # check the kit slews
    ramps = {slew: ramp for ramp, slew in points}
    for slew in kit_slews:
        assert ramps[slew] == pytest.approx(slew / 0.6)

    # check the order and count
    assert len(points) == 5 + len(kit_slews)
    assert [slew for _, slew in points] == sorted(slew for _, slew in points)


def test_slew_points_with_odd_thresholds():
    found = dict(slew_points((), ODD_THRESHOLDS))
    assert found[1.0] == pytest.approx(0.8 / 0.5)


def receiving_cases() -> tuple[dict, list]:
    cells = load_cells()
    cases = load_cases(STAGES, cells)
    return cells, cases


def test_receiver_model_takes_the_front_of_the_case_state():
    cells, cases = receiving_cases()
    model = clocked_model()
    loads = []

    def model_of(cell, arc):
        loads.append((cell.name, arc.name))
        return model

    # pick the receiver that each D level holds
    received = [case for case in cases if case.receiver_cell == "sky130_fd_sc_hd__dfxtp_4"]
    for case in received:
        chosen = receiver_model(model_of, cells, case)
        edge = "rise" if case.receiver_side_pins["D"] else "fall"
        print(f"{case.name}: D = {case.receiver_side_pins['D']}, the front of the output {edge}")
        assert chosen is model.receiver(edge), case.name
        assert chosen is not model.receiver("fall" if edge == "rise" else "rise"), case.name
    assert set(loads) == {("sky130_fd_sc_hd__dfxtp_4", "CLK_to_Q")}


def test_receiver_model_refuses_a_model_that_cannot_receive():
    cells, cases = receiving_cases()
    with pytest.raises(BenchError, match="not a chain whose first stage can receive") as failure:
        receiver_model(lambda cell, arc: object(), cells, cases[0])
    print(failure.value)


def test_cases_under_test_need_a_modelled_receiver(capsys):
    cells, cases = receiving_cases()
    named = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__dlxbn_1"]
    chosen = cases_under_test(cases, named)
    print(capsys.readouterr().out)

    # keep each case whose cell and receiver are both named
    expected = [case.name for case in cases if case.cell in named and case.receiver_cell in named]
    assert [case.name for case in chosen] == expected
    assert "dlclkp_1_li1_300" in expected and "dlclkp_1_li1_300_dfxtp_4_d1" not in expected
    assert cases_under_test(cases, None) == cases

    # a named cell with no case under test
    with pytest.raises(CaseError, match="no stage case has sky130_fd_sc_hd__nocell under test"):
        cases_under_test(cases, ["sky130_fd_sc_hd__nocell"])


def test_receiver_pins_refuse_a_missing_trace_and_a_charge_of_the_wrong_sign():
    keys = [("sky130_fd_sc_hd__dfxtp_4", "CLK", (("D", 1),))]
    times = Schedule(0.1, 0.2, 1.1, 1.2, 2.0, 0.001)
    time = np.linspace(0.0, 2e-9, 2001)

    # draw 1 fF's charge on each edge, the source's current being the pin's negative
    rate = np.gradient(np.interp(time, [0.2e-9, 0.3e-9, 1.2e-9, 1.3e-9], [0.0, 1.8, 1.8, 0.0]), time)
    plot = Plot("test", "transient", frozenset({"real"}), [("time", "time"), ("i(vrx0)", "current")], {"time": time, "i(vrx0)": -1e-15 * rate}, Path("synthetic.raw"))
    found = receiver_pins(plot, keys, times, 1.8)[keys[0]]
    print(f"rise {found[0] * 1e3:.4f} fF, fall {found[1] * 1e3:.4f} fF")
    assert found == pytest.approx((1e-3, 1e-3), rel=1e-6)

    # turn the current round
    plot.data["i(vrx0)"] = 1e-15 * rate
    with pytest.raises(MeasureError, match="both must be positive"):
        receiver_pins(plot, keys, times, 1.8)

    # ask for a second receiver that the deck does not hold
    plot.data["i(vrx0)"] = -1e-15 * rate
    with pytest.raises(RawError, match="vrx1"):
        receiver_pins(plot, keys + [("sky130_fd_sc_hd__dfxtp_4", "CLK", (("D", 0),))], times, 1.8)


def test_staged_copies_share_a_path_by_circuit(tmp_path):
    build = tmp_path / "build"
    first, second, other = (tmp_path / name for name in ("stages", "wires", "rings"))
    circuit = ".subckt inv a y\n* the pull-down\nm1 y a 0 0 n\n.ends\n"
    for folder, text in ((first, "* The cells of bench stages\n" + circuit), (second, "* The cells of bench wires\n" + circuit), (other, "* The cells of bench rings\n" + circuit.replace("m1", "m2"))):
        folder.mkdir()
        (folder / "cells.spice").write_text(text)

    # the same circuit under two comments, and another circuit
    found = [staged(folder / "cells.spice", build) for folder in (first, second, other)]
    print(found)
    assert found[0] == found[1] and found[0] != found[2]
    assert found[0].read_text() == ".subckt inv a y\nm1 y a 0 0 n\n.ends\n" and found[0].is_relative_to(build)

    # a missing file
    with pytest.raises(ConfigError, match="does not exist"):
        staged(tmp_path / "none.spice", build)
