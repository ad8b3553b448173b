"""TDC measurement tests."""

import os
import stat
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.tdc_measure import (TdcOutputError, check_log, decode, figures, fine_inputs, one_ps_intervals,  # noqa: E402
                               pitch_inputs, read_raw, refine_intervals, sample_conversions)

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


# Coarse ramp filled in at 1 ps where it matters, or at 2 ps first as in a mismatch sample

def _fill(intended, count, sign, done, stride, two_level):
    """The rows that the bench keeps: every stride-th 1 ps input, then each refined interval at 1 ps,
    or at 2 ps followed by its 1 ps gaps."""
    coarse = np.arange(0, intended.size, stride)
    keep = set(coarse.tolist())

    def nearest(value):
        return int(np.argmin(np.abs(intended - value)))

    for low, high in refine_intervals(intended[coarse], count[coarse], sign[coarse], done[coarse], STAGES):
        keep.update(nearest(value) for value in (pitch_inputs(low, high) if two_level else fine_inputs(low, high)))
    if two_level:
        rows = np.array(sorted(keep))
        for low, high in one_ps_intervals(intended[rows], count[rows], sign[rows], done[rows], STAGES):
            keep.update(nearest(value) for value in fine_inputs(low, high))
    return np.array(sorted(keep))


@pytest.mark.parametrize("two_level", [False, True])
def test_fill_gives_the_full_ramps_figures_on_a_recorded_run(two_level):
    print(f"recorded 1 ps ramp against its own 6 ps points with the fill, two levels {two_level}")
    table = np.genfromtxt(os.path.join(ROOT, "tests", "cases", "tdc_typ_transfer.csv"), delimiter=",", names=True)
    dt, count, sign, done = (table["dt_ps"], table["count"].astype(int), table["sign"].astype(int), table["done"].astype(int))
    ramp = np.nonzero(np.abs(dt) < 235)[0]
    assert np.all(np.diff(ramp) == 1)
    intended = -232.75 + np.arange(ramp.size)
    rows = np.concatenate([np.nonzero(np.abs(dt) >= 235)[0], ramp[_fill(intended, count[ramp], sign[ramp], done[ramp], 6, two_level)]])
    assert rows.size < 0.4 * dt.size
    full = figures(dt, count, sign, done, STAGES)
    part = figures(dt[rows], count[rows], sign[rows], done[rows], STAGES)
    for key in ("step_ps", "range_ps", "missing_codes", "sign_errors", "skew_ps"):
        assert part[key] == full[key], key


@pytest.mark.parametrize("two_level", [False, True])
@pytest.mark.parametrize("width, missing", [(2.0, 0), (1.0, 0), (0.0, 1)])
def test_fill_finds_a_narrow_code_and_a_missing_one(width, missing, two_level):
    print(f"code 7 {width} ps wide on the positive side, between two 6 ps points")
    dt, count, sign, done = ideal(9.0, span=260)
    ramp = np.nonzero(np.abs(dt) < 261)[0]
    count = count.copy()
    low, high = 67 - width / 2, 67 + width / 2
    count[(dt > 63) & (dt < low)] = 6
    count[(dt >= high) & (dt < 72)] = 8
    coarse_only = np.concatenate([np.nonzero(np.abs(dt) >= 261)[0], ramp[::6]])
    rows = np.concatenate([np.nonzero(np.abs(dt) >= 261)[0], ramp[_fill(dt[ramp], count[ramp], sign[ramp], done[ramp], 6, two_level)]])
    assert figures(dt, count, sign, done, STAGES)["missing_codes"] == missing
    assert figures(dt[rows], count[rows], sign[rows], done[rows], STAGES)["missing_codes"] == missing
    if width > 0:
        assert figures(dt[coarse_only], count[coarse_only], sign[coarse_only], done[coarse_only], STAGES)["missing_codes"] >= 1


def test_two_level_fill_does_not_look_for_a_reading_out_of_order():
    print("an unsaturated reading 1 ps beyond full scale, between two 2 ps points")
    dt, count, sign, done = ideal(9.0, span=260)
    ramp = np.nonzero(np.abs(dt) < 261)[0]
    outside = np.nonzero(np.abs(dt) >= 261)[0]
    count = count.copy()
    count[np.argmin(np.abs(dt - 181.25))] = STAGES - 1
    assert figures(dt, count, sign, done, STAGES)["sign_errors"] == 1
    for two_level, seen in ((False, 1), (True, 0)):
        rows = np.concatenate([outside, ramp[_fill(dt[ramp], count[ramp], sign[ramp], done[ramp], 6, two_level)]])
        assert figures(dt[rows], count[rows], sign[rows], done[rows], STAGES)["sign_errors"] == seen


def test_fill_needs_an_ascending_ramp_with_a_sign_change():
    dt, count, sign, done = ideal(9.0)
    ramp = np.abs(dt) < 261
    with pytest.raises(TdcOutputError, match="ascend"):
        refine_intervals(dt[ramp][::-1], count[ramp], sign[ramp], done[ramp], STAGES)
    with pytest.raises(TdcOutputError, match="sign never changes"):
        refine_intervals(dt[ramp], count[ramp], np.ones_like(sign[ramp]), done[ramp], STAGES)
    with pytest.raises(TdcOutputError, match="grid"):
        fine_inputs(0.25, 6.75)
    with pytest.raises(TdcOutputError, match="whole ps"):
        pitch_inputs(0.25, 6.75)
    with pytest.raises(TdcOutputError, match="whole ps"):
        pitch_inputs(0.25, 1.25)


def test_two_ps_pitch_keeps_the_last_short_gap():
    assert pitch_inputs(0.25, 6.25) == [2.25, 4.25]
    assert pitch_inputs(0.25, 9.25) == [2.25, 4.25, 6.25, 8.25]
    assert pitch_inputs(-8.75, -0.75) == [-6.75, -4.75, -2.75]
