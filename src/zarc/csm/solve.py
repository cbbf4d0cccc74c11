"""Stage solver of the current-source model."""

import math
import time as clock
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import lapack
from scipy.optimize import brentq, root

RTOL = 1e-4
ATOL = 1e-5  # V

# a DC start counts as solved while no node's current sum exceeds this, in A
DC_RESIDUAL = 1e-9

# A garbled table can hold the integrator at tiny steps for ever, so a solve fails
# once its right-hand side has been evaluated this many times. A stage case into
# a ladder takes about 120 steps of 8.
EVALUATION_LIMIT = 20_000

# a control index that stands for the driving input u(t), and a node index for ground
INPUT = -1
GROUND = -2

# Radau IIA of order 5 as scipy's Radau solver runs it (Hairer and Wanner, Solving
# Ordinary Differential Equations II, section IV.8): the stage times, the error
# weights, the eigenvalues of the inverse of its matrix, the transforms that make
# that matrix block diagonal, and the dense output's polynomial in x, x^2 and x^3
ROOT6 = 6**0.5
NODES = (float((4 - ROOT6) / 10), float((4 + ROOT6) / 10), 1.0)
ERROR_WEIGHTS = np.array([-13 - 7 * ROOT6, -13 + 7 * ROOT6, -1]) / 3
REAL_EIGENVALUE = 3 + 3 ** (2 / 3) - 3 ** (1 / 3)
COMPLEX_EIGENVALUE = 3 + 0.5 * (3 ** (1 / 3) - 3 ** (2 / 3)) - 0.5j * (3 ** (5 / 6) + 3 ** (7 / 6))
TRANSFORM = np.array(
    [
        [0.09443876248897524, -0.14125529502095421, 0.03002919410514742],
        [0.25021312296533332, 0.20412935229379994, -0.38294211275726192],
        [1, 1, 0],
    ]
)
INVERSE_TRANSFORM = np.array(
    [
        [4.17871859155190428, 0.32768282076106237, 0.52337644549944951],
        [-4.17871859155190428, -0.32768282076106237, 0.47662355450055044],
        [0.50287263494578682, -2.57192694985560522, 0.59603920482822492],
    ]
)
DENSE = np.array(
    [
        [13 / 3 + 7 * ROOT6 / 3, -23 / 3 - 22 * ROOT6 / 3, 10 / 3 + 5 * ROOT6],
        [13 / 3 - 7 * ROOT6 / 3, -23 / 3 + 22 * ROOT6 / 3, 10 / 3 - 5 * ROOT6],
        [1 / 3, -8 / 3, 10 / 3],
    ]
)
DENSE_ROWS = DENSE.tolist()

# the rows of the Newton step's mix that take the rates at the stages, and of the
# map that turns the Newton rows into the stage changes and the state at the end
MIXING_HEAD = INVERSE_TRANSFORM.T.tolist()
FINISH_HEAD = [[0.0] * 4 + row + [0.0] for row in TRANSFORM.tolist()] + [[0.0] * 4 + [1.0, 1.0, 0.0, 1.0]]
ERROR_TRANSFORMED = (ERROR_WEIGHTS @ TRANSFORM).tolist()

# Newton iterations a step may take, and the most a step may shrink or grow by
NEWTON_ITERATIONS = 6
SHRINK_LIMIT = 0.2
GROWTH_LIMIT = 10.0


class SolveError(Exception):
    """A network, waveform or integration that the solver cannot use."""


class Bilinear:
    """Bilinear lookup of a table with its exact gradient; axes carry names."""

    def __init__(self, names: tuple[str, str], axes: tuple[np.ndarray, np.ndarray], values: np.ndarray):
        if len(names) != 2 or len(set(names)) != 2:
            raise SolveError(f"a table needs two distinct axis names, not {names!r}")
        if len(axes) != 2:
            raise SolveError(f"table {names}: {len(axes)} axes where 2 were expected")
        self.names = tuple(str(name) for name in names)

        # check each axis
        checked = []
        for name, axis in zip(self.names, axes):
            axis = np.asarray(axis, dtype=float)
            if axis.ndim != 1 or axis.size < 2:
                raise SolveError(f"table axis {name}: at least 2 points in one dimension are needed, not shape {axis.shape}")
            if not np.all(np.isfinite(axis)):
                raise SolveError(f"table axis {name}: holds NaN or infinite points")
            if not np.all(np.diff(axis) > 0):
                raise SolveError(f"table axis {name}: not strictly increasing")
            checked.append(axis)
        self.axes = tuple(checked)

        # check the values against the axes
        values = np.asarray(values, dtype=float)
        shape = (self.axes[0].size, self.axes[1].size)
        if values.shape != shape:
            raise SolveError(f"table {self.names}: values of shape {values.shape} where the axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise SolveError(f"table {self.names}: values hold NaN or infinite entries")
        self.values = values

        # Bisection on plain lists finds a cell several times faster than
        # np.searchsorted on one scalar.
        self.lists = (self.axes[0].tolist(), self.axes[1].tolist(), values.tolist())

        # expand each cell's bilinear about the origin, for the stage solver's lookups
        x, y = self.axes
        x_low, y_low = x[:-1, None], y[None, :-1]
        x_width, y_width = np.diff(x)[:, None], np.diff(y)[None, :]
        low_low, low_high = values[:-1, :-1], values[:-1, 1:]
        high_low, high_high = values[1:, :-1], values[1:, 1:]
        along_x = (high_low - low_low) / x_width
        along_y = (low_high - low_low) / y_width
        twist = (high_high - high_low - low_high + low_low) / (x_width * y_width)
        constant = low_low - along_x * x_low - along_y * y_low + twist * x_low * y_low
        self.terms = np.stack((constant, along_y - twist * x_low, along_x - twist * y_low, twist), axis=-1)
        self.refinements = {}

    def __call__(self, **named) -> float:
        if set(named) != set(self.names):
            raise SolveError(f"table {self.names} called with {tuple(sorted(named))}")
        value, _, _ = self.evaluate(named[self.names[0]], named[self.names[1]])
        return value

    def evaluate(self, x: float, y: float) -> tuple[float, float, float]:
        """Value and gradient from one cell; outside the grid the edge cell extends linearly."""
        x_axis, y_axis, rows = self.lists

        # find the cell
        row = min(max(bisect_right(x_axis, x) - 1, 0), len(x_axis) - 2)
        column = min(max(bisect_right(y_axis, y) - 1, 0), len(y_axis) - 2)

        # weigh the corners, named by their x side and then their y side
        x_width = x_axis[row + 1] - x_axis[row]
        y_width = y_axis[column + 1] - y_axis[column]
        x_share = (x - x_axis[row]) / x_width
        y_share = (y - y_axis[column]) / y_width
        low_low, low_high = rows[row][column], rows[row][column + 1]
        high_low, high_high = rows[row + 1][column], rows[row + 1][column + 1]

        value = (
            (1 - x_share) * (1 - y_share) * low_low
            + x_share * (1 - y_share) * high_low
            + (1 - x_share) * y_share * low_high
            + x_share * y_share * high_high
        )
        along_x = ((1 - y_share) * (high_low - low_low) + y_share * (high_high - low_high)) / x_width
        along_y = ((1 - x_share) * (low_high - low_low) + x_share * (high_high - high_low)) / y_width
        return value, along_x, along_y

    def refined(self, axis: np.ndarray) -> np.ndarray:
        """Each cell's coefficients of 1, y, x and x y on both sides of a finer axis that holds both of the table's, its cells row by row.

        The finer axis has a cell below its first point and one above its last, and
        the table's edge cells extend over them.
        """
        key = axis.tobytes()
        if key not in self.refinements:
            inside = np.concatenate(([axis[0] - 1.0], (axis[:-1] + axis[1:]) / 2, [axis[-1] + 1.0]))
            rows = np.clip(np.searchsorted(self.axes[0], inside, side="right") - 1, 0, self.axes[0].size - 2)
            columns = np.clip(np.searchsorted(self.axes[1], inside, side="right") - 1, 0, self.axes[1].size - 2)
            self.refinements[key] = self.terms[rows[:, None], columns[None, :]].reshape(-1, 4)
        return self.refinements[key]


@dataclass
class TableSource:
    table: Bilinear
    controls: tuple[int, int]
    node: int


@dataclass(frozen=True)
class Varying:
    """A capacitance from node first to node second (or to the input, or to ground), piecewise linear in the voltage of node control."""

    first: int
    second: int
    control: int
    voltages: np.ndarray
    values: np.ndarray


@dataclass
class Network:
    """Nodal equations C dv/dt = input_coupling * du/dt - G v + sum of table currents.

    The arrays and lists are read once, into a plan, when a network is first
    evaluated; a field given a new value gets a new plan, but an array changed in
    place after that is not seen.
    """

    names: list[str]
    capacitance: np.ndarray
    input_coupling: np.ndarray
    conductance: np.ndarray
    sources: list[TableSource]
    varying: list = field(default_factory=list)

    def plan(self) -> "Plan":
        """The network's plan, found again when a field holds another object or a list has another length."""
        fields = (self.names, self.capacitance, self.input_coupling, self.conductance, self.sources, self.varying)
        lengths = (len(self.sources), len(self.varying))
        cached = getattr(self, "cached_plan", None)
        if cached is None or cached[1] != lengths or any(old is not new for old, new in zip(cached[0], fields)):
            cached = (fields, lengths, Plan(self))
            self.cached_plan = cached
        return cached[2]

    def capacitance_at(self, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The capacitance matrix and input coupling with each voltage-dependent capacitance at its control's voltage."""
        if not self.varying:
            return self.capacitance, self.input_coupling
        return self.plan().capacitance_at(np.asarray(v, dtype=float))

    def capacitance_change(self, v: np.ndarray, rate: np.ndarray, input_slope: float) -> np.ndarray:
        """The change of (input coupling du/dt - C dv/dt) with v, for the exact Jacobian.

        Each voltage-dependent capacitance moves with the voltage of its control node
        along the slope of its piecewise-linear segment, and is flat outside its breakpoints.
        """
        size = len(self.names)
        if not self.varying:
            return np.zeros((size, size))
        return self.plan().capacitance_change(np.asarray(v, dtype=float), np.asarray(rate, dtype=float), input_slope)

    def currents(self, v: np.ndarray, u: float) -> tuple[np.ndarray, np.ndarray]:
        """The right-hand side -G v + table currents at each node, and its Jacobian in v."""
        return self.plan().currents(np.asarray(v, dtype=float), u)

    def check_structure(self) -> None:
        """Refuse shapes that disagree, values that are not finite, indices out of range, a source without a table."""
        size = len(self.names)
        matrices = {
            "capacitance": (np.asarray(self.capacitance, dtype=float), (size, size)),
            "input_coupling": (np.asarray(self.input_coupling, dtype=float), (size,)),
            "conductance": (np.asarray(self.conductance, dtype=float), (size, size)),
        }

        # check shapes and values
        for name, (matrix, shape) in matrices.items():
            if matrix.shape != shape:
                raise SolveError(f"network {name} has shape {matrix.shape} where {size} nodes give {shape}")
            if not np.all(np.isfinite(matrix)):
                raise SolveError(f"network {name} holds NaN or infinite entries")

        # check the voltage-dependent capacitances
        for item in self.varying:
            for node, allowed in ((item.first, ()), (item.second, (INPUT, GROUND)), (item.control, ())):
                if node not in allowed and not 0 <= node < size:
                    raise SolveError(f"a voltage-dependent capacitance names node {node}, outside 0 to {size - 1}")
            voltages, values = np.asarray(item.voltages, dtype=float), np.asarray(item.values, dtype=float)
            if voltages.ndim != 1 or voltages.shape != values.shape or voltages.size < 2:
                raise SolveError(f"a voltage-dependent capacitance has {voltages.size} breakpoints and {values.size} values")
            if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values)) and np.all(np.diff(voltages) > 0)):
                raise SolveError("a voltage-dependent capacitance holds a value that is not finite or breakpoints out of order")

        # check the sources
        for number, source in enumerate(self.sources):
            if not isinstance(source.table, Bilinear):
                raise SolveError(f"source {number} has no Bilinear table")
            if len(source.controls) != 2:
                raise SolveError(f"source {number} has {len(source.controls)} controls where 2 were expected")
            for control in source.controls:
                if control != INPUT and not 0 <= control < size:
                    raise SolveError(f"source {number} is controlled by node {control}, outside 0 to {size - 1}")
            if not 0 <= source.node < size:
                raise SolveError(f"source {number} drives node {source.node}, outside 0 to {size - 1}")

    def check(self, at: np.ndarray | None = None) -> None:
        """Refuse what check_structure refuses (once per plan), and a capacitance matrix that is not SPD.

        With voltage-dependent capacitances the matrix is checked at the node voltages given.
        """
        self.plan()
        capacitance = np.asarray(self.capacitance, dtype=float)
        if self.varying and at is not None:
            capacitance = self.capacitance_at(np.asarray(at, dtype=float))[0]
        asymmetry = float(np.max(np.abs(capacitance - capacitance.T), initial=0.0))
        if asymmetry > 1e-12 * float(np.max(np.abs(capacitance), initial=0.0)):
            raise SolveError(f"network capacitance matrix is not symmetric (largest difference {asymmetry:.3g} F)")
        try:
            if not (self.varying and at is None):
                np.linalg.cholesky(capacitance)
        except np.linalg.LinAlgError:
            raise SolveError("network capacitance matrix is not positive definite") from None


class Plan:
    """A network as index arrays and two linear maps, so that a few numpy calls give the rates of several states at once.

    A state is extended by the input u and a constant one, and sits in a row of a
    workspace behind the values of the entries: every table current, then every
    voltage-dependent capacitance. The entries are looked up on one axis that
    holds all their grid points and breakpoints, so one search finds every cell.
    A workspace row maps linearly onto the right-hand side and onto the
    capacitance matrix, as its two diagonals where it is tridiagonal (a chain
    into a ladder is) and in LAPACK's band storage otherwise.
    """

    def __init__(self, network: Network):
        network.check_structure()
        size = len(network.names)
        sources, items = network.sources, network.varying
        count = len(sources)
        entries = count + len(items)
        self.size, self.count, self.entries = size, count, entries
        input_column, one_column = entries + size, entries + size + 1

        def column(node: int) -> int:
            return input_column if node == INPUT else entries + node

        # check that the capacitances share their breakpoints
        breakpoints = np.asarray(items[0].voltages, dtype=float) if items else np.zeros(0)
        for item in items:
            if not np.array_equal(np.asarray(item.voltages, dtype=float), breakpoints):
                raise SolveError("the voltage-dependent capacitances of a network must share their breakpoints")

        # lay out the common axis, with a segment below it and one above
        points = [source.table.axes[side] for source in sources for side in (0, 1)] + [breakpoints]
        self.axis = np.unique(np.concatenate(points)) if entries else np.zeros(1)

        # Read each entry's x, then each entry's y, a capacitance's y being the constant
        # one, and last the axis's first point, which the search places in segment 1, so
        # that one product of the segments found gives every entry's place in the terms.
        firsts = [column(source.controls[0]) for source in sources] + [column(item.control) for item in items]
        seconds = [column(source.controls[1]) for source in sources] + [one_column] * len(items)
        self.lookup = np.array(firsts + seconds + [one_column + 1], dtype=np.intp)
        segments = self.axis.size + 1
        inside = np.concatenate(([self.axis[0] - 1.0], (self.axis[:-1] + self.axis[1:]) / 2, [self.axis[-1] + 1.0]))

        # place each table's refined cells, then each capacitance's segments as a + 0 y + b x + 0 x y
        blocks, bases, placed, total = [], [], {}, 0
        for source in sources:
            if id(source.table) not in placed:
                placed[id(source.table)] = total
                blocks.append(source.table.refined(self.axis))
                total += blocks[-1].shape[0]
            bases.append(placed[id(source.table)])
        if items:
            values = np.array([np.asarray(item.values, dtype=float) for item in items])
            slopes = np.diff(values, axis=1) / np.diff(breakpoints)
            constants = np.concatenate([values[:, :1], values[:, :-1] - slopes * breakpoints[:-1], values[:, -1:]], axis=1)
            gradients = np.concatenate([np.zeros((len(items), 1)), slopes, np.zeros((len(items), 1))], axis=1)
            pieces = np.searchsorted(breakpoints, inside, side="right")
            terms = np.zeros((len(items), segments, 4))
            terms[:, :, 0], terms[:, :, 2] = constants[:, pieces], gradients[:, pieces]
            blocks.append(terms.reshape(-1, 4))
            bases += [total + number * segments for number in range(len(items))]
        # keep the terms as rows of the coefficients of y, x y, 1 and x
        self.terms = np.ascontiguousarray(np.concatenate(blocks)[:, [1, 3, 0, 2]].T) if blocks else np.zeros((4, 0))
        self.mix = np.zeros((2 * entries + 1, entries), dtype=np.intp)
        self.mix[np.arange(entries), np.arange(entries)] = [segments] * count + [1] * len(items)
        self.mix[entries + np.arange(count), np.arange(count)] = 1
        self.mix[2 * entries] = bases

        # list each capacitance's entries in the matrix, and the node it couples to the input
        places, coupled = [], np.zeros((len(items), size))
        for number, item in enumerate(items):
            places.append((number, item.first, item.first, 1.0))
            if item.second == INPUT:
                coupled[number, item.first] = 1.0
            elif item.second != GROUND:
                places += [(number, item.second, item.second, 1.0), (number, item.first, item.second, -1.0), (number, item.second, item.first, -1.0)]

        # find the bandwidth of the capacitance matrix
        constant = np.asarray(network.capacitance, dtype=float)
        rows, columns = np.nonzero(constant)
        band = max([abs(int(row) - int(column)) for row, column in zip(rows, columns)] + [abs(row - column) for _, row, column, _ in places], default=0)
        self.band, self.band_rows = band, 3 * band + 1

        def stored(row: int, column: int) -> int:
            """The place of a matrix entry in one state's band storage, column by column."""
            return column * self.band_rows + 2 * band + row - column

        # map a workspace row onto the right-hand side and onto the band
        conductance = np.asarray(network.conductance, dtype=float)
        self.right = np.zeros((entries + size + 3, size))
        self.matrix = np.zeros((entries + size + 3, self.band_rows * size))
        for number, source in enumerate(sources):
            self.right[number, source.node] = 1.0
        self.right[entries : entries + size] = -conductance.T
        for row in range(size):
            for column in range(max(0, row - band), min(size, row + band + 1)):
                self.matrix[one_column, stored(row, column)] = constant[row, column]
        for number, row, column, sign in places:
            self.matrix[count + number, stored(row, column)] += sign

        # A tridiagonal matrix, the usual one, is solved by LAPACK's dgtsv, which
        # calls no BLAS routine per column as the banded solver does and so costs a
        # fraction of it on a matrix this small. The matrix is symmetric (check holds
        # it so), so its diagonal above the main one serves below it too.
        self.tridiagonal = band <= 1
        self.diagonal = self.matrix[:, 2 * band :: self.band_rows].copy()
        self.upper = np.zeros((entries + size + 3, size))
        if band == 1:
            self.upper[:, :-1] = self.matrix[:, self.band_rows + 1 :: self.band_rows]
        self.one_column = one_column
        self.constant_coupling = np.asarray(network.input_coupling, dtype=float)
        self.coupled = coupled
        self.slope = None

        # keep the full matrices, for the Jacobian and for capacitance_at
        self.constant = constant
        self.dense = np.zeros((len(items), size * size))
        for number, row, column, sign in places:
            self.dense[number, row * size + column] += sign
        self.conductance = conductance
        self.negative_conductance = -conductance.ravel()
        self.along_x = np.zeros((count, size * size))
        self.along_y = np.zeros((count, size * size))
        for number, source in enumerate(sources):
            first, second = source.controls
            if first != INPUT:
                self.along_x[number, source.node * size + first] = 1.0
            if second != INPUT:
                self.along_y[number, source.node * size + second] = 1.0

        # list where each capacitance moves the Jacobian, the input's slope standing in the column after the nodes
        moves = [(number, row * size + items[number].control, -sign, column) for number, row, column, sign in places]
        moves += [(number, int(np.argmax(coupled[number])) * size + items[number].control, 1.0, size) for number in range(len(items)) if coupled[number].any()]
        self.move_items = np.array([move[0] for move in moves], dtype=np.intp)
        self.move_targets = np.array([move[1] for move in moves], dtype=np.intp)
        self.move_signs = np.array([move[2] for move in moves], dtype=float)
        self.move_columns = np.array([move[3] for move in moves], dtype=np.intp)
        self.workspaces = {}

        # A table whose class reads it its own way is read through that, point by point.
        self.own_reading = [(number, source.table) for number, source in enumerate(sources) if type(source.table).evaluate is not Bilinear.evaluate]

    def rows(self, count: int) -> np.ndarray:
        """The extended states of a workspace of count rows, to be written in place: the nodes, the input, and a one."""
        if count not in self.workspaces:
            workspace = np.zeros((count, self.entries + self.size + 3))
            workspace[:, self.one_column] = 1.0
            workspace[:, self.one_column + 1] = self.axis[0]
            self.workspaces[count] = workspace
        return self.workspaces[count][:, self.entries : self.one_column + 1]

    def use_slope(self, slope: float) -> None:
        self.right[self.count : self.entries] = slope * self.coupled
        self.right[self.one_column] = slope * self.constant_coupling
        self.slope = slope

    def look_up(self, count: int) -> tuple[np.ndarray, np.ndarray]:
        """Each entry's value in a workspace's rows; returns each entry's cell terms and the x and y read."""
        entries = self.entries
        workspace = self.workspaces[count]
        read = workspace.take(self.lookup, axis=1)
        terms = self.terms.take(self.axis.searchsorted(read, side="right").dot(self.mix), axis=1)

        # weigh the terms as (a + c y) + x (b + d y)
        halves = terms[:2] * read[:, entries:-1]
        halves += terms[2:]
        halves[1] *= read[:, :entries]
        np.add(halves[0], halves[1], out=workspace[:, :entries])
        for number, table in self.own_reading:
            for row in range(count):
                workspace[row, number] = table.evaluate(float(read[row, number]), float(read[row, entries + number]))[0]
        return terms, read

    def rates_into(self, count: int, slope: float, out: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """dv/dt of each row of a workspace into out, a C-contiguous array of count rows, the input rising at slope.

        Returns the band matrices, the terms and the x and y read, for a Jacobian at one of the rows.
        """
        if slope != self.slope:
            self.use_slope(slope)
        terms, read = self.look_up(count)
        workspace = self.workspaces[count]
        np.dot(workspace, self.right, out=out)
        if self.tridiagonal:
            matrices = (workspace.dot(self.diagonal), workspace.dot(self.upper))
        else:
            matrices = workspace.dot(self.matrix)
        flat = out.reshape(-1)
        solution = self.solve_matrices(matrices, flat)
        if solution is not flat:
            flat[:] = solution
        return matrices, terms, read

    def solve_matrices(self, matrices, right: np.ndarray) -> np.ndarray:
        """Rows of capacitance matrices, as rates_into gives them, solved as one block-diagonal system against right, in place where LAPACK can."""
        if self.tridiagonal:
            diagonal, upper = matrices
            diagonal = diagonal.reshape(-1)

            # LAPACK's wrapper takes one off-diagonal entry even for a single node
            off = upper.reshape(-1)[: max(diagonal.size - 1, 1)]
            _, _, _, solution, info = lapack.dgtsv(off, diagonal, off, right, overwrite_b=1)
        else:
            _, _, solution, info = lapack.dgbsv(self.band, self.band, matrices.reshape(-1, self.band_rows).T, right, overwrite_b=1)
        if info != 0:
            raise SolveError(f"the capacitance matrix is singular (LAPACK info {info})")
        return solution

    def rates(self, extended: np.ndarray, slope: float) -> np.ndarray:
        """dv/dt of each row of extended states."""
        self.rows(len(extended))[:] = extended
        out = np.empty((len(extended), self.size))
        self.rates_into(len(extended), slope, out)
        return out

    def jacobian(self, extended: np.ndarray, slope: float) -> np.ndarray:
        """The exact Jacobian of the rates at one extended state."""
        self.rows(1)[:] = extended
        rate = np.empty((1, self.size))
        evaluation = self.rates_into(1, slope, rate)
        return self.jacobian_of(evaluation, 0, rate[0], slope)

    def jacobian_of(self, evaluation: tuple, row: int, rate: np.ndarray, slope: float) -> np.ndarray:
        """The exact Jacobian of the rates at one row of an evaluation, whose rate is given."""
        matrices, terms, read = evaluation
        gradient = self.gradient(terms, read, row) + self.change(terms, row, rate, slope)
        one = tuple(matrix[row] for matrix in matrices) if self.tridiagonal else matrices[row]
        return self.solve_matrices(one, gradient.reshape(self.size, self.size))

    def gradient(self, terms: np.ndarray, read: np.ndarray, row: int) -> np.ndarray:
        """The Jacobian of -G v + table currents at one row, flat."""
        count, entries = self.count, self.entries
        along_x = terms[3, row, :count] + terms[1, row, :count] * read[row, entries : entries + count]
        along_y = terms[0, row, :count] + terms[1, row, :count] * read[row, :count]
        for number, table in self.own_reading:
            _, along_x[number], along_y[number] = table.evaluate(float(read[row, number]), float(read[row, entries + number]))
        return self.negative_conductance + along_x @ self.along_x + along_y @ self.along_y

    def change(self, terms: np.ndarray, row: int, rate: np.ndarray, slope: float) -> np.ndarray:
        """The change of (input coupling du/dt - C dv/dt) with v at one row, flat."""
        rates = np.append(rate, slope)
        moved = terms[3, row, self.count + self.move_items] * self.move_signs * rates[self.move_columns]
        return np.bincount(self.move_targets, moved, minlength=self.size * self.size)

    def at(self, state: np.ndarray, u: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """The entries' values at one state, with their terms and the x and y read."""
        rows = self.rows(1)
        rows[0, : self.size] = state
        rows[0, self.size] = u
        terms, read = self.look_up(1)
        return self.workspaces[1][0, : self.entries].copy(), terms, read

    def currents(self, state: np.ndarray, u: float) -> tuple[np.ndarray, np.ndarray]:
        """-G v + table currents at one state, and its Jacobian."""
        values, terms, read = self.at(state, u)
        total = values[: self.count] @ self.right[: self.count] - self.conductance @ state
        return total, self.gradient(terms, read, 0).reshape(self.size, self.size)

    def capacitance_at(self, state: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The full capacitance matrix and input coupling at one state."""
        values, _, _ = self.at(state, 0.0)
        capacitances = values[self.count :]
        matrix = self.constant + (capacitances @ self.dense).reshape(self.size, self.size)
        return matrix, self.constant_coupling + capacitances @ self.coupled

    def capacitance_change(self, state: np.ndarray, rate: np.ndarray, slope: float) -> np.ndarray:
        _, terms, _ = self.at(state, 0.0)
        return self.change(terms, 0, rate, slope).reshape(self.size, self.size)


@dataclass(frozen=True)
class Event:
    node: int
    level: float
    direction: int


@dataclass
class Solution:
    """A solve's crossings of each event, its dense output, its right-hand side evaluations and the CPU time it took."""

    crossings: list[list[float]]
    solution: object
    evaluations: int
    seconds: float


class Waveform:
    """A sampled input waveform, interpolated linearly, with the slope of each sample interval."""

    def __init__(self, time: np.ndarray, voltage: np.ndarray):
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        if time.ndim != 1 or voltage.ndim != 1 or time.size != voltage.size:
            raise SolveError(f"waveform: time of shape {time.shape} and voltage of shape {voltage.shape} do not pair")
        if time.size < 2:
            raise SolveError(f"waveform: {time.size} samples, at least 2 are needed")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
            raise SolveError("waveform: holds NaN or infinite samples")
        if not np.all(np.diff(time) > 0):
            raise SolveError("waveform: time is not strictly increasing")
        self.time = time
        self.voltage = voltage
        self.slopes = np.diff(voltage) / np.diff(time)

    def value(self, t):
        """Voltage at t, held at the end values outside the samples."""
        return np.interp(t, self.time, self.voltage)

    def slope(self, t):
        """Slope at t; at a sample time, the slope of the interval that starts there."""
        interval = np.searchsorted(self.time, t, side="right") - 1
        inside = (interval >= 0) & (interval < self.slopes.size)
        slopes = np.where(inside, self.slopes[np.clip(interval, 0, self.slopes.size - 1)], 0.0)
        return float(slopes) if np.ndim(slopes) == 0 else slopes


def rates(network: Network, v: np.ndarray, u: float, input_slope: float) -> np.ndarray:
    """dv/dt of every node at input u rising at input_slope, the capacitances taken at v."""
    return network.plan().rates(np.concatenate([np.asarray(v, dtype=float), [u, 1.0]])[None, :], input_slope)[0]


def rate_jacobian(network: Network, v: np.ndarray, u: float, input_slope: float) -> np.ndarray:
    """The exact Jacobian of rates in v, the change of each capacitance with its control included."""
    return network.plan().jacobian(np.concatenate([np.asarray(v, dtype=float), [u, 1.0]])[None, :], input_slope)


def dc_start(network: Network, u: float, guess: np.ndarray) -> np.ndarray:
    """Node voltages where every node's current sums to zero at the input u."""
    network.check()
    guess = np.asarray(guess, dtype=float)
    if guess.shape != (len(network.names),):
        raise SolveError(f"DC guess of shape {guess.shape} for {len(network.names)} nodes")
    if not (np.all(np.isfinite(guess)) and np.isfinite(u)):
        raise SolveError("DC guess or input holds NaN or infinite values")

    # Powell's hybrid method stalls from a mid-rail guess where a table saturates,
    # so Levenberg-Marquardt solves, and the residual decides.
    result = root(lambda v: network.currents(v, u), guess, jac=True, method="lm")
    voltage = result.x
    residual = network.currents(voltage, u)[0]
    solved = result.success and np.all(np.isfinite(voltage)) and np.all(np.isfinite(residual))
    if not (solved and np.max(np.abs(residual)) <= DC_RESIDUAL):
        worst = int(np.argmax(np.abs(np.nan_to_num(residual, nan=np.inf))))
        raise SolveError(
            f"DC start at u = {u:.6g} V failed ({result.message.strip()}): largest residual "
            f"{residual[worst]:.3g} A at node {network.names[worst]}"
        )
    return voltage


def waveform_crossings(waveform: Waveform, event: Event, start: float, stop: float) -> list[float]:
    """Crossings of the sampled input itself within [start, stop]."""
    inner = waveform.time[(waveform.time > start) & (waveform.time < stop)]
    time = np.concatenate(([start], inner, [stop]))
    voltage = waveform.value(time)
    head, tail = voltage[:-1], voltage[1:]
    if event.direction > 0:
        passing = np.flatnonzero((head < event.level) & (tail >= event.level))
    else:
        passing = np.flatnonzero((head > event.level) & (tail <= event.level))
    fraction = (event.level - head[passing]) / (tail[passing] - head[passing])
    return [float(value) for value in time[passing] + fraction * (time[passing + 1] - time[passing])]


def state_crossings(steps: np.ndarray, states: np.ndarray, interpolants, event: Event) -> list[float]:
    """Crossings of a node from the step ends, each refined on the step's dense output."""
    values = states[event.node]
    head, tail = values[:-1], values[1:]
    if event.direction > 0:
        passing = np.flatnonzero((head < event.level) & (tail >= event.level))
    else:
        passing = np.flatnonzero((head > event.level) & (tail <= event.level))

    found = []
    for step in passing:
        start, stop = float(steps[step]), float(steps[step + 1])

        def offset(t, step=step):
            return float(interpolants[step](t)[event.node]) - event.level

        # The dense output can miss the step end by a rounding error, which leaves a
        # crossing that lands on the step end with no sign change to search.
        if offset(start) * offset(stop) > 0:
            found.append(stop)
        else:
            found.append(float(brentq(offset, start, stop, xtol=1e-9 * (stop - start))))
    return found


def check_events(network: Network, events: list[Event]) -> None:
    for event in events:
        if event.node != INPUT and not 0 <= event.node < len(network.names):
            raise SolveError(f"event on node {event.node}, outside 0 to {len(network.names) - 1}")
        if event.direction not in (1, -1):
            raise SolveError(f"event direction {event.direction} is neither +1 nor -1")
        if not np.isfinite(event.level):
            raise SolveError(f"event level {event.level} is not finite")


class DenseSolution:
    """Every accepted step's cubic, called like scipy's OdeSolution: one time gives a state, an array of times a column each."""

    def __init__(self, ts: np.ndarray, starts: np.ndarray, coefficients: np.ndarray):
        self.ts = ts
        self.starts = starts
        self.coefficients = coefficients

    def __call__(self, t):
        times = np.asarray(t, dtype=float)

        # take the step that holds each time, the earlier one at a step end
        steps = np.clip(np.searchsorted(self.ts, times, side="left") - 1, 0, self.ts.size - 2)
        share = (times - self.ts[steps]) / (self.ts[steps + 1] - self.ts[steps])
        powers = share[..., None] ** np.arange(1, 4)
        values = self.starts[steps] + np.einsum("...nk,...k->...n", self.coefficients[steps], powers)
        return values.T

    def __getitem__(self, step: int):
        """One step's dense output as a function of time, so that the solution serves as the list of its steps' interpolants."""
        start, coefficients = self.starts[step], self.coefficients[step]
        began, width = float(self.ts[step]), float(self.ts[step + 1] - self.ts[step])

        def state(t):
            share = (t - began) / width
            return start + coefficients @ np.array((share, share * share, share * share * share))

        return state


def rms(values: np.ndarray) -> float:
    return math.sqrt(float(np.vdot(values, values)) / values.size)


def predict_factor(step: float, step_before: float | None, error: float, error_before: float | None) -> float:
    """The factor of the next step from this step's error and the last one's, as scipy's Radau predicts it."""
    if error == 0:
        return math.inf
    multiplier = 1.0
    if error_before is not None and step_before is not None:
        multiplier = step / step_before * (error_before / error) ** 0.25
    return min(1.0, multiplier) * error**-0.25


class Radau:
    """Radau IIA steps of order 5 across every sample interval of the input, after scipy's Radau solver.

    A step that would pass the next sample time, where the input's slope jumps, ends
    on it instead, and the step after it starts again from the step size before
    the cut. The Jacobian and its factorisations carry across sample times.

    The rate at a step's end, which the next step's error estimate needs, is taken
    in one evaluation with the next step's first Newton iteration, whose stages
    come from the dense output and not from the Newton iteration itself.
    """

    def __init__(self, plan: Plan, waveform: Waveform, edges: np.ndarray, state: np.ndarray, rtol: float, atol: float):
        size = plan.size
        self.plan, self.size = plan, size
        self.rtol, self.atol = rtol, atol
        self.newton_tolerance = max(10 * np.finfo(float).eps / rtol, min(0.03, rtol**0.5))
        self.edges = edges.tolist()
        self.levels = np.asarray(waveform.value(edges[:-1]), dtype=float).tolist()
        self.slopes = np.asarray(waveform.slope(edges[:-1]), dtype=float).tolist()
        self.evaluations = 0

        # Newton rows: the rate at the step's start, the rates at the stages, the
        # transformed stage changes, and the state at the step's start
        self.newton = np.zeros((8, size))
        self.update = np.zeros((3, size))
        self.rows = {count: plan.rows(count) for count in (1, 3, 4)}
        self.single = np.empty((1, size))
        self.shift = np.hstack([TRANSFORM, np.ones((3, 1))])

        # start in the first interval, with the rate and the Jacobian there
        self.interval = 0
        self.t, self.y = self.edges[0], np.asarray(state, dtype=float)
        self.newton[7] = self.y
        self.scale = 1.0 / (atol + np.abs(self.y) * rtol)
        rows = self.rows[1]
        rows[0, :size], rows[0, size] = self.y, self.input_at(self.t)
        self.count(1, [self.t])
        self.here = plan.rates_into(1, self.slopes[0], self.newton[:1])
        self.f = self.newton[0]
        self.step = self.first_step()
        self.step_before = None
        self.error_before = None
        self.renew_jacobian()
        self.last = None
        self.prefetched = None
        self.times, self.states, self.stage_changes = [self.t], [self.y], []

    def input_at(self, t: float) -> float:
        return self.levels[self.interval] + self.slopes[self.interval] * (t - self.edges[self.interval])

    def count(self, number: int, times: list[float]) -> None:
        """Count evaluations, failing at the first one past the limit."""
        if self.evaluations + number > EVALUATION_LIMIT:
            low, high = self.edges[self.interval], self.edges[self.interval + 1]
            raise SolveError(
                f"integration passed {EVALUATION_LIMIT} right-hand side evaluations at {times[EVALUATION_LIMIT - self.evaluations]:.6g} s, "
                f"in the interval from {low:.6g} s to {high:.6g} s"
            )
        self.evaluations += number

    def rates_at(self, t: float, y: np.ndarray) -> np.ndarray:
        self.count(1, [t])
        row = self.rows[1]
        row[0, : self.size] = y
        row[0, self.size] = self.input_at(t)
        self.plan.rates_into(1, self.slopes[self.interval], self.single)
        return self.single[0]

    def first_step(self) -> float:
        """The first step as scipy chooses it for a method of order 3 in its error estimate."""
        span = self.edges[1] - self.t
        scale = self.atol + np.abs(self.y) * self.rtol
        state_size, rate_size = rms(self.y / scale), rms(self.f / scale)
        guess = 1e-6 if state_size < 1e-5 or rate_size < 1e-5 else 0.01 * state_size / rate_size
        guess = min(guess, span)
        ahead = self.rates_at(self.t + guess, self.y + guess * self.f)
        curvature = rms((ahead - self.f) / scale) / guess
        if rate_size <= 1e-15 and curvature <= 1e-15:
            bound = max(1e-6, guess * 1e-3)
        else:
            bound = (0.01 / max(rate_size, curvature)) ** 0.25
        return min(100 * guess, bound, span)

    def cut(self, t: float, step: float) -> tuple[float, float]:
        """The end and width of a step from t, ending on the next sample time where it would pass it or stop just short."""
        high = self.edges[self.interval + 1]
        if t + step >= high - 10 * (math.nextafter(t, math.inf) - t):
            return high, high - t
        return t + step, step

    def factorisations(self, width: float) -> tuple:
        """For a step width: LU factors of the real and the complex Newton matrix, and two small maps.

        The first map mixes the rates at the stages and the transformed changes into
        the right-hand sides of the real and the complex system, as columns. The
        second turns the Newton rows into the stage changes, the state at the step's
        end, and the rate at its start plus the error estimate's weighted changes.
        The factors are kept for two widths at most, the step's own and the one
        before a cut at a sample time.
        """
        if width not in self.factored:
            size = self.size
            real_rate, complex_rate = REAL_EIGENVALUE / width, COMPLEX_EIGENVALUE / width
            real_matrix = self.negative_jacobian.copy()
            real_matrix.ravel()[:: size + 1] += real_rate
            real_factor, real_pivots, _ = lapack.dgetrf(real_matrix, overwrite_a=1)
            complex_matrix = self.negative_jacobian.astype(np.complex128)
            complex_matrix.ravel()[:: size + 1] += complex_rate
            complex_factor, complex_pivots, _ = lapack.zgetrf(complex_matrix, overwrite_a=1)

            along, across = complex_rate.real, complex_rate.imag
            combination = np.array(MIXING_HEAD + [[-real_rate, 0.0, 0.0], [0.0, -along, -across], [0.0, across, -along]])
            finish = np.array(FINISH_HEAD + [[1.0, 0.0, 0.0, 0.0] + [weight / width for weight in ERROR_TRANSFORMED] + [0.0]])
            if len(self.factored) >= 2:
                del self.factored[next(iter(self.factored))]
            self.factored[width] = (real_factor, real_pivots, complex_factor, complex_pivots, combination, finish)
        return self.factored[width]

    def renew_jacobian(self) -> None:
        """The Jacobian at the current time and state, from the evaluation that gave the rate there, its first row."""
        jacobian = self.plan.jacobian_of(self.here, 0, self.f, self.slopes[self.interval])
        self.negative_jacobian = np.negative(jacobian, order="C")
        self.current_jacobian = True
        self.factored = {}

    def extension(self, width: float) -> list[list[float]]:
        """Weights of the last step's stage changes and state that give this step's stage states, as the last step's dense output extends to them."""
        began, span, _ = self.last
        (first, second, third), weights = DENSE_ROWS, []
        for node in NODES:
            share = (self.t + node * width - began) / span
            square = share * share
            cube = square * share
            weights.append(
                [
                    first[0] * share + first[1] * square + first[2] * cube,
                    second[0] * share + second[1] * square + second[2] * cube,
                    third[0] * share + third[1] * square + third[2] * cube - 1.0,
                    1.0,
                ]
            )
        return weights

    def guess(self, width: float) -> None:
        """The transformed stage changes, in their Newton rows, as the last step's dense output extends to this step's stage times."""
        if self.last is None:
            self.newton[4:7] = 0.0
            return
        weights = np.array(self.extension(width))
        np.dot(INVERSE_TRANSFORM.dot(weights[:, :3]), self.last[2][:3], out=self.newton[4:7])

    def stage_times(self, t: float, width: float) -> tuple[list[float], list[float]]:
        times = [t + node * width for node in NODES]
        return times, [self.input_at(time) for time in times]

    def collocate(self, width: float, prefetched: bool, scale: np.ndarray, factors: tuple) -> tuple[bool, int, float | None]:
        """Simplified Newton on the stage equations, from the guess in the Newton rows; returns whether it converged, its iterations and the contraction rate.

        The rates at the guessed stages may be in the Newton rows already, and the
        scale holds the inverse of each node's tolerance.
        """
        real_factor, real_pivots, complex_factor, complex_pivots, combination, _ = factors
        newton, update, size = self.newton, self.update, self.size
        stages = self.rows[3]
        times, stages[:, size] = self.stage_times(self.t, width)
        slope = self.slopes[self.interval]

        size_before, rate, converged = None, None, False
        for iteration in range(NEWTON_ITERATIONS):
            if iteration or not prefetched:
                self.count(3, times)
                np.matmul(self.shift, newton[4:], out=stages[:, :size])
                self.plan.rates_into(3, slope, newton[1:4])

            # solve the real system and the complex one
            right = newton[1:7].T.dot(combination)
            update[0], _ = lapack.dgetrs(real_factor, real_pivots, right[:, 0])
            solved, _ = lapack.zgetrs(complex_factor, complex_pivots, right[:, 1:].view(np.complex128))
            update[1:] = solved.view(np.float64).T

            # judge the contraction
            weighed = (update * scale).ravel()
            change = math.sqrt(weighed.dot(weighed) / weighed.size)
            if not math.isfinite(change):
                break
            if size_before is not None:
                rate = change / size_before
            if rate is not None and (rate >= 1 or rate ** (NEWTON_ITERATIONS - iteration) / (1 - rate) * change > self.newton_tolerance):
                break
            newton[4:7] += update
            if change == 0 or rate is not None and rate / (1 - rate) * change < self.newton_tolerance:
                converged = True
                break
            size_before = change
        return converged, iteration + 1, rate

    def advance(self) -> None:
        """One accepted step, ending on the next sample time where it would pass it."""
        t, y = self.t, self.y
        step, step_before, error_before = self.step, self.step_before, self.error_before
        smallest = 10 * (math.nextafter(t, math.inf) - t)
        if step < smallest:
            step, step_before, error_before = smallest, None, None
        scale = self.scale

        rejected = False
        while True:
            if step < smallest:
                high = self.edges[self.interval + 1]
                raise SolveError(f"integration from {self.edges[self.interval]:.6g} s to {high:.6g} s failed: the step fell below {smallest:.3g} s at {t:.6g} s")
            proposed = step
            end, step = self.cut(t, step)
            width = step

            # solve the stage equations, with a fresh Jacobian if the old one fails
            prefetched = self.prefetched == width
            self.prefetched = None
            while True:
                if not prefetched:
                    self.guess(width)
                factors = self.factorisations(width)
                converged, iterations, rate = self.collocate(width, prefetched, scale, factors)
                if converged or self.current_jacobian:
                    break
                self.renew_jacobian()
                prefetched = False
            if not converged:
                step *= 0.5
                continue

            # estimate the error
            finished = factors[5].dot(self.newton)
            new = finished[3]
            error, _ = lapack.dgetrs(factors[0], factors[1], finished[4])
            new_scale = np.abs(new)
            new_scale += self.atol / self.rtol
            np.divide(1.0 / self.rtol, new_scale, out=new_scale)
            error_scale = np.minimum(scale, new_scale)
            error *= error_scale
            error_size = math.sqrt(error.dot(error) / error.size)
            safety = 0.9 * (2 * NEWTON_ITERATIONS + 1) / (2 * NEWTON_ITERATIONS + iterations)
            if rejected and error_size > 1:
                error, _ = lapack.dgetrs(factors[0], factors[1], self.rates_at(t, y + error / error_scale) + finished[4] - self.f)
                error *= error_scale
                error_size = math.sqrt(error.dot(error) / error.size)
            if not math.isfinite(error_size):
                high = self.edges[self.interval + 1]
                raise SolveError(f"integration from {self.edges[self.interval]:.6g} s to {high:.6g} s left a non-finite state at {t:.6g} s")
            if error_size <= 1:
                break
            step *= max(SHRINK_LIMIT, safety * predict_factor(step, step_before, error_size, error_before))
            rejected = True

        # choose the next step, keeping the one before a cut
        recompute = iterations > 2 and rate > 1e-3
        factor = min(GROWTH_LIMIT, safety * predict_factor(step, step_before, error_size, error_before))
        if not recompute and factor < 1.2:
            factor = 1.0
        following = step * factor
        sampled = end == self.edges[self.interval + 1]
        if sampled and factor >= 1:
            following = max(following, proposed)

        # take the step, moving to the next interval at a sample time
        changes = finished[:3]
        self.step_before, self.error_before, self.step = self.step, error_size, following
        self.last = (t, width, finished[:4])
        self.t, self.y, self.scale = end, new, new_scale
        self.times.append(end)
        self.states.append(new)
        self.stage_changes.append(changes)
        if sampled and self.interval + 2 < len(self.edges):
            self.interval += 1
        if end < self.edges[-1]:
            self.prefetch(following)
            if recompute:
                self.renew_jacobian()
            else:
                self.current_jacobian = False

    def prefetch(self, following: float) -> None:
        """The rate at the current time and state, and the rates at the next step's stages as the dense output guesses them."""
        t, size = self.t, self.size
        smallest = 10 * (math.nextafter(t, math.inf) - t)
        _, width = self.cut(t, max(following, smallest))
        times, inputs = self.stage_times(t, width)

        # The last step's stage changes and end state are rows of one array, so one
        # product gives the state and the next stages, and another their transform.
        weights = np.array([[0.0, 0.0, 0.0, 1.0]] + self.extension(width))
        ends = self.last[2]
        rows = self.rows[4]
        np.matmul(weights, ends, out=rows[:, :size])
        np.dot(INVERSE_TRANSFORM.dot(weights[1:, :3]), ends[:3], out=self.newton[4:7])
        self.newton[7] = self.y
        rows[:, size] = [self.input_at(t)] + inputs
        self.count(4, [t] + times)
        self.here = self.plan.rates_into(4, self.slopes[self.interval], self.newton[:4])
        self.prefetched = width

    def run(self) -> None:
        stop = self.edges[-1]
        while self.t < stop:
            self.advance()

    def solution(self) -> DenseSolution:
        changes = np.array(self.stage_changes)
        coefficients = np.einsum("smn,mk->snk", changes, DENSE)
        return DenseSolution(np.array(self.times), np.array(self.states[:-1]), coefficients)


def solve(
    network: Network,
    waveform: Waveform,
    guess: np.ndarray,
    stop: float,
    events: list[Event],
    rtol: float = RTOL,
    atol: float = ATOL,
) -> Solution:
    """Integrate the network from its DC start against the input waveform, with Radau IIA."""
    began = clock.process_time()
    network.check()
    check_events(network, events)
    start = float(waveform.time[0])
    if not stop > start:
        raise SolveError(f"stop {stop:.6g} s is not after the waveform's start {start:.6g} s")
    state = dc_start(network, float(waveform.value(start)), guess)
    network.check(at=state)

    # The input's slope jumps at every sample time, and after a flat stretch a step
    # could pass a short pulse whole, so no step passes a sample time.
    inner = waveform.time[(waveform.time > start) & (waveform.time < stop)]
    edges = np.concatenate(([start], inner, [stop]))
    integration = Radau(network.plan(), waveform, edges, state, rtol, atol)
    integration.run()
    solution = integration.solution()

    # find the crossings
    steps = solution.ts
    states = np.array(integration.states).T
    crossings = []
    for event in events:
        if event.node == INPUT:
            crossings.append(waveform_crossings(waveform, event, start, stop))
        else:
            crossings.append(state_crossings(steps, states, solution, event))

    return Solution(crossings, solution, integration.evaluations, clock.process_time() - began)
