"""Tests of the ring's SPEF, SDF and Verilog and of the OpenSTA runs."""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from zarc.bench.ring_timing import TimingError, current_waveforms, difference_pct, liberty_cells, median_difference, own_key, spef_nets, time_ring
from zarc.cases.rings import RingCase, RingStage, read_ring
from zarc.cases.stages import Wire
from zarc.cells import load_cells
from zarc.kit import cell_group, load_kit
from zarc.pending import Pending, parse_pending
from zarc.ring.netlist import NetlistError, ring_netlist
from zarc.ring.predictor import RingPrediction
from zarc.ring.sdf import SdfError, SdfPath, SdfWire, write_sdf, written
from zarc.ring.spef import SpefError, SpefNet, write_spef
from zarc.ring.sta import (
    ROUNDING,
    TCL,
    StaError,
    StaSetting,
    arrival_pins,
    check_sdf,
    log_sections,
    parse_annotated,
    parse_arrival,
    parse_dcalc,
    parse_edges,
    run_sta,
    sdf_entries,
    stage_delays,
    tcl_list,
    tcl_path,
)
from zarc.wire.ladder import Ladder, ladder

CASES = Path(__file__).parent / "cases"
RING3 = CASES / "rings" / "ring3_li1.toml"
RING5 = CASES / "rings" / "ring5_met1.toml"
NS = 1e-9
PS = 1e-12


@pytest.fixture(scope="module")
def cells():
    return load_cells()


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def test_two_segment_spef_matches_its_expected_file():
    print("writing the SPEF of a two-segment wire and of a port's wire")
    near = Ladder("resistive", "li1", 50.0, 2, 1000.0, 4e-15)
    port = Ladder("resistive", "li1", 50.0, 2, 250.0, 3e-15)
    nets = [SpefNet("net0", "stage0:GCLK", "stage1:CLK", 1.5e-15, near), SpefNet("ring_out", "stage1:GCLK", "ring_out", 2.25e-15, port)]
    text = write_spef("pair", ["ring_in", "GATE_N"], ["ring_out"], nets, "zarc tests")
    expected = (CASES / "spef" / "two_segments.spef").read_text().splitlines()
    for number, (line, wanted) in enumerate(zip(text.splitlines(), expected), start=1):
        assert line == wanted, f"line {number}"
    assert len(text.splitlines()) == len(expected)


def spef_totals(text: str, net: str) -> tuple[float, float]:
    """Total resistance in ohm and capacitance in F of one net, read back from SPEF text in ohm and fF."""
    body = text.split(f"*D_NET {net} ", 1)[1].split("*END", 1)[0]
    capacitances = body.split("*CAP\n", 1)[1].split("*RES\n", 1)[0].split("\n")
    resistances = body.split("*RES\n", 1)[1].split("\n")
    capacitance = sum(float(line.split()[2]) for line in capacitances if line.strip())
    resistance = sum(float(line.split()[3]) for line in resistances if line.strip())
    return resistance, capacitance * 1e-15


def test_ladder_totals_read_back_from_the_spef(kit):
    print("reading the totals of a 16-segment met1 ladder back from its SPEF")
    wire = ladder(kit.technology_lef, "intermediate", 1234.5, 16)
    text = write_spef("one", ["ring_in"], ["ring_out"], [SpefNet("net0", "stage0:GCLK", "stage1:CLK", 1e-15, wire)], "zarc tests")
    resistance, capacitance = spef_totals(text, "net0")
    assert resistance == pytest.approx(wire.resistance, rel=1e-9)
    assert capacitance == pytest.approx(wire.capacitance, rel=1e-9)
    assert float(text.split("*D_NET net0 ")[1].split()[0]) * 1e-15 == pytest.approx(wire.capacitance, rel=1e-9)


def test_spef_refuses_bad_nets():
    good = Ladder("resistive", "li1", 50.0, 2, 1000.0, 4e-15)
    with pytest.raises(SpefError, match="no net"):
        write_spef("none", [], [], [], "zarc tests")
    with pytest.raises(SpefError, match="named twice"):
        write_spef("twice", [], [], [SpefNet("a", "x:Y", "z:W", 1e-15, good)] * 2, "zarc tests")
    with pytest.raises(SpefError, match="positive"):
        write_spef("empty", [], [], [SpefNet("a", "x:Y", "z:W", 1e-15, replace(good, resistance=0.0))], "zarc tests")


def test_sdf_writes_rise_then_fall_in_ps():
    text = write_sdf("ring", [SdfPath("stage0", "cell", "A", "Y", 101.2344e-12, 99.0e-12)], [SdfWire("stage0/Y", "ring_out", 5.0006e-12, 6e-12)], "zarc tests")
    assert "(IOPATH A Y (101.234) (99.000))" in text
    assert "(INTERCONNECT stage0/Y ring_out (5.001) (6.000))" in text
    assert "(TIMESCALE 1ps)" in text
    assert written(101.2344e-12) == pytest.approx(101.234e-12, abs=1e-18)


@pytest.mark.parametrize("delay", [float("nan"), -1e-12, float("inf")])
def test_sdf_refuses_a_delay_without_value(delay):
    with pytest.raises(SdfError, match="not a finite delay"):
        write_sdf("ring", [SdfPath("stage0", "cell", "A", "Y", delay, 1e-12)], [], "zarc tests")
    with pytest.raises(SdfError, match="nothing to write"):
        write_sdf("ring", [], [], "zarc tests")


def test_netlist_opens_the_ring_and_shares_the_clock_port(cells):
    netlist = ring_netlist(read_ring(RING5, cells), cells)
    text = netlist.verilog()
    print(text)
    assert netlist.clock_ports == {"GATE_N": 0}
    assert "module ring5_met1 (ring_in, ring_out, GATE_N);" in text
    assert "sky130_fd_sc_hd__dlclkp_1 stage0 (.CLK(ring_in), .GATE(1'b1), .GCLK(net0));" in text
    assert "sky130_fd_sc_hd__sdlclkp_2 stage1 (.CLK(net0), .GATE(1'b1), .SCE(1'b0), .GCLK(net1));" in text
    assert "sky130_fd_sc_hd__dlxbn_1 stage2 (.D(net1), .GATE_N(GATE_N), .Q(net2), .Q_N());" in text
    assert "sky130_fd_sc_hd__dlclkp_4 stage4 (.CLK(net3), .GATE(1'b1), .GCLK(ring_out));" in text
    assert [netlist.receiver(number) for number in range(5)] == ["stage1/CLK", "stage2/D", "stage3/D", "stage4/CLK", "ring_out"]


def test_netlist_refuses_a_clock_held_at_both_levels_and_an_untied_input(cells):
    ring = read_ring(RING5, cells)
    opened = RingCase("opened", tuple(replace(stage, side_pins={"GATE_N": 1}) if number == 3 else stage for number, stage in enumerate(ring.stages)))
    with pytest.raises(NetlistError, match="held at 1 here and at 0"):
        ring_netlist(opened, cells)
    untied = RingCase("untied", (replace(ring.stages[0], side_pins={}),) + ring.stages[1:])
    with pytest.raises(NetlistError, match="input GATE is neither"):
        ring_netlist(untied, cells)


# a report_dcalc of one edge of a latch arc, as OpenSTA 3.1 prints it
DCALC = """Library: sky130_fd_sc_hd__tt_025C_1v80
Cell: sky130_fd_sc_hd__dlxbn_1
Arc sense: negative_unate
Arc type: Latch D to Q
D ^ -> Q_N ^
Pi model C2=0.002514 Rpi=6.087697 C1=0.012138, Ceff=0.008075
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.377982
|       total_output_net_capacitance = 0.008075
|        0.003479     0.009178
v      --------------------
0.282311 | 0.392596     0.428211
0.650743 | 0.481373     0.517121
Table value = 0.444400
PVT scale factor = 1.000000
Delay = 0.444400

------- input_net_transition = 0.377982
|       total_output_net_capacitance = 0.008075
|        0.003479     0.009178
v      --------------------
0.282311 | 0.044401     0.093437
0.650743 | 0.044433     0.093540
Table value = 0.083971
PVT scale factor = 1.000000
Slew = 0.083971
Driver waveform slew = 0.127519

.............................................
"""


def test_dcalc_reads_each_edge():
    (edge,) = parse_dcalc(DCALC.splitlines(), "sample")
    assert (edge.input_edge, edge.output_edge) == ("rise", "rise")
    assert edge.input_slew == pytest.approx(0.377982 * NS)
    assert edge.delay == pytest.approx(0.4444 * NS) and edge.slew == pytest.approx(0.083971 * NS)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Table value = 0.444400", "Table value: 0.444400", "unparsed line in report_dcalc: Table value: 0.444400"),
        ("Delay = 0.444400\n", "", "has no delay"),
        ("------- input_net_transition = 0.377982\n|       total_output_net_capacitance = 0.008075\n|        0.003479     0.009178\nv      --------------------\n0.282311 | 0.392596", "0.282311 | 0.392596", "the Delay table of an edge states no input slew"),
        ("------- input_net_transition = 0.377982\n|       total_output_net_capacitance = 0.008075\n|        0.003479     0.009178\nv      --------------------\n0.282311 | 0.044401", "------- input_net_transition = 0.377983\n|       total_output_net_capacitance = 0.008075\n|        0.003479     0.009178\nv      --------------------\n0.282311 | 0.044401", "different input slews"),
        ("Slew = 0.083971", "Slew = 0.083971\nSlew = 0.083971", "two Slew lines"),
    ],
    ids=["garbled line", "missing delay", "missing slew axis", "unequal slew axes", "repeated slew"],
)
def test_dcalc_fails_on_a_garbled_or_missing_line(old, new, message):
    assert old in DCALC
    with pytest.raises(StaError, match=re.escape(message)):
        parse_dcalc(DCALC.replace(old, new, 1).splitlines(), "sample")


def test_dcalc_without_an_edge_fails():
    with pytest.raises(StaError, match="printed no edge"):
        parse_dcalc(["", "Library: x"], "sample")


@pytest.mark.parametrize("pair", [("0.100000", "0.200000"), ("0.200000", "0.100000")])
def test_edges_take_the_larger_of_both_values_in_either_order(pair):
    found = parse_edges(["stage0/GCLK -> stage1/CLK wire", f"  ^ -> ^ {pair[0]}:{pair[1]}", "  v -> v 0.150000:0.150000"], "sample")
    assert found == {("rise", "rise"): pytest.approx(0.2 * NS), ("fall", "fall"): pytest.approx(0.15 * NS)}


@pytest.mark.parametrize(
    "lines, message",
    [
        (["stage0/GCLK -> stage1/CLK wire", "  ^ -> ^ 0.1"], "unparsed line in report_edges"),
        ([""], "printed no edge"),
        (["a -> b wire", "  ^ -> ^ 0.1:0.1", "c -> d wire", "  v -> v 0.1:0.1"], "more than one arc"),
        (["a -> b wire", "  ^ -> ^ 0.1:0.1", "  ^ -> ^ 0.2:0.2"], "printed twice"),
    ],
    ids=["garbled value", "empty", "two arcs", "repeated edge"],
)
def test_edges_fail_on_a_garbled_report(lines, message):
    with pytest.raises(StaError, match=message):
        parse_edges(lines, "sample")


@pytest.mark.parametrize("pair", [("0.300000", "0.700000"), ("0.700000", "0.300000")])
def test_arrival_takes_the_later_of_both_values_in_either_order(pair):
    found = parse_arrival([f"(GATE_N v) r {pair[0]}:{pair[1]} f 0.100000:0.100000"], "sample")
    assert found == {"rise": pytest.approx(0.7 * NS), "fall": pytest.approx(0.1 * NS)}


@pytest.mark.parametrize(
    "lines, message",
    [
        (["(GATE_N v) r 0.3:0.3 f 0.1:0.1", "(GATE_N ^) r 0.3:0.3 f 0.1:0.1"], "more than one clock edge"),
        (["(GATE_N v) r 0.3 f 0.1"], "unparsed line"),
        ([], "no arrival"),
    ],
    ids=["two clock edges", "garbled", "empty"],
)
def test_arrival_fails_on_a_garbled_report(lines, message):
    with pytest.raises(StaError, match=message):
        parse_arrival(lines, "sample")


ANNOTATED = """                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             2           1           1
internal net arcs                     1           1           0
----------------------------------------------------------------
                                      3           2           1

Annotated Arcs
 delay              stage0/CLK -> stage0/GCLK 
 internal net       stage0/GCLK -> stage1/CLK 

Unannotated Arcs
 delay              stage1/D -> stage1/Q 
"""


def test_annotated_lists_and_totals_are_read():
    found = parse_annotated(ANNOTATED.splitlines(), "sample")
    assert found.annotated == {("stage0/CLK", "stage0/GCLK"), ("stage0/GCLK", "stage1/CLK")}
    assert found.unannotated == {("stage1/D", "stage1/Q")}
    assert (found.total_annotated, found.total_unannotated) == (2, 1)


@pytest.mark.parametrize(
    "old, new, message",
    [(" delay              stage1/D -> stage1/Q ", " delay  stage1/D to stage1/Q", "unparsed line"), ("                                      3           2           1\n", "", "no totals")],
    ids=["garbled arc", "missing totals"],
)
def test_annotated_fails_on_a_garbled_report(old, new, message):
    with pytest.raises(StaError, match=message):
        parse_annotated(ANNOTATED.replace(old, new).splitlines(), "sample")


def test_log_with_a_warning_fails():
    with pytest.raises(StaError, match="run.log:2: Warning 1554: ring.spef line 3"):
        log_sections("zarc section dcalc a b\nWarning 1554: ring.spef line 3, unknown pin.\nzarc section done\n", "run.log")


@pytest.mark.parametrize(
    "text, message",
    [
        ("Reading ring.v\nzarc section done\n", "unparsed line before the first section"),
        ("zarc section dcalc a b\nDelay = 0.1\n", "did not reach its end"),
        ("zarc section edges a b\nzarc section edges a b\nzarc section done\n", "appears twice"),
        ("zarc section done\nError: late\n", "Error: late"),
        ("zarc section done\nlater\n", "after the end"),
    ],
    ids=["line before the sections", "no end", "repeated section", "error after the end", "line after the end"],
)
def test_log_fails_on_what_it_cannot_place(text, message):
    with pytest.raises(StaError, match=message):
        log_sections(text, "run.log")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        run_sta({}, "ring_spef.tcl", tmp_path / "run")


def test_tcl_words_refuse_what_braces_do_not_hold(tmp_path):
    assert tcl_list(["{a b}", "{c d}"]) == "{{a b} {c d}}"
    with pytest.raises(StaError, match="one word"):
        tcl_path(tmp_path / "two words")


@pytest.mark.parametrize("order", [(10.0, 30.0, 20.0), (30.0, 20.0, 10.0)])
def test_median_of_unequal_stages_in_either_order(order):
    reference = 100.0
    pairs = [(reference + difference, reference) for difference in order]
    assert median_difference(pairs) == pytest.approx(20.0)
    assert median_difference([(90.0, 100.0), (130.0, 100.0)]) == pytest.approx(20.0)


def test_median_of_nothing_and_a_delay_without_value_fail():
    with pytest.raises(TimingError, match="no stage delay"):
        median_difference([])
    with pytest.raises(TimingError, match="has no value"):
        difference_pct(float("nan"), 100.0)
    with pytest.raises(TimingError, match="has no value"):
        difference_pct(100.0, 0.0)


def synthetic_prediction(ring: RingCase, swapped: bool = False) -> RingPrediction:
    """Unequal delays of every stage and edge, in s; swapped hands each stage's fall values as its rise ones."""
    prediction = RingPrediction(ring.name, period=3e-9)
    for number in range(len(ring.stages)):
        rise, fall = (300 + 37 * number) * PS, (250 + 11 * number) * PS
        wire_rise, wire_fall = (90 + 7 * number) * PS, (60 + 3 * number) * PS
        if swapped:
            rise, fall, wire_rise, wire_fall = fall, rise, wire_fall, wire_rise
        prediction.cell_delays.update({(number, "rise"): rise, (number, "fall"): fall})
        prediction.stage_delays.update({(number, "rise"): rise + wire_rise, (number, "fall"): fall + wire_fall})
        prediction.far_slews.update({(number, "rise"): 200 * PS, (number, "fall"): 150 * PS})
    return prediction


def sdf_run(cells, kit, tmp_path, prediction, ring):
    """Write a ring's SDF from a prediction and read it back in OpenSTA; returns the netlist, entries and sections."""
    netlist = ring_netlist(ring, cells)
    verilog = tmp_path / "ring.v"
    verilog.write_text(netlist.verilog())
    wires = {key: prediction.stage_delays[key] - prediction.cell_delays[key] for key in prediction.stage_delays}
    paths, written_wires = sdf_entries(netlist, prediction.cell_delays, wires)
    sdf = tmp_path / "ring.sdf"
    sdf.write_text(write_sdf(ring.name, paths, written_wires, "zarc tests"))
    setting = StaSetting(kit.liberty, verilog, netlist, 200 * PS, 150 * PS, 10 * NS)
    variables = {**setting.variables(), "sdf": tcl_path(sdf), "checks": tcl_path(tmp_path / "checks.txt"), "pins": tcl_list(arrival_pins(netlist))}
    return netlist, paths, written_wires, run_sta(variables, "ring_sdf.tcl", tmp_path / "sta")


def test_sdf_of_a_synthetic_ring_reads_back_as_written(cells, kit, tmp_path):
    print("reading the SDF of a 3-stage ring with unequal rise and fall delays back in OpenSTA")
    ring = read_ring(RING3, cells)
    prediction = synthetic_prediction(ring)
    netlist, paths, wires, sections = sdf_run(cells, kit, tmp_path, prediction, ring)
    assert check_sdf(sections, netlist, paths, wires, "sample") == []

    # the arrival at the latch's D pin is the sum of the written delays of its edge
    arrival = parse_arrival(sections[("arrival", "stage2/D")], "stage2/D")
    for edge in ("rise", "fall"):
        expected = sum(prediction.stage_delays[(number, edge)] for number in (0, 1))
        assert arrival[edge] == pytest.approx(expected, abs=3 * ROUNDING), edge

    # the latch arc and the wire after it carry their own values, like edges paired
    latch = parse_edges(sections[("edges", "stage2/D", "stage2/Q_N")], "latch")
    assert latch == {("rise", "rise"): pytest.approx(prediction.cell_delays[(2, "rise")], abs=ROUNDING), ("fall", "fall"): pytest.approx(prediction.cell_delays[(2, "fall")], abs=ROUNDING)}
    last = parse_edges(sections[("edges", "stage2/Q_N", "ring_out")], "wire")
    assert last[("rise", "rise")] == pytest.approx(prediction.stage_delays[(2, "rise")] - prediction.cell_delays[(2, "rise")], abs=ROUNDING)

    # exactly the written arcs are annotated
    annotation = parse_annotated(sections[("annotated",)], "annotated")
    assert annotation.annotated == {(f"{path.instance}/{path.input_pin}", f"{path.instance}/{path.output_pin}") for path in paths} | {(wire.driver, wire.receiver) for wire in wires}
    assert {("ring_in", "stage0/CLK"), ("GATE_N", "stage2/GATE_N"), ("stage2/D", "stage2/Q"), ("stage2/GATE_N", "stage2/Q_N")} <= annotation.unannotated


def latch_start_ring() -> RingCase:
    """A 5-stage ring whose stage 0 is dlxbn_1 D to Q_N, with dlclkp_4 and sdlclkp_2 between its three latches."""
    wire = Wire("intermediate", 600.0, 8)
    latch = RingStage("sky130_fd_sc_hd__dlxbn_1", "D_to_Q_N", {"GATE_N": 0}, wire)
    dlclkp_4 = RingStage("sky130_fd_sc_hd__dlclkp_4", "CLK_to_GCLK", {"GATE": 1}, wire)
    sdlclkp_2 = RingStage("sky130_fd_sc_hd__sdlclkp_2", "CLK_to_GCLK", {"GATE": 1, "SCE": 0}, wire)
    return RingCase("ring5_latch_start", (latch, dlclkp_4, latch, sdlclkp_2, latch))


def test_sdf_of_a_ring_starting_at_a_latch_reads_back_as_written(cells, kit, tmp_path):
    print("reading the SDF of a 5-stage ring that starts at dlxbn_1 D to Q_N back in OpenSTA")
    ring = latch_start_ring()
    prediction = synthetic_prediction(ring)
    netlist, paths, wires, sections = sdf_run(cells, kit, tmp_path, prediction, ring)
    problems = check_sdf(sections, netlist, paths, wires, "sample")
    print("\n".join(problems) or "the SDF reads back as written")
    assert problems == []

    # each stage input's arrival sums the written delays of its edge, through every latch
    for number in range(1, len(ring.stages)):
        pin = netlist.receiver(number - 1)
        arrival = parse_arrival(sections[("arrival", pin)], pin)
        for edge in ("rise", "fall"):
            expected = sum(prediction.stage_delays[(before, edge)] for before in range(number))
            print(f"{pin} {edge}: OpenSTA {arrival[edge] / NS:.6f} ns, the SDF's sum {expected / NS:.6f} ns")
            assert arrival[edge] == pytest.approx(expected, abs=(2 * number + 1) * ROUNDING), (pin, edge)


def test_ring_setup_opens_the_latches_of_a_latch_first_ring_around_time_zero(cells, kit, tmp_path):
    print("writing the clock and input delay of a ring that starts at dlxbn_1 D to Q_N")
    netlist = ring_netlist(latch_start_ring(), cells)
    verilog = tmp_path / "ring.v"
    verilog.write_text(netlist.verilog())

    # a predicted period of 2.7 ns gives time_ring's low phase of ceil(2 * 2.7 ns) = 6 ns
    setting = StaSetting(kit.liberty, verilog, netlist, 200 * PS, 150 * PS, 6 * NS)

    # write the constraints as SDC; run_sta takes a script outside tcl/ by its absolute path
    sdc = tmp_path / "ring.sdc"
    script = tmp_path / "write_sdc.tcl"
    script.write_text(f"source {tcl_path(TCL / 'ring_setup.tcl')}\nread_ring_design\nconstrain_ring\nwrite_sdc -digits 6 {tcl_path(sdc)}\nsection done\n")
    run_sta(setting.variables(), str(script), tmp_path / "sta")
    lines = sdc.read_text().splitlines()
    print("\n".join(line for line in lines if line.startswith(("create_clock", "set_input_delay"))))

    # The period is four low phases, 24 ns. GATE_N rises three low phases before zero
    # (-18 ns) and falls one before (-6 ns), so the latches stay open from -6 to 6 ns, and
    # stage 0's input launched one low phase (6 ns) after that fall arrives at zero.
    assert [line for line in lines if line.startswith("create_clock")] == ["create_clock -name GATE_N -period 24.000000 -waveform {-18.000000 -6.000000} [get_ports {GATE_N}]"]
    assert [line for line in lines if line.startswith("set_input_delay")] == ["set_input_delay 6.000000 -clock [get_clocks {GATE_N}] -clock_fall -add_delay [get_ports {ring_in}]"]


def test_sdf_with_rise_and_fall_swapped_fails_the_check(cells, kit, tmp_path):
    ring = read_ring(RING3, cells)
    expected = synthetic_prediction(ring)
    netlist, paths, wires, sections = sdf_run(cells, kit, tmp_path, synthetic_prediction(ring, swapped=True), ring)
    wanted, wanted_wires = sdf_entries(netlist, expected.cell_delays, {key: expected.stage_delays[key] - expected.cell_delays[key] for key in expected.stage_delays})
    problems = check_sdf(sections, netlist, wanted, wanted_wires, "sample")
    print("\n".join(problems))
    assert any(problem.startswith("stage2/D: rise arrival") for problem in problems)
    assert any(problem.startswith("stage2/Q_N: rise to rise holds") for problem in problems)


def test_sdf_check_names_an_arc_written_but_not_annotated(cells, kit, tmp_path):
    ring = read_ring(RING3, cells)
    netlist, paths, wires, sections = sdf_run(cells, kit, tmp_path, synthetic_prediction(ring), ring)
    extra = wires + [SdfWire("stage0/GCLK", "stage2/D", 1 * PS, 1 * PS)]
    problems = check_sdf(sections, netlist, paths, extra, "sample")
    assert "stage0/GCLK to stage2/D is written but not annotated" in problems
    with pytest.raises(StaError, match="no section arrival stage1/CLK"):
        check_sdf({key: value for key, value in sections.items() if key != ("arrival", "stage1/CLK")}, netlist, paths, wires, "sample")


def pin_capacitance(kit, cell: str, pin: str, edge: str) -> float:
    """A pin's capacitance for one edge from the kit's Liberty, in F."""
    body = cell_group(kit.liberty.read_text(), cell, str(kit.liberty))
    group = body[body.index(f'pin ("{pin}")') :]
    return float(re.search(rf"\b{edge}_capacitance : ([0-9.]+)", group).group(1)) * 1e-12


def timed(cells, kit, tmp_path, ring, ladders, own_liberty, pending):
    prediction = synthetic_prediction(ring)
    pins = [(1.5, 1.6)] * len(ring.stages)
    return time_ring(ring, cells, prediction, ladders, pins, kit.liberty, own_liberty, "tt", pending, tmp_path)


def test_single_segment_wire_delay_is_its_elmore_delay(cells, kit, tmp_path):
    print("timing a ring whose first wire is one 1 kohm, 10 fF segment")
    ring = read_ring(RING3, cells)
    ladders = [ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments) for stage in ring.stages]
    ladders[0] = Ladder("resistive", "li1", 50.0, 1, 1000.0, 10e-15)
    pending = Pending(parse_pending(f"{own_key(ring.name, '*')} not built for this test\n"))
    timing = timed(cells, kit, tmp_path, ring, ladders, tmp_path / "none.lib", pending)
    for edge in ("rise", "fall"):
        pin = pin_capacitance(kit, "sky130_fd_sc_hd__dlclkp_4", "CLK", edge)
        elmore = 1000.0 * (10e-15 / 2 + pin)
        delay = timing.kit["dmp_ceff_elmore"][(0, edge)].wire_delay
        print(f"{edge}: OpenSTA {delay / PS:.3f} ps, Elmore {elmore / PS:.3f} ps")
        assert delay == pytest.approx(elmore, rel=0.05)


def test_every_wire_and_later_arc_of_the_ring_gets_a_delay_and_a_slew(cells, kit, tmp_path):
    print("timing the 5-stage ring from a synthetic prediction")
    ring = read_ring(RING5, cells)
    ladders = [ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments) for stage in ring.stages]
    pending = Pending(parse_pending(f"{own_key(ring.name, '*')} not built for this test\n"))
    timing = timed(cells, kit, tmp_path, ring, ladders, tmp_path / "none.lib", pending)
    assert timing.own is None and "does not exist" in timing.own_note
    for calculator, stages in timing.kit.items():
        assert len(stages) == 10
        for key, stage in stages.items():
            assert stage.wire_delay > 0 and stage.cell_delay > 0 and stage.input_slew > 0, (calculator, key)

    # the output edge pairs with the like input edge, the latch's Q_N too
    assert all(stage.input_edge == stage.output_edge for stage in timing.kit["dmp_ceff_elmore"].values())
    assert timing.kit["dmp_ceff_elmore"][(0, "rise")].input_slew == pytest.approx(200 * PS, abs=ROUNDING)


def test_own_liberty_times_a_ring_whose_every_cell_it_defines(cells, kit, tmp_path):
    ring = read_ring(RING3, cells)
    ladders = [ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments) for stage in ring.stages]
    timing = timed(cells, kit, tmp_path, ring, ladders, kit.liberty, Pending([]))
    assert timing.own is not None and not timing.own_note
    for key, stage in timing.own.items():
        assert stage.stage_delay == pytest.approx(timing.kit["dmp_ceff_elmore"][key].stage_delay, abs=ROUNDING)


def test_own_liberty_lacking_a_cell_needs_its_row(cells, kit, tmp_path):
    ring = read_ring(RING3, cells)
    ladders = [ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments) for stage in ring.stages]
    library = tmp_path / "zarc.lib"
    library.write_text('library (zarc) {\n  cell ("sky130_fd_sc_hd__dlclkp_1") {\n  }\n}\n')
    assert liberty_cells(library) == {"sky130_fd_sc_hd__dlclkp_1"}
    with pytest.raises(TimingError, match=r"lacks sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__dlxbn_1, and .* does not list sta:zarc_liberty/ring3_li1/tt"):
        timed(cells, kit, tmp_path / "a", ring, ladders, library, Pending([]))
    pending = Pending(parse_pending("sta:zarc_liberty/ring3_li1/* not built for this test\n"))
    timing = timed(cells, kit, tmp_path / "b", ring, ladders, library, pending)
    assert timing.own is None and "lacks sky130_fd_sc_hd__dlclkp_4" in timing.own_note


def test_stage_delays_fail_on_a_missing_section(cells):
    ring = read_ring(RING3, cells)
    netlist = ring_netlist(ring, cells)
    with pytest.raises(StaError, match="no section dcalc stage0/CLK stage0/GCLK"):
        stage_delays({("done",): []}, netlist, "dmp_ceff_elmore", "sample")


def test_default_calculator_must_agree_with_its_graph(cells):
    ring = read_ring(RING3, cells)
    netlist = ring_netlist(RingCase("one", ring.stages), cells)
    dcalc = DCALC.replace("Cell: sky130_fd_sc_hd__dlxbn_1", "Cell: x")
    sections = {
        ("dcalc", "stage0/CLK", "stage0/GCLK"): (dcalc + dcalc.replace("^ -> Q_N ^", "v -> Q_N v")).splitlines(),
        ("edges", "stage0/CLK", "stage0/GCLK"): ["CLK -> GCLK combinational", "  ^ -> ^ 0.444400:0.444400", "  v -> v 0.444500:0.444500"],
        ("edges", "stage0/GCLK", "stage1/CLK"): ["stage0/GCLK -> stage1/CLK wire", "  ^ -> ^ 0.1:0.1", "  v -> v 0.1:0.1"],
    }
    with pytest.raises(StaError, match="report_dcalc gives 0.444400 ns to a fall output, the graph 0.444500 ns"):
        stage_delays(sections, netlist, "dmp_ceff_elmore", "sample")


def test_current_waveforms_are_found_by_their_group(kit, tmp_path):
    library = tmp_path / "ccs.lib"
    library.write_text('library (x) { cell ("a") { pin ("Y") { timing () { output_current_rise () { } } } } }\n')
    assert current_waveforms(library)
    assert not current_waveforms(kit.liberty)


def sdf_sections(netlist, paths, wires, cell_edges: dict[int, list[tuple[str, str]]], arrivals: dict[str, dict[str, float]]) -> dict[tuple, list[str]]:
    """The sections of an SDF run that reads back the written delays, each stage's cell arc with the edge pairs given and the arrivals (s) given."""
    symbols = {"rise": "^", "fall": "v"}
    sections = {("done",): []}
    listed = [f" delay              {path.instance}/{path.input_pin} -> {path.instance}/{path.output_pin} " for path in paths]
    listed += [f" internal net       {wire.driver} -> {wire.receiver} " for wire in wires]
    total = f"{' ' * 38}{len(listed)}           {len(listed)}           0"
    sections[("annotated",)] = [total, "", "Annotated Arcs", *listed]
    for number, (instance, path, wire) in enumerate(zip(netlist.instances, paths, wires)):
        cell = [f"{instance.input_path} -> {instance.output_path} combinational"]
        cell += [f"  {symbols[first]} -> {symbols[second]} {getattr(path, second) / NS:.6f}:{getattr(path, second) / NS:.6f}" for first, second in cell_edges[number]]
        sections[("edges", instance.input_path, instance.output_path)] = cell
        sections[("edges", wire.driver, wire.receiver)] = [f"{wire.driver} -> {wire.receiver} wire"] + [f"  {symbols[edge]} -> {symbols[edge]} {getattr(wire, edge) / NS:.6f}:{getattr(wire, edge) / NS:.6f}" for edge in ("rise", "fall")]
    for pin, arrival in arrivals.items():
        sections[("arrival", pin)] = [f"(GATE_N v) r {arrival['rise'] / NS:.6f}:{arrival['rise'] / NS:.6f} f {arrival['fall'] / NS:.6f}:{arrival['fall'] / NS:.6f}"]
    return sections


@pytest.mark.parametrize("first", [("rise", "fall"), ("fall", "rise")], ids=["rise later", "fall later"])
def test_sdf_check_takes_the_later_of_two_arrivals_at_one_output_edge(cells, first):
    # stage 1 passes both input edges to its rising output, so two arrivals meet there
    ring = read_ring(RING3, cells)
    netlist = ring_netlist(ring, cells)
    later, earlier = first
    cell_delays = {(0, later): 300 * PS, (0, earlier): 200 * PS, (1, "rise"): 400 * PS, (1, "fall"): 380 * PS, (2, "rise"): 500 * PS, (2, "fall"): 450 * PS}
    wire_delays = {(0, "rise"): 50 * PS, (0, "fall"): 50 * PS, (1, "rise"): 60 * PS, (1, "fall"): 40 * PS, (2, "rise"): 70 * PS, (2, "fall"): 30 * PS}
    paths, wires = sdf_entries(netlist, cell_delays, wire_delays)
    pairs = {0: [("rise", "rise"), ("fall", "fall")], 1: [("rise", "rise"), ("fall", "rise"), ("fall", "fall")], 2: [("rise", "rise"), ("fall", "fall")]}
    at_stage1 = {edge: cell_delays[(0, edge)] + wire_delays[(0, edge)] for edge in ("rise", "fall")}
    through = cell_delays[(1, "rise")] + wire_delays[(1, "rise")]
    rising = {"larger": max(at_stage1.values()) + through, "smaller": min(at_stage1.values()) + through}
    falling = at_stage1["fall"] + cell_delays[(1, "fall")] + wire_delays[(1, "fall")]
    print(f"{later} arrives later at stage1/CLK ({at_stage1['rise'] / PS:.0f} ps rise, {at_stage1['fall'] / PS:.0f} ps fall); stage2/D rises at {rising['larger'] / PS:.0f} ps or {rising['smaller'] / PS:.0f} ps")
    assert rising["larger"] == pytest.approx(810 * PS)

    # OpenSTA's latest arrival, the larger sum, passes; the smaller fails
    for taken, passes in (("larger", True), ("smaller", False)):
        arrivals = {"stage0/CLK": {"rise": 0.0, "fall": 0.0}, "stage1/CLK": at_stage1, "stage2/D": {"rise": rising[taken], "fall": falling}}
        problems = check_sdf(sdf_sections(netlist, paths, wires, pairs, arrivals), netlist, paths, wires, "sample")
        print(f"stage2/D rising at the {taken} sum: {problems}")
        if passes:
            assert problems == []
        else:
            assert problems == [f"stage2/D: rise arrival {rising['smaller'] / NS:.6f} ns, the SDF's sum {rising['larger'] / NS:.6f} ns"]


def test_written_wire_delays_are_stage_delays_less_cell_delays(cells, kit, tmp_path):
    # check_sdf holds OpenSTA's reading against the written file, so this holds the file against the prediction
    ring = read_ring(RING3, cells)
    ladders = [ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments) for stage in ring.stages]
    pending = Pending(parse_pending(f"{own_key(ring.name, '*')} not built for this test\n"))
    timed(cells, kit, tmp_path, ring, ladders, tmp_path / "none.lib", pending)
    text = (tmp_path / ring.name / f"{ring.name}.sdf").read_text()
    found = re.findall(r"\(INTERCONNECT (\S+) (\S+) \(([0-9.]+)\) \(([0-9.]+)\)\)", text)
    assert [(driver, receiver) for driver, receiver, _, _ in found] == [("stage0/GCLK", "stage1/CLK"), ("stage1/GCLK", "stage2/D"), ("stage2/Q_N", "ring_out")]

    # the synthetic prediction's delays of each stage, in ps
    for number, (driver, receiver, rise, fall) in enumerate(found):
        cell_ps = {"rise": 300 + 37 * number, "fall": 250 + 11 * number}
        stage_ps = {"rise": cell_ps["rise"] + 90 + 7 * number, "fall": cell_ps["fall"] + 60 + 3 * number}
        for edge, written_ps in (("rise", rise), ("fall", fall)):
            print(f"{driver} to {receiver} {edge}: written {written_ps} ps, stage {stage_ps[edge]} ps less cell {cell_ps[edge]} ps")
            assert float(written_ps) == pytest.approx(stage_ps[edge] - cell_ps[edge], abs=1e-3)
