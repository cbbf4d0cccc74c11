"""DC current tables of a cell's stages."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarc.cells import Arc, Cell
from zarc.csm.stages import SUPPLIES, Stage, Subcircuit, exposed_name, held_levels, write_exposed
from zarc.kit import Kit
from zarc.raw import Plot
from zarc.runner import Deck, fill
from zarc.stimulus import common_values, level

# a grid step of vdd/40 is finer than the vdd/36 that the method asks for, and puts
# 0, vdd/2 and vdd on the grid
STEPS_PER_VDD = 40
LOW_SHARE = -0.2
HIGH_SHARE = 1.2
GRID_POINTS = round((HIGH_SHARE - LOW_SHARE) * STEPS_PER_VDD) + 1

# a held node counts as held while it stays this share of vdd from its rail
HELD_SHARE = 0.1

# names of a table's axes, by which every lookup names its point
AXES = ("vin", "vout")


class TableError(Exception):
    pass


def node_name(node: str) -> str:
    """Top-level name of a cell node: supplies and pins in lower case, internal nodes prefixed."""
    if node in SUPPLIES:
        return "vpwr" if node in ("VPWR", "VPB") else "vgnd"
    if node.startswith("a_"):
        return "n_" + node.rstrip("#").lower()
    return node.lower()


def exposed_nodes(subcircuit: Subcircuit) -> list[str]:
    """Every internal node of a cell, so that one exposed copy serves each of its arcs and stages.

    Arcs of one cell run side by side, and copies that brought out different nodes
    under one name would overwrite each other.
    """
    return sorted(node for node in subcircuit.nodes() if node.startswith("a_"))


def instance_ports(subcircuit: Subcircuit, nodes: list[str], prefix: str = "") -> str:
    """Top-level nodes of the exposed copy's ports, each but the supplies with a prefix."""
    ports = list(subcircuit.ports) + sorted(set(nodes) - set(subcircuit.ports))
    return " ".join(node_name(port) if port in SUPPLIES else prefix + node_name(port) for port in ports)


def forced_levels(cell: Cell, arc: Arc, stage: Stage) -> dict[str, int]:
    """Levels of every held node, every gate the stage holds, and each cell input that the stage does not sweep.

    The arc's input pin, where it is not the swept input, sits at its level after
    the rising edge. It gates no device of a later stage, so the level only keeps
    the rest of the cell in the arc's state.
    """
    levels = held_levels(cell, arc)
    levels.update(stage.held)
    for pin in cell.inputs:
        levels.setdefault(pin, 1 if pin == arc.related_pin else 0)
    for node in (stage.input, stage.output):
        levels.pop(node, None)
    return levels


@dataclass(frozen=True)
class StageTable:
    """Current that a stage drives into its output node, I(vin, vout) in A."""

    cell: str
    arc: str
    kind: str
    input: str
    output: str
    vin: np.ndarray
    vout: np.ndarray
    current: np.ndarray
    vdd: float

    @property
    def axes(self) -> tuple[str, str]:
        return (f"vin:{self.input}", f"vout:{self.output}")

    def along_output(self, *, vin: float) -> np.ndarray:
        """Currents over the output axis at an input voltage on the grid."""
        position = int(np.argmin(np.abs(self.vin - vin)))
        if not abs(self.vin[position] - vin) <= 1e-9:
            raise TableError(f"{self.cell} {self.kind}: vin = {vin:.6g} V is not on the table's grid")
        return self.current[position]


def grid(vdd: float) -> np.ndarray:
    return vdd * (LOW_SHARE + np.arange(GRID_POINTS) / STEPS_PER_VDD)


def table_deck(kit: Kit, cell: Cell, arc: Arc, subcircuit: Subcircuit, stages: list[Stage], stage: Stage, folder: Path) -> Deck:
    """Nested DC sweep of one stage's input and output, every other gate and input forced."""
    vdd = kit.corner.vdd
    nodes = exposed_nodes(subcircuit)
    exposed = write_exposed(subcircuit, nodes, folder)
    levels = forced_levels(cell, arc, stage)

    sources = [f"vhold{number} {node_name(node)} 0 {level(value, vdd)}" for number, (node, value) in enumerate(sorted(levels.items()))]
    traces = [f"v({node_name(stage.input)})", f"v({node_name(stage.output)})", "i(vvout)"]
    traces += [f"v({node_name(node)})" for node in sorted(levels)]
    axis = grid(vdd)
    text = fill(
        "stage_table.sp",
        **common_values(kit, cell.name),
        stage=stage.name,
        exposed=exposed,
        exposed_cell=exposed_name(cell.name),
        ports=instance_ports(subcircuit, nodes),
        input_node=node_name(stage.input),
        output_node=node_name(stage.output),
        held_sources="\n".join(sources),
        low=f"{axis[0]:.9g}",
        high=f"{axis[-1]:.9g}",
        step=f"{vdd / STEPS_PER_VDD:.9g}",
        traces=" ".join(traces),
    )
    return Deck(f"{cell.name}.{arc.name}.{stage.kind}.table", text, points=1)


def check_held(plot: Plot, levels: dict[str, int], vdd: float, what: str) -> None:
    """Every held node must stay within HELD_SHARE of vdd of its rail at every point."""
    for node, value in sorted(levels.items()):
        voltage = plot.trace(f"v({node_name(node)})")
        off = np.abs(voltage - (vdd if value else 0.0))
        outside = int(np.count_nonzero(off > HELD_SHARE * vdd))
        if outside:
            worst = float(voltage[int(np.argmax(off))])
            raise TableError(
                f"{what}: held node {node} left its rail of {level(value, vdd)} V by more than {HELD_SHARE:.0%} of vdd "
                f"at {outside} of {voltage.size} points (worst {worst:.3f} V)"
            )


def read_table(plot: Plot, kit: Kit, cell: Cell, arc: Arc, stage: Stage) -> StageTable:
    """The table of one stage from its sweep, after the held-node guard."""
    vdd = kit.corner.vdd
    what = f"{cell.name} {arc.name} {stage.name}"
    check_held(plot, forced_levels(cell, arc, stage), vdd, what)

    # the output is the inner sweep
    axis = grid(vdd)
    vin = plot.trace(f"v({node_name(stage.input)})")
    vout = plot.trace(f"v({node_name(stage.output)})")
    current = plot.trace("i(vvout)")
    if vin.size != GRID_POINTS * GRID_POINTS:
        raise TableError(f"{what}: the sweep has {vin.size} points where {GRID_POINTS} by {GRID_POINTS} were expected")
    vin, vout, current = (values.reshape(GRID_POINTS, GRID_POINTS) for values in (vin, vout, current))
    if not (np.allclose(vin, axis[:, None], atol=1e-6) and np.allclose(vout, axis[None, :], atol=1e-6)):
        raise TableError(f"{what}: the swept voltages do not lie on the grid of vdd/{STEPS_PER_VDD}")

    # the source's current flows from the node into its plus terminal, which is what the stage drives
    return StageTable(cell.name, arc.name, stage.kind, stage.input, stage.output, axis, axis.copy(), current, vdd)
