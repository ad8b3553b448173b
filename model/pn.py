"""Phase noise from impulse sensitivity and device noise"""

import math

import numpy as np

from model.clock_edges import crossings as level_crossings

BOLTZMANN = 1.380649e-23


class ExtractionError(ValueError):
    """A waveform from which no trustworthy sensitivity can be read."""


def kick_response(time, voltage, kicks, settle, start, width=0.0):
    """Phase step caused by each kick, and the phase at which it landed.

    voltage is the differential tank voltage; phase 0 is its rising zero crossing. Crossings from
    start on are fitted as one steady period plus a slow drift, with one time offset for each interval
    between kicks; crossings within settle after a kick (or within width before it) are left out.
    Returns (period, kick_phase, phase_step) with phases in radians and a positive step an advance.
    """
    kicks = np.asarray(kicks, dtype=float)
    crossings = level_crossings(time, voltage)
    crossings = crossings[crossings >= start]
    if len(crossings) < 8:
        raise ExtractionError(f"only {len(crossings)} rising crossings after {start:.3g} s: the oscillator is not running")
    periods = np.diff(crossings)
    typical = np.median(periods)
    if np.any(np.abs(periods / typical - 1) > 0.2):
        raise ExtractionError("the period varies by more than 20 % between cycles: a crossing is missing or the oscillation is unsteady")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise ExtractionError("a kick lies outside the steady part of the waveform")

    # Number the cycles and find each crossing's interval
    cycle = np.rint((crossings - crossings[0]) / typical)
    interval = np.searchsorted(kicks, crossings)
    since = crossings - np.concatenate(([-np.inf], kicks))[interval]
    until = np.concatenate((kicks, [np.inf]))[interval] - crossings
    keep = (since > settle) & (until > width)
    for number in range(len(kicks) + 1):
        if np.count_nonzero(keep & (interval == number)) < 2:
            raise ExtractionError(f"interval {number} keeps fewer than two crossings: kicks are too close for the settling time")

    # Fit period, drift and one offset an interval
    scale = cycle[keep] / max(cycle[-1], 1)
    matrix = np.zeros((np.count_nonzero(keep), len(kicks) + 4))
    matrix[:, 0] = cycle[keep]
    matrix[:, 1] = scale ** 2
    matrix[:, 2] = scale ** 3
    matrix[np.arange(len(matrix)), 3 + interval[keep]] = 1.0
    solution = np.linalg.lstsq(matrix, crossings[keep], rcond=None)[0]
    period = solution[0]
    offsets = solution[3:]

    # Convert offsets into phase steps and kick times into phases
    phase_step = -2 * math.pi * np.diff(offsets) / period
    def predicted(number, n):
        s = n / max(cycle[-1], 1)
        return period * n + solution[1] * s ** 2 + solution[2] * s ** 3 + offsets[number]
    kick_phase = np.empty(len(kicks))
    for number, moment in enumerate(kicks):
        n = (moment - offsets[number]) / period
        for _ in range(3):
            n += (moment - predicted(number, n)) / period
        kick_phase[number] = 2 * math.pi * (n - math.floor(n))
    return period, kick_phase, phase_step


def fourier_fit(phase, value, harmonics=4):
    """Least-squares Fourier coefficients [a0, a1, b1, a2, b2, ...] of samples over one cycle."""
    phase = np.asarray(phase, dtype=float)
    if len(phase) < 2 * harmonics + 2:
        raise ExtractionError(f"{len(phase)} samples cannot fit {harmonics} harmonics")
    ordered = np.sort(np.mod(phase, 2 * math.pi))
    gap = np.max(np.diff(np.concatenate((ordered, [ordered[0] + 2 * math.pi]))))
    if gap > math.pi / harmonics:
        raise ExtractionError(f"the samples leave a gap of {gap:.2f} rad in the cycle, too wide for {harmonics} harmonics")
    return np.linalg.lstsq(fourier_matrix(phase, harmonics), np.asarray(value, dtype=float), rcond=None)[0]


def fourier_matrix(phase, harmonics):
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    return np.column_stack(columns)


def fourier_eval(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    return fourier_matrix(phase, (len(coefficients) - 1) // 2) @ coefficients


def pair_phase_noise(offset, sensitivity, white, flicker):
    """Single-sideband phase noise (linear, 1/Hz) of the complementary pair at an offset frequency.

    sensitivity is the differential impulse sensitivity (rad/C for +q into outp and -q into outn) at
    evenly spaced phases. white and flicker are lists of the four pair devices' drain-current noise
    densities (A^2/Hz, flicker taken at the offset) at the same phases. The pair's equivalent
    differential noise current is (a + b)/2 with a and b the PMOS and NMOS densities, each device
    reaching the tank through half the differential sensitivity. White noise counts through the rms
    of the effective sensitivity; flicker noise only through its cycle average, once a device.
    Returns (white part, flicker part).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if len(white) != 4 or len(flicker) != 4:
        raise ValueError("give the densities of the four pair devices")
    omega = 2 * math.pi * offset
    equivalent = sum(np.asarray(density, dtype=float) for density in white) / 4
    white_part = np.mean(sensitivity ** 2 * equivalent) / (2 * omega ** 2)
    flicker_part = sum(np.mean(sensitivity * np.sqrt(np.asarray(density, dtype=float))) ** 2 for density in flicker) / 4 / (2 * omega ** 2)
    return white_part, flicker_part


def tank_phase_noise(offset, sensitivity, conductance, temperature):
    """Phase noise (linear, 1/Hz) of the tank's loss, a differential conductance at the given temperature in Celsius."""
    density = 4 * BOLTZMANN * (temperature + 273.15) * conductance
    omega = 2 * math.pi * offset
    return np.mean(np.asarray(sensitivity, dtype=float) ** 2) * density / (2 * omega ** 2)


def to_dbc(value):
    if not value > 0:
        raise ValueError(f"phase noise {value} is not positive")
    return 10 * math.log10(value)
