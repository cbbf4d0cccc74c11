"""Ring netlist for OpenSTA."""

from dataclasses import dataclass

from zarc.cases.rings import RingCase, stage_arc
from zarc.cells import Cell

INPUT_PORT = "ring_in"
OUTPUT_PORT = "ring_out"


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    """One ring stage: its cell, the arc's pins, its nets and what each side pin is tied to."""

    name: str
    cell: str
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str
    ties: dict
    unused: tuple[str, ...]

    @property
    def input_path(self) -> str:
        return f"{self.name}/{self.input_pin}"

    @property
    def output_path(self) -> str:
        return f"{self.name}/{self.output_pin}"


@dataclass(frozen=True)
class RingNetlist:
    """A ring opened at stage 0's input pin, with the clock ports that hold its latches open.

    Each clock port is named after the pin it drives and carries the level that the
    stages hold on it.
    """

    module: str
    instances: tuple[Instance, ...]
    clock_ports: dict

    def receiver(self, number: int) -> str:
        """The pin or port at the far end of stage number's wire."""
        if number == len(self.instances) - 1:
            return OUTPUT_PORT
        return self.instances[number + 1].input_path

    def verilog(self) -> str:
        """The netlist as structural Verilog."""
        ports = [INPUT_PORT, OUTPUT_PORT, *self.clock_ports]
        lines = [f"module {self.module} ({', '.join(ports)});", f"  input {INPUT_PORT};"]
        lines += [f"  input {port};" for port in self.clock_ports]
        lines.append(f"  output {OUTPUT_PORT};")
        lines += [f"  wire {instance.output_net};" for instance in self.instances[:-1]]
        for instance in self.instances:
            pins = [f".{instance.input_pin}({instance.input_net})"]
            pins += [f".{pin}({net})" for pin, net in instance.ties.items()]
            pins.append(f".{instance.output_pin}({instance.output_net})")
            pins += [f".{pin}()" for pin in instance.unused]
            lines.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


def ring_netlist(ring: RingCase, cells: dict[str, Cell]) -> RingNetlist:
    """The ring's stages in order, stage i driving net i into stage i + 1, the last into the output port.

    A side pin that cells.toml names as a clock pin goes to a port of its own name,
    where OpenSTA puts a clock; every other side pin is tied to its level.
    """
    count = len(ring.stages)
    clock_ports: dict[str, int] = {}
    instances = []
    for number, stage in enumerate(ring.stages):
        cell = cells[stage.cell]
        arc = stage_arc(cells, stage, ring.name)
        where = f"ring {ring.name} stage {number} ({stage.cell})"

        # tie each side pin, or take it to its clock port
        ties = {}
        for pin, level in stage.side_pins.items():
            if pin not in cell.clock_pins:
                ties[pin] = f"1'b{level}"
                continue
            if clock_ports.setdefault(pin, level) != level:
                raise NetlistError(f"{where}: {pin} is held at {level} here and at {clock_ports[pin]} by another stage, so one clock cannot hold both")
            ties[pin] = pin
        untied = sorted(set(cell.inputs) - set(ties) - {arc.related_pin})
        if untied:
            raise NetlistError(f"{where}: input {untied[0]} is neither the arc's input nor a side pin")
        if set(cell.outputs) & set(ties) or arc.pin in ties:
            raise NetlistError(f"{where}: a side pin names an output")

        input_net = INPUT_PORT if number == 0 else f"net{number - 1}"
        output_net = OUTPUT_PORT if number == count - 1 else f"net{number}"
        unused = tuple(pin for pin in cell.outputs if pin != arc.pin)
        instances.append(Instance(f"stage{number}", cell.name, arc.related_pin, arc.pin, input_net, output_net, ties, unused))
    return RingNetlist(ring.name, tuple(instances), clock_ports)
