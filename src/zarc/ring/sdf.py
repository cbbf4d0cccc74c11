"""SDF writer."""

import math
from dataclasses import dataclass

# delays are written in ps to this many decimals, so each is rounded by half of 1e-3 ps
TIMESCALE = "1ps"
SCALE = 1e12
DECIMALS = 3


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class SdfPath:
    """A cell arc of one instance, with its delay to each output edge in s."""

    instance: str
    cell: str
    input_pin: str
    output_pin: str
    rise: float
    fall: float


@dataclass(frozen=True)
class SdfWire:
    """A net from a driver pin to a receiver, as instance/pin or a port, with its delay for each edge in s."""

    driver: str
    receiver: str
    rise: float
    fall: float


def written(delay: float) -> float:
    """A delay in s as the file holds it, back in s."""
    return round(delay * SCALE, DECIMALS) / SCALE


def triple(delay: float, what: str) -> str:
    if not math.isfinite(delay) or delay < 0:
        raise SdfError(f"{what}: delay {delay!r} is not a finite delay of zero or more")
    return f"({delay * SCALE:.{DECIMALS}f})"


def write_sdf(design: str, paths: list[SdfPath], wires: list[SdfWire], program: str) -> str:
    """An OVI 3.0 file: each wire as an INTERCONNECT of the design, and each cell arc as an IOPATH of its instance.

    Each entry gives the rise delay, then the fall delay, of the edge at its output.
    """
    if not paths and not wires:
        raise SdfError(f"design {design}: nothing to write")
    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{design}")',
        '  (VENDOR "zarc")',
        f'  (PROGRAM "{program}")',
        '  (VERSION "1")',
        "  (DIVIDER /)",
        f"  (TIMESCALE {TIMESCALE})",
    ]
    if wires:
        lines += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        for wire in wires:
            what = f"wire {wire.driver} to {wire.receiver}"
            lines.append(f"        (INTERCONNECT {wire.driver} {wire.receiver} {triple(wire.rise, what)} {triple(wire.fall, what)})")
        lines += ["      )", "    )", "  )"]
    for path in paths:
        what = f"{path.instance} {path.input_pin} to {path.output_pin}"
        lines += [
            "  (CELL",
            f'    (CELLTYPE "{path.cell}")',
            f"    (INSTANCE {path.instance})",
            "    (DELAY",
            "      (ABSOLUTE",
            f"        (IOPATH {path.input_pin} {path.output_pin} {triple(path.rise, what)} {triple(path.fall, what)})",
            "      )",
            "    )",
            "  )",
        ]
    lines.append(")")
    return "\n".join(lines) + "\n"
