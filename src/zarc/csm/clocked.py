"""Current-source model of an edge-triggered arc."""

import json
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zarc.csm.fit import FittingPoint, fit_capacitances
from zarc.csm.middle import Middle, MiddleError
from zarc.csm.model import EDGES, CsmModel, LumpedLoad, ModelError, StageResult, confirm_point, read_arrays, save_arrays
from zarc.csm.solve import INPUT, Bilinear, Event, Waveform, waveform_crossings
from zarc.thresholds import Thresholds

FORMAT = "zarc-csm-clocked-2"


@dataclass
class ClockedModel:
    """The receiver up to the middle's input, the middle, and the chain from its output to the pin.

    The middle is an ideal waveform that nothing loads, so the receiver is solved
    first, and the chain after the middle is driven by the middle's waveform. The
    receiver's capacitances follow the side pins and stored values, so it has a
    chain of its own for the side state of each output edge.
    """

    cell: str
    arc: str
    corner: str
    vdd: float
    clock_edge: str
    fronts: dict[str, CsmModel]
    middle: Middle
    back: CsmModel
    fit_report: list[dict] = field(default_factory=list)

    @property
    def stages(self) -> list[dict]:
        return self.receiver("rise").stages + self.back.stages

    def receiver(self, output_edge: str) -> CsmModel:
        """The chain up to the middle's input, held in the side state that gives an output edge."""
        if output_edge not in self.fronts:
            raise ModelError(f"{self.cell} {self.arc}: output edge {output_edge!r} is not one of {', '.join(EDGES)}")
        return self.fronts[output_edge]

    def save(self, path: Path | str) -> Path:
        """The model as one .npz file: both chains' arrays and a header with the middle."""
        header = {
            "format": FORMAT,
            "cell": self.cell,
            "arc": self.arc,
            "corner": self.corner,
            "vdd": self.vdd,
            "clock_edge": self.clock_edge,
            "middle": self.middle.to_json(),
            "fit_report": self.fit_report,
        }
        fronts = {name: value for edge in EDGES for name, value in self.receiver(edge).arrays(f"front.{edge}.").items()}
        return save_arrays(path, {"clocked": np.array(json.dumps(header)), **fronts, **self.back.arrays("back.")})

    @classmethod
    def load(cls, path: Path | str) -> "ClockedModel":
        """Read a stored model once; a missing file, a foreign format or a garbled middle is an error."""

        def build(data):
            header = json.loads(str(data["clocked"]))
            if header.get("format") != FORMAT:
                raise ModelError(f"{path}: format {header.get('format')!r} is not {FORMAT}")
            try:
                middle = Middle.from_json(header["middle"])
            except MiddleError as failure:
                raise ModelError(f"{path}: {failure}") from None
            fronts = {edge: CsmModel.from_arrays(data, path, f"front.{edge}.") for edge in EDGES}
            back = CsmModel.from_arrays(data, path, "back.")
            return cls(header["cell"], header["arc"], header["corner"], header["vdd"], header["clock_edge"], fronts, middle, back, header["fit_report"])

        return read_arrays(path, build)

    def output_edge(self, input_edge: str) -> str:
        raise ModelError(f"{self.cell} {self.arc}: the output edge follows the side pins, not the {input_edge} of the clock")

    def solve_point(self, input_edge: str, waveform: Waveform, stop: float, load, thresholds: Thresholds, output_edge: str | None = None) -> StageResult:
        """Cell and stage delay and the output and far-end slews of one output edge at the clock edge."""
        if input_edge != self.clock_edge:
            raise ModelError(f"{self.cell} {self.arc} switches at the clock's {self.clock_edge}, not its {input_edge}")
        front = self.receiver(output_edge)
        middle_edge = front.output_edge(input_edge)
        if thresholds.output_pct(middle_edge) != thresholds.input_pct(middle_edge):
            raise ModelError("the middle is timed from its input's input threshold, which the library sets apart from its output threshold")
        began = clock.process_time()

        # time the middle's input, loaded by the middle as the fit saw it
        timing = front.output_timing(input_edge, waveform, stop, LumpedLoad(0.0), thresholds)
        if isinstance(timing, str):
            return StageResult(seconds=clock.process_time() - began, failure=f"before the middle: {timing}")
        crossing, input_slew = timing
        sense = 1 if input_edge == "rise" else -1
        clock_crossings = waveform_crossings(waveform, Event(INPUT, thresholds.input_pct(input_edge) / 100 * self.vdd, sense), float(waveform.time[0]), stop)
        if not clock_crossings:
            return StageResult(seconds=clock.process_time() - began, failure="the clock does not cross its input threshold")

        # drive the chain after the middle with its waveform
        try:
            time, voltage = self.middle.waveform(output_edge, crossing, input_slew, stop)
        except MiddleError as failure:
            return StageResult(seconds=clock.process_time() - began, failure=f"middle: {failure}")
        start = float(waveform.time[0])
        if time[0] > start:
            time, voltage = np.concatenate(([start], time)), np.concatenate(([voltage[0]], voltage))
        driven = Waveform(time, voltage)
        result = self.back.solve_point(output_edge, driven, stop, load, thresholds)
        seconds = clock.process_time() - began
        if result.failed:
            return StageResult(seconds=seconds, failure=f"after the middle: {result.failure}")

        # add the time from the clock's crossing to the middle output's
        sense = 1 if output_edge == "rise" else -1
        middle_crossings = waveform_crossings(driven, Event(INPUT, thresholds.input_pct(output_edge) / 100 * self.vdd, sense), start, stop)
        if not middle_crossings:
            return StageResult(seconds=seconds, failure="the middle's output does not cross its threshold")
        lead = middle_crossings[0] - clock_crossings[0]
        return StageResult(lead + result.cell_delay, lead + result.stage_delay, result.output_slew, result.far_slew, seconds)


def split_points(points: list[FittingPoint], output_edge: str, clock_edge: str) -> tuple[list[FittingPoint], list[FittingPoint]]:
    """The receiver's points of both clock edges, and the chain after the middle's points of the clock edge.

    A point's nodes are the receiver's output, the middle's output, then each later stage's output.
    """
    front, back = [], []
    for point in points:
        if len(point.nodes) < 3:
            raise ModelError(f"fitting point {point.ramp} has {len(point.nodes)} nodes, fewer than a receiver, a middle and a stage after it")
        front.append(FittingPoint(point.ramp, point.edge, point.time, point.input, point.nodes[:1], point.input_current))
        if point.edge == clock_edge:
            back.append(FittingPoint(point.ramp, output_edge, point.time, point.nodes[1], point.nodes[2:], np.zeros_like(point.time)))
    return front, back


def fit_clocked(points: dict[str, list[FittingPoint]], lookups: list[Bilinear], clock_edge: str, vdd: float) -> tuple[dict[str, dict], dict]:
    """Capacitances of the receiver in each output edge's side state, and of the chain after the middle.

    The receiver is fitted to the input source's current on the runs of its own side
    state. The chain after the middle, whose input no source drives, is fitted on
    the runs of both.
    """
    missing = [edge for edge in EDGES if edge not in points]
    if missing:
        raise ModelError(f"no fitting run holds the side state of the output {' and '.join(missing)}")
    fronts, back_points = {}, []
    for output_edge in EDGES:
        front, back = split_points(points[output_edge], output_edge, clock_edge)
        fronts[output_edge] = fit_capacitances(front, lookups[:1], 1, loaded=False, vdd=vdd)
        back_points += back
    back = fit_capacitances(back_points, lookups[1:], len(lookups) - 1, loaded=True, driven=False, vdd=vdd)
    return fronts, back


def confirm_clocked(model: ClockedModel, points: dict[str, list[FittingPoint]], thresholds: Thresholds) -> list[dict]:
    """One solve of each fitting point's clock edge against its own ngspice run, errors in %."""
    return [confirm_point(model, point, model.clock_edge, output_edge, thresholds) for output_edge, found in points.items() for point in found if point.edge == model.clock_edge]


def load_model(path: Path | str):
    """A stored model of either kind, by the format its file holds."""

    def kind(data):
        return "clocked" if "clocked" in data.files else "chain"

    found = read_arrays(path, kind)
    return ClockedModel.load(path) if found == "clocked" else CsmModel.load(path)
