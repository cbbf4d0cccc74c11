"""Run the tests' long decks ahead of them."""

import json
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

from zarc.runner import Deck, RunError, Runner

EARLY_NICENESS = 10


def main(build: str, listing: str) -> None:
    decks = [Deck(**entry) for entry in json.loads(Path(listing).read_text())]
    started = time.monotonic()

    def report(message: str) -> None:
        print(f"{time.monotonic() - started:6.1f} s {message}", flush=True)

    # yield to the tests, which wait on these runs only when they have nothing else to do
    os.nice(EARLY_NICENESS)

    # The runner takes every deck's lock before it starts any, so that a test waits
    # for these decks instead of running them too. It starts the decks of most points
    # first, so with one count for all it starts them in the order the tests ask for them.
    most = max(deck.points for deck in decks)
    jobs = len(os.sched_getaffinity(0))
    report(f"early runs: {len(decks)} decks on {jobs} cores")

    runner = Runner(build, jobs=jobs, progress=report)
    try:
        runner.run_many([replace(deck, points=most) for deck in decks])
    except RunError as failure:
        # the test that reads a failed deck runs it again and fails on it
        report(f"early runs: {failure}")
    report(f"early runs: {runner.ran} decks ran here")


if __name__ == "__main__":
    main(*sys.argv[1:])
