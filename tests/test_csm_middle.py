"""Tests of the flip-flops' middle stage."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zarc.cases.stages import device_lines
from zarc.cells import load_cells
from zarc.csm.middle import (
    LOAD_POSITION,
    SETTLED_SHARE,
    Measurement,
    Middle,
    MiddleDeck,
    MiddleError,
    MiddleRamp,
    MiddleTable,
    characterise_middle,
    circuit_traces,
    flip_flop_middle,
    measure_deck,
    measure_edge,
    middle_decks,
    middle_model,
)
from zarc.kit import load_kit, read_kit_arc, read_subcircuit_ports
from zarc.measure import crossing, slew
from zarc.raw import Plot
from zarc.runner import Deck
from zarc.stimulus import full_ramp, pwl
from zarc.thresholds import Thresholds

VDD = 1.8
PS = 1e-12
NS = 1e-9
KIT_THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)

# the middles as cells.toml describes them
CELLS = load_cells()
FLIP_FLOPS = {name: flip_flop_middle(CELLS[name], CELLS[name].arcs[0]) for name in ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_2")}
DFXTP_4 = FLIP_FLOPS["sky130_fd_sc_hd__dfxtp_4"]
DFRTP_2 = FLIP_FLOPS["sky130_fd_sc_hd__dfrtp_2"]

# synthetic edges: CLK starts at 0.2 ns, the middle input falls through 50% at
# 0.35 ns with a 40 ps slew, sampled every 0.05 ps up to 1.5 ns
SYNTHETIC_RAMP_START = 0.2 * NS
SYNTHETIC_CROSSING = 0.35 * NS
SYNTHETIC_SLEW = 40 * PS
SYNTHETIC_STOP = 1.5 * NS
SYNTHETIC_STEP = 0.05 * PS
SYNTHETIC_DELAY = {"rise": 30 * PS, "fall": 45 * PS}
SYNTHETIC_LAG = {"rise": 55 * PS, "fall": 22 * PS}

# a table whose every value differs: slews, delays and lags in ps
TABLE_PS = {
    "rise": ((10.0, 20.0, 40.0, 80.0), (30.0, 33.0, 38.0, 47.0), (50.0, 52.0, 57.0, 66.0), 0.0, 1.8),
    "fall": ((11.0, 23.0, 45.0, 91.0), (41.0, 44.0, 51.0, 64.0), (21.0, 22.5, 24.0, 27.5), 1.8, 0.0),
}

# the hand check's CLK slew in ns, between the index's 0.122474 and 0.282311, and its
# schedule: CLK rises at each time (ns) and falls 2 ns later; D rises at 3 ns and falls at 7 ns
HAND_SLEW = 0.2
HAND_RISES = (0.2, 4.0, 8.0)
HAND_HIGH = 2.0
HAND_D_RAMP = 0.05
HAND_D_RISE = 3.0
HAND_D_FALL = 7.0
HAND_STOP = 10.0
HAND_WINDOWS = {"rise": (4.0, 6.0), "fall": (8.0, 10.0)}
HAND_BOUND = 2 * PS


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd", "tt")


def middle_run_decks(build: Path) -> list[Deck]:
    """Each flip-flop's middle decks."""
    kit = load_kit("sky130hd", "tt")
    return [entry.deck for flip_flop in FLIP_FLOPS.values() for entry in middle_decks(kit, flip_flop)]


@pytest.fixture(scope="module")
def runs(kit, shared_runner):
    """Each flip-flop's decks and plots, both flip-flops side by side."""
    built = {cell: middle_decks(kit, flip_flop) for cell, flip_flop in FLIP_FLOPS.items()}
    for cell, entries in built.items():
        print(f"{cell}: running {len(entries)} decks of {sum(len(entry.ramps) for entry in entries)} transients")
    results = iter(shared_runner.run_many([entry.deck for entries in built.values() for entry in entries]))
    return {cell: [(entry, next(results).plots) for entry in entries] for cell, entries in built.items()}


def synthetic_table() -> Middle:
    tables = {}
    for edge, (slews, delays, lags, start, end) in TABLE_PS.items():
        tables[edge] = MiddleTable(tuple(value * PS for value in slews), tuple(value * PS for value in delays), tuple(value * PS for value in lags), start, end)
    return Middle("a_27_47#", "a_891_413#", "fall", tables["rise"], tables["fall"])


def synthetic_edge(edge: str, start: float | None = None, end: float | None = None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, a straight falling input and a step-and-lag output."""
    time = np.arange(0.0, SYNTHETIC_STOP + SYNTHETIC_STEP / 2, SYNTHETIC_STEP)
    full = SYNTHETIC_SLEW / 0.6
    input_wave = np.interp(time, [0.0, SYNTHETIC_CROSSING - full / 2, SYNTHETIC_CROSSING + full / 2, SYNTHETIC_STOP], [VDD, VDD, 0.0, 0.0])
    stored = 0.0 if edge == "rise" else VDD
    start = stored if start is None else start
    end = VDD - stored if end is None else end
    step = SYNTHETIC_CROSSING + SYNTHETIC_DELAY[edge]
    output_wave = np.where(time <= step, start, start + (end - start) * (1.0 - np.exp(-(time - step) / SYNTHETIC_LAG[edge])))
    return time, input_wave, output_wave


def synthetic_measurement(edge: str, output_wave=None, start=None, end=None) -> Measurement:
    time, input_wave, wave = synthetic_edge(edge, start, end)
    ramp = MiddleRamp(edge, 0.05, 0.01)
    return measure_edge(time, input_wave, wave if output_wave is None else output_wave, DFXTP_4, ramp, SYNTHETIC_RAMP_START, KIT_THRESHOLDS, VDD)


def hand_deck(kit, load: float) -> Deck:
    """dfxtp_4 clocked three times, loading D = 0, then 1, then 0, with no stored value set."""
    assert read_subcircuit_ports(kit, DFXTP_4.cell) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    full = full_ramp(HAND_SLEW, kit.thresholds(), "rise")
    clock = [(0.0, 0.0)]
    for rise in HAND_RISES:
        clock += [(rise, 0.0), (rise + full, VDD), (rise + HAND_HIGH, VDD), (rise + HAND_HIGH + full, 0.0)]
    clock.append((HAND_STOP, 0.0))
    data = [(0.0, 0.0), (HAND_D_RISE, 0.0), (HAND_D_RISE + HAND_D_RAMP, VDD), (HAND_D_FALL, VDD), (HAND_D_FALL + HAND_D_RAMP, 0.0), (HAND_STOP, 0.0)]
    text = "\n".join(
        [
            "* dfxtp_4 clocked at an off-grid CLK slew",
            device_lines(kit),
            ".option seed=1 itl1=200 itl2=100 itl4=50 reltol=1e-4",
            f"vvpwr vpwr 0 {kit.corner.vdd:g}",
            "vvgnd vgnd 0 0",
            f"xff clk d vgnd vgnd vpwr vpwr q {DFXTP_4.cell}",
            f"vclk clk 0 pwl({pwl(clock)})",
            f"vd d 0 pwl({pwl(data)})",
            f"cload q 0 {load * 1e-12:.6g}",
            ".control",
            "set num_threads=1",
            f"tran 0.002n {HAND_STOP:g}n 0 0.002n",
            "write ${raw} v(xff.a_27_47#) v(xff.a_891_413#) v(q)",
            ".endc",
            ".end",
        ]
    )
    return Deck("middle.hand_check", text)


def hand_check_decks(build: Path) -> list[Deck]:
    """The hand check's deck at the middle's load."""
    kit = load_kit("sky130hd", "tt")
    return [hand_deck(kit, read_kit_arc(kit, DFXTP_4.cell, "Q", "CLK").loads[LOAD_POSITION])]


EARLY_DECKS = {"runs": middle_run_decks, "test_hand_check_dfxtp_4_between_grid_points": hand_check_decks}


def test_decks_set_every_stored_value_and_tie_side_pins(kit):
    for cell, flip_flop in FLIP_FLOPS.items():
        built = middle_decks(kit, flip_flop)
        arc = read_kit_arc(kit, cell, "Q", "CLK")
        ramps = [ramp for entry in built for ramp in entry.ramps]
        print(f"{cell}: {len(built)} decks, {len(ramps)} transients, Q load {arc.loads[LOAD_POSITION]:g} pF")
        assert len(ramps) == 2 * len(arc.input_slews)
        assert sorted((ramp.edge, ramp.slew) for ramp in ramps) == sorted((edge, slew) for edge in ("rise", "fall") for slew in arc.input_slews)
        for entry in built:
            text = entry.deck.text
            edges = {ramp.edge for ramp in entry.ramps}
            assert len(edges) == 1, f"a deck holds the edges {sorted(edges)}"
            edge = edges.pop()
            assert ".meas" not in text.lower()
            assert "set num_threads=1" in text and "seed=1" in text and "set appendwrite" in text
            assert text.count(kit.model_lines()) == 1

            # one flip-flop, its stored values and side pins
            for node, value in flip_flop.storage[edge].items():
                assert f".ic v(xm.{node})={VDD if value else 0:g}\n" in text + "\n"
            instance = next(line for line in text.splitlines() if line.startswith("xm "))
            ports = dict(zip(read_subcircuit_ports(kit, cell), instance.split()[1:-1]))
            for pin, value in flip_flop.side_pins[edge].items():
                assert ports[pin] == ("vpwr" if value else "vgnd")
            assert f"cload q 0 {arc.loads[LOAD_POSITION] * 1e-12:.6g}" in text

            # a transient and a write for each ramp, each stopping at its own stop
            runs = [line for line in text.splitlines() if line.startswith("tran ")]
            writes = [line for line in text.splitlines() if line.startswith("write ")]
            assert len(runs) == len(writes) == len(entry.ramps) == len(entry.stops) == entry.deck.writes
            for run, write, stop in zip(runs, writes, entry.stops):
                assert run == f"tran 0.002n {stop:.12g}n 0 0.002n"
                for trace in circuit_traces(flip_flop):
                    assert trace in write.split()


def test_decks_refuse_a_missing_node(kit):
    wrong = replace(DFXTP_4, storage={edge: {**levels, "a_999_999#": 1} for edge, levels in DFXTP_4.storage.items()})
    with pytest.raises(MiddleError, match="has no node a_999_999#") as failure:
        middle_decks(kit, wrong)
    print(failure.value)


def test_decks_refuse_a_load_off_the_index(kit):
    with pytest.raises(MiddleError, match="load position 7") as failure:
        middle_decks(kit, DFXTP_4, load_position=7)
    print(failure.value)


@pytest.mark.parametrize("cell", sorted(FLIP_FLOPS))
def test_transients_start_from_stored_levels_and_cross_once(runs, kit, cell):
    flip_flop = FLIP_FLOPS[cell]
    _, output_trace = circuit_traces(flip_flop)
    for entry, plots in runs[cell]:
        for ramp, plot in zip(entry.ramps, plots):
            before = plot.trace("time") <= entry.ramp_start * NS
            output_wave = plot.trace(output_trace)
            stored = VDD if flip_flop.storage[ramp.edge][flip_flop.output] else 0.0
            farthest = float(np.max(np.abs(output_wave[before] - stored)))
            above = output_wave > VDD / 2
            count = int(np.count_nonzero(above[1:] != above[:-1]))
            print(f"{cell} {ramp.edge} CLK {ramp.slew:g} ns: {farthest * 1e3:.2f} mV from the stored {stored:g} V before CLK moves, {count} crossing of vdd/2, ends at {output_wave[-1]:.4f} V")
            assert farthest <= SETTLED_SHARE * VDD
            assert count == 1
            assert abs(output_wave[-1] - (VDD - stored)) <= SETTLED_SHARE * VDD

    # measure and tabulate
    measurements = [found for entry, plots in runs[cell] for found in measure_deck(entry, plots, kit)]
    middle = middle_model(flip_flop, measurements)
    for edge in ("rise", "fall"):
        table = middle.table(edge)
        for position in (0, -1):
            print(f"{cell} {edge}: input slew {table.slews[position] / PS:.2f} ps, delay {table.delays[position] / PS:.2f} ps, lag {table.lags[position] / PS:.2f} ps")
        print(f"{cell} {edge}: levels {table.start:.4f} V to {table.end:.4f} V")
        assert abs(table.start - (0.0 if edge == "rise" else VDD)) <= SETTLED_SHARE * VDD
        assert all(lag > 0 for lag in table.lags)


def test_characterise_middle_takes_the_cached_runs(runs, kit, shared_runner):
    middle, measurements = characterise_middle(kit, DFXTP_4, shared_runner)
    direct = middle_model(DFXTP_4, [found for entry, plots in runs[DFXTP_4.cell] for found in measure_deck(entry, plots, kit)])
    print(f"{len(measurements)} measurements, model {'equal' if middle == direct else 'different'}")
    assert middle == direct
    assert Middle.from_json(middle.to_json()) == middle


def test_hand_check_dfxtp_4_between_grid_points(runs, kit, shared_runner):
    thresholds = kit.thresholds()
    assert thresholds.output_pct("rise") == thresholds.output_pct("fall") == 50.0
    measurements = [found for entry, plots in runs[DFXTP_4.cell] for found in measure_deck(entry, plots, kit)]
    middle = middle_model(DFXTP_4, measurements)
    load = read_kit_arc(kit, DFXTP_4.cell, "Q", "CLK").loads[LOAD_POSITION]

    # run the flip-flop clocked three times
    plot = shared_runner.run(hand_deck(kit, load)).plots[0]
    time = plot.trace("time")
    input_wave, output_wave = plot.trace("v(xff.a_27_47#)"), plot.trace("v(xff.a_891_413#)")
    for edge, (start, stop) in HAND_WINDOWS.items():
        after, before = start * NS, stop * NS
        input_time = crossing(time, input_wave, thresholds.input_pct("fall") / 100 * VDD, "fall", after, before)
        input_slew = slew(time, input_wave, "fall", thresholds, VDD, after, before)
        output_time = crossing(time, output_wave, thresholds.output_pct(edge) / 100 * VDD, edge, input_time, before)
        measured = output_time - input_time

        # read the table between grid points
        slews = middle.table(edge).slews
        assert not any(math.isclose(input_slew, grid, rel_tol=0.02) for grid in slews)
        assert slews[0] < input_slew < slews[-1]
        modelled = middle.delay(edge, input_slew) + middle.lag(edge, input_slew) * math.log(2.0)
        print(f"dfxtp_4 {edge}: CLK slew {HAND_SLEW:g} ns, a_27_47# slew {input_slew / PS:.2f} ps; interval from ngspice {measured / PS:.2f} ps, from the table {modelled / PS:.2f} ps, error {(modelled - measured) / PS:+.2f} ps")
        assert abs(modelled - measured) <= HAND_BOUND


def test_interpolation_between_grid_points_and_in_last_interval():
    middle = synthetic_table()
    cases = [("rise", 15.0, 31.5, 51.0), ("rise", 60.0, 42.5, 61.5), ("fall", 17.0, 42.5, 21.75), ("fall", 68.0, 57.5, 25.75)]
    for edge, at, delay, lag in cases:
        found_delay, found_lag = middle.delay(edge, at * PS) / PS, middle.lag(edge, at * PS) / PS
        print(f"{edge} at {at:g} ps: delay {found_delay:.3f} ps (expected {delay:g}), lag {found_lag:.3f} ps (expected {lag:g})")
        assert found_delay == pytest.approx(delay, abs=1e-9)
        assert found_lag == pytest.approx(lag, abs=1e-9)

    # take both ends exactly
    for edge, (slews, delays, lags, _, _) in TABLE_PS.items():
        assert middle.delay(edge, slews[0] * PS) == pytest.approx(delays[0] * PS)
        assert middle.lag(edge, slews[-1] * PS) == pytest.approx(lags[-1] * PS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_lookup_refuses_past_the_slowest_slew(edge):
    middle = synthetic_table()
    outside = (TABLE_PS[edge][0][-1] + 0.01) * PS
    for lookup in (middle.delay, middle.lag):
        with pytest.raises(MiddleError, match="lies outside") as failure:
            lookup(edge, outside)
        print(failure.value)
    with pytest.raises(MiddleError, match="lies outside"):
        middle.waveform(edge, 0.0, outside, 1 * NS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_lookup_holds_the_fastest_row_below_it(edge):
    middle = synthetic_table()
    slews, delays, lags, _, _ = TABLE_PS[edge]
    below = (slews[0] - 0.5) * PS
    print(f"{edge}: {below / PS:.2f} ps takes the row of {slews[0]:.2f} ps")
    assert middle.delay(edge, below) == pytest.approx(delays[0] * PS)
    assert middle.lag(edge, below) == pytest.approx(lags[0] * PS)
    for slew_value in (0.0, -1 * PS, math.nan):
        with pytest.raises(MiddleError, match="lies outside"):
            middle.delay(edge, slew_value)


def test_lookup_refuses_an_unknown_edge():
    with pytest.raises(MiddleError, match="unknown output edge") as failure:
        synthetic_table().delay("up", 20 * PS)
    print(failure.value)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reader_recovers_delay_and_lag_of_a_first_order_edge(edge):
    found = synthetic_measurement(edge)
    print(f"{edge}: crossing {found.crossing / NS:.6f} ns, input slew {found.input_slew / PS:.4f} ps, delay {found.delay / PS:.4f} ps, lag {found.lag / PS:.4f} ps")
    assert found.crossing == pytest.approx(SYNTHETIC_CROSSING, abs=0.01 * PS)
    assert found.input_slew == pytest.approx(SYNTHETIC_SLEW, abs=0.01 * PS)
    assert found.delay == pytest.approx(SYNTHETIC_DELAY[edge], abs=0.02 * PS)
    assert found.lag == pytest.approx(SYNTHETIC_LAG[edge], abs=0.02 * PS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_waveform_replays_the_edge_within_half_a_millivolt(edge):
    middle = synthetic_table()
    at = 30 * PS
    crossing_time, stop = 0.1 * NS, 2 * NS
    time, voltage = middle.waveform(edge, crossing_time, at, stop)
    table = middle.table(edge)
    delay, lag = middle.delay(edge, at), middle.lag(edge, at)

    # compare on a dense grid
    dense = np.linspace(crossing_time, stop, 400001)
    exact = np.where(dense <= crossing_time + delay, table.start, table.start + (table.end - table.start) * (1 - np.exp(-(dense - crossing_time - delay) / lag)))
    error = np.max(np.abs(np.interp(dense, time, voltage) - exact))
    print(f"{edge}: {time.size} samples, largest interpolation error {error * 1e3:.3f} mV")
    assert time[0] == crossing_time and time[-1] == stop
    assert np.all(np.diff(time) > 0)
    assert error <= 0.5e-3


def test_waveform_refuses_a_stop_before_the_crossing():
    with pytest.raises(MiddleError, match="must come after") as failure:
        synthetic_table().waveform("rise", 1 * NS, 30 * PS, 0.5 * NS)
    print(failure.value)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reader_takes_a_start_just_within_ten_percent(edge):
    stored = 0.0 if edge == "rise" else VDD
    offset = 0.99 * SETTLED_SHARE * VDD
    found = synthetic_measurement(edge, start=stored + offset if edge == "rise" else stored - offset)
    print(f"{edge}: start {found.start:.4f} V taken")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reader_refuses_a_start_just_past_ten_percent(edge):
    stored = 0.0 if edge == "rise" else VDD
    offset = 1.01 * SETTLED_SHARE * VDD
    with pytest.raises(MiddleError, match=f"sky130_fd_sc_hd__dfxtp_4 middle, output {edge}, CLK slew 0.05 ns: .*not within 10% of vdd of its stored") as failure:
        synthetic_measurement(edge, start=stored + offset if edge == "rise" else stored - offset)
    print(failure.value)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reader_refuses_an_end_just_past_ten_percent(edge):
    other = VDD if edge == "rise" else 0.0
    offset = 1.01 * SETTLED_SHARE * VDD
    with pytest.raises(MiddleError, match=f"output {edge}, CLK slew 0.05 ns: the output ends at") as failure:
        synthetic_measurement(edge, end=other - offset if edge == "rise" else other + offset)
    print(failure.value)

    # take one just within
    offset = 0.99 * SETTLED_SHARE * VDD
    found = synthetic_measurement(edge, end=other - offset if edge == "rise" else other + offset)
    print(f"{edge}: end {found.end:.4f} V taken")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reader_refuses_a_second_crossing(edge):
    time, _, output_wave = synthetic_edge(edge)

    # add a glitch through vdd/2 before the edge
    glitch = (time > 0.25 * NS) & (time < 0.27 * NS)
    output_wave = output_wave.copy()
    output_wave[glitch] = VDD - output_wave[glitch]
    with pytest.raises(MiddleError, match="crosses vdd/2 3 times, not once") as failure:
        synthetic_measurement(edge, output_wave=output_wave)
    print(failure.value)


def test_reader_refuses_an_output_that_never_moves():
    time, _, _ = synthetic_edge("rise")
    with pytest.raises(MiddleError, match="crosses vdd/2 0 times") as failure:
        synthetic_measurement("rise", output_wave=np.zeros_like(time))
    print(failure.value)


def test_reader_refuses_a_missing_node(kit):
    time, input_wave, output_wave = synthetic_edge("rise")
    ramp = MiddleRamp("rise", 0.05, 0.01)
    entry = MiddleDeck(Deck("synthetic", ""), DFXTP_4, (ramp,), SYNTHETIC_RAMP_START / NS, (SYNTHETIC_STOP / NS,))
    input_trace, _ = circuit_traces(DFXTP_4)
    data = {"time": time, input_trace: input_wave}
    plot = Plot("synthetic", "transient", frozenset({"real"}), [(name, "voltage") for name in data], data, Path("synthetic.raw"))
    with pytest.raises(MiddleError, match=r"has no trace 'v\(xm.a_891_413#\)'") as failure:
        measure_deck(entry, [plot], kit)
    print(failure.value)


def test_reader_refuses_a_plot_count_other_than_the_ramps(kit):
    time, input_wave, output_wave = synthetic_edge("rise")
    ramp = MiddleRamp("rise", 0.05, 0.01)
    entry = MiddleDeck(Deck("synthetic", ""), DFXTP_4, (ramp,), SYNTHETIC_RAMP_START / NS, (SYNTHETIC_STOP / NS,))
    input_trace, output_trace = circuit_traces(DFXTP_4)
    data = {"time": time, input_trace: input_wave, output_trace: output_wave}
    plot = Plot("synthetic", "transient", frozenset({"real"}), [(name, "voltage") for name in data], data, Path("synthetic.raw"))
    assert len(measure_deck(entry, [plot], kit)) == 1
    for plots in ([], [plot, plot]):
        with pytest.raises(MiddleError, match=f"{len(plots)} plots for 1 ramps") as failure:
            measure_deck(entry, plots, kit)
        print(failure.value)


def test_reader_refuses_arrays_of_unequal_length():
    time, input_wave, output_wave = synthetic_edge("rise")
    with pytest.raises(MiddleError, match="one length") as failure:
        measure_edge(time, input_wave[:-1], output_wave, DFXTP_4, MiddleRamp("rise", 0.05, 0.01), SYNTHETIC_RAMP_START, KIT_THRESHOLDS, VDD)
    print(failure.value)


def test_table_refuses_slews_out_of_order():
    with pytest.raises(MiddleError, match="not positive and ascending") as failure:
        MiddleTable((20 * PS, 10 * PS, 40 * PS), (30 * PS, 31 * PS, 32 * PS), (50 * PS, 51 * PS, 52 * PS), 0.0, 1.8)
    print(failure.value)


def test_model_orders_rows_by_input_slew():
    # the slower CLK ramp gives the faster input here, as the two fastest ramps did at ss
    slow_clock = replace(synthetic_measurement("rise"), clock_slew=0.1, input_slew=SYNTHETIC_SLEW / 2, delay=SYNTHETIC_DELAY["rise"] + 1 * PS)
    falling = [synthetic_measurement("fall"), replace(synthetic_measurement("fall"), clock_slew=0.1, input_slew=2 * SYNTHETIC_SLEW)]
    for rising in ([synthetic_measurement("rise"), slow_clock], [slow_clock, synthetic_measurement("rise")]):
        table = middle_model(DFXTP_4, rising + falling).table("rise")
        print(f"slews {[round(value / PS, 2) for value in table.slews]} ps, delays {[round(value / PS, 2) for value in table.delays]} ps")
        assert table.slews == pytest.approx((SYNTHETIC_SLEW / 2, SYNTHETIC_SLEW), rel=1e-9)
        assert table.delays == pytest.approx((SYNTHETIC_DELAY["rise"] + 1 * PS, SYNTHETIC_DELAY["rise"]), rel=1e-9)


def test_model_refuses_two_equal_input_slews():
    rising = [synthetic_measurement("rise"), replace(synthetic_measurement("rise"), clock_slew=0.1)]
    falling = [synthetic_measurement("fall"), replace(synthetic_measurement("fall"), clock_slew=0.1, input_slew=2 * SYNTHETIC_SLEW)]
    with pytest.raises(MiddleError, match="output rise: input slews .* hold two equal values") as failure:
        middle_model(DFXTP_4, rising + falling)
    print(failure.value)


def test_model_refuses_a_single_measurement():
    with pytest.raises(MiddleError, match="output rise: 1 measurements") as failure:
        middle_model(DFXTP_4, [synthetic_measurement("rise"), synthetic_measurement("fall")])
    print(failure.value)


def test_json_round_trip():
    middle = synthetic_table()
    data = middle.to_json()
    print(sorted(data))
    assert Middle.from_json(data) == middle


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda data: data.pop("fall"), "middle lacks 'fall'"),
        (lambda data: data["rise"].pop("lags"), "middle rise lacks 'lags'"),
        (lambda data: data["fall"].update(extra=1), "middle fall has the unknown key 'extra'"),
        (lambda data: data["rise"]["slews"].__setitem__(1, "20e-12"), "middle rise slews: '20e-12' is not a number"),
        (lambda data: data["rise"].update(delays=data["rise"]["delays"][:-1]), "4 slews, 3 delays"),
        (lambda data: data["fall"].update(slews=data["fall"]["slews"][::-1]), "not positive and ascending"),
        (lambda data: data.update(input_edge="sideways"), "unknown input edge"),
        (lambda data: data["rise"].update(start=True), "True is not a number"),
        (lambda data: data.update(rise=[]), "middle rise: expected a dict"),
    ],
    ids=["no fall", "no lags", "extra key", "text slew", "short delays", "slews reversed", "bad edge", "bool level", "list table"],
)
def test_json_refuses_garbled_or_incomplete_dict(garble, message):
    data = synthetic_table().to_json()
    garble(data)
    with pytest.raises(MiddleError, match=message) as failure:
        Middle.from_json(data)
    print(failure.value)


def test_json_refuses_a_non_dict():
    with pytest.raises(MiddleError, match="expected a dict, not a list") as failure:
        Middle.from_json([])
    print(failure.value)


def test_flip_flops_store_the_old_output_before_each_edge():
    for flip_flop in (DFXTP_4, DFRTP_2):
        print(f"{flip_flop.cell}: {flip_flop.input} to {flip_flop.output}, stored {flip_flop.storage}")
        assert flip_flop.storage["rise"][flip_flop.output] == 0 and flip_flop.storage["fall"][flip_flop.output] == 1
        for node, value in flip_flop.storage["rise"].items():
            assert flip_flop.storage["fall"][node] == 1 - value
    assert DFRTP_2.side_pins["rise"]["RESET_B"] == DFRTP_2.side_pins["fall"]["RESET_B"] == 1
    with pytest.raises(MiddleError, match="must be stored at 0 before a rise") as failure:
        replace(DFXTP_4, storage={"rise": DFXTP_4.storage["fall"], "fall": DFXTP_4.storage["rise"]})
    print(failure.value)
