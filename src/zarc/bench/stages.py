"""Stage cases against the stage models."""

import csv
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from zarc.baseline import ArcBaseline, arc_baseline, capacitance_deck, read_capacitances
from zarc.cases.stages import (
    Reference,
    StageCase,
    case_ladders,
    case_waveforms,
    edge_window,
    find_arc,
    measure_case,
    output_edge,
    receiver_arc,
    receiver_key,
    receiver_levels,
    receiver_pin_deck,
    receiver_pins,
    reference_decks,
)
from zarc.cells import Arc, Cell
from zarc.csm.build import model_path
from zarc.csm.clocked import ClockedModel, load_model
from zarc.csm.model import CsmModel, LadderLoad, simplify
from zarc.csm.solve import Waveform
from zarc.csm.stages import chain, middle_position, read_subcircuit
from zarc.csm.tables import read_table, table_deck
from zarc.kit import Kit, read_kit_arc
from zarc.liberty import figures, stimulus
from zarc.pending import MEASURED_ERROR, Pending
from zarc.report.errors import ErrorRow, format_summary, histograms, summarise, write_csv
from zarc.runner import Runner
from zarc.stimulus import Point, full_ramp, schedule
from zarc.thresholds import Thresholds

MODEL_FIGURES = ("stage_delay", "cell_delay", "output_slew", "far_slew")

# the input rise and fall times of the exercise on input slope in Chapter 5 of
# "Digital Integrated Circuits", as full-swing ramp times in ns
EXERCISE_RAMPS_NS = (1.0, 2.0, 5.0, 10.0, 20.0)

# the slew table is taken at the fourth load of the kit's index
SLEW_TABLE_LOAD_POSITION = 3


class BenchError(Exception):
    pass


@dataclass
class StageRun:
    references: list[Reference] = field(default_factory=list)
    rows: list[ErrorRow] = field(default_factory=list)
    baselines: dict[tuple[str, str], ArcBaseline] = field(default_factory=dict)
    slew_rows: list[dict] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    left_out: list[str] = field(default_factory=list)
    solve_seconds: list[float] = field(default_factory=list)
    seconds: float = 0.0


def bound_ratio(reference_ps: float, model_ps: float, error_pct: float, error_ps: float) -> float:
    """A point's absolute error over its own bound, the larger of a share of the reference and a fixed time."""
    if not (math.isfinite(reference_ps) and math.isfinite(model_ps)):
        raise BenchError(f"a point with reference {reference_ps} ps and model {model_ps} ps has no value")
    bound = max(error_pct / 100.0 * abs(reference_ps), error_ps)
    return abs(model_ps - reference_ps) / bound


def csm_key(cell: str, corner: str, arc: str) -> str:
    """The pending list's key that leaves an arc's current-source model out of the stages bench."""
    return f"csm:{cell}/{corner}/{arc}"


def worst_ratio(rows: list[ErrorRow], figure: str, error_pct: float, error_ps: float, model: str | None = None) -> float:
    """The largest bound ratio over the rows of one figure, of one model where named; no rows is an error."""
    chosen = [row for row in rows if row.figure == figure and (model is None or row.model == model)]
    if not chosen:
        raise BenchError(f"no point of {figure}{f' of {model}' if model else ''} to judge")
    return max(bound_ratio(row.reference_ps, row.model_ps, error_pct, error_ps) for row in chosen)


class BaselineDecks:
    """The decks of each arc's DC tables and node capacitances, and the Req baselines made from their results."""

    def __init__(self, kit: Kit, arcs: dict[tuple[str, str], tuple[Cell, Arc]], netlists: Path):
        self.kit = kit
        self.arcs = arcs
        self.chains = {}
        self.decks, self.owners = [], []
        self.tables: dict[tuple, dict] = {}
        self.capacitances = {}
        for key, (cell, arc) in arcs.items():
            subcircuit = read_subcircuit(kit.netlist, cell.name)
            stages = chain(subcircuit, cell, arc)
            self.chains[key] = stages
            for stage in stages:
                self.decks.append(table_deck(kit, cell, arc, subcircuit, stages, stage, netlists))
                self.owners.append(("table", key, stage))
            deck, points = capacitance_deck(kit, cell, arc, subcircuit, stages, netlists)
            self.decks.append(deck)
            self.owners.append(("capacitance", key, points))

    def read(self, results) -> None:
        """Read the results of the decks, in their order."""
        if len(results) != len(self.decks):
            raise BenchError(f"{len(results)} results for {len(self.decks)} baseline decks")
        for (kind, key, detail), result in zip(self.owners, results):
            cell, arc = self.arcs[key]
            if kind == "table":
                self.tables.setdefault(key, {})[detail.output] = read_table(result.plots[0], self.kit, cell, arc, detail)
            else:
                self.capacitances[key] = read_capacitances(result.plots[0], self.chains[key], detail, f"{key[0]} {key[1]}")

    def baselines(self, model_of) -> dict[tuple[str, str], ArcBaseline]:
        """The baseline of each arc, an edge-triggered one with its model's middle."""
        found = {}
        for key, (cell, arc) in self.arcs.items():
            stages = self.chains[key]
            middle = model_of(cell, arc).middle if arc.clocked else None
            found[key] = arc_baseline(cell, arc, stages, [self.tables[key][stage.output] for stage in stages], self.capacitances[key], middle, middle_position(stages, arc))
        return found


def receiver_model(model_of, cells: dict[str, Cell], case: StageCase) -> CsmModel:
    """The chain whose first stage receives a case's far end, held in the case's side state."""
    cell = cells[case.receiver_cell]
    arc = receiver_arc(cell, case.receiver_pin, case.name)
    model = model_of(cell, arc)
    if isinstance(model, ClockedModel):
        return model.receiver(output_edge(arc, receiver_levels(cell, arc, case.receiver_side_pins, case.name), case.name))
    if not isinstance(model, CsmModel):
        raise BenchError(f"case {case.name}: the model of {cell.name} {arc.name} is not a chain whose first stage can receive")
    return model


def left_out_arcs(pending: Pending, arcs: dict[tuple[str, str], tuple[Cell, Arc]], corner: str, keys=(csm_key,)) -> list[str]:
    """The arcs that the pending list leaves out under any of the keys, each with its row; a row without a measured error is an error."""
    found = []
    for cell, arc in arcs.values():
        row = next((row for key in keys if (row := pending.find(key(cell.name, corner, arc.name))) is not None), None)
        if row is None:
            continue
        if not MEASURED_ERROR.search(row.reason):
            raise BenchError(f"{row.key} leaves {cell.name} {arc.name} out without its measured error")
        found.append(f"{cell.name} {arc.name} at {corner}, as {row.key} lists ({row.reason})")
    return found


def model_loader(models: Path, corner: str):
    """A lookup of each arc's stored model at a corner, which reads each file once."""
    loaded: dict[tuple[str, str], object] = {}

    def model_of(cell: Cell, arc: Arc):
        key = (cell.name, arc.name)
        if key not in loaded:
            loaded[key] = load_model(model_path(models, corner, cell.name, arc))
        return loaded[key]

    return model_of


def case_input(waves: dict, start: float, end: float) -> tuple[Waveform, float]:
    """The cell-under-test's input between two edge times in ns, thinned, and the time it ends."""
    window = (waves["time"] >= start * 1e-9) & (waves["time"] <= end * 1e-9)
    return Waveform(*simplify(waves["time"][window], waves["input"][window])), float(waves["time"][window][-1])


def slew_points(kit_slews: tuple[float, ...], thresholds: Thresholds) -> list[tuple[float, float]]:
    """Full-swing ramp and table slew (ns) of each exercise ramp and each kit index slew."""
    lower, upper = thresholds.slew_pct("rise")
    share = (upper - lower) / 100.0 / thresholds.slew_derate_from_library
    points = [(ramp, ramp * share) for ramp in EXERCISE_RAMPS_NS]
    points += [(full_ramp(slew, thresholds, "rise"), slew) for slew in kit_slews]
    return sorted(points, key=lambda point: point[1])


def run_stages(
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
) -> StageRun:
    """References of every case, the current-source models and the baseline against them, and the slew table."""
    started = time.monotonic()
    thresholds = kit.thresholds()
    vdd = kit.corner.vdd
    netlists = runner.build / "netlists" / kit.corner.name
    decks, owners = [], []

    # references of the cases
    for deck, chunk, times in reference_decks(kit, cases, cells, header, netlist):
        decks.append(deck)
        owners.append(("reference", chunk, times))

    # tables and node capacitances of each arc under test
    arcs: dict[tuple[str, str], tuple[Cell, Arc]] = {}
    for case in cases:
        arcs[(case.cell, case.arc)] = (cells[case.cell], find_arc(cells[case.cell], case.arc, case.name))
    plan = BaselineDecks(kit, arcs, netlists)

    # pin capacitance of each receiver in its side state
    deck, keys, pin_times = receiver_pin_deck(kit, sorted({receiver_key(case, cells) for case in cases}), cells, header, netlist)
    decks.append(deck)
    owners.append(("pin", keys, pin_times))

    # ramps of the slew table at one load, for the arcs whose output follows the input's edge
    slew_plan = {}
    for key, (cell, arc) in arcs.items():
        if arc.clocked:
            continue
        kit_arc = read_kit_arc(kit, cell.name, arc.pin, arc.related_pin)
        load = kit_arc.loads[SLEW_TABLE_LOAD_POSITION]
        ramps = slew_points(kit_arc.input_slews, thresholds)
        points = [Point(slew, load) for _, slew in ramps]
        slew_plan[key] = (load, ramps)
        for first, deck in zip(range(0, len(points), stimulus.POINTS_PER_DECK), stimulus.arc_decks(kit, cell, arc, arc.side_states[0], points, thresholds, "slew_table")):
            decks.append(deck)
            owners.append(("slew", key, points[first : first + stimulus.POINTS_PER_DECK]))

    progress(f"stages: {len(cases)} cases, {len(arcs)} arcs, {len(decks) + len(plan.decks)} decks")
    results = runner.run_many(decks + plan.decks)
    plan.read(results[len(decks) :])

    # read every result
    run = StageRun()
    pins = {}
    slew_figures: dict[tuple, dict] = {}
    references: dict[str, list[Reference]] = {}
    windows: dict[str, tuple] = {}
    for owner, result in zip(owners, results[: len(decks)]):
        kind = owner[0]
        plot = result.plots[0]
        if kind == "reference":
            chunk, times = owner[1], owner[2]
            for number, case in enumerate(chunk):
                arc = arcs[(case.cell, case.arc)][1]
                references[case.name] = measure_case(plot, number, case, arc, times, kit)
                windows[case.name] = (case_waveforms(plot, number), times)
        elif kind == "pin":
            pins = receiver_pins(plot, owner[1], owner[2], vdd)
        else:
            key, points = owner[1], owner[2]
            cell, arc = arcs[key]
            for point, point_plot in zip(points, result.plots):
                what = f"{cell.name} {arc.name} slew table at {point.slew:g} ns"
                slew_figures.setdefault(key, {})[point.slew] = figures.transitions(point_plot, arc, schedule(point, thresholds), thresholds, vdd, what)

    # load each model once
    model_of = model_loader(models, kit.corner.name)

    # baselines of each arc, an edge-triggered one with its model's middle
    run.baselines = plan.baselines(model_of)

    # leave out only the arcs that the pending list names with their measured error
    run.left_out = left_out_arcs(pending, arcs, kit.corner.name)

    # both models against each reference
    for case in cases:
        cell, arc = arcs[(case.cell, case.arc)]
        baseline = run.baselines[(case.cell, case.arc)]
        pin_rise, pin_fall = pins[receiver_key(case, cells)]
        ladder = case_ladders(kit, case).wire
        listed = pending.find(csm_key(cell.name, kit.corner.name, arc.name)) is not None
        waves, times = windows[case.name]
        for reference in references[case.name]:
            input_edge = reference.input_edge
            start, end = edge_window(times, input_edge)
            run.references.append(reference)

            # the baseline lumps the wire and the receiver's pin at the output
            load = ladder.capacitance + (pin_rise if reference.edge == "rise" else pin_fall) * 1e-12
            prediction = baseline.predict(reference.edge, load, thresholds)
            predicted = {"stage_delay": prediction.delay, "cell_delay": prediction.delay, "output_slew": prediction.slew, "far_slew": prediction.slew}
            for name in MODEL_FIGURES:
                run.rows.append(ErrorRow(case.name, case.cell, case.arc, case.wire.wire_class, "baseline", reference.edge, name, reference.figure(name) * 1e12, predicted[name] * 1e12))
            if listed:
                continue

            # the current-source model solves the wire tail into the ladder and the receiver
            waveform, stop = case_input(waves, start, end)
            receiver = receiver_model(model_of, cells, case)
            solved = model_of(cell, arc).solve_point(input_edge, waveform, stop, LadderLoad(ladder, receiver), thresholds, reference.edge)
            run.solve_seconds.append(solved.seconds)
            if solved.failed:
                run.failures.append(f"case {case.name}, output {reference.edge}: {solved.failure}")
                continue
            found = {"stage_delay": solved.stage_delay, "cell_delay": solved.cell_delay, "output_slew": solved.output_slew, "far_slew": solved.far_slew}
            for name in MODEL_FIGURES:
                run.rows.append(ErrorRow(case.name, case.cell, case.arc, case.wire.wire_class, "csm", reference.edge, name, reference.figure(name) * 1e12, found[name] * 1e12))

    # slew against input ramp
    for key, (load, ramps) in slew_plan.items():
        baseline = run.baselines[key]
        for ramp, slew in ramps:
            found = slew_figures[key][slew]
            run.slew_rows.append(
                {
                    "cell": key[0],
                    "arc": key[1],
                    "load_pf": load,
                    "input_ramp_ns": ramp,
                    "input_slew_ns": slew,
                    "rise_transition_ns": found["rise_transition"],
                    "fall_transition_ns": found["fall_transition"],
                    "baseline_rise_ns": baseline.predict("rise", load * 1e-12, thresholds).slew * 1e9,
                    "baseline_fall_ns": baseline.predict("fall", load * 1e-12, thresholds).slew * 1e9,
                }
            )
    run.seconds = time.monotonic() - started
    write_reports(run, folder)
    return run


REFERENCE_COLUMNS = ("case", "edge", "input_slew_ps", "cell_delay_ps", "wire_delay_ps", "stage_delay_ps", "output_slew_ps", "far_slew_ps")
SLEW_COLUMNS = ("cell", "arc", "load_pf", "input_ramp_ns", "input_slew_ns", "rise_transition_ns", "fall_transition_ns", "baseline_rise_ns", "baseline_fall_ns")


def write_reports(run: StageRun, folder: Path) -> None:
    """The error CSV, the histograms, the references and the slew table of a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(run.rows, folder / "errors.csv")
    for figure in ("stage_delay", "far_slew"):
        histograms(run.rows, folder / "histograms", figure)
    with open(folder / "references.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(REFERENCE_COLUMNS)
        for reference in run.references:
            writer.writerow([reference.case, reference.edge] + [f"{reference.figure(name[:-3]) * 1e12:.3f}" for name in REFERENCE_COLUMNS[2:]])
    with open(folder / "slew_table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, SLEW_COLUMNS)
        writer.writeheader()
        for row in run.slew_rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def format_slew_table(rows: list[dict]) -> str:
    lines = [f"{'cell':28} {'ramp ns':>8} {'slew ns':>8} {'rise ns':>8} {'fall ns':>8} {'Req rise':>9} {'Req fall':>9}"]
    for row in rows:
        lines.append(
            f"{row['cell']:28} {row['input_ramp_ns']:8.3f} {row['input_slew_ns']:8.4f} {row['rise_transition_ns']:8.4f} "
            f"{row['fall_transition_ns']:8.4f} {row['baseline_rise_ns']:9.4f} {row['baseline_fall_ns']:9.4f}"
        )
    return "\n".join(lines)


def summary_text(run: StageRun) -> str:
    """Median and worst errors of each model and figure, by cell, arc and wire class."""
    models = [model for model in ("csm", "baseline") if any(row.model == model for row in run.rows)]
    parts = [format_summary(summarise(run.rows, model, figure, by=("cell", "arc", "wire_class"))) for figure in ("stage_delay", "far_slew") for model in models]
    return "\n\n".join(parts)
