"""Tests of the capacitance fit."""

from dataclasses import replace

import numpy as np
import pytest

from zarc.csm.fit import BREAKPOINTS, EDGES, Capacitances, FitError, FittingPoint, Ramp, fit_capacitances, hats
from zarc.csm.model import CsmModel, LumpedLoad
from zarc.csm.solve import Bilinear, Waveform, solve
from zarc.csm.tables import AXES, grid

VDD = 1.8
BREAKPOINT_VOLTS = VDD * np.linspace(0.0, 1.0, BREAKPOINTS)

# sampling of the fitting points in s: a lead before the ramp, and a settling time
# of more than ten time constants of either node after it
STEP = 1e-12
LEAD = 20e-12
SETTLE = 0.8e-9

# fitting ramps in ns and loads in pF, three of each
SLEWS = (0.04, 0.1, 0.25)
LOADS = (0.002, 0.006, 0.02)

# a weak first stage and a strong second stage, in S
STRENGTHS = (0.1e-3, 0.4e-3)

STAGES = [
    {"kind": "inverter", "input": "A", "output": "a_n1", "held": {}},
    {"kind": "inverter", "input": "a_n1", "output": "Y", "held": {}},
]

# names of the capacitances in the order of Capacitances.as_list
NAMES = ("input", "miller0", "miller1", "node0", "output")


def flat(farads: float) -> tuple[float, ...]:
    """Equal weights at every breakpoint: a constant capacitance."""
    return (farads,) * BREAKPOINTS


def constant(pin: float, miller: tuple[float, float], node: float, output: float) -> Capacitances:
    """Constant capacitances of a two-stage chain in F."""
    return Capacitances(flat(pin), (flat(miller[0]), flat(miller[1])), (flat(node),), flat(output), tuple(BREAKPOINT_VOLTS))


# every capacitance different, and the fall edge's apart from the rise edge's
KNOWN = {
    "rise": constant(1.1e-15, (0.4e-15, 0.7e-15), 2.3e-15, 3.6e-15),
    "fall": constant(1.3e-15, (0.5e-15, 0.9e-15), 1.9e-15, 4.2e-15),
}


def inverter(strength: float) -> Bilinear:
    """Inverter-like table on the grid of vdd: a conductance to vdd while the input is low, to ground while it is high."""
    axis = grid(VDD)

    # The switch spreads over half a volt, so the table current changes slowly
    # enough for rates taken from samples 1 ps apart.
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    pull_down = 0.5 * (1 + np.tanh((vin - VDD / 2) / 0.25))
    return Bilinear(AXES, (axis, axis.copy()), strength * ((VDD - vout) * (1 - pull_down) - vout * pull_down))


def fitting_point(model: CsmModel, ramp: Ramp, edge: str) -> FittingPoint:
    """One edge of a ramp into a lumped load, solved on the model's own network and sampled every STEP."""
    end = LEAD + ramp.slew * 1e-9
    time = np.arange(round((end + SETTLE) / STEP) + 1) * STEP
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    waveform = Waveform(np.array([0.0, LEAD, end, time[-1]]), np.array([low, low, high, high]))

    # solve the chain into the load
    network, guess, _ = model.network(edge, LumpedLoad(ramp.load * 1e-12))
    states = solve(network, waveform, guess, float(time[-1]), []).solution(time)
    voltage = waveform.value(time)

    # draw the input pin's current
    values = model.capacitances[edge]
    input_rate, first_rate = np.gradient(voltage, time), np.gradient(states[0], time)
    current = values.input[0] * input_rate + values.miller[0][0] * (input_rate - first_rate)
    return FittingPoint(ramp, edge, time, voltage, [states[0], states[1]], current)


@pytest.fixture(scope="module")
def chain():
    """A two-stage model of known capacitances and its fitting points of both edges."""
    model = CsmModel("nocell", "noarc", "tt", VDD, STAGES, [inverter(strength) for strength in STRENGTHS], KNOWN, False)
    points = [fitting_point(model, Ramp(slew, load), edge) for slew in SLEWS for load in LOADS for edge in EDGES]
    return model, points


def test_hats_sum_to_one_and_split_linearly():
    breakpoints = np.array(BREAKPOINT_VOLTS)

    # sum the weights from below the range to above it
    voltage = np.linspace(-0.5, 2.3, 113)
    total = hats(voltage, breakpoints).sum(axis=1)
    assert np.allclose(total, 1.0, rtol=0, atol=1e-12), f"weight sums from {total.min():.15f} to {total.max():.15f}"

    # place each voltage on a breakpoint
    on = hats(breakpoints, breakpoints)
    assert np.array_equal(on, np.eye(BREAKPOINTS)), f"weights at the breakpoints:\n{on}"

    # split between breakpoints and hold outside them
    cases = {
        # a third of the way from 0.45 to 0.9 V
        0.6: [0.0, 2 / 3, 1 / 3, 0.0, 0.0],
        # seven ninths of the way from 1.35 to 1.8 V
        1.7: [0.0, 0.0, 0.0, 2 / 9, 7 / 9],
        # below 0 V and above vdd
        -0.3: [1.0, 0.0, 0.0, 0.0, 0.0],
        2.1: [0.0, 0.0, 0.0, 0.0, 1.0],
    }
    for volts, expected in cases.items():
        measured = hats(np.array([volts]), breakpoints)[0]
        print(f"weights at {volts} V: {measured}, by hand {expected}")
        assert measured == pytest.approx(expected, abs=1e-12), f"weights at {volts} V: {measured} against {expected}"


def test_fit_recovers_known_capacitances(chain):
    model, points = chain
    found = fit_capacitances(points, model.tables, len(model.stages))

    # Every node swings from rail to rail in every point, so samples of each node
    # fall in the neighbourhood of all five breakpoints, and every weight of every
    # capacitance is compared.
    worst = 0.0
    for edge in EDGES:
        fitted, known = found[edge], KNOWN[edge]
        assert fitted.breakpoints == pytest.approx(known.breakpoints, abs=1e-12), f"{edge} breakpoints {fitted.breakpoints}"
        shapes = (len(fitted.miller), len(fitted.node))
        assert shapes == (2, 1), f"{edge}: {shapes[0]} couplings and {shapes[1]} inner nodes"
        errors = (np.array(fitted.as_list()) - np.array(known.as_list())) / np.array(known.as_list())
        for number, name in enumerate(NAMES):
            weights = errors[number * BREAKPOINTS : (number + 1) * BREAKPOINTS]
            print(f"{edge} {name}: weight errors {np.array2string(100 * weights, precision=3)} %")
        position = int(np.argmax(np.abs(errors)))
        message = f"{edge} {NAMES[position // BREAKPOINTS]} weight {position % BREAKPOINTS}: error {100 * errors[position]:.3f}%"
        assert abs(errors[position]) < 0.02, message
        worst = max(worst, abs(errors[position]))
    print(f"largest error {100 * worst:.3f}%")


def test_fit_refuses_points_it_cannot_use(chain):
    model, points = chain
    tables, count = model.tables, len(model.stages)
    first = points[0]

    # offer a stage-case waveform in place of a ramp
    staged = replace(first, ramp=Waveform(first.time, first.input))
    with pytest.raises(FitError, match="only ramps") as failure:
        fit_capacitances([staged] + points[1:], tables, count)

    # The message carries the whole point, so only its head is shown.
    print(str(failure.value)[:80])

    # drop a path node
    short = replace(first, nodes=first.nodes[:1])
    with pytest.raises(FitError, match="1 path nodes") as failure:
        fit_capacitances([short] + points[1:], tables, count)
    print(failure.value)

    # give one table for two stages
    with pytest.raises(FitError, match="1 tables for 2 stages") as failure:
        fit_capacitances(points, tables[:1], count)
    print(failure.value)

    # keep a single point of the fall edge
    rises = [point for point in points if point.edge == "rise"]
    falls = [point for point in points if point.edge == "fall"]
    with pytest.raises(FitError, match="fall edge has 1 fitting points") as failure:
        fit_capacitances(rises + falls[:1], tables, count)
    print(failure.value)


def test_fit_refuses_a_capacitance_without_samples(chain):
    model, points = chain

    # Holding the output at 0 V leaves the output's weights and all but the first
    # weight of the last coupling out of every row.
    still = [replace(point, nodes=[point.nodes[0], np.zeros_like(point.nodes[1])]) for point in points]
    with pytest.raises(FitError, match="rank") as failure:
        fit_capacitances(still, model.tables, len(model.stages))
    print(failure.value)


def test_fit_refuses_no_points(chain):
    model, _ = chain
    with pytest.raises(FitError, match="no fitting point"):
        fit_capacitances([], model.tables, len(model.stages))


def test_fit_of_an_undriven_input_leaves_its_capacitance_at_zero(chain):
    model, points = chain

    # drop the input's current
    undriven = [replace(point, input_current=np.zeros_like(point.time)) for point in points]
    found = fit_capacitances(undriven, model.tables, len(model.stages), driven=False)

    # compare every capacitance but the input's
    for edge in EDGES:
        fitted, known = found[edge], KNOWN[edge]
        assert fitted.input == (0.0,) * BREAKPOINTS, f"{edge} input weights {fitted.input}"
        coupled, expected = np.array(fitted.as_list())[BREAKPOINTS:], np.array(known.as_list())[BREAKPOINTS:]
        errors = (coupled - expected) / expected
        for number, name in enumerate(NAMES[1:]):
            weights = errors[number * BREAKPOINTS : (number + 1) * BREAKPOINTS]
            print(f"{edge} {name}: weight errors {np.array2string(100 * weights, precision=3)} %")
        position = int(np.argmax(np.abs(errors)))
        assert abs(errors[position]) < 0.02, f"{edge} {NAMES[1 + position // BREAKPOINTS]} weight {position % BREAKPOINTS}: error {100 * errors[position]:.3f}%"


def test_fit_takes_its_breakpoints_from_vdd_where_given(chain):
    model, points = chain

    # push each input past its rail
    overshot = []
    for point in points:
        input_voltage = point.input.copy()
        input_voltage[np.argmin(np.abs(point.time - LEAD - point.ramp.slew * 1e-9)) + 1] += 0.2 if point.edge == "rise" else -0.2
        overshot.append(replace(point, input=input_voltage))
    peak = float(np.max(np.abs(overshot[0].input)))
    print(f"first point's input peaks at {peak:.3f} V")
    assert peak > VDD

    # fit with and without vdd
    found = fit_capacitances(overshot, model.tables, len(model.stages), vdd=VDD)
    expected = tuple(float(volts) for volts in VDD * np.linspace(0.0, 1.0, BREAKPOINTS))
    for edge in EDGES:
        print(f"{edge} breakpoints with vdd given: {found[edge].breakpoints}")
        assert found[edge].breakpoints == expected, f"{edge} breakpoints {found[edge].breakpoints} against {expected}"
    unset = fit_capacitances(overshot, model.tables, len(model.stages))
    print(f"breakpoints from the swing: {unset['rise'].breakpoints}")
    assert unset["rise"].breakpoints[-1] == pytest.approx(peak, abs=1e-12), f"breakpoints {unset['rise'].breakpoints} from a {peak:.3f} V swing"
