"""TDC measurement tests."""

import os
import stat
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.tdc_measure import (TdcOutputError, bisect, check_log, decode, figures, open_brackets, read_raw,  # noqa: E402
                               sample_conversions)

STAGES = 20


def ideal(step_positive, step_negative=None, skew=0.0, flip=0.0, span=260, stages=STAGES):
    """Ideal mid-rise vernier: 1 ps ramp plus saturated points out to 3.9 ns."""
    step_negative = step_positive if step_negative is None else step_negative
    dt = np.concatenate([[-3900.0, -2000.0, -600.0], np.arange(-span, span + 1) + 0.25, [600.0, 2000.0, 3900.0]])
    sign = (dt > flip).astype(int)
    step = np.where(dt > flip, step_positive, step_negative)
    count = np.clip(np.floor((np.abs(dt - flip) + skew) / step), 0, stages).astype(int)
    done = np.where(dt > 3000.0, 0, 1)
    return dt, count, sign, done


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


def test_decode_is_mid_rise():
    codes = decode([0, 0, 3, 7], [1, 0, 0, 1], [1, 1, 1, 0], STAGES)
    assert list(codes) == [0.5, -0.5, -3.5, 20.5]


# Swapped sign and swapped edges

def test_swapped_sign_is_caught():
    print("sign output inverted")
    dt, count, sign, done = ideal(8.0)
    result = figures(dt, count, 1 - sign, done, STAGES)
    assert result["sign_errors"] >= 6


def test_swapped_edges_are_caught():
    print("ref and div exchanged")
    dt, count, sign, done = ideal(8.0)
    result = figures(-dt, count, sign, done, STAGES)
    assert result["sign_errors"] >= 6


def test_missing_code_is_counted():
    print("code 5 removed on the positive side")
    dt, count, sign, done = ideal(8.0)
    count = count.copy()
    count[(dt > 0) & (count == 5)] = 6
    assert figures(dt, count, sign, done, STAGES)["missing_codes"] == 1


def test_unsaturated_output_beyond_full_scale_is_an_error():
    dt, count, sign, done = ideal(8.0)
    count = count.copy()
    count[dt == 600.0] = 3
    assert figures(dt, count, sign, done, STAGES)["sign_errors"] == 1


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
    return dt, count, sign, np.ones_like(count)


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
    result = figures(table["dt_ps"], table["count"].astype(int), table["sign"].astype(int), table["done"].astype(int),
                     STAGES, table["conversion_ns"])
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
        return count, sign, np.ones_like(count)
    return convert


def dense(convert, span=260.0):
    """Every 0.25 ps input, placed so that an edge on a whole ps lies midway between two of them."""
    inputs = np.concatenate([SIGN_POINTS[:3], np.arange(-span - 0.125, span, 0.25), SIGN_POINTS[3:]])
    return (inputs, *convert(inputs))


def bisected(convert, every_edge, stride=6, reach=216):
    """The coarse ramp of the bench with its sign points, then bisected down to 0.25 ps."""
    coarse = np.array(SIGN_POINTS[:3] + [k + 0.25 for k in range(-reach, reach + 1, stride)] + SIGN_POINTS[3:])
    rounds = []

    def convert_round(number, midpoints):
        rounds.append(midpoints)
        return convert(midpoints)

    inputs, count, sign, done, taken = bisect(convert_round, coarse, *convert(coarse), STAGES, every_edge)
    assert taken == len(rounds)
    return inputs, count, sign, done, rounds


def measured(inputs, count, sign, done, widths):
    return figures(inputs, count, sign, done, STAGES, inputs=inputs, widths=widths)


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
    inputs, count, sign, done = dense(converter(stray=[(40.0, 48.0, 6, 1)]))
    keep = (inputs < 38.0) | (inputs > 44.0)
    with pytest.raises(TdcOutputError, match=r"edge from code \+4.5 to \+6.5"):
        measured(inputs[keep], count[keep], sign[keep], done[keep], "located")


def test_measured_dt_scatter_does_not_reorder_inputs():
    print("measured dt scattered by 0.6 ps around inputs 0.25 ps apart")
    inputs, count, sign, done = dense(converter())
    scatter = 0.6 * np.where(np.arange(inputs.size) % 2, 1.0, -1.0) + 0.3
    result = figures(inputs + scatter, count, sign, done, STAGES, inputs=inputs, widths="every")
    assert result["sign_errors"] == 0
    assert result["narrow_code_lsb"] == pytest.approx(1.0)
    with pytest.raises(TdcOutputError, match="converted twice"):
        figures(inputs[[0, 0]], count[[0, 0]], sign[[0, 0]], done[[0, 0]], STAGES, inputs=inputs[[0, 0]])


# Brackets that bisection splits

def test_corner_brackets_are_every_edge_in_range():
    print("coarse 6 ps ramp of an ideal 8 ps converter, corner")
    coarse = np.array(SIGN_POINTS[:3] + [k + 0.25 for k in range(-216, 217, 6)] + SIGN_POINTS[3:])
    brackets = open_brackets(coarse, *converter()(coarse), STAGES, every_edge=True)
    edges = [8.0 * m for m in range(-20, 21)]
    assert brackets == [(low, low + 6.0) for low in coarse[:-1] for edge in edges if low < edge < low + 6.0]
    assert len(brackets) == 41
    assert (-161.75, -155.75) in brackets and (156.25, 162.25) in brackets


def test_sample_brackets_are_the_zero_codes_and_hidden_codes():
    print("coarse 6 ps ramp, code +10 one ps wide, mismatch sample")
    # The full-scale edges set the sample's step, so they are located too
    convert = converter(stray=[(81.0, 88.0, 11, 1)])
    coarse = np.array([k + 0.25 for k in range(-216, 217, 6)])
    brackets = open_brackets(coarse, *convert(coarse), STAGES, every_edge=False)
    assert brackets == [(-161.75, -155.75), (-17.75, -11.75), (-11.75, -5.75), (-5.75, 0.25), (6.25, 12.25), (12.25, 18.25),
                        (78.25, 84.25), (156.25, 162.25)]

    # Split the hidden code's bracket until each part holds one change
    inputs = np.concatenate([coarse, [81.25]])
    brackets = open_brackets(inputs, *convert(inputs), STAGES, every_edge=False)
    assert (78.25, 81.25) in brackets and (81.25, 84.25) not in brackets
    inputs = np.concatenate([inputs, [79.75, 80.5]])
    assert not [b for b in open_brackets(inputs, *convert(inputs), STAGES, every_edge=False) if 70 < b[0] < 150]


def test_corner_bisection_locates_every_edge():
    print("ideal 8 ps converter bisected from a 6 ps ramp, corner")
    inputs, count, sign, done, rounds = bisected(converter(), every_edge=True)
    assert len(rounds) == 3
    assert sum(len(midpoints) for midpoints in rounds) == 41 * 3
    assert all(midpoints == sorted(midpoints) for midpoints in rounds)
    result = measured(inputs, count, sign, done, "every")
    assert result["edge_tol_ps"] == pytest.approx(0.75)
    assert result["width_codes"] == 40
    for key in ("zero_neg_lsb", "zero_pos_lsb", "narrow_code_lsb", "wide_code_lsb"):
        assert result[key] == pytest.approx(1.0, abs=1.0 / 8.0), key
    assert result["step_ps"] == pytest.approx(8.0, abs=0.2)


def test_sample_bisection_locates_the_zero_codes():
    print("zero codes 0.3 step wide, bisected from a 6 ps ramp, mismatch sample")
    inputs, count, sign, done, rounds = bisected(converter(zero=0.3), every_edge=False)
    result = measured(inputs, count, sign, done, "located")
    assert result["zero_neg_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["zero_pos_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["narrow_code_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["width_codes"] == 4
    assert sum(len(midpoints) for midpoints in rounds) < 40
    with pytest.raises(TdcOutputError, match="more than 1.0 ps apart"):
        measured(inputs, count, sign, done, "every")


@pytest.mark.parametrize("every_edge", [True, False])
@pytest.mark.parametrize("width, missing", [(2.0, 0), (1.0, 0), (0.0, 1)])
def test_bisection_finds_a_narrow_code_and_a_missing_one(width, missing, every_edge):
    print(f"code +7 {width} ps wide between two coarse points, every edge {every_edge}")
    low, high = 62.9 - width / 2, 62.9 + width / 2
    stray = [(50.0, low, 6, 1), (low, high, 7, 1), (high, 72.0, 8, 1)]
    inputs, count, sign, done, rounds = bisected(converter(stray=stray), every_edge)
    coarse = np.array(SIGN_POINTS[:3] + [k + 0.25 for k in range(-216, 217, 6)] + SIGN_POINTS[3:])
    assert figures(coarse, *converter(stray=stray)(coarse), STAGES)["missing_codes"] >= 1
    result = measured(inputs, count, sign, done, "every" if every_edge else "located")
    assert result["missing_codes"] == missing
    if missing:
        assert result["narrow_code_lsb"] == 0.0
    elif every_edge:
        # Each edge lies within half the 1 ps bracket
        assert result["narrow_code_lsb"] == pytest.approx(width / 8.0, abs=1.0 / 8.0 + 1e-9)


def test_bisection_needs_a_sign_change_and_full_scale():
    convert = converter()
    coarse = np.array([k + 0.25 for k in range(-216, 217, 6)])
    count, sign, done = convert(coarse)
    with pytest.raises(TdcOutputError, match="sign never changes"):
        open_brackets(coarse, count, np.ones_like(sign), done, STAGES, every_edge=True)
    with pytest.raises(TdcOutputError, match="full scale on the positive side"):
        open_brackets(coarse[coarse < 100], count[coarse < 100], sign[coarse < 100], done[coarse < 100], STAGES, True)
    with pytest.raises(TdcOutputError, match="still wider"):
        bisect(lambda number, midpoints: convert(midpoints), coarse, count, sign, done, STAGES, True, rounds=2)


# Bisection against a recorded 1 ps ramp

def test_bisection_gives_the_full_ramps_figures_on_a_recorded_run():
    print("recorded 1 ps ramp against its own 8 ps points bisected to 1 ps, both rules")
    table = np.genfromtxt(os.path.join(ROOT, "tests", "cases", "tdc_typ_transfer.csv"), delimiter=",", names=True)
    dt, count, sign, done = (table["dt_ps"], table["count"].astype(int), table["sign"].astype(int), table["done"].astype(int))
    ramp = np.abs(dt) < 235
    assert np.all(np.diff(np.nonzero(ramp)[0]) == 1)
    intended = np.where(ramp, 0.0, np.sign(dt) * (np.round(np.abs(dt) - 0.25) + 0.25))
    intended[ramp] = -232.75 + np.arange(np.count_nonzero(ramp))
    row_of = {value: row for row, value in enumerate(intended)}

    def convert(number, midpoints):
        rows = [row_of[value] for value in midpoints]
        return count[rows], sign[rows], done[rows]

    coarse = np.nonzero(~ramp | (np.abs((intended + 232.75) % 8) < 1e-9))[0]
    full = figures(dt, count, sign, done, STAGES, inputs=intended, widths="every", tolerance_ps=1.0)
    for every_edge in (True, False):
        inputs, *_ = bisect(convert, intended[coarse], count[coarse], sign[coarse], done[coarse], STAGES, every_edge,
                            tolerance_ps=1.0)
        rows = np.array([row_of[value] for value in inputs])
        assert rows.size < (0.9 if every_edge else 0.4) * dt.size
        part = figures(dt[rows], count[rows], sign[rows], done[rows], STAGES, inputs=intended[rows],
                       widths="every" if every_edge else "located", tolerance_ps=1.0)
        assert part["missing_codes"] == full["missing_codes"] == 0
        assert part["sign_errors"] == full["sign_errors"] == 0
        if every_edge:
            for key in ("step_ps", "range_ps", "skew_ps", "zero_neg_lsb", "zero_pos_lsb", "narrow_code_lsb", "wide_code_lsb"):
                assert part[key] == pytest.approx(full[key]), key
        else:
            # A sample's last code edges stay at the coarse stride, so its step reads up to a stride / 19 high
            assert 0 <= part["step_ps"] - full["step_ps"] <= 8.0 / 19
            for key in ("zero_neg_lsb", "zero_pos_lsb"):
                assert part[key] * part["step_ps"] == pytest.approx(full[key] * full["step_ps"]), key


# Recorded bisection at the typical corner

def _recorded_bisection():
    table = np.genfromtxt(os.path.join(ROOT, "tests", "cases", "tdc_typ_bisection.csv"), delimiter=",", names=True)
    columns = [table[key] for key in ("input_ps", "dt_ps", "count", "sign", "done", "conversion_ns")]
    return table["round"].astype(int), columns[0], columns[1], *(column.astype(int) for column in columns[2:5]), columns[5]


def test_recorded_bisection_gives_the_printed_figures():
    print("typical corner, today's sampler, 0.25 ps bisection recorded from the tdc bench")
    rounds, inputs, dt, count, sign, done, conversion = _recorded_bisection()
    result = figures(dt, count, sign, done, STAGES, conversion, inputs=inputs, widths="every")
    printed = dict(step_ps=8.319, missing_codes=0, range_ps=162.3, sign_errors=0, skew_ps=-0.3997, lin_max_lsb=2.209,
                   conversion_ns=2.006, zero_neg_lsb=1.037, zero_pos_lsb=0.9917, narrow_code_lsb=0.6311,
                   wide_code_lsb=3.381, edge_tol_ps=0.1875, width_codes=40)
    for key, value in printed.items():
        assert result[key] == pytest.approx(value, rel=1e-3, abs=1e-9), key


def test_recorded_bisection_replays_round_by_round():
    print("recorded readings as the converter, bisected again from the coarse ramp")
    rounds, inputs, dt, count, sign, done, conversion = _recorded_bisection()
    row_of = {value: row for row, value in enumerate(inputs)}
    seen = []

    def convert(number, midpoints):
        seen.append(midpoints)
        assert midpoints == sorted(inputs[rounds == number]), number
        rows = [row_of[value] for value in midpoints]
        return count[rows], sign[rows], done[rows]

    coarse = rounds == 0
    # The run was bisected to 0.25 ps
    *_, taken = bisect(convert, inputs[coarse], count[coarse], sign[coarse], done[coarse], STAGES, every_edge=True,
                       tolerance_ps=0.25)
    assert taken == rounds.max() == 5
    assert [len(midpoints) for midpoints in seen] == [41] * 5
