"""OpenSTA runs on a ring."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zarc.ring.netlist import INPUT_PORT, OUTPUT_PORT, RingNetlist
from zarc.ring.sdf import SdfPath, SdfWire, written

TCL = Path(__file__).resolve().parents[3] / "tcl"
STA_TIMEOUT = 300
CALCULATORS = ("dmp_ceff_elmore", "prima")

# a printed delay and each delay summed into a printed arrival may each be one SDF
# digit off: 1e-3 ps covers the print's six decimals of a ns and OpenSTA's single
# precision sums for arrivals of a few ns
ROUNDING = 1e-15

EDGES = {"^": "rise", "v": "fall"}
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
NS = 1e-9

MARKER = re.compile(r"^zarc section (\S+)(?: (.*))?$")
PROBLEM = re.compile(r"^(Warning|Error)\b")


class StaError(Exception):
    pass


@dataclass(frozen=True)
class StaSetting:
    """What every OpenSTA run of a ring reads: the library, the netlist and the constraints, times in s."""

    liberty: Path
    verilog: Path
    netlist: RingNetlist
    input_rise: float
    input_fall: float
    low_phase: float

    def variables(self) -> dict[str, str]:
        if len(self.netlist.clock_ports) != 1:
            raise StaError(f"ring {self.netlist.module}: {len(self.netlist.clock_ports)} clock ports, where the scripts hold one")
        (port, level), = self.netlist.clock_ports.items()
        first = self.netlist.instances[0]
        return {
            "liberty": tcl_path(self.liberty),
            "verilog": tcl_path(self.verilog),
            "top": tcl_word(self.netlist.module),
            "input_port": INPUT_PORT,
            "output_port": OUTPUT_PORT,
            "input_rise": f"{self.input_rise / NS:.6f}",
            "input_fall": f"{self.input_fall / NS:.6f}",
            "clock_port": tcl_word(port),
            "clock_level": str(level),
            "low_phase": f"{self.low_phase / NS:.6f}",
            "load_cell": tcl_word(first.cell),
            "load_pin": tcl_word(first.input_pin),
            "stages": tcl_list(
                [f"{{{instance.name} {instance.input_pin} {instance.output_pin} {self.netlist.receiver(number)}}}" for number, instance in enumerate(self.netlist.instances)]
            ),
        }


def tcl_word(value) -> str:
    """A value as one Tcl word in braces; text that braces would not hold is an error."""
    text = str(value)
    if not text or re.search(r"[{}\\\s]", text):
        raise StaError(f"{text!r} cannot be passed to OpenSTA as one word")
    return f"{{{text}}}"


def tcl_path(path: Path | str) -> str:
    """A file's absolute path as one Tcl word, as each run works in its own folder."""
    return tcl_word(Path(path).resolve())


def tcl_list(items: list[str]) -> str:
    return "{" + " ".join(items) + "}"


def sta_program() -> str:
    found = shutil.which("sta")
    if found is None:
        raise StaError("OpenSTA's sta is not on PATH")
    return found


def run_sta(variables: dict[str, str], script: str, folder: Path) -> dict[tuple, list[str]]:
    """Run a script of tcl/ with the variables set, in its own folder; returns the log's sections.

    The run fails on a non-zero exit, a warning or error anywhere in its log, output
    on stderr, a line before the first section and a log that does not reach its end.
    """
    program = sta_program()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = "".join(f"set {name} {value}\n" for name, value in variables.items())
    (folder / "run.tcl").write_text(f"# OpenSTA run written by zarc (src/zarc/ring/sta.py)\n{settings}source {tcl_path(TCL / script)}\n")
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"{folder}: sta ran past {STA_TIMEOUT} s") from None
    log = folder / "sta.log"
    log.write_text(done.stdout)
    if done.stderr.strip():
        raise StaError(f"{log}: sta wrote to stderr: {done.stderr.strip().splitlines()[0]}")
    sections = log_sections(done.stdout, str(log))
    if done.returncode != 0:
        raise StaError(f"{log}: sta ended with exit status {done.returncode}")
    return sections


def log_sections(text: str, source: str) -> dict[tuple, list[str]]:
    """The lines of each marked section of a log, by its kind and arguments."""
    sections: dict[tuple, list[str]] = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        if PROBLEM.match(line):
            raise StaError(f"{where}: {line.strip()}")
        found = MARKER.match(line)
        if found:
            current = (found.group(1), *(found.group(2) or "").split())
            if current in sections:
                raise StaError(f"{where}: section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if current is None:
            if line.strip():
                raise StaError(f"{where}: unparsed line before the first section: {line.strip()}")
            continue
        if current == ("done",) and line.strip():
            raise StaError(f"{where}: line after the end of the run: {line.strip()}")
        sections[current].append(line)
    if ("done",) not in sections:
        raise StaError(f"{source}: the run did not reach its end")
    return sections


def section(sections: dict[tuple, list[str]], key: tuple, source: str) -> list[str]:
    lines = sections.get(key)
    if lines is None:
        raise StaError(f"{source}: no section {' '.join(key)}")
    if not any(line.strip() for line in lines):
        raise StaError(f"{source}: section {' '.join(key)} is empty")
    return lines


@dataclass(frozen=True)
class DcalcEdge:
    """One edge of a cell arc from report_dcalc, times in s."""

    input_edge: str
    output_edge: str
    input_slew: float
    delay: float
    slew: float


DCALC_KNOWN = [
    re.compile(pattern)
    for pattern in (
        r"^Library: \S+$",
        r"^Cell: \S+$",
        r"^Arc sense: \S+$",
        r"^Arc type: .+$",
        rf"^Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff={NUMBER}$",
        rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$",
        rf"^\|(\s+{NUMBER})+$",
        r"^v\s+-+$",
        rf"^{NUMBER} \|(\s+{NUMBER})+$",
        rf"^Table value = {NUMBER}$",
        rf"^PVT scale factor = {NUMBER}$",
        rf"^Driver waveform slew = {NUMBER}$",
        r"^\.+$",
        r"^$",
    )
]
DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
DCALC_AXIS = re.compile(rf"^(?:-------|\|)\s+(input_net_transition|total_output_net_capacitance) = {NUMBER}$")
DCALC_RESULT = re.compile(rf"^(Delay|Slew) = {NUMBER}$")


def parse_dcalc(lines: list[str], source: str) -> list[DcalcEdge]:
    """The edges of one cell arc's report_dcalc; a line of no known shape is an error.

    Each edge prints a delay table and a slew table, and each table states the
    input slew that it is looked up at; both must state the same one.
    """
    edges = []
    current: dict | None = None
    slew = None
    for line in lines:
        line = line.rstrip()
        arc = DCALC_ARC.match(line)
        if arc:
            if current is not None:
                edges.append(dcalc_edge(current, source))
            current, slew = {"input_edge": EDGES[arc.group(2)], "output_edge": EDGES[arc.group(4)]}, None
            continue
        axis, result = DCALC_AXIS.match(line), DCALC_RESULT.match(line)
        if current is not None and axis:
            if axis.group(1) == "input_net_transition":
                slew = float(axis.group(2)) * NS
            continue
        if current is not None and result:
            name = result.group(1).lower()
            if name in current:
                raise StaError(f"{source}: two {result.group(1)} lines for one edge")
            if slew is None:
                raise StaError(f"{source}: the {result.group(1)} table of an edge states no input slew")
            if current.setdefault("input_slew", slew) != slew:
                raise StaError(f"{source}: the delay and slew tables of an edge state different input slews")
            current[name], slew = float(result.group(2)) * NS, None
            continue
        if axis or result or not any(pattern.match(line) for pattern in DCALC_KNOWN):
            raise StaError(f"{source}: unparsed line in report_dcalc: {line.strip()}")
    if current is not None:
        edges.append(dcalc_edge(current, source))
    if not edges:
        raise StaError(f"{source}: report_dcalc printed no edge")
    return edges


def dcalc_edge(values: dict, source: str) -> DcalcEdge:
    missing = [name for name in ("delay", "slew") if name not in values]
    if missing:
        raise StaError(f"{source}: the {values['input_edge']} to {values['output_edge']} edge of report_dcalc has no {missing[0]}")
    return DcalcEdge(**values)


EDGES_HEADER = re.compile(r"^(\S+) -> (\S+) (.+)$")
EDGES_VALUE = re.compile(rf"^  ([\^v]) -> ([\^v]) {NUMBER}:{NUMBER}$")


def parse_edges(lines: list[str], source: str) -> dict[tuple[str, str], float]:
    """The largest delay of each edge pair of one report_edges, in s."""
    found: dict[tuple[str, str], float] = {}
    headers = 0
    for line in lines:
        line = line.rstrip()
        value = EDGES_VALUE.match(line)
        if value and headers:
            pair = (EDGES[value.group(1)], EDGES[value.group(2)])
            if pair in found:
                raise StaError(f"{source}: the {pair[0]} to {pair[1]} edge is printed twice")
            found[pair] = max(float(value.group(3)), float(value.group(4))) * NS
            continue
        if EDGES_HEADER.match(line) and not value:
            headers += 1
            if headers > 1:
                raise StaError(f"{source}: report_edges printed more than one arc")
            continue
        if line.strip():
            raise StaError(f"{source}: unparsed line in report_edges: {line.strip()}")
    if not found:
        raise StaError(f"{source}: report_edges printed no edge")
    return found


ARRIVAL = re.compile(rf"^\((\S+) ([\^v])\) r {NUMBER}:{NUMBER} f {NUMBER}:{NUMBER}$")


def parse_arrival(lines: list[str], source: str) -> dict[str, float]:
    """The latest arrival of each edge at a pin from report_arrival, in s; one clock edge only."""
    found = None
    for line in lines:
        line = line.rstrip()
        arrival = ARRIVAL.match(line)
        if arrival:
            if found is not None:
                raise StaError(f"{source}: arrivals from more than one clock edge")
            found = {"rise": max(float(arrival.group(3)), float(arrival.group(4))) * NS, "fall": max(float(arrival.group(5)), float(arrival.group(6))) * NS}
            continue
        if line.strip():
            raise StaError(f"{source}: unparsed line in report_arrival: {line.strip()}")
    if found is None:
        raise StaError(f"{source}: report_arrival printed no arrival")
    return found


@dataclass(frozen=True)
class Annotation:
    """The arcs that report_annotated_delay lists as annotated and as not, each (from pin, to pin)."""

    annotated: frozenset
    unannotated: frozenset
    total_annotated: int
    total_unannotated: int


ANNOTATED_KNOWN = [re.compile(pattern) for pattern in (r"^\s+Not\s*$", r"^Delay type\s+Total\s+Annotated\s+Annotated\s*$", r"^-+$", r"^$")]
ANNOTATED_COUNT = re.compile(r"^([a-z][a-z ]+?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ANNOTATED_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ANNOTATED_ARC = re.compile(r"^ ([a-z][a-z ]*?)\s+(\S+) -> (\S+)\s*$")
ANNOTATED_LISTS = {"Annotated Arcs": "annotated", "Unannotated Arcs": "unannotated"}


def parse_annotated(lines: list[str], source: str) -> Annotation:
    """The annotated and unannotated arcs of report_annotated_delay, with the totals of its table."""
    lists: dict[str, set] = {"annotated": set(), "unannotated": set()}
    current = None
    totals = None
    for line in lines:
        line = line.rstrip()
        if line in ANNOTATED_LISTS:
            current = ANNOTATED_LISTS[line]
            continue
        arc = ANNOTATED_ARC.match(line)
        if current and arc:
            lists[current].add((arc.group(2), arc.group(3)))
            continue
        total = ANNOTATED_TOTAL.match(line)
        if current is None and total:
            totals = (int(total.group(2)), int(total.group(3)))
            continue
        if current is None and (ANNOTATED_COUNT.match(line) or any(pattern.match(line) for pattern in ANNOTATED_KNOWN)):
            continue
        if current and not line.strip():
            continue
        raise StaError(f"{source}: unparsed line in report_annotated_delay: {line.strip()}")
    if totals is None:
        raise StaError(f"{source}: report_annotated_delay printed no totals")
    return Annotation(frozenset(lists["annotated"]), frozenset(lists["unannotated"]), *totals)


@dataclass(frozen=True)
class StaStage:
    """OpenSTA's delay of one stage to one output edge, with the input edge and slew it paired with it, times in s."""

    number: int
    output_edge: str
    input_edge: str
    input_slew: float
    cell_delay: float
    wire_delay: float

    @property
    def stage_delay(self) -> float:
        return self.cell_delay + self.wire_delay


def stage_delays(sections: dict[tuple, list[str]], netlist: RingNetlist, calculator: str, source: str) -> dict[tuple[int, str], StaStage]:
    """Each stage's delay to each output edge: its cell arc, then its wire.

    report_dcalc gives the input slew of each edge. The cell delay is the timing
    graph's from report_edges; with the default calculator report_dcalc must print
    the same. Under prima, report_dcalc prints a table lookup at the lumped load
    that the graph does not use, so only its slews are read.
    """
    found = {}
    for number, instance in enumerate(netlist.instances):
        where = f"{source} {instance.name} {instance.cell}"
        arc = (instance.input_path, instance.output_path)
        dcalc = parse_dcalc(section(sections, ("dcalc", *arc), source), where)
        cell = parse_edges(section(sections, ("edges", *arc), source), where)
        wire = parse_edges(section(sections, ("edges", instance.output_path, netlist.receiver(number)), source), f"{where} wire")
        for edge in ("rise", "fall"):
            paired = [entry for entry in dcalc if entry.output_edge == edge]
            delays = {pair: delay for pair, delay in cell.items() if pair[1] == edge}
            if len(paired) != 1 or len(delays) != 1:
                raise StaError(f"{where}: {len(paired)} report_dcalc edges and {len(delays)} graph edges to a {edge} output, where one of each is read")
            entry, ((input_edge, _), delay) = paired[0], next(iter(delays.items()))
            if input_edge != entry.input_edge:
                raise StaError(f"{where}: report_dcalc pairs a {edge} output with a {entry.input_edge} input, the graph with a {input_edge} one")
            if calculator != "prima" and abs(entry.delay - delay) > ROUNDING:
                raise StaError(f"{where}: report_dcalc gives {entry.delay / NS:.6f} ns to a {edge} output, the graph {delay / NS:.6f} ns")
            wires = [value for pair, value in wire.items() if pair == (edge, edge)]
            if len(wires) != 1:
                raise StaError(f"{where}: the wire has no {edge} edge")
            found[(number, edge)] = StaStage(number, edge, entry.input_edge, entry.input_slew, delay, wires[0])
    return found


def sdf_entries(netlist: RingNetlist, cell_delays: dict[tuple[int, str], float], wire_delays: dict[tuple[int, str], float]) -> tuple[list[SdfPath], list[SdfWire]]:
    """An IOPATH for each stage's cell arc and an INTERCONNECT for each wire, by output edge."""
    paths, wires = [], []
    for number, instance in enumerate(netlist.instances):
        paths.append(SdfPath(instance.name, instance.cell, instance.input_pin, instance.output_pin, cell_delays[(number, "rise")], cell_delays[(number, "fall")]))
        wires.append(SdfWire(instance.output_path, netlist.receiver(number), wire_delays[(number, "rise")], wire_delays[(number, "fall")]))
    return paths, wires


def check_sdf(sections: dict[tuple, list[str]], netlist: RingNetlist, paths: list[SdfPath], wires: list[SdfWire], source: str) -> list[str]:
    """What OpenSTA read from an SDF against what was written; an empty list passes.

    Exactly the written arcs must be annotated. Each arc's graph delay of each edge
    must be the written one. Each stage input's latest arrival must be the sum of
    the written delays along the path, its edges paired as OpenSTA pairs them,
    since it pairs like edges through an open latch whatever the output's sense.
    """
    problems = []
    annotation = parse_annotated(section(sections, ("annotated",), source), f"{source} annotated")
    expected = {(f"{path.instance}/{path.input_pin}", f"{path.instance}/{path.output_pin}") for path in paths}
    expected |= {(wire.driver, wire.receiver) for wire in wires}
    problems += [f"{pair[0]} to {pair[1]} is written but not annotated" for pair in sorted(expected - annotation.annotated)]
    problems += [f"{pair[0]} to {pair[1]} is annotated but not written" for pair in sorted(annotation.annotated - expected)]
    if (len(annotation.annotated), len(annotation.unannotated)) != (annotation.total_annotated, annotation.total_unannotated):
        problems.append(
            f"the lists hold {len(annotation.annotated)} annotated and {len(annotation.unannotated)} other arcs, "
            f"the table {annotation.total_annotated} and {annotation.total_unannotated}"
        )

    # each written delay as the graph holds it
    arrival = {"rise": 0.0, "fall": 0.0}
    terms = 0
    start = parse_arrival(section(sections, ("arrival", f"{netlist.instances[0].input_path}"), source), source)
    problems += [f"{netlist.instances[0].input_path}: {edge} arrival {value / NS:.6f} ns, not zero" for edge, value in start.items() if abs(value) > ROUNDING]
    for number, (instance, path, wire) in enumerate(zip(netlist.instances, paths, wires)):
        cell = parse_edges(section(sections, ("edges", instance.input_path, instance.output_path), source), f"{source} {instance.name}")
        net = parse_edges(section(sections, ("edges", wire.driver, wire.receiver), source), f"{source} {instance.name} wire")
        for (input_edge, output_edge), delay in cell.items():
            value = written(path.rise if output_edge == "rise" else path.fall)
            if abs(delay - value) > ROUNDING:
                problems.append(f"{instance.output_path}: {input_edge} to {output_edge} holds {delay / NS:.6f} ns, the SDF {value / NS:.6f} ns")
        for (input_edge, output_edge), delay in net.items():
            value = written(wire.rise if output_edge == "rise" else wire.fall)
            if input_edge != output_edge or abs(delay - value) > ROUNDING:
                problems.append(f"{wire.driver} to {wire.receiver}: {input_edge} to {output_edge} holds {delay / NS:.6f} ns, the SDF {value / NS:.6f} ns")

        # add the stage's written delays to the arrival at its input
        following = {}
        for (input_edge, output_edge) in cell:
            value = arrival[input_edge] + written(path.rise if output_edge == "rise" else path.fall) + written(wire.rise if output_edge == "rise" else wire.fall)
            following[output_edge] = max(following.get(output_edge, value), value)
        if set(following) != {"rise", "fall"}:
            problems.append(f"{instance.name}: the graph's arc does not reach both output edges")
            break
        arrival = following
        terms += 2
        if number == len(netlist.instances) - 1:
            break
        receiver = netlist.receiver(number)
        read = parse_arrival(section(sections, ("arrival", receiver), source), f"{source} {receiver}")
        for edge in ("rise", "fall"):
            if abs(read[edge] - arrival[edge]) > (terms + 1) * ROUNDING:
                problems.append(f"{receiver}: {edge} arrival {read[edge] / NS:.6f} ns, the SDF's sum {arrival[edge] / NS:.6f} ns")
    return problems


def arrival_pins(netlist: RingNetlist) -> list[str]:
    """Stage 0's input and every later stage's input, where the SDF run reads arrivals."""
    return [instance.input_path for instance in netlist.instances]
