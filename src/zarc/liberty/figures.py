"""Table figures from simulated waveforms."""

import numpy as np

from zarc.cells import Arc, Cell
from zarc.measure import MeasureError, charge_over_swing, delay, slew
from zarc.raw import Plot
from zarc.stimulus import Schedule
from zarc.thresholds import Thresholds

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SETTLED_SHARE = 0.1

# a supply current that still moves in the second half of the leakage run is not
# yet the DC leakage; dlclkp_1 settles within 0.01% by 0.45 ns at every corner
LEAKAGE_SETTLED_SHARE = 0.001


def _settled(time, voltage, at: float, high: bool, vdd: float, what: str) -> None:
    """The output must have reached its rail within 10% at the window's end."""
    value = float(np.interp(at, time, voltage))
    target = vdd if high else 0.0
    if not abs(value - target) <= SETTLED_SHARE * vdd:
        raise MeasureError(f"{what}: output at {value:.3f} V at {at * 1e9:.3f} ns has not settled to {target:g} V")


def arc_figures(plot: Plot, arc: Arc, times: Schedule, thresholds: Thresholds, vdd: float, what: str) -> dict[str, float]:
    """cell_rise, cell_fall, rise_transition and fall_transition of one point, in ns."""
    time = plot.trace("time")
    vin = plot.trace(f"v({arc.related_pin.lower()})")
    vout = plot.trace(f"v({arc.pin.lower()})")
    figures = {}
    windows = (("rise", times.rise_start, times.fall_start), ("fall", times.fall_start, times.stop))
    for input_edge, start, end in windows:
        output_edge = arc.output_edge(input_edge)
        start_s, end_s = start * 1e-9, min(end * 1e-9, float(time[-1]))
        _settled(time, vout, end_s, output_edge == "rise", vdd, f"{what}, input {input_edge}")
        figures[f"cell_{output_edge}"] = 1e9 * delay(time, vin, vout, input_edge, output_edge, thresholds, vdd, after=start_s, before=end_s)
        figures[f"{output_edge}_transition"] = 1e9 * slew(time, vout, output_edge, thresholds, vdd, after=start_s, before=end_s)
    for name, value in figures.items():
        if not value > 0:
            raise MeasureError(f"{what}: {name} = {value} ns is not positive")
    return figures


def clocked_figures(plot: Plot, arc: Arc, output_edge: str, times: Schedule, thresholds: Thresholds, vdd: float, what: str) -> dict[str, float]:
    """The delay and transition of one output edge after an edge-triggered arc's clock edge, in ns."""
    time = plot.trace("time")
    vin = plot.trace(f"v({arc.related_pin.lower()})")
    vout = plot.trace(f"v({arc.pin.lower()})")
    start_s, end_s = times.rise_start * 1e-9, min(times.stop * 1e-9, float(time[-1]))
    what = f"{what}, output {output_edge}"
    _settled(time, vout, start_s, output_edge == "fall", vdd, f"{what} before the clock edge")
    _settled(time, vout, end_s, output_edge == "rise", vdd, what)
    figures = {
        f"cell_{output_edge}": 1e9 * delay(time, vin, vout, arc.clock_edge, output_edge, thresholds, vdd, after=start_s, before=end_s),
        f"{output_edge}_transition": 1e9 * slew(time, vout, output_edge, thresholds, vdd, after=start_s, before=end_s),
    }
    for name, value in figures.items():
        if not value > 0:
            raise MeasureError(f"{what}: {name} = {value} ns is not positive")
    return figures


def transitions(plot: Plot, arc: Arc, times: Schedule, thresholds: Thresholds, vdd: float, what: str) -> dict[str, float]:
    """rise_transition and fall_transition of one point in ns, with no delay taken.

    Under an input ramp of several ns the output can cross its threshold before the
    input crosses its own, so the delay of such a point is not a table value.
    """
    time = plot.trace("time")
    vout = plot.trace(f"v({arc.pin.lower()})")
    found = {}
    for input_edge, start, end in (("rise", times.rise_start, times.fall_start), ("fall", times.fall_start, times.stop)):
        output_edge = arc.output_edge(input_edge)
        start_s, end_s = start * 1e-9, min(end * 1e-9, float(time[-1]))
        _settled(time, vout, end_s, output_edge == "rise", vdd, f"{what}, input {input_edge}")
        found[f"{output_edge}_transition"] = 1e9 * slew(time, vout, output_edge, thresholds, vdd, after=start_s, before=end_s)
    return found


def pin_capacitances(plot: Plot, cell: Cell, times: Schedule, vdd: float) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance of each input pin in pF, as charge over swing."""
    return {pin: charge_over_swing(plot, f"vcap{pin.lower()}", times, vdd, f"{cell.name} pin {pin}") for pin in cell.inputs}


def leakage_powers(plot: Plot, cell: Cell, states: list[dict[str, int]], vdd: float) -> list[float]:
    """Leakage power of each state in nW at the last time point; every stored node and output must sit at its rail."""
    powers = []
    time = plot.trace("time")
    half = int(np.searchsorted(time, time[-1] / 2))
    for number, state in enumerate(states):
        stored = cell.stored_levels(state)
        for name, node in cell.storage.items():
            value = float(plot.trace(f"v(xs{number}.{node})")[-1])
            if not abs(value - (vdd if stored[name] else 0.0)) <= SETTLED_SHARE * vdd:
                raise MeasureError(f"{cell.name} state {state}: stored node {name} sits at {value:.3f} V")
        for output in cell.outputs:
            value = float(plot.trace(f"v(s{number}_{output.lower()})")[-1])
            if not abs(value - (vdd if state[output] else 0.0)) <= SETTLED_SHARE * vdd:
                raise MeasureError(f"{cell.name} state {state}: output {output} sits at {value:.3f} V")
        currents = -plot.trace(f"i(vvpwr{number})")
        current = float(currents[-1])
        if not current > 0:
            raise MeasureError(f"{cell.name} state {state}: supply current {current:.3g} A is not positive")

        # check the current has settled
        middle = float(currents[half])
        if not abs(middle - current) <= LEAKAGE_SETTLED_SHARE * current:
            raise MeasureError(f"{cell.name} state {state}: supply current moves from {middle:.4g} A at half time to {current:.4g} A at the end, so it has not settled")
        powers.append(current * vdd * 1e9)
    return powers
