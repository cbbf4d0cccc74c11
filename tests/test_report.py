"""Tests of model error reports."""

import math
from dataclasses import replace

import pytest

from zarc.report.errors import (
    ErrorRow,
    ReportError,
    format_summary,
    histograms,
    read_csv,
    summarise,
    write_csv,
)

CELL = "sky130_fd_sc_hd__dlclkp_1"
ARC = "CLK_to_GCLK"
HEADER = "case,cell,arc,wire_class,model,edge,figure,reference_ps,model_ps,error_ps,error_pct"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def make_row(case="dlclkp_1_li1_300", model_ps=170.0, reference_ps=200.0, **fields):
    """A stage_delay row of the baseline model on a resistive wire, with fields replaced."""
    row = ErrorRow(
        case=case,
        cell=CELL,
        arc=ARC,
        wire_class="resistive",
        model="baseline",
        edge="rise",
        figure="stage_delay",
        reference_ps=reference_ps,
        model_ps=model_ps,
    )
    return replace(row, **fields)


def rows_of_pct(pcts, **fields):
    """One row per percentage error on a 100 ps reference, cases named in sorted order."""
    return [make_row(case=f"case_{index}", model_ps=100.0 + pct, reference_ps=100.0, **fields)
            for index, pct in enumerate(pcts)]


# errors of one row

def test_error_of_one_row_below_and_above_reference():
    below = make_row(model_ps=170.0, reference_ps=200.0)
    above = make_row(model_ps=100.0, reference_ps=80.0)

    assert below.error_ps == pytest.approx(-30.0)
    assert below.error_pct == pytest.approx(-15.0)
    assert above.error_ps == pytest.approx(20.0)
    assert above.error_pct == pytest.approx(25.0)


# csv file

def test_csv_round_trip(tmp_path):
    rows = [
        make_row(case="dlclkp_1_li1_300", edge="rise", model_ps=170.0, reference_ps=200.0),
        make_row(case="dlclkp_1_li1_300", edge="fall", model_ps=123.456, reference_ps=120.5),
        make_row(case="dlclkp_1_met1_900", model="csm", wire_class="capacitive", figure="far_slew"),
    ]

    path = write_csv(rows, tmp_path / "reports" / "errors.csv")
    lines = path.read_text().splitlines()

    assert lines[0] == HEADER
    assert lines[2] == f"dlclkp_1_li1_300,{CELL},{ARC},resistive,baseline,rise,stage_delay,200.000,170.000,-30.000,-15.00"
    assert read_csv(path) == [rows[1], rows[0], rows[2]]


@pytest.mark.parametrize("rows, message", [
    ([], "no error rows"),
    ([make_row(figure="nofigure")], "unknown figure 'nofigure'"),
    ([make_row(edge="up")], "unknown edge 'up'"),
    ([make_row(model_ps=math.nan)], "model_ps nan is not a finite number"),
    ([make_row(reference_ps=0.0)], "reference 0.0 ps is not positive"),
], ids=["empty", "figure", "edge", "nan", "zero_reference"])
def test_write_csv_refuses_bad_rows(tmp_path, rows, message):
    with pytest.raises(ReportError, match=message):
        write_csv(rows, tmp_path / "errors.csv")


def test_read_csv_missing_column_raises(tmp_path):
    path = write_csv([make_row()], tmp_path / "errors.csv")
    lines = [line.rsplit(",", 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ReportError, match="errors.csv, line 1: missing column error_pct"):
        read_csv(path)


def test_read_csv_garbled_number_raises(tmp_path):
    path = write_csv([make_row(edge="fall"), make_row(edge="rise")], tmp_path / "errors.csv")
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("170.000", "17O.000")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ReportError, match="errors.csv, line 3: model_ps '17O.000' is not a number"):
        read_csv(path)


def test_read_csv_missing_file_raises(tmp_path):
    with pytest.raises(ReportError, match="does not exist"):
        read_csv(tmp_path / "absent.csv")


# summaries

@pytest.mark.parametrize("pcts, worst", [
    ([-30.0, 20.0], -30.0),
    ([20.0, -30.0], -30.0),
    ([30.0, -20.0], 30.0),
    ([-20.0, 30.0], 30.0),
])
def test_summarise_worst_is_largest_absolute_error(pcts, worst):
    rows = rows_of_pct(pcts)

    [summary] = summarise(rows, "baseline", "stage_delay")

    assert summary.worst_pct == pytest.approx(worst)
    assert summary.worst_ps == pytest.approx(worst)
    assert summary.worst_case == f"case_{pcts.index(worst)} rise"


def test_summarise_tie_keeps_first_sorted_row():
    rows = rows_of_pct([30.0, -30.0])

    [summary] = summarise(list(reversed(rows)), "baseline", "stage_delay")

    assert summary.worst_pct == pytest.approx(30.0)
    assert summary.worst_case == "case_0 rise"


@pytest.mark.parametrize("pcts, median", [
    ([10.0, -30.0, 20.0, -40.0], 25.0),
    ([-10.0, 50.0, 20.0], 20.0),
], ids=["even", "odd"])
def test_summarise_median_of_absolute_errors(pcts, median):
    [summary] = summarise(rows_of_pct(pcts), "baseline", "stage_delay")

    assert summary.count == len(pcts)
    assert summary.median_abs_pct == pytest.approx(median)


def test_summarise_groups_by_wire_class():
    rows = (
        rows_of_pct([5.0, -15.0, 10.0], wire_class="resistive")
        + rows_of_pct([-2.0, 4.0], wire_class="capacitive")
        + rows_of_pct([90.0], model="csm")
        + rows_of_pct([80.0], figure="wire_delay")
    )

    summaries = summarise(rows, "baseline", "stage_delay")

    assert [summary.group for summary in summaries] == [("capacitive",), ("resistive",)]
    assert [summary.count for summary in summaries] == [2, 3]
    assert [summary.median_abs_pct for summary in summaries] == pytest.approx([3.0, 10.0])
    assert [summary.worst_pct for summary in summaries] == pytest.approx([4.0, -15.0])


def test_summarise_empty_selection_raises():
    with pytest.raises(ReportError, match="no rows of model 'csm'"):
        summarise(rows_of_pct([5.0]), "csm", "stage_delay")


def test_format_summary_one_line_each():
    rows = rows_of_pct([5.0, -15.0], wire_class="resistive") + rows_of_pct([4.0], wire_class="capacitive")

    text = format_summary(summarise(rows, "baseline", "stage_delay"))
    print(text)
    lines = text.splitlines()

    assert len(lines) == 3
    assert lines[2].split() == ["baseline", "stage_delay", "resistive", "2", "10.00", "-15.00", "-15.000",
                                "case_1", "rise"]


# histograms

def test_histograms_one_png_per_model_cell_arc_and_wire_class(tmp_path):
    rows = []
    for model in ("baseline", "csm"):
        for wire_class in ("resistive", "capacitive"):
            for edge in ("rise", "fall"):
                rows += rows_of_pct([-4.0, 1.0, 6.0], model=model, wire_class=wire_class, edge=edge)
    rows += rows_of_pct([3.0], figure="output_slew")

    paths = histograms(rows, tmp_path)

    assert sorted(path.name for path in paths) == [
        f"{model}.{CELL}.{ARC}.{wire_class}.stage_delay.png"
        for model in ("baseline", "csm")
        for wire_class in ("capacitive", "resistive")
    ]
    assert sorted(tmp_path.iterdir()) == sorted(paths)
    for path in paths:
        assert path.read_bytes()[:8] == PNG_SIGNATURE


def test_histograms_empty_selection_raises(tmp_path):
    with pytest.raises(ReportError, match="no rows of figure 'far_slew'"):
        histograms(rows_of_pct([3.0]), tmp_path, "far_slew")
