"""Tests of waveform measurements."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from zarc.measure import MeasureError, charge, crossing, delay, slew
from zarc.thresholds import Thresholds

VDD = 1.8
NS = 1e-9
CASES = Path(__file__).parent / "cases"

STANDARD = Thresholds(
    input_threshold_pct_rise=50.0,
    input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0,
    output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=20.0,
    slew_lower_threshold_pct_fall=20.0,
    slew_upper_threshold_pct_rise=80.0,
    slew_upper_threshold_pct_fall=80.0,
    slew_derate_from_library=1.0,
)

ASYMMETRIC = Thresholds(
    input_threshold_pct_rise=30.0,
    input_threshold_pct_fall=70.0,
    output_threshold_pct_rise=40.0,
    output_threshold_pct_fall=60.0,
    slew_lower_threshold_pct_rise=30.0,
    slew_lower_threshold_pct_fall=40.0,
    slew_upper_threshold_pct_rise=70.0,
    slew_upper_threshold_pct_fall=60.0,
    slew_derate_from_library=0.5,
)


def sample(corners, count=2001):
    """Sample a piecewise-linear waveform on a non-uniform time grid.

    The grid holds every corner, so linear interpolation between samples
    reproduces the waveform exactly.
    """
    corner_time = np.array([point[0] for point in corners])
    corner_voltage = np.array([point[1] for point in corners])
    grid = corner_time[0] + (corner_time[-1] - corner_time[0]) * np.linspace(0.0, 1.0, count) ** 2
    time = np.union1d(grid, corner_time)
    return time, np.interp(time, corner_time, corner_voltage)


def ramp_crossing(start, duration, pct, edge):
    """Time a full-swing linear ramp crosses pct of the swing."""
    fraction = pct / 100.0 if edge == "rise" else 1.0 - pct / 100.0
    return start + fraction * duration


# crossings just past each limit

def test_crossing_peak_just_above_level_crosses():
    level = 0.5 * VDD
    time, voltage = sample([(0, 0), (1 * NS, level + 1e-3), (2 * NS, 0)])

    rise = crossing(time, voltage, level, "rise")
    fall = crossing(time, voltage, level, "fall")

    assert rise == pytest.approx(level / (level + 1e-3) * NS, rel=1e-9)
    assert fall == pytest.approx((2 - level / (level + 1e-3)) * NS, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_peak_just_below_level_raises(edge):
    level = 0.5 * VDD
    time, voltage = sample([(0, 0), (1 * NS, level - 1e-3), (2 * NS, 0)])

    with pytest.raises(MeasureError, match=f"no {edge} crossing of 0.9 V"):
        crossing(time, voltage, level, edge)


def test_slew_upper_threshold_just_reached():
    upper = 0.8 * VDD + 1e-3
    time, voltage = sample([(0, 0), (1 * NS, 0), (1 * NS + upper / VDD * NS, upper), (3 * NS, upper)])

    assert slew(time, voltage, "rise", STANDARD, VDD) == pytest.approx(0.6 * NS, rel=1e-9)


def test_slew_upper_threshold_just_missed_raises():
    upper = 0.8 * VDD - 1e-3
    time, voltage = sample([(0, 0), (1 * NS, 0), (1 * NS + upper / VDD * NS, upper), (3 * NS, upper)])

    with pytest.raises(MeasureError, match="no rise crossing of 1.44 V"):
        slew(time, voltage, "rise", STANDARD, VDD)


# rise and fall in both orders

# The fall ramp is three times the rise ramp, so that the asymmetric
# thresholds also give unequal rise and fall slews.
RISE_RAMP = 1.0 * NS
FALL_RAMP = 3.0 * NS


def pulse(first_edge, first_start, second_start, ramp_first, ramp_second, end=20 * NS):
    """A full-swing pulse: first_edge at first_start, the opposite edge at second_start."""
    low, high = (0.0, VDD) if first_edge == "rise" else (VDD, 0.0)
    return sample([
        (0, low),
        (first_start, low),
        (first_start + ramp_first, high),
        (second_start, high),
        (second_start + ramp_second, low),
        (end, low),
    ])


@pytest.mark.parametrize("first_edge", ["rise", "fall"])
@pytest.mark.parametrize("thresholds", [STANDARD, ASYMMETRIC], ids=["standard", "asymmetric"])
def test_delay_and_slew_of_both_edges(first_edge, thresholds):
    second_edge = "fall" if first_edge == "rise" else "rise"
    ramps = {"rise": RISE_RAMP, "fall": FALL_RAMP}
    input_ramp = 0.1 * NS

    # input edges at 2 ns and 10 ns, output edges 1 ns after each
    input_time, vin = pulse(first_edge, 2 * NS, 10 * NS, input_ramp, input_ramp)
    output_time, vout = pulse(first_edge, 3 * NS, 11 * NS, ramps[first_edge], ramps[second_edge])
    time = np.union1d(input_time, output_time)
    vin = np.interp(time, input_time, vin)
    vout = np.interp(time, output_time, vout)

    for edge, input_start, output_start in [(first_edge, 2 * NS, 3 * NS), (second_edge, 10 * NS, 11 * NS)]:
        # measure within the half of the pulse holding this edge
        after, before = (0.0, 8 * NS) if edge == first_edge else (8 * NS, 20 * NS)

        expected_delay = (
            ramp_crossing(output_start, ramps[edge], thresholds.output_pct(edge), edge)
            - ramp_crossing(input_start, input_ramp, thresholds.input_pct(edge), edge)
        )
        lower, upper = thresholds.slew_pct(edge)
        expected_slew = (upper - lower) / 100.0 * ramps[edge] / thresholds.slew_derate_from_library

        measured_delay = delay(time, vin, vout, edge, edge, thresholds, VDD, after, before)
        measured_slew = slew(time, vout, edge, thresholds, VDD, after, before)
        print(f"{first_edge} first, {edge}: delay {measured_delay:.4e} s, slew {measured_slew:.4e} s")

        assert measured_delay == pytest.approx(expected_delay, rel=1e-9)
        assert measured_slew == pytest.approx(expected_slew, rel=1e-9)


def test_asymmetric_thresholds_are_used():
    time, voltage = sample([(0, 0), (1 * NS, 0), (2 * NS, VDD), (4 * NS, VDD)])

    # 30 % to 70 % of a 1 ns ramp with a derate of 0.5
    assert slew(time, voltage, "rise", ASYMMETRIC, VDD) == pytest.approx(0.8 * NS, rel=1e-9)
    assert slew(time, voltage, "rise", STANDARD, VDD) == pytest.approx(0.6 * NS, rel=1e-9)


def test_inverting_delay_uses_input_and_output_edges():
    time, vin = sample([(0, 0), (1 * NS, 0), (2 * NS, VDD), (6 * NS, VDD)])
    vout = np.interp(time, [0, 3 * NS, 5 * NS, 6 * NS], [VDD, VDD, 0, 0])

    # input rise at 30 %, output fall at 60 %
    measured = delay(time, vin, vout, "rise", "fall", ASYMMETRIC, VDD)

    assert measured == pytest.approx(3.8 * NS - 1.3 * NS, rel=1e-9)


def test_delay_ignores_output_crossing_before_input():
    # output rises at 1 ns, falls at 3 ns, rises again at 6 ns; input rises at 5 ns
    time, vout = sample([(0, 0), (1 * NS, 0), (2 * NS, VDD), (3 * NS, VDD), (4 * NS, 0),
                         (6 * NS, 0), (7 * NS, VDD), (9 * NS, VDD)])
    vin = np.interp(time, [0, 5 * NS, 5.2 * NS, 9 * NS], [0, 0, VDD, VDD])

    measured = delay(time, vin, vout, "rise", "rise", STANDARD, VDD)

    assert measured == pytest.approx(6.5 * NS - 5.1 * NS, rel=1e-9)


def test_delay_without_later_output_crossing_raises():
    time, vout = sample([(0, 0), (1 * NS, 0), (2 * NS, VDD), (9 * NS, VDD)])
    vin = np.interp(time, [0, 5 * NS, 5.2 * NS, 9 * NS], [0, 0, VDD, VDD])

    with pytest.raises(MeasureError, match="no rise crossing of 0.9 V"):
        delay(time, vin, vout, "rise", "rise", STANDARD, VDD)


def test_crossing_picks_first_in_window():
    time, voltage = sample([(0, 0), (1 * NS, VDD), (2 * NS, 0), (3 * NS, VDD), (4 * NS, 0)])

    assert crossing(time, voltage, 0.9, "rise") == pytest.approx(0.5 * NS, rel=1e-9)
    assert crossing(time, voltage, 0.9, "rise", after=1 * NS) == pytest.approx(2.5 * NS, rel=1e-9)
    assert crossing(time, voltage, 0.9, "fall", before=3 * NS) == pytest.approx(1.5 * NS, rel=1e-9)


def test_slew_ignores_glitch_below_upper_threshold():
    # a glitch to 50 % at 1 ns, then the edge from 3 ns to 4 ns
    time, voltage = sample([(0, 0), (0.5 * NS, 0), (1 * NS, 0.5 * VDD), (1.5 * NS, 0),
                            (3 * NS, 0), (4 * NS, VDD), (5 * NS, VDD)])

    assert slew(time, voltage, "rise", STANDARD, VDD) == pytest.approx(0.6 * NS, rel=1e-9)


# waveforms that never cross

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flat_waveform_raises(edge):
    time = np.linspace(0, 10 * NS, 1001)
    flat = np.full_like(time, 0.5 * VDD - 1e-3)

    with pytest.raises(MeasureError, match=f"no {edge} crossing"):
        crossing(time, flat, 0.5 * VDD, edge)
    with pytest.raises(MeasureError, match=f"no {edge} crossing"):
        delay(time, flat, flat, edge, edge, STANDARD, VDD)
    with pytest.raises(MeasureError, match=f"no {edge} crossing"):
        slew(time, flat, edge, STANDARD, VDD)


def test_rise_only_waveform_has_no_fall():
    time, voltage = sample([(0, 0), (1 * NS, 0), (2 * NS, VDD), (3 * NS, VDD)])

    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(time, voltage, 0.9, "fall")
    with pytest.raises(MeasureError, match="no fall crossing"):
        slew(time, voltage, "fall", STANDARD, VDD)


# RC step compared with ln(2) RC and ln(4) RC

@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    """Run the RC step deck and return time, v(in) and v(out)."""
    run_dir = tmp_path_factory.mktemp("rc_step")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "rc_step.sp")],
        cwd=run_dir, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr

    raw = RawRead(run_dir / "rc_step.raw", traces_to_read="*", verbose=False)
    return raw.get_axis(), raw.get_wave("v(in)"), raw.get_wave("v(out)")


@pytest.mark.parametrize("edge, after, before", [("rise", 0.0, 11 * NS), ("fall", 11 * NS, 21 * NS)],
                         ids=["rise", "fall"])
def test_rc_step_matches_ln2_and_ln4_rc(rc_step, edge, after, before):
    time, vin, vout = rc_step
    rc = 1e3 * 1e-12

    measured_delay = delay(time, vin, vout, edge, edge, STANDARD, VDD, after, before)
    measured_slew = slew(time, vout, edge, STANDARD, VDD, after, before)
    print(f"{edge}: delay {measured_delay:.5e} s, slew {measured_slew:.5e} s")

    assert measured_delay == pytest.approx(math.log(2) * rc, rel=1e-3)
    assert measured_slew == pytest.approx(math.log(4) * rc, rel=1e-3)


# garbled input

def test_nan_voltage_raises():
    time, voltage = sample([(0, 0), (1 * NS, VDD)])
    voltage[10] = np.nan

    with pytest.raises(MeasureError, match="NaN"):
        crossing(time, voltage, 0.9, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        slew(time, voltage, "rise", STANDARD, VDD)
    with pytest.raises(MeasureError, match="NaN"):
        charge(time, voltage, 0, 1 * NS)


def test_nan_time_raises():
    time, voltage = sample([(0, 0), (1 * NS, VDD)])
    time[10] = np.nan

    with pytest.raises(MeasureError, match="NaN"):
        crossing(time, voltage, 0.9, "rise")


def test_unequal_lengths_raise():
    time, voltage = sample([(0, 0), (1 * NS, VDD)])

    with pytest.raises(MeasureError, match="time samples but"):
        crossing(time, voltage[:-1], 0.9, "rise")
    with pytest.raises(MeasureError, match="time samples but"):
        delay(time, voltage, voltage[:-1], "rise", "rise", STANDARD, VDD)
    with pytest.raises(MeasureError, match="time samples but"):
        charge(time[:-1], voltage, 0, 0.5 * NS)


def test_single_sample_raises():
    with pytest.raises(MeasureError, match="at least 2"):
        crossing([0.0], [0.0], 0.9, "rise")


def test_non_increasing_time_raises():
    time, voltage = sample([(0, 0), (1 * NS, VDD)])
    time[10] = time[9]

    with pytest.raises(MeasureError, match="not strictly increasing"):
        crossing(time, voltage, 0.9, "rise")


@pytest.mark.parametrize("edge", ["rising", "Rise", "", "both"])
def test_unknown_edge_raises(edge):
    time, voltage = sample([(0, 0), (1 * NS, VDD)])

    with pytest.raises(MeasureError, match="unknown edge"):
        crossing(time, voltage, 0.9, edge)
    with pytest.raises(MeasureError, match="unknown edge"):
        delay(time, voltage, voltage, edge, "rise", STANDARD, VDD)
    with pytest.raises(MeasureError, match="unknown edge"):
        delay(time, voltage, voltage, "rise", edge, STANDARD, VDD)
    with pytest.raises(MeasureError, match="unknown edge"):
        slew(time, voltage, edge, STANDARD, VDD)


def test_empty_window_raises():
    time, voltage = sample([(0, 0), (1 * NS, VDD)])

    with pytest.raises(MeasureError, match="is empty"):
        crossing(time, voltage, 0.9, "rise", after=0.6 * NS, before=0.4 * NS)


# charge

def test_charge_of_rectangular_current():
    # 1 mA from 1 ns to 3 ns, with 1 ps edges centred on those times
    edge = 1e-12
    time, current = sample([(0, 0), (1 * NS - edge / 2, 0), (1 * NS + edge / 2, 1e-3),
                            (3 * NS - edge / 2, 1e-3), (3 * NS + edge / 2, 0), (5 * NS, 0)])

    assert charge(time, current, 0, 5 * NS) == pytest.approx(2e-12, rel=1e-9)
    assert charge(time, current, 1.5 * NS, 2.5 * NS) == pytest.approx(1e-12, rel=1e-9)


def test_charge_of_triangular_current():
    # 2 mA peak at 2 ns on a 2 ns base
    time, current = sample([(0, 0), (1 * NS, 0), (2 * NS, 2e-3), (3 * NS, 0), (4 * NS, 0)])

    assert charge(time, current, 0, 4 * NS) == pytest.approx(2e-12, rel=1e-9)
    assert charge(time, current, 0, 2 * NS) == pytest.approx(1e-12, rel=1e-9)
    assert charge(time, current, 1.5 * NS, 2.5 * NS) == pytest.approx(1.5e-12, rel=1e-9)


def test_charge_window_outside_data_raises():
    time, current = sample([(0, 0), (1 * NS, 1e-3)])

    with pytest.raises(MeasureError, match="outside the data"):
        charge(time, current, 0, 2 * NS)
    with pytest.raises(MeasureError, match="outside the data"):
        charge(time, current, -1 * NS, 0.5 * NS)
    with pytest.raises(MeasureError, match="is empty"):
        charge(time, current, 0.5 * NS, 0.5 * NS)
