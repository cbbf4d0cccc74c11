"""Wire reduction tests."""

import math
from pathlib import Path
from string import Template

import numpy as np
import pytest

from zarc.csm.fit import BREAKPOINTS, Capacitances
from zarc.csm.model import CsmModel, ModelError, ReducedLoad
from zarc.csm.solve import Bilinear, Waveform
from zarc.csm.tables import AXES, grid
from zarc.kit import load_kit
from zarc.measure import delay, slew
from zarc.runner import Deck, Runner
from zarc.thresholds import Thresholds
from zarc.wire.ladder import Ladder, WireError, ladder
from zarc.wire.reduce import Reduction, chain_moments, ladder_moments, pi_elements, reduce, transfer_poles

CASES = Path(__file__).resolve().parent / "cases"
DRIVEN_DECK = (CASES / "ladder_driven.sp").read_text()

VDD = 1.8
THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
BREAKPOINT_VOLTS = tuple(float(volts) for volts in VDD * np.linspace(0.0, 1.0, BREAKPOINTS))


@pytest.fixture(scope="module")
def technology_lef():
    return load_kit("sky130hd", "tt").technology_lef


def test_single_section_by_hand():
    resistance, capacitance = 2e3, 3e-15
    tau = resistance * capacitance
    moments = chain_moments([resistance], [0.0, capacitance])

    # Y = s C / (1 + s R C) and H = 1 / (1 + s R C)
    assert moments.admittance == pytest.approx((capacitance, -resistance * capacitance**2, resistance**2 * capacitance**3), rel=1e-12)
    assert moments.transfer == pytest.approx((-tau, tau**2), rel=1e-12)

    # the pi of one section is the section itself, and its transfer one pole
    near, series, far = pi_elements(moments.admittance)
    assert near == pytest.approx(0.0, abs=1e-12 * capacitance)
    assert (series, far) == pytest.approx((resistance, capacitance), rel=1e-12)
    first, second = transfer_poles(moments.transfer)
    assert first == pytest.approx(tau, rel=1e-12)
    assert second == pytest.approx(0.0, abs=1e-12 * tau**2)


def test_two_unequal_sections_by_hand():
    # Elmore to the far end: R1 (C1 + C2) + R2 C2, in both orders of the values
    for (first_r, second_r), (first_c, second_c) in (((1e3, 3e3), (2e-15, 5e-15)), ((3e3, 1e3), (5e-15, 2e-15))):
        moments = chain_moments([first_r, second_r], [0.0, first_c, second_c])
        assert -moments.transfer[0] == pytest.approx(first_r * (first_c + second_c) + second_r * second_c, rel=1e-12)
        assert moments.admittance[0] == pytest.approx(first_c + second_c, rel=1e-12)
        assert -moments.admittance[1] == pytest.approx(first_r * (first_c + second_c) ** 2 + second_r * second_c**2, rel=1e-12)


def test_uniform_line_within_one_percent_at_64_segments():
    resistance, capacitance = 22.6e3, 26.4e-15
    wire = Ladder("resistive", "li1", 300, 64, resistance, capacitance)
    moments = ladder_moments(wire, 0.0)

    # the distributed line: Y = s C - s^2 R C^2 / 3 + s^3 2 R^2 C^3 / 15, H = 1 - s R C / 2 + s^2 5 (R C)^2 / 24
    rc = resistance * capacitance
    assert moments.admittance == pytest.approx((capacitance, -rc * capacitance / 3, 2 * rc**2 * capacitance / 15), rel=0.01)
    assert moments.transfer == pytest.approx((-rc / 2, 5 * rc**2 / 24), rel=0.01)
    near, series, far = pi_elements(moments.admittance)
    print(f"pi of 64 segments: C1 = {near / capacitance:.5f} C, R = {series / resistance:.5f} R, C2 = {far / capacitance:.5f} C")
    assert (near, series, far) == pytest.approx((capacitance / 6, 12 * resistance / 25, 5 * capacitance / 6), rel=0.01)


def test_far_capacitance_adds_to_the_far_node(technology_lef):
    wire = ladder(technology_lef, "resistive", 200)
    bare, loaded = ladder_moments(wire, 0.0), ladder_moments(wire, 2e-15)
    assert loaded.admittance[0] - bare.admittance[0] == pytest.approx(2e-15, rel=1e-9)
    assert bare.transfer[0] - loaded.transfer[0] == pytest.approx(wire.resistance * 2e-15, rel=1e-9)


def test_reduce_keeps_the_total_capacitance(technology_lef):
    wire = ladder(technology_lef, "resistive", 300)
    pi, elmore = reduce(wire, 2e-15, "pi"), reduce(wire, 2e-15, "elmore")
    assert pi.capacitance == pytest.approx(wire.capacitance + 2e-15, rel=1e-9)
    assert elmore == Reduction("elmore", pytest.approx(wire.capacitance + 2e-15, rel=1e-9), 0.0, 0.0, pytest.approx(pi.first, rel=1e-12), 0.0)
    assert pi.second > 0


@pytest.mark.parametrize(
    "resistances, capacitances, message",
    [
        ([], [1e-15], "at least one resistor"),
        ([1e3], [1e-15], "needs 2 node capacitances"),
        ([1e3, float("nan")], [0, 1e-15, 1e-15], "not finite"),
        ([0.0], [0, 1e-15], "positive resistances"),
        ([1e3], [0, -1e-15], "positive resistances"),
        ([1e3], [0, 0], "no capacitance"),
    ],
    ids=["empty", "short", "nan", "zero_resistance", "negative_capacitance", "no_capacitance"],
)
def test_garbled_chain_fails(resistances, capacitances, message):
    with pytest.raises(WireError, match=message):
        chain_moments(resistances, capacitances)


@pytest.mark.parametrize("far", [-1e-18, float("inf"), float("nan")])
def test_bad_far_capacitance_fails(technology_lef, far):
    with pytest.raises(WireError, match="far-end capacitance"):
        ladder_moments(ladder(technology_lef, "resistive", 100), far)


def test_unknown_reduction_fails(technology_lef):
    with pytest.raises(WireError, match="unknown reduction 'nokit'"):
        reduce(ladder(technology_lef, "resistive", 100), 0.0, "nokit")


def test_admittance_moments_without_a_pi_fail():
    for moments in ((1e-15, 1e-27, 1e-39), (1e-15, -1e-27, -1e-39), (0.0, -1e-27, 1e-39), (1e-15, float("nan"), 1e-39)):
        with pytest.raises(WireError):
            pi_elements(moments)

    # y1 just under y2^2 / y3 leaves a negative near capacitance
    with pytest.raises(WireError, match="near capacitance .* is negative"):
        pi_elements((1e-15 * (1 - 1e-9), -1e-27, 1e-39))
    assert pi_elements((1e-15 * (1 + 1e-9), -1e-27, 1e-39))[0] > 0


def test_transfer_moments_past_each_limit():
    tau = 1e-11

    # a2 just below zero, then zero
    with pytest.raises(WireError, match="negative a2"):
        transfer_poles((-tau, tau**2 * (1 + 1e-9)))
    assert transfer_poles((-tau, tau**2)) == (tau, 0.0)

    # m1 of zero, then just negative
    with pytest.raises(WireError, match="is not negative"):
        transfer_poles((0.0, 0.0))
    assert transfer_poles((-1e-18, 0.0))[0] == 1e-18
    with pytest.raises(WireError, match="not finite"):
        transfer_poles((float("nan"), 0.0))


def one_stage(resistance: float, output: float) -> CsmModel:
    """One inverting stage: a linear resistor to ground with the input high, to vdd with it low."""
    axis = grid(VDD)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    table = Bilinear(AXES, (axis, axis.copy()), np.where(vin > VDD / 2, -vout / resistance, (VDD - vout) / resistance))
    flat = lambda farads: (farads,) * BREAKPOINTS
    capacitances = Capacitances(flat(1e-15), (flat(0.0),), (), flat(output), BREAKPOINT_VOLTS)
    stages = [{"kind": "inverter", "input": "A", "output": "Y", "held": {}}]
    return CsmModel("nocell", "noarc", "tt", VDD, stages, [table], {"rise": capacitances, "fall": capacitances}, True)


def ngspice_driven(tmp_path, wire: Ladder, drive: float, output: float, load: float, start: float, stop: float) -> dict:
    """Input, near-end and far-end waveforms of a falling step through a resistor into the full ladder."""
    text = Template(DRIVEN_DECK).safe_substitute(
        source=f"0 {VDD} {start:.12g} {VDD} {start + 1e-15:.12g} 0",
        drive=f"{drive:g}",
        output=f"{output:g}",
        load=f"{load:g}",
        elements=wire.elements("w", "near", "far"),
        step="0.2p",
        stop=f"{stop:.12g}",
    )
    plot = Runner(tmp_path / "build", jobs=1).run(Deck("ladder_driven", text)).plots[0]
    return {name: plot.trace(trace) for name, trace in (("time", "time"), ("input", "v(src)"), ("near", "v(near)"), ("far", "v(far)"))}


def figures_of(waves: dict) -> dict:
    """Near and far 50% delays from the source's fall and the far 20-80% slew, in s."""
    time = waves["time"]
    return {
        "near_delay": delay(time, waves["input"], waves["near"], "fall", "fall", THRESHOLDS, VDD),
        "far_delay": delay(time, waves["input"], waves["far"], "fall", "fall", THRESHOLDS, VDD),
        "far_slew": slew(time, waves["far"], "fall", THRESHOLDS, VDD),
    }


def solved(model: CsmModel, reduction: Reduction, start: float, stop: float) -> dict:
    step = Waveform(np.array([0.0, start, start + 1e-15]), np.array([0.0, 0.0, VDD]))
    result = model.solve_point("rise", step, stop, ReducedLoad(reduction), THRESHOLDS)
    assert not result.failed, result.failure
    return {"near_delay": result.cell_delay, "far_delay": result.stage_delay, "far_slew": result.far_slew}


def test_far_end_of_a_step_against_ngspice(technology_lef, tmp_path):
    wire = ladder(technology_lef, "resistive", 300, 64)
    load, start, stop = 2e-15, 10e-12, 2e-9
    reference = figures_of(ngspice_driven(tmp_path, wire, 1.0, 1e-18, load, start, stop))

    # A 1 ohm driver into the wire settles within a femtosecond, so the near end
    # steps and the far end shows the transfer alone.
    model = one_stage(1.0, 1e-18)
    found = {kind: solved(model, reduce(wire, load, kind), start, stop) for kind in ("pi", "elmore")}
    for name in ("far_delay", "far_slew"):
        print(f"{name}: ngspice {reference[name] * 1e12:.3f} ps, pi {found['pi'][name] * 1e12:.3f} ps, elmore {found['elmore'][name] * 1e12:.3f} ps")

    # Two poles matched to the uniform line's moments reach 50% at 0.389 RC against
    # its 0.379 RC. A factor of 2 in either coefficient, or the Elmore delay's one
    # pole, moves a figure by more than 8%.
    assert found["pi"]["far_delay"] == pytest.approx(reference["far_delay"], rel=0.04)
    assert found["pi"]["far_slew"] == pytest.approx(reference["far_slew"], rel=0.04)
    assert abs(found["elmore"]["far_delay"] / reference["far_delay"] - 1) > 0.06


def test_driven_pi_against_ngspice(technology_lef, tmp_path):
    wire = ladder(technology_lef, "resistive", 300, 64)
    drive, output, load, start, stop = 2e3, 2e-15, 2e-15, 10e-12, 3e-9
    reference = figures_of(ngspice_driven(tmp_path, wire, drive, output, load, start, stop))
    model = one_stage(drive, output)
    found = {kind: solved(model, reduce(wire, load, kind), start, stop) for kind in ("pi", "elmore")}
    for name in ("near_delay", "far_delay", "far_slew"):
        print(f"{name}: ngspice {reference[name] * 1e12:.3f} ps, pi {found['pi'][name] * 1e12:.3f} ps, elmore {found['elmore'][name] * 1e12:.3f} ps")

    # The pi's near end is matched in three moments only and runs late early in
    # the edge, so only the far end is held; the Elmore lump slows the near end most.
    assert found["pi"]["far_delay"] == pytest.approx(reference["far_delay"], rel=0.03)
    assert found["pi"]["far_slew"] == pytest.approx(reference["far_slew"], rel=0.03)
    assert found["elmore"]["near_delay"] > 3 * found["pi"]["near_delay"] > 3 * reference["near_delay"]


def test_reduced_load_refuses_bad_values():
    model = one_stage(1e3, 1e-15)
    step = Waveform(np.array([0.0, 1e-12, 2e-12]), np.array([0.0, 0.0, VDD]))
    for reduction in (
        Reduction("pi", 1e-15, 1e3, 0.0, 1e-11, 1e-23),
        Reduction("pi", 1e-15, 1e3, 1e-15, 0.0, 0.0),
        Reduction("pi", -1e-15, 1e3, 1e-15, 1e-11, 0.0),
        Reduction("pi", 1e-15, 1e3, 1e-15, 1e-11, math.nan),
    ):
        with pytest.raises(ModelError):
            model.solve_point("rise", step, 1e-9, ReducedLoad(reduction), THRESHOLDS)
