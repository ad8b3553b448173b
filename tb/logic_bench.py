"""Logic bench around the phase-domain plant"""

import json
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import kdc_regs  # noqa: E402
from model.plant import (ACQ_MID, F_TARGET, FINE_MID, STAGES, T_REF, Corner, Plant,  # noqa: E402
                         Reading)

BUILD = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / "kdc_regs_pkg.sv"] + sorted(path for path in (ROOT / "rtl").glob("*.sv")
                                                  if path.name != "kdc_regs_pkg.sv")
STATES = {"reset": 0, "band": 1, "acquire": 2, "settle": 3, "gaincal": 4, "ratiocal": 5, "track": 6, "wait": 7}
# States in which bias_fast bypasses the bias filter
BIAS_FAST_STATES = {STATES[name] for name in ("reset", "wait", "band", "acquire")}
NOMINAL_G0 = 0.032
COLUMNS = ("coarse", "units", "fine", "div_rst_n", "lock", "state", "lol", "band_fail", "cal_fail",
           "drift_limit", "prdata", "e", "e_valid", "integral", "moves", "bias_fast", "dco_dead", "settle_fail",
           "unknown")

# Heating rates in degrees per reference cycle
SPEC_RATE = 10.0 / 1e-3 * T_REF
PREHEAT_RATE = 100 * SPEC_RATE
SPEC_STRETCH = 100_000

# A drift move, or a cold lock, may leave the phase at most this many TDC steps from zero. The
# quantised loop reaches about 2 steps, TDC offset included, while heating at 1000 C/ms.
PEAK_STEPS = 3

# WAIT counts this many cycles with divider edges, and declares the DCO dead after DEAD_LIMIT cycles
# without one; manual mode opens the bias filter after BIAS_WAIT cycles
BIAS_WAIT = 128
DEAD_LIMIT = 32768


class SimulationError(RuntimeError):
    pass


# Unknown outputs and broken thermometer words over every harness run
unknown_total = [0]


def load_corners(path=ROOT / "tests" / "cases" / "corner_parameters.json"):
    table = json.loads(Path(path).read_text())
    corners = {}
    for name in ("typ", "slow", "fast"):
        entry = table[name]
        corners[name] = Corner(name=name, **{key: float(entry[key]) for key in
                                             ("temp0", "f_mid", "k_coarse", "k_acq", "k_fine", "fine_carry",
                                              "drift", "tdc_step", "tdc_offset", "release_delay")})
    return corners


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    for top, source in (("kdc_logic_tb", "kdc_logic_tb.sv"), ("kdc_reset_tb", "kdc_reset_tb.sv")):
        command = ["iverilog", "-g2012", "-s", top, "-o", str(BUILD / f"{top}.vvp"), str(ROOT / "tb" / source)]
        if top == "kdc_reset_tb":
            command.append(str(ROOT / "pll" / "kdc_cosim.sv"))
        result = subprocess.run(command + [str(path) for path in RTL], capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationError(f"iverilog {source} failed:\n{result.stdout}{result.stderr}")


class Harness:
    """The logic in Icarus, one reference cycle per line on stdin and stdout."""

    # Harnesses of the running case, for the bias_fast check
    opened = []

    def __init__(self, corner, temp=None):
        self.process = subprocess.Popen(["vvp", "-n", str(BUILD / "kdc_logic_tb.vvp")], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, text=True, bufsize=1)
        self.plant = Plant(corner)
        self.corner = corner
        self.temp = corner.temp0 if temp is None else temp
        self.rst_n = 0
        self.apb = (0, 0, 0, 0, 0)
        self.reading = Reading(therm=(1 << STAGES) - 1, sign=0, done=0, error=np.nan)
        self.toggle = 0
        self.manual_since = None
        self.bias_skip_until = 0
        self.out = None
        self.previous = None
        self.cycles = 0
        self.unknown = 0
        self.errors = []
        self.bias_errors = []
        self.state_cycles = {}
        Harness.opened.append(self)

    def close(self):
        unknown_total[0] += self.unknown + len(self.errors)
        for error in self.errors[:5]:
            print(f"logic bench: {error}", flush=True)
        if self.process.poll() is None:
            self.process.stdin.close()
            self.process.wait(timeout=10)

    def step(self):
        """Run one reference cycle and move the plant to the edge that ends it."""
        r = self.reading
        psel, penable, pwrite, paddr, pwdata = self.apb
        self.process.stdin.write(f"{self.rst_n} {r.therm} {r.sign} {r.done} {psel} {penable} {pwrite} {paddr} {pwdata} "
                                 f"{self.toggle}\n")
        self.process.stdin.flush()
        line = self.process.stdout.readline()
        values = line.split()
        try:
            if len(values) != len(COLUMNS):
                raise ValueError
            out = dict(zip(COLUMNS, map(int, values)))
        except ValueError:
            raise SimulationError(f"harness printed {line!r} after {self.cycles} cycles") from None
        self.unknown += out["unknown"]
        if out["units"] < 0:
            self.errors.append(f"acquisition word not a thermometer at cycle {self.cycles}")
            out["units"] = ACQ_MID
        self.cycles += 1

        # Check the bias filter bypass against the state
        # In manual mode it opens BIAS_WAIT cycles after the mode is written; the edge itself is
        # the manual case's own check.
        state = out["state"]
        self.state_cycles[state] = self.state_cycles.get(state, 0) + 1
        expected = state in BIAS_FAST_STATES if self.cycles >= self.bias_skip_until else None
        if self.manual_since is not None:
            elapsed = self.cycles - self.manual_since
            expected = None if BIAS_WAIT - 2 <= elapsed <= BIAS_WAIT + 4 else elapsed < BIAS_WAIT
        if expected is not None and out["bias_fast"] != expected:
            self.bias_errors.append(f"bias_fast {out['bias_fast']} in state {state} at cycle {self.cycles}")

        # Convert the phase of this edge
        self.plant.time = self.cycles * T_REF
        codes = None if self.out is None else (self.out["coarse"], self.out["units"], self.out["fine"])
        if not out["div_rst_n"]:
            self.plant.hold()
            self.reading = Reading(therm=(1 << STAGES) - 1, sign=0, done=0, error=np.nan)
        elif self.out is None or not self.out["div_rst_n"]:
            self.plant.release()
            self.reading = self.plant.first()
        else:
            self.reading = self.plant.advance(*codes, temp=self.temp)
            # Slip a cycle once the divider edge is a whole period off, as the PFD does
            # The PFD then pairs the divider edge with the next reference edge, so a DCO far slow
            # of the target still gives a reading inside the range now and then.
            slip = self.plant.released and self.plant.running and abs(self.plant.error) >= T_REF
            if slip:
                self.plant.error -= np.sign(self.plant.error) * T_REF
                self.reading = self.plant.tdc.convert(self.plant.error, self.plant.rng if self.plant.noise else None)
        self.previous, self.out = self.out, out
        return out

    def run(self, cycles, until=None):
        for _ in range(cycles):
            out = self.step()
            if until is not None and until(out):
                return True
        return False

    def write(self, register, value):
        address = kdc_regs.ADDRESS[register]
        if register == "CTRL":
            manual = kdc_regs.field("CTRL", "MANUAL", value)
            if not manual:
                if self.manual_since is not None:
                    self.bias_skip_until = self.cycles + 4
                self.manual_since = None
            elif self.manual_since is None:
                self.manual_since = self.cycles
        self.apb = (1, 0, 1, address, value)
        self.step()
        self.apb = (1, 1, 1, address, value)
        self.step()
        self.apb = (0, 0, 0, 0, 0)

    def read(self, register):
        address = kdc_regs.ADDRESS[register]
        self.apb = (1, 0, 0, address, 0)
        self.step()
        self.apb = (1, 1, 0, address, 0)
        out = self.step()
        self.apb = (0, 0, 0, 0, 0)
        return out["prdata"]

    def power_up(self, cycles=4):
        self.rst_n = 0
        self.run(cycles)
        self.rst_n = 1
        self.run(2)

    def enable(self, bw_scale=8):
        self.write("CTRL", kdc_regs.place("CTRL", "ENABLE", 1) | kdc_regs.place("CTRL", "BW_SCALE", bw_scale))

    def status(self):
        word = self.read("STATUS")
        return {name.lower(): kdc_regs.field("STATUS", name, word) for name in kdc_regs.FIELDS["STATUS"]}


class Case:
    def __init__(self, corner_name, name):
        self.corner_name = corner_name
        self.name = name
        self.failures = []
        self.notes = []
        self.cycles = 0
        self.unknown = 0

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)

    def note(self, text):
        self.notes.append(text)


def ideal_coarse(plant, temp=None):
    """The coarse code whose mid-code frequency is nearest the target."""
    frequencies = np.array([plant.frequency(code, ACQ_MID, FINE_MID, temp) for code in range(32)])
    return int(np.argmin(np.abs(frequencies - F_TARGET)))


def true_g0(corner):
    return abs(corner.k_fine) * T_REF / (F_TARGET * corner.tdc_step)


def local_g0(harness):
    """G0 at the locked codes, where the tracking step differs from its mid-code value."""
    out = harness.out
    step = abs(harness.plant.frequency(out["coarse"], out["units"], 70, harness.temp)
               - harness.plant.frequency(out["coarse"], out["units"], 58, harness.temp)) / 12
    return step * T_REF / (F_TARGET * harness.corner.tdc_step)


def lock_up(case, harness, limit=12_000):
    """Enable the loop and run until lock; return the cycle count or None."""
    harness.power_up()
    harness.enable()
    start = harness.cycles
    locked = harness.run(limit, until=lambda out: out["lock"] == 1)
    case.check(locked, f"no lock within {limit} cycles (state {harness.out['state']})")
    return harness.cycles - start if locked else None


def hold_lock(case, harness, cycles, temp_rate=0.0):
    """Run in lock and return the peak phase error in seconds."""
    peak, saturated = 0.0, 0
    for _ in range(cycles):
        harness.temp += temp_rate
        out = harness.step()
        if out["state"] != STATES["track"] or not out["lock"]:
            case.check(False, f"lock lost at cycle {harness.cycles} (state {out['state']}, lol {out['lol']})")
            break
        if not np.isnan(harness.reading.error):
            peak = max(peak, abs(harness.reading.error))
            saturated += not harness.reading.done
    case.check(saturated == 0, f"{saturated} saturated conversions in lock")
    return peak


def check_good_lock(case, harness, cycles_to_lock, g0_tolerance=0.3):
    corner = harness.corner
    status = harness.status()
    case.check(status["band_fail"] == 0, "band_fail set on a good die")
    case.check(status["cal_fail"] == 0, "cal_fail set on a good die")
    chosen = harness.read("COARSE")
    ideal = ideal_coarse(harness.plant, harness.temp)
    case.check(abs(chosen - ideal) <= 1, f"coarse {chosen}, ideal {ideal}")
    gain = harness.read("GAIN") / 16384
    g0 = local_g0(harness)
    case.check(abs(gain / g0 - 1) < g0_tolerance, f"measured G0 {gain:.4f} against {g0:.4f}")
    ratio = np.int16(harness.read("RATIO")) / 256
    true_ratio = harness.plant.dco.u_acq[ACQ_MID] / harness.plant.dco.u_fine
    case.check(abs(ratio / true_ratio - 1) < 0.25, f"ratio {ratio:.2f} against {true_ratio:.2f}")
    alpha, beta = harness.read("ALPHA"), harness.read("BETA")
    if gain > 0:
        case.check(abs(alpha - 16 * 0.056 / gain) <= 1 and abs(beta - 1024 * 6.6e-4 / gain) <= 1,
                   f"alpha {alpha} and beta {beta} do not follow the measured G0 {gain:.4f}")
    case.note(f"lock after {cycles_to_lock} cycles, coarse {chosen} (ideal {ideal}), G0 {gain:.4f} "
              f"(plant {g0:.4f}), alpha {alpha}, beta {beta}, ratio {ratio:.2f} (plant {true_ratio:.2f})")


# Cases

def case_cold_start(case, corner, release_delay=None):
    if release_delay is not None:
        corner = corner.with_(release_delay=release_delay)
    harness = Harness(corner)
    try:
        cycles = lock_up(case, harness)
        if cycles is not None:
            check_good_lock(case, harness, cycles)
            peak = hold_lock(case, harness, 2000)
            case.check(peak < PEAK_STEPS * corner.tdc_step,
                       f"peak phase error {peak * 1e12:.1f} ps beyond {PEAK_STEPS} TDC steps")
            case.note(f"peak phase error in lock {peak * 1e12:.1f} ps over 2000 cycles")
    finally:
        harness.close()


def case_band_end(case, corner, end):
    """Shift the DCO so that the target sits between codes 0 and 1, or near code 31."""
    plant = Plant(corner)
    if end == "top":
        wanted = 0.5 * (plant.frequency(0, ACQ_MID, FINE_MID) + plant.frequency(1, ACQ_MID, FINE_MID))
    else:
        wanted = plant.frequency(31, ACQ_MID, FINE_MID) + 0.2 * abs(corner.k_coarse)
    shifted = corner.with_(f_mid=corner.f_mid * F_TARGET / wanted)
    harness = Harness(shifted)
    try:
        cycles = lock_up(case, harness)
        if cycles is not None:
            check_good_lock(case, harness, cycles)
    finally:
        harness.close()


def case_no_band(case, corner):
    """A DCO 3 % below the target with every bank at its top frequency."""
    top = Plant(corner).frequency(0, 0, 0)
    harness = Harness(corner.with_(f_mid=corner.f_mid * 0.97 * F_TARGET / top))
    try:
        harness.power_up()
        harness.enable()
        locked = harness.run(12_000, until=lambda out: out["lock"] == 1 or out["band_fail"] == 1)
        case.check(harness.out["band_fail"] == 1, "band_fail not set")
        case.check(harness.out["dco_dead"] == 0, "dco_dead set on a running DCO")
        case.check(STATES["band"] in harness.state_cycles, "band search never reached")
        case.check(harness.out["lock"] == 0, "lock declared")
        more = harness.run(1000, until=lambda out: out["lock"] == 1)
        case.check(not more and harness.out["state"] == STATES["reset"], "sequencer did not stop in RESET")
        case.note(f"band_fail after {harness.cycles} cycles, locked {locked and harness.out['lock']}")
    finally:
        harness.close()


def case_cal_fail(case, corner):
    """A TDC step five times the design's gives G0 below 0.3 times nominal."""
    weak = corner.with_(tdc_step=5 * corner.tdc_step)
    harness = Harness(weak)
    try:
        cycles = lock_up(case, harness, limit=20_000)
        status = harness.status()
        case.check(status["cal_fail"] == 1, "cal_fail not set")
        alpha, beta = harness.read("ALPHA"), harness.read("BETA")
        case.check((alpha, beta) == (28, 20), f"gains changed to {alpha}, {beta}")
        if cycles is not None:
            peak = hold_lock(case, harness, 2000)
            case.note(f"G0 {true_g0(weak):.4f}, lock after {cycles} cycles with alpha {alpha}, beta {beta}, "
                      f"peak {peak * 1e12:.1f} ps")
    finally:
        harness.close()


def case_ramp(case, corner, label="ramp", cooling=False):
    """Heat from -40 to 105 degrees in lock (or cool back), at the specification's rate where the bank moves."""
    first, last = (105.0, -40.0) if cooling else (-40.0, 105.0)
    sense = -1.0 if cooling else 1.0
    harness = Harness(corner, temp=first)
    try:
        cycles = lock_up(case, harness)
        if cycles is None:
            return
        moves_before = harness.read("DRIFT")
        peak, spec_cycles = 0.0, 0
        fine_range = [127, 0]

        def ramp(rate, cycles):
            nonlocal peak
            peak = max(peak, hold_lock(case, harness, cycles, sense * rate))
            fine_range[0] = min(fine_range[0], harness.out["fine"])
            fine_range[1] = max(fine_range[1], harness.out["fine"])

        def before(limit):
            return sense * (limit - harness.temp) > 0

        # Run fast until the tracking code reaches the window's edge, leaving room for the stretch
        last_start = last - sense * SPEC_STRETCH * SPEC_RATE
        while before(last_start) and 33 <= harness.out["fine"] <= 94 and not case.failures:
            ramp(PREHEAT_RATE, 100)
        edge_reached = before(last_start)
        stretch_start = harness.temp

        # Ramp at the specification's rate across the move
        start_moves = harness.out["moves"]
        while spec_cycles < SPEC_STRETCH and before(last) and not case.failures:
            ramp(SPEC_RATE, 100)
            spec_cycles += 100
        spec_moves = harness.out["moves"] - start_moves
        stretch_end = harness.temp

        # Finish the range fast
        while before(last) and not case.failures:
            ramp(PREHEAT_RATE, 100)

        moves = harness.read("DRIFT") - moves_before
        status = harness.status()
        case.check(status["lol"] == 0, "loss of lock during the ramp")
        case.check(peak < PEAK_STEPS * corner.tdc_step,
                   f"peak phase error {peak * 1e12:.1f} ps beyond {PEAK_STEPS} TDC steps")
        if edge_reached:
            case.check(spec_moves >= 1, "tracking code at the window edge but no move at 10 C/ms")
        case.check(16 <= fine_range[0] and fine_range[1] <= 111, f"tracking code range {fine_range}")
        case.note(f"{label}: {first:.0f} to {stretch_start:.1f} C at 1000 C/ms "
                  f"({'window edge reached' if edge_reached else 'window edge not reached'}), "
                  f"{stretch_start:.1f} to {stretch_end:.1f} C at 10 C/ms "
                  f"({spec_cycles} cycles, {spec_moves} moves), on to {last:.0f} C at 1000 C/ms; {moves} moves in all, "
                  f"tracking codes {fine_range[0]}..{fine_range[1]}, peak phase error {peak * 1e12:.1f} ps, "
                  f"drift_limit {status['drift_limit']}")
    finally:
        harness.close()


def case_relock(case, corner):
    """A 1 ns phase jump in lock must raise lol, restart the search and lock again."""
    harness = Harness(corner)
    try:
        if lock_up(case, harness) is None:
            return
        harness.run(300)
        harness.plant.error += 1e-9
        lost = harness.run(50, until=lambda out: out["lock"] == 0)
        case.check(lost, "lock still declared after the jump")
        start = harness.cycles
        relocked = harness.run(12_000, until=lambda out: out["lock"] == 1)
        case.check(relocked, "no relock")
        status = harness.status()
        case.check(status["lol"] == 1, "sticky lol not set")
        harness.write("STATUS", kdc_regs.place("STATUS", "LOL", 1))
        case.check(harness.status()["lol"] == 0, "lol not cleared by writing 1")
        case.note(f"lock lost and regained after {harness.cycles - start} cycles")
    finally:
        harness.close()


def case_reset_midcal(case, corner):
    """Reset in GAINCAL and disable in RATIOCAL, then lock again."""
    harness = Harness(corner)
    try:
        harness.power_up()
        harness.enable()
        reached = harness.run(6000, until=lambda out: out["state"] == STATES["gaincal"])
        case.check(reached, "GAINCAL not reached")
        harness.run(20)
        harness.rst_n = 0
        harness.run(3)
        out = harness.out
        case.check((out["coarse"], out["units"], out["fine"], out["div_rst_n"]) == (16, 24, 64, 0),
                   f"reset banks {out['coarse']} {out['units']} {out['fine']}, divider {out['div_rst_n']}")
        harness.rst_n = 1
        harness.run(2)
        case.check(harness.read("CTRL") == kdc_regs.RESET["CTRL"], "CTRL not back to its reset value")
        case.check(harness.read("ALPHA") == 28 and harness.read("BETA") == 20, "gains not back to defaults")
        harness.enable()
        reached = harness.run(6000, until=lambda out: out["state"] == STATES["ratiocal"])
        case.check(reached, "RATIOCAL not reached after the reset")
        harness.write("CTRL", 0)
        harness.run(3)
        case.check(harness.out["state"] == STATES["reset"] and harness.out["div_rst_n"] == 0,
                   "disable did not return to RESET")
        harness.enable()
        start = harness.cycles
        locked = harness.run(12_000, until=lambda out: out["lock"] == 1)
        case.check(locked, "no lock after disable and enable")
        if locked:
            check_good_lock(case, harness, harness.cycles - start)
    finally:
        harness.close()


def case_acq_unit_error(case, corner):
    """Acquisition units 1.7 times the short decks' measure, as a move in the loop bench showed."""
    wide = corner.with_(k_acq=1.7 * corner.k_acq)
    harness = Harness(wide)
    try:
        cycles = lock_up(case, harness)
        if cycles is not None:
            check_good_lock(case, harness, cycles)
    finally:
        harness.close()
    case_ramp(case, wide, label="cooling with the wide unit", cooling=True)


def case_early_enable(case, corner):
    """Enable on the first cycle after reset while the DCO has not started yet.

    The DCO runs from 1 us after power-up, 2 % low at first and settling with the 60 ns time
    constant of the bypassed bias filter. The band must match that of a late enable.
    """
    starting = corner.with_(start_time=1e-6, start_error=-0.02, start_tau=60e-9)
    chosen = {}
    for label, delay in (("early", 0), ("late", 1000)):
        harness = Harness(starting)
        try:
            harness.rst_n = 0
            harness.run(4)
            harness.rst_n = 1
            harness.run(delay)
            harness.enable()
            start = harness.cycles
            flagged = [False]

            def watch(out):
                flagged[0] |= out["band_fail"] == 1
                return out["lock"] == 1

            locked = harness.run(12_000, until=watch)
            case.check(locked, f"{label} enable: no lock within 12000 cycles (state {harness.out['state']})")
            case.check(not flagged[0], f"{label} enable: band_fail set")
            wait = harness.state_cycles.get(STATES["wait"], 0)
            case.check(BIAS_WAIT <= wait < 4 * BIAS_WAIT, f"{label} enable: {wait} cycles in WAIT")
            if locked:
                chosen[label] = harness.read("COARSE")
                check_good_lock(case, harness, harness.cycles - start)
                case.note(f"{label} enable: {wait} cycles in WAIT, bias_fast checked in "
                          f"{sum(harness.state_cycles.values())} cycles")
        finally:
            harness.close()
    if len(chosen) == 2:
        case.check(chosen["early"] == chosen["late"], f"coarse {chosen['early']} after an early enable, "
                                                      f"{chosen['late']} after a late one")


def case_dead_dco(case, corner):
    """A DCO that never starts: WAIT sets DCO_DEAD after its no-edge limit and never locks."""
    harness = Harness(corner.with_(start_time=np.inf))
    try:
        harness.power_up()
        harness.enable()
        start = harness.cycles
        harness.run(DEAD_LIMIT + 100, until=lambda out: out["dco_dead"] == 1 or out["band_fail"] == 1
                    or out["lock"] == 1)
        elapsed = harness.cycles - start
        case.check(harness.out["dco_dead"] == 1, "dco_dead not set")
        case.check(harness.out["band_fail"] == 0, "band_fail set for a DCO that never started")
        case.check(DEAD_LIMIT <= elapsed <= DEAD_LIMIT + 4, f"dco_dead {elapsed} cycles after the enable write")
        case.check(harness.previous is not None and harness.previous["state"] == STATES["wait"],
                   "dco_dead not set from WAIT")
        more = harness.run(1000, until=lambda out: out["lock"] == 1)
        case.check(not more and harness.out["state"] == STATES["reset"], "sequencer did not stop in RESET")
        seen = set(harness.state_cycles)
        case.check(seen <= {STATES["reset"], STATES["wait"]}, f"states {sorted(seen)} reached")
        status = harness.status()
        case.check(status["dco_dead"] == 1 and status["band_fail"] == 0,
                   f"STATUS reads dco_dead {status['dco_dead']}, band_fail {status['band_fail']}")
        case.note(f"dco_dead {elapsed} cycles after the enable write, states {sorted(seen)}")
    finally:
        harness.close()


def case_late_dco(case, corner, delay):
    """A DCO whose supply comes up some time after ENABLE: WAIT holds on, then the loop locks."""
    harness = Harness(corner.with_(start_time=delay + 10 * T_REF, start_error=-0.02, start_tau=60e-9))
    try:
        harness.power_up()
        harness.enable()
        start = harness.cycles
        flags = [False, False]

        def watch(out):
            flags[0] |= out["band_fail"] == 1
            flags[1] |= out["dco_dead"] == 1
            return out["lock"] == 1 or out["dco_dead"] == 1

        locked = harness.run(int(delay / T_REF) + 12_000, until=watch)
        case.check(locked and harness.out["lock"] == 1, f"no lock (state {harness.out['state']})")
        case.check(not flags[0], "band_fail set")
        case.check(not flags[1], "dco_dead set")
        wait = harness.state_cycles.get(STATES["wait"], 0)
        case.check(wait >= delay / T_REF, f"{wait} cycles in WAIT, fewer than the DCO's delay")
        if harness.out["lock"] == 1:
            check_good_lock(case, harness, harness.cycles - start)
        case.note(f"DCO from {delay * 1e6:.0f} us after ENABLE, {wait} cycles in WAIT, "
                  f"lock {harness.cycles - start} cycles after the enable write")
    finally:
        harness.close()


def case_never_settles(case, corner):
    """A tracking bank eight times too strong and the wrong way round: SETTLE fails four times in a row,
    then SETTLE_FAIL stops the sequencer in RESET."""
    harness = Harness(corner.with_(k_fine=-8 * corner.k_fine))
    try:
        harness.power_up()
        harness.enable()
        entries = [0]

        def watch(out):
            if out["state"] == STATES["settle"] and (harness.previous is None
                                                     or harness.previous["state"] != STATES["settle"]):
                entries[0] += 1
            return out["settle_fail"] == 1 or out["lock"] == 1

        failed = harness.run(40_000, until=watch)
        case.check(failed and harness.out["settle_fail"] == 1, f"settle_fail not set (state {harness.out['state']})")
        case.check(entries[0] == 4, f"{entries[0]} settles before settle_fail")
        case.check(STATES["gaincal"] not in harness.state_cycles, "GAINCAL reached")
        more = harness.run(1000, until=lambda out: out["state"] != STATES["reset"])
        case.check(not more, "sequencer left RESET with settle_fail set")
        status = harness.status()
        case.check(status["settle_fail"] == 1 and status["band_fail"] == 0 and status["dco_dead"] == 0,
                   f"STATUS flags {status}")
        case.check(harness.out["bias_fast"] == 1, "bias filter open in RESET")
        harness.write("CTRL", 0)
        harness.run(2)
        case.check(harness.status()["settle_fail"] == 0, "settle_fail not cleared with ENABLE")
        case.note(f"settle_fail after {entries[0]} settles and {harness.cycles} cycles")
    finally:
        harness.close()


def case_manual_bias(case, corner):
    """Manual mode closes the bias switch for the start-up wait and then opens it."""
    harness = Harness(corner)
    try:
        harness.power_up()
        written = harness.cycles
        harness.write("CTRL", kdc_regs.place("CTRL", "ENABLE", 1) | kdc_regs.place("CTRL", "MANUAL", 1))
        trace = [harness.step()["bias_fast"] for _ in range(3 * BIAS_WAIT)]
        closed = trace.index(0) if 0 in trace else None
        case.check(closed is not None, "bias_fast did not open")
        case.check(closed is not None and not any(trace[closed:]), "bias_fast closed again in manual mode")
        opened_after = None if closed is None else harness.cycles - len(trace) + closed - written
        case.check(opened_after is not None and BIAS_WAIT <= opened_after <= BIAS_WAIT + 4,
                   f"bias_fast opened {opened_after} cycles after the MANUAL write")
        harness.write("CTRL", kdc_regs.place("CTRL", "ENABLE", 1))
        harness.run(3)
        case.check(harness.out["bias_fast"] == 1 and harness.out["state"] == STATES["wait"],
                   f"leaving manual mode gave state {harness.out['state']}, bias_fast {harness.out['bias_fast']}")
        case.note(f"bias_fast opened {opened_after} cycles after the MANUAL write")
    finally:
        harness.close()


def manual_conversions(harness, readings, toggle=0):
    """Apply each reading in manual mode with the divider running; return the code read on its edge."""
    codes = []
    for reading in readings:
        harness.toggle = toggle
        harness.reading = reading
        out = harness.step()
        harness.toggle = 0
        codes.append((out["e"], out["e_valid"], out["unknown"]))
    return codes


def start_manual(harness):
    harness.power_up()
    harness.write("CTRL", kdc_regs.place("CTRL", "ENABLE", 1) | kdc_regs.place("CTRL", "MANUAL", 1))
    harness.run(4)


def half_steps(reading):
    magnitude = 2 * bin(reading.therm).count("1") + 1
    return magnitude if reading.sign else -magnitude


def case_runt_conversion(case, corner):
    """Lines that stopped part way, with done low at capture, read their stage count."""
    harness = Harness(corner)
    try:
        start_manual(harness)
        readings = [Reading(therm=(1 << stages) - 1, sign=sign, done=0, error=np.nan)
                    for stages in (0, 1, 3, 7, 12, 19) for sign in (0, 1)]
        readings.append(Reading(therm=0b1011, sign=1, done=0, error=np.nan))
        codes = manual_conversions(harness, readings)
        for reading, (e, valid, unknown) in zip(readings, codes):
            expected = half_steps(reading)
            case.check(valid == 1 and e == expected,
                       f"therm {reading.therm:05x} sign {reading.sign} done 0 read {e} (valid {valid}), expected {expected}")
            case.check(abs(e) != 2 * STAGES + 1 or bin(reading.therm).count("1") == STAGES,
                       f"therm {reading.therm:05x} read full scale")
            case.check(unknown == 0, f"{unknown} unknown outputs after therm {reading.therm:05x}")
        case.note(f"{len(readings)} runt readings, codes {[code[0] for code in codes]}")
    finally:
        harness.close()


def case_done_at_capture(case, corner):
    """done changing on the capture edge leaves the code as the thermometer gives it."""
    rng = np.random.default_rng(7)
    readings = []
    for _ in range(40):
        stages = int(rng.integers(0, STAGES + 1))
        readings.append(Reading(therm=(1 << stages) - 1, sign=int(rng.integers(0, 2)), done=int(rng.integers(0, 2)),
                                error=np.nan))
    runs = {}
    for toggle in (0, 1):
        harness = Harness(corner)
        try:
            start_manual(harness)
            runs[toggle] = manual_conversions(harness, readings, toggle)
            if toggle:
                # Hold done high across three edges, then read it behind the synchroniser
                settled = replace(readings[-1], done=1)
                manual_conversions(harness, [settled] * 3)
                high = harness.status()["tdc_done"]
                manual_conversions(harness, [replace(settled, done=0)] * 3)
                low = harness.status()["tdc_done"]
                case.check((high, low) == (1, 0), f"TDC_DONE read {high} with done high and {low} with it low")
        finally:
            harness.close()
    steady, toggled = runs[0], runs[1]
    changed = sum(a[0] != b[0] for a, b in zip(steady, toggled))
    unknown = sum(code[2] for code in toggled)
    wrong = sum(code[0] != half_steps(reading) for reading, code in zip(readings, toggled))
    case.check(changed == 0, f"{changed} codes changed when done toggled at the capture edge")
    case.check(wrong == 0, f"{wrong} codes differ from the thermometer's count")
    case.check(unknown == 0, f"{unknown} unknown outputs with done unknown at the capture edge")
    case.note(f"{len(readings)} conversions with done unknown at the capture edge and inverted after it")


def run_case(results, corner_name, name, function, *arguments):
    case = Case(corner_name, name)
    started = time.process_time()
    Harness.opened = []
    try:
        function(case, *arguments)
    except SimulationError as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        raise
    for harness in Harness.opened:
        case.check(not harness.bias_errors, f"bias_fast wrong in {len(harness.bias_errors)} cycles, first "
                                            f"{harness.bias_errors[0] if harness.bias_errors else ''}")
    verdict = "pass" if not case.failures else "FAIL"
    detail = "; ".join(case.failures + case.notes)
    print(f"case {corner_name} {name}: {verdict} ({time.process_time() - started:.1f} CPU-s) {detail}", flush=True)
    results.append(case)


def reset_test():
    """Power-up reset in Icarus for the logic and the wrapper."""
    result = subprocess.run(["vvp", "-n", str(BUILD / "kdc_reset_tb.vvp")], capture_output=True, text=True,
                            timeout=300)
    found = re.search(r"^kdc_reset_tb: unknown_outputs = (\d+), checks = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise SimulationError(f"reset test did not finish:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith("UNKNOWN"):
            print(line)
    print(f"reset test: {found[1]} unknown outputs in {found[2]} checks", flush=True)
    return int(found[1])


def main():
    print("logic bench: building the harness", flush=True)
    build()
    corners = load_corners()
    results = []

    unknown = reset_test()
    for name, corner in corners.items():
        print(f"logic bench: corner {name}", flush=True)
        run_case(results, name, "cold_start", case_cold_start, corner)
        run_case(results, name, "band_top", case_band_end, corner, "top")
        run_case(results, name, "band_bottom", case_band_end, corner, "bottom")
        run_case(results, name, "no_band", case_no_band, corner)
        run_case(results, name, "cal_fail", case_cal_fail, corner)
        run_case(results, name, "ramp", case_ramp, corner)
        run_case(results, name, "relock", case_relock, corner)
        run_case(results, name, "reset_midcal", case_reset_midcal, corner)
        run_case(results, name, "release_0p69ns", case_cold_start, corner, 0.69e-9)
        run_case(results, name, "release_1p11ns", case_cold_start, corner, 1.11e-9)
        run_case(results, name, "early_enable", case_early_enable, corner)
        run_case(results, name, "dead_dco", case_dead_dco, corner)
        run_case(results, name, "dco_after_5us", case_late_dco, corner, 5e-6)
        run_case(results, name, "dco_after_100us", case_late_dco, corner, 100e-6)
        run_case(results, name, "never_settles", case_never_settles, corner)
    run_case(results, "slow", "acq_unit_error", case_acq_unit_error, corners["slow"])
    run_case(results, "typ", "runt_conversion", case_runt_conversion, corners["typ"])
    run_case(results, "typ", "done_at_capture", case_done_at_capture, corners["typ"])
    run_case(results, "typ", "manual_bias", case_manual_bias, corners["typ"])

    # Take the fast corner's tracking step at 105 C (414.88 against 288.39 kHz in the dco bench),
    # the top of the gain spread, where the calibration pulses come nearest to saturation
    hot = corners["fast"].with_(k_fine=corners["fast"].k_fine * 414.88 / 288.39)
    run_case(results, "fast", "fine_step_at_105C", case_cold_start, hot)

    failures = sum(1 for case in results if case.failures)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown + unknown_total[0]}")
    now = os.times()
    print(f"cpu_s = {now.user + now.system + now.children_user + now.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, subprocess.SubprocessError) as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        sys.exit(1)
