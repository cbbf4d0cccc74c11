"""zarc command line."""

import argparse
import json
import sys
from pathlib import Path

from zarc.cells import CellError, load_cells
from zarc.kit import KitError, load_kit
from zarc.liberty import refine
from zarc.liberty.characterise import characterise
from zarc.liberty.writer import library_name, write_liberty
from zarc.measure import MeasureError
from zarc.runner import Runner, RunError

DEFAULT_CELLS = ("sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlclkp_4")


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


def command_lib(arguments) -> int:
    kit = load_kit(arguments.kit, arguments.corner)
    thresholds = kit.thresholds()
    all_cells = load_cells()
    names = arguments.cells or list(DEFAULT_CELLS)
    unknown = [name for name in names if name not in all_cells]
    if unknown:
        raise CellError(f"cells.toml does not describe {', '.join(unknown)}")
    cells = [all_cells[name] for name in names]

    runner = Runner(arguments.build, jobs=arguments.jobs, progress=progress)
    results, summary = characterise(kit, cells, runner, progress=progress)

    passed = [result for result in results if result.passed]
    output = Path(arguments.build) / "liberty"
    output.mkdir(parents=True, exist_ok=True)
    liberty_path = output / f"{library_name(kit)}.lib"
    liberty_path.write_text(write_liberty(kit, thresholds, passed, "zarc lib (src/zarc/liberty/writer.py)"))

    report = {
        "library": str(liberty_path),
        "corner": kit.corner.name,
        "summary": summary,
        "cells": {
            result.cell.name: {
                "written": result.passed,
                "arcs": {arc.arc.name: arc_report(arc) for arc in result.arcs},
                "capacitance_pf": {pin: {"rise": round(rise, 6), "fall": round(fall, 6)} for pin, (rise, fall) in result.capacitance.items()},
                "leakage_nw": [{"state": state, "value": round(power, 5)} for state, power in result.leakage],
            }
            for result in results
        },
    }
    report_path = output / f"{library_name(kit)}.json"
    report_path.write_text(json.dumps(report, indent=1) + "\n")

    for result in results:
        status = "written" if result.passed else "left out: a table misses its centre check"
        print(f"{result.cell.name}: {status}")
    print(f"characterisation: {summary['seconds']} s, {summary['points']} points in {summary['decks']} decks, {summary['points_per_model_load']} points per model load")
    print(f"wrote {liberty_path} and {report_path}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="zarc", description="Cell and wire characterisation from ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="characterise cells into an NLDM Liberty file")
    lib.add_argument("--kit", default="sky130hd")
    lib.add_argument("--corner", default="tt")
    lib.add_argument("--cells", nargs="*", help="cells of cells.toml (default: the clock gates)")
    lib.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    lib.add_argument("--build", default="build", help="build folder, with the cache (default: build)")
    arguments = parser.parse_args(argv)

    try:
        return command_lib(arguments)
    except (KitError, CellError, RunError, MeasureError, refine.TableError) as failure:
        print(f"zarc: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
