"""zarc command line."""

import argparse
import hashlib
import json
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from zarc.baseline import BaselineError
from zarc.bench.playback import SAMPLE_CLASS, edge_sample, export_arcs, export_receivers, playback_ratio, run_playback, speed_ratio, time_text
from zarc.bench.playback import summary_text as playback_summary_text
from zarc.bench.ring_timing import TimingError, current_waveforms
from zarc.bench.rings import period_error, ring_text, run_rings, sta_median, sta_text, stage_ratio
from zarc.bench.rings import summary_text as ring_summary_text
from zarc.bench.stages import BenchError, format_slew_table, model_loader, run_stages, summary_text, worst_ratio
from zarc.bench.wires import GATED_CLASS, convergence_text, gated_ratio, run_wires
from zarc.bench.wires import summary_text as wire_summary_text
from zarc.cases.rings import load_rings
from zarc.cases.stages import CaseError, load_cases
from zarc.cells import CellError, load_cells
from zarc.config import Config, ConfigError, load_config
from zarc.csm.build import build_models
from zarc.csm.fit import FitError
from zarc.csm.middle import MiddleError
from zarc.csm.model import ModelError
from zarc.csm.solve import SolveError
from zarc.csm.stages import StageError
from zarc.csm.tables import TableError
from zarc.export.subcircuit import ExportError
from zarc.kit import Kit, KitError, load_kit
from zarc.liberty import refine
from zarc.liberty.characterise import characterise
from zarc.liberty.writer import write_liberty
from zarc.measure import MeasureError
from zarc.pending import PENDING_FILE, LeaveOutError, Pending, PendingError, arc_key, cell_key
from zarc.report.errors import ReportError
from zarc.ring.predictor import PredictionError
from zarc.runner import Runner, RunError
from zarc.wire.ladder import WireError
from zarc.yosys import YosysError, report_mapping


def progress(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def arc_report(arc) -> dict:
    """Worst centre-check error of each table, and the misses left."""
    worst = {}
    for name, table in arc.tables.items():
        errors = []
        for row, column, slew, load in refine.centres(arc.slews, arc.loads):
            interpolated = refine.bilinear(arc.slews, arc.loads, table, slew, load)
            errors.append(refine.centre_error(interpolated, arc.values[(slew, load)][name]))
        worst[name] = round(max(errors), 3)
    return {
        "index": [len(arc.slews), len(arc.loads)],
        "points": arc.points,
        "rounds": arc.rounds,
        "worst_centre_error_share_of_tolerance": worst,
        "misses": [
            {"table": miss.table, "slew_ns": arc.slews[miss.row], "load_pf": arc.loads[miss.column], "error_ps": round(miss.error_ps, 2), "error_pct": round(miss.error_pct, 2)}
            for miss in arc.misses
        ],
    }


def describe_misses(arc) -> str:
    """Each centre check that an arc's tables still miss."""
    return ", ".join(
        f"{miss.table} {miss.error_pct:+.2f}% ({miss.error_ps:+.2f} ps) at {arc.slews[miss.row]:g} ns, {arc.loads[miss.column]:g} pF" for miss in arc.misses
    )


def build_corner(config: Config, corner_name: str, names: list[str], pending: Pending, arguments) -> list[str]:
    """Characterise the configuration's cells at one corner; returns the misses that no row lists."""
    corner = config.corner(corner_name)
    kit = load_kit(config.kit, corner.name)
    thresholds = kit.thresholds()
    described = {name: cell for name, cell in load_cells().items() if cell.liberty}

    # cells whose Liberty view cells.toml does not describe yet stand in the pending list
    cells = []
    for name in names:
        key = cell_key(config.name, name, corner.name)
        row = pending.find(key)
        if name in described and row is not None and arguments.skip_left_out:
            print(f"{name}: not characterised at {corner.name}, as {row.key} leaves it out ({row.reason})")
            continue
        if name in described:
            cells.append(described[name])
            continue
        if row is None:
            raise CellError(f"cells.toml does not describe the Liberty view of {name}, and {pending.source} does not list {key}")
        print(f"{name}: not built at {corner.name} ({row.key}: {row.reason})")

    runner = Runner(arguments.build, jobs=arguments.jobs, progress=progress)
    results, summary = characterise(kit, cells, runner, progress=progress) if cells else ([], {})

    # leave out only what the pending list names
    unlisted = []
    written = []
    for result in results:
        # a listed cell stays out even where its tables pass, as signoff's kit median may be what it misses
        key = cell_key(config.name, result.cell.name, corner.name)
        row = pending.find(key)
        if row is not None:
            print(f"{result.cell.name}: left out at {corner.name}, as {row.key} lists ({row.reason})")
            continue

        kept = []
        for arc in result.arcs:
            if arc.passed:
                kept.append(arc)
                continue
            what = f"{result.cell.name} {arc.arc.name} at {corner.name}"
            measured = describe_misses(arc)
            try:
                row = pending.leave_out([arc_key(result.cell.name, corner.name, arc.arc.name), key], what, measured)
            except LeaveOutError as failure:
                unlisted.append(str(failure))
                continue
            print(f"{what}: left out, as {row.key} lists ({measured})")
        if not kept:
            unlisted.append(f"{result.cell.name} at {corner.name}: every arc is left out, so {pending.source} must list {key}")
            continue
        written.append(replace(result, arcs=kept))

    output = corner.lib
    output.parent.mkdir(parents=True, exist_ok=True)
    report = {
        "library": str(output),
        "configuration": config.name,
        "corner": kit.corner.name,
        "summary": summary,
        "cells": {
            result.cell.name: {
                "written": any(cell.cell.name == result.cell.name for cell in written),
                "arcs": {arc.arc.name: arc_report(arc) for arc in result.arcs},
                "capacitance_pf": {pin: {"rise": round(rise, 6), "fall": round(fall, 6)} for pin, (rise, fall) in result.capacitance.items()},
                "leakage_nw": [{"state": state, "value": round(power, 5)} for state, power in result.leakage],
            }
            for result in results
        },
        "unlisted_misses": unlisted,
    }
    report_path = output.with_suffix(".json")
    report_path.write_text(json.dumps(report, indent=1) + "\n")

    # a library with an unlisted miss is not written, nor is an older one left behind
    if unlisted:
        output.unlink(missing_ok=True)
        for failure in unlisted:
            print(f"zarc: {failure}", file=sys.stderr)
        print(f"wrote {report_path}; no library, as {len(unlisted)} misses are not listed")
        return unlisted
    output.write_text(write_liberty(kit, thresholds, written, "zarc lib (src/zarc/liberty/writer.py)"))
    for result in results:
        status = "written" if report["cells"][result.cell.name]["written"] else "left out"
        print(f"{result.cell.name}: {status} at {corner.name}")
    if summary:
        print(f"characterisation at {corner.name}: {summary['seconds']} s, {summary['points']} points in {summary['decks']} decks, {summary['points_per_model_load']} points per model load")
    print(f"wrote {output} and {report_path}")
    return []


def command_lib(arguments) -> int:
    config = load_config(arguments.config)
    pending = Pending.read(arguments.pending)
    names = arguments.cells or list(config.cells)
    foreign = [name for name in names if name not in config.cells]
    if foreign:
        raise CellError(f"configuration {config.name} does not name {', '.join(foreign)}")
    corners = [arguments.corner] if arguments.corner else [corner.name for corner in config.corners]

    unlisted = []
    for corner in corners:
        unlisted += build_corner(config, corner, names, pending, arguments)
    return 1 if unlisted else 0


# the configuration that make run builds, whose library the rings bench times beside the kit's
OWN_LIBRARY_CONFIG = "signoff/zarc_full.toml"

SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def modelled_arcs(arguments) -> list[tuple[Kit, dict]]:
    """Each chosen corner's kit with the arcs that have a current-source model, of the chosen cells that cells.toml describes."""
    config = load_config(arguments.config)
    described = load_cells()
    names = arguments.cells or [name for name in config.cells if name in described]
    unknown = [name for name in names if name not in described]
    if unknown:
        raise CellError(f"cells.toml does not describe {', '.join(unknown)}")
    corners = [arguments.corner] if arguments.corner else [corner.name for corner in config.corners]
    found = []
    for corner in corners:
        kit = load_kit(config.kit, config.corner(corner).name)
        found.append((kit, {(name, arc.name): (described[name], arc) for name in names for arc in described[name].arcs if arc.current_source}))
    return found


def command_csm(arguments) -> int:
    runner = Runner(arguments.build, jobs=arguments.jobs, progress=progress)
    for kit, arcs in modelled_arcs(arguments):
        for path in build_models(kit, list(arcs.values()), runner, Path(arguments.models), progress=progress):
            print(f"wrote {path}")
    return 0


def command_yosys(arguments) -> int:
    return report_mapping(Path(arguments.liberty), Path(arguments.design), Path(arguments.run), arguments.top)


def command_export(arguments) -> int:
    cells = load_cells()
    for kit, arcs in modelled_arcs(arguments):
        model_of = model_loader(Path(arguments.models), kit.corner.name)
        folder = Path(arguments.export) / kit.corner.name
        written = export_arcs(kit, arcs, model_of, folder)
        written.update(export_receivers(kit, cells, {(cell.name, arc.related_pin) for cell, arc in arcs.values()}, model_of, folder))
        for exported, path in written.values():
            print(f"wrote {path} and {len(exported.tables)} tables")
    return 0


@dataclass
class BenchSetting:
    """What a bench command reads before it runs: the configuration, the kit at its corner, signoff's header and netlist, the cases and the limits."""

    config: Config
    kit: Kit
    header: Path | None
    netlist: Path | None
    cells: dict
    cases: list
    runner: Runner
    folder: Path
    pending: Pending
    error_pct: float
    error_ps: float


def stage_cases_of(arguments, cells: dict) -> list:
    return cases_under_test(load_cases(arguments.cases, cells), arguments.cells)


def ring_cases_of(arguments, cells: dict) -> list:
    return rings_under_test(load_rings(arguments.cases, cells), arguments.cells)


def staged(path: Path, build: Path) -> Path:
    """A copy of a file in the build folder without its comment lines, named by a hash of what is left.

    signoff hands each bench, and each copy of the project with a fault in it, the
    same header and netlist in folders of their own, and names the bench in the
    netlist's first comment line. Decks that read the staged copy have the same text
    wherever signoff put the file and whichever bench it was for, so they share one
    cache.
    """
    if not path.is_file():
        raise ConfigError(f"{path} does not exist")
    data = "".join(line for line in path.read_text().splitlines(keepends=True) if not line.lstrip().startswith("*")).encode()
    target = build / "staged" / hashlib.sha256(data).hexdigest()[:24] / path.name
    if not target.is_file():
        target.parent.mkdir(parents=True, exist_ok=True)
        written = target.with_name(f"{target.name}.{os.getpid()}")
        written.write_bytes(data)
        written.replace(target)
    return target


def bench_setting(arguments, cases_of=stage_cases_of) -> BenchSetting:
    """The setting of a bench command; under signoff the corner, the models' header and the cells' netlist come from its variables."""
    config = load_config(arguments.config)
    runner = Runner(arguments.build, jobs=arguments.jobs, progress=progress)
    corner_name, header, netlist = arguments.corner, None, None
    if arguments.signoff:
        missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
        if missing:
            raise ConfigError(f"--signoff needs {', '.join(missing)} set, as signoff sets them for a bench command")
        corner_name = os.environ["SIGNOFF_CORNER"]
        header, netlist = (staged(Path(os.environ[name]), runner.build) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    corner = config.corner(corner_name)
    cells = load_cells()
    return BenchSetting(
        config,
        load_kit(config.kit, corner.name),
        header,
        netlist,
        cells,
        cases_of(arguments, cells),
        runner,
        Path(arguments.report) / corner.name,
        Pending.read(arguments.pending),
        float(config.limits["arc_error_pct"]),
        float(config.limits["arc_error_ps"]),
    )


def write_summary(lines: list[str], folder: Path) -> None:
    """Print a bench's summary and keep it as summary.txt in its report folder."""
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")


def cases_under_test(cases: list, names: list[str] | None) -> list:
    """The cases whose cell under test and receiver are both named, or every case; a named cell under test without a case is an error.

    A receiver's first stage comes from its own model, so a case runs only where
    its receiver is modelled too.
    """
    if not names:
        return cases
    missing = [name for name in names if not any(case.cell == name for case in cases)]
    if missing:
        raise CaseError(f"no stage case has {', '.join(missing)} under test")
    chosen = [case for case in cases if case.cell in names and case.receiver_cell in names]
    print(f"cases under test: {len(chosen)} of {len(cases)}, those of {', '.join(names)} into receivers among them")
    return chosen


def rings_under_test(rings: list, names: list[str] | None) -> list:
    """The rings whose every stage is a named cell, or every ring; no such ring is an error."""
    if not names:
        return rings
    chosen = [ring for ring in rings if all(stage.cell in names for stage in ring.stages)]
    if not chosen:
        raise CaseError(f"no ring is made of {', '.join(names)} alone")
    print(f"rings under test: {len(chosen)} of {len(rings)}, those made of {', '.join(names)}")
    return chosen


def command_stages(arguments) -> int:
    bench = bench_setting(arguments)
    corner = bench.kit.corner.name
    run = run_stages(bench.kit, bench.cells, bench.cases, bench.runner, bench.folder, Path(arguments.models), bench.pending, bench.header, bench.netlist, progress=progress)

    # print the slew table, the error summaries and the bench's figures
    lines = [f"output slew against input slope at {corner}, ngspice and the Req baseline", format_slew_table(run.slew_rows), ""]
    lines += [f"the current-source models and the Req baseline against ngspice on {len(bench.cases)} stage cases at {corner}", summary_text(run), ""]
    lines += [f"left out: {line}" for line in run.left_out]
    lines += [f"failed point: {line}" for line in run.failures]
    solves = sorted(run.solve_seconds)
    if solves:
        lines.append(f"current-source solves: {len(solves)}, median {solves[len(solves) // 2]:.3f} s of CPU, longest {solves[-1]:.3f} s")
    lines.append(f"stages at {corner}: {run.seconds:.1f} s, reports in {bench.folder}")

    # a failed point leaves its figure without a value
    for name, model, figure in (("csm_delay_ratio", "csm", "stage_delay"), ("csm_slew_ratio", "csm", "far_slew"), ("baseline_delay_ratio", "baseline", "stage_delay")):
        if model == "csm" and run.failures:
            lines.append(f"{name} = failed ({len(run.failures)} points without a value)")
        else:
            lines.append(f"{name} = {worst_ratio(run.rows, figure, bench.error_pct, bench.error_ps, model):.4f}")
    write_summary(lines, bench.folder)
    return 0


def command_wires(arguments) -> int:
    bench = bench_setting(arguments)
    corner = bench.kit.corner.name
    run = run_wires(bench.kit, bench.cells, bench.cases, bench.runner, bench.folder, Path(arguments.models), bench.pending, bench.error_pct, bench.error_ps, bench.header, bench.netlist, progress=progress)

    # print the convergence, the error summaries and the bench's figures
    lines = [convergence_text(run), ""]
    lines += [f"the current-source models into the pi and Elmore reductions against ngspice on the full ladders of {len(bench.cases)} stage cases at {corner}", wire_summary_text(run), ""]
    lines += [f"left out: {line}" for line in run.left_out]
    lines += [f"failed point: {line}" for kind in run.failures for line in run.failures[kind]]
    lines.append(f"wires at {corner}: {run.seconds:.1f} s, reports in {bench.folder}; {GATED_CLASS} wires are held to the bound")

    # a failed point leaves its reduction's figures without a value
    for name, kind, figure in (("pi_delay_ratio", "pi", "stage_delay"), ("pi_slew_ratio", "pi", "far_slew"), ("elmore_delay_ratio", "elmore", "stage_delay")):
        if run.failures[kind]:
            lines.append(f"{name} = failed ({len(run.failures[kind])} points without a value)")
        else:
            lines.append(f"{name} = {gated_ratio(run, kind, figure, bench.error_pct, bench.error_ps):.4f}")
    write_summary(lines, bench.folder)
    return 0


def command_rings(arguments) -> int:
    bench = bench_setting(arguments, ring_cases_of)
    corner = bench.kit.corner.name
    own_liberty = Path(arguments.liberty) if arguments.liberty else load_config(OWN_LIBRARY_CONFIG).corner(corner).lib
    run = run_rings(bench.kit, bench.cells, bench.cases, bench.runner, bench.folder, Path(arguments.models), bench.pending, own_liberty, bench.header, bench.netlist, progress=progress)

    # print each ring, the error summaries and the bench's figures
    lines = [f"the rings from the current-source models against the whole rings in ngspice at {corner}"]
    lines += [ring_text(result, bench.error_pct, bench.error_ps) for result in run.results]
    lines += ["", f"OpenSTA times the SPEF with its default calculator, dmp_ceff_elmore, and with prima, each with {bench.kit.liberty.name}; 'zarc lib' is {own_liberty}"]
    if not current_waveforms(bench.kit.liberty):
        lines.append(f"{bench.kit.liberty.name} holds no output current tables, so prima falls back to the table calculator on every arc")
    lines += [sta_text(run, name) for name in run.timings]
    if run.rows:
        lines += ["", ring_summary_text(run), ""]
    lines += [f"left out: {line}" for line in run.left_out]
    lines += [f"failed ring: {line}" for line in run.failures]
    lines += [f"failed OpenSTA run: {line}" for line in run.sta_failures]
    lines.append(f"rings at {corner}: {run.seconds:.1f} s, reports in {bench.folder}")

    # a failed ring leaves both figures without a value, a failed OpenSTA run the median
    if run.failures:
        lines += [f"{name} = failed ({len(run.failures)} rings without a value)" for name in ("period_error_pct", "stage_delay_ratio")]
    else:
        lines.append(f"period_error_pct = {period_error(run):.4f}")
        lines.append(f"stage_delay_ratio = {stage_ratio(run, bench.error_pct, bench.error_ps):.4f}")
    if run.sta_failures or not run.timings:
        lines.append(f"sta_median_pct = failed ({len(run.sta_failures)} rings without OpenSTA's delays)")
    else:
        lines.append(f"sta_median_pct = {sta_median(run):.4f}")
    write_summary(lines, bench.folder)

    # the SDF and OpenSTA checks gate no row of their own, so a failed one fails the bench
    return 1 if run.sta_failures else 0


def command_playback(arguments) -> int:
    bench = bench_setting(arguments)
    corner = bench.kit.corner.name
    cases = bench.cases
    if arguments.one_case_per_edge:
        cases = edge_sample(cases, bench.cells, bench.kit)
        print(f"cases played back: {len(cases)} of {len(bench.cases)}, for each arc and output edge the first {SAMPLE_CLASS} case in name order, or a flip-flop's case of the largest upstream capacitance")
    run = run_playback(bench.kit, bench.cells, cases, bench.runner, bench.folder, Path(arguments.models), bench.pending, bench.header, bench.netlist, progress=progress)

    # print the error summaries, the times and the bench's figures
    lines = [f"the exported subcircuits played back in ngspice on {len(cases)} stage cases at {corner}"]
    if run.rows:
        lines += [playback_summary_text(run), ""]
    lines += [f"subcircuit: {path}" for path in run.exported.values()]
    lines += [f"receiver: {path}" for path in run.receivers.values()]
    lines += [f"left out: {line}" for line in run.left_out]
    lines += [f"failed point: {line}" for line in run.failures]
    if run.rows and not run.failures:
        lines.append(f"input slew at the subcircuit's pin: worst ratio {playback_ratio(run, 'input_slew', bench.error_pct, bench.error_ps):.4f} against ngspice")
    lines.append(time_text(run))
    lines.append(f"playback at {corner}: {run.seconds:.1f} s, reports in {bench.folder}")

    # a failed point leaves both figures without a value
    for name, figure in (("delay_ratio", "stage_delay"), ("slew_ratio", "far_slew")):
        if run.failures:
            lines.append(f"{name} = failed ({len(run.failures)} points without a value)")
        else:
            lines.append(f"{name} = {playback_ratio(run, figure, bench.error_pct, bench.error_ps):.4f}")
    try:
        lines.append(f"speed_ratio = {speed_ratio(run):.4f}")
    except BenchError as failure:
        lines.append(f"speed_ratio = failed ({failure})")
    write_summary(lines, bench.folder)
    return 0


def add_bench_arguments(parser, name: str, cases: str = "tests/cases/stages") -> None:
    """The options that the benches share; name is the bench's report folder, cases its default case folder."""
    parser.add_argument("--config", default="signoff/zarc.toml", help="signoff configuration whose kit and limits to use (default: signoff/zarc.toml)")
    parser.add_argument("--corner", default="tt", help="corner of the configuration (default: tt)")
    parser.add_argument("--cases", default=cases, help=f"folder of case files (default: {cases})")
    parser.add_argument("--report", default=f"build/report/{name}", help=f"folder of the reports, one sub-folder a corner (default: build/report/{name})")
    parser.add_argument("--models", default="build/csm", help="folder of the current-source models, one sub-folder a corner (default: build/csm)")
    parser.add_argument("--pending", default=str(PENDING_FILE), help="the pending list, which names every arc left out (default: signoff/pending)")
    parser.add_argument("--cells", nargs="*", help="run only the cases of these cells (default: every case)")
    parser.add_argument("--signoff", action="store_true", help="run as signoff's bench: take the corner, header and netlist from SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--build", default="build", help="build folder of the cache and runs (default: build)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="zarc", description="Cell and wire characterisation from ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="characterise cells into an NLDM Liberty file")
    lib.add_argument("--config", default="signoff/zarc_full.toml", help="signoff configuration whose cells, corners and library paths to build (default: signoff/zarc_full.toml)")
    lib.add_argument("--corner", help="one corner of the configuration (default: each of them)")
    lib.add_argument("--cells", nargs="*", help="some of the configuration's cells (default: all of them)")
    lib.add_argument("--pending", default=str(PENDING_FILE), help="the pending list, which names every part left out (default: signoff/pending)")
    lib.add_argument("--skip-left-out", action="store_true", help="characterise no cell that the pending list leaves out at a corner, as CI does (default: characterise it again and leave it out)")
    lib.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    lib.add_argument("--build", default="build", help="build folder of the cache and runs (default: build)")
    add_bench_arguments(commands.add_parser("stages", help="run the stage cases in ngspice and hold the Req baseline against them"), "stages")
    add_bench_arguments(commands.add_parser("wires", help="solve the current-source models into the pi and Elmore reductions of the stage cases' wires"), "wires")
    playback = commands.add_parser("playback", help="play the exported subcircuits back in ngspice on the stage cases")
    add_bench_arguments(playback, "playback")
    playback.add_argument("--one-case-per-edge", action="store_true", help=f"play back only one case for each arc and output edge: the first {SAMPLE_CLASS} case in name order, or a flip-flop's case of the largest upstream capacitance")
    rings = commands.add_parser("rings", help="predict the rings from the current-source models, run the whole rings in ngspice and time them in OpenSTA")
    add_bench_arguments(rings, "rings", "tests/cases/rings")
    rings.add_argument("--liberty", help=f"zarc's Liberty to time the rings with beside the kit's (default: the library of {OWN_LIBRARY_CONFIG} at the corner)")
    csm = commands.add_parser("csm", help="build the current-source model of every arc of the described cells")
    csm.add_argument("--config", default="signoff/zarc_full.toml", help="signoff configuration whose cells and corners to build (default: signoff/zarc_full.toml)")
    csm.add_argument("--corner", help="one corner of the configuration (default: each of them)")
    csm.add_argument("--cells", nargs="*", help="some cells (default: every cell of the configuration that cells.toml describes)")
    csm.add_argument("--models", default="build/csm", help="folder of the models, one sub-folder a corner (default: build/csm)")
    csm.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    csm.add_argument("--build", default="build", help="build folder of the cache and runs (default: build)")
    export = commands.add_parser("export", help="write each current-source model as an ngspice subcircuit with its table files")
    export.add_argument("--config", default="signoff/zarc_full.toml", help="signoff configuration whose cells and corners to export (default: signoff/zarc_full.toml)")
    export.add_argument("--corner", help="one corner of the configuration (default: each of them)")
    export.add_argument("--cells", nargs="*", help="some cells (default: every cell of the configuration that cells.toml describes)")
    export.add_argument("--models", default="build/csm", help="folder of the models, one sub-folder a corner (default: build/csm)")
    export.add_argument("--export", default="build/export", help="folder of the subcircuits and tables, one sub-folder a corner (default: build/export)")
    yosys = commands.add_parser("yosys", help="map a design onto a Liberty file in Yosys and check that only the library's cells remain")
    yosys.add_argument("--liberty", required=True, help="the Liberty file to map onto")
    yosys.add_argument("--design", default="tests/cases/yosys/ci_design.v", help="the Verilog design, read with -icells (default: tests/cases/yosys/ci_design.v)")
    yosys.add_argument("--top", help="the top module (default: the design file's name)")
    yosys.add_argument("--run", default="build/yosys", help="folder of the script, log and mapped netlist (default: build/yosys)")
    arguments = parser.parse_args(argv)

    commands_run = {"lib": command_lib, "stages": command_stages, "wires": command_wires, "rings": command_rings, "playback": command_playback, "export": command_export, "yosys": command_yosys, "csm": command_csm}
    try:
        return commands_run[arguments.command](arguments)
    except (ConfigError, PendingError, KitError, CellError, RunError, MeasureError, refine.TableError, CaseError, StageError, TableError, BaselineError, WireError, ReportError, BenchError, FitError, MiddleError, ModelError, SolveError, PredictionError, TimingError, ExportError, YosysError) as failure:
        print(f"zarc: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
