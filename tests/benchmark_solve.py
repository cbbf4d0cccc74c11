"""Timing of the stage solver on one edge."""

import os
import statistics
import time

import numpy as np

from test_csm_solve import VDD, two_stage
from zarc.csm.solve import GROUND, INPUT, Event, Varying, Waveform, solve

BUDGET = 0.1  # s per solve
SOLVES = 20

# samples of the input edge, about as many as a far-end waveform keeps once thinned
SAMPLES = 50


def main() -> None:
    # pin the process to one core of those it may use
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})

    # build two 57 by 57 tables, a 16-segment ladder and a receiver, with voltage-dependent capacitances
    network = two_stage(receiver=True)
    receiver = len(network.names) - 1
    breakpoints = np.array([0.0, 0.45, 0.9, 1.35, 1.8])
    network.varying = [
        Varying(0, INPUT, 0, breakpoints, 1e-15 * np.array([0.4, 0.9, 0.3, 0.7, 0.5])),
        Varying(1, 0, 1, breakpoints, 1e-15 * np.array([0.8, 0.2, 0.6, 0.1, 0.9])),
        Varying(receiver, GROUND, receiver, breakpoints, 1e-15 * np.array([2.0, 3.5, 1.0, 2.5, 3.0])),
    ]

    # sample a smooth rising edge of about 50 ps
    time_points = np.concatenate([[0.0], np.linspace(10e-12, 110e-12, SAMPLES - 2), [2e-9]])
    waveform = Waveform(time_points, VDD / (1 + np.exp(-(time_points - 60e-12) / 10e-12)))
    events = [Event(receiver, share * VDD, 1) for share in (0.2, 0.5, 0.8)]

    # guess the levels before the rising input: the internal node high, the wire low
    guess = np.zeros(receiver + 1)
    guess[0] = VDD

    # time the solves
    seconds = []
    for _ in range(SOLVES):
        began = time.process_time()
        result = solve(network, waveform, guess, 2e-9, events)
        seconds.append(time.process_time() - began)

    median = statistics.median(seconds)
    crossings = ", ".join(f"{share}% {times[0] * 1e12:.3f} ps" for share, times in zip((20, 50, 80), result.crossings))
    print(f"{len(network.names)} nodes, {SAMPLES} input samples, core {core}, {SOLVES} solves of one rising edge")
    print(f"receiver crossings: {crossings}")
    print(
        f"median {median * 1e3:.1f} ms of CPU per solve (fastest {min(seconds) * 1e3:.1f} ms), "
        f"{len(result.solution.ts) - 1} steps, {result.evaluations} RHS evaluations, budget {BUDGET * 1e3:.0f} ms: "
        f"{'within' if median <= BUDGET else 'over'} budget"
    )


if __name__ == "__main__":
    main()
