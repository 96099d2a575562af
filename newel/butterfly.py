"""Butterfly static noise margin."""

import numpy as np

MINIMUM_POINTS = 8


class ButterflyError(ValueError):
    """A butterfly that cannot give a noise margin."""


def _curve(name, sweep, response, rise_tolerance):
    if sweep is None or response is None:
        raise ButterflyError(f"{name}: curve is missing")
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.ndim != 1 or response.ndim != 1 or sweep.shape != response.shape:
        raise ButterflyError(
            f"{name}: sweep and response must be 1-D and of equal length "
            f"(got {sweep.shape} and {response.shape})")
    if sweep.size < MINIMUM_POINTS:
        raise ButterflyError(
            f"{name}: {sweep.size} points, at least {MINIMUM_POINTS} are needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise ButterflyError(f"{name}: curve holds a value that is not finite")

    # Put the sweep in rising order
    if sweep[-1] < sweep[0]:
        sweep, response = sweep[::-1], response[::-1]
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"{name}: sweep does not rise steadily")

    # Refuse an inverter that rises by more than solver noise
    span = np.ptp(response)
    if span <= 0:
        raise ButterflyError(f"{name}: response is flat")
    worst = np.max(np.diff(response))
    if worst > rise_tolerance * span:
        where = sweep[int(np.argmax(np.diff(response)))]
        raise ButterflyError(
            f"{name}: response rises by {worst:.4g} near {where:.4g}, "
            "an inverter curve must fall")
    return sweep, response


def lobe_squares(x_sweep, q_of_x, q_sweep, x_of_q, rise_tolerance=1e-3):
    """Side of the largest square in each lobe of a butterfly.

    Curve 1 gives Q for each swept X, curve 2 gives X for each swept Q, both
    in volts. Returns (low_x_lobe, high_x_lobe, smaller), where the low-X lobe
    holds the state X low and Q high.
    """
    x1, q1 = _curve("curve 1 (Q of X)", x_sweep, q_of_x, rise_tolerance)
    q2, x2 = _curve("curve 2 (X of Q)", q_sweep, x_of_q, rise_tolerance)

    # Rotate the X-Q plane by 45 degrees. Both falling curves become
    # functions of u, and a square whose lower-left and upper-right corners
    # sit on the two curves has a diagonal equal to their distance along v,
    # so its side is that distance over sqrt(2).
    root = np.sqrt(2.0)
    u1, v1 = (x1 - q1) / root, (x1 + q1) / root
    u2, v2 = (x2 - q2) / root, (x2 + q2) / root
    u2, v2 = u2[::-1], v2[::-1]
    u1, v1 = _rising(u1, v1)
    u2, v2 = _rising(u2, v2)

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        raise ButterflyError("the two curves do not overlap")

    # Sample both curves at every breakpoint of either, so the largest
    # distance between the linear interpolants is found exactly
    grid = np.concatenate((u1, u2, np.linspace(low, high, 2001)))
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    distance = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    # Find the crossings: two stable states and the metastable point
    scale = max(np.ptp(v1), np.ptp(v2))
    sign = np.sign(np.where(np.abs(distance) <= 1e-9 * scale, 0.0, distance))
    crossings = _crossings(sign)
    if len(crossings) != 3:
        raise ButterflyError(
            f"the curves cross {len(crossings)} time(s) where a bistable "
            "butterfly crosses 3 times (a lobe is missing or a curve is garbled)")

    first, middle, last = crossings
    lobe_low_u = np.max(np.abs(distance[first:middle + 1])) / root
    lobe_high_u = np.max(np.abs(distance[middle:last + 1])) / root

    # Low u is the state with X low and Q high
    return lobe_low_u, lobe_high_u, min(lobe_low_u, lobe_high_u)


def _rising(u, v):
    """Drop the points where solver noise folds u back."""
    keep = np.concatenate(([True], u[1:] > np.maximum.accumulate(u)[:-1]))
    return u[keep], v[keep]


def _crossings(sign):
    """Indices where the curves cross, a touch without a sign change aside."""
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        return [0, len(sign) - 1]
    crossings = []
    if nonzero[0] > 0:
        crossings.append(0)
    for before, after in zip(nonzero[:-1], nonzero[1:]):
        if sign[before] != sign[after]:
            crossings.append((before + after + 1) // 2)
    if nonzero[-1] < len(sign) - 1:
        crossings.append(len(sign) - 1)
    return crossings


def static_noise_margin(x_sweep, q_of_x, q_sweep, x_of_q):
    """Side of the largest square in the smaller lobe."""
    return lobe_squares(x_sweep, q_of_x, q_sweep, x_of_q)[2]
