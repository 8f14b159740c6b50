"""Quadrature along the clock path: the spacing of an early and a late edge train at each stage."""
import numpy as np


def quadrature_errors_deg(early, late, period):
    """Error of each late edge from a quarter period after the early edge nearest that point, in
    degrees of period, positive when the late edge comes more than a quarter period after.

    Both trains may run at the I rate or at twice it (ckb and ck, or the falling and rising zero
    crossings of op - on), since only the nearest partner is used. A late edge with no early edge
    within an eighth of a period of its target is left out, and a record where that leaves none
    raises ValueError.
    """
    early = _edges("early", early)
    late = _edges("late", late)
    try:
        period = float(period)
    except (TypeError, ValueError) as error:
        raise ValueError("period must be a single number") from error
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive and finite")

    targets = late - 0.25 * period
    index = np.searchsorted(early, targets)
    after = np.minimum(index, early.size - 1)
    before = np.maximum(index - 1, 0)
    partners = np.where(np.abs(early[before] - targets) <= np.abs(early[after] - targets),
                        early[before], early[after])
    keep = np.abs(partners - targets) < 0.125 * period
    if not np.any(keep):
        raise ValueError("no late edge has an early edge near a quarter period before it")
    return 360.0 * (late[keep] - partners[keep]) / period - 90.0


def _edges(name, edges):
    try:
        array = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric series") from error
    if array.ndim != 1 or array.size < 1:
        raise ValueError(f"{name} must be a one-dimensional series of at least one edge")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array
