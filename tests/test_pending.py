"""The pending list, the configurations and what the build leaves out."""

import json
from dataclasses import replace
from pathlib import Path

import pytest

from zarc import cli
from zarc.cells import load_cells
from zarc.config import ConfigError, load_config
from zarc.liberty import refine
from zarc.liberty.refine import Miss
from zarc.pending import LeaveOutError, Pending, PendingError, Row, arc_key, cell_key, check_rows, parse_pending
from test_liberty import synthetic_cell_result

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
CELL = "sky130_fd_sc_hd__dlclkp_1"
ARC = "CLK_to_GCLK"

# the six cells of the product and the CI sample of the architecture's Sign-off section
PRODUCT = [f"sky130_fd_sc_hd__{name}" for name in ("dlclkp_1", "dlclkp_4", "sdlclkp_2", "dlxbn_1", "dfrtp_2", "dfxtp_4")]
SAMPLE = {
    "zarc": ({"tt"}, ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__dlxbn_1"]),
    "zarc_corners": ({"ss", "ff"}, ["sky130_fd_sc_hd__dlclkp_1"]),
}


@pytest.fixture(scope="module")
def configs():
    """Every configuration of signoff/, read with its locked limits."""
    paths = sorted(path for path in SIGNOFF.glob("*.toml") if not path.name.endswith(".limits.toml"))
    return {config.name: config for config in (load_config(path.relative_to(ROOT), ROOT) for path in paths)}


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def rows_of(*lines: str) -> list[Row]:
    return parse_pending("\n".join(lines) + "\n", "test")


# the committed list


def test_committed_rows_parse_and_hold(configs, cells):
    rows = Pending.read(SIGNOFF / "pending").rows
    print(f"{len(rows)} rows, configurations {', '.join(configs)}")
    problems = check_rows(rows, configs, cells)
    for problem in problems:
        print(problem)
    assert not problems


def test_configurations_build_the_sample(configs):
    for name, (corners, sample) in SAMPLE.items():
        config = configs[name]
        print(f"{name}: {list(config.cells)} at {[corner.name for corner in config.corners]}")
        assert list(config.cells) == sample
        assert {corner.name for corner in config.corners} == corners

        # the CI sample and make run never share a folder
        assert all(corner.lib.parent == Path("build/ci/liberty") for corner in config.corners)

    full = configs["zarc_full"]
    assert set(full.cells) == set(PRODUCT)
    assert set(load_cells()) <= set(PRODUCT)
    assert all(corner.lib.parent == Path("build/liberty") for corner in full.corners)


def test_every_stretch_row_is_printed_only(configs):
    stretch = {name for name, spec in configs["zarc"].specs.items() if spec.get("stretch")}
    print(sorted(stretch))
    assert stretch == {"baseline_stage_delay", "elmore_stage_delay", "sta_stage_delay_median"}


# garbled rows


@pytest.mark.parametrize(
    "line",
    [
        "zarc:spec:csm_stage_delay",
        "zarc:spec:csm_stage_delay   not built",
        "   zarc:spec:csm_stage_delay   not built yet",
        "zarc::csm_stage_delay   not built yet",
        "zarc:spec:csm_stage_delay!   not built yet",
    ],
    ids=["no_reason", "two_words", "indented", "empty_part", "odd_character"],
)
def test_garbled_row_fails(line):
    with pytest.raises(PendingError):
        print(rows_of(line))


def test_three_word_reason_is_enough():
    row = rows_of("zarc:spec:csm_stage_delay   not built yet")[0]
    assert (row.key, row.reason) == ("zarc:spec:csm_stage_delay", "not built yet")


def test_repeated_key_fails():
    with pytest.raises(PendingError, match="listed already"):
        rows_of("baseline:req   not built yet", "baseline:req   not built yet either")


def test_rows_count_lines_from_one_with_blank_lines():
    rows = rows_of("baseline:req   not built yet", "", "   ", "zarc:spec:csm_stage_delay   not built yet")
    print([(row.key, row.line) for row in rows])
    assert [row.line for row in rows] == [1, 4]


def test_repeated_key_names_both_lines():
    with pytest.raises(PendingError) as failure:
        rows_of("", "baseline:req   not built yet", "zarc:spec:csm_stage_delay   not built yet", "baseline:req   not built yet either")
    print(failure.value)
    assert str(failure.value) == "test:4: baseline:req is listed already on line 2"


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        Pending.read(tmp_path / "pending")


# forbidden rows


@pytest.mark.parametrize(
    "line",
    [
        f"zarc:arcs:{CELL}/tt/delay/CLK-GCLK/rise/between   3.1% over at one point",
        f"zarc:arcs:{CELL}/tt/slew/CLK-GCLK/fall   3.1% over at one point",
        "zarc:reference:tt   the median is 26% over the bound",
        "zarc:spec:baseline_stage_delay   not built yet here",
        "zarc:spec:no_such_row   not built yet here",
        "zarc_corners:spec:pi_stage_delay   not built yet here",
        f"zarc:liberty:{CELL}/tt/present   left out for now here",
        f"zarc:liberty:{CELL}/nocorner/present   left out with 3.1% error",
        f"zarc_corners:liberty:sky130_fd_sc_hd__dfxtp_4/ss/present   not characterised yet",
        f"liberty:{CELL}/tt/{ARC}   left out for now here",
        f"liberty:{CELL}/tt/GATE_to_GCLK   left out with 3.1% error",
        "liberty:sky130_fd_sc_hd__nocell_1/tt/A_to_Y   left out with 3.1% error",
        f"csm:{CELL}/tt/{ARC}   left out of the stages bench for now",
        f"csm:{CELL}/tt/GATE_to_GCLK   left out with 3.1% error",
        f"wires:{CELL}/ff/{ARC}   left out of the wires bench for now",
        f"wires:{CELL}/ff/GATE_to_GCLK   left out with 5.1% error",
    ],
    ids=[
        "delay_item",
        "slew_item",
        "kit_median",
        "stretch_row",
        "unknown_spec_row",
        "row_of_another_configuration",
        "described_cell_without_error",
        "unknown_corner",
        "cell_not_in_configuration",
        "arc_without_error",
        "unknown_arc",
        "unknown_cell",
        "csm_arc_without_error",
        "unknown_csm_arc",
        "wires_arc_without_error",
        "unknown_wires_arc",
    ],
)
def test_forbidden_row_fails(configs, cells, line):
    problems = check_rows(rows_of(line), configs, cells)
    print(problems)
    assert len(problems) == 1


def test_spec_row_of_a_built_bench_fails(configs, cells):
    rows = rows_of("zarc:spec:csm_stage_delay   not built yet here")
    unbuilt = dict(configs, zarc=replace(configs["zarc"], benches=()))
    assert check_rows(rows, unbuilt, cells) == []

    # once the stages bench is configured the row may no longer stand
    problems = check_rows(rows, configs, cells)
    print(problems)
    assert len(problems) == 1 and "bench stages" in problems[0]


def test_speed_row_of_a_built_bench_stands_with_its_measured_value(configs, cells):
    rows = rows_of("zarc:spec:playback_speed   not met: speed_ratio 0.88 against at least 3 in one run")
    problems = check_rows(rows, configs, cells)
    print(problems)
    assert problems == []


@pytest.mark.parametrize(
    "line",
    [
        "zarc:spec:playback_speed   not built yet, the playback is too slow",
        "zarc:spec:playback_speed   not met: the playback is too slow",
        "zarc:spec:playback_speed   not met: delay_ratio 0.88 against at least 3",
        "zarc:spec:csm_stage_delay   not met: csm_delay_ratio 1.2 against at most 1",
        "zarc:spec:playback_speed   not met: speed_ratio against at least 3 in one run",
        "zarc:spec:playback_speed   measured again, not met: speed_ratio 0.88 against at least 3",
    ],
    ids=["not_built", "no_value", "other_figure", "accuracy_row", "figure_without_value", "not_met_after_other_text"],
)
def test_unmet_row_of_a_built_bench_needs_a_speed_figure_and_its_value(configs, cells, line):
    problems = check_rows(rows_of(line), configs, cells)
    print(problems)
    assert len(problems) == 1 and "is built" in problems[0]


def test_left_out_rows_with_their_errors_pass(configs, cells):
    rows = rows_of(
        f"zarc:liberty:{CELL}/tt/present   left out: cell_rise misses by 3.1% at one centre",
        f"liberty:{CELL}/ss/{ARC}   left out: fall_transition misses by 2.4 ps at one centre",
        f"zarc:arcs:{CELL}/tt/capacitance/CLK   charge over swing is not simulated yet",
        f"csm:{CELL}/tt/{ARC}   left out: far-end slew misses by 6.1% on one case",
        f"csm:{CELL}/{ARC}   the whole model is not built yet",
        f"wires:{CELL}/ff/{ARC}   left out: far-end slew through the pi misses by 5.1% on one case",
        f"playback:{CELL}/tt/{ARC}   left out: the playback's stage delay misses by 5.2% on one case",
    )
    assert check_rows(rows, configs, cells) == []


@pytest.mark.parametrize(
    "line, problem",
    [
        (f"playback:{CELL}/tt/{ARC}   left out: the playback misses on one case", "must give its measured error"),
        (f"playback:{CELL}/tt/D_to_Q   left out: the playback misses by 5.2% on one case", "has no arc D_to_Q"),
        (f"playback:{CELL}/{ARC}   left out: the playback misses by 5.2% on one case", "a playback row is playback:CELL/CORNER/ARC"),
    ],
    ids=["no error", "unknown arc", "no corner"],
)
def test_garbled_playback_rows_fail(configs, cells, line, problem):
    problems = check_rows(rows_of(line), configs, cells)
    assert len(problems) == 1 and problem in problems[0]


def test_error_without_its_unit_fails(configs, cells):
    rows = rows_of(f"zarc:liberty:{CELL}/tt/present   left out: cell_rise misses by 3.1 at one centre")
    assert len(check_rows(rows, configs, cells)) == 1


# leaving out


def test_left_out_arc_missing_from_the_list_fails():
    pending = Pending(rows_of("baseline:req   not built yet"))
    with pytest.raises(LeaveOutError, match=arc_key(CELL, "tt", ARC)):
        pending.leave_out([arc_key(CELL, "tt", ARC), cell_key("zarc", CELL, "tt")], f"{CELL} {ARC}", "cell_rise +3.10%")


def test_leave_out_takes_the_first_listed_key_in_both_orders():
    arc_row = f"liberty:{CELL}/tt/{ARC}   left out: cell_rise misses by 3.1%"
    cell_row = f"zarc:liberty:{CELL}/tt/present   left out: cell_rise misses by 3.1%"
    keys = [arc_key(CELL, "tt", ARC), cell_key("zarc", CELL, "tt")]
    for lines in ((arc_row, cell_row), (cell_row, arc_row)):
        pending = Pending(rows_of(*lines))
        assert pending.leave_out(keys, "arc", "miss").key == keys[0]
        assert pending.leave_out(keys[::-1], "arc", "miss").key == keys[1]


def test_star_stands_for_any_corner_and_nothing_else():
    pending = Pending(rows_of(f"zarc_full:liberty:{CELL}/*/present   not characterised yet"))
    assert pending.find(cell_key("zarc_full", CELL, "ff"))
    assert not pending.find(cell_key("zarc", CELL, "ff"))
    assert not pending.find(cell_key("zarc_full", "sky130_fd_sc_hd__dlclkp_4", "ff"))


# configurations


def test_configuration_with_a_foreign_corner_fails(tmp_path):
    (tmp_path / "test.limits.toml").write_text('kind = "models"\nkit = "sky130hd"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.7\ntemp = 25\nlib = ["build/x.lib"]\n[limits]\n')
    (tmp_path / "test.toml").write_text('include = "test.limits.toml"\nname = "test"\n[library]\ncells = ["a"]\n')
    with pytest.raises(ConfigError, match="1.7"):
        load_config("test.toml", tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ConfigError, match="does not exist"):
        load_config("nothing.toml", tmp_path)


# the build follows the list


def project_copy(tmp_path: Path, pending: str, kit: str = "sky130hd") -> Path:
    """A project folder with a one-cell configuration at tt and a pending list."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "test.limits.toml").write_text(
        f'kind = "models"\nkit = "{kit}"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
        'lib = ["build/liberty/zarc_tt_025C_1v80.lib"]\n[limits]\narc_error_pct = 5\narc_error_ps = 2\n'
    )
    (tmp_path / "signoff" / "test.toml").write_text(f'include = "signoff/test.limits.toml"\nname = "test"\n[library]\ncells = ["{CELL}", "sky130_fd_sc_hd__dfrtp_2"]\n')
    (tmp_path / "signoff" / "pending").write_text(pending)
    return tmp_path


def result_with(passed: bool):
    """A synthetic dlclkp_1 result whose centre values read back its tables."""
    result = synthetic_cell_result(passed)
    arc = result.arcs[0]
    for _, _, slew, load in refine.centres(arc.slews, arc.loads):
        arc.values[(slew, load)] = {name: refine.bilinear(arc.slews, arc.loads, table, slew, load) for name, table in arc.tables.items()}
    return result


def build(monkeypatch, folder: Path, result) -> tuple[int, Path]:
    monkeypatch.chdir(folder)
    monkeypatch.setattr(cli, "characterise", lambda kit, cells, runner, progress: ([result], {}))
    code = cli.main(["lib", "--config", "signoff/test.toml", "--build", "build"])
    return code, folder / "build" / "liberty" / "zarc_tt_025C_1v80.lib"


NOT_BUILT = "test:liberty:sky130_fd_sc_hd__dfrtp_2/tt/present   not characterised yet\n"


def test_build_writes_a_passing_cell(tmp_path, monkeypatch):
    code, library = build(monkeypatch, project_copy(tmp_path, NOT_BUILT), result_with(passed=True))
    assert code == 0
    assert f'cell ("{CELL}")' in library.read_text()


def test_build_fails_on_an_unlisted_miss(tmp_path, monkeypatch, capsys):
    folder = project_copy(tmp_path, NOT_BUILT)
    library = folder / "build" / "liberty" / "zarc_tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("an older library")

    code, library = build(monkeypatch, folder, result_with(passed=False))
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert "cell_rise +10.00%" in captured.err
    assert not library.exists()
    assert json.loads(library.with_suffix(".json").read_text())["unlisted_misses"]


def test_build_leaves_out_a_listed_arc(tmp_path, monkeypatch):
    pending = NOT_BUILT + f"liberty:{CELL}/tt/{ARC}   left out: cell_rise misses by 10% at one centre\n"
    result = result_with(passed=False)
    result = replace(result, arcs=[result.arcs[0], replace(result.arcs[0], arc=replace(result.arcs[0].arc, related_pin="GATE"), misses=[])])
    code, library = build(monkeypatch, project_copy(tmp_path, pending), result)
    text = library.read_text()
    assert code == 0
    assert f'cell ("{CELL}")' in text
    assert 'related_pin : "GATE"' in text and 'related_pin : "CLK"' not in text


def test_build_fails_when_every_arc_is_left_out(tmp_path, monkeypatch, capsys):
    pending = NOT_BUILT + f"liberty:{CELL}/tt/{ARC}   left out: cell_rise misses by 10% at one centre\n"
    code, library = build(monkeypatch, project_copy(tmp_path, pending), result_with(passed=False))
    assert code == 1
    assert "every arc is left out" in capsys.readouterr().err
    assert not library.exists()


@pytest.mark.parametrize("passed", [False, True], ids=["tables_miss", "kit_median_misses"])
def test_build_leaves_out_a_listed_cell(tmp_path, monkeypatch, passed):
    pending = NOT_BUILT + f"test:liberty:{CELL}/tt/present   left out: cell_rise misses by 10% at one centre\n"
    code, library = build(monkeypatch, project_copy(tmp_path, pending), result_with(passed=passed))
    assert code == 0
    assert f'cell ("{CELL}")' not in library.read_text()


def test_build_skipping_left_out_cells_characterises_none_of_them(tmp_path, monkeypatch, capsys):
    pending = NOT_BUILT + f"test:liberty:{CELL}/tt/present   left out: the kit median misses\n"
    monkeypatch.chdir(project_copy(tmp_path, pending))
    characterised = []
    monkeypatch.setattr(cli, "characterise", lambda kit, cells, runner, progress: (characterised.extend(cells), ([], {}))[1])
    code = cli.main(["lib", "--config", "signoff/test.toml", "--build", "build", "--skip-left-out"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert characterised == []
    assert [line for line in output.splitlines() if CELL in line] == [f"{CELL}: not characterised at tt, as test:liberty:{CELL}/tt/present leaves it out (left out: the kit median misses)"]
    assert "cell (" not in (tmp_path / "build" / "liberty" / "zarc_tt_025C_1v80.lib").read_text()


def test_build_without_skipping_characterises_a_left_out_cell_again(tmp_path, monkeypatch):
    pending = NOT_BUILT + f"test:liberty:{CELL}/tt/present   left out: the kit median misses\n"
    monkeypatch.chdir(project_copy(tmp_path, pending))
    characterised = []
    result = result_with(passed=True)
    monkeypatch.setattr(cli, "characterise", lambda kit, cells, runner, progress: (characterised.extend(cell.name for cell in cells), ([result], {}))[1])
    assert cli.main(["lib", "--config", "signoff/test.toml", "--build", "build"]) == 0
    assert characterised == [CELL]


def test_build_fails_on_an_unlisted_cell_it_cannot_build(tmp_path, monkeypatch, capsys):
    code, library = build(monkeypatch, project_copy(tmp_path, "baseline:req   not built yet\n"), result_with(passed=True))
    assert code == 1
    assert "test:liberty:sky130_fd_sc_hd__dfrtp_2/tt/present" in capsys.readouterr().err


def test_build_refuses_an_unknown_kit(tmp_path, monkeypatch, capsys):
    code, _ = build(monkeypatch, project_copy(tmp_path, NOT_BUILT, kit="nokit"), result_with(passed=True))
    assert code == 1
    assert "nokit" in capsys.readouterr().err


def test_build_refuses_a_cell_outside_its_configuration(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project_copy(tmp_path, NOT_BUILT))
    assert cli.main(["lib", "--config", "signoff/test.toml", "--cells", "sky130_fd_sc_hd__nocell_1"]) == 1
    assert "sky130_fd_sc_hd__nocell_1" in capsys.readouterr().err
