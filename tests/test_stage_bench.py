"""Tests of the stage bench."""

import math

import pytest

from zarc.kit import load_kit, read_kit_arc
from zarc.report.errors import ErrorRow
from zarc.stage_bench import BenchError, bound_ratio, slew_points, worst_ratio
from zarc.thresholds import Thresholds

CELL = "sky130_fd_sc_hd__dlclkp_1"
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
