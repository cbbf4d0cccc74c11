"""Yosys mapping check tests."""

import json
import shutil
from pathlib import Path

import pytest

import zarc.yosys
from zarc.yosys import LOG_NAME, NETLIST_NAME, YosysError, check_log, check_netlist, library_cells, map_design, read_netlist, report_mapping

CASES = Path(__file__).resolve().parent / "cases" / "yosys"
DESIGN = CASES / "ci_design.v"
LIBRARY = CASES / "three_cells.lib"
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_4"
LATCH = "sky130_fd_sc_hd__dlxbn_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
CELLS = {FLIP_FLOP, LATCH, CLOCK_GATE}

# a latch written as a process, which Yosys maps with its "Latch inferred" warning
INFERRED_LATCH = """module inferred_latch (input gate_n, input d, output reg q);
    always @*
        if (!gate_n)
            q = d;
endmodule
"""


def netlist_with(*kinds: str) -> dict:
    """A netlist of one module whose cells have the given types, beside one library black box."""
    cells = {f"cell{number}": {"type": kind, "connections": {}} for number, kind in enumerate(kinds)}
    return {"modules": {"ci_design": {"cells": cells}, FLIP_FLOP: {"attributes": {"blackbox": "1"}, "cells": {}}}}


def fake_yosys(folder: Path, body: str) -> Path:
    """A folder holding a yosys program that runs body as a shell script."""
    folder.mkdir()
    program = folder / "yosys"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return folder


def test_ci_design_maps_onto_the_three_cells(tmp_path, capsys):
    print("map the CI design onto the three-cell test library")
    status = report_mapping(LIBRARY, DESIGN, tmp_path / "run")
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert f"yosys: mapping {DESIGN} onto {LIBRARY}" in output
    assert "yosys: 10 cells" in output

    # four plain and four gated flip-flops, the latch and the clock gate
    counts = map_design(LIBRARY, DESIGN, tmp_path / "run")
    print(f"counts: {counts}")
    assert counts == {FLIP_FLOP: 8, CLOCK_GATE: 1, LATCH: 1}

    # the clock gate's output clocks the four flip-flops of the enabled register
    cells = read_netlist(tmp_path / "run" / NETLIST_NAME)["modules"]["ci_design"]["cells"].values()
    gated_clock = next(cell["connections"]["GCLK"] for cell in cells if cell["type"] == CLOCK_GATE)
    print(f"gated clock: net {gated_clock}")
    assert sum(cell["connections"]["CLK"] == gated_clock for cell in cells if cell["type"] == FLIP_FLOP) == 4


def test_ci_latch_maps_onto_a_library_without_flip_flops(tmp_path):
    print("map the CI latch onto the test library without its flip-flop")
    library = tmp_path / "two_cells.lib"
    text = LIBRARY.read_text()
    start = text.index(f'cell ("{FLIP_FLOP}")')
    depth, end = 0, start
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            end = position + 1
            break
    library.write_text(text[:start] + text[end:])
    assert FLIP_FLOP not in library_cells(library)
    assert map_design(library, DESIGN.with_name("ci_latch.v"), tmp_path / "run") == {LATCH: 1}
    with pytest.raises(YosysError):
        map_design(library, DESIGN, tmp_path / "whole")


def test_library_cells_are_read_from_the_cell_groups():
    print(f"read the cell names of {LIBRARY.name}")
    assert library_cells(LIBRARY) == CELLS


def test_foreign_cell_fails():
    print("check a netlist holding a cell that the library does not define")
    with pytest.raises(YosysError, match=r"mapped\.json: cell cell1 of module ci_design is sky130_fd_sc_hd__inv_1, which the library does not define") as failure:
        check_netlist(netlist_with(FLIP_FLOP, "sky130_fd_sc_hd__inv_1"), CELLS, "mapped.json")
    print(failure.value)


def test_unmapped_flip_flop_fails(tmp_path):
    print("check a netlist file holding an unmapped $_DFF_P_")
    path = tmp_path / NETLIST_NAME
    path.write_text(json.dumps(netlist_with(LATCH, "$_DFF_P_")))
    with pytest.raises(YosysError, match=r"cell cell1 of module ci_design is the unmapped internal cell \$_DFF_P_") as failure:
        check_netlist(read_netlist(path), CELLS, str(path))
    print(failure.value)


def test_library_cells_pass_the_netlist_check():
    print("check a netlist of library cells only, beside the library's black boxes")
    assert check_netlist(netlist_with(FLIP_FLOP, FLIP_FLOP, LATCH), CELLS, "mapped.json") == {FLIP_FLOP: 2, LATCH: 1}


@pytest.mark.parametrize(
    ("netlist", "message"),
    [
        ({"modules": {}}, "holds no cell"),
        ({"modules": {"ci_design": {}}}, "module ci_design has no cells list"),
        ({"modules": {"ci_design": {"cells": {"flop": {"connections": {}}}}}}, "cell flop of module ci_design has no type"),
    ],
    ids=["no_cell", "no_cells_list", "no_type"],
)
def test_empty_or_garbled_netlist_fails(netlist, message):
    print(f"check a netlist that fails with: {message}")
    with pytest.raises(YosysError, match=message):
        check_netlist(netlist, CELLS, "mapped.json")


@pytest.mark.parametrize(
    ("text", "message"),
    [(None, "cannot be read"), ('{"modules": {', "cannot be read"), ("[]", "has no modules"), ('{"creator": "Yosys"}', "has no modules")],
    ids=["missing", "cut_short", "list", "no_modules"],
)
def test_unreadable_netlist_fails(tmp_path, text, message):
    print(f"read a netlist file that fails with: {message}")
    path = tmp_path / NETLIST_NAME
    if text is not None:
        path.write_text(text)
    with pytest.raises(YosysError, match=message) as failure:
        read_netlist(path)
    print(failure.value)


def test_missing_library_fails(tmp_path):
    print("map onto a Liberty file that does not exist")
    with pytest.raises(YosysError, match=r"nokit\.lib: no such Liberty file") as failure:
        map_design(tmp_path / "nokit.lib", DESIGN, tmp_path / "run")
    print(failure.value)


def test_library_without_cell_groups_fails(tmp_path):
    print("map onto a Liberty file with no cell group")
    library = tmp_path / "empty.lib"
    library.write_text('library ("empty") {\n    time_unit : "1ns";\n}\n')
    with pytest.raises(YosysError, match=r"empty\.lib: no cell group found"):
        map_design(library, DESIGN, tmp_path / "run")


def test_inferred_latch_warning_fails(tmp_path):
    print("map a design that infers a latch from a process")
    design = tmp_path / "inferred_latch.v"
    design.write_text(INFERRED_LATCH)
    with pytest.raises(YosysError, match=rf"{LOG_NAME}:\d+: Warning: Latch inferred for signal") as failure:
        map_design(LIBRARY, design, tmp_path / "run")
    print(failure.value)


@pytest.mark.parametrize(
    ("text", "number"),
    [
        ("1. Executing PROC pass.\nFound and reported 0 problems.\nWarning: Replacing memory \\m with list of registers.\n", 3),
        ("1. Executing DFFLIBMAP pass.\nERROR: FF top.q (type $_DFF_PN0_) cannot be legalized\n", 2),
    ],
    ids=["warning", "error"],
)
def test_log_line_fails_with_its_number(text, number):
    print(f"check a log text whose line {number} fails")
    with pytest.raises(YosysError, match=rf"^yosys\.log:{number}: ") as failure:
        check_log(text, "yosys.log")
    print(failure.value)


def test_clean_log_passes():
    print("check a log text with neither a warning nor an error")
    check_log("11. Executing CHECK pass (checking for obvious problems).\nFound and reported 0 problems.\n", "yosys.log")


def test_missing_design_fails_on_the_exit_status(tmp_path):
    print("map a design file that does not exist, so that yosys exits with an error")
    with pytest.raises(YosysError, match=rf"exited with 1; .*{LOG_NAME}:\d+: ERROR: File `\.\./nodesign\.v' not found") as failure:
        map_design(LIBRARY, tmp_path / "nodesign.v", tmp_path / "run")
    print(failure.value)


def test_yosys_missing_from_path_fails(tmp_path, monkeypatch):
    print("map with an empty folder as PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(YosysError, match="yosys is not on PATH"):
        map_design(LIBRARY, DESIGN, tmp_path / "run")


def test_yosys_past_its_time_limit_fails(tmp_path, monkeypatch):
    print("map with a yosys that outlasts a 0.5 s limit")
    sleep = shutil.which("sleep")
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", f"exec {sleep} 10")))
    monkeypatch.setattr(zarc.yosys, "TIMEOUT_SECONDS", 0.5)
    with pytest.raises(YosysError, match="did not end within 0.5 s"):
        map_design(LIBRARY, DESIGN, tmp_path / "run")


def test_yosys_that_writes_no_netlist_fails(tmp_path, monkeypatch):
    print("map with a yosys that exits 0 with an empty log and no netlist")
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", f": > {LOG_NAME}")))
    with pytest.raises(YosysError, match="the mapped netlist cannot be read") as failure:
        map_design(LIBRARY, DESIGN, tmp_path / "run")
    print(failure.value)
