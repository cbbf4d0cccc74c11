"""Current-source model build of a corner."""

import concurrent.futures
import json
import time
from dataclasses import dataclass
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


def finish_model(kit: Kit, cell: Cell, arc: Arc, stages, lookups, points: dict, measurements: list, folder: Path) -> tuple[Path, str, float]:
    """Fit, confirm and store one arc's model; returns its file, a line on its fit and the CPU time it took."""
    began = time.process_time()
    if arc.clocked:
        path, line = build_clocked(kit, cell, arc, stages, lookups, points, measurements, folder)
    else:
        path, line = build_chain(kit, cell, arc, stages, lookups, points, folder)
    return path, line, time.process_time() - began


def build_chain(kit: Kit, cell: Cell, arc: Arc, stages, lookups, points: dict, folder: Path) -> tuple[Path, str]:
    """Fit, confirm and store the model of an arc that is one chain of stages."""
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


@dataclass
class ArcCost:
    """The CPU time that one arc's build took, in core-seconds."""

    cell: str
    arc: str
    decks: int = 0
    ngspice_seconds: float = 0.0
    python_seconds: float = 0.0

    @property
    def core_seconds(self) -> float:
        return self.ngspice_seconds + self.python_seconds


def count_runs(costs: list[ArcCost], owners: list[int], results: list) -> None:
    """Add each ngspice run of this call to the first arc that asks for its deck; a deck from the cache adds nothing."""
    if len(owners) != len(results):
        raise ValueError(f"{len(owners)} owners for {len(results)} results")
    counted = set()
    for number, result in zip(owners, results):
        if result.cached or result.key in counted:
            continue
        if result.cpu_seconds is None:
            raise ValueError(f"deck {result.deck.name} ran without a CPU time")
        counted.add(result.key)
        costs[number].decks += 1
        costs[number].ngspice_seconds += result.cpu_seconds


def cost_text(corner: str, wall: float, shared: float, costs: list[ArcCost], runs: int, cached: int) -> list[str]:
    """The build's cost, then each arc's, as the command prints them."""
    total = shared + sum(cost.core_seconds for cost in costs)
    ngspice = sum(cost.ngspice_seconds for cost in costs)
    lines = [
        f"csm: {len(costs)} arcs at {corner} in {wall:.1f} s of wall time and {total:.1f} core-seconds, {total / len(costs):.1f} an arc: "
        f"{ngspice:.1f} in {runs} ngspice runs of one model load each ({cached} decks from the cache), "
        f"{total - ngspice - shared:.1f} fitting and confirming, {shared:.1f} building and reading decks"
    ]
    for cost in costs:
        lines.append(
            f"csm: {cost.cell} {cost.arc}: {cost.core_seconds:.1f} core-seconds, {cost.ngspice_seconds:.1f} in {cost.decks} ngspice runs, {cost.python_seconds:.1f} fitting and confirming"
        )
    return lines


def build_decks(kit: Kit, arcs: list[tuple[Cell, Arc]], netlists: Path) -> tuple[list, list, list]:
    """Each arc's chain and fitting ramps, the decks of every arc, and the arc and kind of each deck."""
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
    return plans, decks, owners


def build_models(kit: Kit, arcs: list[tuple[Cell, Arc]], runner: Runner, folder: Path, progress=print) -> list[Path]:
    """Tables, fits and a confirming solve for each arc at the kit's corner; returns the model files.

    The report beside the models gives the build's wall time and its CPU time: each
    ngspice run of this call, counted once for the first arc that asks for its deck,
    and each arc's fit and confirming solves, apart from the time spent building
    and reading the decks. A deck taken from the cache costs nothing here.
    """
    started, began = time.monotonic(), time.process_time()
    thresholds = kit.thresholds()
    plans, decks, owners = build_decks(kit, arcs, runner.build / "netlists" / kit.corner.name)
    progress(f"csm: {len(arcs)} arcs at {kit.corner.name}, {len(decks)} decks")
    results = runner.run_many(decks)

    # count the ngspice runs
    costs = [ArcCost(cell.name, arc.name) for cell, arc, _, _ in plans]
    count_runs(costs, [number for number, _, _ in owners], results)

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
            measurements.setdefault(number, []).extend(measure_deck(detail, result.plots, kit))

    # fit, confirm and store each model, the arcs side by side, those of most fitting edges first
    jobs = {}
    for number, (cell, arc, stages, ramps) in enumerate(plans):
        ordered = [tables[number][stage.output] for stage in stages]
        lookups = [Bilinear(AXES, (table.vin, table.vout), table.current) for table in ordered]
        jobs[number] = (kit, cell, arc, stages, lookups, points[number], measurements.get(number, []), Path(folder))
    with concurrent.futures.ProcessPoolExecutor(max_workers=runner.jobs) as pool:
        order = sorted(jobs, key=lambda number: -sum(len(found) for found in points[number].values()))
        futures = {number: pool.submit(finish_model, *jobs[number]) for number in order}
        finished = {}
        for number in order:
            path, message, seconds = futures[number].result()
            progress(message)
            finished[number] = path
            costs[number].python_seconds += seconds
    written = [finished[number] for number in range(len(plans))]

    # report the cost
    wall, shared = time.monotonic() - started, time.process_time() - began
    runs = sum(cost.decks for cost in costs)
    lines = cost_text(kit.corner.name, wall, shared, costs, runs, sum(result.cached for result in results))
    for line in lines:
        progress(line)
    report = Path(folder) / kit.corner.name / "report.json"
    report.write_text(
        json.dumps(
            {
                "corner": kit.corner.name,
                "wall_seconds": round(wall, 1),
                "core_seconds": round(shared + sum(cost.core_seconds for cost in costs), 1),
                "shared_python_seconds": round(shared, 1),
                "ngspice_runs": runs,
                "model_loads": runs,
                "decks_from_cache": sum(result.cached for result in results),
                "arcs": [
                    {"cell": cost.cell, "arc": cost.arc, "core_seconds": round(cost.core_seconds, 1), "ngspice_seconds": round(cost.ngspice_seconds, 1), "ngspice_runs": cost.decks, "python_seconds": round(cost.python_seconds, 1)}
                    for cost in costs
                ],
                "summary": lines,
                "models": [str(path) for path in written],
            },
            indent=1,
        )
        + "\n"
    )
    return written
