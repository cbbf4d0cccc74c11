"""Table index refinement tests."""

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.kit import load_kit, read_kit_arc
from zarc.liberty.characterise import ArcRefiner
from zarc.liberty.refine import (
    CENTRE_NS,
    CENTRE_PCT,
    MAX_POINTS_PER_AXIS,
    Miss,
    TableError,
    bilinear,
    centre_error,
    centres,
    choose_splits,
    find_misses,
)
from zarc.stimulus import Point

# a 3 by 4 table on an uneven index, every corner of every cell different
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.01, 0.03]
TABLE = [
    [0.031, 0.047, 0.072, 0.153],
    [0.052, 0.066, 0.094, 0.181],
    [0.118, 0.129, 0.160, 0.262],
]


def written_out(slew, load, row, column):
    """Bilinear interpolation in cell (row, column), written out term by term."""
    s0, s1 = SLEWS[row], SLEWS[row + 1]
    l0, l1 = LOADS[column], LOADS[column + 1]
    t = (slew - s0) / (s1 - s0)
    u = (load - l0) / (l1 - l0)
    return (
        (1 - t) * (1 - u) * TABLE[row][column]
        + (1 - t) * u * TABLE[row][column + 1]
        + t * (1 - u) * TABLE[row + 1][column]
        + t * u * TABLE[row + 1][column + 1]
    )


def plane(slew, load):
    """A figure that bilinear interpolation reproduces exactly."""
    return 0.02 + 0.4 * slew + 3.0 * load + 25.0 * slew * load


def plane_tables(slews, loads, names):
    grid = np.array([[plane(slew, load) for load in loads] for slew in slews])
    return {name: grid * (index + 1) for index, name in enumerate(names)}


def exact_centres(slews, loads, names):
    return {
        (slew, load): {name: plane(slew, load) * (index + 1) for index, name in enumerate(names)}
        for _, _, slew, load in centres(slews, loads)
    }


def curved_table(slews, loads, slew_curvature, load_curvature):
    """A table curved along each axis by its own amount."""
    return np.array([[0.05 + slew_curvature * slew**2 + load_curvature * load**2 for load in loads] for slew in slews])


def miss_at(row, column, name="cell_rise"):
    return Miss(row, column, name, 1.0, 1.1)


@pytest.mark.parametrize(
    "slew, load, row, column",
    [
        (0.02, 0.002, 0, 0),
        (0.03, 0.007, 0, 1),
        (0.12, 0.0025, 1, 0),
        (0.17, 0.02, 1, 2),
        (0.04, 0.025, 0, 2),
        (0.16, 0.009, 1, 1),
    ],
)
def test_bilinear_off_the_grid(slew, load, row, column):
    expected = written_out(slew, load, row, column)

    assert bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("row", range(len(SLEWS)))
@pytest.mark.parametrize("column", range(len(LOADS)))
def test_bilinear_at_grid_points(row, column):
    assert bilinear(SLEWS, LOADS, TABLE, SLEWS[row], LOADS[column]) == pytest.approx(TABLE[row][column], rel=1e-12)


def test_bilinear_on_the_far_edges():
    # the last grid line of each axis lies in the last interval
    assert bilinear(SLEWS, LOADS, TABLE, 0.2, 0.02) == pytest.approx(written_out(0.2, 0.02, 1, 2), rel=1e-12)
    assert bilinear(SLEWS, LOADS, TABLE, 0.1, 0.03) == pytest.approx(written_out(0.1, 0.03, 1, 2), rel=1e-12)


@pytest.mark.parametrize(
    "slew, load",
    [
        (0.009, 0.002),
        (0.21, 0.002),
        (0.1, 0.0009),
        (0.1, 0.031),
        (0.3, 0.05),
        (float("nan"), 0.002),
        (0.1, float("nan")),
    ],
)
def test_bilinear_outside_the_index_fails(slew, load):
    with pytest.raises(TableError, match="lies outside the index"):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


@pytest.mark.parametrize(
    "table",
    [
        np.array(TABLE).T,
        np.array(TABLE)[:2],
        np.array(TABLE)[:, :3],
        np.array(TABLE).ravel(),
    ],
)
def test_bilinear_table_that_does_not_fit_fails(table):
    with pytest.raises(TableError, match="does not fit an index of 3 by 4"):
        bilinear(SLEWS, LOADS, table, 0.02, 0.002)


def test_centre_limits_are_the_specification():
    assert CENTRE_PCT == 2.5
    assert CENTRE_NS == 0.001


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize(
    "simulated, error, misses",
    [
        (1.0, 0.026, True),
        (1.0, 0.024, False),
        (-1.0, 0.026, True),
        (-1.0, 0.024, False),
        (0.01, 0.0011, True),
        (0.01, 0.0009, False),
    ],
)
def test_centre_error_at_each_limit(simulated, error, misses, sign):
    share = centre_error(simulated + sign * error, simulated)

    assert (share > 1.0) == misses


def test_centre_error_takes_the_larger_tolerance():
    # a percentage above 1 ps, then 1 ps above a percentage
    assert centre_error(1.02, 1.0) == pytest.approx(0.02 / 0.025)
    assert centre_error(0.0105, 0.01) == pytest.approx(0.0005 / 0.001)


@pytest.mark.parametrize("interpolated, simulated", [(float("nan"), 1.0), (1.0, float("nan")), (float("inf"), 1.0)])
def test_centre_error_of_a_garbled_value_fails(interpolated, simulated):
    with pytest.raises(TableError, match="not finite"):
        centre_error(interpolated, simulated)


def test_find_misses_names_the_one_off_centre():
    names = ("cell_rise", "rise_transition")
    tables = plane_tables(SLEWS, LOADS, names)
    values = exact_centres(SLEWS, LOADS, names)
    _, _, slew, load = centres(SLEWS, LOADS)[4]
    values[(slew, load)]["rise_transition"] *= 1.05

    misses = find_misses(SLEWS, LOADS, tables, values)

    assert len(misses) == 1
    miss = misses[0]
    assert (miss.row, miss.column, miss.table) == (1, 1, "rise_transition")
    assert miss.interpolated == pytest.approx(2 * plane(slew, load), rel=1e-12)
    assert miss.simulated == pytest.approx(2 * plane(slew, load) * 1.05, rel=1e-12)
    assert miss.error_pct == pytest.approx(100 * (1 / 1.05 - 1), rel=1e-9)
    assert miss.error_ps == pytest.approx(1000 * (miss.interpolated - miss.simulated))


def test_find_misses_of_an_exact_table_is_empty():
    names = ("cell_rise", "cell_fall")

    assert find_misses(SLEWS, LOADS, plane_tables(SLEWS, LOADS, names), exact_centres(SLEWS, LOADS, names)) == []


def test_find_misses_without_a_centre_value_fails():
    names = ("cell_rise",)
    values = exact_centres(SLEWS, LOADS, names)
    del values[next(iter(values))]

    with pytest.raises(KeyError):
        find_misses(SLEWS, LOADS, plane_tables(SLEWS, LOADS, names), values)


def test_find_misses_with_a_garbled_centre_value_fails():
    names = ("cell_rise",)
    values = exact_centres(SLEWS, LOADS, names)
    values[next(iter(values))]["cell_rise"] = float("nan")

    with pytest.raises(TableError, match="not finite"):
        find_misses(SLEWS, LOADS, plane_tables(SLEWS, LOADS, names), values)


def curvatures(slew_error, load_error):
    """Curvatures that give these midpoint errors on cell (1, 2): second derivative times width squared over 8."""
    return slew_error * 8 / (2 * 0.15**2), load_error * 8 / (2 * 0.02**2)


@pytest.mark.parametrize("slew_error, load_error", [(0.012, 0.010), (0.020, 0.001)])
def test_choose_splits_takes_the_slew_axis(slew_error, load_error):
    tables = {"cell_rise": curved_table(SLEWS, LOADS, *curvatures(slew_error, load_error))}

    new_slews, new_loads = choose_splits(SLEWS, LOADS, tables, [miss_at(1, 2)])

    assert new_slews == [pytest.approx(0.125)]
    assert new_loads == []


@pytest.mark.parametrize("slew_error, load_error", [(0.010, 0.012), (0.001, 0.020)])
def test_choose_splits_takes_the_load_axis(slew_error, load_error):
    tables = {"cell_rise": curved_table(SLEWS, LOADS, *curvatures(slew_error, load_error))}

    new_slews, new_loads = choose_splits(SLEWS, LOADS, tables, [miss_at(1, 2)])

    assert new_slews == []
    assert new_loads == [pytest.approx(0.02)]


def test_choose_splits_uses_the_missed_table():
    tables = {
        "cell_rise": curved_table(SLEWS, LOADS, 8.0, 0.0),
        "fall_transition": curved_table(SLEWS, LOADS, 0.0, 200.0),
    }

    assert choose_splits(SLEWS, LOADS, tables, [miss_at(0, 0, "cell_rise")]) == ([pytest.approx(0.03)], [])
    assert choose_splits(SLEWS, LOADS, tables, [miss_at(0, 0, "fall_transition")]) == ([], [pytest.approx(0.0025)])


def test_choose_splits_adds_each_midpoint_once():
    tables = {"cell_rise": curved_table(SLEWS, LOADS, 8.0, 0.0)}
    misses = [miss_at(0, 0), miss_at(0, 2), miss_at(1, 1), miss_at(0, 0, "cell_rise")]

    new_slews, new_loads = choose_splits(SLEWS, LOADS, tables, misses)

    assert new_slews == [pytest.approx(0.03), pytest.approx(0.125)]
    assert new_loads == []


def test_full_slew_axis_gets_no_new_point():
    slews = list(np.geomspace(0.01, 1.5, MAX_POINTS_PER_AXIS))
    tables = {"cell_rise": curved_table(slews, LOADS, 8.0, 0.0)}

    new_slews, new_loads = choose_splits(slews, LOADS, tables, [miss_at(13, 1)])

    # the load axis takes the point instead
    assert new_slews == []
    assert new_loads == [pytest.approx(0.007)]


def test_full_load_axis_gets_no_new_point():
    loads = list(np.geomspace(0.0005, 0.15, MAX_POINTS_PER_AXIS))
    tables = {"cell_rise": curved_table(SLEWS, loads, 0.0, 200.0)}

    new_slews, new_loads = choose_splits(SLEWS, loads, tables, [miss_at(1, 13)])

    # the slew axis takes the point instead
    assert new_slews == [pytest.approx(0.125)]
    assert new_loads == []


def test_both_axes_full_get_no_new_point():
    slews = list(np.geomspace(0.01, 1.5, MAX_POINTS_PER_AXIS))
    loads = list(np.geomspace(0.0005, 0.15, MAX_POINTS_PER_AXIS))
    tables = {"cell_rise": curved_table(slews, loads, 8.0, 200.0)}

    assert choose_splits(slews, loads, tables, [miss_at(13, 13), miss_at(0, 0)]) == ([], [])


def test_axis_one_short_of_full_gets_one_point():
    slews = list(np.geomspace(0.01, 1.5, MAX_POINTS_PER_AXIS - 1))
    loads = list(np.geomspace(0.0005, 0.15, MAX_POINTS_PER_AXIS))
    tables = {"cell_rise": curved_table(slews, loads, 8.0, 0.0)}

    new_slews, new_loads = choose_splits(slews, loads, tables, [miss_at(12, 3), miss_at(11, 3), miss_at(10, 3)])

    assert new_slews == [pytest.approx((slews[12] + slews[13]) / 2)]
    assert new_loads == []


def test_fresh_refiner_asks_for_the_grid_and_every_centre():
    kit = load_kit("sky130hd", "tt")
    cell = load_cells()["sky130_fd_sc_hd__dlclkp_1"]
    arc = next(arc for arc in cell.arcs if arc.name == "CLK_to_GCLK")
    kit_arc = read_kit_arc(kit, cell.name, "GCLK", "CLK")
    slews, loads = kit_arc.input_slews, kit_arc.loads
    print(f"kit index: {len(slews)} slews by {len(loads)} loads")

    # list the grid points and the cell centres
    grid = {(slew, load) for slew in slews for load in loads}
    middles = {((slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2) for row in range(len(slews) - 1) for column in range(len(loads) - 1)}
    assert (len(grid), len(middles)) == (49, 36)

    # check the refiner asks for each point once
    refiner = ArcRefiner(kit, cell, arc)
    needed = [(point.slew, point.load) for point in refiner.needed()]
    print(f"needed: {len(needed)} points")
    assert len(needed) == len(set(needed)) == 85, f"the refiner asks for {len(needed)} points, {len(set(needed))} of them different"
    assert set(needed) == grid | middles, f"{len(grid - set(needed))} grid points and {len(middles - set(needed))} centres not asked for"

    # check a simulated point is asked for no more
    first = needed[0]
    refiner.accept(Point(*first), {"cell_rise": 0.1})
    left = [(point.slew, point.load) for point in refiner.needed()]
    assert len(left) == 84 and first not in left
