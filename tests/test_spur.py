"""Known answers for the spur bench's measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from model import clock_edges  # noqa: E402

CARRIER = 3.75e9


def modulated_edges(amplitudes, start=0.0, stop=90e-9, drift=0.0):
    """Oscillator edges with sinusoidal timing modulation at multiples of 125 MHz and a slow drift."""
    ideal = np.arange(start, stop, 1 / CARRIER)
    edges = ideal + drift * ideal ** 2
    for k, amplitude in amplitudes.items():
        edges = edges + amplitude * np.sin(2 * np.pi * k * 125e6 * ideal + 0.3 * k)
    return edges


def test_timing_tones_read_each_harmonic():
    print("reading 0.1 ps at 125 MHz and 0.05 ps at 250 MHz through a settling drift")
    edges = modulated_edges({1: 0.1e-12, 2: 0.05e-12}, drift=2e3)
    frequency, tones = spur.timing_tones(edges, 9e-9, 41e-9)
    assert frequency == pytest.approx(CARRIER, rel=1e-3)
    assert tones[1] == pytest.approx(0.1e-12, rel=0.03)
    assert tones[2] == pytest.approx(0.05e-12, rel=0.03)
    assert tones[3] < 0.005e-12


def test_timing_tones_refuse_a_partial_window():
    print("refusing a window that is not whole reference cycles, or has too few edges")
    edges = modulated_edges({1: 0.1e-12})
    with pytest.raises(ValueError):
        spur.timing_tones(edges, 9e-9, 40e-9)
    with pytest.raises(ValueError):
        spur.timing_tones(edges[:10], 0.0, 8e-9)


def test_spur_level_of_a_known_modulation():
    print("0.1 ps of timing modulation on 3.75 GHz is a sideband of 20 log10(pi f A)")
    assert spur.spur_dbc(0.1e-12, CARRIER) == pytest.approx(20 * math.log10(math.pi * CARRIER * 0.1e-12), abs=1e-9)
    assert spur.spur_dbc(0.1e-12, CARRIER) == pytest.approx(-58.58, abs=0.01)
    assert spur.spur_dbc(0.2e-12, CARRIER) - spur.spur_dbc(0.1e-12, CARRIER) == pytest.approx(6.02, abs=0.01)


def test_pattern_tones_measure_off_bin_amplitudes():
    print("reading a tone between bins with the flat-top window")
    rate = 1e9
    n = np.arange(1 << 14)
    frequency = 31.25e6 + 0.4 * rate / n.size
    timing = 0.3e-12 * np.sin(2 * np.pi * frequency * n / rate) + 1e-15 * n
    frequencies, amplitude = spur.pattern_tones(timing, rate)
    peak = np.argmax(amplitude)
    assert frequencies[peak] == pytest.approx(frequency, abs=2 * rate / n.size)
    assert amplitude[peak] == pytest.approx(0.3e-12, rel=0.01)


def test_pattern_tones_refuse_garbled_records():
    print("refusing a short or non-finite timing record")
    with pytest.raises(ValueError):
        spur.pattern_tones(np.zeros(100), 1e9)
    record = np.zeros(4096)
    record[7] = np.nan
    with pytest.raises(ValueError):
        spur.pattern_tones(record, 1e9)


def test_combine_adds_equal_offsets_in_phase_in_both_orders():
    print("combining pattern and coupled tones, each way round")
    pattern = {125e6: -50.0, 62.5e6: -45.0}
    coupled = {125e6: -50.0, 250e6: -70.0}
    for first, second in ((pattern, coupled), (coupled, pattern)):
        level, offset = spur.combine(first, second)
        assert offset == 125e6
        assert level == pytest.approx(-50.0 + 20 * math.log10(2), abs=1e-6)
    # A louder subharmonic wins whichever part carries it
    for first, second in (({62.5e6: -40.0}, coupled), (coupled, {62.5e6: -40.0})):
        assert spur.combine(first, second) == (pytest.approx(-40.0), 62.5e6)
    with pytest.raises(ValueError):
        spur.combine({}, {})


def test_conversions_read_counts_and_signs():
    print("reading two conversions from count and sign alone, and refusing one that lies past the run")
    time = np.linspace(0, 30e-9, 3001)
    edges = np.array([2e-9, 10e-9])
    count = np.where(time < 9e-9, 5.0, 12.0)
    sign = np.where(time < 9e-9, 1.2, 0.0)
    counts, signs = spur.conversions(time, count, sign, edges, 1.2)
    assert list(counts) == [5, 12] and list(signs) == [1, -1]
    with pytest.raises(clock_edges.WaveformError):
        spur.conversions(time, count, sign, np.array([2e-9, 28e-9]), 1.2)


def test_deck_shares_one_supply_network():
    print("checking that the DCO, buffer and TDC sit on the supply network's node")
    run = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    text, edges = spur.deck(run, "k.spice")
    assert "lpackage vpackage vdd" in text and "vsupply vsupply 0 1.2" in text
    for line in ("kdc_dco", "kdc_clkbuf", "kdc_tdc", "kdc_bias"):
        assert any(row.endswith(line) and " vdd 0 " in row for row in text.splitlines())
    assert len(edges) == len(spur.OFFSETS)
    assert all(abs((stop - start) * 125e6 - round((stop - start) * 125e6)) < 1e-6 for start, stop in spur.WINDOWS)


def test_converter_step_from_a_few_conversions():
    print("reading the TDC step from three conversions a side, with one side's codes pushed out by 30 ps")
    offsets = np.array([-105, -82, -60, 60, 82, 105]) * 1e-12
    for step in (7e-12, 13e-12):
        shifted = np.abs(offsets) - np.where(offsets < 0, 30e-12, 0.0)
        counts = np.floor(shifted / step).astype(int)
        signs = np.sign(offsets)
        assert spur.converter_step(offsets, counts, signs) == pytest.approx(step, rel=0.12)
    counts = np.floor(np.abs(offsets) / 8e-12).astype(int)
    assert spur.converter_step(offsets, counts, np.sign(offsets)) == pytest.approx(8e-12, rel=0.1)


def test_converter_step_refuses_swapped_signs_and_dead_sides():
    print("refusing a swapped sign and a side with a single code")
    offsets = np.array([-105, -82, -60, 60, 82, 105]) * 1e-12
    counts = np.floor(np.abs(offsets) / 8e-12).astype(int)
    with pytest.raises(ValueError):
        spur.converter_step(offsets, counts, -np.sign(offsets))
    with pytest.raises(ValueError):
        spur.converter_step(offsets, np.where(offsets < 0, 3, counts), np.sign(offsets))
