"""Playback of the exported subcircuits."""

import time
from dataclasses import dataclass, field
from pathlib import Path

from zarc.bench.stages import BenchError, bound_ratio, case_input, csm_key, left_out_arcs, model_loader, receiver_model
from zarc.cases.stages import (
    StageCase,
    Substitute,
    case_edges,
    case_ladders,
    case_waveforms,
    edge_window,
    find_arc,
    measure_case,
    playback_decks,
    receiver_arc,
    recorded_drive,
    reference_decks,
)
from zarc.cells import Arc, Cell
from zarc.csm.clocked import ClockedModel
from zarc.csm.model import LadderLoad, simplify, solve_driven_wire
from zarc.csm.solve import Waveform
from zarc.export.subcircuit import Exported, check_ports, export_model, export_receiver, write_exported
from zarc.kit import Kit, read_subcircuit_ports
from zarc.measure import MeasureError
from zarc.pending import Pending
from zarc.report.errors import ErrorRow, format_summary, summarise, write_csv
from zarc.runner import Deck, Runner, without_analysis

FIGURES = ("stage_delay", "cell_delay", "output_slew", "far_slew", "input_slew")

# the wire class whose cases the sample of one case an arc and output edge draws from
SAMPLE_CLASS = "resistive"

# On a shared host the CPU time of one playback deck moved between 1.21 and 2.10 s
# from run to run, so each timed deck runs this many times and its least time counts.
TIMED_RUNS = 3

# Every corner of a PWL source is a breakpoint at which ngspice cuts its step, so the
# recorded drive keeps only the samples that a line between its neighbours misses by more.
DRIVE_TOLERANCE_V = 1e-3


def playback_key(cell: str, corner: str, arc: str) -> str:
    """The pending list's key that leaves an arc out of the playback bench."""
    return f"playback:{cell}/{corner}/{arc}"


@dataclass(frozen=True)
class DeckTime:
    """The CPU time of a deck's ngspice process and of the same deck without its analysis, in s."""

    name: str
    cases: int
    total: float
    without_analysis: float

    @property
    def analysis(self) -> float:
        return self.total - self.without_analysis


@dataclass
class PlaybackRun:
    """The playback's rows against ngspice and against zarc's own solver, and the CPU times of both kinds of deck."""

    rows: list[ErrorRow] = field(default_factory=list)
    solver_rows: list[ErrorRow] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    left_out: list[str] = field(default_factory=list)
    exported: dict[tuple[str, str], Path] = field(default_factory=dict)
    receivers: dict[tuple[str, str], Path] = field(default_factory=dict)
    reference_times: list[DeckTime] = field(default_factory=list)
    playback_times: list[DeckTime] = field(default_factory=list)
    seconds: float = 0.0


def timed_runs(runner: Runner, decks: list[Deck], runs: int) -> tuple[list, list[DeckTime]]:
    """Run decks fresh beside their copies without analysis, runs times over; returns the first run's results and each deck's least CPU times.

    Nothing comes from the cache, so each time is of a process that ran in this call.
    """
    if runs < 1:
        raise BenchError(f"{runs} timed runs of each deck give no time")
    bare = [without_analysis(deck) for deck in decks]
    first, totals, loads = None, [], []
    for _ in range(runs):
        results = runner.run_many(decks + bare, fresh=True)
        if first is None:
            first = results[: len(decks)]
        totals.append([result.cpu_seconds for result in results[: len(decks)]])
        loads.append([result.cpu_seconds for result in results[len(decks) :]])
    times = [DeckTime(deck.name, deck.points, min(run[position] for run in totals), min(run[position] for run in loads)) for position, deck in enumerate(decks)]
    return first, times


def export_arcs(kit: Kit, arcs: dict[tuple[str, str], tuple[Cell, Arc]], model_of, folder: Path) -> dict[tuple[str, str], tuple[Exported, Path]]:
    """Each arc's model written as a subcircuit into folder, with its tables."""
    written = {}
    for key, (cell, arc) in sorted(arcs.items()):
        ports = read_subcircuit_ports(kit, cell.name)
        exported = export_model(model_of(cell, arc), cell, arc, ports, kit.thresholds())
        check_ports(exported.text, exported.name, ports)
        written[key] = (exported, write_exported(exported, folder))
    return written


def export_receivers(kit: Kit, cells: dict[str, Cell], pins: set[tuple[str, str]], model_of, folder: Path) -> dict[tuple[str, str], tuple[Exported, Path]]:
    """The receiver subcircuit of each (cell, input pin), from the first stage of the modelled arc that starts at that pin."""
    written = {}
    for name, pin in sorted(pins):
        cell = cells[name]
        arc = receiver_arc(cell, pin, name)
        ports = read_subcircuit_ports(kit, name)
        exported = export_receiver(model_of(cell, arc), cell, arc, ports)
        check_ports(exported.text, exported.name, ports)
        written[(name, pin)] = (exported, write_exported(exported, folder))
    return written


def edge_sample(cases: list[StageCase], cells: dict[str, Cell], kit: Kit) -> list[StageCase]:
    """One case for each modelled arc and output edge: a flip-flop's slowest clock, and the first resistive case of any other arc.

    A clock gate's or the latch's case measures both output edges, and its first
    case in name order on a resistive wire serves. A flip-flop's case measures the
    one edge that its D level gives, so a flip-flop arc takes two cases. Its middle
    follows the slew of its CLK stage, so each of its output edges plays back on
    the case whose upstream wire has the most capacitance, the first in name order
    among equals.
    """
    wanted, slowest = {}, {}
    for case in sorted(cases, key=lambda case: case.name):
        arc = find_arc(cells[case.cell], case.arc, case.name)
        edges = {output for _, output in case_edges(arc, case)}
        covered = wanted.setdefault((case.cell, case.arc), (set(), []))

        # keep a flip-flop's first case of the largest upstream capacitance
        if arc.clocked:
            capacitance = case_ladders(kit, case).upstream.capacitance
            for edge in edges:
                key = (case.cell, case.arc, edge)
                if key not in slowest or capacitance > slowest[key][0]:
                    slowest[key] = (capacitance, case)
        elif case.wire.wire_class == SAMPLE_CLASS and not edges <= covered[0]:
            covered[0].update(edges)
            covered[1].append(case)
    for (cell, arc, edge), (_, case) in sorted(slowest.items(), key=lambda item: item[1][1].name):
        covered = wanted[(cell, arc)]
        covered[0].add(edge)
        if case not in covered[1]:
            covered[1].append(case)

    # every arc of the cases keeps both output edges
    missing = [f"{cell} {arc} ({', '.join(sorted({'rise', 'fall'} - edges))})" for (cell, arc), (edges, _) in sorted(wanted.items()) if edges != {"rise", "fall"}]
    if missing:
        raise BenchError(f"the sample has no case of {'; '.join(missing)}, where an arc other than a flip-flop's takes only {SAMPLE_CLASS} cases")
    return [case for _, chosen in sorted(wanted.values(), key=lambda item: item[1][0].name) for case in chosen]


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
    """Every stage case with the exported subcircuits in place of its cells, against the transistor-level references.

    The references run afresh in this call, each beside its copy without analysis
    and TIMED_RUNS times over, and so do the playback decks, which hold the same
    cases in the same order. zarc's
    own solver runs on the same input waveforms, for the report.
    """
    started = time.monotonic()
    if not cases:
        raise BenchError("no stage case to play back")
    corner = kit.corner.name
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
    progress(f"playback: {len(chosen)} cases, {len(planned)} reference decks, each run {TIMED_RUNS} times beside its copy without analysis")
    results, run.reference_times = timed_runs(runner, [deck for deck, _, _ in planned], TIMED_RUNS)
    recorded = read_references(kit, cells, planned, results)

    # export the arcs and the receivers, and play each case back
    exported, receivers = export_cases(kit, cells, chosen, model_of, Path(folder) / "export")
    run.exported = {key: path for key, (_, path) in exported.items()}
    run.receivers = {key: path for key, (_, path) in receivers.items()}
    decks = playback_cases(kit, cells, planned, recorded, exported, receivers)
    progress(f"playback: {len(decks)} playback decks of {len(exported)} subcircuits and {len(receivers)} receivers, each run {TIMED_RUNS} times beside its copy without analysis")
    played, run.playback_times = timed_runs(runner, [deck for deck, _, _ in decks], TIMED_RUNS)
    judge_cases(kit, cells, decks, played, recorded, model_of, run)
    run.seconds = time.monotonic() - started
    write_reports(run, folder)
    return run


@dataclass
class Recorded:
    """What the reference runs gave each case: its figures, its waveforms, its deck's times and its thinned drive."""

    references: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    drives: dict = field(default_factory=dict)


def read_references(kit: Kit, cells: dict[str, Cell], planned, results) -> Recorded:
    """Each case's transistor-level figures, its waveforms and the drive that its playback replays."""
    recorded = Recorded()
    for (_, chunk, times), result in zip(planned, results):
        for number, case in enumerate(chunk):
            arc = find_arc(cells[case.cell], case.arc, case.name)
            recorded.references[case.name] = measure_case(result.plots[0], number, case, arc, times, kit)
            recorded.windows[case.name] = (case_waveforms(result.plots[0], number), times)
            recorded.drives[case.name] = simplify(*recorded_drive(result.plots[0], number), DRIVE_TOLERANCE_V)
    return recorded


def export_cases(kit: Kit, cells: dict[str, Cell], cases: list[StageCase], model_of, folder: Path) -> tuple[dict, dict]:
    """The subcircuit of every arc under test and the receiver of every far end, written into folder."""
    arcs = {(case.cell, case.arc): (cells[case.cell], find_arc(cells[case.cell], case.arc, case.name)) for case in cases}
    exported = export_arcs(kit, arcs, model_of, folder)
    receivers = export_receivers(kit, cells, {(case.receiver_cell, case.receiver_pin) for case in cases}, model_of, folder)
    return exported, receivers


def playback_cases(kit: Kit, cells: dict[str, Cell], planned, recorded: Recorded, exported: dict, receivers: dict) -> list:
    """The playback decks of the reference decks' cases, each subcircuit used as written."""
    substitutes, received = {}, {}
    for _, chunk, _ in planned:
        for case in chunk:
            substitutes[case.name] = Substitute(exported[(case.cell, case.arc)][0].name)
            received[case.name] = Substitute(receivers[(case.receiver_cell, case.receiver_pin)][0].name)
    includes = tuple(sorted(path for _, path in list(exported.values()) + list(receivers.values())))
    return playback_decks(kit, planned, cells, substitutes, received, recorded.drives, includes)


def drive_input(drive: tuple, start: float, end: float) -> tuple[Waveform, float]:
    """The recorded drive between two edge times in ns, thinned as a solver input, and the time it ends."""
    time, voltage = drive
    window = (time >= start * 1e-9) & (time <= end * 1e-9)
    return Waveform(*simplify(time[window], voltage[window])), float(time[window][-1])


def judge_cases(kit: Kit, cells: dict[str, Cell], decks, played, recorded: Recorded, model_of, run: PlaybackRun) -> None:
    """Each case's playback against its reference and against zarc's own solver, into the run's rows."""
    thresholds = kit.thresholds()
    for (deck, chunk, times), result in zip(decks, played):
        for number, case in enumerate(chunk):
            cell = cells[case.cell]
            arc = find_arc(cell, case.arc, case.name)
            try:
                found = {reference.edge: reference for reference in measure_case(result.plots[0], number, case, arc, times, kit)}
            except MeasureError as failure:
                run.failures.append(f"case {case.name}: the playback {failure}")
                continue
            waves, _ = recorded.windows[case.name]
            ladders = case_ladders(kit, case)
            model = model_of(cell, arc)
            for reference in recorded.references[case.name]:
                playback = found[reference.edge]
                row = (case.name, case.cell, case.arc, case.wire.wire_class, "playback", reference.edge)
                run.rows += [ErrorRow(*row, name, reference.figure(name) * 1e12, playback.figure(name) * 1e12) for name in FIGURES]

                # zarc's own solver on the reference's input, against the playback
                start, end = edge_window(times, reference.input_edge)
                waveform, stop = case_input(waves, start, end)
                solved = model.solve_point(reference.input_edge, waveform, stop, LadderLoad(ladders.wire, receiver_model(model_of, cells, case)), thresholds, reference.edge)
                if solved.failed:
                    run.failures.append(f"case {case.name}, output {reference.edge}: zarc's solver: {solved.failure}")
                    continue
                run.solver_rows += [ErrorRow(*row, name, getattr(solved, name) * 1e12, playback.figure(name) * 1e12) for name in FIGURES if name != "input_slew"]

                # the upstream wire from the recorded drive into the cell's first stage
                own = model.receiver(reference.edge) if isinstance(model, ClockedModel) else model
                drive, drive_stop = drive_input(recorded.drives[case.name], start, end)
                wire = solve_driven_wire(drive, drive_stop, ladders.upstream, own, reference.input_edge, thresholds)
                if wire.failed:
                    run.failures.append(f"case {case.name}, input {reference.input_edge}: zarc's solver of the upstream wire: {wire.failure}")
                    continue
                run.solver_rows.append(ErrorRow(*row, "input_slew", wire.far_slew * 1e12, playback.figure("input_slew") * 1e12))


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
        for figure in ("stage_delay", "far_slew", "input_slew"):
            parts.append(f"{title}, {figure.replace('_', ' ')}\n" + format_summary(summarise(rows, "playback", figure, by=("cell", "arc", "wire_class"))))
    return "\n\n".join(parts)


def speed_ratios(run: PlaybackRun) -> list[float]:
    """Each reference deck's analysis CPU time over that of the playback deck of the same cases."""
    if not run.reference_times or len(run.reference_times) != len(run.playback_times):
        raise BenchError(f"{len(run.reference_times)} timed reference decks and {len(run.playback_times)} timed playback decks give no speed ratio")
    ratios = []
    for reference, playback in zip(run.reference_times, run.playback_times):
        if reference.cases != playback.cases:
            raise BenchError(f"{reference.name} holds {reference.cases} cases and {playback.name} {playback.cases}, so they give no speed ratio")
        if not (reference.analysis > 0 and playback.analysis > 0):
            raise BenchError(f"analysis CPU times of {reference.analysis:g} s for {reference.name} and {playback.analysis:g} s for {playback.name} give no speed ratio")
        ratios.append(reference.analysis / playback.analysis)
    return ratios


def speed_ratio(run: PlaybackRun) -> float:
    """The lowest ratio of analysis CPU times over the pairs of decks."""
    return min(speed_ratios(run))


def time_text(run: PlaybackRun) -> str:
    """The CPU times of each pair of decks, with and without analysis, and their ratio."""
    lines = [f"ngspice CPU time of each pair of decks, less the same deck without its analysis, the least of {TIMED_RUNS} runs of each"]
    try:
        ratios = speed_ratios(run)
    except BenchError as failure:
        ratios = [None] * len(run.reference_times)
        lines.append(f"no ratio: {failure}")
    for reference, playback, ratio in zip(run.reference_times, run.playback_times, ratios):
        found = f"ratio {ratio:.2f}" if ratio is not None else "no ratio"
        lines.append(
            f"  {reference.cases} cases: references {reference.total:.2f} s less {reference.without_analysis:.2f} s, "
            f"playback {playback.total:.2f} s less {playback.without_analysis:.2f} s, {found}"
        )
    return "\n".join(lines)
