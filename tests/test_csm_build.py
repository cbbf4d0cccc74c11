"""Tests of the current-source model build in ngspice."""

import json
from pathlib import Path

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.csm.build import ArcCost, build_models, cost_text, count_runs, model_path
from zarc.csm.fit import fitting_deck, fitting_ramps
from zarc.csm.model import CsmModel, LumpedLoad
from zarc.csm.solve import INPUT, Event, Waveform, solve
from zarc.csm.stages import chain, read_subcircuit
from zarc.csm.tables import table_deck
from zarc.kit import load_kit, read_kit_arc
from zarc.liberty import figures, stimulus
from zarc.runner import Deck, Result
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


def test_build_report_counts_every_deck_once(built):
    report = json.loads((built["folder"] / "tt" / "report.json").read_text())
    print("\n".join(report["summary"]))

    # two tables and the fitting ramps, each run here or taken from the cache
    (arc,) = report["arcs"]
    assert report["ngspice_runs"] + report["decks_from_cache"] == 3
    assert report["model_loads"] == report["ngspice_runs"] == arc["ngspice_runs"]
    assert arc["core_seconds"] == pytest.approx(arc["ngspice_seconds"] + arc["python_seconds"], abs=0.11)
    assert report["core_seconds"] == pytest.approx(arc["core_seconds"] + report["shared_python_seconds"], abs=0.11)
    assert arc["python_seconds"] > 0


def ran(name: str, key: str, seconds: float | None, cached: bool = False) -> Result:
    return Result(Deck(name, ""), key, Path(name), cached=cached, cpu_seconds=seconds)


def test_count_runs_adds_a_shared_deck_to_its_first_arc_only():
    costs = [ArcCost("first", "A_to_Y"), ArcCost("second", "A_to_Y")]
    results = [ran("table", "k1", 2.0), ran("fitting", "k2", 3.0), ran("table again", "k1", 2.0), ran("cached", "k3", None, cached=True), ran("own", "k4", 1.5)]
    count_runs(costs, [0, 0, 1, 1, 1], results)
    print(costs)
    assert (costs[0].decks, costs[0].ngspice_seconds) == (2, 5.0)
    assert (costs[1].decks, costs[1].ngspice_seconds) == (1, 1.5)


def test_count_runs_refuses_a_run_without_a_time_and_unequal_lists():
    costs = [ArcCost("first", "A_to_Y")]
    with pytest.raises(ValueError, match="deck table ran without a CPU time"):
        count_runs(costs, [0], [ran("table", "k1", None)])
    with pytest.raises(ValueError, match="2 owners for 1 results"):
        count_runs(costs, [0, 0], [ran("table", "k1", 1.0)])


def test_cost_text_by_hand():
    costs = [ArcCost("first", "A_to_Y", 2, 10.0, 4.0), ArcCost("second", "A_to_Y", 1, 6.0, 2.0)]
    lines = cost_text("tt", 15.0, 3.0, costs, 3, 1)
    print("\n".join(lines))

    # 10 + 4 + 6 + 2 + 3 = 25 core-seconds over two arcs
    assert lines[0].startswith("csm: 2 arcs at tt in 15.0 s of wall time and 25.0 core-seconds, 12.5 an arc: 16.0 in 3 ngspice runs")
    assert "(1 decks from the cache), 6.0 fitting and confirming, 3.0 building and reading decks" in lines[0]
    assert lines[1] == "csm: first A_to_Y: 14.0 core-seconds, 10.0 in 2 ngspice runs, 4.0 fitting and confirming"
    assert lines[2] == "csm: second A_to_Y: 8.0 core-seconds, 6.0 in 1 ngspice runs, 2.0 fitting and confirming"
