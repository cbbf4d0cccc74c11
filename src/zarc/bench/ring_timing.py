"""OpenSTA timing of the rings."""

import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from zarc.cases.rings import RingCase
from zarc.cells import Cell
from zarc.pending import Pending
from zarc.ring.netlist import RingNetlist, ring_netlist
from zarc.ring.predictor import RingPrediction
from zarc.ring.sdf import write_sdf
from zarc.ring.spef import SpefNet, write_spef
from zarc.ring.sta import CALCULATORS, StaError, StaSetting, StaStage, arrival_pins, check_sdf, run_sta, sdf_entries, stage_delays, tcl_list, tcl_path
from zarc.wire.ladder import Ladder

EDGES = ("rise", "fall")
PROGRAM = "zarc rings"

# the latches open this many predicted periods before time zero and stay open as
# long after it, which covers every path of the opened ring
OPEN_PERIODS = 2

# a cell group of a Liberty file
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", re.MULTILINE)


class TimingError(Exception):
    pass


def own_key(ring: str, corner: str) -> str:
    """The pending list's key for a ring that zarc's own Liberty cannot time yet."""
    return f"sta:zarc_liberty/{ring}/{corner}"


@dataclass
class RingTiming:
    """OpenSTA's stage delays of one ring with the kit's Liberty and each calculator, and with zarc's own Liberty where it holds every cell."""

    ring: str
    netlist: RingNetlist
    kit: dict[str, dict[tuple[int, str], StaStage]] = field(default_factory=dict)
    own: dict[tuple[int, str], StaStage] | None = None
    own_note: str = ""
    annotated: int = 0


def current_waveforms(path: Path) -> bool:
    """True where a Liberty file holds output current tables, which OpenSTA's prima simulates.

    Without them prima times every arc with its table calculator, so its delays
    are the default calculator's.
    """
    return "output_current_rise" in Path(path).read_text()


def liberty_cells(path: Path) -> set[str]:
    """The cells that a Liberty file defines."""
    return set(LIBERTY_CELL.findall(Path(path).read_text()))


def spef_nets(netlist: RingNetlist, ladders: list[Ladder], pins: list[tuple[float, float]]) -> list[SpefNet]:
    """Each stage's wire with the receiver's pin capacitance, the mean of its rise and fall in pF."""
    nets = []
    for number, (instance, wire, (rise, fall)) in enumerate(zip(netlist.instances, ladders, pins)):
        receiver = netlist.receiver(number).replace("/", ":")
        nets.append(SpefNet(instance.output_net, instance.output_path.replace("/", ":"), receiver, (rise + fall) / 2 * 1e-12, wire))
    return nets


def time_ring(
    ring: RingCase,
    cells: dict[str, Cell],
    prediction: RingPrediction,
    ladders: list[Ladder],
    pins: list[tuple[float, float]],
    kit_liberty: Path,
    own_liberty: Path,
    corner: str,
    pending: Pending,
    folder: Path,
) -> RingTiming:
    """Write the ring's Verilog, SPEF and SDF, time it in OpenSTA and check what OpenSTA read from the SDF.

    pins holds the pin capacitance, rise and fall in pF, at the far end of each
    stage's wire. The kit's Liberty is timed with each calculator; zarc's own is
    timed where it defines every cell of the ring, and is otherwise listed.
    """
    folder = Path(folder) / ring.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = ring_netlist(ring, cells)
    timing = RingTiming(ring.name, netlist)

    # write the netlist, the wires and the delays
    verilog = folder / f"{ring.name}.v"
    verilog.write_text(f"// {ring.name} opened at stage 0's input, written by {PROGRAM} (src/zarc/ring/netlist.py)\n{netlist.verilog()}")
    inputs = ["ring_in", *netlist.clock_ports]
    spef = folder / f"{ring.name}.spef"
    spef.write_text(write_spef(ring.name, inputs, ["ring_out"], spef_nets(netlist, ladders, pins), PROGRAM))
    wire_delays = {key: prediction.stage_delays[key] - prediction.cell_delays[key] for key in prediction.stage_delays}
    paths, wires = sdf_entries(netlist, prediction.cell_delays, wire_delays)
    sdf = folder / f"{ring.name}.sdf"
    sdf.write_text(write_sdf(ring.name, paths, wires, PROGRAM))

    # stage 0's input slews are the last wire's far ends
    last = len(ring.stages) - 1
    low_phase = math.ceil(OPEN_PERIODS * prediction.period * 1e9) * 1e-9
    setting = StaSetting(kit_liberty, verilog, netlist, prediction.far_slews[(last, "rise")], prediction.far_slews[(last, "fall")], low_phase)

    # time the SPEF with each calculator
    for calculator in CALCULATORS:
        run = folder / f"sta_{calculator}"
        sections = run_sta({**setting.variables(), "spef": tcl_path(spef), "calculator": calculator}, "ring_spef.tcl", run)
        timing.kit[calculator] = stage_delays(sections, netlist, calculator, str(run / "sta.log"))

    # read the SDF back
    run = folder / "sta_sdf"
    variables = {**setting.variables(), "sdf": tcl_path(sdf), "checks": tcl_path(run / "checks.txt"), "pins": tcl_list(arrival_pins(netlist))}
    sections = run_sta(variables, "ring_sdf.tcl", run)
    problems = check_sdf(sections, netlist, paths, wires, str(run / "sta.log"))
    if problems:
        raise StaError(f"ring {ring.name}: OpenSTA did not read the SDF as written: " + "; ".join(problems))
    timing.annotated = 2 * len(ring.stages)

    # time zarc's own Liberty where it defines every cell
    needed = {stage.cell for stage in ring.stages}
    missing = sorted(needed - liberty_cells(own_liberty)) if Path(own_liberty).is_file() else sorted(needed)
    if not missing:
        run = folder / "sta_zarc"
        own = StaSetting(own_liberty, verilog, netlist, setting.input_rise, setting.input_fall, low_phase)
        sections = run_sta({**own.variables(), "spef": tcl_path(spef), "calculator": CALCULATORS[0]}, "ring_spef.tcl", run)
        timing.own = stage_delays(sections, netlist, CALCULATORS[0], str(run / "sta.log"))
        return timing
    key = own_key(ring.name, corner)
    row = pending.find(key)
    lacks = f"lacks {', '.join(missing)}" if Path(own_liberty).is_file() else "does not exist"
    if row is None:
        raise TimingError(f"ring {ring.name}: zarc's Liberty {own_liberty} {lacks}, and {pending.source} does not list {key}")
    timing.own_note = f"not timed with zarc's Liberty, as {row.key} lists: {own_liberty} {lacks}"
    return timing


def difference_pct(value: float, reference: float) -> float:
    """The absolute difference of a value from its reference, in % of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise TimingError(f"a difference of {value!r} from {reference!r} has no value")
    return abs(value - reference) / reference * 100


def median_difference(pairs: list[tuple[float, float]]) -> float:
    """The median over (value, reference) pairs of the absolute difference in % of the reference; no pair is an error."""
    if not pairs:
        raise TimingError("no stage delay to take a median of")
    return statistics.median(difference_pct(value, reference) for value, reference in pairs)
