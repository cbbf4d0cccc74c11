"""Rings against their transistor-level references."""

import time
from dataclasses import dataclass, field
from pathlib import Path

from zarc.baseline import ArcBaseline
from zarc.bench.ring_timing import RingTiming, TimingError, difference_pct, median_difference, time_ring
from zarc.bench.stages import BaselineDecks, BenchError, bound_ratio, model_loader
from zarc.cases.ring_reference import RingReference, measure_ring, ring_deck
from zarc.cases.rings import RingCase, stage_arc
from zarc.cases.stages import receiver_pin_deck, receiver_pins
from zarc.cells import Cell
from zarc.csm.model import CsmModel
from zarc.kit import Kit
from zarc.measure import MeasureError
from zarc.pending import MEASURED_ERROR, Pending
from zarc.report.errors import ErrorRow, format_summary, histograms, summarise, write_csv
from zarc.ring.netlist import NetlistError
from zarc.ring.predictor import PredictionError, RingPrediction, predict_ring
from zarc.ring.sdf import SdfError
from zarc.ring.spef import SpefError
from zarc.ring.sta import CALCULATORS, StaError
from zarc.runner import Runner, without_analysis
from zarc.wire.ladder import Ladder, ladder

EDGES = ("rise", "fall")


def ring_key(ring: str, corner: str) -> str:
    """The pending list's key that leaves a ring out of the rings bench."""
    return f"rings:{ring}/{corner}"


@dataclass
class RingResult:
    """A ring's prediction against its reference, with the Req baseline's period."""

    ring: RingCase
    prediction: RingPrediction
    reference: RingReference
    baseline_period: float
    reference_seconds: float | None

    @property
    def period_error_pct(self) -> float:
        return (self.prediction.period - self.reference.period) / self.reference.period * 100

    @property
    def baseline_error_pct(self) -> float:
        return (self.baseline_period - self.reference.period) / self.reference.period * 100

    @property
    def speed(self) -> float | None:
        """The reference's analysis CPU time over the predictor's, or None where the reference was not timed."""
        if self.reference_seconds is None:
            return None
        return self.reference_seconds / self.prediction.cpu_seconds


@dataclass
class RingRun:
    results: list[RingResult] = field(default_factory=list)
    rows: list[ErrorRow] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    left_out: list[str] = field(default_factory=list)
    references: dict[str, RingReference] = field(default_factory=dict)
    timings: dict[str, RingTiming] = field(default_factory=dict)
    predictions: dict[str, RingPrediction] = field(default_factory=dict)
    sta_failures: list[str] = field(default_factory=list)
    seconds: float = 0.0


def ring_ladders(kit: Kit, ring: RingCase) -> list[Ladder]:
    return [ladder(kit.technology_lef, stage.wire.wire_class, stage.wire.length_um, stage.wire.segments) for stage in ring.stages]


def receiver_keys(ring: RingCase, cells: dict[str, Cell]) -> list[tuple]:
    """The receiver of each stage, the next stage's input pin in its side state, as receiver_key names it."""
    keys = []
    for number in range(len(ring.stages)):
        following = ring.stages[(number + 1) % len(ring.stages)]
        keys.append((following.cell, stage_arc(cells, following, ring.name).related_pin, tuple(sorted(following.side_pins.items()))))
    return keys


def reference_times(runner: Runner, results, progress=print) -> dict[str, float]:
    """The analysis CPU time of each reference that ran in this call: its ngspice CPU time less that of its deck without analysis.

    A reference from the cache has no time of this run, so it is not timed.
    """
    ran = [result for result in results if result.cpu_seconds is not None]
    if not ran:
        return {}
    progress(f"rings: {len(ran)} references ran here, so their decks run again without analysis to time the model load")
    bare = runner.run_many([without_analysis(result.deck) for result in ran], fresh=True)
    return {result.deck.name: result.cpu_seconds - load.cpu_seconds for result, load in zip(ran, bare)}


def baseline_period(ring: RingCase, keys: list[tuple], baselines: dict[tuple[str, str], ArcBaseline], ladders: list[Ladder], pins: dict, thresholds) -> tuple[float, dict]:
    """The Req baseline's period: each stage's delay of both edges into its wire and the next pin, lumped."""
    delays = {}
    for number, (stage, key, wire) in enumerate(zip(ring.stages, keys, ladders)):
        pin_rise, pin_fall = pins[key]
        for edge in EDGES:
            load = wire.capacitance + (pin_rise if edge == "rise" else pin_fall) * 1e-12
            delays[(number, edge)] = baselines[(stage.cell, stage.arc)].predict(edge, load, thresholds).delay
    return sum(delays.values()), delays


def run_rings(
    kit: Kit,
    cells: dict[str, Cell],
    rings: list[RingCase],
    runner: Runner,
    folder: Path,
    models: Path,
    pending: Pending,
    own_liberty: Path,
    header: Path | None = None,
    netlist: Path | None = None,
    progress=print,
) -> RingRun:
    """Each ring predicted from the current-source models, against its whole ring in ngspice and beside the Req baseline.

    Each predicted ring is also timed in OpenSTA from the SPEF and SDF that the
    predictor writes, with the kit's Liberty and, where it holds every cell of the
    ring, with zarc's own Liberty at own_liberty.
    """
    started = time.monotonic()
    if not rings:
        raise BenchError("no ring to run")
    corner = kit.corner.name
    thresholds = kit.thresholds()
    run = RingRun()
    model_of = model_loader(models, corner)

    # leave out only the rings that the pending list names with their measured error
    chosen = []
    for ring in rings:
        row = pending.find(ring_key(ring.name, corner))
        if row is None:
            chosen.append(ring)
            continue
        if not MEASURED_ERROR.search(row.reason):
            raise BenchError(f"{row.key} leaves ring {ring.name} out without its measured error")
        run.left_out.append(f"ring {ring.name} at {corner}, as {row.key} lists ({row.reason})")
    if not chosen:
        raise BenchError("every ring is left out, so the bench has nothing to judge")

    # predict each ring
    predictions: dict[str, RingPrediction] = {}
    receivers = {ring.name: receiver_keys(ring, cells) for ring in chosen}
    ladders = {ring.name: ring_ladders(kit, ring) for ring in chosen}
    for ring in chosen:
        stage_models = [model_of(cells[stage.cell], stage_arc(cells, stage, ring.name)) for stage in ring.stages]
        foreign = [f"{model.cell} {model.arc}" for model in stage_models if not isinstance(model, CsmModel)]
        if foreign:
            raise BenchError(f"ring {ring.name}: the models of {', '.join(foreign)} are not chains that a ring passes through")
        try:
            predictions[ring.name] = predict_ring(ring, stage_models, ladders[ring.name], thresholds)
        except PredictionError as failure:
            run.failures.append(str(failure))
            continue
        found = predictions[ring.name]
        progress(f"rings: {ring.name} predicted in {found.laps} laps, period {found.period * 1e12:.2f} ps, {found.cpu_seconds:.1f} s of CPU")

    # references of the predicted rings, baseline decks of their arcs and the pins they drive
    decks, owners = [], []
    for ring in chosen:
        if ring.name in predictions:
            deck, stop = ring_deck(kit, ring, cells, predictions[ring.name].period * 1e9, header, netlist)
            decks.append(deck)
            owners.append((ring, stop))
    arcs = {(stage.cell, stage.arc): (cells[stage.cell], stage_arc(cells, stage, ring.name)) for ring in chosen for stage in ring.stages}
    plan = BaselineDecks(kit, arcs, runner.build / "netlists" / corner)
    keys = sorted({key for ring in chosen for key in receivers[ring.name]})
    pin_deck, pin_keys, pin_times = receiver_pin_deck(kit, keys, cells, header, netlist)
    progress(f"rings: {len(chosen)} rings, {len(decks) + len(plan.decks) + 1} decks")
    results = runner.run_many(decks + [pin_deck] + plan.decks)
    pins = receiver_pins(results[len(decks)].plots[0], pin_keys, pin_times, kit.corner.vdd)
    analysis = reference_times(runner, results[: len(decks)], progress)
    plan.read(results[len(decks) + 1 :])
    baselines = plan.baselines(model_of)

    # compare each ring with its reference
    for (ring, stop), result in zip(owners, results[: len(decks)]):
        try:
            reference = measure_ring(result.plots[0], ring, cells, kit, stop)
        except MeasureError as failure:
            run.failures.append(str(failure))
            continue
        prediction = predictions[ring.name]
        reference_delays = {(delay.stage, delay.edge): delay.delay for delay in reference.delays}
        period, delays = baseline_period(ring, receivers[ring.name], baselines, ladders[ring.name], pins, thresholds)
        run.results.append(RingResult(ring, prediction, reference, period, analysis.get(result.deck.name)))
        run.references[ring.name] = reference
        for number, stage in enumerate(ring.stages):
            for edge in EDGES:
                measured = reference_delays[(number, edge)] * 1e12
                row = (f"{ring.name}.{number}", stage.cell, stage.arc, stage.wire.wire_class)
                run.rows.append(ErrorRow(*row, "csm", edge, "stage_delay", measured, prediction.stage_delays[(number, edge)] * 1e12))
                run.rows.append(ErrorRow(*row, "baseline", edge, "stage_delay", measured, delays[(number, edge)] * 1e12))

    # time each predicted ring in OpenSTA
    run.predictions = predictions
    for ring in chosen:
        if ring.name not in predictions:
            continue
        far_pins = [pins[key] for key in receivers[ring.name]]
        try:
            run.timings[ring.name] = time_ring(ring, cells, predictions[ring.name], ladders[ring.name], far_pins, kit.liberty, own_liberty, corner, pending, Path(folder) / "sta")
        except (StaError, TimingError, NetlistError, SpefError, SdfError) as failure:
            run.sta_failures.append(str(failure))
            continue
        progress(f"rings: {ring.name} timed in OpenSTA, its SDF read back as written")
    run.seconds = time.monotonic() - started
    write_reports(run, folder)
    return run


def period_error(run: RingRun) -> float:
    """The largest absolute period error over the rings, in % of ngspice's period."""
    if not run.results:
        raise BenchError("no ring to judge")
    return max(abs(result.period_error_pct) for result in run.results)


def stage_ratio(run: RingRun, error_pct: float, error_ps: float) -> float:
    """The largest bound ratio of a stage delay over every stage and edge of the rings."""
    chosen = [row for row in run.rows if row.model == "csm"]
    if not chosen:
        raise BenchError("no stage delay of a ring to judge")
    return max(bound_ratio(row.reference_ps, row.model_ps, error_pct, error_ps) for row in chosen)


def ring_text(result: RingResult, error_pct: float, error_ps: float) -> str:
    """A ring's periods, each stage delay beside ngspice's, and the times of both."""
    prediction, reference = result.prediction, result.reference
    measured_delays = {(delay.stage, delay.edge): delay.delay for delay in reference.delays}
    lines = [
        f"ring {result.ring.name}: {len(result.ring.stages)} stages, {prediction.laps} laps",
        f"  period: zarc {prediction.period * 1e12:.2f} ps, ngspice {reference.period * 1e12:.2f} ps, error {result.period_error_pct:+.2f}%; "
        f"Req baseline {result.baseline_period * 1e12:.2f} ps, error {result.baseline_error_pct:+.2f}%",
        f"  {'stage':5} {'cell':28} {'arc':12} {'edge':5} {'zarc ps':>9} {'ngspice ps':>11} {'error':>8} {'ratio':>6}",
    ]
    for number, stage in enumerate(result.ring.stages):
        for edge in EDGES:
            model, measured = prediction.stage_delays[(number, edge)] * 1e12, measured_delays[(number, edge)] * 1e12
            ratio = bound_ratio(measured, model, error_pct, error_ps)
            lines.append(f"  {number:5d} {stage.cell:28} {stage.arc:12} {edge:5} {model:9.2f} {measured:11.2f} {(model - measured) / measured * 100:+7.2f}% {ratio:6.3f}")
    if result.speed is None:
        lines.append(f"  time: predictor {prediction.cpu_seconds:.2f} s of CPU; the reference came from the cache, so the ring was not timed")
    else:
        lines.append(f"  time: predictor {prediction.cpu_seconds:.2f} s of CPU, ngspice analysis {result.reference_seconds:.2f} s of CPU, ratio {result.speed:.1f}")
    return "\n".join(lines)


def sta_pairs(run: RingRun, calculator: str, against: str) -> list[tuple[float, float]]:
    """OpenSTA's stage delays of every timed ring and edge with one calculator, each beside zarc's or ngspice's."""
    pairs = []
    for name, timing in run.timings.items():
        if against == "ngspice" and name not in run.references:
            continue
        reference = {(delay.stage, delay.edge): delay.delay for delay in run.references[name].delays} if against == "ngspice" else run.predictions[name].stage_delays
        pairs += [(stage.stage_delay, reference[key]) for key, stage in sorted(timing.kit[calculator].items())]
    return pairs


def sta_median(run: RingRun) -> float:
    """The median difference of OpenSTA's stage delays, kit Liberty and default calculator, from zarc's, in %."""
    return median_difference(sta_pairs(run, CALCULATORS[0], "zarc"))


def sta_text(run: RingRun, name: str) -> str:
    """OpenSTA's stage delays of a ring with each calculator beside zarc's and ngspice's, with the slew that OpenSTA paired with each."""
    timing, prediction = run.timings[name], run.predictions[name]
    reference = run.references.get(name)
    measured = {(delay.stage, delay.edge): delay.delay for delay in reference.delays} if reference else {}
    default, prima = (timing.kit[calculator] for calculator in CALCULATORS)
    lines = [
        f"ring {name} in OpenSTA with the kit's Liberty: {timing.annotated} SDF arcs annotated and read back as written",
        f"  {'stage':5} {'cell':28} {'arc':12} {'edge':5} {'zarc ps':>9} {'ngspice ps':>11} {'default ps':>11} {'prima ps':>9} {'zarc lib ps':>12}  OpenSTA's input edge and slew",
    ]
    for number, instance in enumerate(timing.netlist.instances):
        for edge in EDGES:
            key = (number, edge)
            own = f"{timing.own[key].stage_delay * 1e12:12.2f}" if timing.own else f"{'-':>12}"
            spice = f"{measured[key] * 1e12:11.2f}" if key in measured else f"{'-':>11}"
            lines.append(
                f"  {number:5d} {instance.cell:28} {instance.input_pin + '_to_' + instance.output_pin:12} {edge:5} {prediction.stage_delays[key] * 1e12:9.2f} {spice} "
                f"{default[key].stage_delay * 1e12:11.2f} {prima[key].stage_delay * 1e12:9.2f} {own}  {instance.input_pin} {default[key].input_edge} {default[key].input_slew * 1e12:.2f} ps"
            )
    for calculator, found in (("default", default), ("prima", prima), ("zarc lib", timing.own)):
        if found is None:
            continue
        for label, against in (("zarc", prediction.stage_delays), ("ngspice", measured)):
            if not against:
                continue
            differences = [difference_pct(found[key].stage_delay, against[key]) for key in sorted(found)]
            lines.append(f"  {calculator} against {label}: median {median_difference([(found[key].stage_delay, against[key]) for key in sorted(found)]):.2f}%, worst {max(differences):.2f}%")
    if timing.own_note:
        lines.append(f"  {timing.own_note}")
    return "\n".join(lines)


def write_reports(run: RingRun, folder: Path) -> None:
    """The error CSV and the histograms of the stage delays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if run.rows:
        write_csv(run.rows, folder / "errors.csv")
        histograms(run.rows, folder / "histograms", "stage_delay")


def summary_text(run: RingRun) -> str:
    """Median and worst stage delay errors of the model and the baseline, by cell, arc and wire class."""
    return "\n\n".join(format_summary(summarise(run.rows, model, "stage_delay", by=("cell", "arc", "wire_class"))) for model in ("csm", "baseline"))
