"""TDC transfer bench."""

import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.tdc_measure import (EDGE_TOLERANCE_PS, TdcOutputError, bisect, check_log, crossings, figures,  # noqa: E402
                               read_raw, sample_conversions)

STAGES = 20
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
DIV_HIGH = 2e-9
WARMUP_PS = [30.25, -30.25]
RAMP_OFFSET_PS = 0.25
CHUNK = 120
STRIDE_PS = 6
STRIDE_SHARE = 0.75
STRIDE_MAX_PS = 8
SCAN_PS = 1.0
SIGN_POINTS_PS = [300, 400, 500, 700, 1000, 1500, 2000, 2500, 3000, 3300, 3500, 3700, 3800, 3900]
# The coarse ramp and the sign points take the looser time step; the edges are located with the tighter one
# With trtol=1 the simulated START-STOP difference scatters by about 0.7 ps from one input to the
# next, which can put a stretch of the wrong code inside a 1 ps bracket; trtol=0.35 follows the input
# smoothly for about 1.5 times the CPU a conversion. A coarse point read wrongly by that much only
# moves the located edge by as much, because the tighter decks bisect between the coarse points.
OPTIONS = "method=trap trtol=1 klu"
OPTIONS_FINE = "method=trap trtol=0.35 klu"
# A 1 TOhm shunt on every node, for a run whose deck ngspice could not solve without it: it costs
# about a fifth of the CPU time, so a run sets it only after a deck fails (doc/failure_tdc_floating_hold.md)
SHUNT = "rshunt=1e12"
shunted = False
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tdc_sweep.sp")


def log(message):
    print(f"[tdc] {message}", file=sys.stderr, flush=True)


def pwl(points):
    return " ".join(f"{t:.7e} {v:.4g}" for t, v in points)


# Build one deck

def write_deck(folder, name, dt_list, vdd, probes=(), fine=False):
    ref = [(0.0, 0.0)]
    div = [(0.0, 0.0)]
    for k, dt in enumerate(dt_list):
        rise = FIRST_EDGE + k * PERIOD
        div_rise = rise + dt * 1e-12
        ref += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
        div += [(div_rise, 0.0), (div_rise + EDGE, vdd), (div_rise + DIV_HIGH, vdd), (div_rise + DIV_HIGH + EDGE, 0.0)]
    stop = FIRST_EDGE + (len(dt_list) - 1) * PERIOD + PERIOD / 2 + 1e-9

    therm = [f"therm{k}" for k in range(STAGES)]
    outputs = therm + ["sign", "done", "up", "dn"]
    loads = "\n".join(f"cload_{net} {net} 0 3f" for net in outputs)
    vectors = ["ref", "div", "sign", "done"] + therm + list(probes)
    replace = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "REF_PWL": pwl(ref),
        "DIV_PWL": pwl(div),
        "THERM": " ".join(therm),
        "LOADS": loads,
        "OPTIONS": (OPTIONS_FINE if fine else OPTIONS) + f" {SHUNT}" * shunted,
        "STOP": f"{stop:.7e}",
        "MAXSTEP": "1n",
        "RAW": f"{name}.raw",
        "SAVE": " ".join(f"v({v})" for v in vectors),
    }
    text = open(TEMPLATE).read()
    for key, value in replace.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise TdcOutputError("deck template has an unfilled field")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    return {v: f"v({v})" for v in vectors}


# Run one deck

def run_deck(folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise TdcOutputError(f"ngspice exited with {result.returncode} on {name}")
    check_log(text)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def simulate(folder, name, dt_list, vdd, probes=(), fine=False):
    global shunted
    columns = write_deck(folder, name, dt_list, vdd, probes, fine)
    try:
        seconds = run_deck(folder, name)
    except TdcOutputError as error:
        if shunted:
            raise
        # Solve this deck again with the shunt, and keep it for the rest of the run
        shunted = True
        log(f"{name} failed without {SHUNT} ({error}); this deck and the rest of the run set it")
        columns = write_deck(folder, name, dt_list, vdd, probes, fine)
        seconds = run_deck(folder, name)
    raw = read_raw(os.path.join(folder, f"{name}.raw"), list(columns.values()))
    waves = {"time": raw["time"]}
    waves.update({key: raw[column] for key, column in columns.items()})
    return waves, seconds


# Count conversions and CPU by phase

class Tally:
    def __init__(self):
        self.phases = {}
        self.failed = 0

    def add(self, phase, conversions, seconds, failed):
        entry = self.phases.setdefault(phase, [0, 0.0])
        entry[0] += conversions
        entry[1] += seconds
        self.failed += failed

    def total(self):
        return sum(value[0] for value in self.phases.values()), sum(value[1] for value in self.phases.values())

    def report(self, phase):
        conversions, seconds = self.phases[phase]
        total, cpu = self.total()
        log(f"{phase}: {conversions} conversions, {seconds:.1f} s CPU; run so far {total} conversions, {cpu:.1f} s CPU")


# Convert inputs in decks that each start with the warm-ups

def convert(folder, phase, tag, inputs, vdd, tally, kept, fine=False):
    sampled_rows = {key: [] for key in ("count", "sign", "done", "dt_ps", "conversion_ns")}
    for index, first in enumerate(range(0, len(inputs), CHUNK)):
        chunk = list(inputs[first:first + CHUNK])
        deck = WARMUP_PS + chunk
        waves, seconds = simulate(folder, f"{tag}{index}", deck, vdd, fine=fine)
        sampled = sample_conversions(waves, vdd, STAGES, len(deck))
        failed = int(np.count_nonzero(sampled["failed"]))
        tally.add(phase, len(deck), seconds, failed)
        for key in sampled_rows:
            sampled_rows[key].append(sampled[key][len(WARMUP_PS):])
        log(f"{tag}{index}: {len(deck)} conversions from {chunk[0]:.3f} to {chunk[-1]:.3f} ps, {failed} failed, {seconds:.1f} s CPU")
    joined = {key: np.concatenate(value) for key, value in sampled_rows.items()}
    joined["input"] = np.asarray(inputs, dtype=float)
    for key in kept:
        kept[key].append(joined[key])
    tally.report(phase)
    return joined["count"], joined["sign"], joined["done"]


# Choose whether this run converts every 1 ps input

def scanned(environment):
    """True where TDC_SCAN names this run: "corner" for the corner's own run, or a sample's seed."""
    wanted = environment.get("TDC_SCAN", "").strip()
    seed = environment.get("SIGNOFF_SEED", "").strip()
    if not wanted:
        return False
    if wanted != "corner" and not wanted.isdigit():
        raise TdcOutputError(f"TDC_SCAN must be corner or a sample's seed, not {wanted!r}")
    return wanted == (seed or "corner")


# Estimate full scale from the line delays

def scout(folder, vdd, tally):
    probes = ["xdut.start1", "xdut.start20", "xdut.stop1", "xdut.stop20"]
    inputs = WARMUP_PS + [60.25]
    waves, seconds = simulate(folder, "scout", inputs, vdd, probes)
    failed = int(np.count_nonzero(sample_conversions(waves, vdd, STAGES, len(inputs))["failed"]))
    tally.add("scout", len(inputs), seconds, failed)
    time_axis = waves["time"]
    last = FIRST_EDGE + 2 * PERIOD

    def edge(name):
        found = crossings(time_axis, waves[name], vdd / 2, True)
        found = found[found > last]
        if found.size == 0:
            raise TdcOutputError(f"no edge on {name} in the scout run")
        return found[0]

    start_line = edge("xdut.start20") - edge("xdut.start1")
    stop_line = edge("xdut.stop20") - edge("xdut.stop1")
    step = (start_line - stop_line) / (STAGES - 1) * 1e12
    if not step > 0:
        raise TdcOutputError(f"the START line is not slower than the STOP line ({step:.2f} ps a stage)")
    log(f"scout: stage delays {start_line / 19 * 1e12:.1f} and {stop_line / 19 * 1e12:.1f} ps, step about {step:.2f} ps")
    tally.report("scout")
    return step


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    scan = scanned(os.environ)
    log(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED', '-')}, vdd {vdd}" + ", every 1 ps input" * scan)
    wall = time.time()
    tally = Tally()
    kept = {key: [] for key in ("input", "dt_ps", "count", "sign", "done", "conversion_ns")}

    # Choose the ramp to pass full scale on both sides
    step = scout(folder, vdd, tally)
    reach = int(np.ceil(1.08 * STAGES * step + 12))
    # Space the coarse points by three quarters of a step, 6 to 8 ps
    # Three rounds of bisection then close every bracket to 1 ps.
    stride = min(STRIDE_MAX_PS, max(STRIDE_PS, int(STRIDE_SHARE * step)))
    reach = stride * int(np.ceil(reach / stride))
    ramp = [k + RAMP_OFFSET_PS for k in range(-reach, reach + 1, stride)]
    # Convert the sign points beyond the ramp at the corners alone
    # A mismatch sample is judged on its step and missing codes, which the ramp holds, and the sign
    # rows are held at the corners.
    if sample:
        outside = []
        # Yield to the corner runs, which convert more inputs, so that the bench's runs end together
        os.nice(2)
    else:
        outside = [reach + 10] + [p for p in SIGN_POINTS_PS if p > reach + 10]
    points = [-p - RAMP_OFFSET_PS for p in reversed(outside)] + ramp + [p + RAMP_OFFSET_PS for p in outside]
    log(f"ramp {-reach} to {reach} ps every {stride} ps, {len(outside)} sign points a side")

    # Convert the coarse ramp
    count, sign, done = convert(folder, "coarse", "sweep", points, vdd, tally, kept)
    inputs = np.array(points)

    if scan:
        # Convert every 1 ps input of the ramp that the coarse ramp left out
        taken = set(points)
        scan_inputs = [k + RAMP_OFFSET_PS for k in range(-reach, reach + 1) if k + RAMP_OFFSET_PS not in taken]
        convert(folder, "scan", "scan", scan_inputs, vdd, tally, kept, fine=True)
        tolerance, widths = SCAN_PS, "every"
    else:
        # Locate the code edges by bisection
        # A corner locates every code edge inside the range; a sample only the sign flip, the edges
        # of the codes 0 and +-1 and every bracket that could hide a code.
        def round_of(number, midpoints):
            log(f"bisection round {number}: {len(midpoints)} midpoints")
            return convert(folder, f"bisection round {number}", f"round{number}_", midpoints, vdd, tally, kept, fine=True)

        *_, rounds = bisect(round_of, inputs, count, sign, done, STAGES, every_edge=not sample)
        log(f"bisection: {rounds} rounds")
        tolerance, widths = EDGE_TOLERANCE_PS, "located" if sample else "every"

    data = {key: np.concatenate(value) for key, value in kept.items()}
    np.savez(os.path.join(folder, "transfer.npz"), **data)

    # Measure
    result = figures(data["dt_ps"], data["count"], data["sign"], data["done"], STAGES, data["conversion_ns"],
                     inputs=data["input"], widths=widths, tolerance_ps=tolerance)
    conversions, cpu = tally.total()
    for phase, (number, seconds) in tally.phases.items():
        log(f"{phase}: {number} conversions, {seconds:.1f} s CPU")
    log(f"run: {conversions} conversions, {cpu:.1f} s CPU, {cpu / conversions:.2f} s a conversion, {time.time() - wall:.0f} s wall")
    for key in ("step_ps", "missing_codes", "range_ps", "sign_errors", "skew_ps", "lin_max_lsb", "conversion_ns",
                "zero_neg_lsb", "zero_pos_lsb", "narrow_code_lsb", "wide_code_lsb", "edge_tol_ps", "width_codes"):
        value = result[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"failed_conversions = {tally.failed}")
    print(f"conversions = {conversions}")
    print(f"shunted = {int(shunted)}")
    now = os.times()
    print(f"cpu_s = {now.user + now.system + now.children_user + now.children_system:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TdcOutputError, KeyError, ValueError, OSError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
