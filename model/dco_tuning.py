"""DCO tuning measurements"""

import numpy as np

from model import clock_edges


def frequency(time, signal, start, stop, least_cycles=8):
    """Mean frequency of the rising crossings between start and stop."""
    edges = clock_edges.crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_cycles + 1:
        raise ValueError(f"only {edges.size} crossings between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def peak(time, signal, start, stop):
    """Half the peak-to-peak value between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = np.asarray(signal, dtype=float)[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise ValueError("no samples in the window")
    return 0.5 * (inside.max() - inside.min())


def mean(time, signal, start, stop):
    """Time average between start and stop (trapezoidal, for uneven steps)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples in the window")
    return np.trapezoid(signal[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def coarse_bands(f_base, f_cumulative, span_codes, span_values):
    """Band edges of every coarse code from cumulative bit measurements.

    f_base: frequency at coarse code 0 with the other banks empty.
    f_cumulative: frequency at coarse code 2^(k+1) - 1 for each bit k, the other banks empty.
    span_codes, span_values: added 1/f^2 of the full acquisition and tracking banks at a few
    coarse codes, interpolated in between.
    Capacitance adds in 1/f^2, so each band's edges follow from sums there.
    """
    f_cumulative = np.asarray(f_cumulative, dtype=float)
    if f_base <= 0 or np.any(f_cumulative <= 0):
        raise ValueError("frequencies must be positive")
    base = 1.0 / f_base ** 2
    levels = np.concatenate(([base], 1.0 / f_cumulative ** 2))
    steps = np.diff(levels)
    codes = np.arange(2 ** f_cumulative.size)
    bits = (codes[:, None] >> np.arange(f_cumulative.size)[None, :]) & 1
    top = base + bits @ steps
    bottom = top + np.interp(codes, span_codes, span_values)
    return 1.0 / np.sqrt(top), 1.0 / np.sqrt(bottom)


def least_overlap(f_high, f_low):
    """Least overlap of adjacent bands in percent of the local coarse step, and its lower code.

    Code c+1 lies below code c; the overlap is f_high[c+1] - f_low[c].
    """
    f_high = np.asarray(f_high, dtype=float)
    f_low = np.asarray(f_low, dtype=float)
    if f_high.size < 2 or f_high.shape != f_low.shape:
        raise ValueError("need two bands or more with both edges")
    step = f_high[:-1] - f_high[1:]
    if np.any(step <= 0):
        raise ValueError("coarse code does not lower the frequency monotonically")
    overlap = 100.0 * (f_high[1:] - f_low[:-1]) / step
    worst = int(np.argmin(overlap))
    return float(overlap[worst]), worst
