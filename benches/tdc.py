"""TDC transfer bench."""

import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.tdc_measure import (TdcOutputError, check_log, crossings, figures, fine_inputs, one_ps_intervals,  # noqa: E402
                               pitch_inputs, read_raw, refine_intervals, sample_conversions)

STAGES = 20
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
DIV_HIGH = 2e-9
WARMUP_PS = [30.25, -30.25]
HISTORY_PS = 40.0
RAMP_OFFSET_PS = 0.25
CHUNK = 120
STRIDE_PS = 6
STRIDE_SHARE = 0.75
SIGN_POINTS_PS = [300, 400, 500, 700, 1000, 1500, 2000, 2500, 3000, 3300, 3500, 3700, 3800, 3900]
OPTIONS = "method=trap trtol=1 klu"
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

def write_deck(folder, name, dt_list, vdd, probes=()):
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
        "OPTIONS": f"{OPTIONS} {SHUNT}" if shunted else OPTIONS,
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


def simulate(folder, name, dt_list, vdd, probes=()):
    global shunted
    columns = write_deck(folder, name, dt_list, vdd, probes)
    try:
        seconds = run_deck(folder, name)
    except TdcOutputError as error:
        if shunted:
            raise
        # Solve this deck again with the shunt, and keep it for the rest of the run
        shunted = True
        log(f"{name} failed without {SHUNT} ({error}); this deck and the rest of the run set it")
        columns = write_deck(folder, name, dt_list, vdd, probes)
        seconds = run_deck(folder, name)
    raw = read_raw(os.path.join(folder, f"{name}.raw"), list(columns.values()))
    waves = {"time": raw["time"]}
    waves.update({key: raw[column] for key, column in columns.items()})
    return waves, seconds


# Convert runs of inputs, each after its own history

def convert_runs(folder, tag, runs, vdd):
    decks, current = [], []
    for run in runs:
        if current and sum(len(a) + len(b) for a, b in current) + len(run[0]) + len(run[1]) > CHUNK:
            decks.append(current)
            current = []
        current.append(run)
    if current:
        decks.append(current)
    kept = {key: [] for key in ("input", "dt_ps", "count", "sign", "done", "conversion_ns")}
    converted, cpu = 0, 0.0
    for index, deck in enumerate(decks):
        inputs, keep = [], []
        for history, wanted in deck:
            keep += list(range(len(inputs) + len(history), len(inputs) + len(history) + len(wanted)))
            inputs += history + wanted
            kept["input"].append(np.array(wanted, dtype=float))
        waves, seconds = simulate(folder, f"{tag}{index}", inputs, vdd)
        cpu += seconds
        sampled = sample_conversions(waves, vdd, STAGES, len(inputs))
        for key in ("dt_ps", "count", "sign", "done", "conversion_ns"):
            kept[key].append(sampled[key][keep])
        converted += len(inputs)
        log(f"{tag} {index}: {len(deck)} runs, {len(inputs)} conversions, {seconds:.1f} s CPU")
    empty = {"input": float, "dt_ps": float, "count": int, "sign": int, "done": int, "conversion_ns": float}
    joined = {key: np.concatenate(value) if value else np.array([], dtype=empty[key]) for key, value in kept.items()}
    return joined, converted, cpu


# Estimate full scale from the line delays

def scout(folder, vdd):
    probes = ["xdut.start1", "xdut.start20", "xdut.stop1", "xdut.stop20"]
    waves, seconds = simulate(folder, "scout", WARMUP_PS + [60.25], vdd, probes)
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
    log(f"scout: stage delays {start_line / 19 * 1e12:.1f} and {stop_line / 19 * 1e12:.1f} ps, step about {step:.2f} ps, {seconds:.1f} s CPU")
    return step, seconds


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    log(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED', '-')}, vdd {vdd}")
    wall = time.time()

    # Choose the ramp to pass full scale on both sides
    step, cpu = scout(folder, vdd)
    reach = int(np.ceil(1.15 * STAGES * step + 20))
    # Space the coarse points by three quarters of a step, at least 6 ps
    # Neighbours then differ by at most one code wherever every code is at least that wide, and the
    # 1 ps fill below still covers any narrower or missing code.
    stride = max(STRIDE_PS, int(STRIDE_SHARE * step))
    reach = stride * int(np.ceil(reach / stride))
    ramp = [k + RAMP_OFFSET_PS for k in range(-reach, reach + 1, stride)]
    # Convert the sign points beyond the ramp at the corners alone
    # A mismatch sample is judged on its step and missing codes, which the ramp holds, and the sign
    # rows are held at the corners.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    if sample:
        outside = []
        # Yield to the corner runs, which convert more inputs, so that the bench's runs end together
        os.nice(2)
    else:
        outside = [reach + 10] + [p for p in SIGN_POINTS_PS if p > reach + 10]
    points = [-p - RAMP_OFFSET_PS for p in reversed(outside)] + ramp + [p + RAMP_OFFSET_PS for p in outside]
    first_ramp = len(outside)
    log(f"ramp {-reach} to {reach} ps, every {stride} ps first, {len(points)} conversions")

    # Convert the coarse ramp in chunks
    # A sampler near its threshold keeps the state of the conversion before, so each chunk first
    # settles every sampler from a clearly lower input and then repeats the last two inputs
    # of the chunk before. The sampled history is then that of one continuous ramp.
    columns = {"dt_ps": [], "count": [], "sign": [], "done": [], "conversion_ns": []}
    for index, first in enumerate(range(0, len(points), CHUNK)):
        chunk = points[first:first + CHUNK]
        warmup = WARMUP_PS if first == 0 else [points[first - 2] - HISTORY_PS] + points[first - 2:first]
        waves, seconds = simulate(folder, f"sweep{index}", warmup + chunk, vdd)
        cpu += seconds
        sampled = sample_conversions(waves, vdd, STAGES, len(warmup) + len(chunk))
        for key in columns:
            columns[key].append(sampled[key][len(warmup):])
        log(f"chunk {index}: {len(chunk)} conversions from {chunk[0]:.2f} ps, {seconds:.1f} s CPU")

    # Fill in the 1 ps ramp where a code edge sets a figure or a code could hide
    # Each run is preceded by its own lower point, so that its first input follows a lower
    # neighbour, as on the ramp. A sampler next to its threshold can follow the conversion before,
    # but not the one before that: at 25 inputs next to code edges at typ and slow, the code did not
    # change when the input two conversions back moved from 41 ps below to 39 ps above
    # (doc/failure_tdc_deck_cost.md).
    inside = slice(first_ramp, first_ramp + len(ramp))
    coarse = {key: np.concatenate(columns[key])[inside] for key in ("count", "sign", "done")}
    coarse["input"] = np.array(points[inside])
    intervals = refine_intervals(coarse["input"], coarse["count"], coarse["sign"], coarse["done"], STAGES)
    if not sample:
        fine, converted, seconds = convert_runs(folder, "fine", [([low], fine_inputs(low, high)) for low, high in intervals], vdd)
        cpu += seconds
        parts = [fine]
        log(f"{len(intervals)} intervals at 1 ps: " + ", ".join(f"{low:.2f} to {high:.2f}" for low, high in intervals))
    else:
        # Convert a sample's intervals at 2 ps, then at 1 ps where a code could still hide
        # A code 2 ps wide or more holds a point of the 2 ps pitch, so the 1 ps input is needed only
        # where a code jumps by two, the sign changes or a first or last code edge lies. A sample is
        # judged on its step and missing codes; a reading that breaks the order of the codes between
        # two 2 ps points, which the corners' sign rows must see, is not looked for here.
        half, converted, seconds = convert_runs(folder, "half", [([low], pitch_inputs(low, high)) for low, high in intervals], vdd)
        cpu += seconds
        merged = {key: np.concatenate([coarse[key], half[key]]) for key in coarse}
        order = np.argsort(merged["input"])
        merged = {key: value[order] for key, value in merged.items()}
        gaps = one_ps_intervals(merged["input"], merged["count"], merged["sign"], merged["done"], STAGES)
        fine, more, seconds = convert_runs(folder, "fine", [([low], fine_inputs(low, high)) for low, high in gaps], vdd)
        cpu += seconds
        converted += more
        parts = [half, fine]
        log(f"{len(intervals)} intervals at 2 ps: " + ", ".join(f"{low:.2f} to {high:.2f}" for low, high in intervals))
        log(f"{len(gaps)} gaps at 1 ps: " + ", ".join(f"{low:.2f} to {high:.2f}" for low, high in gaps))
    for part in parts:
        for key in columns:
            columns[key].append(part[key])
    data = {key: np.concatenate(value) for key, value in columns.items()}
    np.savez(os.path.join(folder, "transfer.npz"), **data)
    conversions = len(points) + converted

    # Measure
    result = figures(data["dt_ps"], data["count"], data["sign"], data["done"], STAGES, data["conversion_ns"])
    log(f"{conversions} conversions, {cpu:.1f} s CPU, {cpu / conversions:.2f} s a conversion, {time.time() - wall:.0f} s wall")
    for key in ("step_ps", "missing_codes", "range_ps", "sign_errors", "skew_ps", "lin_max_lsb", "conversion_ns"):
        value = result[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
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
