"""Curve fits for the model's parameters."""

import math

import numpy as np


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


def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-10):
    """Least squares of residual(p) from start, with a forward-difference Jacobian."""
    p = np.asarray(start, dtype=float).copy()
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise FitError("the residual is not finite at the start point")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        # Build the Jacobian column by column
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            step = 1e-6 * max(abs(p[k]), 1e-3)
            trial = p.copy()
            trial[k] += step
            jacobian[:, k] = (residual(trial) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r

        # Try damped steps until the cost falls
        improved = False
        while damping < 1e12:
            matrix = normal + damping * np.diag(np.maximum(np.diag(normal), 1e-12))
            try:
                delta = -np.linalg.solve(matrix, gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = p + delta
            r_trial = residual(trial)
            if np.all(np.isfinite(r_trial)) and float(r_trial @ r_trial) < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            break
        change = cost - float(r_trial @ r_trial)
        p, r, cost = trial, r_trial, float(r_trial @ r_trial)
        damping = max(damping / 10, 1e-9)
        if change <= tolerance * max(cost, 1e-30):
            break
    return p, cost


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
