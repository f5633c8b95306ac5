"""Curve fits for the model's parameters."""

import math

import numpy as np
from scipy import optimize


class FitError(Exception):
    pass


def _checked(*arrays):
    out = [np.asarray(array, dtype=float) for array in arrays]
    for array in out:
        if array.ndim != 1 or array.size != out[0].size:
            raise FitError("the data arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise FitError("the data hold a value that is not finite")
    return out


def least_squares(residual, start, lower=None, upper=None, evaluations=4000):
    """Parameters from start that minimise the sum of squares of residual(p), and that sum.

    Without bounds this is MINPACK's Levenberg-Marquardt; with them, scipy's trust region
    reflective method, which keeps every step inside the bounds."""
    start = np.asarray(start, dtype=float)
    if not np.all(np.isfinite(residual(start))):
        raise FitError("the residual is not finite at the start point")
    bounded = lower is not None or upper is not None
    lower = np.full(start.size, -np.inf) if lower is None else np.asarray(lower, dtype=float)
    upper = np.full(start.size, np.inf) if upper is None else np.asarray(upper, dtype=float)
    if not np.all((lower < start) & (start < upper)):
        raise FitError("the start point is not inside the bounds")
    result = optimize.least_squares(residual, start, bounds=(lower, upper), method="trf" if bounded else "lm",
                                    x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=evaluations)
    if result.status <= 0 or not np.all(np.isfinite(result.fun)):
        raise FitError(f"the fit did not converge: {result.message}")
    return result.x, float(result.fun @ result.fun)


def line(x, y):
    """Slope and intercept of a straight-line least-squares fit."""
    x, y = _checked(x, y)
    if x.size < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def crossing(x, y, level):
    """First x at which y crosses level, by linear interpolation."""
    x, y = _checked(x, y)
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise FitError(f"the curve never crosses {level:g}")
    k = changes[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def logistic(x, y, high):
    """Midpoint and slope voltage of a rising logistic step of height high."""
    x, y = _checked(x, y)
    if high <= 0:
        raise FitError("the step height must be positive")
    middle = crossing(x, y, 0.5 * high)
    quarter = crossing(x, y, 0.25 * high)
    three_quarters = crossing(x, y, 0.75 * high)
    if three_quarters <= quarter:
        raise FitError("the step does not rise")
    return middle, (three_quarters - quarter) / (2 * math.log(3))


def diode(current, voltage, thermal):
    """Saturation current, ideality and series resistance from V = n Ut ln(I/Is) + I R."""
    current, voltage = _checked(current, voltage)
    if np.any(current <= 0):
        raise FitError("diode currents must be positive")
    if current.size < 3:
        raise FitError("a diode fit needs three points")
    matrix = np.column_stack([np.log(current), np.ones_like(current), current])
    (slope, offset, resistance), *_ = np.linalg.lstsq(matrix, voltage, rcond=None)
    if slope <= 0:
        raise FitError("the diode curve does not rise with current")
    ideality = slope / thermal
    saturation = math.exp(-offset / slope)
    return saturation, ideality, max(float(resistance), 0.0)
