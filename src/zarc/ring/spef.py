"""SPEF writer."""

from dataclasses import dataclass

from zarc.wire.ladder import Ladder

# the units that the header states, and the scale of each from SI
TIME_UNIT = ("1 NS", 1e9)
CAPACITANCE_UNIT = ("1 FF", 1e15)
RESISTANCE_UNIT = ("1 OHM", 1.0)
INDUCTANCE_UNIT = ("1 HENRY", 1.0)

# twelve digits keep a ladder's totals to 1e-9 of their value
DIGITS = ".12g"


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class SpefNet:
    """A wire from a driver pin to one receiver, a pin or a port, as its ladder.

    Pins are written instance:pin, ports by name. The receiver's capacitance goes on
    its *CONN line; the ladder's node capacitances hold the wire alone.
    """

    name: str
    driver: str
    receiver: str
    receiver_capacitance: float
    ladder: Ladder

    @property
    def receiver_is_port(self) -> bool:
        return ":" not in self.receiver


def value(number: float, scale: float) -> str:
    return format(number * scale, DIGITS)


def write_spef(design: str, inputs: list[str], outputs: list[str], nets: list[SpefNet], program: str) -> str:
    """An IEEE 1481 file of the nets, with every port of the design and the units in its header.

    Pin capacitances are not in the node capacitances, as the design flow line says,
    so a reader adds each receiver's own.
    """
    if not nets:
        raise SpefError(f"design {design}: no net to write")
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise SpefError(f"design {design}: a net is named twice")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "zarc"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT {TIME_UNIT[0]}",
        f"*C_UNIT {CAPACITANCE_UNIT[0]}",
        f"*R_UNIT {RESISTANCE_UNIT[0]}",
        f"*L_UNIT {INDUCTANCE_UNIT[0]}",
        "",
        "*PORTS",
        *(f"{port} I" for port in inputs),
        *(f"{port} O" for port in outputs),
    ]
    scale_c, scale_r = CAPACITANCE_UNIT[1], RESISTANCE_UNIT[1]
    for net in nets:
        ladder = net.ladder
        if ladder.segments < 1 or not (ladder.resistance > 0 and ladder.capacitance > 0):
            raise SpefError(f"net {net.name}: a ladder needs a segment and positive resistance and capacitance")
        nodes = [net.driver] + [f"{net.name}:{k}" for k in range(1, ladder.segments)] + [net.receiver]
        receiver = f"*P {net.receiver} O" if net.receiver_is_port else f"*I {net.receiver} I"
        lines += ["", f"*D_NET {net.name} {value(ladder.capacitance, scale_c)}", "*CONN", f"*I {net.driver} O", f"{receiver} *L {value(net.receiver_capacitance, scale_c)}"]

        # each node's capacitance, then each segment's resistance
        lines.append("*CAP")
        lines += [f"{k} {node} {value(capacitance, scale_c)}" for k, (node, capacitance) in enumerate(zip(nodes, ladder.node_capacitances()), start=1)]
        lines.append("*RES")
        lines += [f"{k} {nodes[k - 1]} {nodes[k]} {value(ladder.segment_resistance, scale_r)}" for k in range(1, ladder.segments + 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"
