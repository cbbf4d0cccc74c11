"""Moment reductions of RC ladders."""

import math
from dataclasses import dataclass

import numpy as np

from zarc.wire.ladder import Ladder, WireError

# The moments of a single RC section give a second transfer coefficient of zero up
# to rounding, so a coefficient this far below zero, as a share of the first one
# squared, still counts as zero.
ROUNDING_SHARE = 1e-12

KINDS = ("pi", "elmore")


@dataclass(frozen=True)
class Moments:
    """Moments of a chain driven at its near end, in F s^(k-1) and s^k."""

    admittance: tuple[float, float, float]
    transfer: tuple[float, float]


@dataclass(frozen=True)
class Reduction:
    """A reduced wire: near capacitance, series resistance, far capacitance, and the far end's transfer.

    The far end follows the near end through 1 / (1 + first s + second s^2); a
    second coefficient of zero leaves a single pole.
    """

    kind: str
    near: float
    resistance: float
    far: float
    first: float
    second: float

    @property
    def capacitance(self) -> float:
        return self.near + self.far


def _check_chain(resistances: np.ndarray, capacitances: np.ndarray) -> None:
    if resistances.ndim != 1 or capacitances.ndim != 1 or resistances.size < 1:
        raise WireError(f"a chain needs at least one resistor, not {resistances.size}")
    if capacitances.size != resistances.size + 1:
        raise WireError(f"a chain of {resistances.size} resistors needs {resistances.size + 1} node capacitances, not {capacitances.size}")
    if not (np.all(np.isfinite(resistances)) and np.all(np.isfinite(capacitances))):
        raise WireError("a chain holds a resistance or capacitance that is not finite")
    if np.any(resistances <= 0) or np.any(capacitances < 0):
        raise WireError("a chain needs positive resistances and capacitances of at least zero")
    if not np.any(capacitances > 0):
        raise WireError("a chain with no capacitance has no moments")


def chain_moments(resistances, capacitances) -> Moments:
    """Driving-point admittance moments y1 to y3 and far-end transfer moments m1 and m2 of a chain.

    Node 0 is the near end; resistor k joins node k-1 to node k.
    """
    resistances = np.asarray(resistances, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    _check_chain(resistances, capacitances)

    # fold the admittance in from the far end, as a series in s up to s^3
    admittance = [0.0, float(capacitances[-1]), 0.0, 0.0]
    for position in range(resistances.size - 1, -1, -1):
        divisor = [1.0] + [float(resistances[position]) * term for term in admittance[1:]]
        quotient = [0.0, 0.0, 0.0, 0.0]
        for order in range(1, 4):
            quotient[order] = admittance[order] - sum(divisor[step] * quotient[order - step] for step in range(1, order))
        quotient[1] += float(capacitances[position])
        admittance = quotient

    # trace the voltage moments from the driven near end
    previous = np.ones(capacitances.size)
    transfer = []
    for _ in range(2):
        downstream = np.cumsum((capacitances * previous)[::-1])[::-1]
        moment = np.concatenate(([0.0], -np.cumsum(resistances * downstream[1:])))
        transfer.append(float(moment[-1]))
        previous = moment
    return Moments((admittance[1], admittance[2], admittance[3]), (transfer[0], transfer[1]))


def ladder_moments(ladder: Ladder, far_capacitance: float) -> Moments:
    """Moments of a ladder with a receiver's capacitance at its far end."""
    if not (math.isfinite(far_capacitance) and far_capacitance >= 0):
        raise WireError(f"far-end capacitance {far_capacitance} F is not a finite value of at least zero")
    capacitances = ladder.node_capacitances()
    capacitances[-1] += far_capacitance
    return chain_moments(np.full(ladder.segments, ladder.segment_resistance), capacitances)


def pi_elements(admittance: tuple[float, float, float]) -> tuple[float, float, float]:
    """Near capacitance, resistance and far capacitance of the pi matched to y1, y2 and y3 (O'Brien and Savarino)."""
    first, second, third = admittance
    if not all(math.isfinite(value) for value in admittance):
        raise WireError(f"admittance moments {admittance} are not finite")
    if not (first > 0 and second < 0 and third > 0):
        raise WireError(f"admittance moments y1 = {first:.6g}, y2 = {second:.6g}, y3 = {third:.6g} need y1 > 0, y2 < 0 and y3 > 0 for a pi")
    far = second**2 / third
    resistance = -(third**2) / second**3
    near = first - far
    if near < -ROUNDING_SHARE * first:
        raise WireError(f"the pi's near capacitance y1 - y2^2/y3 = {near:.6g} F is negative")
    return max(near, 0.0), resistance, far


def transfer_poles(transfer: tuple[float, float]) -> tuple[float, float]:
    """Coefficients of 1 / (1 + a1 s + a2 s^2) matched to the transfer moments m1 and m2."""
    first_moment, second_moment = transfer
    if not (math.isfinite(first_moment) and math.isfinite(second_moment)):
        raise WireError(f"transfer moments {transfer} are not finite")
    if not first_moment < 0:
        raise WireError(f"transfer moment m1 = {first_moment:.6g} s is not negative, so the far end has no delay")
    first = -first_moment
    second = first_moment**2 - second_moment
    if second < -ROUNDING_SHARE * first**2:
        raise WireError(f"transfer moments m1 = {first_moment:.6g} s and m2 = {second_moment:.6g} s^2 give a negative a2 = {second:.6g} s^2")
    return first, max(second, 0.0)


def reduce(ladder: Ladder, far_capacitance: float, kind: str) -> Reduction:
    """The pi or Elmore reduction of a ladder with a receiver's capacitance at its far end."""
    if kind not in KINDS:
        raise WireError(f"unknown reduction '{kind}': zarc knows {', '.join(KINDS)}")
    moments = ladder_moments(ladder, far_capacitance)
    first, second = transfer_poles(moments.transfer)
    if kind == "elmore":
        return Reduction("elmore", moments.admittance[0], 0.0, 0.0, first, 0.0)
    near, resistance, far = pi_elements(moments.admittance)
    return Reduction("pi", near, resistance, far, first, second)
