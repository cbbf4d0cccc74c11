"""Tests of the stage partition."""

import pytest

from zarc.cells import load_cells
from zarc.csm.stages import StageError, chain, components, read_subcircuit, write_exposed
from zarc.kit import load_kit

GATES = ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4")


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
    bare = type(arc)(arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type, arc.side_states, {})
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


def test_receiver_model_stops_at_the_first_stage(kit, cells):
    cell = cells["sky130_fd_sc_hd__dlxbn_1"]
    arc = cell.arcs[0]
    assert arc.csm == "receiver"

    # the D inverter alone, with no gate to hold
    stages = chain(read_subcircuit(kit.netlist, cell.name), cell, arc)
    assert [(stage.kind, stage.input, stage.output, stage.held) for stage in stages] == [("receiver", "D", "a_299_47#", {})]
    assert sorted(stages[0].component.transistors) == ["X18", "X8"]
