"""TDC measurement tests."""

import os
import stat
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.tdc_measure import (EDGE_TOLERANCE_PS, Edge, TdcOutputError, check_log, decode, edge_figures,  # noqa: E402
                               end_figures,
                               figures, locate, read_raw, sample_conversions)

STAGES = 20


def ideal(step_positive, step_negative=None, skew=0.0, flip=0.0, span=260, stages=STAGES):
    """Ideal mid-rise vernier: 1 ps ramp plus saturated points out to 3.9 ns."""
    step_negative = step_positive if step_negative is None else step_negative
    dt = np.concatenate([[-3900.0, -2000.0, -600.0], np.arange(-span, span + 1) + 0.25, [600.0, 2000.0, 3900.0]])
    sign = (dt > flip).astype(int)
    step = np.where(dt > flip, step_positive, step_negative)
    count = np.clip(np.floor((np.abs(dt - flip) + skew) / step), 0, stages).astype(int)
    return dt, count, sign


# Known answers

def test_ideal_step_comes_back():
    print("ideal 8 ps and 13.5 ps converters")
    for step in (8.0, 13.5):
        result = figures(*ideal(step, span=340), STAGES)
        assert result["step_ps"] == pytest.approx(step, abs=0.1)
        assert result["range_ps"] == pytest.approx(STAGES * step, abs=1.0)
        assert result["missing_codes"] == 0
        assert result["sign_errors"] == 0
        assert abs(result["skew_ps"]) <= 1.5
        assert result["lin_max_lsb"] < 0.1


def test_skew_is_measured():
    print("4 ps START/STOP skew")
    result = figures(*ideal(8.0, skew=4.0), STAGES)
    assert result["skew_ps"] == pytest.approx(4.0, abs=1.0)
    assert result["missing_codes"] == 0


def test_decode_is_mid_rise_from_the_thermometer_alone():
    print("decode of counts 0, 0, 3, 7 and 20")
    codes = decode([0, 0, 3, 7, 20], [1, 0, 0, 1, 0])
    assert list(codes) == [0.5, -0.5, -3.5, 7.5, -20.5]


# Swapped sign and swapped edges

def test_swapped_sign_is_caught():
    print("sign output inverted")
    dt, count, sign = ideal(8.0)
    result = figures(dt, count, 1 - sign, STAGES)
    assert result["sign_errors"] >= 6


def test_swapped_edges_are_caught():
    print("ref and div exchanged")
    dt, count, sign = ideal(8.0)
    result = figures(-dt, count, sign, STAGES)
    assert result["sign_errors"] >= 6


def test_missing_code_is_counted():
    print("code 5 removed on the positive side")
    dt, count, sign = ideal(8.0)
    count = count.copy()
    count[(dt > 0) & (count == 5)] = 6
    assert figures(dt, count, sign, STAGES)["missing_codes"] == 1


def test_unsaturated_output_beyond_full_scale_is_an_error():
    dt, count, sign = ideal(8.0)
    count = count.copy()
    count[dt == 600.0] = 3
    assert figures(dt, count, sign, STAGES)["sign_errors"] == 1


# Worst side picked in both orders

def test_worst_side_in_both_orders():
    print("unequal sides, both orders")
    for positive, negative in ((8.0, 9.0), (9.0, 8.0)):
        result = figures(*ideal(positive, negative, span=300), STAGES)
        assert result["range_ps"] == pytest.approx(160.0, abs=1.0)
        assert result["step_ps"] == pytest.approx(9.0, abs=0.1)


def test_ramp_short_of_full_scale_fails():
    with pytest.raises(TdcOutputError, match="full scale"):
        figures(*_short_ramp(), STAGES)


def _short_ramp():
    dt = np.arange(-100, 101) + 0.25
    sign = (dt > 0).astype(int)
    count = np.clip(np.floor(np.abs(dt) / 8.0), 0, STAGES).astype(int)
    return dt, count, sign


# Sampling the waveforms

def waveforms(dt_ps_list, vdd=1.2, codes=None):
    """Square waves of ref, div and the outputs, one conversion each 8 ns."""
    time = np.arange(0, 8e-9 * (len(dt_ps_list) + 1), 5e-12)
    waves = {"time": time, "ref": np.zeros_like(time), "div": np.zeros_like(time), "sign": np.zeros_like(time),
             "done": np.zeros_like(time)}
    for k in range(STAGES):
        waves[f"therm{k}"] = np.zeros_like(time)
    for n, dt in enumerate(dt_ps_list):
        rise = 2e-9 + n * 8e-9
        waves["ref"][(time > rise) & (time < rise + 4e-9)] = vdd
        waves["div"][(time > rise + dt * 1e-12) & (time < rise + dt * 1e-12 + 2e-9)] = vdd
        later = rise + max(dt, 0) * 1e-12
        hold = (time > later + 1e-9) & (time < rise + 7.5e-9)
        count, positive = codes[n]
        waves["sign"][hold] = vdd if positive else 0
        waves["done"][hold] = vdd
        for k in range(count):
            waves[f"therm{k}"][hold] = vdd
    return waves


def test_sample_reads_dt_and_codes():
    waves = waveforms([40.0, -120.0], codes=[(5, True), (15, False)])
    sampled = sample_conversions(waves, 1.2, STAGES, 2)
    assert sampled["dt_ps"] == pytest.approx([40.0, -120.0], abs=6.0)
    assert list(sampled["count"]) == [5, 15]
    assert list(sampled["sign"]) == [1, 0]
    assert sampled["conversion_ns"] == pytest.approx([1.0, 1.0], abs=0.01)


def test_sample_with_swapped_ref_and_div():
    waves = waveforms([40.0], codes=[(5, True)])
    waves["ref"], waves["div"] = waves["div"], waves["ref"]
    sampled = sample_conversions(waves, 1.2, STAGES, 1)
    assert sampled["dt_ps"][0] == pytest.approx(-40.0, abs=6.0)


def test_output_parked_at_half_supply_is_a_failed_conversion():
    print("therm7 of the second of three conversions held at vdd/2 at the capture edge")
    waves = waveforms([40.0, 60.0, 80.0], codes=[(5, True), (7, True), (10, True)])
    capture = (waves["time"] > 2e-9 + 8e-9 + 3e-9) & (waves["time"] < 2e-9 + 8e-9 + 5e-9)
    waves["therm7"][capture] = 0.6
    sampled = sample_conversions(waves, 1.2, STAGES, 3)
    assert int(np.count_nonzero(sampled["failed"])) == 1
    assert sampled["failed"][1]
    assert list(sampled["count"]) == [5, 7, 10]


def test_levels_near_the_rails_are_not_failed():
    print("outputs at 0.15 and 0.85 of the supply")
    waves = waveforms([40.0, 60.0], codes=[(5, True), (7, True)])
    capture = (waves["time"] > 2e-9 + 3e-9) & (waves["time"] < 2e-9 + 5e-9)
    waves["therm2"][capture] = 0.85 * 1.2
    waves["therm9"][capture] = 0.15 * 1.2
    assert not np.any(sample_conversions(waves, 1.2, STAGES, 2)["failed"])


def test_sample_counts_edges():
    waves = waveforms([40.0, 60.0], codes=[(5, True), (7, True)])
    with pytest.raises(TdcOutputError, match="edges"):
        sample_conversions(waves, 1.2, STAGES, 3)


# Garbled simulator output

def write_raw(path, names, table, points=None, drop_tail=0):
    points = table.shape[0] if points is None else points
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{j}\t{name}\t{'time' if j == 0 else 'voltage'}" for j, name in enumerate(names)]
    body = table.astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(body[:len(body) - drop_tail])


def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 11), np.linspace(0, 1.2, 11)])
    write_raw(tmp_path / "a.raw", ["time", "v(ref)"], table)
    waves = read_raw(tmp_path / "a.raw", ["v(ref)"])
    assert waves["v(ref)"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("fault", ["missing column", "nan", "truncated", "no binary", "empty"])
def test_garbled_raw_fails(tmp_path, fault):
    print(f"garbled raw file: {fault}")
    table = np.column_stack([np.linspace(0, 1e-9, 11), np.linspace(0, 1.2, 11)])
    path = tmp_path / "a.raw"
    if fault == "missing column":
        write_raw(path, ["time", "v(div)"], table)
    elif fault == "nan":
        table[5, 1] = np.nan
        write_raw(path, ["time", "v(ref)"], table)
    elif fault == "truncated":
        write_raw(path, ["time", "v(ref)"], table, drop_tail=24)
    elif fault == "no binary":
        path.write_text("Title: test\nNo. Variables: 2\n")
    else:
        path.write_bytes(b"")
    with pytest.raises(TdcOutputError):
        read_raw(path, ["v(ref)"])


@pytest.mark.parametrize("line", ["tdelay               failed", "Error: no such vector v(done)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "run simulation(s) aborted"])
def test_bad_log_fails(line):
    with pytest.raises(TdcOutputError):
        check_log("Circuit: tdc\n" + line + "\n")


def test_clean_log_passes():
    check_log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNo. of Data Rows : 10\n")


def test_bench_exits_nonzero_on_garbled_output(tmp_path):
    print("bench against an ngspice that writes a truncated raw file")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nname=$(basename \"$2\" .sp)\nprintf 'Title: x\\nNo. Variables: 3\\n"
                    "No. Points: 100\\nVariables:\\n\\t0\\ttime\\ttime\\nBinary:\\n' > \"$name.raw\"\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_VDD="1.2", SIGNOFF_CORNER="typ")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tdc.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "step_ps" not in result.stdout


# Recorded transistor run

def test_recorded_typical_run():
    print("typical corner transfer recorded from the tdc bench")
    table = np.genfromtxt(os.path.join(ROOT, "tests", "cases", "tdc_typ_transfer.csv"), delimiter=",", names=True)
    result = figures(table["dt_ps"], table["count"].astype(int), table["sign"].astype(int), STAGES,
                     table["conversion_ns"])
    assert result["step_ps"] == pytest.approx(8.711, abs=0.01)
    assert result["range_ps"] == pytest.approx(192.4, abs=0.1)
    assert result["missing_codes"] == 0
    assert result["sign_errors"] == 0
    assert result["skew_ps"] == pytest.approx(-28.86, abs=0.05)
    assert result["conversion_ns"] == pytest.approx(1.961, abs=0.005)


# Code widths from located edges

SIGN_POINTS = [-3900.25, -2000.25, -600.25, 600.25, 2000.25, 3900.25]


def converter(step=8.0, zero=1.0, stray=()):
    """An ideal vernier with zero codes of the given width in steps; stray holds (low, high, count, sign)
    readings laid over it."""
    def convert(inputs):
        x = np.asarray(inputs, dtype=float)
        count = np.clip(np.floor(np.abs(x) / step + 1.0 - zero), 0, STAGES).astype(int)
        sign = (x > 0).astype(int)
        for low, high, stray_count, stray_sign in stray:
            inside = (x > low) & (x < high)
            count[inside] = stray_count
            sign[inside] = stray_sign
        return count, sign
    return convert


def dense(convert, span=260.0):
    """Every 0.25 ps input, placed so that an edge on a whole ps lies midway between two of them."""
    inputs = np.concatenate([SIGN_POINTS[:3], np.arange(-span - 0.125, span, 0.25), SIGN_POINTS[3:]])
    return (inputs, *convert(inputs))


def measured(inputs, count, sign, widths):
    return figures(inputs, count, sign, STAGES, inputs=inputs, widths=widths)


def test_ideal_transfer_has_codes_one_step_wide():
    print("ideal 8 ps converter, every 0.25 ps input")
    result = measured(*dense(converter()), "every")
    assert result["step_ps"] == pytest.approx(8.0)
    for key in ("zero_neg_lsb", "zero_pos_lsb", "narrow_code_lsb", "wide_code_lsb"):
        assert result[key] == pytest.approx(1.0), key
    assert result["width_codes"] == 40
    assert result["edge_tol_ps"] == pytest.approx(0.25)
    assert result["missing_codes"] == 0


def test_narrow_zero_codes():
    print("zero codes 0.3 step wide on each side")
    result = measured(*dense(converter(zero=0.3)), "every")
    assert result["step_ps"] == pytest.approx(8.0)
    assert result["zero_neg_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["zero_pos_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["narrow_code_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["wide_code_lsb"] == pytest.approx(1.0, abs=0.02)


def test_zero_code_read_in_two_stretches():
    print("negative zero code read again from +2 to +3 ps, past the sign flip")
    result = measured(*dense(converter(stray=[(2.0, 3.0, 0, 0)])), "every")
    assert result["narrow_code_lsb"] == pytest.approx(1.0 / 8.0)
    assert result["wide_code_lsb"] == pytest.approx(1.0)
    assert result["zero_pos_lsb"] == pytest.approx(1.0)
    assert result["width_codes"] == 42
    assert result["sign_errors"] == 2


def test_missing_code_gives_no_width():
    print("code +5 replaced by +6 in mid-line")
    result = measured(*dense(converter(stray=[(40.0, 48.0, 6, 1)])), "every")
    assert result["missing_codes"] == 1
    assert result["narrow_code_lsb"] == 0.0
    assert result["wide_code_lsb"] == pytest.approx(2.0)


def test_width_that_cannot_be_formed_fails():
    print("coarse ramp alone, no edge located")
    convert = converter()
    coarse = np.array(SIGN_POINTS[:3] + [k + 0.25 for k in range(-216, 217, 6)] + SIGN_POINTS[3:])
    for widths in ("every", "located"):
        with pytest.raises(TdcOutputError, match="more than 1.0 ps apart"):
            measured(coarse, *convert(coarse), widths)
    with pytest.raises(TdcOutputError, match="width rule"):
        measured(coarse, *convert(coarse), "some")


def test_unbisected_bracket_that_could_hide_a_code_fails():
    print("a 6 ps bracket across a missing code, left unsplit")
    inputs, count, sign = dense(converter(stray=[(40.0, 48.0, 6, 1)]))
    keep = (inputs < 38.0) | (inputs > 44.0)
    with pytest.raises(TdcOutputError, match=r"edge from code \+4.5 to \+6.5"):
        measured(inputs[keep], count[keep], sign[keep], "located")


def test_measured_dt_scatter_does_not_reorder_inputs():
    print("measured dt scattered by 0.6 ps around inputs 0.25 ps apart")
    inputs, count, sign = dense(converter())
    scatter = 0.6 * np.where(np.arange(inputs.size) % 2, 1.0, -1.0) + 0.3
    result = figures(inputs + scatter, count, sign, STAGES, inputs=inputs, widths="every")
    assert result["sign_errors"] == 0
    assert result["narrow_code_lsb"] == pytest.approx(1.0)
    with pytest.raises(TdcOutputError, match="converted twice"):
        figures(inputs[[0, 0]], count[[0, 0]], sign[[0, 0]], STAGES, inputs=inputs[[0, 0]])


def test_done_at_half_supply_is_not_a_failed_conversion():
    print("done held at vdd/2 at the capture edge of the first conversion")
    waves = waveforms([40.0, 60.0], codes=[(5, True), (7, True)])
    capture = (waves["time"] > 2e-9 + 3e-9) & (waves["time"] < 2e-9 + 5e-9)
    waves["done"][capture] = 0.6
    sampled = sample_conversions(waves, 1.2, STAGES, 2)
    assert not np.any(sampled["failed"])
    assert list(sampled["done_mid"]) == [True, False]
    assert list(sampled["count"]) == [5, 7]


def test_sign_at_half_supply_is_a_failed_conversion():
    waves = waveforms([40.0, 60.0], codes=[(5, True), (7, True)])
    capture = (waves["time"] > 2e-9 + 8e-9 + 3e-9) & (waves["time"] < 2e-9 + 8e-9 + 5e-9)
    waves["sign"][capture] = 0.6
    assert list(sample_conversions(waves, 1.2, STAGES, 2)["failed"]) == [False, True]


def test_front_end_without_done_reads_its_own_stages():
    waves = waveforms([40.0], codes=[(3, True)])
    del waves["done"]
    sampled = sample_conversions(waves, 1.2, 5, 1)
    assert list(sampled["count"]) == [3]
    assert np.isnan(sampled["conversion_ns"][0])


# Edges located one output at a time

# Stage thresholds of a synthetic converter, in ps: 8 ps steps with a code of 0.4 ps after bit 6
THRESHOLDS = np.array([8.0, 16.3, 23.6, 32.2, 40.0, 47.7, 56.1, 56.5, 71.9, 80.2,
                       88.0, 95.6, 104.4, 112.0, 120.3, 127.8, 136.1, 144.0, 151.7, 160.4])
POSITIVE_OFFSET = -1.5
NEGATIVE_OFFSET = 2.0
FLIP = 0.7
# The negative side's stages sit apart from the positive side's by more than one shift, as at slow
NEGATIVE_BEND = 2.5 * np.sin(np.linspace(0.0, np.pi, 20))


def synthetic(thresholds=THRESHOLDS, reversed_bit=None):
    """A converter whose bit k is set where the side's START lead passes stage k's threshold."""
    calls = []

    def reading(x):
        positive = x > FLIP
        lead = x + POSITIVE_OFFSET if positive else -x + NEGATIVE_OFFSET
        therm = (lead > (thresholds if positive else thresholds + NEGATIVE_BEND)).astype(int)
        if reversed_bit is not None and positive and 30.0 < x < 31.0:
            therm[reversed_bit] = 1 - therm[reversed_bit]
        return {"count": int(therm.sum()), "sign": int(positive), "therm": therm}

    def convert(number, deck, inputs):
        calls.append((number, deck, list(inputs)))
        return [reading(x) for x in inputs]

    return convert, calls


def negative_edge(k):
    """Where the synthetic converter's negative bit k sets, in input ps."""
    return -(THRESHOLDS[k] + NEGATIVE_BEND[k] - NEGATIVE_OFFSET)


def transfer_edges(guess_error=2.3):
    def bit(k, sign):
        return lambda r: r["sign"] == sign and r["therm"][k] > 0
    flip = Edge("flip", "front", lambda r: r["sign"] > 0, 0.0, first_step=2.0)
    bits = [Edge(f"bit {k}", "front" if k < 4 else "full", bit(k, 1),
                 THRESHOLDS[k] - POSITIVE_OFFSET + guess_error * (-1) ** k) for k in range(STAGES)]
    negative = [Edge(f"negative bit {k}", "front" if k < 4 else "full", bit(k, 0),
                     -(THRESHOLDS[k] - NEGATIVE_OFFSET) - guess_error * (-1) ** k, direction=-1.0)
                for k in range(STAGES)]
    return flip, bits, negative


def test_edges_of_a_synthetic_converter_are_located():
    print("20 thresholds, side offsets -1.5 and +2.0 ps, sign flip at +0.7 ps, guesses 2.3 ps off")
    convert, calls = synthetic()
    flip, bits, negative = transfer_edges()
    taken, rounds = locate(convert, [flip] + bits + negative)
    for k, edge in enumerate(bits):
        low, high = edge.bracket()
        assert high - low <= EDGE_TOLERANCE_PS + 1e-9
        assert low <= THRESHOLDS[k] - POSITIVE_OFFSET <= high, edge.name
    assert flip.bracket()[0] <= FLIP <= flip.bracket()[1]
    for k, edge in enumerate(negative):
        low, high = edge.bracket()
        assert high - low <= EDGE_TOLERANCE_PS + 1e-9
        assert low <= negative_edge(k) <= high, edge.name
    assert len(taken) == sum(len(inputs) for _, _, inputs in calls)
    assert rounds <= 7
    for number, deck, inputs in calls:
        assert inputs == sorted(inputs)
        # Each deck converts at most one input for each of its open edges
        assert len(inputs) <= (2 * 6 if deck == "front" else 2 * 17)


def test_synthetic_converter_gives_its_known_figures():
    print("figures of the synthetic converter from its located edges")
    convert, _ = synthetic()
    flip, bits, negative = transfer_edges()
    locate(convert, [flip] + bits + negative)
    result, table = edge_figures(flip, bits, negative, STAGES)
    step = max((THRESHOLDS[-1] - THRESHOLDS[0]) / 19, (THRESHOLDS[-1] - THRESHOLDS[0]) / 19)
    assert result["step_ps"] == pytest.approx(step, abs=0.1)
    assert result["zero_pos_lsb"] == pytest.approx((THRESHOLDS[0] - POSITIVE_OFFSET - FLIP) / step, abs=0.1)
    assert result["zero_neg_lsb"] == pytest.approx((THRESHOLDS[0] - NEGATIVE_OFFSET + FLIP) / step, abs=0.1)
    assert result["range_ps"] == pytest.approx(THRESHOLDS[-1] - NEGATIVE_OFFSET, abs=0.5)
    # The 0.4 ps code lies inside the tolerance: missing on both sides unless a reading fell on it, and narrow
    assert result["missing_codes"] in (0, 2)
    assert result["narrow_code_lsb"] < (0.4 + EDGE_TOLERANCE_PS) / step
    assert result["wide_code_lsb"] == pytest.approx(15.4 / step, abs=0.15)
    assert result["width_codes"] == 40
    assert result["edge_tol_ps"] <= EDGE_TOLERANCE_PS + 1e-9
    assert [level for level, _, _ in table] == list(range(-STAGES, STAGES + 1))
    assert all(low < high for _, low, high in table)
    for level, low, high in table:
        if level < 0:
            assert low <= negative_edge(-level - 1) <= high, level
        elif level > 0:
            assert low <= THRESHOLDS[level - 1] - POSITIVE_OFFSET <= high, level


def test_five_edges_give_the_step_and_zero_codes_of_every_edge():
    print("the flip, count 1 and the full scale of each side alone give edge_figures' step, range, skew and zero codes")
    convert, _ = synthetic()
    flip, bits, negative = transfer_edges()
    locate(convert, [flip] + bits + negative)
    every, _ = edge_figures(flip, bits, negative, STAGES, offset_ps=0.3)

    # The same converter again, bisecting only the five edges
    convert, calls = synthetic()
    flip, bits, negative = transfer_edges()
    ends = [flip, bits[0], bits[-1], negative[0], negative[-1]]
    locate(convert, ends)
    result, table = end_figures(flip, [bits[0], bits[-1]], [negative[0], negative[-1]], STAGES, offset_ps=0.3)
    for key in ("step_ps", "range_ps", "skew_ps", "zero_pos_lsb", "zero_neg_lsb"):
        assert result[key] == pytest.approx(every[key], abs=0.1), key
    for key in ("missing_codes", "narrow_code_lsb", "wide_code_lsb", "lin_max_lsb", "width_codes"):
        assert key not in result
    assert [level for level, _, _ in table] == [-STAGES, -1, 0, 1, STAGES]
    assert all(low < high for _, low, high in table)
    assert sum(len(inputs) for _, _, inputs in calls) < 40


def test_end_figures_need_both_ends_of_each_side():
    convert, _ = synthetic()
    flip, bits, negative = transfer_edges()
    locate(convert, [flip, bits[0], negative[0], negative[-1]])
    with pytest.raises(TdcOutputError, match="count-1 and full-scale"):
        end_figures(flip, [bits[0]], [negative[0], negative[-1]], STAGES)
    with pytest.raises(TdcOutputError, match="not located"):
        end_figures(flip, [bits[0], bits[-1]], [negative[0], negative[-1]], STAGES)


def test_synthetic_converter_without_the_narrow_code():
    print("the same converter with the code after bit 6 one step wide")
    thresholds = THRESHOLDS.copy()
    thresholds[7] = 64.0
    convert, _ = synthetic(thresholds)
    flip, bits, negative = transfer_edges()
    locate(convert, [flip] + bits + negative)
    result, _ = edge_figures(flip, bits, negative, STAGES)
    assert result["missing_codes"] == 0
    assert result["narrow_code_lsb"] == pytest.approx(7.3 / result["step_ps"], abs=0.15)


def test_reversed_bit_counts_as_missing():
    print("bit 2 reads the other way between 30 and 31 ps")
    convert, _ = synthetic(reversed_bit=2)
    edge = Edge("bit 2", "full", lambda r: r["sign"] == 1 and r["therm"][2] > 0, 30.5)
    earlier = [("full", x, reading) for x, reading in zip((28.0, 30.5), convert(0, "full", [28.0, 30.5]))]
    taken, rounds = locate(convert, [edge], readings=earlier)
    assert edge.reversed
    assert rounds == 0
    assert edge.probe(EDGE_TOLERANCE_PS) == []


def test_edge_that_never_closes_fails():
    convert, _ = synthetic()
    edge = Edge("never", "full", lambda r: False, 10.0)
    with pytest.raises(TdcOutputError, match="still open"):
        locate(convert, [edge], rounds=5)
