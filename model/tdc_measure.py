"""TDC transfer measurement."""

import math
import re

import numpy as np

from model.clock_edges import crossings


EDGE_TOLERANCE_PS = 1.0
ROUNDS = 12
ROUNDING_PS = 1e-9


class TdcOutputError(RuntimeError):
    """Simulator output that cannot be measured."""


# Read simulator output

def read_raw(path, names):
    """Return the named vectors of a binary ngspice raw file, time first."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise TdcOutputError(f"cannot read {path}: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TdcOutputError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise TdcOutputError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise TdcOutputError(f"{path}: complex data where a transient was expected")

    start = header.index("Variables:") + 1 if "Variables:" in header else -1
    if start < 0 or len(header) < start + variables:
        raise TdcOutputError(f"{path}: variable list is incomplete")
    columns = [header[start + j].split()[1].lower() for j in range(variables)]

    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size < variables * points:
        raise TdcOutputError(f"{path}: truncated, {body.size} of {variables * points} values")
    table = body[: variables * points].reshape(points, variables)

    result = {}
    for name in ["time"] + list(names):
        key = name.lower()
        if key not in columns:
            raise TdcOutputError(f"{path}: vector {name} is missing")
        vector = table[:, columns.index(key)]
        if not np.all(np.isfinite(vector)):
            raise TdcOutputError(f"{path}: vector {name} holds nan or inf")
        result[name] = vector
    if points < 2 or np.any(np.diff(result["time"]) <= 0):
        raise TdcOutputError(f"{path}: time does not increase")
    return result


def check_log(text):
    """Raise on an aborted run, an error or a failed measure in an ngspice log."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if re.search(r"\bfailed\b", lowered) and "gmin stepping failed" not in lowered:
            raise TdcOutputError(f"ngspice: {line.strip()}")
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise TdcOutputError(f"ngspice: {line.strip()}")


# Sample the converter

def sample_conversions(waves, vdd, stages, conversions):
    """Read every conversion at its capture edge, the falling reference edge.

    Returns arrays of the measured input dt (div rise minus ref rise, ps), count (ones of the
    thermometer), therm, sign, done, the conversion time (later edge to done, ns; nan when done
    did not rise before the capture edge or is not in waves), failed, which marks a conversion with
    a thermometer or sign output between 0.2 and 0.8 of the supply at the capture edge, and
    done_mid, the same test on done alone.
    """
    time = waves["time"]
    half = vdd / 2
    ref_rise = crossings(time, waves["ref"], half, True)
    ref_fall = crossings(time, waves["ref"], half, False)
    div_rise = crossings(time, waves["div"], half, True)
    for label, edges in (("ref rising", ref_rise), ("ref falling", ref_fall), ("div rising", div_rise)):
        if len(edges) != conversions:
            raise TdcOutputError(f"expected {conversions} {label} edges, found {len(edges)}")
    if np.any(ref_fall <= ref_rise):
        raise TdcOutputError("reference edges are out of order")

    # A real capture flop decides at half the supply, so a level in between is read as it would be
    outputs = [f"therm{k}" for k in range(stages)] + ["sign"]
    levels = {name: np.interp(ref_fall, time, waves[name]) for name in outputs}
    bits = {name: (value > half).astype(int) for name, value in levels.items()}
    therm = np.array([bits[f"therm{k}"] for k in range(stages)]).T.reshape(conversions, stages)

    def midlevel(value):
        return (value > 0.2 * vdd) & (value < 0.8 * vdd)

    # Flag outputs that can change the code, and done apart
    failed = np.any([midlevel(value) for value in levels.values()], axis=0)
    conversion = np.full(conversions, np.nan)
    done = np.zeros(conversions, dtype=int)
    done_mid = np.zeros(conversions, dtype=bool)
    if "done" in waves:
        done_level = np.interp(ref_fall, time, waves["done"])
        done = (done_level > half).astype(int)
        done_mid = midlevel(done_level)
        done_rise = crossings(time, waves["done"], half, True)
        later = np.maximum(ref_rise, div_rise)
        for k in range(conversions):
            after = done_rise[(done_rise > later[k]) & (done_rise < ref_fall[k])]
            if after.size:
                conversion[k] = (after[0] - later[k]) * 1e9
    dt_ps = (div_rise - ref_rise) * 1e12
    return dict(dt_ps=dt_ps, count=therm.sum(axis=1), therm=therm, sign=bits["sign"], done=done,
                conversion_ns=conversion, failed=failed, done_mid=done_mid)


# Decode and measure

def decode(count, sign):
    """Mid-rise code from the ones of the thermometer: sign*(count + 1/2)."""
    polarity = np.where(np.asarray(sign) > 0, 1.0, -1.0)
    return polarity * (np.asarray(count) + 0.5)


def _frame(code, count, sign, stages):
    """Transition indices of the sign flip and of each side's full-scale edge, on sorted inputs.

    Transition t lies between inputs t and t + 1. The full-scale edge of a side is where the count
    first reaches the number of stages, going outwards from the flip.
    """
    flips = np.nonzero(np.diff(sign) != 0)[0]
    if flips.size == 0:
        raise TdcOutputError("sign never changes over the input range")
    flip = int(flips[0])
    above = np.nonzero(count[flip + 1:] >= stages)[0]
    below = np.nonzero(count[:flip + 1][::-1] >= stages)[0]
    for side, found in (("positive", above), ("negative", below)):
        if found.size == 0:
            raise TdcOutputError(f"the ramp never reaches full scale on the {side} side")
    return flip - int(below[0]), flip, flip + int(above[0])


def _first_at_least(dt, count, level):
    hit = np.nonzero(count >= level)[0]
    return dt[hit[0]] if hit.size else math.nan


def figures(dt_ps, count, sign, stages, conversion_ns=None, limit_ps=3900.0, inputs=None, widths=None,
            tolerance_ps=EDGE_TOLERANCE_PS):
    """Figures of one signed transfer read on a ramp (the 1 ps scan).

    dt_ps > 0 means the reference edge leads and must give a positive code.
    Inputs need not be sorted. The ramp must reach full scale on both sides.
    inputs, when given, are the programmed inputs of the same conversions.
    widths adds the code widths: "every" needs every code edge inside the range
    located, "located" takes the codes whose two edges are located.
    """
    dt = np.asarray(dt_ps, dtype=float)
    count = np.asarray(count, dtype=int)
    sign = np.asarray(sign, dtype=int)
    if not (dt.shape == count.shape == sign.shape) or dt.size == 0:
        raise TdcOutputError("dt, count and sign differ in length or are empty")
    if not np.all(np.isfinite(dt)):
        raise TdcOutputError("dt holds nan")
    if np.any((count < 0) | (count > stages)):
        raise TdcOutputError("count outside 0 to the number of stages")
    if widths not in (None, "every", "located"):
        raise TdcOutputError(f"unknown width rule {widths!r}")

    # Place each input at its programmed value plus the median offset of the measured ones
    # The measured dt scatters by up to about 1 ps with the time steps, which would reorder inputs
    # that bisection placed 0.25 ps apart.
    if inputs is not None:
        inputs = np.asarray(inputs, dtype=float)
        if inputs.shape != dt.shape or not np.all(np.isfinite(inputs)):
            raise TdcOutputError("programmed inputs differ in length from dt or hold nan")
        if np.unique(inputs).size != inputs.size:
            raise TdcOutputError("an input was converted twice")
        dt = inputs + float(np.median(dt - inputs))
    order = np.argsort(dt)
    dt, count, sign = dt[order], count[order], sign[order]
    code = decode(count, sign)
    saturated = count >= stages

    # Locate the sign flip
    flips = np.nonzero(np.diff(sign) != 0)[0]
    if flips.size == 0:
        raise TdcOutputError("sign never changes over the input range")
    first = flips[0]
    flip = 0.5 * (dt[first] + dt[first + 1])
    extra_flips = flips.size - 1

    # Full scale and code edges on each side
    positive = dt > flip
    negative = dt < flip
    edges = {}
    full_scale = {}
    for side, mask, direction in (("positive", positive, 1.0), ("negative", negative, -1.0)):
        side_dt = direction * (dt[mask] - flip)
        side_count = count[mask]
        index = np.argsort(side_dt)
        side_dt, side_count = side_dt[index], side_count[index]
        edges[side] = np.array([_first_at_least(side_dt, side_count, c) for c in range(1, stages + 1)])
        if math.isnan(edges[side][-1]):
            raise TdcOutputError(f"the ramp never reaches full scale on the {side} side")
        full_scale[side] = abs(edges[side][-1] + direction * flip)

    # Missing codes inside the range
    linear = ~saturated & (dt > -full_scale["negative"]) & (dt < full_scale["positive"])
    produced = set(code[linear].tolist())
    wanted = [c + 0.5 for c in range(stages)] + [-(c + 0.5) for c in range(stages)]
    missing_codes = sum(1 for c in wanted if c not in produced)

    # Wrong or unsaturated outputs beyond full scale
    beyond_positive = (dt >= full_scale["positive"]) & (dt <= limit_ps)
    beyond_negative = (dt <= -full_scale["negative"]) & (dt >= -limit_ps)
    wrong = (beyond_positive & ~(saturated & (code > 0))) | (beyond_negative & ~(saturated & (code < 0)))
    sign_errors = int(np.count_nonzero(wrong)) + int(extra_flips)

    result = transfer_figures(flip, edges["positive"], edges["negative"], full_scale, stages)
    result.update(missing_codes=int(missing_codes), sign_errors=sign_errors)
    if widths is not None:
        result.update(code_widths(dt, code, count, sign, stages, result["step_ps"], missing_codes, widths == "every",
                                  tolerance_ps))

    # Conversion time at the largest input inside the range
    if conversion_ns is not None:
        conversion = np.asarray(conversion_ns, dtype=float)[order]
        result["conversion_ns"] = largest_conversion(dt, conversion, linear, flip)
    return result


def transfer_figures(flip, positive, negative, full_scale, stages, linearity=True):
    """Step, range, skew and linearity from each side's 20 code edges, as distances from the flip (ps).

    Step and skew need only each side's first and last edge; without linearity, positive and negative
    may hold just those two.
    """
    range_ps = min(full_scale["positive"], full_scale["negative"])
    steps = {side: (edges[-1] - edges[0]) / (stages - 1) for side, edges in (("positive", positive),
                                                                              ("negative", negative))}
    step_ps = max(steps.values())

    # Skew: each side's zero bin against that side's step
    skews = [steps["positive"] - positive[0], steps["negative"] - negative[0]]
    skew_ps = max(skews, key=abs)
    if not linearity:
        return dict(step_ps=float(step_ps), range_ps=float(range_ps), skew_ps=float(skew_ps))

    # Linearity of the signed code edges
    positions = np.concatenate([flip - np.asarray(negative)[::-1], [flip], flip + np.asarray(positive)])
    levels = np.arange(positions.size, dtype=float)
    slope, offset = np.polyfit(levels, positions, 1)
    lin_max_lsb = float(np.max(np.abs(positions - (slope * levels + offset))) / slope)
    return dict(step_ps=float(step_ps), range_ps=float(range_ps), skew_ps=float(skew_ps), lin_max_lsb=lin_max_lsb)


def largest_conversion(dt, conversion, linear, flip):
    """Conversion time at the largest input inside the range on either side, the longer of the two."""
    times = []
    for mask in (linear & (dt > flip), linear & (dt < flip)):
        candidates = np.nonzero(mask)[0]
        if candidates.size:
            largest = candidates[np.argmax(np.abs(dt[candidates]))]
            times.append(conversion[largest])
    if not times or not np.all(np.isfinite(times)):
        raise TdcOutputError("done did not rise before capture at the largest in-range input")
    return float(max(times))


def code_widths(dt, code, count, sign, stages, step_ps, missing_codes, every_edge, tolerance_ps=EDGE_TOLERANCE_PS):
    """Widths of the zero codes and of the stretches of one signed code on a ramp, in shares of the step.

    dt is sorted. An edge is located where its two inputs lie at most the tolerance apart, and is
    placed midway. A stretch runs between two neighbouring code edges inside the range.
    """
    low, flip, high = _frame(code, count, sign, stages)
    spans = np.diff(dt)
    located = spans <= tolerance_ps + ROUNDING_PS
    middle = 0.5 * (dt[:-1] + dt[1:])
    used = []

    def place(t, what):
        if not located[t]:
            raise TdcOutputError(f"{what} lies between {dt[t]:.2f} and {dt[t + 1]:.2f} ps, more than {tolerance_ps} ps apart")
        used.append(spans[t])
        return middle[t]

    # Check every bracket that could hide a code
    edges = [t for t in range(low, high + 1) if code[t] != code[t + 1]]
    for t in edges:
        if abs(code[t + 1] - code[t]) > 1 or every_edge:
            place(t, f"the edge from code {code[t]:+.1f} to {code[t + 1]:+.1f}")

    # Measure the zero codes from the sign flip
    zero = place(flip, "the sign flip")
    up = flip + int(np.nonzero(count[flip + 1:] >= 1)[0][0])
    down = flip - int(np.nonzero(count[:flip + 1][::-1] >= 1)[0][0])
    zero_pos = (place(up, "the positive edge of count 1") - zero) / step_ps
    zero_neg = (zero - place(down, "the negative edge of count 1")) / step_ps

    # Measure each stretch between two located edges
    stretches = []
    for left, right in zip(edges, edges[1:]):
        if located[left] and located[right]:
            stretches.append((middle[right] - middle[left]) / step_ps)
            used += [spans[left], spans[right]]
    if not stretches:
        raise TdcOutputError("no code inside the range has both edges located")
    return dict(zero_neg_lsb=float(zero_neg), zero_pos_lsb=float(zero_pos),
                narrow_code_lsb=0.0 if missing_codes else float(min(stretches)), wide_code_lsb=float(max(stretches)),
                edge_tol_ps=float(max(used)), width_codes=len(stretches))


# Locate edges one output at a time

class Edge:
    """The input at which one test of a conversion turns true, going the way of direction.

    test(reading) takes one conversion's count, sign and therm and is false below the edge and
    true above it (below and above in direction * input). Every conversion of the same deck
    narrows the bracket. A false reading above a true one marks the output reversed.

    An edge set by one stage's sampler (stage) also reads START's lead over STOP at that
    stage's taps (reading["lead"], ps), which places the edge at the input minus that lead plus the
    samplers' common aperture. The next round then converts a bracket of the tolerance around it.
    """

    def __init__(self, name, deck, test, guess, direction=1.0, first_step=EDGE_TOLERANCE_PS, stage=None,
                 aperture=0.0):
        self.name, self.deck, self.test, self.guess = name, deck, test, float(guess)
        self.direction, self.first_step = float(direction), float(first_step)
        self.stage, self.aperture = stage, float(aperture)
        self.low = None
        self.high = None
        self.reversed = False
        self.guessed = False
        self.searches = 0
        self.estimate = None
        self.nearest = math.inf
        self.fresh = False

    def read(self, value, reading):
        u = self.direction * value
        if self.test(reading):
            self.high = u if self.high is None else min(self.high, u)
        else:
            self.low = u if self.low is None else max(self.low, u)
        if self.low is not None and self.high is not None and self.low >= self.high:
            self.reversed = True

        # Place the edge from the taps of the conversion nearest to it
        # The lines' delays depend on which stages have decided, so only a lead taken near the edge
        # predicts it well.
        # A conversion of the other side also has a lead at the stage, which says nothing of this side.
        lead = reading.get("lead")
        if self.stage is not None and u > 0 and lead is not None and self.stage < len(lead) and np.isfinite(lead[self.stage]):
            estimate = u - lead[self.stage] + self.aperture
            if abs(u - estimate) < self.nearest:
                self.estimate, self.nearest, self.fresh = estimate, abs(u - estimate), True

    def probe(self, tolerance_ps):
        """The next inputs to convert, none once the bracket is closed."""
        if self.reversed:
            return []
        guess = self.guess * self.direction
        low = -math.inf if self.low is None else self.low
        high = math.inf if self.high is None else self.high
        if high - low <= tolerance_ps + ROUNDING_PS:
            return []
        if not self.guessed:
            self.guessed = True
            if low < guess < high:
                return [self.guess]

        # Convert a bracket of the tolerance around a new estimate from the taps
        if self.fresh and low < self.estimate < high:
            self.fresh = False
            half = 0.5 * tolerance_ps
            below, above = self.estimate - half, self.estimate + half
            wanted = []
            if below > low and high - below > tolerance_ps + ROUNDING_PS:
                wanted.append(below)
            if above < high and above - low > tolerance_ps + ROUNDING_PS:
                wanted.append(above)
            if wanted:
                return [self.direction * u for u in wanted]

        # Step out from the end nearer the guess, doubling each time, until the bracket is that short
        # A reading far from the guess, made for another edge, bounds the edge only loosely.
        reach = self.first_step * 2 ** self.searches
        if high - low <= 2 * reach:
            u = 0.5 * (low + high)
        else:
            u = high - reach if abs(high - guess) <= abs(low - guess) else low + reach
            self.searches += 1
        return [self.direction * u]

    def located(self):
        return self.low is not None and self.high is not None

    def bracket(self):
        """(low, high) inputs around the edge, in ascending input order."""
        ends = sorted((self.direction * self.low, self.direction * self.high))
        return ends[0], ends[1]

    def position(self):
        low, high = self.bracket()
        return 0.5 * (low + high)

    def width(self):
        return abs(self.high - self.low)


def locate(convert, edges, tolerance_ps=EDGE_TOLERANCE_PS, rounds=ROUNDS, readings=(), first_round=1):
    """Convert every open edge's next inputs, deck by deck and round by round, until all are closed.

    convert(number, deck, inputs) converts the ascending inputs in a deck of that kind and returns
    one reading (a dict with count, sign and therm, and lead where the deck has the taps) for each.
    readings holds earlier (deck, input, reading) triples, which narrow the edges first, and
    first_round numbers the first round. Returns every (deck, input, reading) and the number of rounds.
    """
    taken = list(readings)
    for deck, value, reading in taken:
        for edge in edges:
            if edge.deck == deck:
                edge.read(value, reading)
    for number in range(first_round, first_round + rounds + 1):
        wanted = {}
        for edge in edges:
            for value in edge.probe(tolerance_ps):
                wanted.setdefault(edge.deck, set()).add(round(value, 6))
        if not wanted:
            return taken, number - first_round
        if number >= first_round + rounds:
            break
        for deck, values in sorted(wanted.items()):
            inputs = sorted(values)
            results = convert(number, deck, inputs)
            if len(results) != len(inputs):
                raise TdcOutputError(f"round {number} converted {len(results)} of {len(inputs)} inputs")
            for value, reading in zip(inputs, results):
                taken.append((deck, value, reading))
                for edge in edges:
                    if edge.deck == deck:
                        edge.read(value, reading)
    still = [edge.name for edge in edges if edge.probe(tolerance_ps)]
    raise TdcOutputError(f"{', '.join(still)} still open after {rounds} rounds")


def edge_figures(flip, positive, negative, stages, offset_ps=0.0):
    """Figures of the transfer from located edges.

    flip is the sign flip's Edge, positive and negative the Edges of every thermometer bit on each
    side, all in programmed input ps, which offset_ps moves to the measured input. The two sides pass
    the same lines, but their stages are not placed by one shift: at slow, mid-line edges of the
    negative side lay up to 2.5 ps from the positive ones moved by the shift of count 1, so each side's
    bits are located on their own. Returns the figures and every code edge as (level, low, high) in
    ascending input, level -20 to 20 with the flip at 0.
    """
    edges = [flip] + list(positive) + list(negative)
    if not all(edge.located() for edge in edges):
        raise TdcOutputError("an edge was not located")

    def moved(edge):
        low, high = edge.bracket()
        return low + offset_ps, high + offset_ps

    def middle(pair):
        return 0.5 * (pair[0] + pair[1])

    zero = flip.position() + offset_ps
    above = sorted((moved(edge) for edge in positive), key=middle)
    below = sorted((moved(edge) for edge in negative), key=middle, reverse=True)
    reversed_bits = sum(1 for edge in list(positive) + list(negative) if edge.reversed)

    # Distances from the flip, count 1 to full scale
    positive_distance = np.array([middle(pair) - zero for pair in above])
    negative_distance = np.array([zero - middle(pair) for pair in below])
    full_scale = {"positive": abs(middle(above[-1])), "negative": abs(middle(below[-1]))}
    result = transfer_figures(zero, positive_distance, negative_distance, full_scale, stages)
    step = result["step_ps"]

    # Codes between neighbouring edges, each side from the flip to full scale
    flip_bracket = moved(flip)
    codes = []
    for side in (above, [(-high, -low) for low, high in below]):
        bounds = [flip_bracket if side is above else (-flip_bracket[1], -flip_bracket[0])] + list(side)
        for left, right in zip(bounds, bounds[1:]):
            codes.append((middle(right) - middle(left), right[0] - left[1]))
    widths = np.array([width for width, _ in codes]) / step
    missing = sum(1 for _, gap in codes if gap < -ROUNDING_PS) + 2 * reversed_bits
    used = [edge.width() for edge in edges]
    result.update(missing_codes=int(missing), zero_pos_lsb=float(widths[0]), zero_neg_lsb=float(widths[stages]),
                  narrow_code_lsb=0.0 if missing else float(widths.min()), wide_code_lsb=float(widths.max()),
                  edge_tol_ps=float(max(used)), width_codes=len(codes), reversed_bits=int(reversed_bits))
    table = [(-(k + 1), *pair) for k, pair in enumerate(below)]
    table = table[::-1] + [(0, *flip_bracket)] + [(k + 1, *pair) for k, pair in enumerate(above)]
    return result, table


def end_figures(flip, positive, negative, stages, offset_ps=0.0):
    """Step, range, skew and both zero codes from the five edges that bound them.

    positive and negative each hold one side's count-1 edge and its full-scale edge, as Edges in
    programmed input ps, which offset_ps moves to the measured input. The step is each side's span from
    count 1 to full scale over stages - 1, and each zero code the span from the flip to that side's
    count 1, as edge_figures takes them. No edge between is located, so there is no missing code, code
    width or linearity. Returns the figures and the five edges as (level, low, high) in ascending input.
    """
    edges = [flip] + list(positive) + list(negative)
    if len(positive) != 2 or len(negative) != 2:
        raise TdcOutputError("each side needs its count-1 and full-scale edges")
    if not all(edge.located() for edge in edges):
        raise TdcOutputError("an edge was not located")

    def moved(edge):
        low, high = edge.bracket()
        return low + offset_ps, high + offset_ps

    zero = flip.position() + offset_ps
    above = np.array([edge.position() + offset_ps - zero for edge in positive])
    below = np.array([zero - edge.position() - offset_ps for edge in negative])
    full_scale = {"positive": abs(positive[1].position() + offset_ps), "negative": abs(negative[1].position() + offset_ps)}
    result = transfer_figures(zero, above, below, full_scale, stages, linearity=False)
    step = result["step_ps"]
    result.update(zero_pos_lsb=float(above[0] / step), zero_neg_lsb=float(below[0] / step),
                  edge_tol_ps=float(max(edge.width() for edge in edges)),
                  reversed_bits=sum(1 for edge in edges[1:] if edge.reversed))
    table = [(-stages, *moved(negative[1])), (-1, *moved(negative[0])), (0, *moved(flip)), (1, *moved(positive[0])),
             (stages, *moved(positive[1]))]
    return result, table
