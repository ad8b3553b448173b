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

    Returns arrays of the measured input dt (div rise minus ref rise, ps), count,
    sign, done, the conversion time (later edge to done, ns; nan when done
    did not rise before the capture edge) and failed, which marks a conversion
    with any output between 0.2 and 0.8 of the supply at the capture edge.
    """
    time = waves["time"]
    half = vdd / 2
    ref_rise = crossings(time, waves["ref"], half, True)
    ref_fall = crossings(time, waves["ref"], half, False)
    div_rise = crossings(time, waves["div"], half, True)
    done_rise = crossings(time, waves["done"], half, True)
    for label, edges in (("ref rising", ref_rise), ("ref falling", ref_fall), ("div rising", div_rise)):
        if len(edges) != conversions:
            raise TdcOutputError(f"expected {conversions} {label} edges, found {len(edges)}")
    if np.any(ref_fall <= ref_rise):
        raise TdcOutputError("reference edges are out of order")

    # A real capture flop decides at half the supply, so a level in between is read as it would be
    outputs = [f"therm{k}" for k in range(stages)] + ["sign", "done"]
    levels = {name: np.interp(ref_fall, time, waves[name]) for name in outputs}
    bits = {name: (value > half).astype(int) for name, value in levels.items()}
    therm = np.array([bits[f"therm{k}"] for k in range(stages)]).T

    # Flag outputs left between the logic levels
    failed = np.any([(value > 0.2 * vdd) & (value < 0.8 * vdd) for value in levels.values()], axis=0)

    later = np.maximum(ref_rise, div_rise)
    conversion = np.full(conversions, np.nan)
    for k in range(conversions):
        after = done_rise[(done_rise > later[k]) & (done_rise < ref_fall[k])]
        if after.size:
            conversion[k] = (after[0] - later[k]) * 1e9
    dt_ps = (div_rise - ref_rise) * 1e12
    return dict(dt_ps=dt_ps, count=therm.sum(axis=1), therm=therm, sign=bits["sign"], done=bits["done"],
                conversion_ns=conversion, failed=failed)


# Decode and measure

def decode(count, sign, done, stages):
    """Mid-rise code: sign*(count + 1/2) when done, else full scale with the sign."""
    count = np.asarray(count)
    polarity = np.where(np.asarray(sign) > 0, 1.0, -1.0)
    magnitude = np.where(np.asarray(done) > 0, count + 0.5, stages + 0.5)
    return polarity * magnitude


def _frame(code, level, sign, stages):
    """Transition indices of the sign flip and of each side's full-scale edge, on sorted inputs.

    Transition t lies between inputs t and t + 1. The full-scale edge of a side is where the count
    first reaches the number of stages, going outwards from the flip.
    """
    flips = np.nonzero(np.diff(sign) != 0)[0]
    if flips.size == 0:
        raise TdcOutputError("sign never changes over the input range")
    flip = int(flips[0])
    above = np.nonzero(level[flip + 1:] >= stages)[0]
    below = np.nonzero(level[:flip + 1][::-1] >= stages)[0]
    for side, found in (("positive", above), ("negative", below)):
        if found.size == 0:
            raise TdcOutputError(f"the ramp never reaches full scale on the {side} side")
    return flip - int(below[0]), flip, flip + int(above[0])


def _sorted_codes(inputs, count, sign, done, stages):
    inputs = np.asarray(inputs, dtype=float)
    count = np.asarray(count, dtype=int)
    sign = np.asarray(sign, dtype=int)
    done = np.asarray(done, dtype=int)
    if not (inputs.shape == count.shape == sign.shape == done.shape) or inputs.size < 2:
        raise TdcOutputError("inputs, count, sign and done need two or more points of equal length")
    if np.unique(inputs).size != inputs.size:
        raise TdcOutputError("an input was converted twice")
    order = np.argsort(inputs)
    count, sign, done = count[order], sign[order], done[order]
    return inputs[order], decode(count, sign, done, stages), np.where(done > 0, count, stages), sign


def open_brackets(inputs, count, sign, done, stages, every_edge, tolerance_ps=EDGE_TOLERANCE_PS):
    """Neighbouring converted inputs, wider than the tolerance, that the next round must split.

    Only code edges inside the range count: from the negative full-scale edge to the positive one.
    With every_edge (a corner) each such edge is taken. Otherwise (a mismatch sample) the sign flip,
    the edges of the codes 0 and +-1, the full-scale edges that set the step, and every pair of
    inputs whose codes differ by more than one are taken. Returns (low, high) pairs in ascending order.
    """
    inputs, code, level, sign = _sorted_codes(inputs, count, sign, done, stages)
    low, flip, high = _frame(code, level, sign, stages)
    brackets = []
    for t in range(low, high + 1):
        if code[t] == code[t + 1] or inputs[t + 1] - inputs[t] <= tolerance_ps + ROUNDING_PS:
            continue
        if every_edge or t in (low, flip, high) or min(level[t], level[t + 1]) <= 1 or abs(code[t + 1] - code[t]) > 1:
            brackets.append((float(inputs[t]), float(inputs[t + 1])))
    return brackets


def bisect(convert, inputs, count, sign, done, stages, every_edge, tolerance_ps=EDGE_TOLERANCE_PS, rounds=ROUNDS):
    """Split the open brackets at their midpoints, round by round, until none is left.

    convert(round, midpoints) converts the ascending midpoints and returns their count, sign and
    done. Returns every input with its count, sign and done, and the number of rounds taken.
    """
    inputs, count, sign, done = (np.asarray(values) for values in (inputs, count, sign, done))
    for number in range(1, rounds + 2):
        brackets = open_brackets(inputs, count, sign, done, stages, every_edge, tolerance_ps)
        if not brackets:
            return inputs, count, sign, done, number - 1
        if number > rounds:
            break
        midpoints = sorted(0.5 * (low + high) for low, high in brackets)
        new_count, new_sign, new_done = (np.asarray(values) for values in convert(number, midpoints))
        if not (new_count.size == new_sign.size == new_done.size == len(midpoints)):
            raise TdcOutputError(f"round {number} converted {new_count.size} of {len(midpoints)} midpoints")
        inputs = np.concatenate([inputs, midpoints])
        count = np.concatenate([count, new_count])
        sign = np.concatenate([sign, new_sign])
        done = np.concatenate([done, new_done])
    raise TdcOutputError(f"{len(brackets)} brackets are still wider than {tolerance_ps} ps after {rounds} rounds")


def _first_at_least(dt, count, level):
    hit = np.nonzero(count >= level)[0]
    return dt[hit[0]] if hit.size else math.nan


def figures(dt_ps, count, sign, done, stages, conversion_ns=None, limit_ps=3900.0, inputs=None, widths=None,
            tolerance_ps=EDGE_TOLERANCE_PS):
    """Figures of one signed transfer.

    dt_ps > 0 means the reference edge leads and must give a positive code.
    Inputs need not be sorted. The ramp must reach full scale on both sides.
    inputs, when given, are the programmed inputs of the same conversions.
    widths adds the code widths: "every" needs every code edge inside the range
    located, "located" takes the codes whose two edges are located.
    """
    dt = np.asarray(dt_ps, dtype=float)
    count = np.asarray(count, dtype=int)
    sign = np.asarray(sign, dtype=int)
    done = np.asarray(done, dtype=int)
    if not (dt.shape == count.shape == sign.shape == done.shape) or dt.size == 0:
        raise TdcOutputError("dt, count, sign and done differ in length or are empty")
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
    dt, count, sign, done = dt[order], count[order], sign[order], done[order]
    code = decode(count, sign, done, stages)
    saturated = np.abs(code) > stages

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
        side_count = np.where(done[mask] > 0, count[mask], stages)
        index = np.argsort(side_dt)
        side_dt, side_count = side_dt[index], side_count[index]
        edges[side] = np.array([_first_at_least(side_dt, side_count, c) for c in range(1, stages + 1)])
        if math.isnan(edges[side][-1]):
            raise TdcOutputError(f"the ramp never reaches full scale on the {side} side")
        full_scale[side] = abs(edges[side][-1] + direction * flip)
    range_ps = min(full_scale["positive"], full_scale["negative"])

    steps = {side: (edges[side][-1] - edges[side][0]) / (stages - 1) for side in edges}
    step_ps = max(steps.values())

    # Missing codes inside the range
    linear = (np.abs(code) < stages) & (dt > -full_scale["negative"]) & (dt < full_scale["positive"])
    produced = set(code[linear].tolist())
    wanted = [c + 0.5 for c in range(stages)] + [-(c + 0.5) for c in range(stages)]
    missing_codes = sum(1 for c in wanted if c not in produced)

    # Wrong or unsaturated outputs beyond full scale
    beyond_positive = (dt >= full_scale["positive"]) & (dt <= limit_ps)
    beyond_negative = (dt <= -full_scale["negative"]) & (dt >= -limit_ps)
    wrong = (beyond_positive & ~(saturated & (code > 0))) | (beyond_negative & ~(saturated & (code < 0)))
    sign_errors = int(np.count_nonzero(wrong)) + int(extra_flips)

    # Skew: each side's zero bin against that side's step
    skews = [steps["positive"] - edges["positive"][0], steps["negative"] - edges["negative"][0]]
    skew_ps = max(skews, key=abs)

    # Linearity of the signed code edges
    positions = np.concatenate([flip - edges["negative"][::-1], [flip], flip + edges["positive"]])
    levels = np.arange(positions.size, dtype=float)
    slope, offset = np.polyfit(levels, positions, 1)
    lin_max_lsb = float(np.max(np.abs(positions - (slope * levels + offset))) / slope)

    result = dict(step_ps=float(step_ps), missing_codes=int(missing_codes), range_ps=float(range_ps),
                  sign_errors=sign_errors, skew_ps=float(skew_ps), lin_max_lsb=lin_max_lsb)
    if widths is not None:
        level = np.where(done > 0, count, stages)
        result.update(code_widths(dt, code, level, sign, stages, step_ps, missing_codes, widths == "every", tolerance_ps))

    # Conversion time at the largest input inside the range
    if conversion_ns is not None:
        conversion = np.asarray(conversion_ns, dtype=float)[order]
        times = []
        for mask in (linear & (dt > flip), linear & (dt < flip)):
            candidates = np.nonzero(mask)[0]
            if candidates.size:
                largest = candidates[np.argmax(np.abs(dt[candidates]))]
                times.append(conversion[largest])
        if not times or not np.all(np.isfinite(times)):
            raise TdcOutputError("done did not rise before capture at the largest in-range input")
        result["conversion_ns"] = float(max(times))
    return result


def code_widths(dt, code, level, sign, stages, step_ps, missing_codes, every_edge, tolerance_ps=EDGE_TOLERANCE_PS):
    """Widths of the zero codes and of the stretches of one signed code, in shares of the step.

    dt is sorted. An edge is located where its two inputs lie at most the tolerance apart, and is
    placed midway. A stretch runs between two neighbouring code edges inside the range.
    """
    low, flip, high = _frame(code, level, sign, stages)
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
    up = flip + int(np.nonzero(level[flip + 1:] >= 1)[0][0])
    down = flip - int(np.nonzero(level[:flip + 1][::-1] >= 1)[0][0])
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
