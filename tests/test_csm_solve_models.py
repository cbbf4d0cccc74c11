"""Stage delays of the stage solver against scipy's Radau."""

import time as clock

import numpy as np
import pytest
from conftest import tt_model_decks
from scipy.integrate import OdeSolution, solve_ivp

from zarc.cells import load_cells
from zarc.csm import model as model_module
from zarc.csm.clocked import ClockedModel
from zarc.csm.model import LadderLoad
from zarc.csm.solve import (
    ATOL,
    EVALUATION_LIMIT,
    INPUT,
    RTOL,
    Solution,
    SolveError,
    Waveform,
    check_events,
    dc_start,
    rate_jacobian,
    rates,
    state_crossings,
    waveform_crossings,
)
from zarc.kit import load_kit, read_kit_arc
from zarc.stimulus import full_ramp
from zarc.wire.ladder import ladder

# the seven models' decks start in the early runs
EARLY_DECKS = {"tt_models": tt_model_decks}

ARCS = [
    ("sky130_fd_sc_hd__dlclkp_1", "CLK_to_GCLK"),
    ("sky130_fd_sc_hd__dlclkp_4", "CLK_to_GCLK"),
    ("sky130_fd_sc_hd__sdlclkp_2", "CLK_to_GCLK"),
    ("sky130_fd_sc_hd__dlxbn_1", "D_to_Q"),
    ("sky130_fd_sc_hd__dlxbn_1", "D_to_Q_N"),
    ("sky130_fd_sc_hd__dfrtp_2", "CLK_to_Q"),
    ("sky130_fd_sc_hd__dfxtp_4", "CLK_to_Q"),
]

# every case drives a 200 um li1 wire, the slowest far end of the wire classes,
# into the clock pin of dlclkp_1
RECEIVER = ("sky130_fd_sc_hd__dlclkp_1", "CLK_to_GCLK")
WIRE = ("resistive", 200.0, 16)

# the input ramp starts here, and the solve runs this long after it ends
START = 50e-12  # s
SETTLE = 3e-9  # s

LIMIT = 0.1e-12  # s


def radau_by_interval(network, waveform, guess, stop, events, rtol=RTOL, atol=ATOL) -> Solution:
    """The stage solver before its speed-up: scipy's Radau on each sample interval of the input, each starting with the last step before."""
    began = clock.perf_counter()
    network.check()
    check_events(network, events)
    start = float(waveform.time[0])
    if not stop > start:
        raise SolveError(f"stop {stop:.6g} s is not after the waveform's start {start:.6g} s")
    state = dc_start(network, float(waveform.value(start)), guess)
    network.check(at=state)

    # integrate each sample interval on its own
    inner = waveform.time[(waveform.time > start) & (waveform.time < stop)]
    edges = np.concatenate(([start], inner, [stop]))
    steps, states, interpolants, evaluations, last = [np.array([start])], [state[:, None]], [], 0, None
    for low, high in zip(edges[:-1], edges[1:]):
        level, slope = float(waveform.value(low)), float(waveform.slope(low))

        def derivative(t, v, level=level, slope=slope, low=low, high=high):
            nonlocal evaluations
            evaluations += 1
            if evaluations > EVALUATION_LIMIT:
                raise SolveError(f"integration passed {EVALUATION_LIMIT} right-hand side evaluations at {t:.6g} s, in the interval from {low:.6g} s to {high:.6g} s")
            return rates(network, v, level + slope * (t - low), slope)

        def jacobian(t, v, level=level, slope=slope, low=low):
            return rate_jacobian(network, v, level + slope * (t - low), slope)

        first_step = None if last is None else min(last, high - low)
        result = solve_ivp(derivative, (low, high), state, method="Radau", dense_output=True, jac=jacobian, rtol=rtol, atol=atol, first_step=first_step)
        if result.status < 0 or not np.all(np.isfinite(result.y)):
            raise SolveError(f"integration from {low:.6g} s to {high:.6g} s failed: {result.message}")
        steps.append(result.t[1:])
        states.append(result.y[:, 1:])
        interpolants.extend(result.sol.interpolants)
        state = result.y[:, -1]
        last = float(result.t[-1] - result.t[-2])

    # join the intervals and find the crossings
    steps = np.concatenate(steps)
    states = np.concatenate(states, axis=1)
    crossings = []
    for event in events:
        if event.node == INPUT:
            crossings.append(waveform_crossings(waveform, event, start, stop))
        else:
            crossings.append(state_crossings(steps, states, interpolants, event))
    return Solution(crossings, OdeSolution(steps, interpolants), evaluations, clock.perf_counter() - began)


@pytest.mark.parametrize(("cell", "arc"), ARCS, ids=[f"{cell.removeprefix('sky130_fd_sc_hd__')}-{arc}" for cell, arc in ARCS])
def test_the_stage_delay_matches_scipys_radau_on_each_arc(tt_models, monkeypatch, cell, arc):
    kit = load_kit("sky130hd", "tt")
    thresholds = kit.thresholds()
    model = tt_models(cell, arc)
    described = next(item for item in load_cells()[cell].arcs if item.name == arc)

    # ramp the input at the middle slew of the kit's index
    slews = read_kit_arc(kit, cell, described.pin, described.related_pin).input_slews
    slew = slews[len(slews) // 2]
    clocked = isinstance(model, ClockedModel)
    input_edge = model.clock_edge if clocked else "rise"
    low, high = (0.0, model.vdd) if input_edge == "rise" else (model.vdd, 0.0)
    ramp = full_ramp(slew, thresholds, input_edge) * 1e-9
    waveform = Waveform(np.array([0.0, START, START + ramp]), np.array([low, low, high]))

    # drive the wire into the receiver
    wire_class, length, segments = WIRE
    load = LadderLoad(ladder(kit.technology_lef, wire_class, length, segments), tt_models(*RECEIVER))
    output_edge = "rise" if clocked else None
    stop = START + ramp + SETTLE

    # solve with the stage solver, then with scipy's Radau in its place
    fast = model.solve_point(input_edge, waveform, stop, load, thresholds, output_edge)
    monkeypatch.setattr(model_module, "solve", radau_by_interval)
    reference = model.solve_point(input_edge, waveform, stop, load, thresholds, output_edge)
    assert not fast.failed, fast.failure
    assert not reference.failed, reference.failure

    difference = fast.stage_delay - reference.stage_delay
    print(
        f"{cell} {arc}, {input_edge} input of slew {slew * 1e3:.1f} ps into {length:g} um of {wire_class} wire: "
        f"stage delay {fast.stage_delay * 1e12:.4f} ps against {reference.stage_delay * 1e12:.4f} ps by scipy's Radau, "
        f"difference {difference * 1e15:+.2f} fs; far slew {fast.far_slew * 1e12:.4f} ps against {reference.far_slew * 1e12:.4f} ps; "
        f"{fast.seconds * 1e3:.1f} ms against {reference.seconds * 1e3:.1f} ms"
    )
    assert abs(difference) <= LIMIT, f"stage delay {fast.stage_delay * 1e12:.4f} ps against {reference.stage_delay * 1e12:.4f} ps"
