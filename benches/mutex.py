"""Converter front end across the sign flip"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.clock_edges import crossings  # noqa: E402
from model.tdc_measure import TdcOutputError, check_log, read_raw  # noqa: E402

PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
DIV_HIGH = 2e-9
WARMUP_PS = [30.25, -30.25]
DISTANCES_PS = [30, 10, 3, 1, 0.3, 0.1, 0.03, 0.01, 0.003, 0.001]
SEARCH_PS = [-12, -8, -4, -2, 0, 2, 4, 8, 12]
# Each search deck places this many inputs evenly inside the bracket, and the search stops below
# a tenth of the smallest distance
SEARCH_POINTS = 7
SEARCH_WIDTH_PS = 1e-4
# ngspice merges breakpoints closer than minbreak, which would smear an edge 1 fs from the other
OPTIONS = "method=trap reltol=1e-4 trtol=0.35 klu minbreak=1e-19"
MAXSTEP = 20e-12
CELLS = ("pfd", "mutex", "steer", "pulse", "stage", "precharge")
VECTORS = ("ref", "div", "up", "dn", "g_up", "g_dn", "start", "stop", "sign", "therm0")
CONDITIONS = (("slow", -40.0), ("slow", 105.0))


def log(message):
    print(f"[mutex] {message}", file=sys.stderr, flush=True)


def pwl(points):
    return " ".join(f"{t:.15e} {v:.4g}" for t, v in points)


# Build one deck

def header_at(source, temperature, folder):
    """Copy a corner header, with its .temp moved when a temperature is given."""
    text = Path(source).read_text()
    if not re.search(r"(?im)^\.temp\s", text):
        raise TdcOutputError(f"{source} sets no .temp")
    if temperature is not None:
        text = re.sub(r"(?im)^\.temp\s.*$", f".temp {temperature:g}", text)
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise TdcOutputError(f"{source} sets no vdd")
    path = folder / "header.spice"
    path.write_text(text)
    return path, float(found[1])


def write_deck(folder, name, header, vdd, inputs_ps):
    ref = [(0.0, 0.0)]
    div = [(0.0, 0.0)]
    for k, dt in enumerate(inputs_ps):
        rise = FIRST_EDGE + k * PERIOD
        div_rise = rise + dt * 1e-12
        ref += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
        div += [(div_rise, 0.0), (div_rise + EDGE, vdd), (div_rise + DIV_HIGH, vdd), (div_rise + DIV_HIGH + EDGE, 0.0)]
    stop = FIRST_EDGE + (len(inputs_ps) - 1) * PERIOD + PERIOD / 2 + 0.5e-9
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    includes = [f".include {header}", f".include {stdcells}"]
    includes += [f".include {ROOT / 'build' / 'xschem' / f'kdc_tdc_{cell}.spice'}" for cell in CELLS]
    lines = ["* kdc_tdc front end across the sign flip", *includes, "",
             "* Supplies", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             "* Reference and divider edges through kit inverters",
             f"vref ref_source 0 pwl({pwl(ref)})", f"vdiv div_source 0 pwl({pwl(div)})",
             "xref1 ref_mid ref_source vdd vss sg13g2_inv_1", "xref2 ref ref_mid vdd vss sg13g2_inv_1",
             "xdiv1 div_mid div_source vdd vss sg13g2_inv_1", "xdiv2 div div_mid vdd vss sg13g2_inv_1", "",
             "* Front end as placed in kdc_tdc, with two further stages as stage 0's load",
             "xpfd ref div g_up g_dn up dn vdd vss kdc_tdc_pfd",
             "xmutex up dn window_n g_up g_dn sign vdd vss kdc_tdc_mutex",
             "xsteer up dn g_up g_dn start stop vdd vss kdc_tdc_steer",
             "xpulse start window_n vdd vss kdc_tdc_pulse",
             "xstopload1 stop_load1 stop vdd vss sg13g2_inv_1",
             "xstopload2 stop_load2 stop vss vdd vss sg13g2_nand2_1",
             "xpre ref pre_n vdd vss kdc_tdc_precharge",
             "xdivload div_load div vdd vss sg13g2_inv_1",
             "xstage0 start stop start1 stop1 therm0 pre_n vdd vss kdc_tdc_stage",
             "xstage1 start1 stop1 start2 stop2 therm1 pre_n vdd vss kdc_tdc_stage",
             "xstage2 start2 stop2 start3 stop3 therm2 pre_n vdd vss kdc_tdc_stage", "",
             "* Wire loads as in kdc_tdc, and the capture flops",
             "cup up vss 3f", "cdn dn vss 3f", "cgup g_up vss 3f", "cgdn g_dn vss 3f",
             "cstart start vss 2f", "cstop stop vss 2f", "cpre pre_n vss 8f", "cwindow window_n vss 6f",
             *(f"c{net} {net} vss 0.5f" for k in (1, 2, 3) for net in (f"start{k}", f"stop{k}")),
             *(f"cload_{net} {net} vss 3f" for net in ("therm0", "therm1", "therm2", "sign")), "",
             f".options {OPTIONS}",
             f".tran 1p {stop:.7e} 0 {MAXSTEP:.3e}", "",
             ".control", "set num_threads=1", "set filetype=binary", f"save {' '.join(f'v({v})' for v in VECTORS)}",
             "run", f"write {name}.raw {' '.join(f'v({v})' for v in VECTORS)}", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


# Run one deck and read every conversion

def run_deck(folder, name, header, vdd, inputs_ps):
    write_deck(folder, name, header, vdd, inputs_ps)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise TdcOutputError(f"ngspice exited with {result.returncode} on {folder.name}/{name}")
    check_log(text)
    waves = read_raw(folder / f"{name}.raw", [f"v({v})" for v in VECTORS])
    rows = [measure(waves, vdd, k, dt) for k, dt in enumerate(inputs_ps)]
    return rows[len(WARMUP_PS):], (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def measure(waves, vdd, k, dt_ps):
    """Grant, stage-0 edges and reset of conversion k, in ps after the later input edge."""
    time = waves["time"]
    half = vdd / 2
    start = FIRST_EDGE + k * PERIOD - 0.5e-9
    capture = FIRST_EDGE + k * PERIOD + PERIOD / 2

    def first(name, rising, after, level=half):
        found = crossings(time, waves[f"v({name})"], level, rising)
        found = found[(found > after) & (found < capture)]
        return found[0] if found.size else np.nan

    ref = first("ref", True, start)
    div = first("div", True, start)
    later = max(ref, div)
    grant = np.nanmin([first("g_up", True, start), first("g_dn", True, start)])
    reset = np.nanmin([first("up", False, later), first("dn", False, later)])
    # A stage-0 input counts as arrived once it is within a fifth of the supply of vdd
    start_full = first("start", True, later, 0.8 * vdd)
    stop_full = first("stop", True, later, 0.8 * vdd)
    at_capture = {name: float(np.interp(capture, time, waves[f"v({name})"])) for name in ("sign", "therm0")}

    def after_later(value):
        return (value - later) * 1e12

    return dict(input_ps=dt_ps, measured_ps=(div - ref) * 1e12, grant_ps=after_later(grant),
                start_ps=after_later(start_full), stop_ps=after_later(stop_full), reset_ps=after_later(reset),
                reached=bool(start_full < reset and stop_full < reset),
                sign=int(at_capture["sign"] > half), therm0=int(at_capture["therm0"] > half),
                clean=all(v < 0.2 * vdd or v > 0.8 * vdd for v in at_capture.values()))


# Find the sign flip and convert on both sides of it

def find_flip(folder, header, vdd, tally):
    rows, seconds = run_deck(folder, "search0", header, vdd, WARMUP_PS + SEARCH_PS)
    tally[0] += seconds
    low, high = bracket(rows)
    round_index = 1
    while high - low > SEARCH_WIDTH_PS:
        inputs = list(np.linspace(low, high, SEARCH_POINTS + 2)[1:-1])
        rows, seconds = run_deck(folder, f"search{round_index}", header, vdd, WARMUP_PS + inputs)
        tally[0] += seconds
        low, high = bracket([dict(input_ps=low, sign=0)] + rows + [dict(input_ps=high, sign=1)])
        log(f"{folder.name}: flip between {low:.6f} and {high:.6f} ps after round {round_index} ({seconds:.1f} s CPU)")
        round_index += 1
    return 0.5 * (low + high)


def bracket(rows):
    """The inputs either side of the first sign 1 (reference first), inputs rising."""
    signs = [row["sign"] for row in rows]
    if signs[0] != 0 or signs[-1] != 1:
        raise TdcOutputError(f"the search inputs do not straddle the flip: signs {signs}")
    flip = signs.index(1)
    if not all(signs[flip:]):
        log(f"the sign is not monotonic over the search inputs: signs {signs}")
    return rows[flip - 1]["input_ps"], rows[flip]["input_ps"]


def condition(base, corner, temperature, header_source):
    label = corner if temperature is None else f"{corner}_{temperature:g}C"
    folder = base / label
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(base / ".spiceinit", folder / ".spiceinit")
    header, vdd = header_at(header_source, temperature, folder)
    tally = [0.0]
    flip = find_flip(folder, header, vdd, tally)
    log(f"{label}: flip at {flip:.6f} ps")
    inputs = [flip - d for d in DISTANCES_PS] + [flip + d for d in DISTANCES_PS]
    rows, seconds = run_deck(folder, "flip", header, vdd, WARMUP_PS + inputs)
    tally[0] += seconds
    for row, distance in zip(rows, [-d for d in DISTANCES_PS] + DISTANCES_PS):
        row["distance_ps"] = distance
    return label, flip, rows, tally[0]


def table(label, flip, rows, seconds):
    lines = [f"{label}: flip at {flip:+.5f} ps (div minus ref), {seconds:.1f} s CPU",
             "| From the flip | Sign | Grant (ps) | START (ps) | STOP (ps) | Reset (ps) | Both before reset | Stage 0 |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        distance = row["distance_ps"]
        text = f"{distance * 1e3:+g} fs" if abs(distance) < 1 else f"{distance:+g} ps"
        lines.append(f"| {text} | {row['sign']} | {row['grant_ps']:.1f} | {row['start_ps']:.1f} | {row['stop_ps']:.1f} "
                     f"| {row['reset_ps']:.1f} | {'yes' if row['reached'] else 'NO'} | {row['therm0']}"
                     f"{'' if row['clean'] else ' (between levels)'} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, help="a signoff run's header.spice of the slow corner")
    parser.add_argument("--jobs", type=int, default=2, help="decks at once, one thread each")
    parser.add_argument("--out", default=str(ROOT / "build" / "mutex"))
    options = parser.parse_args(argv)
    base = Path(options.out)
    base.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (base / ".spiceinit").write_text("set num_threads=1\n" + init.read_text())

    # Run the conditions side by side, each a chain of decks
    log(f"{len(CONDITIONS)} conditions, {options.jobs} at once")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(condition, base, corner, temperature, options.header) for corner, temperature in CONDITIONS]
        results = [future.result() for future in futures]

    failures = 0
    total = 0.0
    for label, flip, rows, seconds in results:
        print(table(label, flip, rows, seconds), flush=True)
        print()
        failures += sum(not row["reached"] or not row["clean"] for row in rows)
        total += seconds
    print(f"conversions without both edges at stage 0 before the reset, or left between levels = {failures}")
    print(f"cpu_s = {total:.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TdcOutputError as problem:
        print(f"[mutex] {problem}", file=sys.stderr)
        sys.exit(1)
