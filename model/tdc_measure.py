"""TDC transfer measurement."""

import math
import re

import numpy as np

from model.clock_edges import crossings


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
    sign, done and the conversion time (later edge to done, ns; nan when done
    did not rise before the capture edge).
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
    def level(name):
        return (np.interp(ref_fall, time, waves[name]) > half).astype(int)

    therm = np.array([level(f"therm{k}") for k in range(stages)]).T
    sign = level("sign")
    done = level("done")

    later = np.maximum(ref_rise, div_rise)
    conversion = np.full(conversions, np.nan)
    for k in range(conversions):
        after = done_rise[(done_rise > later[k]) & (done_rise < ref_fall[k])]
        if after.size:
            conversion[k] = (after[0] - later[k]) * 1e9
    dt_ps = (div_rise - ref_rise) * 1e12
    return dict(dt_ps=dt_ps, count=therm.sum(axis=1), therm=therm, sign=sign, done=done, conversion_ns=conversion)


# Decode and measure

def decode(count, sign, done, stages):
    """Mid-rise code: sign*(count + 1/2) when done, else full scale with the sign."""
    count = np.asarray(count)
    polarity = np.where(np.asarray(sign) > 0, 1.0, -1.0)
    magnitude = np.where(np.asarray(done) > 0, count + 0.5, stages + 0.5)
    return polarity * magnitude


def refine_intervals(dt, count, sign, done, stages):
    """Neighbouring coarse ramp inputs between which the 1 ps inputs must be simulated.

    dt holds the coarse inputs of one ascending ramp, in ps. An interval is taken where its two ends
    differ by two codes or more (a code could lie between them unseen), where the sign changes, and
    where it holds the first or the last code edge of either side, since these set the step, the
    range and the skew. Between two neighbours that differ by at most one code, every code that
    lies between them was produced. Returns (low, high) pairs of inputs, in ascending order.
    """
    dt = np.asarray(dt, dtype=float)
    count = np.asarray(count, dtype=int)
    sign = np.asarray(sign, dtype=int)
    done = np.asarray(done, dtype=int)
    if not (dt.shape == count.shape == sign.shape == done.shape) or dt.size < 2:
        raise TdcOutputError("the coarse ramp needs at least two points of equal length")
    if np.any(np.diff(dt) <= 0):
        raise TdcOutputError("the coarse ramp must ascend")
    code = decode(count, sign, done, stages)
    level = np.where(done > 0, count, stages)
    wanted = set(np.nonzero((np.abs(np.diff(code)) >= 2) | (np.diff(sign) != 0))[0].tolist())
    flips = np.nonzero(np.diff(sign) != 0)[0]
    if flips.size == 0:
        raise TdcOutputError("sign never changes over the coarse ramp")
    flip = flips[0]
    for edge in (1, stages):
        above = np.nonzero(level[flip + 1:] >= edge)[0]
        below = np.nonzero(level[:flip + 1][::-1] >= edge)[0]
        if above.size == 0 or below.size == 0:
            raise TdcOutputError(f"the coarse ramp never reaches count {edge} on both sides")
        wanted.add(flip + above[0])
        wanted.add(flip - below[0])
    wanted = sorted(index for index in wanted if 0 <= index < dt.size - 1)
    return [(float(dt[index]), float(dt[index + 1])) for index in wanted]


def fine_inputs(low, high, pitch=1.0):
    """The inputs of a ramp of the given pitch strictly between low and high."""
    steps = int(round((high - low) / pitch))
    if steps < 1 or abs(low + steps * pitch - high) > 1e-6:
        raise TdcOutputError(f"{low} and {high} are not on one {pitch} ps grid")
    return [low + k * pitch for k in range(1, steps)]


def pitch_inputs(low, high, pitch=2.0):
    """Inputs from low upwards at the given pitch, strictly below high; the last gap may be shorter."""
    span = high - low
    if abs(span - round(span)) > 1e-6 or round(span) < 2 or pitch < 1:
        raise TdcOutputError(f"{low} and {high} are not two or more whole ps apart")
    return [low + k * pitch for k in range(1, int(math.ceil(round(span) / pitch)))]


def one_ps_intervals(dt, count, sign, done, stages):
    """Gaps wider than 1 ps, in a ramp already refined at 2 ps, in which the 1 ps inputs are needed.

    The same rule as refine_intervals, applied to every input converted so far. A code that is at
    least 2 ps wide holds a point of the 2 ps pitch, so only a gap where the code jumps by two or
    more, the sign changes or a first or last code edge lies needs its 1 ps input.
    """
    return [(low, high) for low, high in refine_intervals(dt, count, sign, done, stages) if high - low > 1.5]


def _first_at_least(dt, count, level):
    hit = np.nonzero(count >= level)[0]
    return dt[hit[0]] if hit.size else math.nan


def figures(dt_ps, count, sign, done, stages, conversion_ns=None, limit_ps=3900.0):
    """Figures of one signed transfer.

    dt_ps > 0 means the reference edge leads and must give a positive code.
    Inputs need not be sorted. The ramp must reach full scale on both sides.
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
