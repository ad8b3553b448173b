"""DCO tuning measurements"""

import numpy as np
import pytest

from model import dco_tuning


def sine(frequency, stop=20e-9, step=5e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_known_sine():
    print("checking a 3.75 GHz sine")
    time, signal = sine(3.75e9)
    assert dco_tuning.frequency(time, signal, 2e-9, 18e-9) == pytest.approx(3.75e9, rel=1e-5)


def test_frequency_uses_rising_crossings_only():
    print("checking that falling crossings are not counted")
    time, signal = sine(2e9)
    assert dco_tuning.frequency(time, -signal, 1e-9, 19e-9) == pytest.approx(2e9, rel=1e-5)


def test_frequency_fails_on_too_few_cycles():
    print("checking a window with too few cycles")
    time, signal = sine(3.75e9)
    with pytest.raises(ValueError):
        dco_tuning.frequency(time, signal, 2e-9, 3e-9)


def test_garbled_waveform_fails():
    print("checking a waveform with a NaN and one of unequal length")
    time, signal = sine(3.75e9)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        dco_tuning.frequency(time, signal, 2e-9, 18e-9)
    with pytest.raises(ValueError):
        dco_tuning.frequency(time[:-1], signal, 2e-9, 18e-9)


def test_peak_and_mean():
    print("checking peak and mean of an offset sine")
    time, signal = sine(1e9)
    assert dco_tuning.peak(time, 0.4 * signal + 0.8, 0, 20e-9) == pytest.approx(0.4, rel=1e-3)
    assert dco_tuning.mean(time, 0.4 * signal + 0.8, 0, 19e-9) == pytest.approx(0.8, abs=1e-3)


def test_bands_from_ideal_capacitor_steps():
    print("checking bands of an ideal LC tank")
    inductance, base, unit, span = 1e-9, 1.4e-12, 23e-15, 150e-15

    def tuned(capacitance):
        return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))

    f_cumulative = [tuned(base + unit * (2 ** (k + 1) - 1)) for k in range(5)]
    added = 4 * np.pi ** 2 * inductance * span
    f_high, f_low = dco_tuning.coarse_bands(tuned(base), f_cumulative, [0, 31], [added, added])
    assert f_high[13] == pytest.approx(tuned(base + 13 * unit), rel=1e-9)
    assert f_low[13] == pytest.approx(tuned(base + 13 * unit + span), rel=1e-9)
    overlap, _ = dco_tuning.least_overlap(f_high, f_low)
    assert 100 * (span - unit) / unit * 0.9 < overlap < 100 * (span - unit) / unit * 1.1


def test_bands_follow_a_short_bit():
    print("checking that a short bit 3 shows as the least overlap at the major carry")
    inductance, base, unit, span = 1e-9, 1.4e-12, 23e-15, 40e-15

    def tuned(capacitance):
        return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))

    weights = np.array([1, 2, 4, 7.5, 16])
    f_cumulative = [tuned(base + unit * weights[: k + 1].sum()) for k in range(5)]
    added = 4 * np.pi ** 2 * inductance * span
    f_high, f_low = dco_tuning.coarse_bands(tuned(base), f_cumulative, [0, 31], [added, added])
    overlap, worst = dco_tuning.least_overlap(f_high, f_low)
    assert worst == 15
    assert 10 < overlap < 22


def test_least_overlap_picks_the_worst_pair_in_either_order():
    print("checking that the least overlap is found wherever it lies")
    f_high = np.array([4.0, 3.9, 3.8, 3.7])
    f_low = np.array([3.85, 3.78, 3.69, 3.6])
    assert dco_tuning.least_overlap(f_high, f_low) == (pytest.approx(10.0), 2)
    f_low = np.array([3.89, 3.78, 3.65, 3.6])
    assert dco_tuning.least_overlap(f_high, f_low) == (pytest.approx(10.0), 0)


def test_gap_gives_negative_overlap():
    print("checking that a gap between bands is negative")
    overlap, worst = dco_tuning.least_overlap([4.0, 3.8, 3.6], [3.85, 3.7, 3.5])
    assert overlap == pytest.approx(-50.0)
    assert worst == 1


def test_non_monotonic_coarse_code_fails():
    print("checking that a coarse code that raises the frequency fails")
    with pytest.raises(ValueError):
        dco_tuning.least_overlap([4.0, 4.1, 3.6], [3.5, 3.6, 3.4])
