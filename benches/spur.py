"""Reference spur bench"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.signal import windows

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import clock_edges, loop, pll_model, spice_io  # noqa: E402
from model.bench import environment  # noqa: E402
from model.plant import F_REF, F_TARGET, FINE_CODES, T_REF, Corner  # noqa: E402

# Deck timing: the DCO starts at zero and the TDC converts on every reference edge from FIRST_EDGE.
# The tracking code is 0 up to FINE_SWITCH and 127 after it. Each window spans whole reference cycles
# and starts after the DCO has settled, 9 ns from its start and 7.7 ns after the tracking bits switch.
FIRST_EDGE = 1e-9
OFFSETS = np.array([-105, -82, -60, 60, 82, 105]) * 1e-12
WINDOWS = ((9e-9, 25e-9), (33e-9, 41e-9))
FINE_SWITCH = 25.3e-9
STOP = 45.5e-9
CODES = (16, 24)
STEP = 5e-12
# A deck that ngspice stops with "Timestep too small" is solved again at this step. With the PFD's
# reset waiting for a grant the typical deck stopped at 25.43 ns at 5 ps and ran through at 4 ps.
CAREFUL_STEP = 4e-12

# Supply network shared by every block: package resistance and inductance, on-chip decoupling
R_PACKAGE, L_PACKAGE, C_DECOUPLING = 0.2, 0.5e-9, 50e-12

# Loop pattern run
PATTERN_SETTLE = 8192
PATTERN_CYCLES = 1 << 14
PATTERN_FRACTIONS = np.arange(8) / 8
LOWEST_OFFSET = F_REF / 64
THERM = 20


def log(message):
    print(f"spur: {message}", flush=True)


def bank_bits():
    return [f"coarse{i}" for i in range(5)] + [f"acq{i}" for i in range(48)] + [f"fine{i}" for i in range(7)]


def deck(run, kit, step=STEP):
    """The DCO, coil, bias and clock buffer beside the converting TDC, on one supply network."""
    vdd = run["vdd"]
    coarse, acq = CODES
    lines = ["* spur: DCO and TDC on a shared supply",
             f'.include "{run["header"]}"', f'.include "{run["netlist"]}"', f'.include "{kit}"',
             # rshunt: the converter's samplers hold on floating nodes (doc/failure_tdc_floating_hold.md)
             ".options method=trap klu rshunt=1e12",
             "* supply network",
             f"vsupply vsupply 0 {vdd}", f"rpackage vsupply vpackage {R_PACKAGE}", f"lpackage vpackage vdd {L_PACKAGE:.4e}",
             f"cdecoupling vdd 0 {C_DECOUPLING:.4e}"]

    # Drive the banks through kit buffers; the tracking bits turn on at FINE_SWITCH
    levels = [(coarse >> i) & 1 for i in range(5)] + [int(i < acq) for i in range(48)] + [0] * 7
    for bit, level in zip(bank_bits(), levels):
        if bit.startswith("fine"):
            lines.append(f"vs_{bit} s_{bit} 0 pwl(0 0 {FINE_SWITCH:.4e} 0 {FINE_SWITCH + 50e-12:.4e} {vdd})")
        else:
            lines.append(f"vs_{bit} s_{bit} 0 {level * vdd:g}")
        lines.append(f"xb_{bit} {bit} s_{bit} vdd 0 sg13g2_buf_1")
    lines += [f"xdco outp outn ibias bias_fast {' '.join(bank_bits())} vdd 0 kdc_dco",
              "vbias_fast bias_fast 0 0",
              "xcoil outp outn 0 kdc_coil",
              "xbias ibias vdd 0 kdc_bias",
              "xbuf outp outn clk_adc clk_div vdd 0 kdc_clkbuf",
              "cadc clk_adc 0 150f", "cdiv clk_div 0 20f", "cwire_p outp 0 8f", "cwire_n outn 0 8f"]

    # Feed the TDC through kit inverters from 50 ohm sources
    edges = FIRST_EDGE + T_REF * np.arange(len(OFFSETS))
    lines.append(loop.reference(edges, vdd))
    points = ["0 0"]
    for edge, offset in zip(edges, OFFSETS):
        rise = edge + offset
        points += [f"{rise:.6e} 0", f"{rise + 30e-12:.6e} {vdd}", f"{rise + T_REF / 2:.6e} {vdd}", f"{rise + T_REF / 2 + 30e-12:.6e} 0"]
    lines += [f"vdivider div_src 0 pwl({' '.join(points)})", "rdivider div_src div_in 50",
              "xr1 ref_a ref_in vdd 0 sg13g2_inv_2", "xr2 ref_t ref_a vdd 0 sg13g2_inv_2",
              "xd1 div_a div_in vdd 0 sg13g2_inv_1", "xd2 div_t div_a vdd 0 sg13g2_inv_2",
              f"xtdc ref_t div_t {' '.join(f'therm{i}' for i in range(THERM))} sign done up dn vdd 0 kdc_tdc",
              *(f"xq{i} q{i} therm{i} vdd 0 sg13g2_buf_1" for i in range(THERM)),
              "xqs qs sign vdd 0 sg13g2_buf_1", "xqd qd done vdd 0 sg13g2_buf_1",
              f"bcount count 0 v = ({' + '.join(f'v(therm{i})' for i in range(THERM))})/{vdd}",
              ".ic v(outp)={0.5*vdd+0.1} v(outn)={0.5*vdd-0.1}",
              f".tran {step:.3e} {STOP:.4e} 0 {step:.3e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run", "rusage time",
              "wrdata spur.dat v(outp) v(outn) v(count) v(sign) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


# Measurements

def conversions(time, count, sign, edges, vdd):
    """Count and sign of each conversion, read half a cycle after its reference edge.

    The code comes from the thermometer count and the sign alone, as in the logic, so a conversion
    still running there reads the stages it has passed.
    """
    counts, signs = [], []
    for edge in edges:
        at = edge + T_REF / 2 + 0.2e-9
        if at > time[-1]:
            raise clock_edges.WaveformError("the run ends before the last conversion is read")
        counts.append(int(round(np.interp(at, time, count))))
        signs.append(1 if np.interp(at, time, sign) > 0.5 * vdd else -1)
    return np.array(counts), np.array(signs)


def converter_step(offsets, counts, signs, stages=THERM):
    """Mean TDC step from a few conversions on each side, leaving out the zero code and full scale.

    The reference and divider paths into the TDC differ, so one side's first codes can sit tens of
    picoseconds further out than the other's. Each side's slope is therefore fitted on its own.
    """
    offsets, counts, signs = (np.asarray(value, dtype=float) for value in (offsets, counts, signs))
    if not offsets.shape == counts.shape == signs.shape:
        raise ValueError("offsets, counts and signs must match")
    steps = []
    for side in (1, -1):
        keep = (signs == side) & (np.sign(offsets) == side) & (counts >= 1) & (counts <= stages - 1)
        if np.unique(counts[keep]).size < 2:
            raise ValueError("fewer than two distinct in-range codes on one side")
        slope = np.polyfit(np.abs(offsets[keep]), counts[keep], 1)[0]
        if slope <= 0:
            raise ValueError("the TDC count does not grow with the input on one side")
        steps.append(1 / slope)
    return float(np.mean(steps))


def timing_tones(edges, start, stop, harmonics=(1, 2, 3), rate=F_REF):
    """Mean frequency and the timing modulation (s, amplitude) at multiples of rate, from oscillator edges.

    The window must span a whole number of periods of rate. A quadratic in the edge number is removed
    first, so that the mean frequency and a settling drift do not leak into the tones.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges < stop)]
    periods = (stop - start) * rate
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError("the window must span whole periods of the modulation")
    if edges.size < 20:
        raise ValueError(f"only {edges.size} oscillator edges in the window")
    number = np.arange(edges.size)
    fit = np.polyfit(number, edges, 2)
    residual = edges - np.polyval(fit, number)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    tones = {k: 2 * abs(np.mean(residual * np.exp(-2j * np.pi * k * rate * edges))) for k in harmonics}
    return frequency, tones


def spur_dbc(timing_amplitude, carrier):
    """Sideband of a sinusoidal timing modulation, narrowband: 20 log10(phi / 2)."""
    if not timing_amplitude > 0:
        return -300.0
    return float(20 * np.log10(np.pi * carrier * timing_amplitude))


def pattern_tones(timing, rate, lowest=LOWEST_OFFSET):
    """Amplitude of every tone of a timing record above lowest (flat-top window), as (frequencies, amplitudes)."""
    timing = np.asarray(timing, dtype=float)
    if timing.size < 256 or not np.all(np.isfinite(timing)):
        raise ValueError("the timing record is short or holds a non-finite value")
    timing = timing - np.polyval(np.polyfit(np.arange(timing.size), timing, 1), np.arange(timing.size))
    window = windows.flattop(timing.size, sym=False)
    spectrum = np.fft.rfft(timing * window)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    frequencies = np.fft.rfftfreq(timing.size, 1 / rate)
    keep = frequencies >= lowest
    return frequencies[keep], amplitude[keep]


def combine(pattern, coupled):
    """Worst tone when tones at the same offset add in phase: {offset: dBc} in, (dBc, offset) out."""
    if not pattern and not coupled:
        raise ValueError("no tone to combine")
    offsets = set(pattern) | set(coupled)
    total = {f: 20 * np.log10(sum(10 ** (part[f] / 20) for part in (pattern, coupled) if f in part)) for f in offsets}
    worst = max(total, key=total.get)
    return float(total[worst]), worst


def loop_pattern(k_fine, f_mid, tdc_step):
    """Tones of the locked, noise-free quantised loop at this K_fine and TDC step, as {offset: dBc}.

    Without noise the tracking code settles into a fixed pattern, which puts all of its power into
    tones. The pattern follows where the target lies between two tracking codes, which drifts with
    temperature, so each tone is the worst over eight positions a code apart by an eighth.
    """
    corner = Corner(name="spur", f_mid=f_mid, k_fine=k_fine, tdc_step=tdc_step)
    model = pll_model.Model(corner)
    alpha, beta, g0, cal_fail = model.gaincal(model.locked_state(corner.temp0))
    log(f"loop pattern: G0 {g0:.4f} (plant {model.g0:.4f}), alpha {alpha}/16, beta {beta}/1024, cal_fail {int(cal_fail)}")
    tones = {}
    for start in PATTERN_FRACTIONS:
        # Shift the DCO by a share of a tracking step through the drift term, one degree off temp0
        model = pll_model.Model(corner.with_(drift=start * model.gain("fine")))
        state = model.locked_state(corner.temp0 + 1)
        model.run(state, PATTERN_SETTLE, alpha, beta)
        origin = state.dco
        result = model.run(state, PATTERN_CYCLES, alpha, beta, record=True)
        frequencies, amplitude = pattern_tones(pll_model.output_timing(origin, result, None), F_REF * pll_model.SUBSTEPS)
        # Keep the local peaks of the spectrum as the pattern's tones
        peaks = np.nonzero((amplitude[1:-1] >= amplitude[:-2]) & (amplitude[1:-1] >= amplitude[2:]))[0] + 1
        for k in peaks:
            offset = round(float(frequencies[k]), -3)
            tones[offset] = max(tones.get(offset, -300.0), spur_dbc(amplitude[k], F_TARGET))
        codes = np.unique(result["code"])
        worst = max(peaks, key=lambda k: amplitude[k])
        log(f"loop pattern, target {start:.3f} of a step off: tracking codes {', '.join(str(int(code)) for code in codes[:6])}"
            f"{' ...' if codes.size > 6 else ''}, worst tone {frequencies[worst] / 1e6:.3f} MHz "
            f"{spur_dbc(amplitude[worst], F_TARGET):.1f} dBc")
    return tones, cal_fail


def main():
    run = environment("spur bench")
    workdir = Path(run["workdir"])
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}

    # Run the shared-supply deck
    kit = loop.kit_file(run)
    text, edges = deck(run, kit)
    (workdir / "spur.sp").write_text(text)
    before = os.times()
    log("running the DCO beside the converting TDC on the shared supply")
    figures["careful"] = 0
    try:
        spice_io.run(workdir / "spur.sp", workdir)
    except spice_io.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
        # Keep the stopped run's log and solve the deck again at the finer step
        (workdir / "spur.log").replace(workdir / "spur_failed.log")
        log(f"ngspice stopped before the end (spur_failed.log); solving again at {CAREFUL_STEP * 1e12:g} ps")
        figures["careful"] = 1
        text, edges = deck(run, kit, CAREFUL_STEP)
        (workdir / "spur.sp").write_text(text)
        spice_io.run(workdir / "spur.sp", workdir)
    after = os.times()
    figures["ngspice_cpu_s"] = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    names = ["v(outp)", "v(outn)", "v(count)", "v(sign)", "v(vdd)"]
    table = spice_io.read_table(workdir / "spur.dat", ["time"] + names, min_rows=1000)
    time = table["time"]

    # Read the TDC step
    counts, signs = conversions(time, table["v(count)"], table["v(sign)"], edges, run["vdd"])
    step = converter_step(OFFSETS, counts, signs)
    figures["tdc_step_ps"] = step * 1e12

    # Read the DCO's period modulation in both windows
    oscillator = clock_edges.crossings(time, table["v(outp)"] - table["v(outn)"])
    measured = [timing_tones(oscillator, *window) for window in WINDOWS]
    (f_low_code, tones_low), (f_high_code, tones_high) = measured
    k_fine = (f_high_code - f_low_code) / (FINE_CODES - 1)
    f_mid = 0.5 * (f_low_code + f_high_code)
    figures.update({"f_dco_ghz": f_mid / 1e9, "kfine_khz": k_fine / 1e3,
                    "supply_ripple_mv": 1e3 * float(np.ptp(table["v(vdd)"][time >= WINDOWS[0][0]]))})
    coupled = {}
    for k in (1, 2, 3):
        worst = max(spur_dbc(tones[k], f) for f, tones in ((f_low_code, tones_low), (f_high_code, tones_high)))
        coupled[k * F_REF] = worst
        figures[f"coupled_{k}fref_dbc" if k > 1 else "coupled_dbc"] = worst
    log(f"DCO {f_mid / 1e9:.4f} GHz, K_fine {k_fine / 1e3:.1f} kHz, TDC step {step * 1e12:.2f} ps, "
        f"coupled tones " + ", ".join(f"{f / 1e6:.0f} MHz {dbc:.1f} dBc" for f, dbc in coupled.items()))
    if k_fine >= 0:
        raise SystemExit("spur bench: the tracking bank does not lower the frequency")

    # Turn the loop's tracking pattern into sidebands
    pattern, cal_fail = loop_pattern(k_fine, f_mid, step)
    figures["pattern_cal_fail"] = int(cal_fail)
    worst_pattern = max(pattern, key=pattern.get)
    figures["pattern_dbc"] = pattern[worst_pattern]
    figures["pattern_offset_mhz"] = worst_pattern / 1e6
    figures["pattern_fref_dbc"] = max((dbc for f, dbc in pattern.items() if abs(f - F_REF) < 1e4), default=-300.0)
    figures["ref_spur_dbc"], offset = combine(pattern, coupled)
    figures["ref_spur_offset_mhz"] = offset / 1e6
    figures["cpu_s"] = time_spent(before)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def time_spent(before):
    now = os.times()
    return sum(now[:4]) - sum(before[:4])


if __name__ == "__main__":
    main()
