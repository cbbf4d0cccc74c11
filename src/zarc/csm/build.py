"""Current-source model build of a corner."""

import json
import time
from pathlib import Path

from zarc.cells import Arc, Cell
from zarc.csm.fit import fit_capacitances, fitting_deck, fitting_ramps, read_fitting
from zarc.csm.model import CsmModel, LumpedLoad, simplify
from zarc.csm.solve import Bilinear, Waveform
from zarc.csm.stages import chain, read_subcircuit
from zarc.csm.tables import AXES, read_table, table_deck
from zarc.kit import Kit, read_kit_arc
from zarc.measure import MeasureError, crossing, delay, slew
from zarc.runner import Runner


def model_path(folder: Path | str, corner: str, cell: str, arc: Arc) -> Path:
    return Path(folder) / corner / f"{cell}.{arc.name}.npz"


def confirm(model: CsmModel, points, thresholds, loaded: bool = True) -> list[dict]:
    """One solve of each fitting point against its own ngspice run.

    A whole arc's delay and slew errors are given in %. A receiver's inner node can
    cross before its input does, so its crossing is compared in time (ps).
    """
    report = []
    for point in points:
        waveform = Waveform(*simplify(point.time, point.input))
        edge = model.output_edge(point.edge)
        entry = {"slew_ns": point.ramp.slew, "load_pf": point.ramp.load, "edge": point.edge}
        reference_slew = slew(point.time, point.nodes[-1], edge, thresholds, model.vdd)
        if loaded:
            result = model.solve_point(point.edge, waveform, float(point.time[-1]), LumpedLoad(point.ramp.load * 1e-12), thresholds)
            if result.failed:
                entry["failure"] = result.failure
            else:
                reference_delay = delay(point.time, point.input, point.nodes[-1], point.edge, edge, thresholds, model.vdd)
                entry["delay_error_pct"] = round(100 * (result.cell_delay - reference_delay) / reference_delay, 3)
                entry["slew_error_pct"] = round(100 * (result.output_slew - reference_slew) / reference_slew, 3)
        else:
            timing = model.output_timing(point.edge, waveform, float(point.time[-1]), LumpedLoad(0.0), thresholds)
            if isinstance(timing, str):
                entry["failure"] = timing
            else:
                reference_time = crossing(point.time, point.nodes[-1], thresholds.output_pct(edge) / 100 * model.vdd, edge)
                entry["crossing_error_ps"] = round(1e12 * (timing[0] - reference_time), 3)
                entry["slew_error_pct"] = round(100 * (timing[1] - reference_slew) / reference_slew, 3)
        report.append(entry)
    return report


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
        for stage in stages:
            decks.append(table_deck(kit, cell, arc, subcircuit, stages, stage, netlists))
            owners.append((len(plans) - 1, "table", stage))
        decks.append(fitting_deck(kit, cell, arc, stages, ramps))
        owners.append((len(plans) - 1, "fitting", None))
    progress(f"csm: {len(arcs)} arcs at {kit.corner.name}, {len(decks)} decks")
    results = runner.run_many(decks)

    # gather each arc's tables and fitting points
    tables: dict[int, dict] = {}
    points: dict[int, list] = {}
    for (number, kind, stage), result in zip(owners, results):
        cell, arc, stages, ramps = plans[number]
        if kind == "table":
            tables.setdefault(number, {})[stage.output] = read_table(result.plots[0], kit, cell, arc, stage)
        else:
            points[number] = [point for ramp, plot in zip(ramps, result.plots) for point in read_fitting(plot, ramp, stages, thresholds)]

    # fit, confirm and store each model
    written = []
    for number, (cell, arc, stages, ramps) in enumerate(plans):
        ordered = [tables[number][stage.output] for stage in stages]
        lookups = [Bilinear(AXES, (table.vin, table.vout), table.current) for table in ordered]
        loaded = arc.csm == "arc"
        capacitances = fit_capacitances(points[number], lookups, len(stages), loaded)
        model = CsmModel(
            cell.name,
            arc.name,
            kit.corner.name,
            kit.corner.vdd,
            [{"kind": stage.kind, "input": stage.input, "output": stage.output, "held": stage.held} for stage in stages],
            lookups,
            capacitances,
            len(stages) % 2 == 1,
        )
        try:
            model.fit_report = confirm(model, points[number], thresholds, loaded)
        except MeasureError as failure:
            raise MeasureError(f"{cell.name} {arc.name}: a fitting point's own ngspice run cannot be measured: {failure}") from None
        path = model.save(model_path(folder, kit.corner.name, cell.name, arc))
        failed = [entry for entry in model.fit_report if "failure" in entry]
        passed = [entry for entry in model.fit_report if "failure" not in entry]
        if loaded:
            worst = max((max(abs(entry["delay_error_pct"]), abs(entry["slew_error_pct"])) for entry in passed), default=float("nan"))
            found = f"worst confirming error {worst:.2f}%"
        else:
            worst_time = max((abs(entry["crossing_error_ps"]) for entry in passed), default=float("nan"))
            worst_slew = max((abs(entry["slew_error_pct"]) for entry in passed), default=float("nan"))
            found = f"worst confirming error of its inner node {worst_time:.2f} ps in time and {worst_slew:.2f}% in slew"
        progress(f"csm: {cell.name} {arc.name} at {kit.corner.name}: {found} over {len(model.fit_report)} fitting edges, {len(failed)} failed")
        written.append(path)
    report = Path(folder) / kit.corner.name / "report.json"
    report.write_text(json.dumps({"corner": kit.corner.name, "seconds": round(time.monotonic() - started, 1), "models": [str(path) for path in written]}, indent=1) + "\n")
    return written
