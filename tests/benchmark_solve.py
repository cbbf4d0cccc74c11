"""Timing of the stage solver on one edge."""

import os
import statistics
import time

import numpy as np

from test_csm_solve import VDD, ramp, two_stage
from zarc.csm.solve import Event, solve

BUDGET = 0.1  # s per solve
SOLVES = 20


def main() -> None:
    # pin the process to one core of those it may use
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})

    # build two 57 by 57 tables, a 16-segment ladder and a receiver
    network = two_stage(receiver=True)
    receiver = len(network.names) - 1
    waveform = ramp(10e-12, 50e-12, True)
    events = [Event(receiver, share * VDD, 1) for share in (0.2, 0.5, 0.8)]

    # guess the levels before the rising input: the internal node high, the wire low
    guess = np.zeros(receiver + 1)
    guess[0] = VDD

    # time the solves
    seconds = []
    for _ in range(SOLVES):
        began = time.perf_counter()
        result = solve(network, waveform, guess, 2e-9, events)
        seconds.append(time.perf_counter() - began)

    median = statistics.median(seconds)
    crossings = ", ".join(f"{share}% {times[0] * 1e12:.3f} ps" for share, times in zip((20, 50, 80), result.crossings))
    print(f"{len(network.names)} nodes, core {core}, {SOLVES} solves of one rising edge")
    print(f"receiver crossings: {crossings}")
    print(
        f"median {median * 1e3:.1f} ms per solve (fastest {min(seconds) * 1e3:.1f} ms), "
        f"{result.evaluations} RHS evaluations, budget {BUDGET * 1e3:.0f} ms: "
        f"{'within' if median <= BUDGET else 'over'} budget"
    )


if __name__ == "__main__":
    main()
