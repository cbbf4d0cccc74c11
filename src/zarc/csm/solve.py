"""Stage solver of the current-source model."""

import time as clock
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import OdeSolution, solve_ivp
from scipy.linalg import cho_factor, cho_solve
from scipy.optimize import brentq, root

RTOL = 1e-4
ATOL = 1e-5  # V

# a DC start counts as solved while no node's current sum exceeds this, in A
DC_RESIDUAL = 1e-9

# A garbled table can hold Radau at tiny steps for ever, and solve_ivp takes no
# limit of its own, so a solve fails once its right-hand side has been evaluated
# this many times. A stage case into a ladder takes about 130 steps of 8.
EVALUATION_LIMIT = 20_000

# a control index that stands for the driving input u(t), and a node index for ground
INPUT = -1
GROUND = -2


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
        # np.searchsorted on one scalar, and the solver looks up every table at
        # every right-hand side evaluation.
        self.lists = (self.axes[0].tolist(), self.axes[1].tolist(), values.tolist())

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
    """Nodal equations C dv/dt = input_coupling * du/dt - G v + sum of table currents."""

    names: list[str]
    capacitance: np.ndarray
    input_coupling: np.ndarray
    conductance: np.ndarray
    sources: list[TableSource]
    varying: list = field(default_factory=list)

    def capacitance_at(self, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """The capacitance matrix and input coupling with each voltage-dependent capacitance at its control's voltage."""
        if not self.varying:
            return self.capacitance, self.input_coupling
        plan = self._plan()
        breakpoints = plan["breakpoints"]
        last = len(breakpoints) - 2
        matrix = self.capacitance.copy()
        coupling = self.input_coupling.copy()

        # On networks of a few tens of nodes and a few tens of items, plain loops over
        # lists cost less than numpy's calls on arrays this small.
        voltages = np.asarray(v, dtype=float).tolist()
        for control, values, entries, coupled in plan["items"]:
            voltage = voltages[control]
            cell = min(max(bisect_right(breakpoints, voltage) - 1, 0), last)
            along = min(max((voltage - breakpoints[cell]) / (breakpoints[cell + 1] - breakpoints[cell]), 0.0), 1.0)
            value = values[cell] + (values[cell + 1] - values[cell]) * along
            for row, column, sign in entries:
                matrix[row, column] += sign * value
            if coupled is not None:
                coupling[coupled] += value
        return matrix, coupling

    def capacitance_change(self, v: np.ndarray, rate: np.ndarray, input_slope: float) -> np.ndarray:
        """The change of (input coupling du/dt - C dv/dt) with v, for the exact Jacobian.

        Each voltage-dependent capacitance moves with the voltage of its control node
        along the slope of its piecewise-linear segment, and is flat outside its breakpoints.
        """
        size = len(self.names)
        change = np.zeros((size, size))
        if not self.varying:
            return change
        plan = self._plan()
        breakpoints = plan["breakpoints"]
        last = len(breakpoints) - 2
        voltages = np.asarray(v, dtype=float).tolist()
        rates = np.asarray(rate, dtype=float).tolist()
        for control, values, entries, coupled in plan["items"]:
            voltage = voltages[control]
            if not breakpoints[0] < voltage < breakpoints[-1]:
                continue
            cell = min(max(bisect_right(breakpoints, voltage) - 1, 0), last)
            slope = (values[cell + 1] - values[cell]) / (breakpoints[cell + 1] - breakpoints[cell])
            for row, column, sign in entries:
                change[row, control] -= slope * sign * rates[column]
            if coupled is not None:
                change[coupled, control] += slope * input_slope
        return change

    def _plan(self) -> dict:
        """Where each voltage-dependent capacitance sits, found once per network."""
        if getattr(self, "_cached_plan", None) is not None:
            return self._cached_plan
        breakpoints = np.asarray(self.varying[0].voltages, dtype=float)
        for item in self.varying:
            if not np.array_equal(np.asarray(item.voltages, dtype=float), breakpoints):
                raise SolveError("the voltage-dependent capacitances of a network must share their breakpoints")
        items = []
        for item in self.varying:
            entries = [(item.first, item.first, 1.0)]
            coupled = item.first if item.second == INPUT else None
            if item.second not in (INPUT, GROUND):
                entries += [(item.second, item.second, 1.0), (item.first, item.second, -1.0), (item.second, item.first, -1.0)]
            items.append((item.control, [float(value) for value in item.values], entries, coupled))
        self._cached_plan = {"breakpoints": [float(value) for value in breakpoints], "items": items}
        return self._cached_plan

    def currents(self, v: np.ndarray, u: float) -> tuple[np.ndarray, np.ndarray]:
        """The right-hand side -G v + table currents at each node, and its Jacobian in v."""
        v = np.asarray(v, dtype=float)
        total = -(self.conductance @ v)
        jacobian = -self.conductance
        voltages = v.tolist()

        # add each table's current and gradient
        for source in self.sources:
            first, second = source.controls
            x = u if first == INPUT else voltages[first]
            y = u if second == INPUT else voltages[second]
            value, along_x, along_y = source.table.evaluate(x, y)
            total[source.node] += value
            if first != INPUT:
                jacobian[source.node, first] += along_x
            if second != INPUT:
                jacobian[source.node, second] += along_y

        return total, jacobian

    def check(self, at: np.ndarray | None = None) -> None:
        """Refuse shapes that disagree, a capacitance matrix that is not SPD, indices out of range.

        With voltage-dependent capacitances the matrix is checked at the node voltages given.
        """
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

        # check the capacitance matrix
        capacitance = matrices["capacitance"][0]
        for item in self.varying:
            for node, allowed in ((item.first, ()), (item.second, (INPUT, GROUND)), (item.control, ())):
                if node not in allowed and not 0 <= node < size:
                    raise SolveError(f"a voltage-dependent capacitance names node {node}, outside 0 to {size - 1}")
            voltages, values = np.asarray(item.voltages, dtype=float), np.asarray(item.values, dtype=float)
            if voltages.ndim != 1 or voltages.shape != values.shape or voltages.size < 2:
                raise SolveError(f"a voltage-dependent capacitance has {voltages.size} breakpoints and {values.size} values")
            if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(values)) and np.all(np.diff(voltages) > 0)):
                raise SolveError("a voltage-dependent capacitance holds a value that is not finite or breakpoints out of order")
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


@dataclass(frozen=True)
class Event:
    node: int
    level: float
    direction: int


@dataclass
class Solution:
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
    total, _ = network.currents(v, u)
    matrix, coupling = network.capacitance_at(v)
    return np.linalg.solve(matrix, coupling * input_slope + total)


def rate_jacobian(network: Network, v: np.ndarray, u: float, input_slope: float) -> np.ndarray:
    """The exact Jacobian of rates in v, the change of each capacitance with its control included."""
    total, gradient = network.currents(v, u)
    matrix, coupling = network.capacitance_at(v)
    rate = np.linalg.solve(matrix, coupling * input_slope + total)
    return np.linalg.solve(matrix, gradient + network.capacitance_change(v, rate, input_slope))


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


def state_crossings(steps: np.ndarray, states: np.ndarray, interpolants: list, event: Event) -> list[float]:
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


def solve(
    network: Network,
    waveform: Waveform,
    guess: np.ndarray,
    stop: float,
    events: list[Event],
    rtol: float = RTOL,
    atol: float = ATOL,
) -> Solution:
    """Integrate the network from its DC start against the input waveform, with Radau."""
    began = clock.perf_counter()
    network.check()
    check_events(network, events)
    start = float(waveform.time[0])
    if not stop > start:
        raise SolveError(f"stop {stop:.6g} s is not after the waveform's start {start:.6g} s")

    # The capacitance is factored once and inverted from its factor: on a network
    # of a few tens of nodes a product with the inverse costs a tenth of a solve
    # with the factor at every call.
    state = dc_start(network, float(waveform.value(start)), guess)
    network.check(at=state)
    capacitance = np.asarray(network.capacitance_at(state)[0], dtype=float)
    inverse = cho_solve(cho_factor(capacitance), np.eye(capacitance.shape[0]))
    coupling = np.asarray(network.input_coupling, dtype=float)
    drive = inverse @ coupling

    # The input's slope jumps at every sample time, and after a flat stretch Radau
    # can step over a short pulse whole, so each sample interval is integrated on
    # its own.
    # Each interval starts with the last step of the one before, which spares the
    # small steps of a fresh start.
    inner = waveform.time[(waveform.time > start) & (waveform.time < stop)]
    edges = np.concatenate(([start], inner, [stop]))
    steps, states, interpolants, evaluations = [np.array([start])], [state[:, None]], [], 0
    last = None
    for low, high in zip(edges[:-1], edges[1:]):
        level, slope = float(waveform.value(low)), float(waveform.slope(low))

        def derivative(t, v, level=level, slope=slope, low=low, high=high):
            nonlocal evaluations

            # count the evaluations
            evaluations += 1
            if evaluations > EVALUATION_LIMIT:
                raise SolveError(
                    f"integration passed {EVALUATION_LIMIT} right-hand side evaluations at {t:.6g} s, "
                    f"in the interval from {low:.6g} s to {high:.6g} s"
                )

            if network.varying:
                return rates(network, v, level + slope * (t - low), slope)
            total, _ = network.currents(v, level + slope * (t - low))
            return drive * slope + inverse @ total

        def jacobian(t, v, level=level, slope=slope, low=low):
            if network.varying:
                return rate_jacobian(network, v, level + slope * (t - low), slope)
            _, gradient = network.currents(v, level + slope * (t - low))
            return inverse @ gradient

        result = solve_ivp(
            derivative,
            (low, high),
            state,
            method="Radau",
            dense_output=True,
            jac=jacobian,
            rtol=rtol,
            atol=atol,
            first_step=None if last is None else min(last, high - low),
        )
        if result.status < 0:
            raise SolveError(f"integration from {low:.6g} s to {high:.6g} s failed: {result.message}")
        if not np.all(np.isfinite(result.y)):
            raise SolveError(f"integration from {low:.6g} s to {high:.6g} s left a non-finite state")

        steps.append(result.t[1:])
        states.append(result.y[:, 1:])
        interpolants.extend(result.sol.interpolants)
        state = result.y[:, -1]
        last = float(result.t[-1] - result.t[-2])

    # join the intervals into one dense output
    steps = np.concatenate(steps)
    states = np.concatenate(states, axis=1)
    solution = OdeSolution(steps, interpolants)

    # find the crossings
    crossings = []
    for event in events:
        if event.node == INPUT:
            crossings.append(waveform_crossings(waveform, event, start, stop))
        else:
            crossings.append(state_crossings(steps, states, interpolants, event))

    return Solution(crossings, solution, evaluations, clock.perf_counter() - began)
