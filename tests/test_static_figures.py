"""Pin capacitance and leakage figures."""

import re
import time
from pathlib import Path
from string import Template
from types import SimpleNamespace

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.kit import load_kit, read_kit_arc
from zarc.liberty import stimulus
from zarc.liberty.figures import LEAKAGE_SETTLED_SHARE, leakage_powers, pin_capacitances
from zarc.liberty.stimulus import LEAKAGE_STOP_NS
from zarc.measure import MeasureError, charge
from zarc.raw import Plot, RawError
from zarc.runner import LOG_NAME, Deck
from zarc.stimulus import Schedule, common_values, instance_ports, level, node_name

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sky130_fd_sc_hd__dlclkp_1"
VDD = 1.8
RAIL_SHARE = 0.1

# rise and fall capacitance of each pin in pF; all four differ, so a swapped
# edge, a swapped pin or a factor of 2 reads back wrong
RAMP_CAPACITANCE = {"CLK": (0.002, 0.003), "GATE": (0.0012, 0.0013)}
RAMP_TIMES = Schedule(rise_start=0.1, rise_end=0.2, fall_start=1.2, fall_end=1.3, stop=2.3, max_step=0.002)
RAMP_SAMPLE_NS = 1e-5
RAMP_TOLERANCE = 0.005

# oxide thickness toxe of the tt models, read from every bin of the sky130 model
# library's nfet_01v8 and pfet_01v8_hvt model sets (epsrox = 3.9 in both)
EPSILON_0 = 8.8541878128e-12
EPSILON_OX = 3.9 * EPSILON_0
TOXE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}

# model, w and l in um of the transistors whose gate is GATE
GATE_DEVICES = [("sky130_fd_pr__nfet_01v8", 0.42, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15)]
OXIDE_TOLERANCE = 0.30

TRANSIENT_STATE = {"CLK": 1, "GATE": 0, "M0": 1, "GCLK": 1}
TRANSIENT_STEP_NS = 0.1
TRANSIENT_STOP_NS = 100.0
TRANSIENT_AVERAGE_NS = 10.0
TRANSIENT_TOLERANCE = 0.05
GMIN_OPTION = " gmin=1e-15"
DEFAULT_GMIN_RISE = 2.0

# at time zero the .ic values hold the stored nodes, and their sources carry part of
# the current that the supply delivers once they are released
START_CURRENT_SHARE = 0.5

# the held state whose stored node op lost at ff, compared against op at tt
OPERATING_POINT_STATE = {"CLK": 1, "GATE": 1, "M0": 0, "GCLK": 0}
OPERATING_POINT_TOLERANCE = 0.02


def make_plot(name: str, data: dict[str, np.ndarray]) -> Plot:
    variables = [(trace, "voltage" if trace.startswith("v(") else "current") for trace in data]
    return Plot("synthetic", name, frozenset({"real"}), variables, data, Path("synthetic.raw"))


def ramp_plot(capacitance: dict[str, tuple[float, float]], times: Schedule = RAMP_TIMES) -> Plot:
    """The plot of a capacitance deck whose pins are ideal capacitors on ideal ramps."""
    moments = np.linspace(0.0, times.stop * 1e-9, round(times.stop / RAMP_SAMPLE_NS) + 1)
    corners = np.array([0.0, times.rise_start, times.rise_end, times.fall_start, times.fall_end, times.stop]) * 1e-9
    voltage = np.interp(moments, corners, [0.0, 0.0, VDD, VDD, 0.0, 0.0])
    slope = np.gradient(voltage, moments)

    data = {"time": moments}
    for pin, (rise, fall) in capacitance.items():
        prefix = f"{pin.lower()}_"
        data[f"v({node_name(pin, prefix)})"] = voltage

        # the source's current is positive into its plus node, the pin's opposite
        pin_current = np.where(slope > 0, rise, fall) * 1e-12 * slope
        data[f"i(vcap{pin.lower()})"] = -pin_current
    return make_plot("transient", data)


def leakage_plot(cell, states: list[dict], currents: list[float], offsets: dict[str, float] | None = None, middle_share: float = 1.0) -> Plot:
    """Time zero, half time and the last time point of a leakage deck: nodes at their rails, supply currents in A.

    The offsets move the last two time points. The supply currents at half time are
    middle_share times their final values.
    """
    offsets = offsets or {}
    data = {"time": np.array([0.0, LEAKAGE_STOP_NS * 0.5e-9, LEAKAGE_STOP_NS * 1e-9])}
    for number, (state, current) in enumerate(zip(states, currents)):
        traces = {f"v(xs{number}.{node})": float(level(state[name], VDD)) for name, node in cell.storage.items()}
        traces |= {f"v(s{number}_{output.lower()})": float(level(state[output], VDD)) for output in cell.outputs}

        # the supply source delivers the current, so it reads negative
        traces[f"i(vvpwr{number})"] = -current
        for trace, value in traces.items():
            final = value + offsets.get(trace, 0.0)
            if trace.startswith("i("):
                data[trace] = np.array([value * START_CURRENT_SHARE, final * middle_share, final])
            else:
                data[trace] = np.array([value, final, final])
    return make_plot("transient", data)


@pytest.fixture(scope="module")
def cell():
    return load_cells()[CELL]


# pin_capacitances on ideal ramps


def test_pin_capacitance_reads_back_rise_and_fall(cell):
    found = pin_capacitances(ramp_plot(RAMP_CAPACITANCE), cell, RAMP_TIMES, VDD)

    assert set(found) == set(cell.inputs)
    for pin, (rise, fall) in RAMP_CAPACITANCE.items():
        print(f"{pin}: rise {found[pin][0] * 1e3:.5f} fF (set {rise * 1e3:g}), fall {found[pin][1] * 1e3:.5f} fF (set {fall * 1e3:g})")
        assert found[pin][0] == pytest.approx(rise, rel=RAMP_TOLERANCE), f"{pin} rise_capacitance"
        assert found[pin][1] == pytest.approx(fall, rel=RAMP_TOLERANCE), f"{pin} fall_capacitance"


@pytest.mark.parametrize(
    "capacitance",
    [
        {"CLK": (0.002, 0.003), "GATE": (-0.0012, -0.0013)},
        {"CLK": (-0.002, 0.003), "GATE": (0.0012, 0.0013)},
        {"CLK": (0.002, -0.003), "GATE": (0.0012, 0.0013)},
        {"CLK": (0.002, 0.003), "GATE": (-1e-6, 0.0013)},
        {"CLK": (0.002, 0.003), "GATE": (0.0012, -1e-6)},
    ],
    ids=["gate_both_edges", "clk_rise", "clk_fall", "gate_rise_just_negative", "gate_fall_just_negative"],
)
def test_pin_capacitance_of_wrong_sign_raises(cell, capacitance):
    with pytest.raises(MeasureError, match="must be positive") as failure:
        pin_capacitances(ramp_plot(capacitance), cell, RAMP_TIMES, VDD)
    print(failure.value)


def test_pin_capacitance_just_positive_reads_back(cell):
    found = pin_capacitances(ramp_plot({"CLK": (0.002, 0.003), "GATE": (1e-6, 1e-6)}), cell, RAMP_TIMES, VDD)

    print(f"GATE: rise {found['GATE'][0]:.4g} pF, fall {found['GATE'][1]:.4g} pF")
    assert found["GATE"][0] == pytest.approx(1e-6, rel=0.05)
    assert found["GATE"][1] == pytest.approx(1e-6, rel=0.05)


def test_pin_capacitance_missing_current_raises(cell):
    plot = ramp_plot(RAMP_CAPACITANCE)
    del plot.data["i(vcapgate)"]

    with pytest.raises(RawError, match="no trace 'i\\(vcapgate\\)'"):
        pin_capacitances(plot, cell, RAMP_TIMES, VDD)


def test_pin_capacitance_garbled_current_raises(cell):
    plot = ramp_plot(RAMP_CAPACITANCE)
    plot.data["i(vcapclk)"][100] = np.nan

    with pytest.raises(MeasureError, match="NaN"):
        pin_capacitances(plot, cell, RAMP_TIMES, VDD)


# leakage_powers at the last time point


def test_leakage_power_reads_back(cell):
    states = cell.states()
    currents = [(number + 1) * 1e-12 for number in range(len(states))]

    powers = leakage_powers(leakage_plot(cell, states, currents), cell, states, VDD)

    for state, current, power in zip(states, currents, powers):
        print(f"{state}: {current * 1e12:g} pA gives {power:.4f} nW")
    assert powers == pytest.approx([current * VDD * 1e9 for current in currents], rel=1e-12)


def test_leakage_ignores_time_zero(cell):
    """Nodes at the wrong rails and a reversed current at time zero leave the last time point's figures."""
    states = cell.states()[:2]
    plot = leakage_plot(cell, states, [1e-12, 2e-12])
    for trace, values in plot.data.items():
        if trace.startswith("v("):
            values[0] = VDD - values[-1]
        elif trace.startswith("i("):
            values[0] = -values[-1]

    powers = leakage_powers(plot, cell, states, VDD)

    print(f"time zero garbled: {powers[0]:.4f} nW, {powers[1]:.4f} nW")
    assert powers == pytest.approx([1e-12 * VDD * 1e9, 2e-12 * VDD * 1e9], rel=1e-12)


@pytest.mark.parametrize("middle_share", [1 - 0.9 * LEAKAGE_SETTLED_SHARE, 1 + 0.9 * LEAKAGE_SETTLED_SHARE], ids=["rising", "falling"])
def test_leakage_settling_within_limit_passes(cell, middle_share):
    states = cell.states()[:1]
    powers = leakage_powers(leakage_plot(cell, states, [1e-12], middle_share=middle_share), cell, states, VDD)
    assert powers == pytest.approx([1e-12 * VDD * 1e9], rel=1e-12)


@pytest.mark.parametrize("middle_share", [1 - 1.1 * LEAKAGE_SETTLED_SHARE, 1 + 1.1 * LEAKAGE_SETTLED_SHARE], ids=["rising", "falling"])
def test_leakage_still_moving_raises(cell, middle_share):
    states = cell.states()[:1]
    with pytest.raises(MeasureError, match="has not settled") as failure:
        leakage_powers(leakage_plot(cell, states, [1e-12], middle_share=middle_share), cell, states, VDD)
    print(failure.value)


@pytest.mark.parametrize("order", ["first_smaller", "first_larger"])
def test_leakage_powers_follow_state_order(cell, order):
    states = [cell.states()[0], cell.states()[3]]
    currents = [2e-12, 5e-12] if order == "first_smaller" else [5e-12, 2e-12]

    powers = leakage_powers(leakage_plot(cell, states, currents), cell, states, VDD)

    print(f"{order}: {powers[0]:.4f} nW, {powers[1]:.4f} nW")
    assert powers == pytest.approx([currents[0] * VDD * 1e9, currents[1] * VDD * 1e9], rel=1e-12)


def off_rail(state: dict, name: str, share: float) -> float:
    """An offset of share of vdd from a node's rail, towards the other rail."""
    return (-share if state[name] else share) * VDD


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize(("share", "raises"), [(RAIL_SHARE + 0.001, True), (RAIL_SHARE - 0.001, False)], ids=["just_past", "just_inside"])
@pytest.mark.parametrize(("name", "message"), [("M0", "stored node M0 sits at"), ("GCLK", "output GCLK sits at")], ids=["stored_node", "output"])
def test_leakage_node_off_rail(cell, name, message, level, share, raises):
    states = [state for state in cell.states() if state[name] == level][:1]
    trace = f"v(xs0.{cell.storage['M0']})" if name == "M0" else "v(s0_gclk)"
    plot = leakage_plot(cell, states, [1e-12], {trace: off_rail(states[0], name, share)})

    if raises:
        with pytest.raises(MeasureError, match=message) as failure:
            leakage_powers(plot, cell, states, VDD)
        print(failure.value)
    else:
        assert leakage_powers(plot, cell, states, VDD) == pytest.approx([1e-12 * VDD * 1e9])


@pytest.mark.parametrize("current", [-1e-15, 0.0, -2e-12], ids=["just_negative", "zero", "reversed"])
def test_leakage_supply_current_of_wrong_sign_raises(cell, current):
    states = cell.states()[:2]

    with pytest.raises(MeasureError, match="is not positive") as failure:
        leakage_powers(leakage_plot(cell, states, [1e-12, current]), cell, states, VDD)
    print(failure.value)


def test_leakage_missing_output_raises(cell):
    states = cell.states()[:2]
    plot = leakage_plot(cell, states, [1e-12, 2e-12])
    del plot.data["v(s1_gclk)"]

    with pytest.raises(RawError, match="no trace 'v\\(s1_gclk\\)'"):
        leakage_powers(plot, cell, states, VDD)


@pytest.mark.parametrize("trace", ["v(xs0.a_642_307#)", "v(s0_gclk)", "i(vvpwr0)"])
def test_leakage_garbled_value_raises(cell, trace):
    states = cell.states()[:1]
    plot = leakage_plot(cell, states, [1e-12])
    plot.data[trace][-1] = np.nan

    with pytest.raises(MeasureError) as failure:
        leakage_powers(plot, cell, states, VDD)
    print(failure.value)


# simulations of the kit cell, run together


def transient_deck(kit, cell, state: dict) -> Deck:
    """One instance in one state, the stored value set by .ic, read by a transient."""
    vdd = kit.corner.vdd
    instances = [f"xdut {instance_ports(kit, cell)} {cell.name}"]
    instances += [f"v{pin.lower()} {node_name(pin)} 0 {level(state[pin], vdd)}" for pin in cell.inputs]
    initial_conditions = [f".ic v(xdut.{node})={level(state[name], vdd)}" for name, node in cell.storage.items()]
    traces = ["i(vvpwr)"] + [f"v(xdut.{node})" for node in cell.storage.values()] + [f"v({node_name(output)})" for output in cell.outputs]
    text = Template((CASES / "leakage_transient.sp").read_text()).substitute(
        raw="${raw}",
        **common_values(kit, cell.name),
        instances="\n".join(instances),
        initial_conditions="\n".join(initial_conditions),
        step=f"{TRANSIENT_STEP_NS:g}n",
        stop=f"{TRANSIENT_STOP_NS:g}n",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.leakage_transient", text)


def operating_point_deck(deck: Deck, storage_nodes: int) -> Deck:
    """A leakage deck turned back to the former method: stored values by .nodeset, read by op."""
    text, initial_conditions = re.subn(r"^\.ic ", ".nodeset ", deck.text, flags=re.MULTILINE)
    assert initial_conditions == storage_nodes, f"the leakage deck sets {initial_conditions} .ic values, not {storage_nodes}"
    text, transients = re.subn(r"^tran .*$", "op", text, flags=re.MULTILINE)
    assert transients == 1, f"the leakage deck has {transients} tran lines"

    # retitle the deck
    text = f"* {deck.name} by .nodeset and op\n" + text.split("\n", 1)[1]
    return Deck(f"{deck.name}_operating_point", text)


def static_decks(cell) -> tuple[list[Deck], Schedule, list[dict]]:
    """The capacitance deck, the leakage deck with and without its gmin and by op, the transient and the leakage deck at ff, built as the characteriser builds them."""
    kit = load_kit("sky130hd", "tt")
    fast_kit = load_kit("sky130hd", "ff")
    thresholds = kit.thresholds()
    kit_arc = read_kit_arc(kit, CELL, "GCLK", "CLK")
    slew = kit_arc.input_slews[len(kit_arc.input_slews) // 2]
    capacitance, times = stimulus.capacitance_deck(kit, cell, slew, kit_arc.loads[0], thresholds)
    states = cell.states()
    leakage = stimulus.leakage_deck(kit, cell, states)
    assert leakage.text.count(GMIN_OPTION) == 1, f"the leakage deck does not set{GMIN_OPTION} once"
    default_gmin = Deck(f"{CELL}.leakage_default_gmin", leakage.text.replace(GMIN_OPTION, ""))
    operating_point = operating_point_deck(stimulus.leakage_deck(kit, cell, [OPERATING_POINT_STATE]), len(cell.storage))
    transient = transient_deck(kit, cell, TRANSIENT_STATE)
    fast = stimulus.leakage_deck(fast_kit, cell, states)
    return [capacitance, leakage, default_gmin, operating_point, transient, fast], times, states


def early_static_decks(build: Path) -> list[Deck]:
    return static_decks(load_cells()[CELL])[0]


EARLY_DECKS = {"simulated": early_static_decks}


@pytest.fixture(scope="module")
def simulated(shared_runner, cell):
    """The static decks, in one run."""
    kit = load_kit("sky130hd", "tt")
    fast_kit = load_kit("sky130hd", "ff")
    decks, times, states = static_decks(cell)

    # run them in parallel
    started = time.monotonic()
    results = shared_runner.run_many(decks)
    print(f"simulations ran in {time.monotonic() - started:.1f} s")
    return SimpleNamespace(
        kit=kit,
        vdd=kit.corner.vdd,
        fast_vdd=fast_kit.corner.vdd,
        times=times,
        states=states,
        capacitance=results[0].plots[0],
        leakage=results[1].plots[0],
        default_gmin=results[2].plots[0],
        operating_point=results[3].plots[0],
        transient=results[4].plots[0],
        fast=results[5].plots[0],
        fast_gmin_stepping="gmin stepping" in (results[5].folder / LOG_NAME).read_text(),
    )


def gate_devices(kit, cell_name: str) -> list[tuple[str, float, float]]:
    """Model, w and l in um of each transistor of a cell whose gate is GATE."""
    devices = []
    inside = False
    for line in kit.netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell_name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and len(fields) > 5 and fields[2] == "GATE":
            sizes = dict(field.split("=") for field in fields[6:])

            # the netlist writes 0.42 um as 420000u under the model library's scale of 1u
            devices.append((fields[5], float(sizes["w"].rstrip("u")) * 1e-6, float(sizes["l"].rstrip("u")) * 1e-6))
    return devices


def test_gate_capacitance_against_oxide(simulated, cell):
    """GATE rise and fall capacitance against the oxide capacitance of the two gates it drives.

    The estimate is Cox * W * L of each gate, Cox = epsrox * eps0 / toxe, and
    nothing else: no overlap, fringe, junction or Miller part.
    """
    devices = gate_devices(simulated.kit, CELL)
    assert sorted((model, round(width, 6), round(length, 6)) for model, width, length in devices) == GATE_DEVICES, f"GATE drives {devices} in the kit netlist"

    # add the oxide capacitance of each gate
    oxide_total = 0.0
    for model, width, length in devices:
        oxide = EPSILON_OX / TOXE[model] * width * 1e-6 * length * 1e-6
        print(f"{model} w={width:g} l={length:g}: Cox {EPSILON_OX / TOXE[model] * 1e3:.3f} fF/um^2, {oxide * 1e15:.4f} fF")
        oxide_total += oxide
    estimate = oxide_total * 1e12

    # compare each edge
    found = pin_capacitances(simulated.capacitance, cell, simulated.times, simulated.vdd)
    for pin, (rise, fall) in found.items():
        print(f"{pin}: rise_capacitance {rise * 1e3:.4f} fF, fall_capacitance {fall * 1e3:.4f} fF")
    rise, fall = found["GATE"]
    print(f"GATE oxide capacitance {estimate * 1e3:.4f} fF; measured rise {rise / estimate:.3f} and fall {fall / estimate:.3f} times that")
    assert rise == pytest.approx(estimate, rel=OXIDE_TOLERANCE), "GATE rise_capacitance"
    assert fall == pytest.approx(estimate, rel=OXIDE_TOLERANCE), "GATE fall_capacitance"


def transient_power(plot: Plot, cell, state: dict, vdd: float) -> float:
    """Supply power in nW averaged over the end of the transient, with each node at its rail."""
    for name, node in cell.storage.items():
        value = float(plot.trace(f"v(xdut.{node})")[-1])
        assert abs(value - float(level(state[name], vdd))) <= RAIL_SHARE * vdd, f"stored node {name} ends at {value:.3f} V"
    for output in cell.outputs:
        value = float(plot.trace(f"v({node_name(output)})")[-1])
        assert abs(value - float(level(state[output], vdd))) <= RAIL_SHARE * vdd, f"output {output} ends at {value:.3f} V"

    # average the current the supply delivers
    moments = plot.trace("time")
    stop = float(moments[-1])
    assert stop == pytest.approx(TRANSIENT_STOP_NS * 1e-9), f"the transient stopped at {stop * 1e9:.3f} ns"
    start = stop - TRANSIENT_AVERAGE_NS * 1e-9
    current = -charge(moments, plot.trace("i(vvpwr)"), start, stop) / (stop - start)
    return current * vdd * 1e9


def test_leakage_against_transient(simulated, cell):
    """The leakage of one state at the end of the leakage deck against the average of a 100 ns transient."""
    states = simulated.states
    number = states.index(TRANSIENT_STATE)

    leakage = leakage_powers(simulated.leakage, cell, states, simulated.vdd)[number]
    transient = transient_power(simulated.transient, cell, TRANSIENT_STATE, simulated.vdd)

    print(f"{TRANSIENT_STATE}: leakage deck {leakage * 1e3:.4f} pW, 100 ns transient {transient * 1e3:.4f} pW, ratio {transient / leakage:.4f}")
    assert transient == pytest.approx(leakage, rel=TRANSIENT_TOLERANCE)


def test_leakage_against_operating_point(simulated, cell):
    """The leakage of one state at the end of the leakage deck against op with .nodeset, at tt where op converges."""
    states = simulated.states
    number = states.index(OPERATING_POINT_STATE)

    leakage = leakage_powers(simulated.leakage, cell, states, simulated.vdd)[number]

    # read the op result directly, as it has no time axis
    stored = {name: float(simulated.operating_point.trace(f"v(xs0.{node})")[0]) for name, node in cell.storage.items()}
    assert all(abs(value - float(level(OPERATING_POINT_STATE[name], simulated.vdd))) <= RAIL_SHARE * simulated.vdd for name, value in stored.items()), stored
    operating_point = -float(simulated.operating_point.trace("i(vvpwr0)")[0]) * simulated.vdd * 1e9

    print(f"{OPERATING_POINT_STATE}: leakage deck {leakage * 1e3:.4f} pW, op {operating_point * 1e3:.4f} pW, ratio {leakage / operating_point:.6f}")
    assert leakage == pytest.approx(operating_point, rel=OPERATING_POINT_TOLERANCE)


def test_leakage_holds_states_at_ff(simulated, cell):
    """At ff, where op falls back to gmin stepping, every stored node and output sits at its rail and every power is positive."""
    vdd = simulated.fast_vdd
    plot = simulated.fast
    print(f"ff leakage deck: gmin stepping {'in' if simulated.fast_gmin_stepping else 'not in'} its log")

    # check every node at the last time point
    for number, state in enumerate(simulated.states):
        nodes = {name: f"v(xs{number}.{node})" for name, node in cell.storage.items()}
        nodes |= {output: f"v(s{number}_{output.lower()})" for output in cell.outputs}
        values = {name: float(plot.trace(trace)[-1]) for name, trace in nodes.items()}
        print(f"{state}: " + ", ".join(f"{name} {value:.4f} V" for name, value in values.items()))
        for name, value in values.items():
            assert abs(value - float(level(state[name], vdd))) <= RAIL_SHARE * vdd, f"{state}: {name} sits at {value:.3f} V"

    # check every power
    powers = leakage_powers(plot, cell, simulated.states, vdd)
    for state, power in zip(simulated.states, powers):
        print(f"{state}: {power * 1e3:.4f} pW")
    assert all(power > 0 for power in powers)


def test_leakage_rises_at_default_gmin(simulated, cell):
    """At ngspice's default gmin of 1e-12 S the gmin conductances carry more current than the devices leak."""
    states = simulated.states
    low_gmin = leakage_powers(simulated.leakage, cell, states, simulated.vdd)
    default_gmin = leakage_powers(simulated.default_gmin, cell, states, simulated.vdd)

    for state, low, default in zip(states, low_gmin, default_gmin):
        print(f"{state}: gmin 1e-15 S {low * 1e3:.4f} pW, default gmin {default * 1e3:.4f} pW, {default / low:.2f} times")
    for state, low, default in zip(states, low_gmin, default_gmin):
        assert default > DEFAULT_GMIN_RISE * low, f"{state}: leakage at default gmin is only {default / low:.2f} times that at 1e-15 S"
