"""Tests of the stage solver."""

import math
import re
import time as clock

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm
from scipy.optimize import brentq

from zarc.csm.solve import (
    ATOL,
    EVALUATION_LIMIT,
    GROUND,
    INPUT,
    RTOL,
    Bilinear,
    Event,
    Network,
    SolveError,
    TableSource,
    Varying,
    Waveform,
    dc_start,
    rate_jacobian,
    rates,
    solve,
    state_crossings,
    waveform_crossings,
)
from zarc.csm.tables import grid

VDD = 1.8
NAMES = ("vin", "vout")

# a 3 by 4 table on non-uniform axes, every value different
SMALL_X = np.array([0.0, 0.5, 2.0])
SMALL_Y = np.array([-1.0, 0.0, 0.25, 1.0])
SMALL_VALUES = np.array(
    [
        [1.0, 2.0, 4.0, 8.0],
        [3.0, 7.0, 5.0, 11.0],
        [6.0, 13.0, 17.0, 29.0],
    ]
)


def inverter(strength: float) -> Bilinear:
    """Tanh-shaped inverter table on the 57-point grid, current into the output in A."""
    axis = grid(VDD)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    pull_down = 0.5 * (1 + np.tanh((vin - VDD / 2) / 0.15))
    pull_up = 0.5 * (1 + np.tanh((VDD / 2 - vin) / 0.15))
    current = strength * (pull_up * np.tanh((VDD - vout) / 0.3) - pull_down * np.tanh(vout / 0.3))
    return Bilinear(NAMES, (axis, axis.copy()), current)


def two_stage(segments: int = 16, resistance: float = 20e3, wire: float = 26e-15, receiver: bool = False) -> Network:
    """A weak inverter driving a strong one into an RC ladder, with Miller couplings."""
    names = ["internal"] + [f"wire{index}" for index in range(segments + 1)] + (["receiver"] if receiver else [])
    size = len(names)
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    coupling = np.zeros(size)

    # place the stage capacitances and the Miller couplings
    capacitance[0, 0] = 2e-15
    capacitance[1, 1] = 1.5e-15
    coupling[0] = 0.3e-15
    capacitance[0, 0] += coupling[0]
    miller = 0.5e-15
    capacitance[[0, 1], [0, 1]] += miller
    capacitance[[0, 1], [1, 0]] -= miller

    # lay the ladder, half of each segment's capacitance at either end
    for segment in range(segments):
        near, far = segment + 1, segment + 2
        conductance[[near, far], [near, far]] += segments / resistance
        conductance[[near, far], [far, near]] -= segments / resistance
        capacitance[[near, far], [near, far]] += wire / segments / 2

    # hang the receiver pin on the far end
    if receiver:
        far, pin = segments + 1, segments + 2
        conductance[[far, pin], [far, pin]] += 1 / 100.0
        conductance[[far, pin], [pin, far]] -= 1 / 100.0
        capacitance[pin, pin] += 1.5e-15

    sources = [TableSource(inverter(60e-6), (INPUT, 0), 0), TableSource(inverter(400e-6), (0, 1), 1)]
    return Network(names, capacitance, coupling, conductance, sources)


def ramp(start: float, slew: float, rising: bool) -> Waveform:
    """A linear input edge from one rail to the other, held before and after."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return Waveform(np.array([0.0, start, start + slew]), np.array([low, low, high]))


def test_bilinear_matches_hand_values():
    table = Bilinear(NAMES, (SMALL_X, SMALL_Y), SMALL_VALUES)

    # each case weighs its cell's corners (x low y low, x low y high, x high y low,
    # x high y high) by the shares of the cell widths (x width, y width)
    cases = {
        # inner cell: corners 1, 2, 3, 7, shares 0.4 and 0.5, widths 0.5 and 1
        (0.2, -0.5): (
            0.6 * 0.5 * 1 + 0.6 * 0.5 * 2 + 0.4 * 0.5 * 3 + 0.4 * 0.5 * 7,
            (0.5 * (3 - 1) + 0.5 * (7 - 2)) / 0.5,
            (0.6 * (2 - 1) + 0.4 * (7 - 3)) / 1.0,
        ),
        # last interval of both axes: corners 5, 11, 17, 29, shares 0.5 and 0.4, widths 1.5 and 0.75
        (1.25, 0.55): (
            0.5 * 0.6 * 5 + 0.5 * 0.4 * 11 + 0.5 * 0.6 * 17 + 0.5 * 0.4 * 29,
            (0.6 * (17 - 5) + 0.4 * (29 - 11)) / 1.5,
            (0.5 * (11 - 5) + 0.5 * (29 - 17)) / 0.75,
        ),
        # last grid value of both axes: the corner 29 of the last cell, shares 1 and 1
        (2.0, 1.0): (29.0, (29 - 11) / 1.5, (29 - 17) / 0.75),
        # outside: the edge cell's corners 3, 7, 6, 13 at shares 5/3 and -0.5, widths 1.5 and 1
        (3.0, -1.5): (
            (-2 / 3) * 1.5 * 3 + (-2 / 3) * (-0.5) * 7 + (5 / 3) * 1.5 * 6 + (5 / 3) * (-0.5) * 13,
            (1.5 * (6 - 3) - 0.5 * (13 - 7)) / 1.5,
            ((-2 / 3) * (7 - 3) + (5 / 3) * (13 - 6)) / 1.0,
        ),
    }
    for (x, y), expected in cases.items():
        measured = table.evaluate(x, y)
        print(f"table at ({x}, {y}): {measured}, by hand {expected}")
        assert measured == pytest.approx(expected, rel=1e-12, abs=1e-12), f"({x}, {y}): {measured} against {expected}"

    # name the axes by keyword
    assert table(vout=-0.5, vin=0.2) == pytest.approx(2.9, rel=1e-12)


def test_bilinear_refuses_garbled_tables():
    table = Bilinear(NAMES, (SMALL_X, SMALL_Y), SMALL_VALUES)
    with pytest.raises(SolveError, match="called with"):
        table(vin=0.2, nokey=0.1)
    with pytest.raises(SolveError, match="called with"):
        table(vin=0.2)
    with pytest.raises(SolveError, match="not strictly increasing"):
        Bilinear(NAMES, (np.array([0.0, 0.5, 0.5]), SMALL_Y), SMALL_VALUES)
    with pytest.raises(SolveError, match="shape"):
        Bilinear(NAMES, (SMALL_X, SMALL_Y), SMALL_VALUES.T)
    garbled = SMALL_VALUES.copy()
    garbled[1, 2] = np.nan
    with pytest.raises(SolveError, match="NaN"):
        Bilinear(NAMES, (SMALL_X, SMALL_Y), garbled)


def test_jacobian_matches_finite_difference():
    network = two_stage()
    network.check()

    # keep every voltage clear of the grid lines so both sides share a cell
    axis = grid(VDD)
    voltage = np.random.default_rng(7).uniform(0.0, VDD, len(network.names))
    assert np.min(np.abs(voltage[:, None] - axis[None, :])) > 1e-5
    u, step = 0.7, 1e-6

    _, jacobian = network.currents(voltage, u)
    difference = np.empty_like(jacobian)
    for column in range(voltage.size):
        shift = np.zeros_like(voltage)
        shift[column] = step
        above, _ = network.currents(voltage + shift, u)
        below, _ = network.currents(voltage - shift, u)
        difference[:, column] = (above - below) / (2 * step)

    error = float(np.max(np.abs(jacobian - difference)) / np.max(np.abs(jacobian)))
    print(f"Jacobian against central difference: largest error {error:.3g} of the largest entry")
    assert error < 1e-6, f"Jacobian differs from the central difference by {error:.3g} relative"


def resistor_stage(resistance: float, capacitance: float) -> Network:
    """A linear resistor to vdd while the input is high, to ground while it is low, into a capacitor."""
    axis = grid(VDD)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    current = np.where(vin >= VDD / 2, (VDD - vout) / resistance, -vout / resistance)
    table = Bilinear(NAMES, (axis, axis.copy()), current)
    return Network(["out"], np.array([[capacitance]]), np.zeros(1), np.zeros((1, 1)), [TableSource(table, (INPUT, 0), 0)])


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_resistor_into_capacitor_by_hand(rising):
    resistance, capacitance = 10e3, 20e-15
    network = resistor_stage(resistance, capacitance)

    # step the input with a 1 fs ramp; the output follows it
    direction = 1 if rising else -1
    tau = resistance * capacitance
    levels = (0.5 * VDD, 0.2 * VDD, 0.8 * VDD)
    events = [Event(INPUT, 0.5 * VDD, direction)] + [Event(0, level, direction) for level in levels]
    result = solve(network, ramp(20e-12, 1e-15, rising), np.array([0.5]), 20e-12 + 10 * tau, events)
    (edge,), (middle,), (low,), (high,) = result.crossings

    delay = middle - edge
    transition = abs(high - low)
    print(
        f"{'rise' if rising else 'fall'}: delay {delay * 1e12:.4f} ps against ln(2) RC {math.log(2) * tau * 1e12:.4f} ps, "
        f"20-80% {transition * 1e12:.4f} ps against ln(4) RC {math.log(4) * tau * 1e12:.4f} ps, "
        f"{result.evaluations} evaluations"
    )
    assert delay == pytest.approx(math.log(2) * tau, rel=5e-3), f"delay {delay:.6g} s"
    assert transition == pytest.approx(math.log(4) * tau, rel=5e-3), f"20-80% {transition:.6g} s"

    # read the dense output one time constant after the edge
    settled = VDD if rising else 0.0
    voltage = float(result.solution(edge + tau)[0])
    expected = settled + (VDD - 2 * settled) * math.exp(-1)
    print(f"at one RC: {voltage:.5f} V against {expected:.5f} V")
    assert voltage == pytest.approx(expected, abs=2e-3), f"{voltage:.5f} V one RC after the edge"


def test_short_pulse_after_a_long_wait_is_seen():
    resistance, capacitance = 10e3, 20e-15
    network = resistor_stage(resistance, capacitance)

    # pulse the input high for 20 ps after 1 ns
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 1.02e-9, 1.02e-9 + 1e-15])
    waveform = Waveform(time, np.array([0.0, 0.0, VDD, VDD, 0.0]))
    result = solve(network, waveform, np.array([0.0]), 3e-9, [])

    peak = float(result.solution(1.02e-9)[0])
    expected = VDD * (1 - math.exp(-20e-12 / (resistance * capacitance)))
    print(f"peak {peak:.5f} V against {expected:.5f} V by hand")
    assert peak == pytest.approx(expected, abs=1e-3), f"peak {peak:.5f} V"


def test_crossings_hold_at_tighter_tolerance():
    network = two_stage()
    far = len(network.names) - 1
    events = [Event(far, share * VDD, 1) for share in (0.2, 0.5, 0.8)]
    waveform = ramp(10e-12, 50e-12, True)

    # solve at the default and at a tight tolerance
    loose = solve(network, waveform, np.full(far + 1, 0.9), 2e-9, events)
    tight = solve(network, waveform, np.full(far + 1, 0.9), 2e-9, events, rtol=1e-6, atol=1e-8)
    for share, coarse, fine in zip((20, 50, 80), loose.crossings, tight.crossings):
        assert len(coarse) == len(fine) == 1, f"{share}%: crossings {coarse} and {fine}"
        gap = abs(coarse[0] - fine[0])
        print(f"far end {share}%: {coarse[0] * 1e12:.4f} ps against {fine[0] * 1e12:.4f} ps, gap {gap * 1e15:.3f} fs")
        assert gap < 0.1e-12, f"far end {share}% moved by {gap * 1e12:.4f} ps"
    print(f"evaluations {loose.evaluations} and {tight.evaluations}")


def test_garbled_input_fails_and_a_missing_event_is_empty():
    with pytest.raises(SolveError, match="not strictly increasing"):
        Waveform(np.array([0.0, 1e-12, 1e-12]), np.array([0.0, 0.9, 1.8]))
    with pytest.raises(SolveError, match="NaN"):
        Waveform(np.array([0.0, 1e-12]), np.array([0.0, np.nan]))

    # refuse a NaN guess, and a node whose current never balances
    network = two_stage()
    with pytest.raises(SolveError, match="NaN"):
        dc_start(network, 0.0, np.full(len(network.names), np.nan))
    constant = Bilinear(NAMES, (SMALL_X, SMALL_Y), np.full(SMALL_VALUES.shape, 1e-4))
    floating = Network(["out"], np.array([[1e-15]]), np.zeros(1), np.zeros((1, 1)), [TableSource(constant, (INPUT, 0), 0)])
    with pytest.raises(SolveError, match="residual") as failure:
        dc_start(floating, 0.0, np.array([0.5]))
    print(failure.value)

    # ask for a level the far end never reaches
    far = len(network.names) - 1
    result = solve(network, ramp(10e-12, 50e-12, True), np.full(far + 1, 0.9), 1e-9, [Event(far, 1.5 * VDD, 1), Event(far, 0.5 * VDD, 1)])
    print(f"crossings {result.crossings}")
    assert result.crossings[0] == [], f"crossings of an unreachable level: {result.crossings[0]}"
    assert len(result.crossings[1]) == 1, f"far end 50% crossings: {result.crossings[1]}"


def test_capacitance_at_matches_hand_assembly():
    breakpoints = np.array([0.0, 0.9, 1.8])
    constant = 1e-15 * np.array([[3.0, -0.5, 0.0], [-0.5, 4.0, -1.0], [0.0, -1.0, 5.0]])
    coupling = 1e-15 * np.array([0.2, 0.0, 0.0])
    varying = [
        # node c to ground, controlled by node c
        Varying(2, GROUND, 2, breakpoints, 1e-15 * np.array([1.0, 2.0, 4.0])),
        # node a to node b, controlled by node b
        Varying(0, 1, 1, breakpoints, 1e-15 * np.array([0.5, 1.5, 1.0])),
        # node b to the input, controlled by node a
        Varying(1, INPUT, 0, breakpoints, 1e-15 * np.array([3.0, 1.0, 2.0])),
    ]
    network = Network(["a", "b", "c"], constant, coupling, np.zeros((3, 3)), [], varying)
    network.check()

    # interpolate each item by hand in fF
    cases = {
        # shares 2/3 of the upper interval, 1/3 of the upper, 1/3 of the lower
        (0.3, 1.2, 1.5): (2.0 + (2 / 3) * (4.0 - 2.0), 1.5 + (1 / 3) * (1.0 - 1.5), 3.0 + (1 / 3) * (1.0 - 3.0)),
        # every control on a breakpoint
        (0.9, 1.8, 0.0): (1.0, 1.0, 1.0),
    }
    for voltage, (grounded, between, to_input) in cases.items():
        expected_matrix = 1e-15 * np.array(
            [
                [3.0 + between, -0.5 - between, 0.0],
                [-0.5 - between, 4.0 + between + to_input, -1.0],
                [0.0, -1.0, 5.0 + grounded],
            ]
        )
        expected_coupling = 1e-15 * np.array([0.2, to_input, 0.0])

        # assemble at the voltages
        matrix, measured_coupling = network.capacitance_at(np.array(voltage))
        print(f"at {voltage} V: matrix {matrix * 1e15} fF, coupling {measured_coupling * 1e15} fF")
        assert matrix == pytest.approx(expected_matrix, rel=1e-12, abs=1e-30), (
            f"at {voltage} V: matrix {matrix * 1e15} fF against {expected_matrix * 1e15} fF"
        )
        assert measured_coupling == pytest.approx(expected_coupling, rel=1e-12, abs=1e-30), (
            f"at {voltage} V: coupling {measured_coupling * 1e15} fF against {expected_coupling * 1e15} fF"
        )

    # check the constant parts stay
    assert np.array_equal(network.capacitance, constant), f"constant matrix became {network.capacitance * 1e15} fF"
    assert np.array_equal(network.input_coupling, coupling), f"constant coupling became {network.input_coupling * 1e15} fF"


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_flat_varying_capacitance_matches_the_constant_one(rising):
    resistance, capacitance = 10e3, 20e-15
    constant = resistor_stage(resistance, capacitance)
    flat = resistor_stage(resistance, 0.0)
    flat.varying = [Varying(0, GROUND, 0, np.array([0.0, 0.9, 1.8]), np.full(3, capacitance))]

    # solve both on one step
    direction = 1 if rising else -1
    shares = (20, 50, 80)
    events = [Event(0, share / 100 * VDD, direction) for share in shares]
    waveform = ramp(20e-12, 1e-15, rising)
    stop = 20e-12 + 10 * resistance * capacitance
    in_matrix = solve(constant, waveform, np.array([0.5]), stop, events)
    as_varying = solve(flat, waveform, np.array([0.5]), stop, events)

    # compare the crossings
    for share, matrix_times, varying_times in zip(shares, in_matrix.crossings, as_varying.crossings):
        assert len(matrix_times) == len(varying_times) == 1, f"{share}%: crossings {matrix_times} and {varying_times}"
        gap = abs(matrix_times[0] - varying_times[0])
        print(f"{share}%: {matrix_times[0] * 1e12:.5f} ps in the matrix, {varying_times[0] * 1e12:.5f} ps as varying, gap {gap * 1e15:.4f} fs")
        assert gap < 0.01e-12, f"{share}%: {matrix_times[0] * 1e12:.5f} ps against {varying_times[0] * 1e12:.5f} ps"


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_voltage_dependent_capacitance_by_charge_balance(rising):
    resistance = 10e3
    breakpoints = np.array([0.0, 0.9, 1.8])
    values = np.array([10e-15, 25e-15, 30e-15])
    network = resistor_stage(resistance, 0.0)
    network.varying = [Varying(0, GROUND, 0, breakpoints, values)]

    # integrate R C(x) / (VDD - x) from 0 when rising, R C(x) / x down from VDD when falling
    def elapsed(level: float) -> float:
        lower, upper = (0.0, level) if rising else (level, VDD)
        inner = [float(point) for point in breakpoints if lower < point < upper]

        def integrand(x: float) -> float:
            drop = VDD - x if rising else x
            return resistance * float(np.interp(x, breakpoints, values)) / drop

        return quad(integrand, lower, upper, points=inner or None)[0]

    delay_by_hand = elapsed(0.5 * VDD)
    transition_by_hand = abs(elapsed(0.8 * VDD) - elapsed(0.2 * VDD))

    # step the input with a 1 fs ramp
    direction = 1 if rising else -1
    levels = (0.5 * VDD, 0.2 * VDD, 0.8 * VDD)
    events = [Event(INPUT, 0.5 * VDD, direction)] + [Event(0, level, direction) for level in levels]
    stop = 20e-12 + 10 * resistance * float(np.max(values))
    result = solve(network, ramp(20e-12, 1e-15, rising), np.array([0.5]), stop, events)
    (edge,), (middle,), (low,), (high,) = result.crossings

    delay = middle - edge
    transition = abs(high - low)
    print(
        f"{'rise' if rising else 'fall'}: delay {delay * 1e12:.4f} ps against {delay_by_hand * 1e12:.4f} ps by hand, "
        f"20-80% {transition * 1e12:.4f} ps against {transition_by_hand * 1e12:.4f} ps by hand, "
        f"{result.evaluations} evaluations"
    )
    assert delay == pytest.approx(delay_by_hand, rel=5e-3), f"delay {delay * 1e12:.4f} ps against {delay_by_hand * 1e12:.4f} ps"
    assert transition == pytest.approx(transition_by_hand, rel=5e-3), (
        f"20-80% {transition * 1e12:.4f} ps against {transition_by_hand * 1e12:.4f} ps"
    )


def test_check_refuses_bad_varying_capacitances():
    breakpoints = np.array([0.0, 0.9, 1.8])
    values = np.full(3, 1e-15)

    # name nodes out of range
    for first, second, control in ((3, GROUND, 0), (0, 3, 0), (0, GROUND, 3), (0, GROUND, -3)):
        item = Varying(first, second, control, breakpoints, values)
        network = Network(["a", "b", "c"], 1e-15 * np.eye(3), np.zeros(3), np.zeros((3, 3)), [], [item])
        with pytest.raises(SolveError, match="outside 0 to 2") as failure:
            network.check()
        print(f"({first}, {second}, {control}): {failure.value}")

    # leave a node with only a zero capacitance
    network = resistor_stage(10e3, 0.0)
    network.varying = [Varying(0, GROUND, 0, breakpoints, np.zeros(3))]
    network.check()
    with pytest.raises(SolveError, match="not positive definite") as failure:
        network.check(at=np.array([0.5]))
    print(f"check at 0.5 V: {failure.value}")

    # solve from the same network
    with pytest.raises(SolveError, match="not positive definite") as failure:
        solve(network, ramp(20e-12, 1e-15, True), np.array([0.5]), 1e-9, [])
    print(f"solve: {failure.value}")


@pytest.mark.parametrize(
    "upper, share, passes",
    [(-1e-15, 1e-14, True), (-1e-15, 0.99e-12, True), (0.0, 1e-12, True), (-1e-15, 1.01e-12, False)],
    ids=["far under", "just under", "at the limit", "just past"],
)
def test_check_holds_the_capacitance_symmetry_to_its_limit(upper, share, passes):
    # the two off-diagonal terms differ by a share of the largest entry, 4 fF
    largest = 4e-15
    lower = upper + share * largest
    capacitance = np.array([[largest, upper], [lower, largest]])
    network = Network(["a", "b"], capacitance, np.zeros(2), np.zeros((2, 2)), [])
    print(f"off-diagonal terms differ by {abs(lower - upper):.4g} F, {abs(lower - upper) / largest:.4g} of the largest entry")
    if passes:
        network.check()
        return
    with pytest.raises(SolveError, match=r"not symmetric \(largest difference 4.04e-27 F\)"):
        network.check()


@pytest.mark.parametrize(
    ("first", "second", "control"),
    [(GROUND, 0, 0), (INPUT, 0, 0), (0, GROUND, GROUND), (0, GROUND, INPUT)],
    ids=["ground_first", "input_first", "ground_control", "input_control"],
)
def test_check_refuses_ground_or_input_where_a_node_is_needed(first, second, control):
    item = Varying(first, second, control, np.array([0.0, 0.9, 1.8]), 1e-15 * np.array([1.0, 2.0, 3.0]))
    network = Network(["a", "b", "c"], 1e-15 * np.eye(3), np.zeros(3), np.zeros((3, 3)), [], [item])

    # assemble at distinct node voltages, then check
    with pytest.raises(SolveError) as assembly:
        network.capacitance_at(np.array([0.3, 0.6, 1.5]))
    print(f"({first}, {second}, {control}) assembled: {assembly.value}")
    with pytest.raises(SolveError) as checked:
        network.check()
    print(f"({first}, {second}, {control}) checked: {checked.value}")


@pytest.mark.parametrize(
    ("voltages", "values"),
    [
        ([0.0, 0.9, 1.8], [1e-15, np.nan, 3e-15]),
        ([1.8, 0.9, 0.0], [1e-15, 2e-15, 3e-15]),
        ([0.0, 0.9, 1.8], [1e-15, 2e-15]),
    ],
    ids=["nan_value", "voltages_not_increasing", "lengths_differ"],
)
def test_check_refuses_garbled_varying_arrays(voltages, values):
    item = Varying(0, GROUND, 0, np.array(voltages), np.array(values))
    network = Network(["a"], 1e-15 * np.eye(1), np.zeros(1), np.zeros((1, 1)), [], [item])

    with pytest.raises(SolveError) as failure:
        network.check(at=np.array([0.9]))
    print(f"voltages {voltages}, values {values}: {failure.value}")


def test_jacobian_with_varying_capacitances_matches_finite_difference():
    network = two_stage(receiver=True)
    size = len(network.names)
    breakpoints = np.array([0.0, 0.45, 0.9, 1.35, 1.8])

    # add a varying coupling and a varying ground capacitance of unequal weights
    network.varying = [
        Varying(0, INPUT, 0, breakpoints, 1e-15 * np.array([0.4, 0.9, 0.3, 0.7, 0.5])),
        Varying(1, 0, 1, breakpoints, 1e-15 * np.array([0.8, 0.2, 0.6, 0.1, 0.9])),
        Varying(size - 1, GROUND, size - 1, breakpoints, 1e-15 * np.array([2.0, 3.5, 1.0, 2.5, 3.0])),
    ]

    # compare at a point inside the breakpoints with a central difference
    state = np.linspace(0.2, 1.6, size)
    slope = 2e10
    exact = rate_jacobian(network, state, 0.7, slope)
    step = 1e-7
    numeric = np.zeros_like(exact)
    for column in range(size):
        shift = np.zeros(size)
        shift[column] = step
        numeric[:, column] = (rates(network, state + shift, 0.7, slope) - rates(network, state - shift, 0.7, slope)) / (2 * step)
    worst = np.max(np.abs(exact - numeric)) / np.max(np.abs(numeric))
    print(f"largest difference {worst:.2e} of the largest entry")
    assert worst < 1e-5


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_input_sample_on_the_level_crosses_once(rising):
    # ramp the input from its rail onto the level at a sample at 30 ps, then on to the other rail
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    waveform = Waveform(np.array([0.0, 10e-12, 30e-12, 40e-12]), np.array([low, low, 0.5 * VDD, high]))
    event = Event(INPUT, 0.5 * VDD, 1 if rising else -1)

    crossings = waveform_crossings(waveform, event, 0.0, 40e-12)
    print(f"{'rise' if rising else 'fall'}: crossings {crossings}")
    assert len(crossings) == 1, f"crossings {crossings} where one at 30 ps was expected"
    assert crossings[0] == pytest.approx(30e-12, rel=1e-12), f"crossing at {crossings[0]:.6g} s"


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_step_end_on_the_level_crosses_once(rising):
    # end a step on the level at 30 ps, each step's dense output straight between its ends
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    steps = np.array([0.0, 10e-12, 30e-12, 40e-12])
    states = np.array([[low, low, 0.5 * VDD, high]])

    def straight(t):
        return np.array([np.interp(t, steps, states[0])])

    crossings = state_crossings(steps, states, [straight] * (steps.size - 1), Event(0, 0.5 * VDD, 1 if rising else -1))
    print(f"{'rise' if rising else 'fall'}: crossings {crossings}")
    assert len(crossings) == 1, f"crossings {crossings} where one at 30 ps was expected"
    assert crossings[0] == pytest.approx(30e-12, rel=1e-12), f"crossing at {crossings[0]:.6g} s"


def test_solve_stops_at_its_evaluation_limit():
    # A gyrator between two capacitors rings without loss, so Radau keeps its steps
    # short for as long as it runs, and a microsecond of it needs many times the limit.
    capacitance = 1e-15 * np.diag([1.5, 1.0])
    conductance = 1e-4 * np.array([[0.0, 1.0], [-1.0, 0.0]])
    network = Network(["first", "second"], capacitance, np.array([0.5e-15, 0.0]), conductance, [])

    # kick the ring with one input edge
    began = clock.perf_counter()
    with pytest.raises(SolveError, match=f"passed {EVALUATION_LIMIT} right-hand side evaluations") as failure:
        solve(network, ramp(10e-12, 10e-12, True), np.zeros(2), 1e-6, [])
    print(f"{failure.value}, after {clock.perf_counter() - began:.2f} s")

    # name the time reached inside the last interval
    reached = re.search(r"at (\S+) s, in the interval from 2e-11 s to 1e-06 s$", str(failure.value))
    assert reached, f"no time in the last interval in: {failure.value}"
    assert 20e-12 < float(reached.group(1)) < 1e-6, f"time reached {reached.group(1)} s"


def driven_ladder(segments: int = 3, resistance: float = 10e3, capacitance: float = 30e-15) -> tuple[Network, np.ndarray, np.ndarray]:
    """A linear RC ladder whose first resistor joins the input to node 0; returns the network and its A and B of dv/dt = A v + B u."""
    segment = resistance / segments
    reach = np.array([-2 * VDD, 2 * VDD])
    resistor = Bilinear(NAMES, (reach, reach.copy()), (reach[:, None] - reach[None, :]) / segment)
    conductance = np.zeros((segments, segments))
    for near in range(segments - 1):
        conductance[near : near + 2, near : near + 2] += np.array([[1.0, -1.0], [-1.0, 1.0]]) / segment
    matrix = np.diag(np.full(segments, capacitance / segments))
    network = Network([f"ladder{node}" for node in range(segments)], matrix, np.zeros(segments), conductance, [TableSource(resistor, (INPUT, 0), 0)])

    # write the same equations by hand
    drive = np.zeros(segments)
    drive[0] = 1 / segment
    inverse = np.linalg.inv(matrix)
    return network, -inverse @ (conductance + np.diag(drive)), inverse @ drive


def exact_linear(system: np.ndarray, drive: np.ndarray, waveform: Waveform, state: np.ndarray, times: np.ndarray) -> np.ndarray:
    """States of dv/dt = A v + B u(t) at sorted times, u piecewise linear, by the matrix exponential of each stretch."""
    size = state.size

    # carry v, u and du/dt, which is constant within each sample interval
    augmented = np.zeros((size + 2, size + 2))
    augmented[:size, :size] = system
    augmented[:size, size] = drive
    augmented[size, size + 1] = 1.0
    marks = np.unique(np.concatenate([waveform.time[(waveform.time > times[0]) & (waveform.time < times[-1])], times]))
    carried = np.concatenate([state, [float(waveform.value(marks[0])), float(waveform.slope(marks[0]))]])
    found = {float(marks[0]): carried[:size].copy()}
    for low, high in zip(marks[:-1], marks[1:]):
        carried = expm(augmented * (high - low)) @ carried
        carried[size + 1] = float(waveform.slope(high))
        found[float(high)] = carried[:size].copy()
    return np.array([found[float(time)] for time in times]).T


def test_a_linear_rc_ladder_follows_its_exact_solution():
    network, system, drive = driven_ladder()
    waveform = Waveform(np.array([0.0, 10e-12, 60e-12, 80e-12, 400e-12]), np.array([0.0, 0.0, VDD, 0.9 * VDD, 0.9 * VDD]))
    result = solve(network, waveform, np.zeros(3), 2e-9, [Event(2, 0.5 * VDD, 1)])

    # compare the dense output at many times, and the step ends, with the exact states
    times = np.linspace(0.0, 2e-9, 401)
    exact = exact_linear(system, drive, waveform, np.zeros(3), times)
    solved = result.solution(times)
    dense_error = float(np.max(np.abs(solved - exact)))
    steps = np.asarray(result.solution.ts)
    step_error = float(np.max(np.abs(result.solution(steps) - exact_linear(system, drive, waveform, np.zeros(3), steps))))
    bound = 2 * (ATOL + RTOL * VDD)
    print(f"{steps.size - 1} steps, {result.evaluations} evaluations: largest error {dense_error * 1e6:.2f} uV on the dense output, {step_error * 1e6:.2f} uV at step ends, bound {bound * 1e6:.0f} uV")
    assert solved.shape == (3, times.size), f"dense output of shape {solved.shape}"
    assert np.asarray(result.solution(1e-9)).shape == (3,), "one time gives one state"
    assert dense_error < bound, f"dense output off by {dense_error * 1e6:.2f} uV"
    assert step_error < bound, f"step ends off by {step_error * 1e6:.2f} uV"

    # time the far node's half swing against the exact one
    (crossing,) = result.crossings[0]
    exact_crossing = brentq(lambda t: exact_linear(system, drive, waveform, np.zeros(3), np.array([0.0, t]))[2, 1] - 0.5 * VDD, 60e-12, 2e-9, xtol=1e-18)
    print(f"far node at half swing {crossing * 1e12:.4f} ps, exactly {exact_crossing * 1e12:.4f} ps")
    assert abs(crossing - exact_crossing) < 0.1e-12, f"crossing {crossing * 1e12:.4f} ps against {exact_crossing * 1e12:.4f} ps"


def test_steps_end_on_every_sample_time_without_a_restart():
    network, _, _ = driven_ladder()
    events = [Event(2, share * VDD, 1) for share in (0.2, 0.5, 0.8)]

    # Samples on the straight ramp and on the flat tail leave the input unchanged,
    # so each may cost the step it cuts, and no more.
    plain = Waveform(np.array([0.0, 10e-12, 60e-12]), np.array([0.0, 0.0, VDD]))
    extra = np.array([13e-12, 31e-12, 47e-12, 150e-12, 777e-12, 1.3e-9])
    time = np.concatenate([plain.time, extra])
    sampled = Waveform(np.sort(time), plain.value(np.sort(time)))
    first = solve(network, plain, np.zeros(3), 2e-9, events)
    second = solve(network, sampled, np.zeros(3), 2e-9, events)

    # find every sample time among the step ends
    steps = np.asarray(second.solution.ts)
    missing = [float(sample) for sample in sampled.time[1:] if sample not in steps]
    added = (steps.size - 1) - (np.asarray(first.solution.ts).size - 1)
    print(f"{np.asarray(first.solution.ts).size - 1} steps with 3 samples, {steps.size - 1} with {sampled.time.size}: {added} more; sample times not ending a step: {missing}")
    assert not missing, f"sample times {missing} end no step"
    assert added <= 2 * extra.size, f"{added} more steps for {extra.size} samples that change nothing"

    # compare the crossings
    for share, plain_times, sampled_times in zip((20, 50, 80), first.crossings, second.crossings):
        gap = abs(plain_times[0] - sampled_times[0])
        print(f"far end {share}%: {plain_times[0] * 1e12:.4f} ps against {sampled_times[0] * 1e12:.4f} ps, gap {gap * 1e15:.3f} fs")
        assert gap < 0.01e-12, f"far end {share}% moved by {gap * 1e15:.3f} fs"


def test_solve_fails_just_past_its_evaluation_limit(monkeypatch):
    network, _, _ = driven_ladder()
    waveform = Waveform(np.array([0.0, 10e-12, 60e-12]), np.array([0.0, 0.0, VDD]))
    needed = solve(network, waveform, np.zeros(3), 1e-9, []).evaluations

    # allow exactly what the solve takes, then one evaluation less
    monkeypatch.setattr("zarc.csm.solve.EVALUATION_LIMIT", needed)
    at_limit = solve(network, waveform, np.zeros(3), 1e-9, [])
    print(f"limit {needed}: solved with {at_limit.evaluations} evaluations")
    assert at_limit.evaluations == needed
    monkeypatch.setattr("zarc.csm.solve.EVALUATION_LIMIT", needed - 1)
    with pytest.raises(SolveError, match=f"passed {needed - 1} right-hand side evaluations") as failure:
        solve(network, waveform, np.zeros(3), 1e-9, [])
    print(f"limit {needed - 1}: {failure.value}")


def dense_rates(network: Network, state: np.ndarray, u: float, slope: float) -> np.ndarray:
    """dv/dt assembled by hand: each table read alone, each capacitance interpolated, the full matrix solved."""
    size = len(network.names)
    total = -network.conductance @ state
    for source in network.sources:
        first, second = source.controls
        x = u if first == INPUT else state[first]
        y = u if second == INPUT else state[second]
        total[source.node] += source.table.evaluate(x, y)[0]
    matrix = network.capacitance.copy()
    coupling = network.input_coupling.copy()
    for item in network.varying:
        value = float(np.interp(state[item.control], item.voltages, item.values))
        matrix[item.first, item.first] += value
        if item.second == INPUT:
            coupling[item.first] += value
        elif item.second != GROUND:
            matrix[item.second, item.second] += value
            matrix[item.first, item.second] -= value
            matrix[item.second, item.first] -= value
    assert matrix.shape == (size, size)
    return np.linalg.solve(matrix, coupling * slope + total)


@pytest.mark.parametrize("reach", [1, 2], ids=["tridiagonal", "banded"])
def test_rates_match_a_dense_assembly_by_hand(reach):
    network = two_stage(segments=6, receiver=True)
    size = len(network.names)
    breakpoints = np.array([0.0, 0.45, 0.9, 1.35, 1.8])

    # couple to the input, across one node or two, and to ground
    network.varying = [
        Varying(0, INPUT, 0, breakpoints, 1e-15 * np.array([0.4, 0.9, 0.3, 0.7, 0.5])),
        Varying(1, 1 + reach, 1, breakpoints, 1e-15 * np.array([0.8, 0.2, 0.6, 0.1, 0.9])),
        Varying(size - 1, GROUND, size - 1, breakpoints, 1e-15 * np.array([2.0, 3.5, 1.0, 2.5, 3.0])),
    ]

    # read inside, on and outside the breakpoints and the table grid
    state = np.linspace(-0.5, 2.3, size)
    state[2] = 0.9
    for u, slope in ((0.7, 2e10), (-0.1, -3e10), (1.9, 0.0)):
        found = rates(network, state, u, slope)
        expected = dense_rates(network, state, u, slope)
        worst = float(np.max(np.abs(found - expected)) / np.max(np.abs(expected)))
        print(f"matrix of bandwidth {network.plan().band}, u {u} V, slope {slope:.0e} V/s: largest difference {worst:.2e} of the largest rate")
        assert network.plan().band == reach, f"bandwidth {network.plan().band} where the capacitances reach {reach}"
        assert worst < 1e-12, f"rates differ by {worst:.2e} of the largest"


class ShiftedTable(Bilinear):
    """A table read its own way: its bilinear lookup plus a fixed 2 uA, with a gradient of its own."""

    def evaluate(self, x: float, y: float) -> tuple[float, float, float]:
        value, along_x, along_y = super().evaluate(x, y)
        return value + 2e-6, along_x + 1e-6, along_y - 3e-6


def test_a_table_that_reads_its_own_way_is_read_through_it():
    plain = two_stage(segments=4)
    table = plain.sources[1].table
    shifted = two_stage(segments=4)
    shifted.sources[1] = TableSource(ShiftedTable(table.names, table.axes, table.values), (0, 1), 1)

    # compare currents and Jacobians at one state
    state = np.linspace(0.2, 1.6, len(plain.names))
    (plain_total, plain_jacobian), (shifted_total, shifted_jacobian) = plain.currents(state, 0.7), shifted.currents(state, 0.7)
    current = shifted_total - plain_total
    gradient = shifted_jacobian - plain_jacobian
    print(f"current added {current[:3]} A, gradient added to node 1 {gradient[1, :3]} A/V")
    assert current == pytest.approx([0.0, 2e-6] + [0.0] * (state.size - 2), abs=1e-18)
    assert gradient[1, :2] == pytest.approx([1e-6, -3e-6], abs=1e-18)
    assert np.count_nonzero(gradient) == 2, f"gradient changed at {np.argwhere(gradient).tolist()}"
