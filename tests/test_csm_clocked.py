"""Tests of the clocked current-source model."""

import json
import math

import numpy as np
import pytest

from zarc.csm.clocked import FORMAT, ClockedModel, fit_clocked, load_model, split_points
from zarc.csm.fit import BREAKPOINTS, Capacitances, FittingPoint, Ramp
from zarc.csm.middle import Middle, MiddleTable
from zarc.csm.model import CsmModel, LumpedLoad, ModelError
from zarc.csm.solve import Bilinear, Waveform
from zarc.csm.tables import AXES, grid
from zarc.thresholds import Thresholds

VDD = 1.8
PS = 1e-12
BREAKPOINT_VOLTS = tuple(float(volts) for volts in VDD * np.linspace(0.0, 1.0, BREAKPOINTS))
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
EDGES = ("rise", "fall")
CLOCK_EDGE = "rise"
LOAD = 10e-15

# a near-step clock: a 1 fs ramp at 20 ps, solved up to 1 ns
CLOCK_START = 20 * PS
CLOCK_RAMP = 1e-15
STOP = 1e-9

FRONT_STAGES = [{"kind": "inverter", "input": "CLK", "output": "a_n1", "held": {}}]
BACK_STAGES = [
    {"kind": "inverter", "input": "a_n2", "output": "a_n3", "held": {}},
    {"kind": "inverter", "input": "a_n3", "output": "Q", "held": {}},
]

# pull-up and pull-down resistances in ohm, every one different
FRONT_RESISTANCE = {"pull_up": 7e3, "pull_down": 4e3}
BACK_RESISTANCES = ({"pull_up": 9e3, "pull_down": 6e3}, {"pull_up": 2e3, "pull_down": 1.5e3})

# the front's output capacitance by the side state's output edge and by clock edge,
# the back's inner node and output by output edge, in F
FRONT_OUTPUT = {"rise": {"rise": 5e-15, "fall": 3e-15}, "fall": {"rise": 7e-15, "fall": 4e-15}}
BACK_NODE = {"rise": 3e-15, "fall": 4e-15}
BACK_OUTPUT = {"rise": 2e-15, "fall": 2.5e-15}

# the middle's flat delay and lag by output edge, over input slews of 10 to 60 ps
MIDDLE_SLEWS = (10 * PS, 60 * PS)
MIDDLE_DELAY = {"rise": 30 * PS, "fall": 45 * PS}
MIDDLE_LAG = {"rise": 25 * PS, "fall": 15 * PS}


def flat(farads: float) -> tuple[float, ...]:
    """Equal weights at every breakpoint: a constant capacitance."""
    return (farads,) * BREAKPOINTS


def resistor(pull_up: float, pull_down: float) -> Bilinear:
    """A resistor to vdd while the input is below vdd/2, to ground while it is above.

    The grid holds vdd/2, where the table takes the mean of both currents, so the
    bilinear switch is centred on vdd/2 and not a grid step to one side of it.
    """
    axis = grid(VDD)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    share = np.where(np.isclose(vin, VDD / 2), 0.5, np.where(vin > VDD / 2, 1.0, 0.0))
    return Bilinear(AXES, (axis, axis.copy()), (1 - share) * (VDD - vout) / pull_up - share * vout / pull_down)


def front_model(output_edge: str) -> CsmModel:
    """One inverting stage into its output capacitance in the side state of an output edge."""
    capacitances = {edge: Capacitances(flat(1e-15), (flat(0.0),), (), flat(FRONT_OUTPUT[output_edge][edge]), BREAKPOINT_VOLTS) for edge in EDGES}
    return CsmModel("nocell", "noarc", "tt", VDD, FRONT_STAGES, [resistor(**FRONT_RESISTANCE)], capacitances, True)


def back_model() -> CsmModel:
    """Two inverting stages with no coupling, an inner node and an output capacitance."""
    capacitances = {edge: Capacitances(flat(0.0), (flat(0.0), flat(0.0)), (flat(BACK_NODE[edge]),), flat(BACK_OUTPUT[edge]), BREAKPOINT_VOLTS) for edge in EDGES}
    return CsmModel("nocell", "noarc", "tt", VDD, BACK_STAGES, [resistor(**values) for values in BACK_RESISTANCES], capacitances, False)


def flat_middle(slews: tuple[float, float] = MIDDLE_SLEWS) -> Middle:
    """A middle whose delay and lag do not change with the input slew."""
    tables = {}
    for edge, (start, end) in (("rise", (0.0, VDD)), ("fall", (VDD, 0.0))):
        tables[edge] = MiddleTable(slews, (MIDDLE_DELAY[edge],) * 2, (MIDDLE_LAG[edge],) * 2, start, end)
    return Middle("a_n1", "a_n2", "fall", tables["rise"], tables["fall"])


def clocked_model(middle: Middle | None = None) -> ClockedModel:
    return ClockedModel("nocell", "noarc", "tt", VDD, CLOCK_EDGE, {edge: front_model(edge) for edge in EDGES}, middle or flat_middle(), back_model())


def clock() -> Waveform:
    return Waveform(np.array([0.0, CLOCK_START, CLOCK_START + CLOCK_RAMP]), np.array([0.0, 0.0, VDD]))


def hand_delay(output_edge: str) -> dict[str, float]:
    """Each part of the cell delay in s: every stage is a step into an RC, the middle a step and a lag."""
    first, second = BACK_RESISTANCES
    if output_edge == "rise":
        back = first["pull_down"] * BACK_NODE["rise"] + second["pull_up"] * (BACK_OUTPUT["rise"] + LOAD)
    else:
        back = first["pull_up"] * BACK_NODE["fall"] + second["pull_down"] * (BACK_OUTPUT["fall"] + LOAD)
    return {
        "front": math.log(2) * FRONT_RESISTANCE["pull_down"] * FRONT_OUTPUT[output_edge][CLOCK_EDGE],
        "middle": MIDDLE_DELAY[output_edge] + math.log(2) * MIDDLE_LAG[output_edge],
        "back": math.log(2) * back,
    }


def point(ramp: Ramp, edge: str, count: int) -> FittingPoint:
    """A fitting point whose input and every node hold values of their own."""
    time = np.linspace(0.0, 1e-9, 11)
    nodes = [np.full_like(time, float(number)) for number in range(count)]
    return FittingPoint(ramp, edge, time, np.full_like(time, -1.0), nodes, np.full_like(time, 7.0))


@pytest.mark.parametrize("output_edge", EDGES)
def test_solve_point_of_resistors_and_a_flat_middle_by_hand(output_edge):
    result = clocked_model().solve_point(CLOCK_EDGE, clock(), STOP, LumpedLoad(LOAD), THRESHOLDS, output_edge)
    assert not result.failed, f"{output_edge}: {result.failure}"

    # compare with the sum of the parts
    parts = hand_delay(output_edge)
    expected = sum(parts.values())
    shown = ", ".join(f"{name} {value / PS:.3f} ps" for name, value in parts.items())
    print(f"{output_edge}: cell delay {result.cell_delay / PS:.3f} ps against {expected / PS:.3f} ps by hand ({shown})")
    assert result.cell_delay == pytest.approx(expected, rel=0.01), f"{output_edge} cell delay {result.cell_delay / PS:.3f} ps"
    assert result.stage_delay == result.cell_delay, f"{output_edge}: a lumped load gives a stage delay of {result.stage_delay / PS:.3f} ps"


def test_solve_point_refuses_other_edges():
    model = clocked_model()

    # clock the model on its other edge
    with pytest.raises(ModelError, match="not its fall") as failure:
        model.solve_point("fall", clock(), STOP, LumpedLoad(LOAD), THRESHOLDS, "rise")
    print(failure.value)

    # omit, then misname the output edge
    for output_edge in (None, "up"):
        with pytest.raises(ModelError, match=f"output edge {output_edge!r}") as failure:
            model.solve_point(CLOCK_EDGE, clock(), STOP, LumpedLoad(LOAD), THRESHOLDS, output_edge)
        print(failure.value)


@pytest.mark.parametrize("output_edge", EDGES)
def test_solve_point_fails_past_the_middle_table(output_edge):
    # the front's slew of ln(4) R C is 27.7 ps, past the table's slowest 5 ps
    model = clocked_model(flat_middle((1 * PS, 5 * PS)))
    result = model.solve_point(CLOCK_EDGE, clock(), STOP, LumpedLoad(LOAD), THRESHOLDS, output_edge)
    print(f"{output_edge}: {result.failure}")
    assert result.failed and result.failure.startswith("middle:") and "outside" in result.failure, f"{output_edge}: {result}"
    figures = (result.cell_delay, result.stage_delay, result.output_slew, result.far_slew)
    assert all(math.isnan(figure) for figure in figures), f"figures of a failed point: {figures}"


def test_save_then_load_keeps_the_model(tmp_path):
    model = clocked_model()
    model.fit_report = [{"slew_ns": 0.1, "load_pf": 0.006, "edge": "fall", "delay_error_pct": 0.25, "slew_error_pct": -0.5}]
    path = model.save(tmp_path / "tt" / "nocell.noarc.npz")
    loaded = ClockedModel.load(path)

    # compare the header's values and the middle
    for name in ("cell", "arc", "corner", "vdd", "clock_edge", "fit_report", "middle"):
        assert getattr(loaded, name) == getattr(model, name), f"{name}: {getattr(loaded, name)!r} against {getattr(model, name)!r}"

    # compare every chain
    for part in ("rise", "fall", "back"):
        found, stored = (loaded.back, model.back) if part == "back" else (loaded.receiver(part), model.receiver(part))
        print(f"{part}: {len(found.stages)} stages, {len(found.tables)} tables loaded")
        for name in ("stages", "inverting", "capacitances"):
            assert getattr(found, name) == getattr(stored, name), f"{part} {name}: {getattr(found, name)!r}"
        assert len(found.tables) == len(stored.tables), f"{part}: {len(found.tables)} tables loaded"
        for number, (table, original) in enumerate(zip(found.tables, stored.tables)):
            assert table.names == AXES, f"{part} table {number} axes named {table.names}"
            assert all(np.array_equal(axis, kept) for axis, kept in zip(table.axes, original.axes)), f"{part} table {number} axes differ"
            assert np.array_equal(table.values, original.values), f"{part} table {number} values differ"

    # load either kind by its file
    chain_path = model.back.save(tmp_path / "tt" / "nocell.chain.npz")
    assert type(load_model(path)) is ClockedModel
    assert type(load_model(chain_path)) is CsmModel


@pytest.mark.parametrize("loader", [ClockedModel.load, load_model], ids=["ClockedModel.load", "load_model"])
def test_load_refuses_missing_truncated_and_foreign_files(tmp_path, loader):
    with pytest.raises(ModelError, match="does not exist") as failure:
        loader(tmp_path / "nocell.noarc.npz")
    print(failure.value)

    # cut a stored model in half
    truncated = clocked_model().save(tmp_path / "truncated.npz")
    truncated.write_bytes(truncated.read_bytes()[: truncated.stat().st_size // 2])
    with pytest.raises(ModelError) as failure:
        loader(truncated)
    print(failure.value)

    # write a header of another format
    foreign = tmp_path / "foreign.npz"
    np.savez(foreign, clocked=np.array(json.dumps({"format": "nokit-clocked-9"})))
    with pytest.raises(ModelError, match="nokit-clocked-9") as failure:
        loader(foreign)
    print(failure.value)


def test_load_refuses_a_garbled_middle(tmp_path):
    path = clocked_model().save(tmp_path / "nocell.noarc.npz")

    # make a stored lag negative
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    header = json.loads(str(arrays["clocked"]))
    assert header["format"] == FORMAT
    header["middle"]["rise"]["lags"][0] = -1e-12
    arrays["clocked"] = np.array(json.dumps(header))
    np.savez(path, **arrays)

    with pytest.raises(ModelError, match="lags") as failure:
        load_model(path)
    print(failure.value)


@pytest.mark.parametrize("edges", [("rise", "fall", "rise", "rise", "fall"), ("fall", "fall", "fall", "rise")], ids=["rise first", "fall first"])
def test_split_points_takes_the_clock_edge_after_the_middle(edges):
    points = [point(Ramp(0.1 * (number + 1), 0.006), edge, 4) for number, edge in enumerate(edges)]
    front, back = split_points(points, "fall", CLOCK_EDGE)
    print(f"{edges}: {len(front)} front points, {len(back)} back points")

    # keep every point before the middle
    assert [(found.ramp, found.edge) for found in front] == [(found.ramp, found.edge) for found in points], f"front points {front}"
    for found, original in zip(front, points):
        assert len(found.nodes) == 1 and np.array_equal(found.nodes[0], original.nodes[0]), f"front nodes of {found.ramp}"
        assert np.array_equal(found.input, original.input) and np.array_equal(found.input_current, original.input_current), f"front input of {found.ramp}"

    # keep the clock edge after it
    clocked = [original for original in points if original.edge == CLOCK_EDGE]
    assert [found.ramp for found in back] == [original.ramp for original in clocked], f"back points {[found.ramp for found in back]}"
    for found, original in zip(back, clocked):
        assert found.edge == "fall", f"back point {found.ramp} of edge {found.edge}"
        assert np.array_equal(found.input, original.nodes[1]), f"back input of {found.ramp}"
        assert len(found.nodes) == 2 and all(np.array_equal(node, kept) for node, kept in zip(found.nodes, original.nodes[2:])), f"back nodes of {found.ramp}"
        assert not np.any(found.input_current), f"back input current of {found.ramp}"


def test_split_points_refuses_fewer_than_three_nodes():
    points = [point(Ramp(0.1, 0.006), "rise", 3), point(Ramp(0.2, 0.006), "fall", 2)]
    with pytest.raises(ModelError, match="has 2 nodes") as failure:
        split_points(points, "rise", CLOCK_EDGE)
    print(failure.value)


def test_fit_clocked_needs_the_runs_of_both_side_states():
    points = [point(Ramp(0.1 * (number + 1), 0.006), edge, 3) for number, edge in enumerate(("rise", "fall", "rise", "fall"))]
    with pytest.raises(ModelError, match="side state of the output fall") as failure:
        fit_clocked({"rise": points}, [], CLOCK_EDGE, VDD)
    print(failure.value)
