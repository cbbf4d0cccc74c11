"""NLDM characterisation of a corner."""

import time
from dataclasses import dataclass, field

import numpy as np

from zarc.cells import Arc, Cell
from zarc.kit import Kit, KitArc, read_cell_size, read_kit_arc
from zarc.liberty import figures, refine, stimulus
from zarc.runner import Deck, Runner
from zarc.stimulus import Point, schedule

MAX_ROUNDS = 8


@dataclass
class ArcResult:
    cell: Cell
    arc: Arc
    kit_arc: KitArc
    slews: list[float]
    loads: list[float]
    tables: dict[str, np.ndarray] = field(default_factory=dict)
    misses: list[refine.Miss] = field(default_factory=list)
    values: dict[tuple[float, float], dict[str, float]] = field(default_factory=dict)
    rounds: int = 0
    points: int = 0

    @property
    def passed(self) -> bool:
        return not self.misses


@dataclass
class CellResult:
    cell: Cell
    area: float
    arcs: list[ArcResult]
    capacitance: dict[str, tuple[float, float]]
    leakage: list[tuple[dict[str, int], float]]

    @property
    def passed(self) -> bool:
        return all(arc.passed for arc in self.arcs)


class ArcRefiner:
    """Grid, centre checks and refinement of one arc's four tables."""

    def __init__(self, kit: Kit, cell: Cell, arc: Arc):
        kit_arc = read_kit_arc(kit, cell.name, arc.pin, arc.related_pin)
        self.result = ArcResult(cell, arc, kit_arc, list(kit_arc.input_slews), list(kit_arc.loads))
        self.values = self.result.values
        self.done = False

    def needed(self) -> list[Point]:
        """Grid and centre points not simulated yet."""
        wanted = [(slew, load) for slew in self.result.slews for load in self.result.loads]
        wanted += [(slew, load) for _, _, slew, load in refine.centres(self.result.slews, self.result.loads)]
        return [Point(slew, load) for slew, load in dict.fromkeys(wanted) if (slew, load) not in self.values]

    def accept(self, point: Point, found: dict[str, float]) -> None:
        """Keep the slowest side state's figures at a point; an edge-triggered arc's two output edges come from runs of their own."""
        kept = self.values.setdefault((point.slew, point.load), {})
        for name, value in found.items():
            kept[name] = max(value, kept.get(name, value))

    def refine(self, may_grow: bool) -> bool:
        """Check every centre; returns True where the index grew."""
        result = self.result
        result.rounds += 1
        result.tables = {
            name: np.array([[self.values[(slew, load)][name] for load in result.loads] for slew in result.slews]) for name in figures.TABLES
        }
        result.misses = refine.find_misses(result.slews, result.loads, result.tables, self.values)
        result.points = len(self.values)
        if not result.misses:
            self.done = True
            return False
        new_slews, new_loads = refine.choose_splits(result.slews, result.loads, result.tables, result.misses)
        if not may_grow or not (new_slews or new_loads):
            self.done = True
            return False
        result.slews = sorted(result.slews + new_slews)
        result.loads = sorted(result.loads + new_loads)
        return True


@dataclass
class Batch:
    """Decks of one round with what each plot of them stands for."""

    decks: list[Deck] = field(default_factory=list)
    owners: list[tuple] = field(default_factory=list)


def characterise(kit: Kit, cells: list[Cell], runner: Runner, progress=print) -> tuple[list[CellResult], dict]:
    """Tables, capacitance and leakage of each cell at the kit's corner."""
    thresholds = kit.thresholds()
    vdd = kit.corner.vdd
    started = time.monotonic()
    refiners = {cell.name: [ArcRefiner(kit, cell, arc) for arc in cell.arcs] for cell in cells}

    # capacitance and leakage decks run with the first round, at the middle slew and least load
    static_batch = Batch()
    for cell in cells:
        kit_arc = refiners[cell.name][0].result.kit_arc
        slew = kit_arc.input_slews[len(kit_arc.input_slews) // 2]
        deck, times = stimulus.capacitance_deck(kit, cell, slew, kit_arc.loads[0], thresholds)
        static_batch.decks.append(deck)
        static_batch.owners.append(("capacitance", cell, times))
        states = cell.states()
        static_batch.decks.append(stimulus.leakage_deck(kit, cell, states))
        static_batch.owners.append(("leakage", cell, states))

    capacitance: dict[str, dict] = {}
    leakage: dict[str, list] = {}
    loads_served = []
    for round_number in range(1, MAX_ROUNDS + 1):
        batch = Batch()
        for cell_refiners in refiners.values():
            for refiner in cell_refiners:
                if refiner.done:
                    continue
                points = refiner.needed()
                result = refiner.result
                if result.arc.clocked:
                    for output_edge in ("rise", "fall"):
                        decks = stimulus.clocked_arc_decks(kit, result.cell, result.arc, output_edge, points, thresholds, f"round{round_number}")
                        for first, deck in zip(range(0, len(points), stimulus.POINTS_PER_DECK), decks):
                            batch.decks.append(deck)
                            batch.owners.append(("clocked", refiner, points[first : first + stimulus.POINTS_PER_DECK], output_edge))
                    continue
                for number, side_state in enumerate(result.arc.side_states):
                    tag = f"round{round_number}.side{number}"
                    decks = stimulus.arc_decks(kit, result.cell, result.arc, side_state, points, thresholds, tag)
                    for first, deck in zip(range(0, len(points), stimulus.POINTS_PER_DECK), decks):
                        batch.decks.append(deck)
                        batch.owners.append(("arc", refiner, points[first : first + stimulus.POINTS_PER_DECK]))
        if round_number == 1:
            batch.decks += static_batch.decks
            batch.owners += static_batch.owners
        if not batch.decks:
            break
        progress(f"characterise: round {round_number}, {len(batch.decks)} decks")

        results = runner.run_many(batch.decks)
        for owner, outcome in zip(batch.owners, results):
            loads_served.append(outcome.deck.points)
            kind = owner[0]
            if kind == "arc":
                refiner, points = owner[1], owner[2]
                for point, plot in zip(points, outcome.plots):
                    what = f"{refiner.result.cell.name} {refiner.result.arc.name} slew {point.slew:g} ns load {point.load:g} pF"
                    times = schedule(point, thresholds)
                    refiner.accept(point, figures.arc_figures(plot, refiner.result.arc, times, thresholds, vdd, what))
            elif kind == "clocked":
                refiner, points, output_edge = owner[1], owner[2], owner[3]
                for point, plot in zip(points, outcome.plots):
                    what = f"{refiner.result.cell.name} {refiner.result.arc.name} slew {point.slew:g} ns load {point.load:g} pF"
                    times = stimulus.clock_schedule(point, thresholds, refiner.result.arc.clock_edge)
                    refiner.accept(point, figures.clocked_figures(plot, refiner.result.arc, output_edge, times, thresholds, vdd, what))
            elif kind == "capacitance":
                cell, times = owner[1], owner[2]
                capacitance[cell.name] = figures.pin_capacitances(outcome.plots[0], cell, times, vdd)
            else:
                cell, states = owner[1], owner[2]
                leakage[cell.name] = list(zip(states, figures.leakage_powers(outcome.plots[0], cell, states, vdd)))

        grew = False
        for cell_refiners in refiners.values():
            for refiner in cell_refiners:
                if not refiner.done and refiner.refine(may_grow=round_number < MAX_ROUNDS):
                    grew = True
                    progress(
                        f"characterise: {refiner.result.cell.name} {refiner.result.arc.name} misses "
                        f"{len(refiner.result.misses)} centre checks, index now {len(refiner.result.slews)} by {len(refiner.result.loads)}"
                    )
        if not grew:
            break

    cell_results = []
    for cell in cells:
        width, height = read_cell_size(kit, cell.name)
        arcs = [refiner.result for refiner in refiners[cell.name]]
        cell_results.append(CellResult(cell, round(width * height, 6), arcs, capacitance[cell.name], leakage[cell.name]))

    summary = {
        "seconds": round(time.monotonic() - started, 1),
        "decks": len(loads_served),
        "decks_run": runner.ran,
        "points": sum(loads_served),
        "points_per_model_load": round(sum(loads_served) / max(len(loads_served), 1), 2),
    }
    return cell_results, summary
