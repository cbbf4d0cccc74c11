"""Current-source model build of a corner."""

import concurrent.futures
import json
import time
from pathlib import Path

from zarc.cells import Arc, Cell
from zarc.csm.clocked import ClockedModel, confirm_clocked, fit_clocked
from zarc.csm.fit import fit_capacitances, fitting_deck, fitting_ramps, read_fitting
from zarc.csm.middle import flip_flop_middle, measure_deck, middle_decks, middle_model
from zarc.csm.model import CsmModel, confirm_point
from zarc.csm.solve import Bilinear
from zarc.csm.stages import chain, middle_position, read_subcircuit
from zarc.csm.tables import AXES, read_table, table_deck
from zarc.kit import Kit, read_kit_arc
from zarc.measure import MeasureError
from zarc.runner import Runner


def model_path(folder: Path | str, corner: str, cell: str, arc: Arc) -> Path:
    return Path(folder) / corner / f"{cell}.{arc.name}.npz"


def confirm(model: CsmModel, points, thresholds) -> list[dict]:
    """One solve of each fitting point against its own ngspice run, delay and slew errors in %."""
    return [confirm_point(model, point, point.edge, model.output_edge(point.edge), thresholds) for point in points]


def fit_line(kit: Kit, model) -> str:
    """The worst confirming error of a model and its failed fitting edges."""
    failed = [entry for entry in model.fit_report if "failure" in entry]
    passed = [entry for entry in model.fit_report if "failure" not in entry]
    worst = max((max(abs(entry["delay_error_pct"]), abs(entry["slew_error_pct"])) for entry in passed), default=float("nan"))
    return f"csm: {model.cell} {model.arc} at {kit.corner.name}: worst confirming error {worst:.2f}% over {len(model.fit_report)} fitting edges, {len(failed)} failed"


def finish_model(kit: Kit, cell: Cell, arc: Arc, stages, lookups, points: dict, measurements: list, folder: Path) -> tuple[Path, str]:
    """Fit, confirm and store one arc's model; returns its file and a line on its fit."""
    if arc.clocked:
        return build_clocked(kit, cell, arc, stages, lookups, points, measurements, folder)
    thresholds = kit.thresholds()
    chosen = points[None]
    capacitances = fit_capacitances(chosen, lookups, len(stages))
    described = [{"kind": stage.kind, "input": stage.input, "output": stage.output, "held": stage.held} for stage in stages]
    model = CsmModel(cell.name, arc.name, kit.corner.name, kit.corner.vdd, described, lookups, capacitances, len(stages) % 2 == 1)
    try:
        model.fit_report = confirm(model, chosen, thresholds)
    except MeasureError as failure:
        raise MeasureError(f"{cell.name} {arc.name}: a fitting point's own ngspice run cannot be measured: {failure}") from None
    return model.save(model_path(folder, kit.corner.name, cell.name, arc)), fit_line(kit, model)


def build_clocked(kit: Kit, cell: Cell, arc: Arc, stages, lookups, points: dict, measurements: list, folder: Path) -> tuple[Path, str]:
    """Fit, confirm and store the model of an edge-triggered arc: the receiver, the middle and the chain after it."""
    thresholds = kit.thresholds()
    split = middle_position(stages, arc)
    front_capacitances, back_capacitances = fit_clocked(points, lookups, arc.clock_edge, kit.corner.vdd)
    described = [{"kind": stage.kind, "input": stage.input, "output": stage.output, "held": stage.held} for stage in stages]
    fronts = {edge: CsmModel(cell.name, arc.name, kit.corner.name, kit.corner.vdd, described[:split], lookups[:split], values, split % 2 == 1) for edge, values in front_capacitances.items()}
    back = CsmModel(cell.name, arc.name, kit.corner.name, kit.corner.vdd, described[split:], lookups[split:], back_capacitances, (len(stages) - split) % 2 == 1)
    middle = middle_model(flip_flop_middle(cell, arc), measurements)
    model = ClockedModel(cell.name, arc.name, kit.corner.name, kit.corner.vdd, arc.clock_edge, fronts, middle, back)
    try:
        model.fit_report = confirm_clocked(model, points, thresholds)
    except MeasureError as failure:
        raise MeasureError(f"{cell.name} {arc.name}: a fitting point's own ngspice run cannot be measured: {failure}") from None
    return model.save(model_path(folder, kit.corner.name, cell.name, arc)), fit_line(kit, model)


def build_models(kit: Kit, arcs: list[tuple[Cell, Arc]], runner: Runner, folder: Path, progress=print) -> list[Path]:
    """Tables, fits and a confirming solve for each arc at the kit's corner; returns the model files."""
    started = time.monotonic()
    thresholds = kit.thresholds()
    netlists = runner.build / "netlists" / kit.corner.name
    decks, owners = [], []
    plans = []
    for cell, arc in arcs:
        subcircuit = read_subcircuit(kit.netlist, cell.name)
        stages = chain(subcircuit, cell, arc)
        kit_arc = read_kit_arc(kit, cell.name, arc.pin, arc.related_pin)
        ramps = fitting_ramps(kit_arc.input_slews, kit_arc.loads)
        plans.append((cell, arc, stages, ramps))
        number = len(plans) - 1
        for stage in stages:
            decks.append(table_deck(kit, cell, arc, subcircuit, stages, stage, netlists))
            owners.append((number, "table", stage))

        # An edge-triggered arc runs its fitting ramps once for each output edge, with
        # that edge's side pins and stored values, and the middle's own ramps.
        if arc.clocked:
            for edge, state in arc.edges.items():
                decks.append(fitting_deck(kit, cell, arc, stages, ramps, state.pins, state.held, f".{edge}"))
                owners.append((number, "fitting", edge))
            for built in middle_decks(kit, flip_flop_middle(cell, arc)):
                decks.append(built.deck)
                owners.append((number, "middle", built))
        else:
            decks.append(fitting_deck(kit, cell, arc, stages, ramps))
            owners.append((number, "fitting", None))
    progress(f"csm: {len(arcs)} arcs at {kit.corner.name}, {len(decks)} decks")
    results = runner.run_many(decks)

    # gather each arc's tables, fitting points and middle measurements
    tables: dict[int, dict] = {}
    points: dict[int, dict] = {}
    measurements: dict[int, list] = {}
    for (number, kind, detail), result in zip(owners, results):
        cell, arc, stages, ramps = plans[number]
        if kind == "table":
            tables.setdefault(number, {})[detail.output] = read_table(result.plots[0], kit, cell, arc, detail)
        elif kind == "fitting":
            points.setdefault(number, {})[detail] = [point for ramp, plot in zip(ramps, result.plots) for point in read_fitting(plot, ramp, stages, thresholds)]
        else:
            measurements.setdefault(number, []).extend(measure_deck(detail, result.plots[0], kit))

    # fit, confirm and store each model, the arcs side by side
    jobs = []
    for number, (cell, arc, stages, ramps) in enumerate(plans):
        ordered = [tables[number][stage.output] for stage in stages]
        lookups = [Bilinear(AXES, (table.vin, table.vout), table.current) for table in ordered]
        jobs.append((kit, cell, arc, stages, lookups, points[number], measurements.get(number, []), Path(folder)))
    written = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=runner.jobs) as pool:
        for path, message in pool.map(finish_model, *zip(*jobs)):
            progress(message)
            written.append(path)
    report = Path(folder) / kit.corner.name / "report.json"
    report.write_text(json.dumps({"corner": kit.corner.name, "seconds": round(time.monotonic() - started, 1), "models": [str(path) for path in written]}, indent=1) + "\n")
    return written
