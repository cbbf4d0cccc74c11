"""Deck values and input ramps shared by every characteriser."""

import math
from dataclasses import dataclass

from zarc.cells import Cell
from zarc.kit import Kit, read_subcircuit_ports
from zarc.thresholds import Thresholds

SUPPLY_NODES = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}

# the lead-in before the first edge, and the settling allowed after an edge:
# a fixed part and a part that grows with the load (ns and ns per pF)
LEAD_NS = 0.1
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
# the maximum time step grows with the load, whose edges are slower; against a 1 ps
# step this moved no delay or slew of dlclkp_4 by more than 0.1 ps
MAX_STEP_NS = 0.002
MAX_STEP_NS_PER_PF = 0.02
MAX_STEP_LIMIT_NS = 0.01


@dataclass(frozen=True)
class Point:
    """One table point: input slew in ns and load in pF."""

    slew: float
    load: float


@dataclass(frozen=True)
class Schedule:
    """Edge times of a rise-then-fall input ramp and the maximum time step, in ns."""

    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    stop: float
    max_step: float


def full_ramp(slew: float, thresholds: Thresholds, edge: str) -> float:
    """Rail-to-rail time of a straight ramp whose table slew is `slew`."""
    lower, upper = thresholds.slew_pct(edge)
    return slew * thresholds.slew_derate_from_library * 100.0 / (upper - lower)


def settle(load: float) -> float:
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def max_step(load: float) -> float:
    return min(MAX_STEP_NS + MAX_STEP_NS_PER_PF * load, MAX_STEP_LIMIT_NS)


def on_step(time: float, step: float) -> float:
    """A time moved up to the next whole maximum step."""
    return math.ceil(round(time / step, 6)) * step


def schedule(point: Point, thresholds: Thresholds) -> Schedule:
    """Edge times with each edge starting on a whole maximum step.

    ngspice 45 stopped with 'timestep too small' at a ramp that started half a
    maximum step off its grid, so each edge starts on the grid and only its end
    falls between steps.
    """
    step = max_step(point.load)
    rise = full_ramp(point.slew, thresholds, "rise")
    fall = full_ramp(point.slew, thresholds, "fall")
    rise_start = on_step(LEAD_NS, step)
    rise_end = rise_start + rise
    fall_start = on_step(rise_end + settle(point.load), step)
    fall_end = fall_start + fall
    return Schedule(rise_start, rise_end, fall_start, fall_end, on_step(fall_end + settle(point.load), step), step)


def pwl(pairs: list[tuple[float, float]]) -> str:
    """A pwl list in seconds from (time in ns, level in V) pairs."""
    return " ".join(f"{time * 1e-9:.12g} {value:.6g}" for time, value in pairs)


def input_ramps(times: Schedule, vdd: float) -> list[tuple[float, float]]:
    """The input's rise then fall."""
    return [
        (0.0, 0.0),
        (times.rise_start, 0.0),
        (times.rise_end, vdd),
        (times.fall_start, vdd),
        (times.fall_end, 0.0),
        (times.stop, 0.0),
    ]


def node_name(pin: str, prefix: str = "") -> str:
    return SUPPLY_NODES.get(pin) or f"{prefix}{pin.lower()}"


def instance_ports(kit: Kit, cell: Cell, prefix: str = "", supply: str = "vpwr") -> str:
    nodes = []
    for port in read_subcircuit_ports(kit, cell.name):
        node = node_name(port, prefix)
        nodes.append(supply if node == "vpwr" else node)
    return " ".join(nodes)


def common_values(kit: Kit, cell: str) -> dict:
    """Template values of every deck: the cell, the kit's files and the corner."""
    return {
        "cell": cell,
        "models": kit.model_lines(),
        "netlist": kit.netlist,
        "temp": f"{kit.corner.temp:g}",
        "vdd": f"{kit.corner.vdd:g}",
    }


def level(value: int, vdd: float) -> str:
    return f"{vdd if value else 0.0:g}"
