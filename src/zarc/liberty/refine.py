"""Table index refinement at cell centres."""

from dataclasses import dataclass

import numpy as np

# a centre point passes where bilinear interpolation is within 2.5% or 1 ps of ngspice
CENTRE_PCT = 2.5
CENTRE_NS = 0.001
MAX_POINTS_PER_AXIS = 15


class TableError(Exception):
    pass


def bilinear(slews, loads, table, slew: float, load: float) -> float:
    """Bilinear interpolation of table[slew index][load index]; outside the index is an error."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (slews.size, loads.size):
        raise TableError(f"table of shape {table.shape} does not fit an index of {slews.size} by {loads.size}")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise TableError(f"point ({slew:g}, {load:g}) lies outside the index")

    # find the cell, the last interval included
    row = min(int(np.searchsorted(slews, slew, side="right")) - 1, slews.size - 2)
    column = min(int(np.searchsorted(loads, load, side="right")) - 1, loads.size - 2)
    along_slew = (slew - slews[row]) / (slews[row + 1] - slews[row])
    along_load = (load - loads[column]) / (loads[column + 1] - loads[column])

    low = table[row, column] * (1 - along_load) + table[row, column + 1] * along_load
    high = table[row + 1, column] * (1 - along_load) + table[row + 1, column + 1] * along_load
    return float(low * (1 - along_slew) + high * along_slew)


def centre_error(interpolated: float, simulated: float) -> float:
    """Interpolation error as a share of the tolerance; above 1 misses."""
    # a NaN compares as no miss, so it would pass the check unseen
    if not (np.isfinite(interpolated) and np.isfinite(simulated)):
        raise TableError(f"centre check of {interpolated} against {simulated}: a value is not finite")
    tolerance = max(CENTRE_PCT / 100.0 * abs(simulated), CENTRE_NS)
    return abs(interpolated - simulated) / tolerance


@dataclass(frozen=True)
class Miss:
    row: int
    column: int
    table: str
    interpolated: float
    simulated: float

    @property
    def error_ps(self) -> float:
        return 1000.0 * (self.interpolated - self.simulated)

    @property
    def error_pct(self) -> float:
        return 100.0 * (self.interpolated - self.simulated) / self.simulated


def centres(slews, loads) -> list[tuple[int, int, float, float]]:
    """Row, column and centre point of every cell of the index."""
    return [
        (row, column, (slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2)
        for row in range(len(slews) - 1)
        for column in range(len(loads) - 1)
    ]


def find_misses(slews, loads, tables: dict[str, np.ndarray], centre_values: dict[tuple[float, float], dict[str, float]]) -> list[Miss]:
    """Every cell centre and table where interpolation misses ngspice."""
    misses = []
    for row, column, slew, load in centres(slews, loads):
        simulated = centre_values[(slew, load)]
        for name, table in tables.items():
            interpolated = bilinear(slews, loads, table, slew, load)
            if centre_error(interpolated, simulated[name]) > 1.0:
                misses.append(Miss(row, column, name, interpolated, simulated[name]))
    return misses


def _curvature_error(axis, values, position: int) -> float:
    """Midpoint error of linear interpolation on one interval, from a parabola through three grid points."""
    if len(axis) < 3:
        return 0.0
    first = min(max(position - 1, 0), len(axis) - 3) if position > 0 else 0
    x = np.asarray(axis[first : first + 3], dtype=float)
    y = np.asarray(values[first : first + 3], dtype=float)
    second = 2 * ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
    width = axis[position + 1] - axis[position]
    return abs(second) * width * width / 8.0


def choose_splits(slews, loads, tables: dict[str, np.ndarray], misses: list[Miss]) -> tuple[list[float], list[float]]:
    """Midpoints to add: on each missed cell's axis with the larger error, while that axis has room."""
    new_slews: set[float] = set()
    new_loads: set[float] = set()
    for miss in misses:
        table = np.asarray(tables[miss.table])
        slew_error = max(_curvature_error(slews, table[:, miss.column + side], miss.row) for side in (0, 1))
        load_error = max(_curvature_error(loads, table[miss.row + side, :], miss.column) for side in (0, 1))
        slew_middle = (slews[miss.row] + slews[miss.row + 1]) / 2
        load_middle = (loads[miss.column] + loads[miss.column + 1]) / 2
        slew_room = len(slews) + len(new_slews) < MAX_POINTS_PER_AXIS
        load_room = len(loads) + len(new_loads) < MAX_POINTS_PER_AXIS

        if (slew_error >= load_error and slew_room) or (slew_room and not load_room):
            new_slews.add(slew_middle)
        elif load_room:
            new_loads.add(load_middle)
    return sorted(new_slews), sorted(new_loads)
