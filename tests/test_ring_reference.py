"""Tests of the ring references."""

import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

import zarc.runner
from zarc.cases.ring_reference import CROSSINGS, DROPPED_PERIODS, crossings, input_trace, measure_ring, ring_deck, storage_trace
from zarc.cases.rings import read_ring, stage_arc, start_levels
from zarc.cases.stages import CaseError, Substitute
from zarc.cells import load_cells
from zarc.kit import load_kit
from zarc.measure import MeasureError, crossing
from zarc.raw import Plot
from zarc.runner import Deck
from zarc.wire.ladder import ladder

PROJECT = Path(__file__).parent.parent
RINGS = Path(__file__).parent / "cases" / "rings"
SAMPLE = RINGS / "ring3_li1.toml"
PATCH = Path(__file__).parent / "faults" / "no_initial_conditions.patch"
VDD = 1.8
NS = 1e-9
PS = 1e-12

# a first run of ring3_li1 at tt oscillates at 2.387 ns, and its last 24th
# crossing of a stage input falls at 28.29 ns
PREDICTED_NS = 2.4
SHORT_NS = 28

# synthetic ring3_li1: stage 0's input rises first at 0.2 ns, and each stage
# delay (ns) of each output edge differs, 3 ns in all over the two laps
FIRST_RISE = 0.2
RAMP = 0.1
DELAYS = {(0, "rise"): 0.40, (0, "fall"): 0.35, (1, "rise"): 0.55, (1, "fall"): 0.50, (2, "rise"): 0.75, (2, "fall"): 0.45}
PERIOD = 3.0
STOP = 47.0


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd", "tt")


@pytest.fixture(scope="module")
def cells():
    return load_cells()


@pytest.fixture(scope="module")
def ring(cells):
    return read_ring(SAMPLE, cells)


def ring_plot(ring, cells, stop: float, stretch: dict | None = None) -> Plot:
    """Straight edges on every stage input, sampled every 1 ps from 0 to stop (ns), and storage nodes at their rails.

    stretch adds time (ns) to the last stage's rising output in the periods it names,
    so that those periods grow.
    """
    starts = start_levels(ring, cells)
    stretch = stretch or {}

    # pass the edges around the ring, two laps a period
    edges = {number: [] for number in range(len(ring.stages))}
    at, number, edge, cycle = FIRST_RISE, 0, "rise", 0
    while at < stop:
        edges[number].append((at, edge))
        edge = stage_arc(cells, ring.stages[number], ring.name).output_edge(edge)
        at += DELAYS[(number, edge)]
        number = (number + 1) % len(ring.stages)
        if number == 0 and edge == "rise":
            at += stretch.get(cycle, 0.0)
            cycle += 1

    # build each trace
    time_ns = np.linspace(0.0, stop, round(stop * 1000) + 1)
    data = {"time": time_ns * NS}
    for number, stage in enumerate(ring.stages):
        corners = [(0.0, starts[number].input * VDD)]
        for centre, edge in edges[number]:
            first, last = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
            corners += [(centre - RAMP / 2, first), (centre + RAMP / 2, last)]
        data[input_trace(number)] = np.interp(time_ns, [corner[0] for corner in corners], [corner[1] for corner in corners])
        cell = cells[stage.cell]
        for name, value in starts[number].stored.items():
            data[storage_trace(number, cell, name)] = np.full_like(time_ns, value * VDD)
    return Plot("test", "transient", frozenset({"real"}), [(name, "voltage") for name in data], data, Path("synthetic.raw"))


def test_ring_deck_holds_every_stage_wire_and_initial_condition(kit, cells, ring):
    deck, stop = ring_deck(kit, ring, cells, PREDICTED_NS)
    lines = deck.text.splitlines()
    print(f"{deck.name}: {len(lines)} lines, stop {stop:g} ns")
    assert deck.name == "rings.ring3_li1"

    # check the stop
    assert stop == math.ceil(stop) == 38
    assert stop >= (15 + 0.5) * PREDICTED_NS
    assert ring_deck(kit, ring, cells, PREDICTED_NS * 1.004)[0].text == deck.text

    # check each instance and its ladder
    count = len(ring.stages)
    for number, stage in enumerate(ring.stages):
        instances = [line for line in lines if line.startswith(f"xs{number} ")]
        assert len(instances) == 1 and instances[0].split()[-1] == stage.cell
        assert f"s{number}_in" in instances[0].split() and f"s{number}_out" in instances[0].split()
        resistors = [line.split() for line in lines if line.startswith(f"rs{number}w_")]
        assert len(resistors) == stage.wire.segments
        assert resistors[0][1] == f"s{number}_out" and resistors[-1][2] == f"s{(number + 1) % count}_in"
        wire = ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments)
        assert sum(float(resistor[3]) for resistor in resistors) == pytest.approx(wire.resistance, rel=1e-6)

    # check every .ic line
    initial = [line for line in lines if line.startswith(".ic")]
    expected = [".ic v(s0_in)=0"]
    for number, (stage, start) in enumerate(zip(ring.stages, start_levels(ring, cells))):
        expected += [f".ic {storage_trace(number, cells[stage.cell], name)}={VDD if value else 0:g}" for name, value in start.stored.items()]
    print("\n".join(initial))
    assert sorted(initial) == sorted(expected)
    assert ".ic v(xs0.a_642_307#)=1.8" in initial and ".ic v(xs2.a_560_47#)=0" in initial

    # check the step and the traces
    assert "tran 0.002n 38n 0 0.002n" in lines
    written = [line.split()[2:] for line in lines if line.startswith("write ")]
    assert len(written) == 1
    assert sorted(written[0]) == sorted([input_trace(number) for number in range(count)] + [line.split()[1].split("=")[0] for line in expected[1:]])


def test_measure_ring_takes_the_period_and_each_stage_delay(kit, cells, ring):
    found = measure_ring(ring_plot(ring, cells, STOP), ring, cells, kit, STOP)
    print(f"period {found.period / NS:.6f} ns over {len(found.periods)} kept periods")
    assert found.ring == "ring3_li1"
    assert found.period == pytest.approx(PERIOD * NS, abs=0.01 * PS)

    # 16 rising crossings up to 47 ns give 15 periods, 4 of them dropped
    assert len(found.periods) == 15 - DROPPED_PERIODS
    assert all(value == pytest.approx(PERIOD * NS, abs=0.01 * PS) for value in found.periods)

    # compare each stage delay with its hand value
    assert [(delay.stage, delay.edge) for delay in found.delays] == list(DELAYS)
    for delay in found.delays:
        print(delay)
        assert delay.delay == pytest.approx(DELAYS[(delay.stage, delay.edge)] * NS, abs=0.01 * PS)
        assert delay.input_edge == (delay.edge if delay.stage < 2 else {"rise": "fall", "fall": "rise"}[delay.edge])


def test_measure_ring_drops_the_first_periods_and_keeps_a_small_spread(kit, cells, ring):
    # a dropped period may differ, and a kept one by 0.33%
    found = measure_ring(ring_plot(ring, cells, STOP, {1: 0.2, 8: 0.01}), ring, cells, kit, STOP)
    print(f"period {found.period / NS:.6f} ns")
    assert max(found.periods) == pytest.approx(3.01 * NS, abs=0.01 * PS)

    # 0.67% is too much
    with pytest.raises(MeasureError, match=r"ring ring3_li1: the kept periods disagree: the largest 3020\.00 ps and the least 3000\.00 ps"):
        measure_ring(ring_plot(ring, cells, STOP, {8: 0.02}), ring, cells, kit, STOP)


def test_measure_ring_refuses_a_storage_node_off_its_rail(kit, cells, ring):
    plot = ring_plot(ring, cells, STOP)
    plot.data[storage_trace(1, cells["sky130_fd_sc_hd__dlclkp_4"], "M0")][0] = 1.55
    with pytest.raises(MeasureError, match=r"ring ring3_li1: start-up failed: stage 1 .* M0 v\(xs1\.a_627_153#\) is at 1\.550 V"):
        measure_ring(plot, ring, cells, kit, STOP)


def test_measure_ring_refuses_a_short_run_and_a_ring_that_does_not_start(kit, cells, ring):
    # 30 ns give each input 20 crossings
    with pytest.raises(MeasureError, match="ring ring3_li1: the run of 30 ns was too short: stage 0's input crosses vdd/2 20 times, 4 short of the 24 needed"):
        measure_ring(ring_plot(ring, cells, 30.0), ring, cells, kit, 30.0)

    # hold stage 1's input low
    plot = ring_plot(ring, cells, STOP)
    plot.data[input_trace(1)][:] = 0.0
    with pytest.raises(MeasureError, match="ring ring3_li1: the ring did not start: stage 1's input crosses vdd/2 0 times in 47 ns"):
        measure_ring(plot, ring, cells, kit, STOP)


def test_ring_deck_with_one_stage_substituted_keeps_the_others_at_transistor_level(kit, cells, ring, tmp_path):
    include = tmp_path / "played.sp"
    include.write_text("* a stand-in\n")
    deck, _ = ring_deck(kit, ring, cells, PREDICTED_NS, substitutes={1: Substitute("played_gate")}, includes=(include,))
    lines = deck.text.splitlines()
    print(f"{deck.name}: stage 1 played by played_gate")

    # check the instances and the models read
    assert deck.name == "rings.ring3_li1"
    assert [line.split()[-1] for line in lines if line.startswith("xs")] == [ring.stages[0].cell, "played_gate", ring.stages[2].cell]
    assert lines.count(f'.include "{include.resolve()}"') == 1
    assert f'.include "{kit.netlist}"' in lines

    # check that stage 1 sets and writes no stored value
    assert [line for line in lines if line.startswith(".ic v(xs1.")] == []
    assert "xs1." not in next(line for line in lines if line.startswith("write "))
    assert any(line.startswith(".ic v(xs0.") for line in lines) and any(line.startswith(".ic v(xs2.") for line in lines)


def test_ring_deck_of_subcircuits_alone_reads_no_device_model(kit, cells, ring, tmp_path):
    include = tmp_path / "played.sp"
    include.write_text("* a stand-in\n")
    substitutes = {number: Substitute(f"played_{number}") for number in range(len(ring.stages))}
    deck, _ = ring_deck(kit, ring, cells, PREDICTED_NS, substitutes=substitutes, includes=(include,))
    lines = deck.text.splitlines()
    print(f"{deck.name}: {lines[0]}")
    assert deck.name == "playback.ring3_li1" and "behavioural subcircuits" in lines[0]
    assert [line for line in lines if line.startswith((".include", ".lib", ".temp"))] == [f'.include "{include.resolve()}"']
    assert [line for line in lines if line.startswith(".ic")] == [".ic v(s0_in)=0"]


@pytest.mark.parametrize("stage", [3, -1])
def test_ring_deck_refuses_a_substitute_for_a_stage_it_lacks(kit, cells, ring, stage):
    with pytest.raises(CaseError, match=rf"ring ring3_li1: a substitute for stage {stage}, where the stages are 0 to 2"):
        ring_deck(kit, ring, cells, PREDICTED_NS, substitutes={stage: Substitute("played")})


def test_measure_ring_skips_the_storage_check_of_a_played_stage_only(kit, cells, ring):
    plot = ring_plot(ring, cells, STOP)
    plot.data[storage_trace(1, cells["sky130_fd_sc_hd__dlclkp_4"], "M0")][0] = 1.55

    # stage 1 played, then stage 0 played instead
    found = measure_ring(plot, ring, cells, kit, STOP, frozenset({1}))
    print(f"stage 1 played: period {found.period / NS:.4f} ns")
    assert found.period == pytest.approx(PERIOD * NS, rel=1e-4)
    with pytest.raises(MeasureError, match=r"start-up failed: stage 1 "):
        measure_ring(plot, ring, cells, kit, STOP, frozenset({0}))


@pytest.mark.parametrize("predicted", [0.0, -1.0, math.nan, math.inf])
def test_ring_deck_refuses_a_predicted_period_without_value(kit, cells, ring, predicted):
    with pytest.raises(CaseError, match=rf"ring ring3_li1: predicted period {predicted} ns must be positive"):
        ring_deck(kit, ring, cells, predicted)


def test_ring_deck_takes_a_small_positive_period(kit, cells, ring):
    # 15.5 periods of 1 fs round up to a run of 1 ns
    deck, stop = ring_deck(kit, ring, cells, 1e-6)
    print(f"{deck.name}: stop {stop:g} ns")
    assert stop == 1.0 and "tran 0.002n 1n 0 0.002n" in deck.text.splitlines()


def stop_for_crossings(plot: Plot, count: int) -> float:
    """A stop (ns) 0.05 ns after the stage input that is last to cross vdd/2 count times has done so, well before any input's next edge."""
    times = plot.trace("time")
    latest = 0.0
    for number in range(3):
        voltage = plot.trace(input_trace(number))
        above = voltage >= VDD / 2
        latest = max(latest, times[1:][above[1:] != above[:-1]][count - 1])
    return round(latest / NS + 0.05, 3)


@pytest.mark.parametrize("count", [CROSSINGS - 1, CROSSINGS, CROSSINGS + 1])
def test_measure_ring_needs_its_crossings_at_the_limit(kit, cells, ring, count):
    stop = stop_for_crossings(ring_plot(ring, cells, STOP), count)
    plot = ring_plot(ring, cells, stop)
    found = [sum(crossings(plot.trace("time"), plot.trace(input_trace(number)), VDD / 2, edge).size for edge in ("rise", "fall")) for number in range(3)]
    print(f"a run of {stop:g} ns: the inputs cross vdd/2 {found} times")
    assert min(found) == count
    if count < CROSSINGS:
        with pytest.raises(MeasureError, match=rf"ring ring3_li1: the run of {stop:g} ns was too short: stage \d's input crosses vdd/2 {count} times, 1 short of the 24 needed"):
            measure_ring(plot, ring, cells, kit, stop)
        return
    measured = measure_ring(plot, ring, cells, kit, stop)
    print(f"period {measured.period / NS:.6f} ns over {len(measured.periods)} kept periods")
    assert measured.period == pytest.approx(PERIOD * NS, abs=0.01 * PS)


@pytest.mark.parametrize("trace", ["v(s2_in)", "v(xs2.a_560_47#)"])
def test_measure_ring_refuses_a_missing_or_garbled_trace(kit, cells, ring, trace):
    plot = ring_plot(ring, cells, STOP)
    values = plot.data.pop(trace)
    with pytest.raises(MeasureError, match=rf"ring ring3_li1: .*has no trace '{re.escape(trace)}'"):
        measure_ring(plot, ring, cells, kit, STOP)

    # put it back with a NaN
    values[100] = np.nan
    plot.data[trace] = values
    with pytest.raises(MeasureError, match=rf"ring ring3_li1: trace {re.escape(trace)} holds NaN"):
        measure_ring(plot, ring, cells, kit, STOP)


def test_measure_ring_refuses_a_run_that_ends_before_its_stop(kit, cells, ring):
    with pytest.raises(MeasureError, match="the run ends at 47 ns, short of its stop at 48 ns"):
        measure_ring(ring_plot(ring, cells, STOP), ring, cells, kit, 48.0)


def patched_deck(kit, cells, ring, folder: Path):
    """ring3_li1's deck from a copy of the template with the deliberate start-up bug applied."""
    shutil.copytree(PROJECT / "src", folder / "src")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout.strip())
    kept = zarc.runner.DECKS
    zarc.runner.DECKS = folder / "src" / "zarc" / "decks"
    try:
        return ring_deck(kit, ring, cells, PREDICTED_NS)
    finally:
        zarc.runner.DECKS = kept


def real_run_decks(kit, cells, ring, folder: Path) -> list[tuple[Deck, float]]:
    """ring3_li1 at tt set to its stop, set just short, and without its initial conditions, with their stops."""
    return [ring_deck(kit, ring, cells, PREDICTED_NS), ring_deck(kit, ring, cells, SHORT_NS / 15.5), patched_deck(kit, cells, ring, folder)]


def early_ring_decks(build: Path) -> list[Deck]:
    cells = load_cells()
    return [deck for deck, _ in real_run_decks(load_kit("sky130hd", "tt"), cells, read_ring(SAMPLE, cells), build.parent / "ring_fault")]


EARLY_DECKS = {"real_run": early_ring_decks}


@pytest.fixture(scope="module")
def real_run(kit, cells, ring, tmp_path_factory, shared_runner):
    """The three runs of ring3_li1, side by side."""
    decks = real_run_decks(kit, cells, ring, tmp_path_factory.mktemp("rings"))
    began = time.perf_counter()
    results = shared_runner.run_many([deck for deck, _ in decks])
    print(f"{len(decks)} runs of up to {decks[0][1]:g} ns in {time.perf_counter() - began:.1f} s")
    return {name: (result.plots[0], stop) for name, result, (_, stop) in zip(("full", "short", "patched"), results, decks)}


def rising_crossings(plot: Plot, number: int) -> list[float]:
    """Rising vdd/2 crossings of a stage input, one after another from zarc.measure."""
    time_values, voltage = plot.trace("time"), plot.trace(input_trace(number))
    found = []
    after = 0.0
    while True:
        try:
            found.append(crossing(time_values, voltage, VDD / 2, "rise", after))
        except MeasureError:
            return found
        after = found[-1] + 0.1 * NS


def test_ring3_li1_in_ngspice(kit, cells, ring, real_run):
    plot, stop = real_run["full"]
    found = measure_ring(plot, ring, cells, kit, stop)
    print(f"period {found.period / NS:.5f} ns over {len(found.periods)} kept periods, spread {(max(found.periods) - min(found.periods)) / PS:.4f} ps")
    for delay in found.delays:
        print(f"stage {delay.stage} {delay.cell} {delay.arc}: {delay.input_edge} input, {delay.edge} output {delay.delay / PS:.2f} ps")

    # count the kept rising crossings on the same waveform
    kept = rising_crossings(plot, 0)[DROPPED_PERIODS:]
    counted = (kept[-1] - kept[0]) / (len(kept) - 1)
    print(f"{len(kept)} kept rising crossings give {counted / NS:.5f} ns")
    assert len(kept) == len(found.periods) + 1
    assert found.period == pytest.approx(counted, rel=1e-3)

    # two laps of stage delays make a period
    assert sum(delay.delay for delay in found.delays) == pytest.approx(found.period, rel=1e-3)


def test_ring3_li1_run_set_short_fails_as_too_short(kit, cells, ring, real_run):
    # find the whole ns before the last 24th crossing of any stage input
    plot, _ = real_run["full"]
    times = plot.trace("time")
    found = []
    for number in range(len(ring.stages)):
        voltage = plot.trace(input_trace(number))
        above = voltage >= VDD / 2
        found.append(times[1:][above[1:] != above[:-1]])
    latest = max(range(len(found)), key=lambda number: found[number][CROSSINGS - 1])
    short = math.floor(found[latest][CROSSINGS - 1] / NS)
    counts = [int(np.sum(values < short * NS)) for values in found]
    print(f"24th crossings at {', '.join(f'{values[CROSSINGS - 1] / NS:.3f}' for values in found)} ns; a stop of {short} ns leaves {counts}")
    assert short == SHORT_NS and min(counts) < CROSSINGS

    # measure the ring that the prediction giving that stop set
    plot, stop = real_run["short"]
    assert stop == short
    with pytest.raises(MeasureError, match=rf"ring ring3_li1: the run of {short} ns was too short: stage \d's input crosses vdd/2 {min(counts)} times, {CROSSINGS - min(counts)} short") as failure:
        measure_ring(plot, ring, cells, kit, stop)
    print(failure.value)


def test_ring_without_initial_conditions_fails_on_start_up(kit, cells, ring, real_run, tmp_path):
    deck, _ = patched_deck(kit, cells, ring, tmp_path)
    assert ".ic" not in deck.text
    plot, stop = real_run["patched"]
    with pytest.raises(MeasureError, match="ring ring3_li1: (start-up failed|the ring did not start)") as failure:
        measure_ring(plot, ring, cells, kit, stop)
    print(failure.value)
