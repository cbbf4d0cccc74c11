"""Tests of the current-source model build in ngspice."""

from pathlib import Path

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.csm.build import build_models, model_path
from zarc.csm.fit import fitting_deck, fitting_ramps
from zarc.csm.model import CsmModel, LumpedLoad
from zarc.csm.solve import INPUT, Event, Waveform, solve
from zarc.csm.stages import chain, read_subcircuit
from zarc.csm.tables import table_deck
from zarc.kit import load_kit, read_kit_arc
from zarc.liberty import figures, stimulus
from zarc.runner import Deck
from zarc.stimulus import Schedule

CELL = "sky130_fd_sc_hd__dlclkp_1"

# the fitted pin must hold the charge that ngspice draws through the pin over a swing
PIN_TOLERANCE = 0.10


def model_decks(build: Path) -> list[Deck]:
    """The decks that the model build runs for dlclkp_1, its tables and its fitting ramps, and the capacitance deck."""
    kit = load_kit("sky130hd", "tt")
    cell = load_cells()[CELL]
    arc = cell.arcs[0]
    subcircuit = read_subcircuit(kit.netlist, cell.name)
    stages = chain(subcircuit, cell, arc)
    kit_arc = read_kit_arc(kit, CELL, arc.pin, arc.related_pin)
    decks = [table_deck(kit, cell, arc, subcircuit, stages, stage, build / "netlists" / kit.corner.name) for stage in stages]
    decks.append(fitting_deck(kit, cell, arc, stages, fitting_ramps(kit_arc.input_slews, kit_arc.loads)))
    return decks + [capacitance_deck(kit, cell)[0]]


def capacitance_deck(kit, cell) -> tuple[Deck, Schedule]:
    """The Liberty characteriser's capacitance deck at the kit's middle slew and least load."""
    kit_arc = read_kit_arc(kit, CELL, "GCLK", "CLK")
    slew = kit_arc.input_slews[len(kit_arc.input_slews) // 2]
    return stimulus.capacitance_deck(kit, cell, slew, kit_arc.loads[0], kit.thresholds())


EARLY_DECKS = {"built": model_decks}


@pytest.fixture(scope="module")
def built(tmp_path_factory, shared_runner):
    """dlclkp_1's model, and ngspice's pin capacitance at the kit's middle slew and least load."""
    kit = load_kit("sky130hd", "tt")
    cell = load_cells()[CELL]
    folder = tmp_path_factory.mktemp("csm")
    paths = build_models(kit, [(cell, cell.arcs[0])], shared_runner, folder / "models")

    # measure the pin as the Liberty characteriser does
    kit_arc = read_kit_arc(kit, CELL, "GCLK", "CLK")
    slew = kit_arc.input_slews[len(kit_arc.input_slews) // 2]
    deck, times = capacitance_deck(kit, cell)
    plot = shared_runner.run(deck).plots[0]
    pins = figures.pin_capacitances(plot, cell, times, kit.corner.vdd)
    return {"kit": kit, "paths": paths, "folder": folder / "models", "slew": slew, "load": kit_arc.loads[0], "pin": pins["CLK"], "times": times}


def test_model_is_written_where_the_bench_reads_it(built):
    cell = load_cells()[CELL]
    assert built["paths"] == [model_path(built["folder"], "tt", CELL, cell.arcs[0])]
    model = CsmModel.load(built["paths"][0])
    assert [stage["output"] for stage in model.stages] == ["a_957_369#", "GCLK"]
    assert model.stages[0]["held"] == {"a_642_307#": 1}


def test_every_fitting_edge_is_confirmed(built):
    model = CsmModel.load(built["paths"][0])

    # nine ramps, two edges each, every one solved
    assert len(model.fit_report) == 18
    failed = [entry for entry in model.fit_report if "failure" in entry]
    assert not failed, failed
    worst = max(max(abs(entry["delay_error_pct"]), abs(entry["slew_error_pct"])) for entry in model.fit_report)
    print(f"worst confirming error {worst:.2f}%")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fitted_pin_against_charge_over_swing(built, edge):
    model = CsmModel.load(built["paths"][0])
    thresholds = built["kit"].thresholds()
    vdd = model.vdd
    times = built["times"]

    # solve the ramp of the capacitance deck into its load
    start, end = (times.rise_start, times.rise_end) if edge == "rise" else (times.fall_start, times.fall_end)
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    stop = end + 2.0
    waveform = Waveform(np.array([start - 0.1, start, end, stop]) * 1e-9, np.array([low, low, high, high]))
    network, guess, _ = model.network(edge, LumpedLoad(built["load"] * 1e-12))
    solution = solve(network, waveform, guess, stop * 1e-9, [Event(INPUT, vdd / 2, 1 if edge == "rise" else -1)])

    # integrate the input pin's current
    time = np.linspace(start - 0.1, stop, 20001) * 1e-9
    first = solution.solution(time)[0]
    driven = waveform.value(time)
    values = model.capacitances[edge]
    breakpoints = np.array(values.breakpoints)
    pin = np.interp(driven, breakpoints, values.input)
    miller = np.interp(first, breakpoints, values.miller[0])
    current = pin * np.gradient(driven, time) + miller * (np.gradient(driven, time) - np.gradient(first, time))
    fitted = abs(np.trapezoid(current, time)) / vdd * 1e12

    # compare with ngspice's charge over swing
    measured = built["pin"][0 if edge == "rise" else 1]
    share = fitted / measured - 1
    print(f"CLK {edge}: fitted {fitted * 1e3:.4f} fF, charge over swing {measured * 1e3:.4f} fF, {share:+.2%}")
    assert abs(share) <= PIN_TOLERANCE
