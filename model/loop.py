"""Closed-loop bench on the corner's transistors"""

import copy
import os
import re
import sys
import threading
from time import monotonic
from concurrent.futures import Future, InvalidStateError, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import clock_edges, kit_cells, spice_io

F_REF = 125e6
T_REF = 1 / F_REF
N_DIV = 30
F_TARGET = N_DIV * F_REF

# Loop gain per cycle, sized in the z-domain for two cycles of latency
G_PROP = 0.056
G_INT = 6.6e-4

COARSE_BITS, ACQ_UNITS, FINE_BITS = 5, 48, 7
THERM = 20

# Run timing, in reference cycles
FIRST_EDGE = 2e-9
RESET_RELEASE = 3e-9
SETTLE_CYCLES = 90
HOLD_CYCLES = 40
CHECK_CYCLES = 10
START_ERROR = 60e-12
FINE_MARGIN = 16
ACQ_MOVES = 3

# ngspice lowers trtol to 1 in any deck that holds XSPICE devices, which halves the transistor
# deck's time step; that deck sets it back to the default 7. The settling run keeps 1, because its
# phase errors moved by up to 3 ps at 7 (doc/failure_loop_bench_cost.md).
XTRTOL = 7

KIT_CELLS = ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_inv_2"]


# Simulators at once: one for each chain, within the cores that signoff gives the bench
CHAINS = 2
simulators = threading.BoundedSemaphore(1)


def allotted_cores(environment=os.environ):
    """The bench's cores: signoff's OMP_NUM_THREADS, or LOOP_CORES for a run by hand, at most one a chain."""
    for key in ("LOOP_CORES", "OMP_NUM_THREADS"):
        if environment.get(key):
            return max(1, min(CHAINS, int(environment[key])))
    return 1


class Halted(RuntimeError):
    """A deck not run, or ended, because the bench's other chain failed."""


def simulate(deck, workdir, name, context=None):
    """Run one deck, as many at a time as the bench has cores; its CPU seconds go to the context's chain."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    context = {} if context is None else context
    halt = context.get("halt") or threading.Event()
    spent = []
    with simulators:
        if halt.is_set():
            raise Halted(f"{name} was not started, since the other chain failed")
        try:
            return spice_io.run(path, workdir, usage=spent, running=context.setdefault("running", set()))
        except spice_io.SpiceError as problem:
            if halt.is_set():
                raise Halted(f"{name} was ended, since the other chain failed") from problem
            raise
        finally:
            context["cpu_s"] = context.get("cpu_s", 0.0) + sum(spent)


# A deck that ngspice stops is solved again one level more carefully, and the rest of the run keeps
# that level: level 1 adds a 1 TOhm shunt on every node and, on transistors, a 3 ps maximum step,
# level 2 a 2.5 ps step. The transistor check stops now and then at 4 ps, a few nanoseconds after a
# tracking move, for a cause not found (doc/failure_loop_check_timestep.md), so it starts at level 1.
SHUNT = "rshunt=1e12"
OPTIONS = ".options method=trap klu"
TRANSISTOR_STEPS = (4e-12, 3e-12, 2.5e-12)
CAREFUL_LEVELS = len(TRANSISTOR_STEPS) - 1
CHECK_LEVEL = 1


def simulate_with_retry(build, workdir, name, run, least=0):
    """Run the deck that build(level) writes, one level more carefully each time ngspice fails it."""
    level = max(run.get("careful", 0), least)
    while True:
        deck = build(level)
        try:
            return simulate(deck, workdir, name, run)
        except spice_io.SpiceError:
            # A deck that the next level leaves as it is would stop again the same way
            if level >= CAREFUL_LEVELS or build(level + 1) == deck:
                raise
            # Keep the failed run's log beside the deck
            failed = Path(workdir) / f"{name}_failed{level}.log"
            if (Path(workdir) / f"{name}.log").exists():
                (Path(workdir) / f"{name}.log").replace(failed)
            level += 1
            run["careful"] = level
            log(f"{name}: ngspice stopped before the end ({failed.name}); it and the later decks run "
                f"at care level {level}")


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


# Deck pieces

def bank_ports():
    return ([f"c_coarse{i}" for i in range(COARSE_BITS)] + [f"c_acq{i}" for i in range(ACQ_UNITS)]
            + [f"c_fine{i}" for i in range(FINE_BITS)] + ["c_div_rst_n", "c_bias_fast"])


def pll_instance(subckt):
    outputs = [f"q_therm{i}" for i in range(THERM)] + ["q_sign", "q_done", "q_up", "q_dn"]
    return f"xpll ref_in clk_adc {' '.join(bank_ports())}\n+ {' '.join(outputs)} vdd vss {subckt}"


def kit_file(run):
    """The kit cells that the loop level adds, written once into the run folder."""
    kit = Path(run["workdir"]) / "kit_cells.spice"
    if not kit.exists():
        kit.write_text(kit_cells.subcircuits(KIT_CELLS, Path(run["netlist"]).read_text(errors="replace")))
    return kit


def preamble(run, title, behavioural=False, careful=0):
    kit = kit_file(run)
    files = ["pll/kdc_pll.spice"] + ["pll/kdc_pll_behav.spice"] * behavioural
    return "\n".join([
        f"* {title}",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        f'.include "{kit}"',
        *(f'.include "{Path(run["root"]) / name}"' for name in files),
        OPTIONS + f" {SHUNT}" * (careful > 0),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "cadc clk_adc 0 150f",
        ".ic v(xpll.outp)={0.5*vdd+0.1} v(xpll.outn)={0.5*vdd-0.1}" * (not behavioural),
    ])


def static_codes(coarse, acq, fine, div_release):
    """Ideal bench sources for a fixed logic word; the loop deck's kit buffers drive the banks."""
    levels = ([(coarse >> i) & 1 for i in range(COARSE_BITS)] + [int(i < acq) for i in range(ACQ_UNITS)]
              + [(fine >> i) & 1 for i in range(FINE_BITS)] + [int(div_release), 0])
    return "\n".join(f"v{port} {port} 0 {{{level}*vdd}}" for port, level in zip(bank_ports(), levels))


def reference(edges, vdd):
    """A 125 MHz reference with 30 ps edges at the given rising times, through 50 ohm."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 30e-12:.6e} {vdd}",
                   f"{edge + T_REF / 2:.6e} {vdd}", f"{edge + T_REF / 2 + 30e-12:.6e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\nrref ref_src ref_in 50"


def logic(run, presets, name):
    """The loop logic in Icarus, between bridges. Its clock is the reference pin."""
    vvp = Path(run["root"]) / "build/rtl/kdc_cosim.vvp"
    if not vvp.exists():
        raise spice_io.SpiceError("build/rtl/kdc_cosim.vvp is missing; run make rtl")
    # ngspice lowers the case of sim_args, so the compiled logic is linked under a lower-case name,
    # one for each run, which keeps a hand-run deck of the folder independent of the others.
    link = Path(run["workdir"]) / f"kdc_cosim_{name}.vvp".lower()
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    args = " ".join(f'"+{name}={value}"' for name, value in presets.items())
    inputs = ["ref_in", "rst"] + ["q_sign", "q_done"] + [f"q_therm{i}" for i in reversed(range(THERM))]
    digital_in = ["d_" + name for name in inputs]
    e_bits = [f"qe{i}" for i in reversed(range(7))]
    outputs = (["qbias"] + e_bits + ["qdiv"] + [f"qc{i}" for i in reversed(range(COARSE_BITS))]
               + [f"qf{i}" for i in reversed(range(FINE_BITS))] + [f"qa{i}" for i in reversed(range(ACQ_UNITS))])
    analog = (["c_bias_fast"] + [f"e{i}" for i in reversed(range(7))] + ["c_div_rst_n"] + [f"c_coarse{i}" for i in reversed(range(COARSE_BITS))]
              + [f"c_fine{i}" for i in reversed(range(FINE_BITS))] + [f"c_acq{i}" for i in reversed(range(ACQ_UNITS))])
    return "\n".join([
        f"vrst rst 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {run['vdd']})",
        f"abits [{' '.join(inputs)}] [{' '.join(digital_in)}] tobits",
        ".model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{' '.join(digital_in)}] [{' '.join(outputs)}] control",
        f'.model control d_cosim simulation="ivlng" sim_args=["{link.name}" {args}] delay=1e-12',
        f"awords [{' '.join(outputs)}] [{' '.join(analog)}] tovolts",
        ".model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        *(f"re{i} e{i} 0 1meg" for i in range(7)),
    ])


# DCO gain at the corner

def dco_frequency(run, coarse, acq, fine, name):
    """The oscillator, tank, bias, clock buffer and held divider, with the bank word from bench sources."""
    levels = ([(coarse >> i) & 1 for i in range(COARSE_BITS)] + [int(i < acq) for i in range(ACQ_UNITS)]
              + [(fine >> i) & 1 for i in range(FINE_BITS)])
    bits = [f"coarse{i}" for i in range(COARSE_BITS)] + [f"acq{i}" for i in range(ACQ_UNITS)] + [f"fine{i}" for i in range(FINE_BITS)]
    # Hold the static bank bits with bench sources
    # Kit buffers as drivers took a third of each run's time and moved the frequency by 0.1 to
    # 0.5 MHz and the tracking step by 1 % (typical corner); the loop decks keep their drivers.
    deck = "\n".join([
        "* kdc DCO frequency",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        f'.include "{kit_file(run)}"',
        ".options method=trap klu",
        "vdd vdd 0 {vdd}",
        *(f"v{bit} {bit} 0 {{{level}*vdd}}" for bit, level in zip(bits, levels)),
        f"xdco outp outn ibias bias_fast {' '.join(bits)} vdd 0 kdc_dco",
        "vbias_fast bias_fast 0 0",
        "xcoil outp outn 0 kdc_coil",
        "xbias ibias vdd 0 kdc_bias",
        "xbuf outp outn clk_adc clk_div vdd 0 kdc_clkbuf",
        "xdiv clk_div 0 div vdd 0 kdc_div",
        "cadc clk_adc 0 150f",
        "cwire_p outp 0 8f",
        "cwire_n outn 0 8f",
        ".ic v(outp)={0.5*vdd+0.1} v(outn)={0.5*vdd-0.1}",
        ".tran 5p 15n 0 5p",
        ".control", "set num_threads=1",
        "run",
        "meas tran t_first when v(clk_adc)={0.5*vdd} rise=1 td=7n",
        "meas tran t_last when v(clk_adc)={0.5*vdd} rise=25 td=7n",
        "let f_osc = 24/(t_last - t_first)",
        "print f_osc",
        ".endc",
        ".end",
    ])
    text = simulate(deck, run["workdir"], name, run)
    return spice_io.read_values(text, ["f_osc"])["f_osc"]


def both(run, first, second):
    """Two oscillator runs, one after the other, since the bench has one core."""
    return tuple(dco_frequency(run, *codes) for codes in (first, second))


def presets_for_target(run):
    """Codes that put the DCO nearest 3.75 GHz, and the bank gains there."""
    f_mid, f_next = both(run, (16, 24, 64, "dco_mid"), (17, 24, 64, "dco_coarse"))
    k_coarse = f_next - f_mid
    if k_coarse >= 0:
        raise spice_io.SpiceError(f"the coarse bank raises the frequency ({k_coarse / 1e6:.1f} MHz a step)")
    coarse = int(np.clip(round(16 + (F_TARGET - f_mid) / k_coarse), 0, 31))
    log(f"f = {f_mid / 1e9:.4f} GHz at mid codes, coarse step {k_coarse / 1e6:.2f} MHz, coarse code {coarse}")

    f_coarse, f_acq = both(run, (coarse, 24, 64, "dco_band"), (coarse, 32, 64, "dco_acq"))
    k_acq = (f_acq - f_coarse) / 8
    acq = int(np.clip(round(24 + (F_TARGET - f_coarse) / k_acq), 0, ACQ_UNITS))
    log(f"acquisition unit {k_acq / 1e6:.3f} MHz, acquisition code {acq}")

    f_low, f_high = both(run, (coarse, acq, 0, "dco_fine0"), (coarse, acq, 127, "dco_fine127"))
    k_fine = (f_high - f_low) / 127
    fine = int(np.clip(round((F_TARGET - f_low) / k_fine), 0, 127))
    f_preset = f_low + k_fine * fine
    log(f"tracking step {k_fine / 1e3:.1f} kHz, tracking code {fine}, f = {f_preset / 1e9:.5f} GHz")
    return {"coarse": coarse, "acq": acq, "fine": fine, "f_preset": f_preset, "f_mid": f_mid,
            "k_coarse": k_coarse, "k_acq": k_acq, "k_fine": k_fine}


# TDC step at the corner

def transfer_points(inputs, counts, signs, step, stages=THERM):
    """The model's TDC transfer: the measured points, carried on at the mean step out to full scale."""
    inputs, counts, signs = (np.asarray(value, dtype=float) for value in (inputs, counts, signs))
    if not inputs.shape == counts.shape == signs.shape or not step > 0:
        raise spice_io.SpiceError("the TDC transfer has unequal columns or no step")
    if np.any(np.diff(inputs) <= 0) or np.any((counts < 0) | (counts > stages)):
        raise spice_io.SpiceError("the TDC transfer must ascend and its counts stay inside the range")

    # Keep the points below full scale, where the count still tells the input
    inside = counts < stages
    inputs, counts, signs = inputs[inside], counts[inside], signs[inside]
    if inputs.size < 2:
        raise spice_io.SpiceError("the TDC transfer has fewer than two points below full scale")
    codes = signs * (counts + 0.5)
    if not codes[0] < 0 < codes[-1]:
        raise spice_io.SpiceError("the TDC transfer does not read both signs")
    low = inputs[0] - (stages + 0.5 + codes[0]) * step
    high = inputs[-1] + (stages + 0.5 - codes[-1]) * step
    return ((low, *inputs, high), (-(stages + 0.5), *codes, stages + 0.5))


def tdc_transfer(run):
    """The mean TDC step and the phase error at the TDC's pins that reads as zero."""
    offsets = np.arange(-140e-12, 141e-12, 10e-12)
    first = 20e-9
    edges = [first + k * T_REF for k in range(len(offsets))]
    div_points = ["0 0"]
    for edge, offset in zip(edges, offsets):
        rise = edge + offset
        div_points += [f"{rise:.6e} 0", f"{rise + 30e-12:.6e} {run['vdd']}", f"{rise + T_REF / 2:.6e} {run['vdd']}",
                       f"{rise + T_REF / 2 + 30e-12:.6e} 0"]
    sample = [edge + T_REF / 2 + 0.2e-9 for edge in edges]
    names = [f"s{k}" for k in range(len(edges))]
    measures = []
    for name, at in zip(names, sample):
        measures += [f"meas tran {name}_n find v(count) at={at:.6e}", f"meas tran {name}_s find v(sign) at={at:.6e}",
                     f"meas tran {name}_m find v(mid) at={at:.6e}"]
    count = " + ".join(f"v(therm{i})" for i in range(THERM))
    # Count the outputs between 0.2 and 0.8 vdd, as the tdc bench does, since the code comes from
    # the thermometer and sign alone
    mid = " + ".join(f"u(v({node})-0.2*v(vdd))*u(0.8*v(vdd)-v({node}))"
                     for node in [f"therm{i}" for i in range(THERM)] + ["sign"])
    # The time-step settings are the tdc bench's (trtol=1, at most 1 ns between the edges), so that
    # both benches measure the same converter; a fixed 5 ps step made this deck the slowest of the bench.
    def deck(careful):
        return "\n".join([
            "* kdc TDC step",
            f'.include "{run["header"]}"',
            f'.include "{run["netlist"]}"',
            f'.include "{kit_file(run)}"',
            f"{OPTIONS} trtol=1" + f" {SHUNT}" * (careful > 0),
            "vdd vdd 0 {vdd}",
            reference(edges, run["vdd"]),
            f"vdiv div_src 0 pwl({' '.join(div_points)})",
            "rdiv div_src div_in 50",
            "xr1 ref_a ref_in vdd 0 sg13g2_inv_2",
            "xr2 ref_t ref_a vdd 0 sg13g2_inv_2",
            "xd1 div_a div_in vdd 0 sg13g2_inv_1",
            "xd2 div_t div_a vdd 0 sg13g2_inv_2",
            f"xtdc ref_t div_t {' '.join(f'therm{i}' for i in range(THERM))} sign done up dn vdd 0 kdc_tdc",
            *(f"xq{i} q{i} therm{i} vdd 0 sg13g2_buf_1" for i in range(THERM)),
            "xqs qs sign vdd 0 sg13g2_buf_1",
            "xqd qd done vdd 0 sg13g2_buf_1",
            f"bcount count 0 v = ({count})/v(vdd)",
            f"bmid mid 0 v = {mid}",
            f".tran 5p {edges[-1] + T_REF:.6e} 0 1n",
            ".control", "set num_threads=1",
            "run",
            *measures,
            f"meas tran t_ref_pin when v(ref_t)={{0.5*vdd}} rise=1 td={edges[0] - 1e-9:.6e}",
            f"meas tran t_div_pin when v(div_t)={{0.5*vdd}} rise=1 td={edges[0] - 1e-9:.6e}",
            ".endc",
            ".end",
        ])

    text = simulate_with_retry(deck, run["workdir"], "tdc_step", run)
    pins = spice_io.read_values(text, ["t_ref_pin", "t_div_pin"])
    pin_skew = pins["t_div_pin"] - pins["t_ref_pin"] - offsets[0]
    found = spice_io.read_values(text, [f"{name}_{part}" for name in names for part in "nsm"])
    vdd = run["vdd"]
    counts, signs = [], []
    for name in names:
        if found[f"{name}_m"] > 0.5:
            raise spice_io.SpiceError(f"the TDC's conversion {name} had {found[f'{name}_m']:.0f} thermometer or "
                                      f"sign outputs between 0.2 and 0.8 vdd at the sample time")
        counts.append(round(found[f"{name}_n"]))
        signs.append(1 if found[f"{name}_s"] > 0.5 * vdd else -1)
    counts, signs = np.array(counts), np.array(signs)
    step = linear_step(offsets, counts, signs)
    points = transfer_points(offsets + pin_skew, counts, signs, step)
    return step, zero_offset(offsets + pin_skew, counts, signs, step), points


def zero_offset(errors, counts, signs, step, stages=THERM):
    """The input that reads as zero, from the linear codes of both sides of a mid-rise transfer."""
    errors, counts, signs = (np.asarray(value, dtype=float) for value in (errors, counts, signs))
    if not errors.shape == counts.shape == signs.shape or not step > 0:
        raise spice_io.SpiceError("the TDC transfer has unequal columns or no step")
    estimates = []
    for side in (1, -1):
        mask = (signs == side) & (counts >= 2) & (counts <= stages - 2)
        if not np.any(mask):
            raise spice_io.SpiceError("no conversion in the linear range on one side")
        estimates.append(np.mean(errors[mask] - side * (counts[mask] + 0.5) * step))
    return float(np.mean(estimates))


def linear_step(offsets, counts, signs, stages=THERM):
    """The mean step over each side's linear range, away from the zero codes and full scale."""
    steps = []
    for side in (1, -1):
        mask = (signs == side) & (counts >= 2) & (counts <= stages - 2)
        if np.count_nonzero(mask) < 3:
            raise spice_io.SpiceError("fewer than three conversions in the linear range on one side")
        slope = np.polyfit(offsets[mask], counts[mask], 1)[0] * side
        if slope <= 0:
            raise spice_io.SpiceError("the TDC count does not grow with the input on one side")
        steps.append(1 / slope)
    return float(np.mean(steps))


# Closed loop

def loop_gains(step, k_fine):
    """Proportional and integral gains in tracking steps per TDC step, as the logic's fixed-point words."""
    scale = F_TARGET * step / (abs(k_fine) * T_REF)
    alpha = int(np.clip(round(G_PROP * scale * 16), 1, 255))
    beta = int(np.clip(round(G_INT * scale * 1024), 1, 1023))
    return alpha, beta


def reference_edges(cycles, shift):
    """Rising reference edges, and the index of the first compared one, from which on they move by shift."""
    edges = [FIRST_EDGE + k * T_REF for k in range(cycles + 5)]
    compared = next(k for k, edge in enumerate(edges) if edge > RESET_RELEASE) + 2
    return [edge + shift * (k >= compared) for k, edge in enumerate(edges)], compared


def max_step(behavioural, careful=0):
    """The maximum time step of a loop deck at a care level."""
    # The transistor decks step at 4 ps, not 5 ps: at 5 ps the check at fast stopped after a tracking
    # move. At 4 ps such stops still occur, and the careful levels take them.
    if behavioural:
        return 20e-12
    return TRANSISTOR_STEPS[careful]


def loop_deck(run, presets, cycles, shift, name, behavioural=False, enable=True, fitted=None):
    """The loop deck from reset as a function of the care level, its compared edge, stop time and vectors."""
    edges, compared = reference_edges(cycles, shift)
    stop = edges[compared] + (cycles + 0.5) * T_REF
    words = {"enable": int(enable), "coarse": presets["coarse"], "acq": presets["acq"], "fine": presets["fine"]}
    # Leave the gains at the logic's own values while the loop is open, so the open runs need no TDC step
    if enable:
        words.update(alpha=presets["alpha"], beta=presets["beta"])
    subckt = "kdc_pll"
    if behavioural:
        subckt = ("kdc_pll_behav params: " + " ".join(f"{key}={value:.9g}" for key, value in fitted.items()))
    saved = ["v(xpll.ref_t)", "v(xpll.div_t)", "v(xpll.clk_div)", "v(e6)", "v(e5)", "v(e4)", "v(e3)", "v(e2)",
             "v(e1)", "v(e0)"] + [f"v(c_fine{i})" for i in range(FINE_BITS)]
    if behavioural:
        saved[2] = "v(xpll.div)"

    # Write the deck, with the shunt and a shorter step when careful
    def deck(careful):
        return "\n".join([
            preamble(run, f"kdc loop {name}", behavioural, careful),
            f"* compared {edges[compared]:.9e}",
            reference(edges, run["vdd"]),
            pll_instance(subckt),
            logic(run, words, name),
            f".tran 5p {stop:.6e} 0 {max_step(behavioural, careful):.3e}",
            ".control", "set num_threads=1",
            f"set xtrtol={XTRTOL}" if not behavioural else "* trtol as ngspice sets it",
            f"save {' '.join(saved)} vdd#branch",
            "run",
            "rusage time",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.dat {' '.join(saved)}",
            "let supply = -i(vdd)",
            f"meas tran i_avg avg supply from={stop - 5 * T_REF:.6e} to={stop:.6e}",
            ".endc",
            ".end",
        ])

    return deck, edges[compared], stop, saved


def closed_loop(run, presets, cycles, shift, name, behavioural=False, enable=True, fitted=None, least=0):
    """Run the loop from reset; reference edges from the first compared one on move by shift."""
    deck, compared, stop, saved = loop_deck(run, presets, cycles, shift, name, behavioural, enable, fitted)
    text = simulate_with_retry(deck, run["workdir"], name, run, least)
    # The run's own analysis time, since another run may share this process's children
    spent = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not spent:
        raise spice_io.SpiceError(f"{name}: ngspice printed no analysis time")
    cpu = float(spent.group(1))
    data = spice_io.read_table(Path(run["workdir"]) / f"{name}.dat", ["time"] + saved, min_rows=100)
    data = np.column_stack([data[key] for key in ["time"] + saved])
    return {"data": data, "compared": compared, "stop": stop, "cpu": cpu,
            "i_avg": spice_io.read_values(text, ["i_avg"])["i_avg"], "vdd": run["vdd"]}


def phase_errors(result):
    """Divider edge minus reference edge at the TDC, for each compared reference edge."""
    data, level = result["data"], 0.5 * result["vdd"]
    time = data[:, 0]
    ref = clock_edges.crossings(time, data[:, 1], level)
    div = clock_edges.crossings(time, data[:, 2], level)
    ref = ref[ref >= result["compared"] - 1e-12]
    errors = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))] if len(div) else np.inf
        errors.append(nearest - edge)
    errors = np.array(errors)
    if len(errors) < 3 or not np.all(np.abs(errors) < T_REF / 2):
        raise spice_io.SpiceError("the divider edges do not pair with the reference edges")
    return ref, errors


def start_phase(result):
    """The first compared phase error, and the oscillator frequency over the divider's first period.

    The frequency is counted on the divider's input clock between the divider's two edges, not taken
    from the time between them: the first edge after the divider's release comes up to 45 ps late
    at the slow corner, which read the frequency up to 21 MHz high.
    """
    data, level = result["data"], 0.5 * result["vdd"]
    time = data[:, 0]
    ref = clock_edges.crossings(time, data[:, 1], level)
    div = clock_edges.crossings(time, data[:, 2], level)
    edge = ref[np.argmin(np.abs(ref - result["compared"]))]
    if len(div) < 2 or abs(div[-1] - edge) > T_REF / 2:
        raise spice_io.SpiceError("the divider gave no edge near the first compared reference edge")
    clock = clock_edges.crossings(time, data[:, 3], level)
    clock = clock[(clock >= div[-2]) & (clock <= div[-1])]
    if len(clock) < N_DIV // 2:
        raise spice_io.SpiceError("the divider's input clock gave too few edges in the divider's first period")
    return div[-1] - edge, (len(clock) - 1) / (clock[-1] - clock[0])


def logic_errors(result, ref):
    """The logic's decoded error for each compared edge, read one cycle after its capture."""
    data, level = result["data"], 0.5 * result["vdd"]
    time = data[:, 0]
    bits = data[:, 4:11] > level
    weights = np.array([-64, 32, 16, 8, 4, 2, 1])
    codes = bits.astype(int) @ weights
    values = []
    for edge in ref:
        at = edge + T_REF + 2e-9
        values.append(codes[min(np.searchsorted(time, at), len(time) - 1)] / 2 if at < time[-1] else np.nan)
    return np.array(values)


def cycle_counts(result):
    """DCO cycles in each divider period of a transistor run."""
    data, level = result["data"], 0.5 * result["vdd"]
    time = data[:, 0]
    clock = clock_edges.crossings(time, data[:, 3], level)
    div = clock_edges.crossings(time, data[:, 2], level)
    div = div[div >= result["compared"] - T_REF]
    return np.array([np.count_nonzero((clock >= a) & (clock < b)) for a, b in zip(div[:-1], div[1:])])


def settled_cycle(errors, step):
    """The first compared cycle from which the phase error stays within two TDC steps."""
    outside = np.nonzero(np.abs(errors) > 2 * step)[0]
    return int(outside[-1] + 1) if len(outside) else 0


def sign_errors(errors, decoded, step):
    """Cycles whose decoded error has the other sign than the edges, beyond one TDC step."""
    judged = np.isfinite(decoded) & (np.abs(errors) > step)
    return int(np.count_nonzero(np.sign(decoded[judged]) != np.sign(errors[judged])))


# Acquisition correction

def acquisition_search(presets, measure, moves=ACQ_MOVES):
    """Measured (acq, fine, start phase, frequency) points until the tracking bank can reach the target.

    measure(acq, fine, number) runs the loop deck at those codes and returns the start phase and the
    frequency. Returns the points and the tracking code that the last one needs.
    """
    k_fine, unit = presets["k_fine"], presets["k_acq"]
    points = [(presets["acq"], presets["fine"], *measure(presets["acq"], presets["fine"], 0))]
    for move in range(moves + 1):
        acq, fine, _, f_loop = points[-1]
        error = F_TARGET - f_loop
        wanted = fine + round(error / k_fine)
        if FINE_MARGIN <= wanted <= 127 - FINE_MARGIN:
            return points, wanted
        if move == moves:
            break

        # Take the unit from the last two measured points, since the short decks' unit can miss badly in the loop deck
        if len(points) > 1:
            last_acq, last_fine, _, last_f = points[-2]
            unit = (f_loop - last_f - k_fine * (fine - last_fine)) / (acq - last_acq)
            if unit * presets["k_acq"] <= 0:
                raise spice_io.SpiceError(f"the acquisition bank moved the loop the wrong way ({unit / 1e6:.2f} MHz a unit)")

        # Aim the tracking bank at mid code
        new_acq = int(np.clip(acq + round((error - k_fine * (64 - fine)) / unit), 0, ACQ_UNITS))
        if new_acq == acq:
            raise spice_io.SpiceError(f"the acquisition bank is at its end ({acq}) with the tracking code at {wanted}")
        new_fine = int(np.clip(fine + round((error - unit * (new_acq - acq)) / k_fine), 0, 127))
        log(f"tracking code {wanted} is beyond {FINE_MARGIN}..{127 - FINE_MARGIN}; moving the acquisition bank "
            f"to {new_acq} with {unit / 1e6:.3f} MHz a unit")
        points.append((new_acq, new_fine, *measure(new_acq, new_fine, len(points))))
    raise spice_io.SpiceError(f"the tracking code is {wanted}, beyond {FINE_MARGIN}..{127 - FINE_MARGIN}, "
                              f"after {moves} measured moves of the acquisition bank")


# Model comparison

def model_step(presets, temperature, step, tdc_points, start_error, cycles):
    """The loop model's phase error at every compared edge, from the settling run's codes and gains."""
    from model import pll_figures

    corner = pll_figures.corner_from_measurements("loop", temperature, presets, step, 0.0, -116.0,
                                                  tdc_points=tdc_points)

    # Drop the first reading
    # The settling run compares from the divider's first edge after release, and the logic trusts
    # comparisons only from the second edge after release (kdc_ctrl, measure_valid).
    return pll_figures.step_response(corner, presets["alpha"], presets["beta"], start_error, cycles,
                                     codes=(presets["coarse"], presets["acq"], presets["fine"]),
                                     first_reading=False)


def agreement(measured, modelled):
    """Largest gap between two step responses, as a share of the first one's start, in percent."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2 or not np.all(np.isfinite(modelled)):
        raise spice_io.SpiceError("the model and the settling run do not pair edge for edge")
    if measured[0] == 0:
        raise spice_io.SpiceError("the settling run starts from no phase error")
    return float(np.max(np.abs(modelled - measured)) / abs(measured[0]) * 100)


# The bench

def settle(future, result=None, exception=None):
    """Give a hand-over its result or failure, unless a failed chain has already given it one."""
    try:
        if exception is None:
            future.set_result(result)
        else:
            future.set_exception(exception)
    except InvalidStateError:
        pass


def publish(future, measure, context):
    """Measure, and hand a copy of the result to the other chain, or the failure."""
    try:
        result = measure(context)
    except BaseException as problem:
        settle(future, exception=problem)
        raise
    settle(future, copy.deepcopy(result))
    return result


def settling_chain(context, presets_ready, step_ready, temp):
    """The TDC step, then the settling run from the short decks' codes and the model on the same step."""
    log("measuring the TDC step")
    started = monotonic()
    measured = publish(step_ready, tdc_transfer, context)
    step, tdc_zero, tdc_points = measured
    figures = {"tdc_zero_ps": tdc_zero * 1e12, "tdc_step_ps": step * 1e12, "tdc_step_cpu_s": context["cpu_s"]}
    log(f"TDC step {step * 1e12:.2f} ps; the TDC reads zero at {tdc_zero * 1e12:.2f} ps at its pins")

    # Settle from a phase error with the oscillator and divider fitted to this corner
    presets = presets_ready.result()
    presets["alpha"], presets["beta"] = loop_gains(step, presets["k_fine"])
    log("running the settling loop with the fitted oscillator and divider")
    fitted = {"f0": presets["f_preset"], "kfine": presets["k_fine"], "kacq": presets["k_acq"],
              "kcoarse": presets["k_coarse"], "fine0": presets["fine"], "acq0": presets["acq"],
              "coarse0": presets["coarse"], "tfirst": FIRST_EDGE + START_ERROR}
    settle = closed_loop(context, presets, SETTLE_CYCLES, 0.0, "settling", behavioural=True, fitted=fitted)

    ref, errors = phase_errors(settle)
    decoded = logic_errors(settle, ref)
    hold = errors[-HOLD_CYCLES:]
    figures.update({"start_error_ps": abs(errors[0]) * 1e12, "hold_error_ps": float(np.max(np.abs(hold))) * 1e12,
                    "hold_pp_ps": float(np.ptp(hold)) * 1e12, "settle_sign_errors": sign_errors(errors, decoded, step),
                    "settled_cycle": settled_cycle(errors, step), "settle_cpu_s": settle["cpu"],
                    "settle_fine_code": presets["fine"], "settle_acq_code": presets["acq"]})

    # Compare the loop model on the same phase step
    model_errors = model_step(presets, temp, step, tdc_points, errors[0], len(errors) - 1)
    figures["agree_pct"] = agreement(errors, model_errors)
    figures["model_hold_error_ps"] = float(np.max(np.abs(model_errors[-HOLD_CYCLES:]))) * 1e12
    log(f"model against the settling run: largest gap {figures['agree_pct']:.1f} % of the step")
    if figures["settled_cycle"] > SETTLE_CYCLES - HOLD_CYCLES:
        log(f"the settling run entered two TDC steps of lock only at cycle {figures['settled_cycle']}, "
            f"inside the last {HOLD_CYCLES} cycles")
    figures["settling_chain_cpu_s"] = context["cpu_s"]
    figures["settling_chain_wall_s"] = monotonic() - started
    return figures


def check_chain(context, presets_ready, step_ready, corner):
    """The DCO gains, the start phase on transistors, then ten cycles on transistors started in lock."""
    log(f"measuring the DCO gains at {corner}")
    started = monotonic()
    presets = publish(presets_ready, presets_for_target, context)
    figures = {"f_preset_ghz": presets["f_preset"] / 1e9, "kfine_khz": presets["k_fine"] / 1e3,
               "kacq_mhz": presets["k_acq"] / 1e6, "kcoarse_mhz": presets["k_coarse"] / 1e6,
               "coarse_code": presets["coarse"], "dco_cpu_s": context["cpu_s"]}

    # Find the start phase and the loop's own frequency on transistors, moving the acquisition bank while needed
    def measure(acq, fine, number):
        trial = dict(presets, acq=acq, fine=fine)
        name = f"start_phase_{number}" if number else "start_phase"
        natural, f_loop = start_phase(closed_loop(context, trial, 0, 0.0, name, enable=False))
        log(f"{f_loop / 1e9:.5f} GHz and start phase {natural * 1e12:.1f} ps in the loop at codes {acq} and {fine}")
        return natural, f_loop

    log("finding the start phase on transistors")
    points, fine = acquisition_search(presets, measure)
    acq, measured_fine, natural, f_loop = points[-1]

    # Predict the tracking correction; its steps act from time zero, so the divider edge moves in proportion to its time
    edges, compared = reference_edges(0, 0.0)
    presets["f_preset"] = f_loop + presets["k_fine"] * (fine - measured_fine)
    natural += (edges[compared] + natural) * (f_loop / presets["f_preset"] - 1)
    presets["acq"], presets["fine"] = acq, fine
    log(f"start phase {natural * 1e12:.1f} ps, {presets['f_preset'] / 1e9:.5f} GHz in the loop at codes {acq} and {fine}")
    figures.update({"f_loop_ghz": presets["f_preset"] / 1e9, "acq_code": acq, "fine_code": fine,
                    "start_phase_ps": natural * 1e12, "acq_moves": len(points) - 1})

    # Check ten cycles on transistors, started in lock
    step = step_ready.result()[0]
    presets["alpha"], presets["beta"] = loop_gains(step, presets["k_fine"])
    figures.update({"alpha": presets["alpha"] / 16, "beta": presets["beta"] / 1024})
    log(f"running ten reference cycles on transistors, started in lock, alpha {presets['alpha']}/16, "
        f"beta {presets['beta']}/1024")
    check = closed_loop(context, presets, CHECK_CYCLES, natural, "transistors", least=CHECK_LEVEL)

    ref, errors = phase_errors(check)
    decoded = logic_errors(check, ref)
    counts = cycle_counts(check)
    figures["count_errors"] = int(np.count_nonzero(counts != N_DIV))
    figures["sign_errors"] = sign_errors(errors, decoded, step)
    figures["check_error_ps"] = float(np.max(np.abs(errors))) * 1e12
    figures["check_start_ps"] = float(abs(errors[0])) * 1e12
    figures["power_mw"] = check["i_avg"] * check["vdd"] * 1e3
    figures["cpu_s_per_ns"] = check["cpu"] / (check["stop"] * 1e9)
    settle_ns = (SETTLE_CYCLES * T_REF + check["compared"]) * 1e9
    figures["projected_settle_min"] = figures["cpu_s_per_ns"] * settle_ns / 60
    figures["check_cpu_s"] = check["cpu"]
    figures["check_chain_cpu_s"] = context["cpu_s"]
    figures["check_chain_wall_s"] = monotonic() - started
    return figures


def run_chains(chains, context, cores):
    """Run chain(context, presets_ready, step_ready) for each chain side by side, with at most cores simulators.

    Each chain gets its own copy of the context, which adds up its simulators' CPU seconds. A chain that
    fails ends the other's simulator and stops it before its next deck, and the first failure is raised.
    """
    global simulators
    simulators = threading.BoundedSemaphore(cores)
    halt = threading.Event()
    presets_ready, step_ready = Future(), Future()
    contexts = {name: dict(context, cpu_s=0.0, halt=halt, running=set()) for name in chains}

    def guarded(name):
        try:
            return chains[name](contexts[name], presets_ready, step_ready)
        except BaseException as problem:
            # End the other chain's simulator too, since the bench has failed
            halt.set()
            for future in (presets_ready, step_ready):
                settle(future, exception=Halted(f"the {name} chain failed first"))
            for other in contexts.values():
                for process in list(other["running"]):
                    process.terminate()
            if not isinstance(problem, Halted):
                log(f"the {name} chain failed: {type(problem).__name__}: {problem}")
            raise

    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        futures = {name: pool.submit(guarded, name) for name in chains}
    failures = [future.exception() for future in futures.values() if future.exception() is not None]
    if failures:
        raise next((problem for problem in failures if not isinstance(problem, Halted)), failures[0])
    return {name: future.result() for name, future in futures.items()}, contexts


def run(header, netlist, workdir, corner, vdd, temp, root):
    context = {"header": header, "netlist": netlist, "workdir": workdir, "vdd": vdd, "root": root}
    started = monotonic()
    kit_file(context)

    # Run the two chains side by side, one simulator each; each hands the other its first measurement
    cores = allotted_cores()
    log(f"{cores} simulator(s) at a time for the settling and check chains")
    chains = {"settling": lambda own, presets, step: settling_chain(own, presets, step, temp),
              "check": lambda own, presets, step: check_chain(own, presets, step, corner)}
    results, contexts = run_chains(chains, context, cores)
    figures = {}
    for name in chains:
        figures.update(results[name])
    figures["careful"] = max(own.get("careful", 0) for own in contexts.values())
    figures["wall_s"] = monotonic() - started
    return figures
