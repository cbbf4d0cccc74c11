"""Shared build and early runs of the tests."""

import dataclasses
import fcntl
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from zarc.runner import Deck, Runner, deck_key

TESTS = Path(__file__).parent
EARLY_RUNS = TESTS / "early_runs.py"
SOURCE = TESTS.parent / "src"

# the early runs take their decks' locks once they have read and hashed them, and end
# soon after their last deck
STARTING_SECONDS = 30
ENDING_SECONDS = 10


@pytest.fixture(scope="session")
def shared_build(tmp_path_factory) -> Path:
    """One build folder for the session, whose cache the ngspice tests share."""
    return tmp_path_factory.mktemp("shared") / "build"


@pytest.fixture(scope="session")
def shared_runner(shared_build, early_runs) -> Runner:
    """A runner on the shared build with a worker for each core, once the early runs hold their decks' locks."""
    runner = Runner(shared_build)
    if early_runs is not None:
        process, last = early_runs
        if wait_for_lock(process, runner, last, STARTING_SECONDS):
            print("early runs: holding the locks of their decks")
        else:
            print(f"early runs: {'ended' if process.poll() is not None else 'holding no lock yet'}")
    return runner


def pytest_collection_modifyitems(items):
    """Run the modules that list early decks after the others, so that the others run while those decks do."""
    items.sort(key=lambda item: hasattr(getattr(item, "module", None), "EARLY_DECKS"))


def early_decks(items, build: Path) -> list[Deck]:
    """The long decks of the selected tests, in the order the tests ask for them.

    A test module lists them in EARLY_DECKS, a dict from the name of a fixture or
    test to a function of the shared build folder that returns its decks.
    """
    wanted = {}
    for item in items:
        module = getattr(item, "module", None)
        for name, function in getattr(module, "EARLY_DECKS", {}).items():
            if name in item.fixturenames or name == item.originalname:
                wanted.setdefault((module.__name__, name), function)

    # build each list once, a deck given twice once
    decks: dict[str, Deck] = {}
    for (module_name, name), function in wanted.items():
        try:
            built = function(build)
        except Exception as failure:
            # the test that builds these decks meets the same error and fails on it
            print(f"early runs: {module_name} {name} gives no decks: {failure}")
            continue
        for deck in built:
            decks.setdefault(deck.text, deck)
    return list(decks.values())


def wait_for_lock(process: subprocess.Popen, runner: Runner, deck: Deck, seconds: float) -> bool:
    """Wait until another process holds the deck's lock, as long as it runs and at most for the given time."""
    path = runner.locks / f"{deck_key(deck, build=runner.build)}.lock"
    ending = time.monotonic() + seconds
    while process.poll() is None and time.monotonic() < ending:
        if path.is_file():
            with open(path, "a") as handle:
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    return True
        time.sleep(0.05)
    return False


@pytest.fixture(scope="session", autouse=True)
def early_runs(request, shared_build):
    """Run the selected tests' long decks into the shared build on every core, in a process of their own, while the tests go on.

    They take the locks of all their decks at the start, so a test that asks the
    shared build for such a deck finds it in the cache or waits on its lock. No
    test depends on these runs: a deck that failed there, or that they have not
    locked yet, runs in the test that asks for it.
    """
    decks = early_decks(request.session.items, shared_build)
    if not decks:
        yield None
        return

    # start the runs in their own process group
    shared_build.mkdir(parents=True, exist_ok=True)
    listing = shared_build / "early_decks.json"
    listing.write_text(json.dumps([dataclasses.asdict(deck) for deck in decks]))
    log = shared_build / "early_runs.log"
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(SOURCE), os.environ.get("PYTHONPATH")])))
    with open(log, "w") as output:
        process = subprocess.Popen(
            [sys.executable, str(EARLY_RUNS), str(shared_build), str(listing)],
            stdout=output,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            env=environment,
            start_new_session=True,
        )
    print(f"early runs: {len(decks)} decks started, log {log}")
    yield process, decks[-1]

    # let the runs end, or stop those that no test waited for, as after a failure under -x
    try:
        process.wait(timeout=ENDING_SECONDS)
    except subprocess.TimeoutExpired:
        print("early runs: stopping the decks no test asked for")
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def modelled_tt_arcs():
    """The kit at tt and every arc of signoff/zarc_full.toml's cells that has a current-source model."""
    from argparse import Namespace

    from zarc.cli import modelled_arcs

    ((kit, arcs),) = modelled_arcs(Namespace(config="signoff/zarc_full.toml", corner="tt", cells=None))
    return kit, arcs


def tt_model_decks(build: Path) -> list[Deck]:
    """The decks of every modelled arc's build at tt, for a module's EARLY_DECKS."""
    from zarc.csm.build import build_decks

    kit, arcs = modelled_tt_arcs()
    return build_decks(kit, list(arcs.values()), build / "netlists" / kit.corner.name)[1]


@pytest.fixture(scope="session")
def tt_models(shared_runner, tmp_path_factory):
    """Every modelled arc's current-source model at tt, built once for the session; model_of(cell, arc) loads one."""
    from zarc.csm.build import build_models, model_path
    from zarc.csm.clocked import load_model

    folder = tmp_path_factory.mktemp("tt_models")
    kit, arcs = modelled_tt_arcs()
    build_models(kit, list(arcs.values()), shared_runner, folder)
    loaded = {}

    def model_of(cell: str, arc: str):
        if (cell, arc) not in loaded:
            loaded[(cell, arc)] = load_model(model_path(folder, kit.corner.name, cell, arcs[(cell, arc)][1]))
        return loaded[(cell, arc)]

    return model_of
