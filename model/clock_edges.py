"""Clock edge measurements"""

import numpy as np


class WaveformError(ValueError):
    """A waveform that cannot give the figure asked for."""


def load_wrdata(path, columns):
    """Read an ngspice wrdata file as time and one array per signal."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        raise WaveformError(f"{path}: expected {2 * columns} columns, read {data.shape}")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing or a value is not finite")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, value, level=0.0, rising=True):
    """Interpolated times where value crosses level in one direction.

    A rising crossing goes from below the level to at or above it, a falling one from above to at
    or below it.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("a waveform value is not finite")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_ratios(clock_edges, output_edges, tolerance=0.25):
    """Each output period in whole clock periods, from the median clock period.

    The first output edge after a reset can lag by a fraction of a clock period, so
    counting clock edges between output edges could lose one; the rounded ratio cannot.
    """
    clock_edges = np.asarray(clock_edges, float)
    output_edges = np.asarray(output_edges, float)
    if output_edges.size < 2:
        raise WaveformError("fewer than two output edges")
    if clock_edges.size < 3:
        raise WaveformError("fewer than three clock edges")
    ratios = np.diff(output_edges) / np.median(np.diff(clock_edges))
    whole = np.rint(ratios)
    if np.any(np.abs(ratios - whole) > tolerance):
        raise WaveformError(f"output periods are not whole clock periods: {np.round(ratios, 2)}")
    return whole.astype(int)


def duty_cycle(time, value, level):
    """Mean high share of the whole periods between the first and last rising edge."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    if rises.size < 2:
        raise WaveformError("fewer than two rising edges")
    start, stop = rises[0], rises[-1]
    falls = falls[(falls > start) & (falls < stop)]
    if falls.size != rises.size - 1:
        raise WaveformError("rising and falling edges do not alternate")
    return float(np.mean((falls - rises[:-1]) / np.diff(rises)))


def transition_time(time, value, low, high, rising=True):
    """Mean time from low to high (rising) or high to low (falling) over every full edge."""
    if rising:
        starts = crossings(time, value, low, True)
        ends = crossings(time, value, high, True)
    else:
        starts = crossings(time, value, high, False)
        ends = crossings(time, value, low, False)
    if starts.size == 0 or ends.size == 0:
        raise WaveformError("no full transition")
    durations = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            durations.append(later[0] - start)
    if not durations:
        raise WaveformError("no full transition")
    return float(np.mean(durations))


def fundamental(time, value, frequency, periods):
    """Complex amplitude at the frequency over the last whole periods, on a uniform resample."""
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise WaveformError("the waveform is shorter than the periods asked for")
    samples = 64 * periods
    grid = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    resampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.mean(resampled * phasor)


def input_capacitance(time, voltage, current, frequency, periods):
    """Capacitance from the fundamental of the current into a node and of its voltage."""
    volts = fundamental(time, voltage, frequency, periods)
    amps = fundamental(time, current, frequency, periods)
    if abs(volts) == 0:
        raise WaveformError("no voltage at the frequency")
    admittance = amps / volts
    return float(admittance.imag / (2 * np.pi * frequency))
