"""Waveform crossings, delays and slews."""

import numpy as np

from zarc.raw import Plot
from zarc.stimulus import Schedule
from zarc.thresholds import Thresholds

EDGES = ("rise", "fall")


class MeasureError(Exception):
    """A measurement that cannot be made on the given waveform."""


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise MeasureError(f"unknown edge {edge!r}: expected 'rise' or 'fall'")


def _check_waveform(time, values, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Return time and values as float arrays, or raise on garbled data."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"{name}: time and values must be one-dimensional arrays")
    if time.size != values.size:
        raise MeasureError(f"{name}: {time.size} time samples but {values.size} values")
    if time.size < 2:
        raise MeasureError(f"{name}: {time.size} samples, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{name}: time holds NaN or infinite samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: values hold NaN or infinite samples")
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{name}: time is not strictly increasing")

    return time, values


def _window(time: np.ndarray, after, before) -> tuple[float, float]:
    """Return the search window, defaulting to the whole waveform."""
    start = time[0] if after is None else float(after)
    stop = time[-1] if before is None else float(before)

    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasureError(f"window [{start:.6g} s, {stop:.6g} s] is not finite")
    if start >= stop:
        raise MeasureError(f"window [{start:.6g} s, {stop:.6g} s] is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start:.6g} s, {stop:.6g} s] lies outside the data "
            f"[{time[0]:.6g} s, {time[-1]:.6g} s]"
        )

    return start, stop


def _crossings(time: np.ndarray, voltage: np.ndarray, level: float, edge: str,
               start: float, stop: float) -> np.ndarray:
    """All times in [start, stop] where the waveform crosses level along edge."""
    # keep only the segments that touch the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1, time.size)
    time = time[first:last]
    voltage = voltage[first:last]

    # find segments that pass the level
    head = voltage[:-1]
    tail = voltage[1:]
    if edge == "rise":
        passing = (head < level) & (tail >= level)
    else:
        passing = (head > level) & (tail <= level)
    segments = np.flatnonzero(passing)

    # interpolate within each segment
    fraction = (level - head[segments]) / (tail[segments] - head[segments])
    times = time[segments] + fraction * (time[segments + 1] - time[segments])

    return times[(times >= start) & (times <= stop)]


def _no_crossing(level: float, edge: str, start: float, stop: float) -> MeasureError:
    return MeasureError(
        f"no {edge} crossing of {level:.6g} V in window [{start:.6g} s, {stop:.6g} s]"
    )


def crossing(time, voltage, level: float, edge: str, after=None, before=None) -> float:
    """First time in the window where voltage crosses level in the direction of edge.

    The time is linearly interpolated between samples. A crossing exactly at
    `after` counts.
    """
    _check_edge(edge)
    time, voltage = _check_waveform(time, voltage, "crossing")
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError(f"crossing level {level} is not finite")
    start, stop = _window(time, after, before)

    times = _crossings(time, voltage, level, edge, start, stop)
    if times.size == 0:
        raise _no_crossing(level, edge, start, stop)

    return float(times[0])


def _check_vdd(vdd: float) -> float:
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd {vdd} must be a positive voltage")
    return vdd


def delay(time, vin, vout, in_edge: str, out_edge: str, thresholds: Thresholds,
          vdd: float, after=None, before=None) -> float:
    """Time from the input threshold crossing to the next output threshold crossing."""
    _check_edge(in_edge)
    _check_edge(out_edge)
    vdd = _check_vdd(vdd)
    time, vin = _check_waveform(time, vin, "delay input")
    time, vout = _check_waveform(time, vout, "delay output")

    # find the input crossing
    in_level = thresholds.input_pct(in_edge) / 100.0 * vdd
    in_time = crossing(time, vin, in_level, in_edge, after, before)

    # find the output crossing after it
    out_level = thresholds.output_pct(out_edge) / 100.0 * vdd
    out_time = crossing(time, vout, out_level, out_edge, in_time, before)

    return out_time - in_time


def slew(time, voltage, edge: str, thresholds: Thresholds, vdd: float,
         after=None, before=None) -> float:
    """Transition time of the first edge in the window, as a Liberty table value.

    Both slew thresholds are percentages of the swing from 0 V to vdd, so a
    fall starts at the upper threshold and ends at the lower one.
    """
    _check_edge(edge)
    vdd = _check_vdd(vdd)
    time, voltage = _check_waveform(time, voltage, "slew")
    start, stop = _window(time, after, before)

    derate = float(thresholds.slew_derate_from_library)
    if not (np.isfinite(derate) and derate > 0):
        raise MeasureError(f"slew_derate_from_library {derate} must be positive")

    lower_pct, upper_pct = thresholds.slew_pct(edge)
    lower = lower_pct / 100.0 * vdd
    upper = upper_pct / 100.0 * vdd
    near, far = (lower, upper) if edge == "rise" else (upper, lower)

    # find where the edge ends
    far_time = crossing(time, voltage, far, edge, start, stop)

    # The edge starts at the last near-threshold crossing before its end, so a
    # glitch that passes the near threshold and turns back is not timed.
    near_times = _crossings(time, voltage, near, edge, start, far_time)
    if near_times.size == 0:
        raise _no_crossing(near, edge, start, far_time)
    measured = far_time - near_times[-1]

    # Liberty defines measured threshold time = table value x slew_derate_from_library
    return measured / derate


def charge(time, current, after: float, before: float) -> float:
    """Trapezoidal integral of current over the window [after, before]."""
    time, current = _check_waveform(time, current, "charge")
    start, stop = _window(time, after, before)

    # add the window ends to the inner samples
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, current)

    return float(np.trapezoid(values, points))


def charge_over_swing(plot: Plot, source: str, times: Schedule, vdd: float, what: str) -> tuple[float, float]:
    """Rise and fall capacitance in pF of a pin that a source ramps up and then down."""
    time = plot.trace("time")

    # the source's current is positive into its plus node, so the pin draws its negative
    current = -plot.trace(f"i({source})")
    rise = charge(time, current, times.rise_start * 1e-9, times.fall_start * 1e-9)
    fall = -charge(time, current, times.fall_start * 1e-9, float(time[-1]))
    if not (rise > 0 and fall > 0):
        raise MeasureError(f"{what}: charge {rise:.3g} C on the rise and {fall:.3g} C on the fall, both must be positive")
    return rise / vdd * 1e12, fall / vdd * 1e12
