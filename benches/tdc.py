"""TDC transfer bench."""

import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.tdc_measure import (EDGE_TOLERANCE_PS, Edge, TdcOutputError, check_log, crossings,  # noqa: E402
                               edge_figures, end_figures, figures, largest_conversion, locate, read_raw,
                               sample_conversions)

STAGES = 20
FRONT_STAGES = 4
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
DIV_HIGH = 2e-9
# One warm-up gives the first conversion of a deck the history that every later one has
WARMUP_PS = [-30.25]
# The scout converts beyond full scale, where every stage decides for START. A stage whose sampler
# has decided loads its taps differently, so the taps of a conversion at 60 ps, where STOP has passed
# START by stage 7, put the negative full scale 15 ps off at typ.
SCOUT_PS = 300.25
# The edges of the first stages lay 4.1 ps (typ) and 6.8 ps (slow) above the scout's taps; the front
# end's first guesses take a figure between, and the whole converter's the front end's own
APERTURE_GUESS_PS = 5.0
# The later stages' edges lie below the scout's taps by a share of the step that grows along the
# line, because a stage that has just decided loads its taps otherwise than one decided long before.
# The shares are the mean over typ, slow and fast of the first runs of this bench, within 0.15 step
# of each; they only place the first guesses.
PROFILE_STEPS = [0.0, 0.0, 0.0, 0.0, -0.17, -0.30, -0.43, -0.66, -0.78, -0.99, -1.15, -1.25, -1.30, -1.32, -1.32,
                 -1.38, -1.36, -1.29, -1.27, -1.11]
RAMP_OFFSET_PS = 0.25
# The block benches run under nice -n 10; a sample runs just below them
SAMPLE_NICE = 12
CHUNK = 120
SCAN_PS = 1.0
SIGN_POINTS_PS = [300, 400, 500, 700, 1000, 1500, 2000, 2500, 3000, 3300, 3500, 3700, 3800, 3900]
COLLISION_SPAN_PS = 60
COLLISION_PITCH_PS = 5
# The sign points and the collision scan take the looser time step; the scout and every edge the tighter one
# With trtol=1 the simulated START-STOP difference scatters by about 0.7 ps from one input to the
# next, which can put a stretch of the wrong code inside a 1 ps bracket; trtol=0.35 follows the input
# smoothly for about 1.5 times the CPU a conversion (doc/failure_tdc_sim_accuracy.md).
OPTIONS = "method=trap trtol=1 klu"
OPTIONS_FINE = "method=trap trtol=0.35 klu"
# A 1 TOhm shunt on every node, for a run whose deck ngspice could not solve without it: it costs
# about a fifth of the CPU time, so a run sets it only after a deck fails (doc/failure_tdc_floating_hold.md)
SHUNT = "rshunt=1e12"
shunted = False
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tdc_sweep.sp")
# What a run prints: every code edge's figures, or the step's and the zero codes' alone
EVERY_KEYS = ("step_ps", "missing_codes", "range_ps", "sign_errors", "skew_ps", "lin_max_lsb", "conversion_ns",
              "zero_neg_lsb", "zero_pos_lsb", "narrow_code_lsb", "wide_code_lsb", "edge_tol_ps", "width_codes")
END_KEYS = ("step_ps", "range_ps", "sign_errors", "skew_ps", "conversion_ns", "zero_neg_lsb", "zero_pos_lsb",
            "edge_tol_ps")
TAPS = ["start", "stop"] + [f"{line}{k}" for k in range(1, STAGES + 1) for line in ("start", "stop")]
FRONT_TAPS = TAPS[:2 * (FRONT_STAGES + 2)]


def log(message):
    print(f"[tdc] {message}", file=sys.stderr, flush=True)


def pwl(points):
    return " ".join(f"{t:.7e} {v:.4g}" for t, v in points)


# Cut the converter after its first stages

def front_end_netlist(text, last=FRONT_STAGES):
    """The netlist with kdc_tdc cut after stage `last`, which stays as the load of stage last - 1.

    Later stages and their wire loads are dropped, and the line nodes they drove are tied to vss.
    Each dropped stage leaves the devices that load `pre_n` behind, in a subcircuit cut from the
    stage's own, because that load reaches back through the precharge cell onto the reference edge
    (0.4 ps of START against STOP in a slow mismatch sample). The done cell stays in place with its
    inputs tied low, because the kit draws each device's mismatch in the order of the instances, and
    removing it would give every later device another draw.
    """
    lines = text.splitlines()
    ports = {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] == [".subckt", "kdc_tdc_stage"]:
            ports = {"start": index, "names": tokens[2:]}
            break
    if not ports:
        raise TdcOutputError("the netlist holds no kdc_tdc_stage subcircuit")

    # Cut the stage down to the devices gated by pre_n, with their other nodes at the rails
    names = ports["names"]
    if "pre_n" not in names:
        raise TdcOutputError("kdc_tdc_stage has no pre_n port")
    load = [".subckt kdc_tdc_stage_load " + " ".join(names)]
    for line in lines[ports["start"] + 1:]:
        tokens = line.split()
        if tokens[:1] == [".ends"]:
            break
        if len(tokens) > 5 and tokens[0][0] in "xX" and tokens[2] == "pre_n" and "=" not in tokens[5]:
            body = [node if node in ("pre_n", "vdd", "vss") else ("vss" if tokens[5].endswith("nmos") else "vdd")
                    for node in tokens[1:5]]
            load.append(" ".join([tokens[0], *body, *tokens[5:]]))
    load.append(".ends kdc_tdc_stage_load")
    if len(load) == 2:
        raise TdcOutputError("kdc_tdc_stage has no device gated by pre_n")

    out = []
    inside = False
    found = False

    def late(node):
        match = re.fullmatch(r"(start|stop)(\d+)", node, re.IGNORECASE)
        return bool(match) and int(match.group(2)) > last + 1

    for line in lines:
        # Drop an inline comment, so that the cell name ends the line
        tokens = re.split(r"\s\$", line)[0].split()
        if tokens[:2] == [".subckt", "kdc_tdc"]:
            inside = found = True
            out += load + [""]
        elif inside and tokens[:1] == [".ends"]:
            inside = False
        elif inside and tokens and not tokens[0].startswith(("*", "+", ".")):
            stage = re.fullmatch(r"xstage(\d+)", tokens[0], re.IGNORECASE)
            if stage and int(stage.group(1)) > last:
                nodes = ["vss" if late(node) else node for node in tokens[1:-1]]
                out.append(" ".join([tokens[0], *nodes, "kdc_tdc_stage_load"]))
                continue
            if tokens[0][0] in "cCrR" and any(late(node) for node in tokens[1:3]):
                continue
            if tokens[0][0] in "xX" and any(late(node) for node in tokens[1:]):
                line = " ".join("vss" if late(node) else node for node in tokens)
        out.append(line)
    if not found:
        raise TdcOutputError("the netlist holds no kdc_tdc subcircuit")
    return "\n".join(out) + "\n"


# Build one deck

def write_deck(folder, name, dt_list, vdd, probes=(), fine=False, front=False):
    ref = [(0.0, 0.0)]
    div = [(0.0, 0.0)]
    for k, dt in enumerate(dt_list):
        rise = FIRST_EDGE + k * PERIOD
        div_rise = rise + dt * 1e-12
        ref += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
        div += [(div_rise, 0.0), (div_rise + EDGE, vdd), (div_rise + DIV_HIGH, vdd), (div_rise + DIV_HIGH + EDGE, 0.0)]
    stop = FIRST_EDGE + (len(dt_list) - 1) * PERIOD + PERIOD / 2 + 1e-9

    stages = FRONT_STAGES + 1 if front else STAGES
    therm = [f"therm{k}" for k in range(stages)]
    ports = [f"therm{k}" for k in range(STAGES)]
    # The front end leaves the later thermometer ports and done unused
    outputs = therm + ["sign", "up", "dn"] + ([] if front else ["done"])
    loads = "\n".join(f"cload_{net} {net} 0 3f" for net in outputs)
    vectors = ["ref", "div", "sign"] + ([] if front else ["done"]) + therm + list(probes)
    replace = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.path.join(folder, "front.spice") if front else os.environ["SIGNOFF_NETLIST"],
        "REF_PWL": pwl(ref),
        "DIV_PWL": pwl(div),
        "THERM": " ".join(ports),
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


def simulate(folder, name, dt_list, vdd, probes=(), fine=False, front=False):
    global shunted
    columns = write_deck(folder, name, dt_list, vdd, probes, fine, front)
    try:
        seconds = run_deck(folder, name)
    except TdcOutputError as error:
        if shunted:
            raise
        # Solve this deck again with the shunt, and keep it for the rest of the run
        shunted = True
        log(f"{name} failed without {SHUNT} ({error}); this deck and the rest of the run set it")
        columns = write_deck(folder, name, dt_list, vdd, probes, fine, front)
        seconds = run_deck(folder, name)
    raw = read_raw(os.path.join(folder, f"{name}.raw"), list(columns.values()))
    # Drop the raw file, which holds every tap of the lines
    os.remove(os.path.join(folder, f"{name}.raw"))
    waves = {"time": raw["time"]}
    waves.update({key: raw[column] for key, column in columns.items()})
    return waves, seconds


# Count conversions and CPU by phase

class Tally:
    def __init__(self):
        self.phases = {}
        self.failed = 0
        self.done_mid = 0

    def add(self, phase, conversions, seconds, failed, done_mid=0):
        entry = self.phases.setdefault(phase, [0, 0.0])
        entry[0] += conversions
        entry[1] += seconds
        self.failed += failed
        self.done_mid += done_mid

    def total(self):
        return sum(value[0] for value in self.phases.values()), sum(value[1] for value in self.phases.values())

    def report(self, phase):
        conversions, seconds = self.phases[phase]
        total, cpu = self.total()
        log(f"{phase}: {conversions} conversions, {seconds:.1f} s CPU; run so far {total} conversions, {cpu:.1f} s CPU")


# Convert inputs in decks that each start with the warm-ups

class Converter:
    def __init__(self, folder, vdd, tally):
        self.folder, self.vdd, self.tally = folder, vdd, tally
        self.kept = []

    def deck(self, phase, name, inputs, fine=True, front=False, probes=()):
        """Convert the inputs after the warm-ups; returns one reading a conversion, and the waves."""
        deck = WARMUP_PS + list(inputs)
        waves, seconds = simulate(self.folder, name, deck, self.vdd, probes, fine, front)
        stages = FRONT_STAGES + 1 if front else STAGES
        sampled = sample_conversions(waves, self.vdd, stages, len(deck))
        sampled["lead"] = leads(waves, self.vdd, len(deck))
        failed = int(np.count_nonzero(sampled["failed"]))
        done_mid = int(np.count_nonzero(sampled["done_mid"]))
        self.tally.add(phase, len(deck), seconds, failed, done_mid)
        readings = []
        for index, value in enumerate(inputs, start=len(WARMUP_PS)):
            reading = {key: sampled[key][index] for key in ("count", "sign", "therm", "dt_ps", "conversion_ns",
                                                            "failed", "lead")}
            reading.update(input=float(value), front=front, phase=phase)
            readings.append(reading)
        self.kept += readings
        log(f"{name}: {len(deck)} conversions from {min(inputs):.3f} to {max(inputs):.3f} ps, {failed} failed"
            + (f", done mid-level in {done_mid}" if done_mid else "") + f", {seconds:.1f} s CPU")
        return readings, waves

    def ramp(self, phase, tag, inputs, fine):
        for index, first in enumerate(range(0, len(inputs), CHUNK)):
            self.deck(phase, f"{tag}{index}", inputs[first:first + CHUNK], fine=fine)
        self.tally.report(phase)


# Read START's lead over STOP at each stage's taps

def leads(waves, vdd, conversions):
    """Lead (ps) of START over STOP at the outputs of each stage whose taps the deck saved, a row a conversion."""
    time_axis = waves["time"]
    half = vdd / 2
    ref_rise = crossings(time_axis, waves["ref"], half, True)
    stages = 0
    while f"xdut.start{stages + 1}" in waves and f"xdut.stop{stages + 1}" in waves:
        stages += 1
    table = np.full((conversions, stages), np.nan)
    for k in range(stages):
        start = crossings(time_axis, waves[f"xdut.start{k + 1}"], half, True)
        stop = crossings(time_axis, waves[f"xdut.stop{k + 1}"], half, True)
        for n in range(min(conversions, ref_rise.size)):
            window = ref_rise[n] + PERIOD
            first = start[(start > ref_rise[n]) & (start < window)]
            second = stop[(stop > ref_rise[n]) & (stop < window)]
            if first.size and second.size:
                table[n, k] = (second[0] - first[0]) * 1e12
    return table


# Choose whether this run converts every 1 ps input

def scanned(environment):
    """True where TDC_SCAN names this run: "corner" for the corner's own run, or a list of samples' seeds."""
    wanted = environment.get("TDC_SCAN", "").replace(",", " ").split()
    seed = environment.get("SIGNOFF_SEED", "").strip()
    if not wanted:
        return False
    for name in wanted:
        if name != "corner" and not name.isdigit():
            raise TdcOutputError(f"TDC_SCAN must be corner or samples' seeds, not {name!r}")
    return (seed or "corner") in wanted


# Choose whether this run bisects every code edge

def every_code(environment):
    """True where the run bisects all 40 code edges: every corner's own run, and a mismatch sample only
    under TDC_SAMPLE_CODES=every (make tdc-codes).

    In CI a sample bisects the five edges that its rows met there need: the sign flip, count 1 on
    each side (the zero codes) and each side's full scale (the mean step). Its missing codes and code
    widths are then not measured.
    """
    wanted = environment.get("TDC_SAMPLE_CODES", "").strip()
    if wanted not in ("", "every"):
        raise TdcOutputError(f"TDC_SAMPLE_CODES must be every or unset, not {wanted!r}")
    return not environment.get("SIGNOFF_SEED", "").strip() or wanted == "every"


# Read the line taps of the scout conversions

def scout(converter):
    """Predict every stage's threshold input on both sides from the taps of one conversion a side.

    Stage k decides on the outputs of its own pair, so its threshold lies where START and STOP
    reach start(k + 1) and stop(k + 1) together; a conversion at x puts them x - threshold apart
    while every stage before k has decided for START.
    """
    readings, waves = converter.deck("scout", "scout", [-SCOUT_PS, SCOUT_PS], probes=[f"xdut.{tap}" for tap in TAPS])
    time_axis = waves["time"]
    half = converter.vdd / 2
    ref_rise = crossings(time_axis, waves["ref"], half, True)
    ref_fall = crossings(time_axis, waves["ref"], half, False)
    div_rise = crossings(time_axis, waves["div"], half, True)

    def edge(name, index):
        found = crossings(time_axis, waves[f"xdut.{name}"], half, True)
        found = found[(found > ref_rise[index]) & (found < ref_rise[index] + PERIOD)]
        if found.size == 0:
            raise TdcOutputError(f"no edge on {name} in scout conversion {index}")
        return found[0]

    thresholds = {}
    negative, positive = len(WARMUP_PS), len(WARMUP_PS) + 1
    for side, index in (("negative", negative), ("positive", positive)):
        lead = np.array([edge(f"stop{k + 1}", index) - edge(f"start{k + 1}", index) for k in range(STAGES)]) * 1e12
        thresholds[side] = SCOUT_PS - lead
    start_line = edge(f"start{STAGES}", positive) - edge("start1", positive)
    stop_line = edge(f"stop{STAGES}", positive) - edge("stop1", positive)
    step = (start_line - stop_line) / (STAGES - 1) * 1e12
    if not step > 0:
        raise TdcOutputError(f"the START line is not slower than the STOP line ({step:.2f} ps a stage)")

    # Place the inputs at which STOP leaves the line, and done rises, at the capture edge
    stop_out = edge(f"stop{STAGES}", positive) - div_rise[positive]
    capture = ref_fall[positive] - ref_rise[positive]
    done_rise = crossings(time_axis, waves["done"], half, True)
    done_rise = done_rise[(done_rise > div_rise[positive]) & (done_rise < ref_rise[positive] + PERIOD)]
    if done_rise.size == 0:
        raise TdcOutputError("done did not rise in the positive scout conversion")
    collision = sorted(((capture - stop_out) * 1e12, (capture - (done_rise[0] - div_rise[positive])) * 1e12))
    log(f"scout: stage delays {start_line / 19 * 1e12:.1f} and {stop_line / 19 * 1e12:.1f} ps, step about {step:.2f} ps")
    log("scout: predicted positive thresholds " + " ".join(f"{value:.1f}" for value in thresholds["positive"]))
    log("scout: predicted negative thresholds " + " ".join(f"{value:.1f}" for value in thresholds["negative"]))
    log(f"scout: STOP leaves the line {stop_out * 1e9:.3f} ns and done rises {(done_rise[0] - div_rise[positive]) * 1e9:.3f} ns "
        f"after the divider edge, at the capture edge for inputs of {collision[1]:.0f} and {collision[0]:.0f} ps")
    converter.tally.report("scout")
    return step, thresholds, collision, readings


# Name the edges of the transfer

def on_side(sign, test):
    return lambda reading: reading["sign"] == sign and test(reading)


def bit(k):
    return lambda reading: reading["therm"][k] > 0


def front_edges(thresholds):
    edges = [Edge("sign flip", "front", lambda reading: reading["sign"] > 0, 0.0, first_step=2.0),
             Edge("negative count 1", "front", on_side(0, lambda reading: reading["count"] >= 1),
                  -(min(thresholds["negative"]) + APERTURE_GUESS_PS), direction=-1.0, stage=0)]
    edges += [Edge(f"positive bit {k}", "front", on_side(1, bit(k)), thresholds["positive"][k] + APERTURE_GUESS_PS,
                   stage=k) for k in range(FRONT_STAGES)]
    edges += [Edge(f"negative bit {k}", "front", on_side(0, bit(k)), -(thresholds["negative"][k] + APERTURE_GUESS_PS),
                   direction=-1.0, stage=k) for k in range(1, FRONT_STAGES)]
    return edges


def line_edges(side, thresholds, step, offset, aperture, stages=range(FRONT_STAGES, STAGES)):
    """Edges of one side's later stages, guessed from the scout moved by offset and the profile, placed
    from their taps with aperture."""
    sign, direction = (1, 1.0) if side == "positive" else (0, -1.0)
    return [Edge(f"{side} bit {k}", "full", on_side(sign, bit(k)),
                 direction * (thresholds[side][k] + offset + PROFILE_STEPS[k] * step), direction=direction,
                 stage=k, aperture=aperture)
            for k in stages]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    scan = scanned(os.environ)
    every = every_code(os.environ)
    if os.environ.get("TDC_SCAN", "").strip() and not scan:
        # Stop a run that the scan does not name, so that only the named runs spend CPU
        log(f"TDC_SCAN={os.environ['TDC_SCAN']} does not name this run: no conversion, no figure")
        sys.exit(3)
    collide = os.environ.get("TDC_COLLISION", "").strip() not in ("", "0")
    check_front = os.environ.get("TDC_FRONT_CHECK", "").strip() not in ("", "0")
    log(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED', '-')}, vdd {vdd}" + ", every 1 ps input" * scan
        + ", collision scan" * collide + ("" if scan else ", every code edge" if every else
                                          ", the flip, count 1 and full-scale edges only"))
    wall = time.time()
    tally = Tally()
    converter = Converter(folder, vdd, tally)
    if sample:
        # A corner run converts about 200 inputs, one deck after another, so it runs at the loop and model
        # runs' priority; a sample converts a fifth as many and yields, as the block benches do
        os.nice(SAMPLE_NICE)

    # Predict the thresholds from the line taps
    step, thresholds, collision, scout_readings = scout(converter)
    reach = int(np.ceil(1.08 * STAGES * step + 12))

    # Cut the front end from the product netlist
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(os.path.join(folder, "front.spice"), "w") as handle:
        handle.write(front_end_netlist(netlist))

    phases = {"front": "front end", "full": "lines"}

    def convert_round(number, deck, inputs):
        front = deck == "front"
        tag = {"front end": "front", "lines": "lines", "front check": "check"}[phases[deck]]
        taps = FRONT_TAPS if front else TAPS
        readings, _ = converter.deck(phases[deck], f"{tag}{number}_", inputs, front=front,
                                     probes=[f"xdut.{tap}" for tap in taps])
        return readings

    if scan:
        # Convert every 1 ps input of the ramp and the sign points
        outside = [reach + 10] + [p for p in SIGN_POINTS_PS if p > reach + 10]
        points = ([-p - RAMP_OFFSET_PS for p in reversed(outside)] + [k + RAMP_OFFSET_PS for k in range(-reach, reach + 1)]
                  + [p + RAMP_OFFSET_PS for p in outside])
        converter.ramp("scan", "scan", points, fine=True)
        kept = [reading for reading in converter.kept if reading["phase"] == "scan"]
        result = figures(np.array([r["dt_ps"] for r in kept]), np.array([r["count"] for r in kept]),
                         np.array([r["sign"] for r in kept]), STAGES, np.array([r["conversion_ns"] for r in kept]),
                         inputs=np.array([r["input"] for r in kept]), widths="every", tolerance_ps=SCAN_PS)
    else:
        # Locate the zero region, and the first stages where every code is measured, in the front end
        # front_edges gives the flip and the two count-1 edges first.
        front = front_edges(thresholds) if every else front_edges(thresholds)[:3]
        _, rounds = locate(convert_round, front)
        tally.report("front end")
        log(f"front end: {rounds} rounds; " + ", ".join(f"{edge.name} {edge.position():.2f}" for edge in front))
        if check_front:
            # Locate the same edges in the whole converter, from the front end's positions
            again = front_edges(thresholds)
            for edge, found in zip(again, front):
                edge.deck, edge.guess = "full", found.position()
            phases["full"] = "front check"
            locate(convert_round, again)
            phases["full"] = "lines"
            tally.report("front check")
            for edge, found in zip(again, front):
                log(f"front check: {edge.name} {found.position():.2f} ps in the front end, {edge.position():.2f} ps in "
                    f"the whole converter, {found.position() - edge.position():+.2f} ps apart")

        # Take each side's offset from the scout and the samplers' common aperture from stages 1 to 3,
        # or from stage 0 where those are not located. Each is kept in the side's own magnitude of input.
        sides = {"positive": front[2:2 + FRONT_STAGES], "negative": [front[1]] + front[2 + FRONT_STAGES:]}
        known = range(1, FRONT_STAGES) if every else range(1)
        lines = []
        for side, bits in sides.items():
            offset = float(np.mean([abs(bits[k].position()) - thresholds[side][k] for k in known]))
            aperture = float(np.mean([abs(bits[k].position()) - bits[k].estimate for k in known
                                      if bits[k].estimate is not None] or [0.0]))
            log(f"{side} edges lie {offset:+.2f} ps from the scout's taps, and samplers decide {aperture:+.2f} ps "
                "from the crossing of their own taps")
            lines += line_edges(side, thresholds, step, offset, aperture,
                                range(FRONT_STAGES, STAGES) if every else [STAGES - 1])

        # Locate every later stage's threshold on both sides in the whole converter
        scouted = [("full", reading["input"], reading) for reading in scout_readings]
        taken, rounds = locate(convert_round, lines, readings=scouted)
        tally.report("lines")
        log(f"lines: {rounds} rounds; " + ", ".join(f"{edge.name} {edge.position():.2f}" for edge in lines))

        # Convert the sign points beyond full scale at the corners alone
        # The scout's own two conversions stand for the points at its input
        outside = [] if sample else [p for p in [reach + 10] + SIGN_POINTS_PS
                                     if p >= reach + 10 and p + RAMP_OFFSET_PS != SCOUT_PS]
        if outside:
            converter.ramp("sign points", "sign", [-p - RAMP_OFFSET_PS for p in reversed(outside)]
                           + [p + RAMP_OFFSET_PS for p in outside], fine=False)

        # Measure from the edges, placed by the median offset of the measured inputs
        kept = converter.kept
        measured = float(np.median([r["dt_ps"] - r["input"] for r in kept]))
        flip = front[0]
        positive = sides["positive"] + [edge for edge in lines if edge.direction > 0]
        negative = sides["negative"] + [edge for edge in lines if edge.direction < 0]
        if every:
            result, table = edge_figures(flip, positive, negative, STAGES, offset_ps=measured)
        else:
            result, table = end_figures(flip, positive, negative, STAGES, offset_ps=measured)
            log("missing codes, code widths and linearity are not measured: only the flip, count 1 and the full "
                "scale were bisected (TDC_SAMPLE_CODES=every bisects every code edge)")
        np.savetxt(os.path.join(folder, "edges.csv"), np.array(table), delimiter=",", fmt="%.4f", comments="",
                   header="level,low_ps,high_ps")

        # Check the sign of every conversion and the saturation beyond full scale
        low, high = flip.bracket()
        full_positive = max(edge.bracket()[1] for edge in positive)
        full_negative = min(edge.bracket()[0] for edge in negative)
        wrong = 0
        for reading in kept:
            value = reading["input"]
            if (value < low and reading["sign"]) or (value > high and not reading["sign"]):
                wrong += 1
            elif (value >= full_positive or value <= full_negative) and reading["count"] < STAGES and not reading["front"]:
                wrong += 1
        result["sign_errors"] = wrong

        # Time the conversion at the largest input inside the range
        whole = [r for r in kept if not r["front"]]
        dt = np.array([r["input"] for r in whole])
        linear = np.array([r["count"] < STAGES for r in whole]) & (dt > full_negative) & (dt < full_positive)
        result["conversion_ns"] = largest_conversion(dt, np.array([r["conversion_ns"] for r in whole]), linear,
                                                     0.5 * (low + high))

    # Convert across the input where STOP leaves the line at the capture edge
    if collide:
        low = COLLISION_PITCH_PS * round(collision[0] / COLLISION_PITCH_PS) - COLLISION_SPAN_PS
        high = COLLISION_PITCH_PS * round(collision[1] / COLLISION_PITCH_PS) + COLLISION_SPAN_PS
        inputs = [k + RAMP_OFFSET_PS for k in range(low, high + 1, COLLISION_PITCH_PS)]
        before = (tally.failed, tally.done_mid)
        converter.ramp("collision", "collision", inputs, fine=False)
        collided = [r for r in converter.kept[-len(inputs):]]
        log(f"collision scan {inputs[0]:.2f} to {inputs[-1]:.2f} ps: {tally.failed - before[0]} failed, done mid-level "
            f"in {tally.done_mid - before[1]}, counts {sorted(set(int(r['count']) for r in collided))}, "
            f"signs {sorted(set(int(r['sign']) for r in collided))}")

    # Report
    conversions, cpu = tally.total()
    for phase, (number, seconds) in tally.phases.items():
        log(f"{phase}: {number} conversions, {seconds:.1f} s CPU")
    log(f"run: {conversions} conversions, {cpu:.1f} s CPU, {cpu / conversions:.2f} s a conversion, {time.time() - wall:.0f} s wall")
    for key in EVERY_KEYS if every or scan else END_KEYS:
        value = result[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"failed_conversions = {tally.failed}")
    print(f"done_midlevel = {tally.done_mid}")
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
