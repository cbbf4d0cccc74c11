"""Tests of the current-source model."""

import json
import math
import time
import zipfile

import numpy as np
import pytest

from zarc.csm.fit import BREAKPOINTS, Capacitances
from zarc.csm.model import SIMPLIFY_VOLTS, CsmModel, LadderLoad, LumpedLoad, ModelError, simplify, solve_driven_wire
from zarc.csm.solve import EVALUATION_LIMIT, Bilinear, Network, Waveform
from zarc.csm.tables import AXES, grid
from zarc.thresholds import Thresholds
from zarc.wire.ladder import Ladder

VDD = 1.8
BREAKPOINT_VOLTS = tuple(float(volts) for volts in VDD * np.linspace(0.0, 1.0, BREAKPOINTS))
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)

STAGES = [
    {"kind": "inverter", "input": "A", "output": "a_n1", "held": {}},
    {"kind": "inverter", "input": "a_n1", "output": "Y", "held": {}},
]


def flat(farads: float) -> tuple[float, ...]:
    """Equal weights at every breakpoint: a constant capacitance."""
    return (farads,) * BREAKPOINTS


def graded(first: float, step: float) -> tuple[float, ...]:
    """Weights that grow by a step from one breakpoint to the next."""
    return tuple(first + step * position for position in range(BREAKPOINTS))


def constant(pin: float, miller: tuple[float, float], node: float, output: float) -> Capacitances:
    """Constant capacitances of a two-stage chain in F."""
    return Capacitances(flat(pin), (flat(miller[0]), flat(miller[1])), (flat(node),), flat(output), BREAKPOINT_VOLTS)


# every capacitance different, and the fall edge's apart from the rise edge's
DRIVER = {
    "rise": constant(1.1e-15, (0.4e-15, 0.7e-15), 2.3e-15, 3.6e-15),
    "fall": constant(1.3e-15, (0.5e-15, 0.9e-15), 1.9e-15, 4.2e-15),
}

# a receiver whose capacitances change with the voltage and differ between edges
RECEIVER = {
    "rise": Capacitances(graded(1.0e-15, 0.2e-15), (graded(0.3e-15, 0.05e-15), graded(0.6e-15, 0.1e-15)), (graded(2.5e-15, -0.1e-15),), graded(3.5e-15, 0.3e-15), BREAKPOINT_VOLTS),
    "fall": Capacitances(graded(1.6e-15, -0.1e-15), (graded(0.2e-15, 0.1e-15), graded(0.8e-15, -0.05e-15)), (graded(2.1e-15, 0.2e-15),), graded(4.0e-15, -0.2e-15), BREAKPOINT_VOLTS),
}


def table(current) -> Bilinear:
    """A table on the grid of vdd from a function of the input and output voltages."""
    axis = grid(VDD)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    return Bilinear(AXES, (axis, axis.copy()), current(vin, vout))


def inverter(strength: float) -> Bilinear:
    """A conductance to vdd while the input is low, to ground while it is high, switching smoothly about vdd/2."""
    def current(vin, vout):
        pull_down = 0.5 * (1 + np.tanh((vin - VDD / 2) / 0.25))
        return strength * ((VDD - vout) * (1 - pull_down) - vout * pull_down)

    return table(current)


def resistor(resistance: float, switch: float = VDD / 2) -> Bilinear:
    """A linear resistor to ground while the input is above the switch voltage, to vdd below it."""
    return table(lambda vin, vout: np.where(vin > switch, -vout / resistance, (VDD - vout) / resistance))


def chain_model(tables: list[Bilinear], capacitances: dict[str, Capacitances] = DRIVER) -> CsmModel:
    """A two-stage model of inverting stages, so the output follows the input."""
    return CsmModel("nocell", "noarc", "tt", VDD, STAGES, tables, capacitances, False)


def ramp(start: float, slew: float, rising: bool) -> Waveform:
    """A linear input edge from one rail to the other, held before and after."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return Waveform(np.array([0.0, start, start + slew]), np.array([low, low, high]))


def test_save_then_load_keeps_the_model(tmp_path):
    model = chain_model([inverter(0.1e-3), inverter(0.4e-3)], RECEIVER)
    model.fit_report = [{"slew_ns": 0.1, "load_pf": 0.006, "edge": "rise", "delay_error_pct": 0.25, "slew_error_pct": -0.5}]
    loaded = CsmModel.load(model.save(tmp_path / "tt" / "nocell.noarc.npz"))

    # compare the header's values
    for name in ("cell", "arc", "corner", "vdd", "stages", "inverting", "fit_report"):
        assert getattr(loaded, name) == getattr(model, name), f"{name}: {getattr(loaded, name)!r} against {getattr(model, name)!r}"
    for edge in ("rise", "fall"):
        assert loaded.capacitances[edge] == model.capacitances[edge], f"{edge} capacitances: {loaded.capacitances[edge]}"

    # compare the tables
    assert len(loaded.tables) == len(model.tables), f"{len(loaded.tables)} tables loaded"
    for number, (found, stored) in enumerate(zip(loaded.tables, model.tables)):
        assert found.names == AXES, f"table {number} axes named {found.names}"
        for axis, (found_axis, stored_axis) in enumerate(zip(found.axes, stored.axes)):
            assert np.array_equal(found_axis, stored_axis), f"table {number} axis {axis} differs"
        assert np.array_equal(found.values, stored.values), f"table {number} values differ by up to {np.max(np.abs(found.values - stored.values)):.3g} A"


def test_load_refuses_missing_foreign_and_garbled_files(tmp_path):
    with pytest.raises(ModelError, match="does not exist") as failure:
        CsmModel.load(tmp_path / "nocell.noarc.npz")
    print(failure.value)

    # write a header of another format
    foreign = tmp_path / "foreign.npz"
    np.savez(foreign, header=np.array(json.dumps({"format": "nokit-model-9", "stages": []})))
    with pytest.raises(ModelError, match="nokit-model-9") as failure:
        CsmModel.load(foreign)
    print(failure.value)

    # write random bytes
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(np.random.default_rng(3).bytes(4096))
    with pytest.raises(ModelError) as failure:
        CsmModel.load(garbled)
    print(failure.value)


def test_load_refuses_a_truncated_file(tmp_path):
    path = chain_model([inverter(0.1e-3), inverter(0.4e-3)]).save(tmp_path / "nocell.noarc.npz")
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(ModelError):
        CsmModel.load(path)


def test_load_refuses_a_header_without_capacitances(tmp_path):
    path = chain_model([inverter(0.1e-3), inverter(0.4e-3)]).save(tmp_path / "nocell.noarc.npz")

    # drop the capacitances from the stored header
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    header = json.loads(str(arrays["header"]))
    del header["capacitances"]
    arrays["header"] = np.array(json.dumps(header))
    np.savez(path, **arrays)

    with pytest.raises(ModelError):
        CsmModel.load(path)


def test_simplify_keeps_ends_and_kinks():
    time = np.arange(200) * 1e-12

    # keep a straight line's ends
    kept_time, kept_voltage = simplify(time, 0.005 * np.arange(200))
    assert np.array_equal(kept_time, time[[0, -1]]), f"a straight line keeps {kept_time}"
    assert np.array_equal(kept_voltage, [0.0, 0.995]), f"a straight line keeps {kept_voltage}"

    # keep a kink
    kinked = np.minimum(0.01 * np.arange(200), 0.8)
    kept_time, _ = simplify(time, kinked)
    assert np.array_equal(kept_time, time[[0, 80, -1]]), f"a line kinked at 80 ps keeps {kept_time * 1e12} ps"

    # drop samples of a smooth edge
    time = np.arange(1000) * 1e-12
    voltage = 0.5 * VDD * (1 + np.tanh((time - 500e-12) / 50e-12))
    kept_time, kept_voltage = simplify(time, voltage)
    miss = float(np.max(np.abs(np.interp(time, kept_time, kept_voltage) - voltage)))
    print(f"tanh edge: {kept_time.size} of {time.size} samples kept, largest miss {miss * 1e3:.4f} mV")
    assert kept_time[0] == time[0] and kept_time[-1] == time[-1], f"ends {kept_time[0]} and {kept_time[-1]} s"
    assert miss <= SIMPLIFY_VOLTS, f"a dropped sample lies {miss * 1e3:.4f} mV off the kept polyline"
    assert kept_time.size < time.size // 2, f"{kept_time.size} of {time.size} samples kept"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_network_assembles_the_capacitance_matrix(edge):
    model = chain_model([inverter(0.1e-3), inverter(0.4e-3)])
    names, capacitance, coupling, sources, varying = model.chain_network(edge)
    network = Network(names, capacitance, coupling, np.zeros((2, 2)), sources, varying)

    # write the matrix by hand
    values = DRIVER[edge]
    first, second = values.miller[0][0], values.miller[1][0]
    node, output = values.node[0][0], values.output[0]
    expected = np.array([[first + node + second, -second], [-second, second + output]])

    # read it at voltages inside and outside the rails
    assert names == ["a_n1", "Y"], f"nodes {names}"
    for voltage in ([0.0, 0.0], [0.3, 1.7], [1.8, 0.9], [-0.2, 2.1]):
        matrix, input_coupling = network.capacitance_at(np.array(voltage))
        print(f"{edge} at {voltage} V: {matrix.tolist()} F, input coupling {input_coupling.tolist()} F")
        assert np.allclose(matrix, expected, rtol=1e-12, atol=0), f"{edge} at {voltage} V: {matrix.tolist()} against {expected.tolist()}"
        assert np.allclose(input_coupling, [first, 0.0], rtol=1e-12, atol=0), f"{edge} at {voltage} V: input coupling {input_coupling.tolist()}"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_network_with_a_ladder_load(edge):
    driver = chain_model([inverter(0.1e-3), inverter(0.4e-3)])
    receiver = chain_model([inverter(0.2e-3), inverter(0.3e-3)], RECEIVER)
    wire = Ladder("resistive", "li1", 200.0, 8, 15e3, 24e-15)
    network, guess, far = driver.network(edge, LadderLoad(wire, receiver))
    stages, segments = len(driver.stages), wire.segments

    # count the nodes
    size = len(network.names)
    inner = size - 1
    assert size == stages + segments + 1, f"{size} nodes for {stages} stages and {segments} segments"
    assert guess.shape == (size,), f"guess of shape {guess.shape}"
    assert far == stages + segments - 1, f"far end at node {far}"
    assert network.names[-1] == "receiver.a_n1", f"last node {network.names[-1]}"

    # sum the conductance rows
    conductance = network.conductance
    rows = np.abs(conductance.sum(axis=1))
    assert np.max(rows) < 1e-12 * np.max(np.abs(conductance)), f"row sums up to {np.max(rows):.3g} S"

    # find each segment between neighbours and nothing else
    segment = 1.0 / wire.segment_resistance
    ladder_nodes = list(range(stages - 1, stages + segments))
    off = conductance - np.diag(np.diag(conductance))
    for near, next_node in zip(ladder_nodes[:-1], ladder_nodes[1:]):
        pair = (off[near, next_node], off[next_node, near])
        assert pair == pytest.approx((-segment, -segment), rel=1e-12), f"nodes {near} and {next_node}: {pair} S against {-segment} S"
        off[near, next_node] = off[next_node, near] = 0.0
    assert not np.any(off), f"conductance off the ladder: {np.argwhere(off).tolist()}"

    # place the far end between two breakpoints and the receiver's node on one
    voltage = np.array(guess, dtype=float)
    voltage[far], voltage[inner] = 0.675, 1.35
    matrix, coupling = network.capacitance_at(voltage)

    # The far end is halfway between the 0.45 and 0.9 V weights of the receiver's
    # input pin, and its coupling reads the 1.35 V weight of the receiver's node.
    own, values = DRIVER[edge], RECEIVER[edge]
    pin = 0.5 * (values.input[1] + values.input[2])
    coupled = values.miller[0][3]
    ends, middle = wire.capacitance / segments / 2, wire.capacitance / segments
    expected = {
        (stages - 1, stages - 1): own.miller[1][0] + own.output[0] + ends,
        (far, far): ends + pin + coupled,
        (far, inner): -coupled,
        (inner, inner): coupled + values.node[0][3] + values.miller[1][3],
    }
    expected.update({(node, node): middle for node in ladder_nodes[1:-1]})
    for (row, column), farads in expected.items():
        found = matrix[row, column]
        print(f"{edge} capacitance [{row}, {column}]: {found * 1e15:.4f} fF, by hand {farads * 1e15:.4f} fF")
        assert found == pytest.approx(farads, rel=1e-12), f"{edge} capacitance [{row}, {column}]: {found:.6g} F against {farads:.6g} F"
    assert coupling.tolist() == pytest.approx([own.miller[0][0]] + [0.0] * (size - 1), rel=1e-12), f"input coupling {coupling.tolist()}"


def test_solve_point_fails_without_a_crossing_or_a_positive_delay():
    load = LumpedLoad(5e-15)

    # drive a model of no current
    silent = chain_model([table(lambda vin, vout: np.zeros_like(vin))] * 2)
    result = silent.solve_point("rise", ramp(10e-12, 50e-12, True), 0.5e-9, load, THRESHOLDS)
    print(f"no current: {result}")
    assert result.failed and "no rise crossing" in result.failure, f"no current: {result}"
    figures = (result.cell_delay, result.stage_delay, result.output_slew, result.far_slew)
    assert all(math.isnan(figure) for figure in figures), f"figures of a failed point: {figures}"

    # switch the first stage at 0.1 V under a 10 ns ramp
    early = chain_model([resistor(10e3, switch=0.1), inverter(0.4e-3)])
    result = early.solve_point("rise", ramp(10e-12, 10e-9, True), 12e-9, load, THRESHOLDS)
    print(f"early switch: {result}")
    assert result.failed and "is not positive" in result.failure, f"early switch: {result}"
    figures = (result.cell_delay, result.stage_delay, result.output_slew, result.far_slew)
    assert all(math.isnan(figure) for figure in figures), f"figures of a failed point: {figures}"

    # solve an ordinary point
    result = chain_model([inverter(0.1e-3), inverter(0.4e-3)]).solve_point("rise", ramp(10e-12, 50e-12, True), 1e-9, load, THRESHOLDS)
    print(f"ordinary: {result}")
    figures = (result.cell_delay, result.stage_delay, result.output_slew, result.far_slew)
    assert not result.failed, f"ordinary point failed: {result.failure}"
    assert all(math.isfinite(figure) and figure > 0 for figure in figures), f"figures of a passing point: {figures}"


class ChatteringTable(Bilinear):
    """A first stage that, once its input passes vdd/2, pushes 1 mA towards vdd/2 from either side, with no slope."""

    def evaluate(self, x: float, y: float) -> tuple[float, float, float]:
        if x < VDD / 2:
            return super().evaluate(x, y)
        return (1e-3 if y < VDD / 2 else -1e-3), 0.0, 0.0


def test_solve_point_fails_past_the_evaluation_limit_with_the_stage_named():
    # hold the first stage's output on the step of its table
    normal = inverter(0.1e-4)
    model = chain_model([ChatteringTable(normal.names, normal.axes, normal.values), inverter(0.1e-4)])
    began = time.perf_counter()
    result = model.solve_point("rise", ramp(10e-12, 20e-12, True), 2e-9, LumpedLoad(5e-15), THRESHOLDS)
    seconds = time.perf_counter() - began
    print(f"{result.failure}, after {seconds:.2f} s")

    # name the stage, the point and the limit
    assert result.failed, "a chattering table solved"
    assert result.failure.startswith("solve of nocell noarc, input rise into a lumped 5.000 fF, failed:"), result.failure
    assert f"passed {EVALUATION_LIMIT} right-hand side evaluations" in result.failure, result.failure
    assert seconds < 30, f"{seconds:.1f} s to reach the limit"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_solve_point_of_resistors_by_hand(edge):
    resistance, output, load = 10e3, 2e-15, 18e-15
    tau = resistance * (output + load)

    # A 1 kOhm first stage into 1 fF switches within a picosecond, a two-hundredth
    # of the second stage's time constant.
    capacitances = constant(1e-15, (0.0, 0.0), 1e-15, output)
    model = chain_model([resistor(1e3), resistor(resistance)], {"rise": capacitances, "fall": capacitances})

    # step the input with a 1 fs ramp
    result = model.solve_point(edge, ramp(20e-12, 1e-15, edge == "rise"), 20e-12 + 15 * tau, LumpedLoad(load), THRESHOLDS)
    assert not result.failed, f"{edge}: {result.failure}"
    delay, transition = result.cell_delay, result.output_slew
    print(
        f"{edge}: delay {delay * 1e12:.4f} ps against ln(2) RC {math.log(2) * tau * 1e12:.4f} ps, "
        f"20-80% {transition * 1e12:.4f} ps against ln(4) RC {math.log(4) * tau * 1e12:.4f} ps"
    )
    assert delay == pytest.approx(math.log(2) * tau, rel=0.02), f"{edge} delay {delay * 1e12:.4f} ps"
    assert transition == pytest.approx(math.log(4) * tau, rel=0.02), f"{edge} 20-80% {transition * 1e12:.4f} ps"


def test_output_timing_times_a_node_that_leads_its_input():
    load = LumpedLoad(5e-15)
    early = chain_model([resistor(10e3, switch=0.1), inverter(0.4e-3)])
    waveform = ramp(10e-12, 10e-9, True)

    # the input crosses 0.9 V at 5.01 ns, the output earlier
    timing = early.output_timing("rise", waveform, 12e-9, load, THRESHOLDS)
    print(f"early switch: {timing}")
    assert not isinstance(timing, str), timing
    moment, slew = timing
    assert 0 < moment < 5.01e-9 and slew > 0

    # a model of no current has no timing, and says why
    silent = chain_model([table(lambda vin, vout: np.zeros_like(vin))] * 2)
    assert "does not finish its rise" in silent.output_timing("rise", ramp(10e-12, 50e-12, True), 0.5e-9, load, THRESHOLDS)


def pin_only(pin: float) -> Capacitances:
    """A receiver whose pin has a constant capacitance and whose inner node does not couple back to it."""
    return Capacitances(flat(pin), (flat(0.0), flat(0.0)), (flat(1e-15),), flat(1e-15), BREAKPOINT_VOLTS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_driven_wire_of_one_segment_by_hand(edge):
    # one 10 kOhm segment of 20 fF into a pin of 2 fF on a rise and 5 fF on a fall
    wire = Ladder("resistive", "li1", 100.0, 1, 10e3, 20e-15)
    pins = {"rise": 2e-15, "fall": 5e-15}
    receiver = chain_model([inverter(0.1e-3), inverter(0.1e-3)], {name: pin_only(farads) for name, farads in pins.items()})
    tau = wire.resistance * (wire.capacitance / 2 + pins[edge])

    # step the near end with a 1 fs ramp
    result = solve_driven_wire(ramp(20e-12, 1e-15, edge == "rise"), 20e-12 + 15 * tau, wire, receiver, edge, THRESHOLDS)
    assert not result.failed, f"{edge}: {result.failure}"
    print(f"{edge}: delay {result.delay * 1e12:.4f} ps against ln(2) RC {math.log(2) * tau * 1e12:.4f} ps, 20-80% {result.far_slew * 1e12:.4f} ps against ln(4) RC {math.log(4) * tau * 1e12:.4f} ps")
    assert result.delay == pytest.approx(math.log(2) * tau, rel=0.01)
    assert result.far_slew == pytest.approx(math.log(4) * tau, rel=0.01)


def test_driven_wire_fails_without_a_crossing_or_a_finished_edge():
    wire = Ladder("resistive", "li1", 100.0, 8, 10e3, 20e-15)
    receiver = chain_model([inverter(0.1e-3), inverter(0.1e-3)], {edge: pin_only(2e-15) for edge in ("rise", "fall")})

    # hold the near end low, then stop a rise long before the far end finishes
    flat_input = Waveform(np.array([0.0, 1e-9]), np.array([0.0, 0.0]))
    for waveform, stop, reason in ((flat_input, 1e-9, "the near end does not cross"), (ramp(10e-12, 1e-12, True), 20e-12, "the far end does not finish its rise")):
        result = solve_driven_wire(waveform, stop, wire, receiver, "rise", THRESHOLDS)
        print(result)
        assert result.failed and reason in result.failure
        assert math.isnan(result.delay) and math.isnan(result.far_slew)
