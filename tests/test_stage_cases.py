"""Tests of the stage cases."""

import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zarc.cases.stages import CASES_PER_DECK, CaseError, Schedule, StageCase, Wire, case_edges, load_cases, measure_case, output_edge, read_case, receiver_key, receiver_levels, receiver_pin_deck, receiver_pins, reference_decks
from zarc.cells import load_cells
from zarc.kit import load_kit, read_subcircuit_ports
from zarc.measure import MeasureError
from zarc.raw import Plot
from zarc.runner import Deck
from zarc.thresholds import Thresholds
from zarc.wire.ladder import WIRE_CLASSES

STAGES = Path(__file__).parent / "cases" / "stages"
SAMPLE = STAGES / "dlclkp_1_li1_100.toml"
CELL = "sky130_fd_sc_hd__dlclkp_1"
ARC = "CLK_to_GCLK"
VDD = 1.8
NS = 1e-9
PS = 1e-12
KIT_THRESHOLDS = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0)
TIMES = Schedule(rise_start=0.5, fall_start=3.0, stop=6.0)

# 50% crossing and 20-80% slew (ns) of each node at the rise and at the fall,
# all distinct, so that a swapped node or edge shows
WAVES = {
    "v(c0_in)": (1.00, 0.06, 3.60, 0.045),
    "v(c0_out)": (1.15, 0.09, 3.72, 0.075),
    "v(c0_far)": (1.40, 0.24, 4.05, 0.33),
}
EXPECTED = {
    "rise": {"input_slew": 0.06, "cell_delay": 0.15, "wire_delay": 0.25, "stage_delay": 0.40, "output_slew": 0.09, "far_slew": 0.24},
    "fall": {"input_slew": 0.045, "cell_delay": 0.12, "wire_delay": 0.33, "stage_delay": 0.45, "output_slew": 0.075, "far_slew": 0.33},
}


def edge_corners(centre: float, slew: float, rising: bool) -> list[tuple[float, float]]:
    """Start and end (ns, V) of a straight ramp crossing 50% at centre with a 20-80% slew."""
    full = slew / 0.6
    first, last = (0.0, VDD) if rising else (VDD, 0.0)
    return [(centre - full / 2, first), (centre + full / 2, last)]


def stage_plot(waves: dict, stop: float) -> Plot:
    """A rise then a fall on each trace, sampled every 0.1 ps from 0 to stop (ns)."""
    time = np.linspace(0.0, stop, round(stop * 1e4) + 1)
    data = {"time": time * NS}
    for name, (rise_centre, rise_slew, fall_centre, fall_slew) in waves.items():
        corners = [(0.0, 0.0), *edge_corners(rise_centre, rise_slew, True), *edge_corners(fall_centre, fall_slew, False), (stop, 0.0)]
        data[name] = np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])
    return Plot("test", "transient", frozenset({"real"}), [(name, "voltage") for name in data], data, Path("synthetic.raw"))


def synthetic_case() -> StageCase:
    wire = Wire("resistive", 100.0, 16)
    return StageCase("synthetic", CELL, ARC, 0.05, wire, CELL, ARC, {"GATE": 1}, wire, CELL, "CLK")


def test_committed_cases_load_and_cover_each_class():
    cases = load_cases(STAGES, load_cells())
    print(f"{len(cases)} cases")
    assert len(cases) >= 12

    # check each cell, arc and class
    covered = {(case.cell, case.arc, case.wire.wire_class) for case in cases}
    for cell in ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4"):
        for wire_class in ("resistive", "intermediate", "capacitive"):
            assert (cell, ARC, wire_class) in covered

    # check the cases that end at a latch's D pin
    for cell in ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4"):
        assert any(case.cell == cell and case.receiver_cell == "sky130_fd_sc_hd__dlxbn_1" and case.receiver_pin == "D" and case.wire == Wire("resistive", 300, 16) for case in cases)

    # check every wire against its class
    for case in cases:
        for wire in (case.upstream_wire, case.wire):
            chosen = WIRE_CLASSES[wire.wire_class]
            assert chosen.shortest_um <= wire.length_um <= chosen.longest_um, case.name
            assert wire.segments >= 8, case.name


EDITS = {
    "no receiver": ('[receiver]\ncell = "sky130_fd_sc_hd__dlclkp_1"\npin = "CLK"\n', "", "lacks 'receiver'"),
    "no input slew": ("input_slew_ns = 0.05\n", "", "lacks 'input_slew_ns'"),
    "unknown cell": (f'name = "{CELL}"', 'name = "sky130_fd_sc_hd__nocell"', "does not describe sky130_fd_sc_hd__nocell"),
    "unknown arc": (f'name = "{CELL}"\narc = "{ARC}"', f'name = "{CELL}"\narc = "noarc"', "has no arc noarc"),
    "side pins against the arc": ("side_pins = { GATE = 1 }", "side_pins = { GATE = 0 }", "held side state"),
    "receiver pin with no arc": ('pin = "CLK"', 'pin = "GATE"', "no modelled arc from pin GATE"),
    "unknown table": ("[receiver]", "[notable]\nname = 1\n\n[receiver]", "unknown table notable"),
    "garbled file": ("[cell]", "[cell", "Expected"),
    "zero input slew": ("input_slew_ns = 0.05", "input_slew_ns = 0", "must be positive"),
    "negative input slew": ("input_slew_ns = 0.05", "input_slew_ns = -0.05", "must be positive"),
    "input slew not a number": ("input_slew_ns = 0.05", 'input_slew_ns = "fast"', "'fast' is not a number"),
    "fractional segments": ("segments = 16", "segments = 8.5", "must be a whole number"),
    "too few segments": ("segments = 16", "segments = 7", "at least 8"),
    "side pins not a table": ("side_pins = { GATE = 1 }", "side_pins = 1", "must be tables"),
    "unknown wire class": ('class = "resistive"\nlength_um = 100', 'class = "nowire"\nlength_um = 100', "unknown wire class"),
    "wire past its class": ("length_um = 100", "length_um = 300.5", "lies outside the resistive range"),
}


@pytest.mark.parametrize("old, new, message", EDITS.values(), ids=EDITS.keys())
def test_read_case_refuses(tmp_path, old, new, message):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / SAMPLE.name
    path.write_text(text.replace(old, new, 1))

    # read the edited case
    with pytest.raises(CaseError, match=message):
        read_case(path, load_cells())


def test_load_cases_refuses_empty_folder(tmp_path):
    with pytest.raises(CaseError, match="holds no case file"):
        load_cases(tmp_path, load_cells())


def test_reference_decks_hold_stored_values_and_step():
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    cases = load_cases(STAGES, cells)
    decks = reference_decks(kit, cases, cells)
    print(f"{len(cases)} cases in {len(decks)} decks")
    assert len(decks) == math.ceil(len(cases) / CASES_PER_DECK)

    # check each stored node of each clock gate
    checked = 0
    for deck, chunk, _ in decks:
        lines = deck.text.splitlines()
        assert 0 < len(chunk) <= CASES_PER_DECK
        for number, case in enumerate(chunk):
            for role, name in (("up", case.upstream_cell), ("dut", case.cell), ("rx", case.receiver_cell)):
                if "M0" in cells[name].storage:
                    assert f".ic v(xc{number}{role}.{cells[name].storage['M0']})=1.8" in lines
                    checked += 1
    assert checked >= 3 * 18

    # check the step, no measures
    deck, _, _ = decks[0]
    lines = deck.text.splitlines()
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert tran[0][1] == "0.002n" and tran[0][-1] == "0.002n"
    assert ".meas" not in deck.text.lower()


def test_measure_case_takes_each_figure_of_each_edge():
    kit = load_kit("sky130hd", "tt")
    assert replace(kit.thresholds(), source="") == KIT_THRESHOLDS
    arc = load_cells()[CELL].arcs[0]
    found = measure_case(stage_plot(WAVES, TIMES.stop), 0, synthetic_case(), arc, TIMES, kit)
    print(found)
    assert [reference.edge for reference in found] == ["rise", "fall"]

    # compare each hand value
    for reference in found:
        for name, value in EXPECTED[reference.edge].items():
            assert reference.figure(name) == pytest.approx(value * NS, abs=0.01 * PS), f"{reference.edge} {name}"


def test_measure_case_refuses_unsettled_far_end():
    kit = load_kit("sky130hd", "tt")
    arc = load_cells()[CELL].arcs[0]

    # leave the far end rising
    waves = {**WAVES, "v(c0_far)": (2.5, 0.9, 4.05, 0.33)}
    with pytest.raises(MeasureError, match="has not settled"):
        measure_case(stage_plot(waves, TIMES.stop), 0, synthetic_case(), arc, TIMES, kit)


def test_measure_case_refuses_far_end_without_crossing():
    kit = load_kit("sky130hd", "tt")
    arc = load_cells()[CELL].arcs[0]

    # hold the far end high throughout
    plot = stage_plot(WAVES, TIMES.stop)
    plot.data["v(c0_far)"] = np.full_like(plot.data["time"], VDD)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure_case(plot, 0, synthetic_case(), arc, TIMES, kit)


FLOP = "sky130_fd_sc_hd__dfxtp_4"
FLOP_SAMPLE = STAGES / "dfxtp_4_q_rise_li1_300.toml"


def test_committed_cases_cover_every_modelled_arc_and_class():
    cells = load_cells()
    cases = load_cases(STAGES, cells)
    covered = {(case.cell, case.arc, case.wire.wire_class) for case in cases}
    for name, cell in cells.items():
        for arc in cell.arcs:
            if not arc.current_source:
                continue
            for wire_class in WIRE_CLASSES:
                assert (name, arc.name, wire_class) in covered, f"{name} {arc.name} {wire_class}"
    assert any(not arc.current_source for cell in cells.values() for arc in cell.arcs)

    # both output edges of each flip-flop in each class
    for name in (FLOP, "sky130_fd_sc_hd__dfrtp_2"):
        arc = cells[name].arcs[0]
        edges = {(case.wire.wire_class, output_edge(arc, case.side_pins, case.name)) for case in cases if case.cell == name}
        assert edges == {(wire_class, edge) for wire_class in WIRE_CLASSES for edge in ("rise", "fall")}, name


def test_flip_flop_case_measures_its_clock_edge_only():
    cells = load_cells()
    case = read_case(FLOP_SAMPLE, cells)
    arc = cells[FLOP].arcs[0]
    assert case_edges(arc, case) == [("rise", "rise")]
    assert case_edges(arc, replace(case, side_pins={"D": 0})) == [("rise", "fall")]
    assert case_edges(cells[CELL].arcs[0], synthetic_case()) == [("rise", "rise"), ("fall", "fall")]


def test_flip_flop_case_with_side_pins_of_no_edge_fails(tmp_path):
    text = FLOP_SAMPLE.read_text()
    assert "side_pins = { D = 1 }" in text
    path = tmp_path / FLOP_SAMPLE.name
    path.write_text(text.replace("side_pins = { D = 1 }", "side_pins = { D = 2 }"))
    with pytest.raises(CaseError, match="give no output edge of CLK_to_Q"):
        read_case(path, load_cells())


def test_flip_flop_reference_sets_the_stored_values_of_its_edge():
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    cell = cells[FLOP]
    case = read_case(FLOP_SAMPLE, cells)
    for side_pins, edge in (({"D": 1}, "rise"), ({"D": 0}, "fall")):
        deck, _, _ = reference_decks(kit, [replace(case, side_pins=side_pins)], cells)[0]
        lines = deck.text.splitlines()
        for name, value in cell.arcs[0].edges[edge].held.items():
            assert f".ic v(xc0dut.{cell.storage[name]})={1.8 if value else 0}" in lines, f"{edge} {name}"
        tied = [line for line in lines if line.startswith("xc0dut ")][0].split()
        print(f"Q {edge}: {tied}")
        assert tied[2] == ("vpwr" if side_pins["D"] else "vgnd")


FLOP_RECEIVER = STAGES / "dlclkp_1_li1_300_dfxtp_4_d1.toml"
RESET_RECEIVER = STAGES / "dlclkp_4_li1_200_dfrtp_2_d1.toml"
RECEIVER_EDITS = {
    "missing side pin": (RESET_RECEIVER, "side_pins = { D = 1, RESET_B = 1 }", "side_pins = { D = 1 }", "side_pins lack RESET_B"),
    "no side pins where two states hold": (FLOP_RECEIVER, "side_pins = { D = 1 }\n", "", "give side_pins with D in"),
    "unknown pin": (RESET_RECEIVER, "side_pins = { D = 1, RESET_B = 1 }", "side_pins = { D = 1, RESET_B = 1, SET_B = 1 }", "has no side pin SET_B"),
    "its own input as a side pin": (FLOP_RECEIVER, "side_pins = { D = 1 }", "side_pins = { D = 1, CLK = 0 }", "has no side pin CLK"),
    "pin that starts no modelled arc": (SAMPLE, 'cell = "sky130_fd_sc_hd__dlclkp_1"\npin = "CLK"', 'cell = "sky130_fd_sc_hd__dlxbn_1"\npin = "GATE_N"', "no modelled arc from pin GATE_N"),
    "reset held active": (RESET_RECEIVER, "side_pins = { D = 1, RESET_B = 1 }", "side_pins = { D = 1, RESET_B = 0 }", "no defined stored level"),
    "clock gate held off": (SAMPLE, 'pin = "CLK"', 'pin = "CLK"\nside_pins = { GATE = 0 }', "no defined stored level"),
    "level of no rail": (FLOP_RECEIVER, "side_pins = { D = 1 }", "side_pins = { D = 2 }", "D = 2 is not 0 or 1"),
    "side pins not a table": (FLOP_RECEIVER, "side_pins = { D = 1 }", "side_pins = 1", "receiver.side_pins must be tables"),
}


def test_read_case_refuses_an_inverting_upstream_and_a_receiver_clock_that_starts_high(tmp_path):
    text = FLOP_RECEIVER.read_text()

    # drive the cell under test through dlxbn_1 D to Q_N
    path = tmp_path / "inverting_upstream.toml"
    path.write_text(text.replace('cell = "sky130_fd_sc_hd__sdlclkp_2"\narc = "CLK_to_GCLK"', 'cell = "sky130_fd_sc_hd__dlxbn_1"\narc = "D_to_Q_N"', 1))
    with pytest.raises(CaseError, match="does not follow its input's edge") as failure:
        read_case(path, load_cells())
    print(failure.value)

    # put dlxbn_1 D to Q_N under test, whose output falls first
    path = tmp_path / "falling_first.toml"
    path.write_text(text.replace('name = "sky130_fd_sc_hd__dlclkp_1"\narc = "CLK_to_GCLK"\nside_pins = { GATE = 1 }', 'name = "sky130_fd_sc_hd__dlxbn_1"\narc = "D_to_Q_N"\nside_pins = { GATE_N = 0 }', 1))
    with pytest.raises(CaseError, match="would start past its rise edge") as failure:
        read_case(path, load_cells())
    print(failure.value)


@pytest.mark.parametrize("sample, old, new, message", RECEIVER_EDITS.values(), ids=RECEIVER_EDITS.keys())
def test_read_case_refuses_receiver_side_states(tmp_path, sample, old, new, message):
    text = sample.read_text()
    receiver = text.index("[receiver]")
    assert old in text[receiver:], f"{old!r} not in the receiver of {sample.name}"
    path = tmp_path / sample.name
    path.write_text(text[:receiver] + text[receiver:].replace(old, new, 1))

    # read the edited case
    with pytest.raises(CaseError, match=message) as failure:
        read_case(path, load_cells())
    print(failure.value)


def test_committed_cases_hold_flip_flop_clocks_in_every_class_at_both_levels():
    cases = load_cases(STAGES, load_cells())
    for name in (FLOP, "sky130_fd_sc_hd__dfrtp_2"):
        received = [case for case in cases if case.receiver_cell == name and case.receiver_pin == "CLK"]
        print(f"{name} CLK receives {[case.name for case in received]}")
        assert {case.wire.wire_class for case in received} == set(WIRE_CLASSES), name
        assert {case.receiver_side_pins["D"] for case in received} == {0, 1}, name


def test_receiver_reference_ties_and_sets_its_side_state():
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    cell = cells[FLOP]
    case = read_case(FLOP_RECEIVER, cells)
    for level, edge in ((1, "rise"), (0, "fall")):
        deck, _, _ = reference_decks(kit, [replace(case, receiver_side_pins={"D": level})], cells)[0]
        lines = deck.text.splitlines()

        # set the stored values of the edge that D gives
        for name, value in cell.arcs[0].edges[edge].held.items():
            assert f".ic v(xc0rx.{cell.storage[name]})={1.8 if value else 0}" in lines, f"D = {level}: {name}"

        # tie D, and take CLK from the far end
        tied = [line for line in lines if line.startswith("xc0rx ")][0].split()
        print(f"D = {level}: {tied}")
        assert tied[1:3] == ["c0_far", "vpwr" if level else "vgnd"], f"D = {level}: {tied}"


def test_receiver_levels_default_only_where_one_state_holds():
    cells = load_cells()
    gate = cells[CELL]
    assert receiver_levels(gate, gate.arcs[0], {}, "test") == {"GATE": 1}
    flop = cells[FLOP]
    for pins in ({"D": 0}, {"D": 1}):
        assert receiver_levels(flop, flop.arcs[0], pins, "test") == pins
    with pytest.raises(CaseError, match="give side_pins with D"):
        receiver_levels(flop, flop.arcs[0], {}, "test")


def plain_charge_deck(kit, cell, level: int, edge: str) -> str:
    """dfxtp_4 with CLK on its own 100 ps ramps, D tied, both latches set, and the charge measured by ngspice."""
    storage = cell.storage
    held = cell.arcs[0].edges[edge].held
    initial = "\n".join(f".ic v(xflop.{storage[name]})={1.8 if value else 0}" for name, value in held.items())
    return f"""* dfxtp_4 CLK charge over swing, D = {level}
.lib "{kit.models}" {kit.corner.process}
.include "{kit.netlist}"
.temp {kit.corner.temp:g}
vpwr vpwr 0 1.8
vd d 0 {1.8 if level else 0}
vclk clk 0 pwl(0 0 0.2n 0 0.3n 1.8 1.5n 1.8 1.6n 0 3n 0)
xflop clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_4
{initial}
.tran 1p 3n 0 1p
.measure tran charge_rise integ i(vclk) from=0.1n to=1.5n
.measure tran charge_fall integ i(vclk) from=1.5n to=3n
.end
"""


# the D level and CLK edge of the plain charge measurement
PLAIN_LEVEL, PLAIN_EDGE = 1, "rise"


def receiver_case(cells, level: int) -> StageCase:
    """The flip-flop case's receiver with D held at a level."""
    return replace(read_case(FLOP_RECEIVER, cells), receiver_side_pins={"D": level})


def receiver_pin_decks(build: Path) -> list[Deck]:
    cells = load_cells()
    return [receiver_pin_deck(load_kit("sky130hd", "tt"), [receiver_key(receiver_case(cells, PLAIN_LEVEL), cells)], cells)[0]]


EARLY_DECKS = {"test_receiver_pin_against_a_plain_charge_measurement": receiver_pin_decks}


def test_receiver_pin_against_a_plain_charge_measurement(tmp_path, shared_runner):
    # The CLK pin's capacitance moves by 0.002% between the D levels, so this
    # checks the figure's size and edges at one level; the state itself is
    # checked on the deck's text.
    level, edge = PLAIN_LEVEL, PLAIN_EDGE
    kit = load_kit("sky130hd", "tt")
    cells = load_cells()
    cell = cells[FLOP]
    case = receiver_case(cells, level)

    # take the pin as the benches do
    deck, keys, times = receiver_pin_deck(kit, [receiver_key(case, cells)], cells)
    found = receiver_pins(shared_runner.run(deck).plots[0], keys, times, kit.corner.vdd)[keys[0]]

    # measure the same pin with ngspice's own integral in a deck of its own
    assert read_subcircuit_ports(kit, FLOP) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    (tmp_path / "plain.sp").write_text(plain_charge_deck(kit, cell, level, edge))

    # ngspice reads .spiceinit from the folder it runs in. One thread, as every runner
    # deck sets, since its default of two spins against other runs sharing the cores.
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    measured = {}
    for name in ("charge_rise", "charge_fall"):
        value = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        assert value, f"ngspice printed no {name}:\n{done.stdout}"
        measured[name] = float(value.group(1))

    # the source's current flows into its plus node, so the pin's charge is its negative
    plain = (-measured["charge_rise"] / 1.8 * 1e12, measured["charge_fall"] / 1.8 * 1e12)
    print(f"D = {level}: bench {found[0] * 1e3:.4f} / {found[1] * 1e3:.4f} fF, plain deck {plain[0] * 1e3:.4f} / {plain[1] * 1e3:.4f} fF (rise / fall)")
    for bench_value, plain_value, name in zip(found, plain, ("rise", "fall")):
        assert bench_value == pytest.approx(plain_value, rel=0.01), f"D = {level} {name}"
