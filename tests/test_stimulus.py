"""Input ramp schedules."""

from pathlib import Path

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.kit import load_kit, read_kit_arc
from zarc.liberty.stimulus import arc_decks
from zarc.runner import Deck
from zarc.stimulus import Point, schedule, settle

CELL = "sky130_fd_sc_hd__dlclkp_1"
ARC = "CLK_to_GCLK"
SLOW_SLEW = 1.5

# the output counts as settled within this share of vdd, as the characteriser holds it
SETTLED_SHARE = 0.1


def kit_loads() -> tuple[float, ...]:
    return read_kit_arc(load_kit("sky130hd", "tt"), CELL, "GCLK", "CLK").loads


def test_fall_starts_after_the_rise_has_settled():
    thresholds = load_kit("sky130hd", "tt").thresholds()
    loads = kit_loads()
    for load in (loads[0], loads[-1]):
        times = schedule(Point(SLOW_SLEW, load), thresholds)
        print(f"slew {SLOW_SLEW} ns, load {load} pF: {times}")

        # check the edges in order
        moments = [times.rise_start, times.rise_end, times.fall_start, times.fall_end, times.stop]
        assert all(earlier < later for earlier, later in zip(moments, moments[1:])), f"load {load} pF: edge times {moments} do not increase"

        # check each edge has its settling time
        assert times.fall_start - times.rise_end >= settle(load), f"load {load} pF: the fall starts {times.fall_start - times.rise_end:.4f} ns after the rise ends"
        assert times.stop - times.fall_end >= settle(load), f"load {load} pF: the run stops {times.stop - times.fall_end:.4f} ns after the fall ends"


def test_schedule_values_by_hand():
    thresholds = load_kit("sky130hd", "tt").thresholds()
    largest = kit_loads()[-1]
    print(f"largest kit load {largest} pF")
    assert largest == 0.152903

    # A 1.5 ns 20-80% slew is a 2.5 ns ramp, and each edge starts on the next whole step (ns).
    # load 0: step 0.002; rise at 0.1; fall at 0.1 + 2.5 + 1.0 = 3.6; stop at 3.6 + 2.5 + 1.0 = 7.1
    # load 0.152903: step 0.002 + 0.02 * 0.152903 = 0.00505806; settle 1 + 25 * 0.152903 = 4.822575;
    #   rise at 0.1 -> 20 steps = 0.1011612; fall at 2.6011612 + 4.822575 = 7.4237362 -> 1468 steps = 7.42523208;
    #   stop at 9.92523208 + 4.822575 = 14.74780708 -> 2916 steps = 14.74930296
    # The kit's loads keep the step below its limit, which a load of 0.5 pF reaches.
    # load 0.5: step 0.002 + 0.02 * 0.5 = 0.012, held to 0.01; settle 1 + 25 * 0.5 = 13.5;
    #   rise at 0.1; fall at 0.1 + 2.5 + 13.5 = 16.1; stop at 16.1 + 2.5 + 13.5 = 32.1
    expected = {
        0.0: (0.1, 3.6, 7.1, 0.002),
        largest: (0.1011612, 7.42523208, 14.74930296, 0.00505806),
        0.5: (0.1, 16.1, 32.1, 0.01),
    }
    for load, values in expected.items():
        times = schedule(Point(SLOW_SLEW, load), thresholds)
        print(f"load {load} pF: {times}")
        found = (times.rise_start, times.fall_start, times.stop, times.max_step)
        assert found == pytest.approx(values, abs=1e-9), f"load {load} pF: rise_start, fall_start, stop and max_step are {found}"


def last_point(kit) -> Point:
    """The last slew and load of the kit's index."""
    kit_arc = read_kit_arc(kit, CELL, "GCLK", "CLK")
    return Point(kit_arc.input_slews[-1], kit_arc.loads[-1])


def last_point_decks(build: Path) -> list[Deck]:
    """The characteriser's deck of the last table point, GATE held high."""
    kit = load_kit("sky130hd", "tt")
    cell = load_cells()[CELL]
    arc = next(arc for arc in cell.arcs if arc.name == ARC)
    return arc_decks(kit, cell, arc, arc.side_states[0], [last_point(kit)], kit.thresholds(), "settling")


EARLY_DECKS = {"test_gclk_settles_before_each_input_edge_at_the_last_point": last_point_decks}


def test_gclk_settles_before_each_input_edge_at_the_last_point(shared_runner):
    kit = load_kit("sky130hd", "tt")
    vdd = kit.corner.vdd
    point = last_point(kit)
    times = schedule(point, kit.thresholds())
    print(f"slew {point.slew} ns, load {point.load} pF: {times}")

    # run the point
    (deck,) = last_point_decks(shared_runner.build)
    plot = shared_runner.run(deck).plots[0]
    time, gclk = plot.trace("time"), plot.trace("v(gclk)")

    # check GCLK high when CLK starts to fall, and low when the run stops
    high = float(np.interp(times.fall_start * 1e-9, time, gclk))
    low = float(np.interp(min(times.stop * 1e-9, time[-1]), time, gclk))
    print(f"GCLK {high:.4f} V at fall_start {times.fall_start:.4f} ns, {low:.4f} V at stop {times.stop:.4f} ns")
    assert abs(high - vdd) <= SETTLED_SHARE * vdd, f"GCLK is {high:.4f} V at fall_start {times.fall_start:.4f} ns"
    assert abs(low) <= SETTLED_SHARE * vdd, f"GCLK is {low:.4f} V at stop {times.stop:.4f} ns"
