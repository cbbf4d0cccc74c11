"""Tests of the stage partition."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zarc.cells import load_cells
from zarc.csm.stages import FEEDBACK_LEVEL, Stage, StageError, chain, components, implied_levels, middle_position, read_subcircuit, write_exposed
from zarc.csm.tables import read_table, table_deck
from zarc.kit import load_kit
from zarc.runner import Deck

GATES = ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4")
LATCH = "sky130_fd_sc_hd__dlxbn_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130hd", "tt")


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def test_dlclkp_1_chain_by_node_name(kit, cells):
    cell = cells["sky130_fd_sc_hd__dlclkp_1"]
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, cell.arcs[0])

    # check the NAND with M0 held, then the inverter
    assert [stage.kind for stage in stages] == ["receiver", "driver"]
    receiver, driver = stages
    assert (receiver.input, receiver.output) == ("CLK", "a_957_369#")
    assert receiver.held == {"a_642_307#": 1}
    assert sorted(receiver.component.transistors) == ["X0", "X11", "X8", "X9"]
    assert (driver.input, driver.output) == ("a_957_369#", "GCLK")
    assert driver.held == {}
    assert sorted(driver.component.transistors) == ["X1", "X18"]


def test_dlclkp_4_chain_by_node_name(kit, cells):
    cell = cells["sky130_fd_sc_hd__dlclkp_4"]
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, cell.arcs[0])
    assert [(stage.input, stage.output, stage.held) for stage in stages] == [
        ("CLK", "a_953_297#", {"a_627_153#": 1}),
        ("a_953_297#", "GCLK", {}),
    ]
    assert len(stages[1].component.transistors) == 8


def test_components_split_at_the_supplies(kit):
    subcircuit = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__dlclkp_1")
    found = components(subcircuit)

    # every device in exactly one component
    names = [name for component in found for name in component.transistors]
    assert sorted(names) == sorted(transistor.name for transistor in subcircuit.transistors)
    assert len(found) == 6
    for component in found:
        assert not component.nodes & {"VPWR", "VGND", "VPB", "VNB"}


def test_sizes_read_in_um(kit):
    subcircuit = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__dlclkp_1")
    device = {transistor.name: transistor for transistor in subcircuit.transistors}["X18"]
    assert (device.width_um, device.length_um) == pytest.approx((1.0, 0.15))
    assert device.model == "sky130_fd_pr__pfet_01v8_hvt"


def test_unknown_cell_fails(kit):
    with pytest.raises(StageError, match="no subcircuit"):
        read_subcircuit(kit.netlist, "sky130_fd_sc_hd__nocell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StageError, match="does not exist"):
        read_subcircuit(tmp_path / "none.spice", "sky130_fd_sc_hd__dlclkp_1")


def test_garbled_device_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt nocell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=abc l=150000u\n.ends\n")
    with pytest.raises(StageError, match="device size"):
        read_subcircuit(netlist, "nocell")


def test_unterminated_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt nocell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n")
    with pytest.raises(StageError, match="no .ends"):
        read_subcircuit(netlist, "nocell")


def test_unheld_gate_input_fails(kit, cells):
    cell = cells["sky130_fd_sc_hd__dlclkp_1"]
    arc = cell.arcs[0]

    # without M0 in the arc's held values the NAND has a gate of unknown level
    bare = replace(arc, held={})
    with pytest.raises(StageError, match="a_642_307#"):
        chain(read_subcircuit(kit.netlist, cell.name), cell, bare)


def test_exposed_copy_brings_nodes_out(kit, tmp_path):
    subcircuit = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__dlclkp_1")
    path = write_exposed(subcircuit, ["a_957_369#", "a_642_307#"], tmp_path)
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith(".subckt")][0].split()
    assert header[1] == "sky130_fd_sc_hd__dlclkp_1__exposed"
    assert header[2:] == list(subcircuit.ports) + ["a_642_307#", "a_957_369#"]
    assert sum(line.startswith("X") for line in lines) == len(subcircuit.transistors)

    # an unchanged copy is not written again
    stamp = path.stat().st_mtime_ns
    write_exposed(subcircuit, ["a_642_307#", "a_957_369#"], tmp_path)
    assert path.stat().st_mtime_ns == stamp


def test_exposing_an_unknown_node_fails(kit, tmp_path):
    subcircuit = read_subcircuit(kit.netlist, "sky130_fd_sc_hd__dlclkp_1")
    with pytest.raises(StageError, match="no node a_1_1#"):
        write_exposed(subcircuit, ["a_1_1#"], tmp_path)


def test_dlxbn_1_chains_by_node_name(kit, cells):
    cell = cells["sky130_fd_sc_hd__dlxbn_1"]
    subcircuit = read_subcircuit(kit.netlist, cell.name)
    arcs = {arc.name: arc for arc in cell.arcs}

    # D inverter, clocked inverter, inverter, inverter, driver
    stages = chain(subcircuit, cell, arcs["D_to_Q_N"])
    print([stage.name for stage in stages])
    assert [(stage.kind, stage.input, stage.output) for stage in stages] == [
        ("receiver", "D", "a_299_47#"),
        ("inner", "a_299_47#", "a_560_47#"),
        ("inner", "a_560_47#", "a_716_21#"),
        ("inner", "a_716_21#", "a_1124_47#"),
        ("driver", "a_1124_47#", "Q_N"),
    ]

    # GATE_N low opens the latch through both clock inverters; the feedback is held
    assert stages[1].held == {"a_27_47#": 1, "a_193_47#": 0, "a_716_21#": FEEDBACK_LEVEL}
    assert all(stage.held == {} for position, stage in enumerate(stages) if position != 1)
    assert sorted(stages[1].component.transistors) == ["X10", "X11", "X16", "X19", "X3", "X4", "X5", "X6"]

    # D to Q leaves the latch through its first inverter
    stages = chain(subcircuit, cell, arcs["D_to_Q"])
    assert [(stage.kind, stage.input, stage.output) for stage in stages] == [
        ("receiver", "D", "a_299_47#"),
        ("inner", "a_299_47#", "a_560_47#"),
        ("inner", "a_560_47#", "a_716_21#"),
        ("driver", "a_716_21#", "Q"),
    ]


def test_dfxtp_4_chain_around_its_middle(kit, cells):
    cell = cells["sky130_fd_sc_hd__dfxtp_4"]
    arc = cell.arcs[0]
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, arc)
    print([stage.name for stage in stages])

    # the CLK inverter, then after the slave latch the inverter and the four-finger driver
    assert [(stage.kind, stage.input, stage.output, stage.held) for stage in stages] == [
        ("receiver", "CLK", "a_27_47#", {}),
        ("inner", "a_891_413#", "a_1062_300#", {}),
        ("driver", "a_1062_300#", "Q", {}),
    ]
    assert middle_position(stages, arc) == 1
    assert len(stages[2].component.transistors) == 8

    # the storage nodes that each output edge sets are the master's and the slave's
    assert {cell.storage[name] for name in arc.edges["rise"].held} == {"a_475_413#", "a_634_183#", "a_891_413#", "a_1062_300#"}
    assert cell.storage["IQ"] == arc.middle["output"]


def test_dfrtp_2_chain_holds_reset(kit, cells):
    cell = cells["sky130_fd_sc_hd__dfrtp_2"]
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, cell.arcs[0])
    assert [(stage.input, stage.output, stage.held) for stage in stages] == [
        ("CLK", "a_27_47#", {}),
        ("a_1108_47#", "a_1283_21#", {"RESET_B": 1}),
        ("a_1283_21#", "Q", {}),
    ]


def test_middle_driving_the_driver_fails(kit, cells):
    cell = cells["sky130_fd_sc_hd__dfxtp_4"]
    arc = replace(cell.arcs[0], middle={"input": "a_27_47#", "output": "a_1062_300#"})
    with pytest.raises(StageError, match="the middle would drive the driver's gate"):
        chain(read_subcircuit(kit.netlist, cell.name), cell, arc)


def test_middle_position_needs_a_stage_at_its_input(kit, cells):
    cell = cells["sky130_fd_sc_hd__dfxtp_4"]
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, cell.arcs[0])
    assert middle_position(stages, cells["sky130_fd_sc_hd__dlclkp_1"].arcs[0]) is None
    with pytest.raises(StageError, match="no stage ends at the middle's input a_1_1#"):
        middle_position(stages, replace(cell.arcs[0], middle={"input": "a_1_1#", "output": "a_891_413#"}))


def test_implied_levels_follow_inverters_from_held_nodes(kit):
    found = components(read_subcircuit(kit.netlist, "sky130_fd_sc_hd__dlxbn_1"))

    # GATE_N at either level gives both clock inverters the other levels
    for level in (0, 1):
        implied = implied_levels(found, {"GATE_N": level})
        print(f"GATE_N = {level}: {implied}")
        assert implied == {"GATE_N": level, "a_27_47#": 1 - level, "a_193_47#": level}

    # a held level is never overwritten by an inverter
    assert implied_levels(found, {"GATE_N": 0, "a_27_47#": 0})["a_27_47#"] == 0


def feedback_sweeps(kit, cell, folder: Path) -> list[tuple[Stage, Deck]]:
    """The clocked inverter with its feedback gate at each rail, and its sweep."""
    arc = cell.arcs[0]
    subcircuit = read_subcircuit(kit.netlist, cell.name)
    stages = chain(subcircuit, cell, arc)
    latch = stages[1]
    sweeps = []
    for level in (0, 1):
        stage = replace(latch, held={**latch.held, "a_716_21#": level})
        deck = table_deck(kit, cell, arc, subcircuit, stages, stage, folder)
        sweeps.append((stage, replace(deck, name=f"{deck.name}.feedback{level}")))
    return sweeps


def feedback_decks(build: Path) -> list[Deck]:
    kit = load_kit("sky130hd", "tt")
    return [deck for _, deck in feedback_sweeps(kit, load_cells()[LATCH], build / "netlists" / kit.corner.name)]


EARLY_DECKS = {"test_feedback_level_leaves_the_latch_table_alone": feedback_decks}


def test_feedback_level_leaves_the_latch_table_alone(kit, cells, shared_build, shared_runner):
    cell = cells[LATCH]
    arc = cell.arcs[0]

    # sweep the clocked inverter with its feedback gate at each rail, side by side
    sweeps = feedback_sweeps(kit, cell, shared_build / "netlists" / kit.corner.name)
    results = shared_runner.run_many([deck for _, deck in sweeps])
    tables = [read_table(result.plots[0], kit, cell, arc, stage) for (stage, _), result in zip(sweeps, results)]
    difference = np.max(np.abs(tables[0].current - tables[1].current))
    largest = np.max(np.abs(tables[0].current))
    print(f"largest current {largest * 1e6:.2f} uA, largest change with the feedback gate {difference * 1e9:.3f} nA")
    assert difference <= 1e-3 * largest
