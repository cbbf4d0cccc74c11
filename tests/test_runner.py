"""ngspice runner tests."""

import concurrent.futures
import fcntl
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np
import pytest

import zarc.runner
from zarc.measure import crossing
from zarc.runner import LOG_NAME, Deck, Runner, RunError, deck_key, run_timed, table_folder, without_analysis

CASES = Path(__file__).resolve().parent / "cases"
RC_DECK = (CASES / "runner_rc.sp").read_text()
INVERTER_DECK = (CASES / "runner_inverter.sp").read_text()
VDD = 1.8


def rc_deck(old: str = "", new: str = "") -> str:
    """The RC deck, with its first line old replaced by new."""
    if not old:
        return RC_DECK
    assert old in RC_DECK, f"{old!r} is not in runner_rc.sp"
    return RC_DECK.replace(old, new, 1)


def done_markers(build: Path) -> list[Path]:
    return sorted((build / "cache").glob("*/done"))


def same_plots(first, second) -> bool:
    """True when two plot lists hold the same names, traces and values."""
    if len(first) != len(second):
        return False
    for one, other in zip(first, second):
        if (one.name, one.variables) != (other.name, other.variables):
            return False
        for trace, values in one.data.items():
            if not np.array_equal(values, other.data[trace]):
                return False
    return True


@pytest.mark.parametrize(
    ("old", "new", "reason"),
    [
        ("c1 out 0 1p", "c1 out 0 1p\nm1 out in 0 0 nomodel w=1u l=1u", "ngspice exited with 1"),
        ("write ${raw}", "let broken = (1 +\nwrite ${raw}", "syntax error"),
        ("write ${raw} v(in) v(out)", "write ${raw} v(in) v(out)\nquit 3", "ngspice exited with 3"),
    ],
    ids=["undefined_model", "control_syntax_error", "exit_code_3"],
)
def test_failed_run_raises_and_is_not_cached(tmp_path, old, new, reason):
    build = tmp_path / "build"
    messages = []
    runner = Runner(build=build, jobs=1, progress=messages.append)
    deck = Deck("failing", rc_deck(old, new))
    log = build.resolve() / "runs" / deck_key(deck) / LOG_NAME

    # run twice; the second run must run ngspice again
    for attempt in (1, 2):
        print(f"attempt {attempt}")
        with pytest.raises(RunError) as failure:
            runner.run_many([deck])
        message = str(failure.value)
        assert "deck failing" in message
        assert str(log) in message
        assert reason in message
        assert messages[-1] == "runner: 1 decks, 0 from the cache, 1 to run"
        assert log.is_file()
        log.unlink()

    assert runner.ran == 0
    assert not done_markers(build)


@pytest.mark.parametrize(
    "line",
    [
        ".meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
        ".measure tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
        ".MEAS tran peak max v(out)",
    ],
    ids=["meas", "measure", "meas_upper_case"],
)
def test_measure_line_is_refused(tmp_path, line):
    build = tmp_path / "build"
    runner = Runner(build=build, jobs=1)
    deck = Deck("measuring", rc_deck("c1 out 0 1p", f"c1 out 0 1p\n{line}"))

    with pytest.raises(RunError, match=r"deck measuring has a \.meas line"):
        runner.run_many([deck])
    assert runner.ran == 0
    assert not (build / "runs").exists()


@pytest.mark.parametrize(
    ("old", "new", "reason"),
    [
        (".option seed=1 itl1=100 itl4=50", ".option itl1=100 itl4=50", "lacks '.option seed=1'"),
        (".option seed=1 itl1=100 itl4=50", ".option seed=2 itl1=100 itl4=50", "lacks '.option seed=1'"),
        ("set num_threads=1\n", "", "lacks 'set num_threads=1'"),
        ("set num_threads=1\n", "set num_threads=2\n", "lacks 'set num_threads=1'"),
        (".option seed=1 itl1=100 itl4=50", ".option seed=1 itl4=50", "lacks '.option itl1'"),
        (".option seed=1 itl1=100 itl4=50", ".option seed=1 itl1=100", "lacks '.option itl4'"),
        ("write ${raw} v(in) v(out)", "write out.raw v(in) v(out)", "writes no raw file"),
    ],
    ids=["no_seed", "seed_2", "no_num_threads", "num_threads_2", "no_itl1", "no_itl4", "no_raw"],
)
def test_deck_breaking_a_rule_is_refused(tmp_path, old, new, reason):
    build = tmp_path / "build"
    runner = Runner(build=build, jobs=1)
    deck = Deck("unruly", rc_deck(old, new))

    with pytest.raises(RunError, match=f"deck unruly {reason}"):
        runner.run_many([deck])
    assert runner.ran == 0
    assert not (build / "runs").exists()


def test_editing_an_included_file_changes_the_key(tmp_path):
    include = tmp_path / "load.sp"
    include.write_text("cextra out 0 1p\n")
    deck = Deck("including", rc_deck("c1 out 0 1p", f'c1 out 0 1p\n.include "{include}"'))
    first = deck_key(deck, tmp_path)
    assert deck_key(deck, tmp_path) == first

    # edit the include, keeping its size
    include.write_text("cextra out 0 2p\n")
    assert deck_key(deck, tmp_path) != first


def test_edit_within_one_clock_tick_changes_the_key(tmp_path):
    include = tmp_path / "load.sp"
    include.write_text("cextra out 0 1p\n")
    written = include.stat()
    deck = Deck("including", rc_deck("c1 out 0 1p", f'c1 out 0 1p\n.include "{include}"'))
    first = deck_key(deck, tmp_path)

    # A file system with coarse timestamps gives two writes within one tick the same
    # mtime; restoring the mtime makes that case certain.
    # edit the include, keeping its size and its mtime
    include.write_text("cextra out 0 2p\n")
    os.utime(include, ns=(written.st_atime_ns, written.st_mtime_ns))
    assert include.stat().st_mtime_ns == written.st_mtime_ns
    assert deck_key(deck, tmp_path) != first


def test_editing_a_table_file_changes_the_key(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("* table\n2\n2\n0 1\n0 1\n0 0\n0 1\n")
    model = f'.model table_model table2d (offset=0.0 gain=1 order=2 file="{table}")'
    deck = Deck("table", rc_deck("c1 out 0 1p", f"c1 out 0 1p\n{model}"))
    first = deck_key(deck, tmp_path)
    assert deck_key(deck, tmp_path) == first

    # edit the table, keeping its size
    table.write_text("* table\n2\n2\n0 1\n0 1\n0 0\n0 2\n")
    assert deck_key(deck, tmp_path) != first


def test_editing_a_nested_include_changes_the_key(tmp_path):
    outer = tmp_path / "outer.sp"
    inner = tmp_path / "inner.sp"
    outer.write_text('.include "inner.sp"\n')
    inner.write_text("cextra out 0 1p\n")
    deck = Deck("nested", rc_deck("c1 out 0 1p", f'c1 out 0 1p\n.include "{outer}"'))
    first = deck_key(deck, tmp_path)
    assert deck_key(deck, tmp_path) == first

    # edit the inner file, keeping its size
    inner.write_text("cextra out 0 2p\n")
    assert deck_key(deck, tmp_path) != first


def test_relative_file_name_is_refused(tmp_path):
    (tmp_path / "inner.sp").write_text("cextra out 0 1p\n")
    deck = Deck("relative", rc_deck("c1 out 0 1p", 'c1 out 0 1p\n.include "inner.sp"'))
    with pytest.raises(RunError, match="relative name"):
        deck_key(deck, tmp_path)


def test_missing_included_file_fails(tmp_path):
    missing = tmp_path / "missing.sp"
    deck = Deck("missing", rc_deck("c1 out 0 1p", f'c1 out 0 1p\n.include "{missing}"'))

    with pytest.raises(RunError, match="which does not exist"):
        deck_key(deck, tmp_path)


LOOKUP_SUBCIRCUIT = """.subckt lookup x y out
a1 %vd(x 0) %vd(y 0) %id(0 out) lookup_table
.model lookup_table table2d (offset=0 gain=1 order=2 file="lookup.table")
.ends
"""
# Corners in mA at (x, y) = (0, 0), (1, 0), (0, 1), (1, 1), read at x = 0.25, y = 0.6,
# where the bilinear value is 0.75 * 0.4 * a + 0.25 * 0.4 * b + 0.75 * 0.6 * c + 0.25 * 0.6 * d.
FIRST_CORNERS, FIRST_VOLTS = (1, 2, 3, 5), 0.3 + 0.2 + 1.35 + 0.75
SECOND_CORNERS, SECOND_VOLTS = (6, 8, 7, 10), 1.8 + 0.8 + 3.15 + 1.5


def lookup_table(corners: tuple[int, int, int, int]) -> str:
    """A 2 by 2 table2D file of corners in mA; table2D reads the x points, the y points, then one row over x for each y."""
    low_low, high_low, low_high, high_high = corners
    return f"* lookup\n2\n2\n0 1\n0 1\n{low_low}e-3 {high_low}e-3\n{low_high}e-3 {high_high}e-3\n"


def write_lookup(folder: Path, corners: tuple[int, int, int, int]) -> Path:
    """A subcircuit whose table2D names its table without a folder, the table beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lookup.table").write_text(lookup_table(corners))
    (folder / "lookup.sp").write_text(LOOKUP_SUBCIRCUIT)
    return folder / "lookup.sp"


def lookup_deck(name: str, *subcircuits: Path) -> Deck:
    """The RC deck with its input driven by the table's current into 1k, so v(in) in V is that current in mA."""
    includes = "".join(f'.include "{subcircuit}"\n' for subcircuit in subcircuits)
    return Deck(name, rc_deck("vin in 0 pwl(0 0 1n 0 1.1n 1)", f"{includes}vx x 0 0.25\nvy y 0 0.6\nx1 x y in lookup\nrload in 0 1k"))


def test_deck_reads_the_table_beside_its_subcircuit(tmp_path):
    subcircuit = write_lookup(tmp_path / "first", FIRST_CORNERS)
    runner = Runner(tmp_path / "build", jobs=1, progress=lambda message: None)

    # run the deck
    print(f"running a deck that includes {subcircuit.name} from {subcircuit.parent.name}")
    volts = runner.run(lookup_deck("first", subcircuit)).plots[0].trace("v(in)")[-1]
    print(f"v(in) {volts:.6f} V, by hand {FIRST_VOLTS:.6f} V")
    assert volts == pytest.approx(FIRST_VOLTS, rel=1e-6)


def test_deck_reads_the_table_of_the_copy_it_includes(tmp_path):
    first = write_lookup(tmp_path / "first", FIRST_CORNERS)

    # copy the subcircuit and its table, then change the copy's values
    second_folder = tmp_path / "second"
    second_folder.mkdir()
    second = Path(shutil.copy(first, second_folder))
    table = Path(shutil.copy(first.parent / "lookup.table", second_folder))
    table.write_text(lookup_table(SECOND_CORNERS))

    # run a deck on each
    print("running a deck on the first subcircuit and one on its copy")
    runner = Runner(tmp_path / "build", jobs=1, progress=lambda message: None)
    results = runner.run_many([lookup_deck("first", first), lookup_deck("second", second)])
    volts = [result.plots[0].trace("v(in)")[-1] for result in results]
    print(f"v(in) {volts[0]:.6f} V and {volts[1]:.6f} V, by hand {FIRST_VOLTS:.6f} V and {SECOND_VOLTS:.6f} V")
    assert volts == pytest.approx([FIRST_VOLTS, SECOND_VOLTS], rel=1e-6)


def test_tables_named_without_a_folder_in_two_folders_are_refused(tmp_path):
    first = write_lookup(tmp_path / "first", FIRST_CORNERS)
    second = write_lookup(tmp_path / "second", SECOND_CORNERS)
    build = tmp_path / "build"
    runner = Runner(build, jobs=1, progress=lambda message: None)

    print("running a deck that includes subcircuits from two folders")
    with pytest.raises(RunError, match="one folder only") as failure:
        runner.run(lookup_deck("both", first, second))
    print(failure.value)
    assert runner.ran == 0
    assert not (build / "runs").exists()


def test_caller_s_ngspice_input_dir_does_not_hide_the_table_beside_the_subcircuit(tmp_path, monkeypatch):
    subcircuit = write_lookup(tmp_path / "first", FIRST_CORNERS)
    decoy = write_lookup(tmp_path / "decoy", SECOND_CORNERS)
    monkeypatch.setenv("NGSPICE_INPUT_DIR", str(decoy.parent))

    # run the deck
    print(f"running with NGSPICE_INPUT_DIR set to {decoy.parent.name}")
    runner = Runner(tmp_path / "build", jobs=1, progress=lambda message: None)
    volts = runner.run(lookup_deck("first", subcircuit)).plots[0].trace("v(in)")[-1]
    print(f"v(in) {volts:.6f} V, by hand {FIRST_VOLTS:.6f} V beside the subcircuit, {SECOND_VOLTS:.6f} V in the decoy")
    assert volts == pytest.approx(FIRST_VOLTS, rel=1e-6)


def test_missing_table_beside_the_subcircuit_fails(tmp_path):
    subcircuit = write_lookup(tmp_path / "first", FIRST_CORNERS)
    (subcircuit.parent / "lookup.table").unlink()
    runner = Runner(tmp_path / "build", jobs=1, progress=lambda message: None)

    print("running a deck whose table is missing")
    with pytest.raises(RunError, match="which does not exist") as failure:
        runner.run(lookup_deck("missing", subcircuit))
    print(failure.value)
    assert runner.ran == 0


def test_deck_without_tables_has_no_table_folder():
    folder = table_folder(rc_deck())
    print(f"table folder of the RC deck: {folder}")
    assert folder is None


def test_cached_result_does_not_run_ngspice(tmp_path, monkeypatch):
    build = tmp_path / "build"
    deck = Deck("rc", rc_deck())

    # run with the real ngspice
    print("first run")
    first = Runner(build=build, jobs=1).run(deck)
    assert not first.cached
    assert len(first.plots) == 1

    # put an ngspice that fails first on PATH
    fake = tmp_path / "fake"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("ngspice") == str(script)

    # run again from the cache
    print("second run")
    runner = Runner(build=build, jobs=1)
    second = runner.run(deck)
    assert second.cached
    assert second.key == first.key
    assert runner.ran == 0
    assert same_plots(first.plots, second.plots)

    # run an uncached deck on the failing ngspice
    print("uncached run")
    other = Deck("rc_2k", rc_deck("r1 in out 1k", "r1 in out 2k"))
    with pytest.raises(RunError, match="deck rc_2k .*ngspice exited with 1"):
        runner.run(other)


def test_deck_given_twice_runs_once(tmp_path):
    runner = Runner(build=tmp_path / "build", jobs=2)
    first, second = runner.run_many([Deck("rc", rc_deck()), Deck("rc again", rc_deck())])
    assert runner.ran == 1
    assert first.key == second.key
    assert same_plots(first.plots, second.plots)


def test_unreadable_cached_result_fails(tmp_path):
    build = tmp_path / "build"
    deck = Deck("rc", rc_deck())
    first = Runner(build=build, jobs=1).run(deck)

    # damage the cached raw file
    raw = first.folder / zarc.runner.RAW_NAME
    raw.write_bytes(raw.read_bytes()[:100])
    with pytest.raises(RunError, match="cached result .* cannot be read"):
        Runner(build=build, jobs=1).run(deck)


@pytest.mark.parametrize(
    ("old", "new", "writes", "reason"),
    [
        ("", "", 2, "1 plots written where 2 were expected"),
        ("write ${raw} v(in) v(out)", "set appendwrite\nwrite ${raw} v(in) v(out)\nwrite ${raw} v(in) v(out)", 1,
         "2 plots written where 1 were expected"),
    ],
    ids=["fewer", "more"],
)
def test_wrong_plot_count_raises(tmp_path, old, new, writes, reason):
    build = tmp_path / "build"
    runner = Runner(build=build, jobs=1)
    deck = Deck("counted", rc_deck(old, new), writes=writes)

    with pytest.raises(RunError, match=f"deck counted .*{reason}"):
        runner.run(deck)
    assert runner.ran == 0
    assert not done_markers(build)


def test_fifty_points_load_the_models_once(tmp_path):
    loads = [1 + 2 * number for number in range(50)]
    points = "\n".join(
        f"alter cload = {load}f\ntran 1p 1n\nwrite ${{raw}} v(in) v(out)" for load in loads
    )
    text = Template(INVERTER_DECK).safe_substitute(
        PDK_ROOT=os.environ["PDK_ROOT"], count=len(loads), points=points
    )
    deck = Deck("inverter", text, points=len(loads), writes=len(loads))

    # run the deck
    print(f"running {len(loads)} points in one deck")
    started = time.monotonic()
    runner = Runner(build=tmp_path / "build", jobs=1, progress=print)
    result = runner.run(deck)
    print(f"ran in {time.monotonic() - started:.1f} s")
    assert runner.ran == 1
    assert len(result.plots) == len(loads)

    # measure the delays
    print("measuring delays")
    level = VDD / 2
    delays = []
    for plot in result.plots:
        time_axis = plot.trace("time")
        input_time = crossing(time_axis, plot.trace("v(in)"), level, "rise")
        output_time = crossing(time_axis, plot.trace("v(out)"), level, "fall", after=input_time)
        delays.append(output_time - input_time)
    print(f"delays from {delays[0] * 1e12:.1f} ps to {delays[-1] * 1e12:.1f} ps")
    assert np.all(np.diff(delays) > 0)


def test_watchdog_stop_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(zarc.runner, "WATCHDOG_BASE_SECONDS", 1)
    monkeypatch.setattr(zarc.runner, "WATCHDOG_SECONDS_PER_POINT", 0)
    build = tmp_path / "build"
    runner = Runner(build=build, jobs=1)
    deck = Deck("endless", rc_deck("tran 10p 5n", "tran 1p 1 0 1p"))
    log = build.resolve() / "runs" / deck_key(deck) / LOG_NAME

    # run until the watchdog stops it
    started = time.monotonic()
    with pytest.raises(RunError, match="deck endless .*stopped by the watchdog"):
        runner.run(deck)
    assert time.monotonic() - started < 30
    assert "watchdog: stopped after 1 s" in log.read_text()
    assert runner.ran == 0
    assert not done_markers(build)


def test_runner_accepts_any_executor(tmp_path):
    decks = [
        Deck("rc_1k", rc_deck()),
        Deck("rc_2k", rc_deck("r1 in out 1k", "r1 in out 2k")),
    ]
    with concurrent.futures.ThreadPoolExecutor(2) as executor:
        runner = Runner(build=tmp_path / "build", jobs=2, executor=executor)
        results = runner.run_many(decks)

        # check the executor stays open
        assert executor.submit(sum, [1, 2]).result() == 3

    assert runner.ran == 2
    assert [result.deck.name for result in results] == ["rc_1k", "rc_2k"]
    assert not any(result.cached for result in results)

    # check the slower RC ends lower
    final = [result.plots[0].trace("v(out)")[-1] for result in results]
    assert final[0] > final[1]


def test_build_folder_copy_keeps_the_key(tmp_path):
    root = tmp_path.resolve()
    first_build = root / "first" / "build"
    first_build.mkdir(parents=True)
    (first_build / "load.sp").write_text("cextra out 0 1p\n")

    # copy the build folder to another place
    second_build = root / "second" / "build"
    shutil.copytree(first_build, second_build)
    first = Deck("including", rc_deck("c1 out 0 1p", f'c1 out 0 1p\n.include "{first_build / "load.sp"}"'))
    second = Deck("including", rc_deck("c1 out 0 1p", f'c1 out 0 1p\n.include "{second_build / "load.sp"}"'))

    # hash each deck relative to its build folder
    first_key = deck_key(first, root, build=first_build)
    second_key = deck_key(second, root, build=second_build)
    assert first_key == second_key, f"keys {first_key} and {second_key} of the same deck in two build folders"

    # hash without the build folder
    first_plain, second_plain = deck_key(first, root), deck_key(second, root)
    assert first_plain != second_plain, f"key {first_plain} for both absolute paths"

    # edit the copied include, keeping its size
    (second_build / "load.sp").write_text("cextra out 0 2p\n")
    edited = deck_key(second, root, build=second_build)
    assert edited != first_key, f"key {edited} after the include changed"


def hold_lock(build: Path, deck: Deck):
    """The deck's lock, held as a runner in another process would hold it."""
    locks = build / "locks"
    locks.mkdir(parents=True)
    holder = open(locks / f"{deck_key(deck, build=build.resolve())}.lock", "w")
    fcntl.flock(holder, fcntl.LOCK_EX)
    return holder


def test_deck_that_another_runner_holds_runs_once(tmp_path):
    build = tmp_path / "build"
    deck = Deck("rc", rc_deck())
    holder = hold_lock(build, deck)
    waiting = Runner(build=build, jobs=1)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        future = pool.submit(waiting.run, deck)
        time.sleep(1.0)
        print("the second runner waits while the lock is held")
        assert not future.done()

        # leave the holder's result in the cache, then let go
        elsewhere = Runner(build=tmp_path / "elsewhere", jobs=1).run(deck)
        shutil.copytree(elsewhere.folder, build / "cache" / elsewhere.key)
        holder.close()
        second = future.result()
    print(f"second runner ran {waiting.ran} decks")
    assert waiting.ran == 0 and second.cached and second.key == elsewhere.key
    assert same_plots(elsewhere.plots, second.plots)


def test_deck_that_another_runner_left_unrun_runs_here(tmp_path):
    build = tmp_path / "build"
    deck = Deck("rc", rc_deck())

    # let go of the lock without a result, as a process that stopped would
    holder = hold_lock(build, deck)
    runner = Runner(build=build, jobs=1)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        future = pool.submit(runner.run, deck)
        time.sleep(1.0)
        holder.close()
        result = future.result()
    assert runner.ran == 1 and not result.cached


def test_a_finished_deck_lets_go_of_its_lock_while_the_others_run(tmp_path):
    build = tmp_path / "build"
    quick = Deck("rc", rc_deck())
    slow = Deck("rc_after_a_pause", rc_deck("tran 10p 5n", "shell sleep 3\ntran 10p 5n"))
    runner = Runner(build=build, jobs=2, progress=print)
    done = build / "cache" / deck_key(quick, build=build.resolve()) / "done"
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        future = pool.submit(runner.run_many, [slow, quick])

        # wait for the quick deck, at most 200 looks
        for _ in range(200):
            if done.is_file():
                break
            time.sleep(0.05)
        assert done.is_file(), "the quick deck never reached the cache"
        assert not future.done(), "the paused deck ended first, so nothing is decided"

        # A pool worker forked while the lock files were open would keep their locks
        # until the whole batch ends, and two runners that share a build and take
        # their decks in opposite orders would then wait on each other for ever.
        with open(build / "locks" / f"{done.parent.name}.lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            print("the quick deck's lock is free while the paused deck still runs")
        future.result()



BUSY_SECOND = "import time\nbegun = time.process_time()\nwhile time.process_time() - begun < 1.0:\n    pass\n"


@pytest.mark.parametrize(
    ("command", "low", "high"),
    [(["sleep", "1"], 0.0, 0.1), ([sys.executable, "-c", BUSY_SECOND], 0.8, 1.2)],
    ids=["sleeping", "computing"],
)
def test_timer_charges_cpu_time_and_not_waiting(tmp_path, command, low, high):
    began = time.monotonic()
    done = run_timed(command, tmp_path, tmp_path / "log", 30, dict(os.environ))
    print(f"{command[0]}: {done.cpu_seconds:.3f} s of CPU in {time.monotonic() - began:.3f} s")
    assert done.code == 0 and not done.stopped
    assert low <= done.cpu_seconds < high


def test_timer_stops_a_run_past_its_limit(tmp_path):
    done = run_timed(["sleep", "10"], tmp_path, tmp_path / "log", 0.5, dict(os.environ))
    print(done)
    assert done.stopped and done.code != 0


def test_deck_cpu_time_against_the_operating_system_s_count_of_its_children(tmp_path):
    # one run in a thread of this process, so this process's reaped children are that ngspice alone
    deck = Deck("rc_long", rc_deck("tran 10p 5n", "tran 1p 100n 0 1p"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(1) as executor:
        (result,) = Runner(build=tmp_path / "build", jobs=1, executor=executor).run_many([deck])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"runner {result.cpu_seconds:.3f} s, children of this process {children:.3f} s")
    assert children > 0.2
    assert result.cpu_seconds == pytest.approx(children, rel=0.2)


def test_fresh_run_neither_reads_nor_writes_the_cache(tmp_path):
    build = tmp_path / "build"
    runner = Runner(build=build, jobs=2)
    deck = Deck("rc", rc_deck())
    cached = runner.run(deck)
    assert cached.cpu_seconds is not None and len(done_markers(build)) == 1

    # run fresh twice; each runs ngspice and leaves the cache as it was
    for attempt in (1, 2):
        (fresh,) = runner.run_many([deck], fresh=True)
        print(f"fresh run {attempt}: {fresh.cpu_seconds:.3f} s of CPU in {fresh.folder}")
        assert not fresh.cached and fresh.cpu_seconds > 0
        assert fresh.folder.parent == build.resolve() / "runs" / "fresh"
        assert same_plots(fresh.plots, cached.plots)
    assert runner.ran == 3
    assert len(done_markers(build)) == 1
    assert runner.run(deck).cached and runner.run(deck).cpu_seconds is None


def test_deck_without_analysis_reads_its_circuit_and_runs_nothing(tmp_path):
    runner = Runner(build=tmp_path / "build", jobs=2)
    deck = Deck("rc_long", rc_deck("tran 10p 5n", "tran 1p 100n 0 1p"))
    bare = without_analysis(deck)
    print(bare.text)
    assert "tran" not in bare.text and "write" not in bare.text and "quit 0\n.endc" in bare.text
    assert bare.writes == 0 and bare.name == "rc_long.without_analysis"
    full, load = runner.run_many([deck, bare], fresh=True)
    print(f"with analysis {full.cpu_seconds:.3f} s, without {load.cpu_seconds:.3f} s")
    assert load.plots == [] and load.cpu_seconds < full.cpu_seconds / 2


def test_deck_without_an_analysis_to_remove_fails():
    with pytest.raises(RunError, match="no analysis in a control block"):
        without_analysis(Deck("bare", rc_deck("tran 10p 5n", "echo nothing")))
    with pytest.raises(RunError, match="no analysis in a control block"):
        without_analysis(Deck("no control", "* title\nr1 a 0 1k\n.tran 1p 1n\n.end\n"))


def test_importing_zarc_gives_numpy_one_thread_unless_told_otherwise():
    command = [sys.executable, "-c", "import zarc, os; print(os.environ['OPENBLAS_NUM_THREADS'], os.environ['OMP_NUM_THREADS'])"]
    unset = {name: value for name, value in os.environ.items() if name not in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")}
    found = subprocess.run(command, capture_output=True, text=True, env=unset, check=True).stdout.split()
    told = subprocess.run(command, capture_output=True, text=True, env=dict(unset, OPENBLAS_NUM_THREADS="3"), check=True).stdout.split()
    print(f"unset: {found}, told 3: {told}")
    assert found == ["1", "1"]
    assert told == ["3", "1"]
