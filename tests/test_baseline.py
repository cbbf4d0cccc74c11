"""Tests of the Req baseline and its DC tables."""

import math
from pathlib import Path

import numpy as np
import pytest

from zarc.baseline import (
    CAPACITANCE_FREQUENCY,
    ArcBaseline,
    BaselineError,
    ClockedBaseline,
    StageModel,
    arc_baseline,
    capacitance_deck,
    capacitance_points,
    equivalent_resistance,
    exponential_share_time,
    read_capacitances,
)
from zarc.cells import load_cells
from zarc.csm.middle import Middle, MiddleTable
from zarc.csm.stages import chain, read_subcircuit
from zarc.csm.tables import HELD_SHARE, StageTable, TableError, check_held, grid, read_table, table_deck
from zarc.kit import load_kit
from zarc.raw import Plot, RawError
from zarc.runner import Deck
from zarc.thresholds import Thresholds

CELL = "sky130_fd_sc_hd__dlclkp_1"
VDD = 1.8

# the book's hand value of Req is three quarters of vdd over the saturation current
HAND_SHARE = 0.75
HAND_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd", "tt")


@pytest.fixture(scope="module")
def thresholds(kit):
    return kit.thresholds()


@pytest.fixture(scope="module")
def dlclkp_1(kit):
    cell = load_cells()[CELL]
    arc = cell.arcs[0]
    subcircuit = read_subcircuit(kit.netlist, cell.name)
    return cell, arc, subcircuit, chain(subcircuit, cell, arc)


def swept_decks(build: Path) -> list[Deck]:
    """Both tables of dlclkp_1 as the model build writes them, and the NAND's sweep with the force on M0 removed."""
    kit = load_kit("sky130hd", "tt")
    cell = load_cells()[CELL]
    arc = cell.arcs[0]
    subcircuit = read_subcircuit(kit.netlist, cell.name)
    stages = chain(subcircuit, cell, arc)
    decks = [table_deck(kit, cell, arc, subcircuit, stages, stage, build / "netlists" / kit.corner.name) for stage in stages]

    # remove the source that holds M0
    forced = [line for line in decks[0].text.splitlines() if line.startswith("vhold") and " n_a_642_307 " in line]
    assert len(forced) == 1
    free = decks[0].text.replace(forced[0] + "\n", "")
    return decks + [Deck(decks[0].name + ".free", free)]


EARLY_DECKS = {"swept": swept_decks}


@pytest.fixture(scope="module")
def swept(shared_build, shared_runner):
    results = shared_runner.run_many(swept_decks(shared_build))
    return {"receiver": results[0].plots[0], "driver": results[1].plots[0], "free": results[2].plots[0]}


def linear_table(pull_up: float, pull_down: float) -> StageTable:
    """A stage whose networks are plain resistors: the input at 0 pulls up, at vdd pulls down."""
    axis = grid(VDD)
    current = np.zeros((axis.size, axis.size))
    for row, vin in enumerate(axis):
        current[row] = (VDD - axis) / pull_up if vin < VDD / 2 else -axis / pull_down
    return StageTable("nocell", "A_to_Y", "driver", "A", "Y", axis, axis.copy(), current, VDD)


def synthetic(name: str, data: dict, flags=("real",)) -> Plot:
    return Plot("synthetic", name, frozenset(flags), [(trace, "voltage") for trace in data], data, Path("synthetic.raw"))


def test_guard_passes_with_m0_forced(kit, dlclkp_1, swept):
    cell, arc, _, stages = dlclkp_1
    table = read_table(swept["receiver"], kit, cell, arc, stages[0])
    assert table.current.shape == (grid(VDD).size, grid(VDD).size)
    assert table.axes == ("vin:CLK", "vout:a_957_369#")


def test_guard_fails_when_m0_is_free(kit, dlclkp_1, swept):
    cell, arc, _, stages = dlclkp_1
    with pytest.raises(TableError, match="held node a_642_307# left its rail") as failure:
        read_table(swept["free"], kit, cell, arc, stages[0])
    print(failure.value)


def test_table_axes_are_not_swapped(kit, dlclkp_1, swept):
    cell, arc, _, stages = dlclkp_1
    table = read_table(swept["receiver"], kit, cell, arc, stages[0])
    middle = int(np.argmin(np.abs(table.vout - VDD / 2)))

    # the input high pulls the output down, the input low pulls it up
    assert table.along_output(vin=VDD)[middle] < -10e-6
    assert table.along_output(vin=0.0)[middle] > 10e-6


def test_off_grid_input_fails(kit, dlclkp_1, swept):
    cell, arc, _, stages = dlclkp_1
    table = read_table(swept["receiver"], kit, cell, arc, stages[0])
    with pytest.raises(TableError, match="not on the table's grid"):
        table.along_output(vin=0.9 + 0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_inverter_req_against_hand_value(kit, dlclkp_1, swept, edge):
    cell, arc, _, stages = dlclkp_1
    table = read_table(swept["driver"], kit, cell, arc, stages[1])

    # read the saturation current at one DC point
    top = int(np.argmin(np.abs(table.vout - VDD)))
    bottom = int(np.argmin(np.abs(table.vout)))
    saturation = -table.along_output(vin=VDD)[top] if edge == "fall" else table.along_output(vin=0.0)[bottom]
    hand = HAND_SHARE * VDD / saturation

    resistance = equivalent_resistance(table, edge)
    share = resistance / hand - 1
    print(f"dlclkp_1 output inverter {edge}: Req {resistance:.1f} ohm, hand {hand:.1f} ohm, {share:+.1%}")
    assert abs(share) <= HAND_TOLERANCE


@pytest.mark.parametrize("offset, passes", [(HELD_SHARE * VDD - 1e-6, True), (HELD_SHARE * VDD + 1e-6, False)])
@pytest.mark.parametrize("value", [0, 1])
def test_guard_limit(offset, passes, value):
    rail = VDD if value else 0.0
    inward = -offset if value else offset
    plot = synthetic("dc", {"v(n_a_642_307)": np.array([rail, rail + inward, rail])})
    if passes:
        check_held(plot, {"a_642_307#": value}, VDD, "synthetic")
    else:
        with pytest.raises(TableError, match="at 1 of 3 points"):
            check_held(plot, {"a_642_307#": value}, VDD, "synthetic")


def test_guard_without_trace_fails():
    plot = synthetic("dc", {"v(clk)": np.array([0.0, 1.8])})
    with pytest.raises(RawError):
        check_held(plot, {"a_642_307#": 1}, VDD, "synthetic")


def test_linear_resistors_give_their_own_value():
    # unequal networks, so a swapped edge shows
    table = linear_table(pull_up=8000.0, pull_down=3000.0)
    assert equivalent_resistance(table, "rise") == pytest.approx(8000.0, rel=1e-9)
    assert equivalent_resistance(table, "fall") == pytest.approx(3000.0, rel=1e-9)


def test_wrong_drive_fails():
    table = linear_table(pull_up=8000.0, pull_down=3000.0)
    reversed_table = StageTable(table.cell, table.arc, table.kind, table.input, table.output, table.vin, table.vout, -table.current, VDD)
    with pytest.raises(BaselineError, match="does not drive the output rise"):
        equivalent_resistance(reversed_table, "rise")


def model(kind: str, rise: float, fall: float, rise_capacitance: float, fall_capacitance: float) -> StageModel:
    return StageModel(kind, "in", "out", {"rise": rise, "fall": fall}, {"rise": rise_capacitance, "fall": fall_capacitance})


def test_prediction_against_hand_calculation(thresholds, dlclkp_1):
    _, arc, _, _ = dlclkp_1
    receiver = model("receiver", 1000.0, 2000.0, 2e-15, 3e-15)
    driver = model("driver", 4000.0, 5000.0, 1e-15, 1.5e-15)
    baseline = ArcBaseline(CELL, arc, (receiver, driver))
    load = 10e-15

    # a rising output follows a falling NAND output
    rise = baseline.predict("rise", load, thresholds)
    assert rise.delay == pytest.approx(math.log(2) * (2000.0 * 3e-15 + 4000.0 * 11e-15), rel=1e-12)
    assert rise.slew == pytest.approx(math.log(4) * 4000.0 * 11e-15, rel=1e-12)
    fall = baseline.predict("fall", load, thresholds)
    assert fall.delay == pytest.approx(math.log(2) * (1000.0 * 2e-15 + 5000.0 * 11.5e-15), rel=1e-12)
    assert fall.slew == pytest.approx(math.log(4) * 5000.0 * 11.5e-15, rel=1e-12)


def test_prediction_refuses_bad_input(thresholds, dlclkp_1):
    _, arc, _, _ = dlclkp_1
    baseline = ArcBaseline(CELL, arc, (model("receiver", 1.0, 1.0, 1e-15, 1e-15), model("driver", 1.0, 1.0, 1e-15, 1e-15)))
    with pytest.raises(BaselineError, match="unknown edge"):
        baseline.predict("up", 0.0, thresholds)
    with pytest.raises(BaselineError, match="load"):
        baseline.predict("rise", float("nan"), thresholds)


def test_share_times():
    assert exponential_share_time(50.0) == pytest.approx(math.log(2))
    assert exponential_share_time(80.0) - exponential_share_time(20.0) == pytest.approx(math.log(4))
    with pytest.raises(BaselineError):
        exponential_share_time(100.0)


def test_capacitance_read_from_admittance(dlclkp_1):
    _, _, _, stages = dlclkp_1
    points = capacitance_points(stages, VDD)
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY

    # a node of 2 fF draws -j omega C from its source, 3 fF at the last stage
    data = {"frequency": np.array([CAPACITANCE_FREQUENCY], dtype=complex)}
    for number, point in enumerate(points):
        node = "n_a_957_369" if point.stage == 0 else "gclk"
        capacitance = 2e-15 if point.stage == 0 else 3e-15
        data[f"i(vb{number}_{node})"] = np.array([-1j * omega * capacitance + 1e-4])
    found = read_capacitances(synthetic("ac", data, ("complex",)), stages, points, "synthetic")
    assert found[0]["rise"] == pytest.approx(2e-15) and found[1]["fall"] == pytest.approx(3e-15)

    # a current of the wrong sign is no capacitance
    data["i(vb0_n_a_957_369)"] = np.array([1j * omega * 2e-15])
    with pytest.raises(BaselineError, match="not a capacitance"):
        read_capacitances(synthetic("ac", data, ("complex",)), stages, points, "synthetic")


def test_capacitance_deck_drives_input_in_opposite_phase(kit, dlclkp_1, tmp_path):
    cell, arc, subcircuit, stages = dlclkp_1
    deck, points = capacitance_deck(kit, cell, arc, subcircuit, stages, tmp_path)
    lines = deck.text.splitlines()

    # the first point: the NAND output falling from vdd with CLK high and GCLK held low
    assert points[0].stage == 0 and points[0].edge == "rise"
    first = next(number for number, point in enumerate(points) if point.stage == 0 and point.edge == "fall")
    prefix = f"vb{first}_"
    assert f"{prefix}clk b{first}_clk 0 dc 1.8 ac 1 180" in lines
    assert f"{prefix}n_a_957_369 b{first}_n_a_957_369 0 dc 1.8 ac 1" in lines
    assert f"{prefix}gclk b{first}_gclk 0 dc 0" in lines
    assert f"{prefix}n_a_642_307 b{first}_n_a_642_307 0 dc 1.8" in lines


def test_stage_count_must_match_the_sense(dlclkp_1):
    cell, arc, _, stages = dlclkp_1
    linear = linear_table(8000.0, 3000.0)
    table = StageTable(CELL, arc.name, "receiver", "CLK", "a_957_369#", linear.vin, linear.vout, linear.current, VDD)
    with pytest.raises(BaselineError, match="1 inverting stages do not give a positive_unate arc"):
        arc_baseline(cell, arc, stages[:1], [table], [{"rise": 1e-15, "fall": 1e-15}])


FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_4"
PS = 1e-12

# a library whose measured slews are half its table values
DERATED = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 0.5)

# the middle's delays and lags by output edge, linear in the input slew between 10 and 100 ps
MIDDLE_SLEWS = (10 * PS, 100 * PS)
MIDDLE_DELAYS = {"rise": (30 * PS, 48 * PS), "fall": (40 * PS, 67 * PS)}
MIDDLE_LAGS = {"rise": (20 * PS, 38 * PS), "fall": (12 * PS, 21 * PS)}


def sloped_middle() -> Middle:
    tables = {}
    for edge, (start, end) in (("rise", (0.0, VDD)), ("fall", (VDD, 0.0))):
        tables[edge] = MiddleTable(MIDDLE_SLEWS, MIDDLE_DELAYS[edge], MIDDLE_LAGS[edge], start, end)
    return Middle("a_27_47#", "a_891_413#", "fall", tables["rise"], tables["fall"])


def along_slew(values: tuple[float, float], slew: float) -> float:
    """A value of the middle's table at an input slew, on the line between its two rows."""
    return values[0] + (values[1] - values[0]) * (slew - MIDDLE_SLEWS[0]) / (MIDDLE_SLEWS[1] - MIDDLE_SLEWS[0])


def clocked_baseline() -> ClockedBaseline:
    """A receiver before the middle and two stages after it, every Req and C different."""
    arc = load_cells()[FLIP_FLOP].arcs[0]
    front = ArcBaseline(FLIP_FLOP, arc, (model("receiver", 7000.0, 4000.0, 3e-15, 5e-15),))
    back = ArcBaseline(FLIP_FLOP, arc, (model("inner", 9000.0, 6000.0, 4e-15, 3e-15), model("driver", 2000.0, 1500.0, 2e-15, 2.5e-15)))
    return ClockedBaseline(FLIP_FLOP, arc, front, sloped_middle(), back)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_clocked_prediction_against_hand_calculation(output_edge):
    baseline = clocked_baseline()
    load = 10e-15

    # time the receiver's fall
    front = 4000.0 * 5e-15
    slew = math.log(4) * front / DERATED.slew_derate_from_library

    # add the middle and the back
    middle = along_slew(MIDDLE_DELAYS[output_edge], slew) + math.log(2) * along_slew(MIDDLE_LAGS[output_edge], slew)
    if output_edge == "rise":
        back = (6000.0 * 3e-15, 2000.0 * (2e-15 + load))
    else:
        back = (9000.0 * 4e-15, 1500.0 * (2.5e-15 + load))
    stages = (math.log(2) * front, middle, math.log(2) * back[0], math.log(2) * back[1])

    prediction = baseline.predict(output_edge, load, DERATED)
    print(f"{output_edge}: delay {prediction.delay / PS:.3f} ps against {sum(stages) / PS:.3f} ps by hand, middle looked up at {slew / PS:.3f} ps")
    assert prediction.stage_delays == pytest.approx(stages, rel=1e-12), f"{output_edge} stage delays {prediction.stage_delays}"
    assert prediction.delay == pytest.approx(sum(stages), rel=1e-12), f"{output_edge} delay {prediction.delay / PS:.3f} ps"
    assert prediction.slew == pytest.approx(math.log(4) * back[1] / DERATED.slew_derate_from_library, rel=1e-12), f"{output_edge} slew {prediction.slew / PS:.3f} ps"


def test_clocked_prediction_times_a_fall_to_the_middles_own_crossing():
    thresholds = Thresholds(50, 40, 50, 40, 20, 20, 80, 80, 1.0)
    baseline = clocked_baseline()
    slew = math.log(4) * 4000.0 * 5e-15

    # find the waveform's 40% crossing
    time, voltage = baseline.middle.waveform("fall", 0.0, slew, 1e-9)
    crossing = float(np.interp(-0.4 * VDD, -voltage, time))

    middle = baseline.predict("fall", 10e-15, thresholds).stage_delays[1]
    print(f"middle fall to 40% of vdd: {middle / PS:.3f} ps predicted, {crossing / PS:.3f} ps on its waveform")
    assert middle == pytest.approx(crossing, abs=0.1 * PS)


def test_clocked_arc_needs_its_middle(kit):
    cell = load_cells()[FLIP_FLOP]
    arc = cell.arcs[0]
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, arc)
    linear = linear_table(8000.0, 3000.0)
    tables = [StageTable(FLIP_FLOP, arc.name, stage.kind, stage.input, stage.output, linear.vin, linear.vout, linear.current, VDD) for stage in stages]
    capacitances = [{"rise": 1e-15, "fall": 2e-15}] * len(stages)

    # leave out the middle, then the split
    for middle, split in ((None, 1), (sloped_middle(), None)):
        with pytest.raises(BaselineError, match="needs its middle") as failure:
            arc_baseline(cell, arc, stages, tables, capacitances, middle, split)
        print(failure.value)

    # split after the receiver
    baseline = arc_baseline(cell, arc, stages, tables, capacitances, sloped_middle(), 1)
    print(f"{[stage.output for stage in baseline.front.stages]} before the middle, {[stage.output for stage in baseline.back.stages]} after it")
    assert isinstance(baseline, ClockedBaseline), f"a {type(baseline).__name__}"
    assert [stage.output for stage in baseline.front.stages + baseline.back.stages] == [stage.output for stage in stages]
    assert len(baseline.front.stages) == 1, f"{len(baseline.front.stages)} stages before the middle"


def test_stage_delay_times_a_fall_to_its_threshold():
    # a falling edge reaches 40% of vdd after covering 60% of its swing
    thresholds = Thresholds(40, 40, 40, 40, 20, 20, 80, 80, 1.0)
    stage = StageModel("driver", "a", "y", {"rise": 2000.0, "fall": 3000.0}, {"rise": 4e-15, "fall": 5e-15})
    baseline = ArcBaseline("nocell", None, (stage,))
    for edge, share in (("rise", 0.4), ("fall", 0.6)):
        resistance, capacitance = stage.resistance[edge], stage.capacitance[edge]
        expected = -math.log(1 - share) * resistance * capacitance
        found = baseline.predict(edge, 0.0, thresholds)
        print(f"{edge}: {found.delay / PS:.3f} ps against {expected / PS:.3f} ps by hand")
        assert found.delay == pytest.approx(expected, rel=1e-12)
        assert found.slew == pytest.approx(math.log(4) * resistance * capacitance, rel=1e-12)
