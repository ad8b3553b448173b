"""Width rule: fit of PN(W) = N*sqrt(W) + R/W and its optimum"""

import math

import numpy as np
from scipy.optimize import nnls


class FitError(ValueError):
    """Points from which no optimum width can be fitted."""


def fit(widths, noise):
    """Fit N and R to phase noise given as linear power ratios.

    The residuals are plain differences of power ratios, so the noisier widths weigh most. N and R
    are held at or above zero; a zero means the points show no minimum. Returns (N, R).
    """
    widths = np.asarray(widths, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if len(widths) != len(noise) or len(widths) < 3:
        raise FitError("give at least three widths, each with one phase-noise point")
    if np.any(widths <= 0) or np.any(~np.isfinite(noise)) or np.any(noise <= 0):
        raise FitError("widths and phase-noise points must be positive and finite")
    matrix = np.column_stack((np.sqrt(widths), 1 / widths))
    scale = np.max(noise)
    white, flicker = nnls(matrix, noise / scale)[0] * scale
    return float(white), float(flicker)


def curve(widths, white, flicker):
    widths = np.asarray(widths, dtype=float)
    return white * np.sqrt(widths) + flicker / widths


def optimum(white, flicker):
    """W* = (2R/N)^(2/3), where dPN/dW = 0."""
    if not (white > 0 and flicker > 0):
        raise FitError(f"the fitted curve has no minimum (N = {white:.3g}, R = {flicker:.3g})")
    return (2 * flicker / white) ** (2 / 3)


def fit_error_db(widths, noise, white, flicker):
    """Largest |fit - point| in dB over the points."""
    return float(np.max(np.abs(10 * np.log10(curve(widths, white, flicker) / np.asarray(noise, dtype=float)))))


def margin_pct(width, widths):
    """Distance of a width from the nearer end of the sweep, as a share of its log span (negative outside)."""
    low, high = float(np.min(widths)), float(np.max(widths))
    span = math.log(high / low)
    return 100 * min(math.log(width / low), math.log(high / width)) / span


def design_target(optimum_width, widths, startup_ratio, required=2.0):
    """The width the design should take: W*, or the smallest width that starts with the required ratio.

    startup_ratio holds the ratio at each swept width; it is interpolated in log width.
    Returns (target, whether W* starts).
    """
    widths = np.asarray(widths, dtype=float)
    ratio = np.asarray(startup_ratio, dtype=float)
    order = np.argsort(widths)
    widths, ratio = widths[order], ratio[order]
    if optimum_width < widths[0] and ratio[0] >= required:
        raise FitError("W* lies below the sweep, where the start-up ratio was not measured")
    at_optimum = np.interp(math.log(optimum_width), np.log(widths), ratio)
    if at_optimum >= required:
        return optimum_width, True
    return startup_width(widths, ratio, required), False


def startup_width(widths, startup_ratio, required=2.0):
    """The smallest width whose start-up ratio reaches the required one, interpolated in log width."""
    widths = np.asarray(widths, dtype=float)
    ratio = np.asarray(startup_ratio, dtype=float)
    order = np.argsort(widths)
    widths, ratio = widths[order], ratio[order]
    above = np.nonzero(ratio >= required)[0]
    if len(above) == 0:
        raise FitError(f"no swept width starts with a ratio of {required}")
    first = above[0]
    if first == 0:
        raise FitError(f"the smallest swept width already starts with a ratio of {ratio[0]:.3g}, so the start-up width lies below the sweep")
    low, high = first - 1, first
    share = (required - ratio[low]) / (ratio[high] - ratio[low])
    return math.exp(math.log(widths[low]) + share * math.log(widths[high] / widths[low]))


def width_rule_pct(design_width, target):
    return 100 * abs(design_width - target) / target
