"""Phase noise from impulse sensitivity: known answers and bad inputs"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import clock_edges, pn, spice_io, sweep

CASES = Path(__file__).parent / "cases"
FREQUENCY = 3.75e9


def waveform(steps, kicks, settle_error=0.0, drift=0.0):
    """A differential tank voltage whose phase jumps by each step at each kick.

    settle_error adds a phase error right after each kick that decays within 1 ns, as the
    amplitude does in the circuit; drift makes the frequency creep as a start-up tail would.
    """
    time = np.arange(0, 60e-9, 1e-12)
    phase = 2 * math.pi * FREQUENCY * time + drift * (time / 60e-9) ** 2
    for moment, step in zip(kicks, steps):
        after = time >= moment
        phase[after] += step
        phase[after] += settle_error * np.exp(-(time[after] - moment) / 0.2e-9)
    return time, 0.8 * np.sin(phase)


def test_rising_crossings_of_a_sine():
    print("finding rising crossings")
    time = np.arange(0, 5e-9, 1e-12)
    delay = 37e-12
    crossings = clock_edges.crossings(time, np.sin(2 * math.pi * FREQUENCY * (time - delay)))
    period = 1 / FREQUENCY
    assert crossings[0] == pytest.approx(delay, abs=2e-15)
    assert np.allclose(np.diff(crossings), period, atol=2e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_steps_keep_size_and_sign(sign):
    print(f"reading phase steps of sign {sign:+d}")
    kicks = [10.3e-9, 14.1e-9, 18.2e-9, 22.05e-9, 26.0e-9, 30.7e-9, 34.4e-9, 38.3e-9]
    steps = sign * np.array([0.02, 0.005, -0.01, 0.03, 0.0, 0.015, -0.02, 0.01])
    time, voltage = waveform(steps, kicks, settle_error=0.01, drift=0.05)
    period, phase, measured = pn.kick_response(time, voltage, kicks, settle=1.5e-9, start=2e-9)
    assert period == pytest.approx(1 / FREQUENCY, rel=1e-4)
    assert np.allclose(measured, steps, atol=2e-4)


def test_kick_phase_is_measured_from_the_rising_crossing():
    print("placing kicks in the cycle")
    period = 1 / FREQUENCY
    shares = [0.0625, 0.25, 0.5, 0.8]
    kicks = [10e-9 + share * period + 3e-9 * k for k, share in enumerate(shares)]
    kicks = [moment - (moment % period) + share * period for moment, share in zip(kicks, shares)]
    time, voltage = waveform([0.0] * 4, kicks)
    _, phase, _ = pn.kick_response(time, voltage, kicks, settle=1e-9, start=2e-9)
    assert np.allclose(phase, 2 * math.pi * np.array(shares), atol=2e-3)


def test_kicks_too_close_or_no_oscillation_raise():
    print("rejecting waveforms that give no sensitivity")
    kicks = [10e-9, 10.5e-9, 20e-9]
    time, voltage = waveform([0.01, 0.01, 0.01], kicks)
    with pytest.raises(pn.ExtractionError):
        pn.kick_response(time, voltage, kicks, settle=1.5e-9, start=2e-9)
    with pytest.raises(pn.ExtractionError):
        pn.kick_response(time, np.full_like(time, 0.6), [20e-9], settle=1e-9, start=2e-9)


def test_fourier_fit_returns_known_coefficients():
    print("fitting a known sensitivity")
    phase = np.linspace(0, 2 * math.pi, 12, endpoint=False) + 0.1
    value = 0.2 + 1.5 * np.cos(phase) - 0.7 * np.sin(phase) + 0.3 * np.cos(3 * phase)
    coefficients = pn.fourier_fit(phase, value, 3)
    assert np.allclose(coefficients, [0.2, 1.5, -0.7, 0, 0, 0.3, 0], atol=1e-12)
    assert pn.fourier_eval(coefficients, [0.0])[0] == pytest.approx(2.0)
    with pytest.raises(pn.ExtractionError, match="gap"):
        pn.fourier_fit(np.linspace(2.7, 3.3, 12), value, 3)


def test_pair_noise_of_constant_sources_uses_a_plus_b_over_two():
    print("combining stationary pair noise")
    offset = 1e6
    omega = 2 * math.pi * offset
    sensitivity = np.full(16, 1e12)
    pmos, nmos = 4e-22, 1e-22
    white = [np.full(16, nmos), np.full(16, nmos), np.full(16, pmos), np.full(16, pmos)]
    flicker = [np.zeros(16)] * 4
    white_part, flicker_part = pn.pair_phase_noise(offset, sensitivity, white, flicker)
    assert white_part == pytest.approx(1e24 * (pmos + nmos) / 2 / (2 * omega ** 2), rel=1e-12)
    assert flicker_part == 0


def test_cyclostationary_noise_has_closed_forms():
    print("combining noise that flows half a cycle")
    offset = 1e6
    omega = 2 * math.pi * offset
    phase = 2 * math.pi * np.arange(4096) / 4096
    height, density = 1e12, 1e-21
    sensitivity = height * np.cos(phase)
    on = np.where(np.cos(phase) > 0, density, 0.0)
    off = np.where(np.cos(phase) < 0, density, 0.0)
    quiet = np.zeros_like(phase)
    white_part, flicker_part = pn.pair_phase_noise(offset, sensitivity, [on, off, quiet, quiet], [on, off, quiet, quiet])
    # mean(cos^2 on half the cycle) = 1/4 for each device; mean(cos on half the cycle) = 1/pi
    assert white_part == pytest.approx(height ** 2 * density * (1 / 4 + 1 / 4) / 4 / (2 * omega ** 2), rel=1e-3)
    assert flicker_part == pytest.approx(2 * (height * math.sqrt(density) / math.pi) ** 2 / 4 / (2 * omega ** 2), rel=1e-3)
    # Noise that flows evenly through the cycle is not upconverted by a sensitivity with no average
    _, flicker_even = pn.pair_phase_noise(offset, sensitivity, [on] * 4, [on + off] * 4)
    assert flicker_even == pytest.approx(0, abs=1e-12 * flicker_part)


def test_tank_noise_closed_form():
    offset = 1e6
    conductance, celsius = 4e-3, 105.0
    value = pn.tank_phase_noise(offset, np.full(8, 2e12), conductance, celsius)
    expected = 4e24 * 4 * pn.BOLTZMANN * (celsius + 273.15) * conductance / (2 * (2 * math.pi * offset) ** 2)
    assert value == pytest.approx(expected, rel=1e-12)
    assert pn.to_dbc(1e-11) == pytest.approx(-110.0)
    with pytest.raises(ValueError):
        pn.to_dbc(0.0)


def test_wrdata_good_and_garbled():
    print("reading ngspice tables")
    table = spice_io.read_table(CASES / "model_wrdata_good.txt", ["time", "v(outp)", "v(outn)"])
    assert table["v(outn)"][-1] == pytest.approx(0.58)
    for name, message in (("model_wrdata_truncated.txt", "columns"), ("model_wrdata_nan.txt", "nan")):
        with pytest.raises(spice_io.SpiceError, match=message):
            spice_io.read_table(CASES / name, ["time", "v(outp)"])
    with pytest.raises(spice_io.SpiceError, match="missing"):
        spice_io.read_table(CASES / "model_wrdata_good.txt", ["time", "v(tail)"])
    with pytest.raises(spice_io.SpiceError, match="no output"):
        spice_io.read_table(CASES / "model_wrdata_absent.txt", ["time"])


def test_logs_with_errors_or_failed_measures_raise():
    print("reading ngspice logs")
    good = (CASES / "model_ngspice_good.log").read_text()
    assert spice_io.read_values(good, ["v(outp)"])["v(outp)"] == pytest.approx(0.5854375)
    with pytest.raises(spice_io.SpiceError, match="failed"):
        spice_io.read_values((CASES / "model_ngspice_failed_measure.log").read_text(), ["real(id)"])
    with pytest.raises(spice_io.SpiceError, match="reported"):
        spice_io.read_values((CASES / "model_ngspice_error.log").read_text(), ["v(outp)"])
    with pytest.raises(spice_io.SpiceError, match="missing"):
        spice_io.read_values(good, ["v(tail)"])
    with pytest.raises(spice_io.SpiceError, match="nan"):
        spice_io.read_values("v(outp) = nan\n", ["v(outp)"])


@pytest.mark.parametrize("error", [-3e-3, 0.0, 3e-3])
def test_kicks_cover_the_cycle_when_the_period_guess_is_off(error):
    print(f"spreading kicks with a period guess off by {error:+.1e}")
    period = 1 / FREQUENCY
    times = np.array(sweep.kick_times(period))
    phase = 2 * math.pi * np.mod((times - sweep.START) / (period * (1 + error)), 1.0)
    joined = np.mod(np.concatenate((phase[0::2], phase[1::2] + math.pi)), 2 * math.pi)
    ordered = np.sort(joined)
    gap = np.max(np.diff(np.concatenate((ordered, [ordered[0] + 2 * math.pi]))))
    assert gap < math.pi / sweep.HARMONICS


def test_netlist_pair_is_found_and_scaled():
    print("scaling the pair in a netlist")
    dco = sweep.Dco((CASES / "model_dco_netlist.spice").read_text())
    assert dco.width == pytest.approx(120e-6)
    assert dco.ratio == pytest.approx(2.0)
    assert dco.vector("tail") == "xd.xcore.tail"
    assert dco.vector("outn") == "outn"
    scaled = sweep.Dco(dco.scaled(0.5))
    assert scaled.devices["XM2"].width == pytest.approx(60e-6)
    assert scaled.devices["XM3"].width == pytest.approx(120e-6)
    assert scaled.devices["XM3"].fingers == 40
    assert "XM5 tail ibias vdd vdd sg13_lv_pmos w=200u" in scaled.text
    assert not any(line.startswith("XM1") for line in dco.without_pair().splitlines())
    with pytest.raises(sweep.SweepError, match="XM4"):
        sweep.Dco(dco.text.replace("XM4", "XM9"))


def test_width_scales_from_the_environment():
    print("reading the sweep's widths from MODEL_WIDTH_SCALES")
    assert sweep.scales_from({}, sweep.SCALES) == sweep.SCALES
    assert sweep.scales_from({"MODEL_WIDTH_SCALES": "1.25 0.3, 1"}, sweep.SCALES) == (0.3, 1.0, 1.25)
    for garbled in ("0.3 x 1", "0.3 0.5", "0 1", "-0.5 1"):
        with pytest.raises(sweep.SweepError, match="MODEL_WIDTH_SCALES"):
            sweep.scales_from({"MODEL_WIDTH_SCALES": garbled}, sweep.SCALES)


class Tuned:
    def __init__(self, scale, code, slope):
        self.scale, self.code, self.slope = scale, code, slope


def test_index_guess_extrapolates_from_the_nearest_widths():
    print("guessing a tuning index from the widths already tuned")
    assert sweep.index_guess(0.8, [], 150, 2e-23) == (150, 2e-23)
    assert sweep.index_guess(0.8, [Tuned(1.0, 186, 3e-23)], 150, 2e-23) == (186, 3e-23)
    # A wider pair needs a lower index: 40 indices per 0.15 of scale, in both orders of the list
    points = [Tuned(1.0, 186, 3e-23), Tuned(0.85, 226, 4e-23), Tuned(0.3, 350, 5e-23)]
    for listed in (points, points[::-1]):
        guess, slope = sweep.index_guess(0.7, listed, 150, 2e-23)
        assert guess == pytest.approx(266)
        assert slope == 4e-23
        guess, slope = sweep.index_guess(1.25, listed, 150, 2e-23)
        assert guess == pytest.approx(186 - 40 / 0.15 * 0.25)
        assert slope == 3e-23
