"""Middle stage of the flip-flops."""

import math
from dataclasses import dataclass

import numpy as np

from zarc.cases.stages import device_lines
from zarc.cells import Arc, Cell
from zarc.csm.stages import StageError, read_subcircuit
from zarc.kit import Kit, read_kit_arc, read_subcircuit_ports
from zarc.measure import EDGES, MeasureError, crossing, slew
from zarc.raw import Plot, RawError
from zarc.runner import Deck, Runner, fill
from zarc.stimulus import SUPPLY_NODES, full_ramp, level, on_step, pwl
from zarc.thresholds import Thresholds

# middle ramps run at the 2 ps maximum step of the references; CLK stays low for
# the lead, over which the output must hold its stored level
MAX_STEP_NS = 0.002
LEAD_NS = 0.2
SETTLE_NS = 1.0

# Q is loaded by this load of the arc's index, the middle one of seven
LOAD_POSITION = 3

# share of vdd within which the output must start at its stored level and end at the other rail
SETTLED_SHARE = 0.1

# The lag is matched from the output threshold to this share of the swing. The stage
# after the slave latch switches late in its input's swing, and a lag matched from 20%
# to 80% left the falling output's tail slow, so that dfxtp_4's Q fell 11 to 12 ps
# late; matched from 50% to 90% it was within 2.6 ps on every fitting ramp at tt.
LAG_END_SHARE = 0.9

# the sampled waveform keeps linear interpolation within this many volts of the exponential
WAVEFORM_TOLERANCE = 0.4e-3

INPUT_EDGE = "fall"
TABLE_KEYS = ("slews", "delays", "lags", "start", "end")
MODEL_KEYS = ("input", "output", "input_edge", "rise", "fall")


class MiddleError(Exception):
    pass


@dataclass(frozen=True)
class FlipFlopMiddle:
    """A flip-flop's middle as its decks set it up.

    Levels are 0 or 1. For each output edge, side_pins gives the tied input pins
    and storage the value set by .ic on each storage node, the middle's output among them.
    """

    cell: str
    clock: str
    pin: str
    input: str
    output: str
    side_pins: dict
    storage: dict

    def __post_init__(self):
        for edge in EDGES:
            if edge not in self.side_pins or edge not in self.storage:
                raise MiddleError(f"{self.cell} middle: no side pins or stored values for the {edge} edge")
            if self.output not in self.storage[edge]:
                raise MiddleError(f"{self.cell} middle: the output {self.output} has no stored value for the {edge} edge")
        if self.storage["rise"][self.output] != 0 or self.storage["fall"][self.output] != 1:
            raise MiddleError(f"{self.cell} middle: the output {self.output} must be stored at 0 before a rise and at 1 before a fall")


def flip_flop_middle(cell: Cell, arc: Arc) -> FlipFlopMiddle:
    """The middle of an edge-triggered arc as cells.toml describes it, stored values by node name."""
    if not arc.middle:
        raise MiddleError(f"{cell.name} {arc.name} has no middle")
    return FlipFlopMiddle(
        cell.name,
        arc.related_pin,
        arc.pin,
        arc.middle["input"],
        arc.middle["output"],
        {edge: dict(state.pins) for edge, state in arc.edges.items()},
        {edge: {cell.storage[name]: value for name, value in state.held.items()} for edge, state in arc.edges.items()},
    )


@dataclass(frozen=True)
class MiddleRamp:
    """One circuit of a deck: the output edge, CLK's table slew (ns) and Q's load (pF)."""

    edge: str
    slew: float
    load: float


@dataclass(frozen=True)
class MiddleDeck:
    """A deck of one output edge: a transient for each ramp, with CLK's common start and each run's stop, in ns."""

    deck: Deck
    flip_flop: FlipFlopMiddle
    ramps: tuple
    ramp_start: float
    stops: tuple


def circuit_traces(flip_flop: FlipFlopMiddle) -> tuple[str, str]:
    """Trace names of the middle input and output of a deck's flip-flop."""
    return f"v(xm.{flip_flop.input})", f"v(xm.{flip_flop.output})"


def _circuit(flip_flop: FlipFlopMiddle, ramp: MiddleRamp, ports: list[str], clock_ramp: list, vdd: float) -> tuple[list[str], list[str]]:
    """Element lines and .ic lines of a deck's flip-flop at its first ramp; clock_ramp holds CLK's (ns, V) corners."""
    clock_node, pin_node = flip_flop.clock.lower(), flip_flop.pin.lower()
    sides = flip_flop.side_pins[ramp.edge]

    # connect each port
    nodes = []
    for port in ports:
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port == flip_flop.clock:
            nodes.append(clock_node)
        elif port == flip_flop.pin:
            nodes.append(pin_node)
        elif port in sides:
            nodes.append("vpwr" if sides[port] else "vgnd")
        else:
            raise MiddleError(f"{flip_flop.cell} middle: port {port} has no level for the {ramp.edge} edge")

    # ramp CLK and load Q
    elements = [
        f"xm {' '.join(nodes)} {flip_flop.cell}",
        f"vclk {clock_node} 0 pwl({pwl(clock_ramp)})",
        f"cload {pin_node} 0 {ramp.load * 1e-12:.6g}",
    ]
    initial_conditions = [f".ic v(xm.{node})={level(value, vdd)}" for node, value in flip_flop.storage[ramp.edge].items()]
    return elements, initial_conditions


def middle_decks(kit: Kit, flip_flop: FlipFlopMiddle, load_position: int = LOAD_POSITION) -> list[MiddleDeck]:
    """A deck for each output edge: one flip-flop, whose CLK ramps at each of the kit's index slews of CLK to Q in a transient of its own.

    Flip-flops side by side in one transient cost several times more CPU than the
    same runs one after the other, so each deck holds one and changes its ramp.
    """
    arc = read_kit_arc(kit, flip_flop.cell, flip_flop.pin, flip_flop.clock)
    if not 0 <= load_position < len(arc.loads):
        raise MiddleError(f"{flip_flop.cell} middle: load position {load_position} is not on the index of {len(arc.loads)} loads")
    load = arc.loads[load_position]
    thresholds = kit.thresholds()
    vdd = kit.corner.vdd

    # check the nodes
    try:
        known = read_subcircuit(kit.netlist, flip_flop.cell).nodes()
    except StageError as failure:
        raise MiddleError(f"{flip_flop.cell} middle: {failure}") from None
    wanted = {flip_flop.input, flip_flop.output, flip_flop.clock, flip_flop.pin}
    for edge in EDGES:
        wanted |= set(flip_flop.storage[edge])
    missing = sorted(wanted - known)
    if missing:
        raise MiddleError(f"{flip_flop.cell} middle: the kit's netlist has no node {missing[0]}")

    # fill one deck for each output edge
    ports = read_subcircuit_ports(kit, flip_flop.cell)
    ramp_start = on_step(LEAD_NS, MAX_STEP_NS)
    built = []
    for edge in EDGES:
        ramps = tuple(MiddleRamp(edge, slew, load) for slew in arc.input_slews)
        stops, runs = [], []
        for ramp in ramps:
            ramp_end = ramp_start + full_ramp(ramp.slew, thresholds, "rise")
            stop = on_step(ramp_end + SETTLE_NS, MAX_STEP_NS)
            clock_ramp = [(0.0, 0.0), (ramp_start, 0.0), (ramp_end, vdd), (stop, vdd)]
            stops.append(stop)
            runs += [
                f"* CLK slew {ramp.slew:g} ns",
                f"alter @vclk[pwl] = [ {pwl(clock_ramp)} ]",
                f"tran {MAX_STEP_NS:g}n {stop:.12g}n 0 {MAX_STEP_NS:g}n",
                f"write ${{raw}} {' '.join(circuit_traces(flip_flop))}",
            ]
        first_ramp = [(0.0, 0.0), (ramp_start, 0.0), (ramp_start + full_ramp(ramps[0].slew, thresholds, "rise"), vdd), (stops[0], vdd)]
        elements, initial_conditions = _circuit(flip_flop, ramps[0], ports, first_ramp, vdd)
        text = fill(
            "middle_ramps.sp",
            cell=flip_flop.cell,
            input=flip_flop.input,
            output=flip_flop.output,
            edge=edge,
            device_lines=device_lines(kit),
            vdd=f"{vdd:g}",
            circuit="\n".join(elements),
            initial_conditions="\n".join(initial_conditions),
            max_step=f"{MAX_STEP_NS:g}n",
            runs="\n".join(runs),
        )
        deck = Deck(f"{flip_flop.cell}.middle.{edge}", text, points=len(ramps), writes=len(ramps))
        built.append(MiddleDeck(deck, flip_flop, ramps, ramp_start, tuple(stops)))
    return built


@dataclass(frozen=True)
class Measurement:
    """One circuit's middle edge: the input's crossing and slew, the output's delay and lag (s), and its levels (V)."""

    edge: str
    clock_slew: float
    input_slew: float
    crossing: float
    delay: float
    lag: float
    start: float
    end: float


def _swing_fraction(percent: float, edge: str) -> float:
    """Share of a rail-to-rail edge passed when it crosses percent of vdd."""
    return percent / 100.0 if edge == "rise" else 1.0 - percent / 100.0


def measure_edge(time, input_wave, output_wave, flip_flop: FlipFlopMiddle, ramp: MiddleRamp, ramp_start: float, thresholds: Thresholds, vdd: float) -> Measurement:
    """The middle's edge in one circuit's waveforms; ramp_start is CLK's start in s."""
    what = f"{flip_flop.cell} middle, output {ramp.edge}, CLK slew {ramp.slew:g} ns"
    time = np.asarray(time, dtype=float)
    input_wave = np.asarray(input_wave, dtype=float)
    output_wave = np.asarray(output_wave, dtype=float)
    if not (time.shape == input_wave.shape == output_wave.shape and time.ndim == 1 and time.size >= 2):
        raise MiddleError(f"{what}: time, input and output must be one-dimensional arrays of one length")
    stored = vdd if flip_flop.storage[ramp.edge][flip_flop.output] else 0.0
    other = vdd - stored

    # check the start at the stored level
    before = time <= ramp_start
    if not np.any(before):
        raise MiddleError(f"{what}: no sample before CLK starts at {ramp_start * 1e9:.3f} ns")
    farthest = int(np.argmax(np.abs(output_wave[before] - stored)))
    if not abs(output_wave[farthest] - stored) <= SETTLED_SHARE * vdd:
        raise MiddleError(f"{what}: the output is at {output_wave[farthest]:.3f} V at {time[farthest] * 1e9:.3f} ns, not within 10% of vdd of its stored {stored:g} V")

    # check one crossing of vdd/2
    above = output_wave > vdd / 2
    count = int(np.count_nonzero(above[1:] != above[:-1]))
    if count != 1:
        raise MiddleError(f"{what}: the output crosses vdd/2 {count} times, not once")

    # check the end at the other rail
    if not abs(output_wave[-1] - other) <= SETTLED_SHARE * vdd:
        raise MiddleError(f"{what}: the output ends at {output_wave[-1]:.3f} V, not within 10% of vdd of {other:g} V")

    # time the input and output
    try:
        input_time = crossing(time, input_wave, thresholds.input_pct(INPUT_EDGE) / 100.0 * vdd, INPUT_EDGE)
        input_slew = slew(time, input_wave, INPUT_EDGE, thresholds, vdd)
        output_time = crossing(time, output_wave, thresholds.output_pct(ramp.edge) / 100.0 * vdd, ramp.edge)
        far_pct = LAG_END_SHARE * 100.0 if ramp.edge == "rise" else (1.0 - LAG_END_SHARE) * 100.0
        far_time = crossing(time, output_wave, far_pct / 100.0 * vdd, ramp.edge, output_time)
    except MeasureError as failure:
        raise MiddleError(f"{what}: {failure}") from None

    # fit the step and lag through the threshold crossing and the end of the lag's span
    threshold = _swing_fraction(thresholds.output_pct(ramp.edge), ramp.edge)
    lag = (far_time - output_time) / math.log((1.0 - threshold) / (1.0 - LAG_END_SHARE))
    delay = output_time - input_time - lag * math.log(1.0 / (1.0 - threshold))
    start = float(np.interp(ramp_start, time, output_wave))
    return Measurement(ramp.edge, ramp.slew, float(input_slew), float(input_time), float(delay), float(lag), start, float(output_wave[-1]))


def measure_deck(built: MiddleDeck, plots: list[Plot], kit: Kit) -> list[Measurement]:
    """Every ramp of a deck, one plot each, in the order of its ramps."""
    thresholds = kit.thresholds()
    if len(plots) != len(built.ramps):
        raise MiddleError(f"{built.flip_flop.cell} middle: {len(plots)} plots for {len(built.ramps)} ramps")
    input_trace, output_trace = circuit_traces(built.flip_flop)
    found = []
    for ramp, plot in zip(built.ramps, plots):
        try:
            time, input_wave, output_wave = plot.trace("time"), plot.trace(input_trace), plot.trace(output_trace)
        except RawError as failure:
            raise MiddleError(f"{built.flip_flop.cell} middle, output {ramp.edge}, CLK slew {ramp.slew:g} ns: {failure}") from None
        found.append(measure_edge(time, input_wave, output_wave, built.flip_flop, ramp, built.ramp_start * 1e-9, thresholds, kit.corner.vdd))
    return found


def _picoseconds(values: tuple) -> str:
    return ", ".join(f"{value * 1e12:.3f}" for value in values)


@dataclass(frozen=True)
class MiddleTable:
    """One output edge: ascending input slews, delays and lags (s), and the start and end levels (V)."""

    slews: tuple
    delays: tuple
    lags: tuple
    start: float
    end: float

    def __post_init__(self):
        if not (len(self.slews) == len(self.delays) == len(self.lags)):
            raise MiddleError(f"middle table: {len(self.slews)} slews, {len(self.delays)} delays and {len(self.lags)} lags")
        if len(self.slews) < 2:
            raise MiddleError(f"middle table: {len(self.slews)} slews, at least 2 are needed")
        values = [*self.slews, *self.delays, *self.lags, self.start, self.end]
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise MiddleError("middle table: every slew, delay, lag and level must be a finite number")
        if not (self.slews[0] > 0 and all(later > earlier for earlier, later in zip(self.slews, self.slews[1:]))):
            raise MiddleError(f"middle table: slews {_picoseconds(self.slews)} ps are not positive and ascending")
        if not all(lag > 0 for lag in self.lags):
            raise MiddleError(f"middle table: lags {_picoseconds(self.lags)} ps are not all positive")


@dataclass(frozen=True)
class Middle:
    """The middle's output as a step between two stored levels with a delay and a first-order lag for each output edge."""

    input: str
    output: str
    input_edge: str
    rise: MiddleTable
    fall: MiddleTable

    def __post_init__(self):
        if not (isinstance(self.input, str) and self.input and isinstance(self.output, str) and self.output):
            raise MiddleError("middle: the input and output nodes must be named")
        if self.input_edge not in EDGES:
            raise MiddleError(f"middle: unknown input edge {self.input_edge!r}")
        if not (isinstance(self.rise, MiddleTable) and isinstance(self.fall, MiddleTable)):
            raise MiddleError("middle: rise and fall must be middle tables")
        if not (self.rise.end > self.rise.start and self.fall.end < self.fall.start):
            raise MiddleError("middle: the rise must end above its start and the fall below its start")

    def table(self, edge: str) -> MiddleTable:
        if edge not in EDGES:
            raise MiddleError(f"middle: unknown output edge {edge!r}")
        return self.rise if edge == "rise" else self.fall

    def _interpolate(self, edge: str, input_slew: float, values: tuple, name: str) -> float:
        """A value at an input slew, linear between table slews.

        The fastest slew comes from a CLK ramp that is all but a step, where the
        middle's input is as fast as its inverter can drive it, and a solved input
        a little faster than that takes the fastest row's value.
        """
        table = self.table(edge)
        if not (math.isfinite(input_slew) and 0 < input_slew <= table.slews[-1]):
            raise MiddleError(
                f"middle {self.output}, output {edge}: the {name} at an input slew of {input_slew * 1e12:.3f} ps lies outside "
                f"the table's {table.slews[0] * 1e12:.3f} to {table.slews[-1] * 1e12:.3f} ps"
            )
        return float(np.interp(input_slew, table.slews, values))

    def delay(self, edge: str, input_slew: float) -> float:
        """Time from the input's threshold crossing to the output's step, in s."""
        return self._interpolate(edge, input_slew, self.table(edge).delays, "delay")

    def lag(self, edge: str, input_slew: float) -> float:
        """Time constant of the output's first-order lag, in s."""
        return self._interpolate(edge, input_slew, self.table(edge).lags, "lag")

    def waveform(self, edge: str, crossing: float, input_slew: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
        """Time and voltage of the output from the input's crossing to stop (s).

        Samples are spaced so that linear interpolation between them stays within
        WAVEFORM_TOLERANCE of the exponential. The spacing grows as e^(t/2 tau),
        since the curvature falls as e^(-t/tau); this takes about 50 samples per edge.
        """
        table = self.table(edge)
        delay, lag = self.delay(edge, input_slew), self.lag(edge, input_slew)
        if not (math.isfinite(crossing) and math.isfinite(stop) and stop > crossing):
            raise MiddleError(f"middle {self.output}, output {edge}: stop {stop} s must come after the crossing {crossing} s")
        step = crossing + delay
        swing = table.end - table.start

        # space the samples of the lag
        spacing = math.sqrt(8.0 * WAVEFORM_TOLERANCE / abs(swing))
        units = [0.0]
        while abs(swing) * math.exp(-units[-1]) > WAVEFORM_TOLERANCE:
            units.append(units[-1] + spacing * math.exp(units[-1] / 2.0))
        lagged = step + lag * np.array(units)

        # add the crossing and the stop
        time = np.concatenate(([crossing], lagged[(lagged > crossing) & (lagged < stop)], [stop]))
        voltage = np.where(time <= step, table.start, table.start + swing * (1.0 - np.exp(-(time - step) / lag)))
        return time, voltage

    def to_json(self) -> dict:
        tables = {}
        for edge in EDGES:
            table = self.table(edge)
            tables[edge] = {"slews": list(table.slews), "delays": list(table.delays), "lags": list(table.lags), "start": table.start, "end": table.end}
        return {"input": self.input, "output": self.output, "input_edge": self.input_edge, **tables}

    @classmethod
    def from_json(cls, data) -> "Middle":
        """A middle from to_json's dict; a missing, extra or garbled entry is an error."""
        if not isinstance(data, dict):
            raise MiddleError(f"middle: expected a dict, not a {type(data).__name__}")
        _check_keys(data, MODEL_KEYS, "middle")
        tables = {}
        for edge in EDGES:
            entry = data[edge]
            if not isinstance(entry, dict):
                raise MiddleError(f"middle {edge}: expected a dict, not a {type(entry).__name__}")
            _check_keys(entry, TABLE_KEYS, f"middle {edge}")
            tables[edge] = MiddleTable(
                *(_numbers(entry[name], f"middle {edge} {name}") for name in ("slews", "delays", "lags")),
                _number(entry["start"], f"middle {edge} start"),
                _number(entry["end"], f"middle {edge} end"),
            )
        return cls(data["input"], data["output"], data["input_edge"], tables["rise"], tables["fall"])


def _check_keys(data: dict, keys: tuple, where: str) -> None:
    missing = [key for key in keys if key not in data]
    if missing:
        raise MiddleError(f"{where} lacks {missing[0]!r}")
    extra = sorted(set(data) - set(keys))
    if extra:
        raise MiddleError(f"{where} has the unknown key {extra[0]!r}")


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MiddleError(f"{where}: {value!r} is not a number")
    return float(value)


def _numbers(values, where: str) -> tuple:
    if not isinstance(values, list):
        raise MiddleError(f"{where}: expected a list, not a {type(values).__name__}")
    return tuple(_number(value, where) for value in values)


def middle_model(flip_flop: FlipFlopMiddle, measurements: list[Measurement]) -> Middle:
    """The model from both edges' measurements, in the order of the middle input's slew; two equal slews are an error.

    The two fastest CLK ramps both leave the CLK inverter at its own slew, which
    at ss came out 0.05 ps apart in the order opposite to CLK's, so the rows are
    ordered by the slew they are looked up by.
    """
    tables = {}
    for edge in EDGES:
        chosen = sorted((found for found in measurements if found.edge == edge), key=lambda found: found.input_slew)
        if len(chosen) < 2:
            raise MiddleError(f"{flip_flop.cell} middle, output {edge}: {len(chosen)} measurements, at least 2 are needed")
        slews = tuple(found.input_slew for found in chosen)
        if not all(later > earlier for earlier, later in zip(slews, slews[1:])):
            raise MiddleError(f"{flip_flop.cell} middle, output {edge}: input slews {_picoseconds(slews)} ps hold two equal values")

        # at tt the levels of the seven slews agreed within 0.02 mV, so one start and one end serve them all
        tables[edge] = MiddleTable(
            slews,
            tuple(found.delay for found in chosen),
            tuple(found.lag for found in chosen),
            float(np.mean([found.start for found in chosen])),
            float(np.mean([found.end for found in chosen])),
        )
    return Middle(flip_flop.input, flip_flop.output, INPUT_EDGE, tables["rise"], tables["fall"])


def characterise_middle(kit: Kit, flip_flop: FlipFlopMiddle, runner: Runner, load_position: int = LOAD_POSITION) -> tuple[Middle, list[Measurement]]:
    """Run a flip-flop's middle decks and build its model; returns the model and every measurement."""
    built = middle_decks(kit, flip_flop, load_position)
    results = runner.run_many([entry.deck for entry in built])
    measurements = []
    for entry, result in zip(built, results):
        measurements += measure_deck(entry, result.plots, kit)
    return middle_model(flip_flop, measurements), measurements
