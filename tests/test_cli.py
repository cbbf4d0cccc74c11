"""The command line, with nothing simulated."""

from pathlib import Path

from zarc import cli
from zarc.bench.playback import PlaybackRun, edge_sample
from zarc.cases.stages import load_cases
from zarc.cells import load_cells
from zarc.kit import load_kit
from test_pending import CELL, NOT_BUILT, project_copy, result_with

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stages"


def played_back(monkeypatch, tmp_path, *options: str) -> list[str]:
    """The names of the cases that `zarc playback` hands to run_playback."""
    given = []

    def stand_in(*arguments, **keywords):
        given.extend(case.name for case in arguments[2])
        return PlaybackRun(failures=["nothing is simulated in this test"])

    # run from the project's root, writing only into the test's folder
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cli, "run_playback", stand_in)
    report = tmp_path / "report"
    (report / "tt").mkdir(parents=True)
    code = cli.main(["playback", "--report", str(report), "--models", str(tmp_path / "csm"), "--build", str(tmp_path / "build"), *options])
    print(f"zarc playback {' '.join(options)}: exit {code}, {len(given)} cases")
    return given


def test_playback_plays_back_every_case(monkeypatch, tmp_path):
    names = [case.name for case in load_cases(CASES, load_cells())]
    given = played_back(monkeypatch, tmp_path)
    assert given == names, f"{len(given)} of {len(names)} cases played back"


def test_playback_of_one_case_per_edge_plays_back_the_edge_sample(monkeypatch, tmp_path):
    cells = load_cells()
    sample = edge_sample(load_cases(CASES, cells), cells, load_kit("sky130hd", "tt"))
    given = played_back(monkeypatch, tmp_path, "--one-case-per-edge")
    assert len(given) == 9, f"{len(given)} cases played back"
    assert given == [case.name for case in sample]


def test_skipping_left_out_cells_characterises_a_cell_that_the_list_does_not_name(tmp_path, monkeypatch, capsys):
    # the pending list names only dfrtp_2
    monkeypatch.chdir(project_copy(tmp_path, NOT_BUILT))
    characterised = []
    result = result_with(passed=True)
    monkeypatch.setattr(cli, "characterise", lambda kit, cells, runner, progress: (characterised.extend(cell.name for cell in cells), ([result], {}))[1])

    code = cli.main(["lib", "--config", "signoff/test.toml", "--build", "build", "--skip-left-out"])
    print(capsys.readouterr().out)
    assert code == 0
    assert characterised == [CELL]
    assert f'cell ("{CELL}")' in (tmp_path / "build" / "liberty" / "zarc_tt_025C_1v80.lib").read_text()
