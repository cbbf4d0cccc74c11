"""Playback of the exported subcircuits."""

import time
from dataclasses import dataclass, field
from pathlib import Path

from zarc.bench.rings import analysis_seconds
from zarc.bench.stages import BenchError, bound_ratio, case_input, csm_key, left_out_arcs, model_loader, receiver_model
from zarc.cases.stages import StageCase, Substitute, case_edges, case_ladders, case_waveforms, edge_window, find_arc, measure_case, reference_decks
from zarc.cells import Arc, Cell
from zarc.csm.clocked import ClockedModel
from zarc.csm.middle import MiddleError
from zarc.csm.model import LadderLoad, LumpedLoad
from zarc.export.subcircuit import Exported, ExportError, check_ports, export_model, write_exported
from zarc.kit import Kit, read_subcircuit_ports
from zarc.measure import MeasureError
from zarc.pending import Pending
from zarc.report.errors import ErrorRow, format_summary, summarise, write_csv
from zarc.runner import Runner

FIGURES = ("stage_delay", "cell_delay", "output_slew", "far_slew")

# the wire class whose cases the sample of one case an arc and output edge draws from
SAMPLE_CLASS = "resistive"


def playback_key(cell: str, corner: str, arc: str) -> str:
    """The pending list's key that leaves an arc out of the playback bench."""
    return f"playback:{cell}/{corner}/{arc}"


@dataclass
class PlaybackRun:
    """The playback's rows against ngspice and against zarc's own solver, and the times of both runs."""

    rows: list[ErrorRow] = field(default_factory=list)
    solver_rows: list[ErrorRow] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    left_out: list[str] = field(default_factory=list)
    exported: dict[tuple[str, str], Path] = field(default_factory=dict)
    reference_seconds: float = 0.0
    playback_seconds: float = 0.0
    seconds: float = 0.0


def export_arcs(kit: Kit, arcs: dict[tuple[str, str], tuple[Cell, Arc]], model_of, folder: Path) -> dict[tuple[str, str], tuple[Exported, Path]]:
    """Each arc's model written as a subcircuit into folder, with its tables."""
    written = {}
    for key, (cell, arc) in sorted(arcs.items()):
        ports = read_subcircuit_ports(kit, cell.name)
        exported = export_model(model_of(cell, arc), cell, arc, ports, folder)
        check_ports(exported.text, exported.name, ports)
        written[key] = (exported, write_exported(exported, folder))
    return written


def edge_sample(cases: list[StageCase], cells: dict[str, Cell]) -> list[StageCase]:
    """One case for each modelled arc and output edge, the first in name order on a resistive wire.

    A clock gate's or the latch's case measures both output edges, while a
    flip-flop's case measures the one edge that its D level gives, so a flip-flop
    arc takes two cases.
    """
    wanted = {}
    for case in sorted(cases, key=lambda case: case.name):
        arc = find_arc(cells[case.cell], case.arc, case.name)
        edges = {output for _, output in case_edges(arc, case)}
        covered = wanted.setdefault((case.cell, case.arc), (set(), []))
        if case.wire.wire_class == SAMPLE_CLASS and not edges <= covered[0]:
            covered[0].update(edges)
            covered[1].append(case)

    # every arc of the cases keeps both output edges
    missing = [f"{cell} {arc} ({', '.join(sorted({'rise', 'fall'} - edges))})" for (cell, arc), (edges, _) in sorted(wanted.items()) if edges != {"rise", "fall"}]
    if missing:
        raise BenchError(f"no {SAMPLE_CLASS} case plays back {'; '.join(missing)}")
    return [case for _, chosen in sorted(wanted.values(), key=lambda item: item[1][0].name) for case in chosen]


def middle_parameters(model: ClockedModel, case: StageCase, edge: str, input_edge: str, waveform, stop: float, thresholds) -> dict[str, float]:
    """A flip-flop's middle delay and lag at the slew that zarc's solver gives its receiver for this case."""
    timing = model.receiver(edge).output_timing(input_edge, waveform, stop, LumpedLoad(0.0), thresholds)
    if isinstance(timing, str):
        raise ExportError(f"case {case.name}: the receiver before the middle fails: {timing}")
    _, slew = timing
    try:
        return {f"delay_{edge}": model.middle.delay(edge, slew), f"lag_{edge}": model.middle.lag(edge, slew)}
    except MiddleError as failure:
        raise ExportError(f"case {case.name}: {failure}") from None


def run_playback(
    kit: Kit,
    cells: dict[str, Cell],
    cases: list[StageCase],
    runner: Runner,
    folder: Path,
    models: Path,
    pending: Pending,
    header: Path | None = None,
    netlist: Path | None = None,
    progress=print,
) -> PlaybackRun:
    """Every stage case with the exported subcircuit in place of its cell under test, against the transistor-level references.

    The references are the stages bench's decks, so one run serves both. zarc's own
    solver runs on the same input waveforms, for the report.
    """
    started = time.monotonic()
    if not cases:
        raise BenchError("no stage case to play back")
    corner = kit.corner.name
    thresholds = kit.thresholds()
    run = PlaybackRun()
    model_of = model_loader(models, corner)

    # leave out the arcs that the pending list names with their measured error
    arcs = {(case.cell, case.arc): (cells[case.cell], find_arc(cells[case.cell], case.arc, case.name)) for case in cases}
    run.left_out = left_out_arcs(pending, arcs, corner, keys=(csm_key, playback_key))
    listed = {key for key in arcs if pending.find(csm_key(key[0], corner, key[1])) or pending.find(playback_key(key[0], corner, key[1]))}
    chosen = [case for case in cases if (case.cell, case.arc) not in listed]
    if not chosen:
        raise BenchError("every case's arc is left out, so the bench has nothing to judge")

    # run the references
    planned = reference_decks(kit, chosen, cells, header, netlist)
    progress(f"playback: {len(chosen)} cases, {len(planned)} reference decks")
    references = runner.run_many([deck for deck, _, _ in planned])
    measured, windows = {}, {}
    for (deck, chunk, times), result in zip(planned, references):
        run.reference_seconds += analysis_seconds(result.folder, deck.name)
        for number, case in enumerate(chunk):
            arc = arcs[(case.cell, case.arc)][1]
            measured[case.name] = measure_case(result.plots[0], number, case, arc, times, kit)
            windows[case.name] = (case_waveforms(result.plots[0], number), times)

    # export each arc, with a flip-flop's middle set at its case's slew
    exported = export_arcs(kit, {key: arcs[key] for key in {(case.cell, case.arc) for case in chosen}}, model_of, Path(folder) / "export")
    run.exported = {key: path for key, (_, path) in exported.items()}
    substitutes = {}
    for case in chosen:
        cell, arc = arcs[(case.cell, case.arc)]
        subcircuit = exported[(case.cell, case.arc)][0]
        model = model_of(cell, arc)
        parameters = {}
        if isinstance(model, ClockedModel):
            (reference,) = measured[case.name]
            waves, times = windows[case.name]
            waveform, stop = case_input(waves, *edge_window(times, reference.input_edge))
            parameters = middle_parameters(model, case, reference.edge, reference.input_edge, waveform, stop, thresholds)
        substitutes[case.name] = Substitute(subcircuit.name, parameters)

    # play each case back
    includes = tuple(sorted(path for path in run.exported.values()))
    playback = reference_decks(kit, chosen, cells, header, netlist, substitutes, includes)
    progress(f"playback: {len(playback)} playback decks of {len(includes)} subcircuits")
    results = runner.run_many([deck for deck, _, _ in playback])
    for (deck, chunk, times), result in zip(playback, results):
        run.playback_seconds += analysis_seconds(result.folder, deck.name)
        for number, case in enumerate(chunk):
            cell, arc = arcs[(case.cell, case.arc)]
            try:
                played = {reference.edge: reference for reference in measure_case(result.plots[0], number, case, arc, times, kit)}
            except MeasureError as failure:
                run.failures.append(f"case {case.name}: the playback {failure}")
                continue
            waves, _ = windows[case.name]
            for reference in measured[case.name]:
                found = played[reference.edge]
                row = (case.name, case.cell, case.arc, case.wire.wire_class, "playback", reference.edge)
                run.rows += [ErrorRow(*row, name, reference.figure(name) * 1e12, found.figure(name) * 1e12) for name in FIGURES]

                # zarc's own solver on the reference's input, against the playback
                waveform, stop = case_input(waves, *edge_window(times, reference.input_edge))
                receiver = receiver_model(model_of, cells, case)
                solved = model_of(cell, arc).solve_point(reference.input_edge, waveform, stop, LadderLoad(case_ladders(kit, case).wire, receiver), thresholds, reference.edge)
                if solved.failed:
                    run.failures.append(f"case {case.name}, output {reference.edge}: zarc's solver: {solved.failure}")
                    continue
                run.solver_rows += [ErrorRow(*row, name, getattr(solved, name) * 1e12, found.figure(name) * 1e12) for name in FIGURES]
    run.seconds = time.monotonic() - started
    write_reports(run, folder)
    return run


def playback_ratio(run: PlaybackRun, figure: str, error_pct: float, error_ps: float) -> float:
    """The largest bound ratio of one figure of the playback against ngspice, over every point."""
    chosen = [row for row in run.rows if row.figure == figure]
    if not chosen:
        raise BenchError(f"no {figure.replace('_', ' ')} of a playback to judge")
    return max(bound_ratio(row.reference_ps, row.model_ps, error_pct, error_ps) for row in chosen)


def write_reports(run: PlaybackRun, folder: Path) -> None:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if run.rows:
        write_csv(run.rows, folder / "errors.csv")
    if run.solver_rows:
        write_csv(run.solver_rows, folder / "against_solver.csv")


def summary_text(run: PlaybackRun) -> str:
    """Median and worst errors of the playback by arc and wire class, against ngspice and against zarc's solver."""
    parts = []
    for title, rows in (("the playback against ngspice", run.rows), ("the playback against zarc's own solver", run.solver_rows)):
        for figure in ("stage_delay", "far_slew"):
            parts.append(f"{title}, {figure.replace('_', ' ')}\n" + format_summary(summarise(rows, "playback", figure, by=("cell", "arc", "wire_class"))))
    return "\n\n".join(parts)


def speed_ratio(run: PlaybackRun) -> float:
    """The transistor-level references' analysis time over the playback decks' for the same cases."""
    if not (run.reference_seconds > 0 and run.playback_seconds > 0):
        raise BenchError(f"analysis times of {run.reference_seconds:g} s for the references and {run.playback_seconds:g} s for the playback give no speed ratio")
    return run.reference_seconds / run.playback_seconds


def time_text(run: PlaybackRun) -> str:
    return f"ngspice analysis time: transistor-level references {run.reference_seconds:.1f} s, playback {run.playback_seconds:.1f} s"
