"""Reduced wires against the stage cases."""

import csv
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from zarc.bench.stages import MODEL_FIGURES, BenchError, bound_ratio, case_input, csm_key, left_out_arcs, model_loader
from zarc.cases.stages import Reference, StageCase, case_ladders, case_waveforms, edge_window, find_arc, measure_case, receiver_key, receiver_pin_deck, receiver_pins, reference_decks
from zarc.cells import Arc, Cell
from zarc.csm.model import ReducedLoad
from zarc.kit import Kit
from zarc.pending import Pending
from zarc.report.errors import ErrorRow, format_summary, histograms, summarise, write_csv
from zarc.runner import Runner
from zarc.wire.ladder import DEFAULT_SEGMENTS
from zarc.wire.reduce import KINDS, Reduction, reduce

# the wire class on which the pi is held to the bound; the others are reported
GATED_CLASS = "resistive"

# the segment count that the convergence check sets against the default
FINE_SEGMENTS = 64


def wire_key(cell: str, corner: str, arc: str) -> str:
    """The pending list's key that leaves an arc out of the wires bench alone."""
    return f"wires:{cell}/{corner}/{arc}"


@dataclass(frozen=True)
class Convergence:
    """Stage delay of one case and edge on the default ladder and on a finer one, in s."""

    case: str
    edge: str
    length_um: float
    coarse: float
    fine: float

    @property
    def difference(self) -> float:
        return self.coarse - self.fine


@dataclass
class WireRun:
    rows: list[ErrorRow] = field(default_factory=list)
    reductions: list[dict] = field(default_factory=list)
    convergence: list[Convergence] = field(default_factory=list)
    failures: dict[str, list[str]] = field(default_factory=lambda: {kind: [] for kind in KINDS})
    left_out: list[str] = field(default_factory=list)
    seconds: float = 0.0


def longest_gated(cases: list[StageCase], cells: dict[str, Cell]) -> StageCase:
    """The case with the longest wire of the gated class, whose arc times both input edges, the first by name among equals."""
    gated = [case for case in cases if case.wire.wire_class == GATED_CLASS and not find_arc(cells[case.cell], case.arc, case.name).clocked]
    if not gated:
        raise BenchError(f"no stage case of an arc that times both edges has a {GATED_CLASS} wire")
    longest = max(case.wire.length_um for case in gated)
    return min((case for case in gated if case.wire.length_um == longest), key=lambda case: case.name)


def convergence_cases(case: StageCase) -> list[StageCase]:
    """The case on the default ladder and on the fine one, to run side by side in one deck."""
    return [
        replace(case, name=f"{case.name}_n{segments}", wire=replace(case.wire, segments=segments))
        for segments in (DEFAULT_SEGMENTS, FINE_SEGMENTS)
    ]


def check_convergence(found: list[Convergence], error_pct: float, error_ps: float) -> None:
    """Refuse a default ladder whose stage delay misses the fine one's by more than the specification's bound."""
    if not found:
        raise BenchError("the convergence check measured nothing")
    for item in found:
        ratio = bound_ratio(item.fine * 1e12, item.coarse * 1e12, error_pct, error_ps)
        if ratio > 1:
            raise BenchError(
                f"case {item.case}, output {item.edge}: {DEFAULT_SEGMENTS} segments give a stage delay {item.difference * 1e12:+.3f} ps "
                f"from {FINE_SEGMENTS} segments, {ratio:.2f} of the bound, so the stage cases' ladders are too coarse"
            )


def reduction_row(case: StageCase, edge: str, receiver_pf: float, reduction: Reduction) -> dict:
    return {
        "case": case.name,
        "edge": edge,
        "kind": reduction.kind,
        "receiver_ff": receiver_pf * 1e3,
        "near_ff": reduction.near * 1e15,
        "resistance_ohm": reduction.resistance,
        "far_ff": reduction.far * 1e15,
        "a1_ps": reduction.first * 1e12,
        "a2_ps2": reduction.second * 1e24,
    }


def run_wires(
    kit: Kit,
    cells: dict[str, Cell],
    cases: list[StageCase],
    runner: Runner,
    folder: Path,
    models: Path,
    pending: Pending,
    error_pct: float,
    error_ps: float,
    header: Path | None = None,
    netlist: Path | None = None,
    progress=print,
) -> WireRun:
    """The current-source models into the pi and Elmore reductions of every case's wire, against its reference."""
    started = time.monotonic()
    thresholds = kit.thresholds()
    decks, owners = [], []

    # references of the cases, in the decks that the stages bench runs
    for deck, chunk, times in reference_decks(kit, cases, cells, header, netlist):
        decks.append(deck)
        owners.append(("reference", chunk, times))

    # the longest gated wire on the default and the fine ladder
    longest = longest_gated(cases, cells)
    for deck, chunk, times in reference_decks(kit, convergence_cases(longest), cells, header, netlist):
        decks.append(deck)
        owners.append(("convergence", chunk, times))

    # pin capacitance of each receiver in its side state
    deck, keys, pin_times = receiver_pin_deck(kit, sorted({receiver_key(case, cells) for case in cases}), cells, header, netlist)
    decks.append(deck)
    owners.append(("pin", keys, pin_times))

    progress(f"wires: {len(cases)} cases, {len(decks)} decks")
    results = runner.run_many(decks)

    # read every result
    arcs: dict[tuple[str, str], tuple[Cell, Arc]] = {(case.cell, case.arc): (cells[case.cell], find_arc(cells[case.cell], case.arc, case.name)) for case in cases}
    references: dict[str, list[Reference]] = {}
    windows: dict[str, tuple] = {}
    pins = {}
    fine: dict[str, list[Reference]] = {}
    for owner, result in zip(owners, results):
        kind, plot = owner[0], result.plots[0]
        if kind == "pin":
            pins = receiver_pins(plot, owner[1], owner[2], kit.corner.vdd)
            continue
        chunk, times = owner[1], owner[2]
        for number, case in enumerate(chunk):
            measured = measure_case(plot, number, case, arcs[(case.cell, case.arc)][1], times, kit)
            if kind == "reference":
                references[case.name] = measured
                windows[case.name] = (case_waveforms(plot, number), times)
            else:
                fine[case.name] = measured

    # compare the ladders of the longest wire
    run = WireRun()
    coarse_case, fine_case = convergence_cases(longest)
    for coarse, finer in zip(fine[coarse_case.name], fine[fine_case.name]):
        run.convergence.append(Convergence(longest.name, coarse.edge, longest.wire.length_um, coarse.stage_delay, finer.stage_delay))
    check_convergence(run.convergence, error_pct, error_ps)

    # leave out only the arcs that the pending list names with their measured error
    run.left_out = left_out_arcs(pending, arcs, kit.corner.name, (csm_key, wire_key))
    model_of = model_loader(models, kit.corner.name)

    # both reductions against each reference
    for case in cases:
        cell, arc = arcs[(case.cell, case.arc)]
        if any(pending.find(key(cell.name, kit.corner.name, arc.name)) is not None for key in (csm_key, wire_key)):
            continue
        model = model_of(cell, arc)
        pin_rise, pin_fall = pins[receiver_key(case, cells)]
        ladder = case_ladders(kit, case).wire
        waves, times = windows[case.name]
        for reference in references[case.name]:
            input_edge = reference.input_edge
            start, end = edge_window(times, input_edge)
            receiver_pf = pin_rise if reference.edge == "rise" else pin_fall
            waveform, stop = case_input(waves, start, end)
            for kind in KINDS:
                reduction = reduce(ladder, receiver_pf * 1e-12, kind)
                run.reductions.append(reduction_row(case, reference.edge, receiver_pf, reduction))
                solved = model.solve_point(input_edge, waveform, stop, ReducedLoad(reduction), thresholds, reference.edge)
                if solved.failed:
                    run.failures[kind].append(f"case {case.name}, output {reference.edge}, {kind}: {solved.failure}")
                    continue
                found = {"stage_delay": solved.stage_delay, "cell_delay": solved.cell_delay, "output_slew": solved.output_slew, "far_slew": solved.far_slew}
                for name in MODEL_FIGURES:
                    run.rows.append(ErrorRow(case.name, case.cell, case.arc, case.wire.wire_class, kind, reference.edge, name, reference.figure(name) * 1e12, found[name] * 1e12))
    run.seconds = time.monotonic() - started
    write_reports(run, folder)
    return run


REDUCTION_COLUMNS = ("case", "edge", "kind", "receiver_ff", "near_ff", "resistance_ohm", "far_ff", "a1_ps", "a2_ps2")


def write_reports(run: WireRun, folder: Path) -> None:
    """The error CSV, the histograms and the reduced wires of a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not run.rows:
        raise BenchError("no reduced wire was solved")
    write_csv(run.rows, folder / "errors.csv")
    for figure in ("stage_delay", "far_slew"):
        histograms(run.rows, folder / "histograms", figure)
    with open(folder / "reductions.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, REDUCTION_COLUMNS)
        writer.writeheader()
        for row in run.reductions:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def gated_ratio(run: WireRun, kind: str, figure: str, error_pct: float, error_ps: float) -> float:
    """The largest bound ratio of a reduction's figure over the gated class; no point is an error."""
    chosen = [row for row in run.rows if row.model == kind and row.figure == figure and row.wire_class == GATED_CLASS]
    if not chosen:
        raise BenchError(f"no {GATED_CLASS} point of {figure} through the {kind} reduction to judge")
    return max(bound_ratio(row.reference_ps, row.model_ps, error_pct, error_ps) for row in chosen)


def convergence_text(run: WireRun) -> str:
    lines = [f"ladder convergence on {run.convergence[0].case} ({run.convergence[0].length_um:g} um), stage delay"]
    lines.append(f"{'edge':6} {f'{DEFAULT_SEGMENTS} segments':>14} {f'{FINE_SEGMENTS} segments':>14} {'difference':>12}")
    for item in run.convergence:
        lines.append(f"{item.edge:6} {item.coarse * 1e12:11.3f} ps {item.fine * 1e12:11.3f} ps {item.difference * 1e12:+9.3f} ps")
    return "\n".join(lines)


def summary_text(run: WireRun) -> str:
    """Median and worst errors of each reduction and figure, by cell, arc and wire class."""
    return "\n\n".join(format_summary(summarise(run.rows, kind, figure, by=("cell", "arc", "wire_class"))) for figure in ("stage_delay", "far_slew") for kind in KINDS if any(row.model == kind for row in run.rows))
