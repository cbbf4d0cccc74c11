"""RC ladders of the wire classes."""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WireError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    """A routing layer's width and parasitics, in the units of the technology LEF."""

    name: str
    width_um: float
    rpersq: float
    cpersqdist: float
    edge_capacitance: float

    @property
    def resistance_per_um(self) -> float:
        """Ohm per um of a wire of the layer's width."""
        return self.rpersq / self.width_um

    @property
    def capacitance_per_um(self) -> float:
        """Farad per um: the area term and an edge term for each side."""
        return (self.cpersqdist * self.width_um + 2 * self.edge_capacitance) * 1e-12


# statement keywords of each value, as the LEF writes them
LAYER_KEYS = {
    "width_um": ("WIDTH",),
    "rpersq": ("RESISTANCE", "RPERSQ"),
    "cpersqdist": ("CAPACITANCE", "CPERSQDIST"),
    "edge_capacitance": ("EDGECAPACITANCE",),
}


def read_layer(technology_lef: Path | str, name: str) -> Layer:
    """Width and parasitics of one layer of a technology LEF; a missing or garbled key is an error."""
    path = Path(technology_lef)
    if not path.is_file():
        raise WireError(f"technology LEF {path} does not exist")
    text = re.sub(r"#[^\n]*", "", path.read_text())

    # find the layer block
    block = re.search(
        r"^[ \t]*LAYER[ \t]+" + re.escape(name) + r"[ \t]*$(.*?)^[ \t]*END[ \t]+" + re.escape(name) + r"[ \t]*$",
        text,
        re.MULTILINE | re.DOTALL,
    )
    if not block:
        raise WireError(f"{path}: no layer {name}")

    # Statements end at semicolons, so the WIDTH rows inside a SPACINGTABLE
    # statement are not taken for the layer's WIDTH.
    statements = [statement.split() for statement in block.group(1).split(";")]

    # read each key
    values = {}
    for field, keywords in LAYER_KEYS.items():
        key = " ".join(keywords)
        found = [words[len(keywords):] for words in statements if tuple(words[: len(keywords)]) == keywords]
        if not found:
            raise WireError(f"{path}: layer {name} lacks {key}")
        words = found[0]
        try:
            if len(words) != 1:
                raise ValueError
            value = float(words[0])
        except ValueError:
            raise WireError(f"{path}: layer {name} {key} has the unreadable value '{' '.join(words)}'") from None
        if not (math.isfinite(value) and value > 0):
            raise WireError(f"{path}: layer {name} {key} = {value} is not a positive number")
        values[field] = value
    return Layer(name, **values)


@dataclass(frozen=True)
class WireClass:
    name: str
    layer: str
    shortest_um: float
    longest_um: float


# wire classes of the architecture
WIRE_CLASSES = {
    "resistive": WireClass("resistive", "li1", 50, 300),
    "intermediate": WireClass("intermediate", "met1", 300, 1500),
    "capacitive": WireClass("capacitive", "met3", 500, 1500),
}
MIN_SEGMENTS = 8
DEFAULT_SEGMENTS = 16


def _check_name(name: str, what: str) -> None:
    if not name or re.search(r"\s", name):
        raise WireError(f"{what} {name!r} is empty or holds whitespace")


@dataclass(frozen=True)
class Ladder:
    """A uniform RC ladder of equal segments, each a series resistor with its capacitance split to both ends."""

    wire_class: str
    layer: str
    length_um: float
    segments: int
    resistance: float
    capacitance: float

    @property
    def segment_resistance(self) -> float:
        return self.resistance / self.segments

    def node_capacitances(self) -> np.ndarray:
        """Capacitance to ground of each node from near to far, in F."""
        values = np.full(self.segments + 1, self.capacitance / self.segments)
        values[[0, -1]] /= 2
        return values

    def elements(self, prefix: str, near: str, far: str) -> str:
        """SPICE lines of the ladder from node near to node far."""
        for name, what in ((prefix, "prefix"), (near, "near node"), (far, "far node")):
            _check_name(name, what)
        nodes = [near] + [f"{prefix}_{k}" for k in range(1, self.segments)] + [far]

        # write the resistors, then the capacitors
        lines = [f"r{prefix}_{k} {nodes[k - 1]} {nodes[k]} {self.segment_resistance:.9g}" for k in range(1, self.segments + 1)]
        lines += [f"c{prefix}_{k} {nodes[k]} 0 {value:.9g}" for k, value in enumerate(self.node_capacitances())]
        return "\n".join(lines) + "\n"


def ladder(technology_lef: Path | str, wire_class: str, length_um: float, segments: int = DEFAULT_SEGMENTS) -> Ladder:
    """The ladder of a wire of a class and length, from its layer in a technology LEF."""
    if wire_class not in WIRE_CLASSES:
        raise WireError(f"unknown wire class '{wire_class}': zarc knows {', '.join(WIRE_CLASSES)}")
    chosen = WIRE_CLASSES[wire_class]

    # check the length and the segments
    if not math.isfinite(length_um):
        raise WireError(f"{wire_class} wire length {length_um} is not finite")
    if not chosen.shortest_um <= length_um <= chosen.longest_um:
        raise WireError(
            f"{wire_class} wire length {length_um:g} um lies outside the class range "
            f"[{chosen.shortest_um:g}, {chosen.longest_um:g}] um"
        )
    if isinstance(segments, bool) or not isinstance(segments, numbers.Integral):
        raise WireError(f"segments {segments!r} is not a whole number")
    if segments < MIN_SEGMENTS:
        raise WireError(f"{segments} segments are fewer than the least of {MIN_SEGMENTS}")

    layer = read_layer(technology_lef, chosen.layer)
    return Ladder(
        wire_class,
        layer.name,
        float(length_um),
        int(segments),
        layer.resistance_per_um * length_um,
        layer.capacitance_per_um * length_um,
    )
