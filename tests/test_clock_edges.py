"""Clock edge measurement tests"""

import numpy as np
import pytest

from model import clock_edges


def square(time, period, duty, rise, fall, delay=0.0):
    """Trapezoidal clock between 0 and 1 with linear edges."""
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / rise, 0, 1)
    falling = phase >= high
    value[falling] = np.clip(1 - (phase[falling] - high) / fall, 0, 1)
    return value


def test_crossings_find_rising_and_falling_edges():
    print("crossings of a ramp up and down")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert clock_edges.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert clock_edges.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_divider_ratio_is_exact():
    print("thirty clock periods between output edges, with a late first edge")
    clock = np.arange(200) * 1.0 + 0.3
    output = np.array([5.13, 35.0, 65.0, 95.0])
    assert list(clock_edges.period_ratios(clock, output)) == [30, 30, 30]
    output = np.array([5.0, 35.0, 64.0, 95.0])
    assert list(clock_edges.period_ratios(clock, output)) == [30, 29, 31]


def test_divider_ratio_needs_whole_periods():
    print("an output period of 29.5 clock periods fails")
    with pytest.raises(clock_edges.WaveformError):
        clock_edges.period_ratios(np.arange(100.0), np.array([3.0, 32.5]))


def test_divider_ratio_needs_two_edges():
    print("one output edge cannot give a ratio")
    with pytest.raises(clock_edges.WaveformError):
        clock_edges.period_ratios(np.arange(10.0), np.array([3.0]))


@pytest.mark.parametrize("duty", [0.3, 0.55])
def test_duty_cycle_of_known_clock(duty):
    print(f"duty of a {duty:.2f} clock")
    time = np.linspace(0, 20e-9, 20001)
    value = square(time, 1e-9, duty, 20e-12, 20e-12, delay=0.13e-9)
    assert clock_edges.duty_cycle(time, value, 0.5) == pytest.approx(duty, abs=2e-3)


def test_duty_cycle_fails_without_edges():
    print("a flat line has no duty")
    with pytest.raises(clock_edges.WaveformError):
        clock_edges.duty_cycle(np.linspace(0, 1, 100), np.zeros(100), 0.5)


def test_rise_and_fall_are_not_swapped():
    print("20-80 % edges of unequal rise and fall")
    time = np.linspace(0, 10e-9, 100001)
    value = square(time, 1e-9, 0.5, 40e-12, 100e-12, delay=0.05e-9)
    rise = clock_edges.transition_time(time, value, 0.2, 0.8, rising=True)
    fall = clock_edges.transition_time(time, value, 0.2, 0.8, rising=False)
    assert rise == pytest.approx(0.6 * 40e-12, rel=0.02)
    assert fall == pytest.approx(0.6 * 100e-12, rel=0.02)


def test_input_capacitance_of_a_capacitor():
    print("a 20 fF capacitor at 3.75 GHz, with a resistor beside it")
    frequency = 3.75e9
    time = np.linspace(0, 20 / frequency, 40001)
    voltage = 0.6 + 0.4 * np.sin(2 * np.pi * frequency * time)
    current = 20e-15 * 0.4 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    current += (voltage - 0.6) / 5e3
    assert clock_edges.input_capacitance(time, voltage, current, frequency, 16) == pytest.approx(20e-15, rel=1e-3)
    assert clock_edges.input_capacitance(time, voltage, -current, frequency, 16) == pytest.approx(-20e-15, rel=1e-3)


def test_wrdata_rejects_garbled_file(tmp_path):
    print("a garbled wrdata file fails")
    path = tmp_path / "garbled.dat"
    path.write_text("0 1 0 2\n1e-12 1.1 1e-12\nnot a number\n")
    with pytest.raises(clock_edges.WaveformError):
        clock_edges.load_wrdata(path, 2)
    with pytest.raises(clock_edges.WaveformError):
        clock_edges.load_wrdata(tmp_path / "missing.dat", 2)


def test_wrdata_reads_columns(tmp_path):
    print("a good wrdata file reads back")
    path = tmp_path / "good.dat"
    rows = [(k * 1e-12, 0.1 * k, k * 1e-12, -0.1 * k) for k in range(5)]
    path.write_text("\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    time, (first, second) = clock_edges.load_wrdata(path, 2)
    assert time[-1] == pytest.approx(4e-12)
    assert first[-1] == pytest.approx(0.4)
    assert second[-1] == pytest.approx(-0.4)
