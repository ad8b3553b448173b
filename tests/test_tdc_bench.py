"""TDC bench deck handling tests."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", os.path.join(ROOT, "benches", "tdc.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(tmp_path, monkeypatch):
    module = load_bench()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(module, "read_raw", lambda path, names: {name: np.zeros(3) for name in ["time"] + names})
    return module


def fake_ngspice(module, monkeypatch, failures):
    """A simulator that fails the given number of times, recording the options of every deck."""
    seen = []

    def run_deck(folder, name):
        text = open(os.path.join(folder, f"{name}.sp")).read()
        seen.append((name, "rshunt" in text.split(".options")[1].splitlines()[0]))
        if len(seen) <= failures:
            raise module.TdcOutputError(f"ngspice exited with 1 on {name}")
        return 1.0

    monkeypatch.setattr(module, "run_deck", run_deck)
    return seen


def test_deck_runs_without_the_shunt_while_it_solves(bench, tmp_path, monkeypatch):
    print("two decks that solve")
    seen = fake_ngspice(bench, monkeypatch, failures=0)
    bench.simulate(str(tmp_path), "first", [10.25], 1.2)
    bench.simulate(str(tmp_path), "second", [20.25], 1.2)
    assert seen == [("first", False), ("second", False)]
    assert not bench.shunted


def test_failed_deck_runs_again_with_the_shunt_and_keeps_it(bench, tmp_path, monkeypatch):
    print("a deck that fails once, then one more deck")
    seen = fake_ngspice(bench, monkeypatch, failures=1)
    bench.simulate(str(tmp_path), "first", [10.25], 1.2)
    bench.simulate(str(tmp_path), "second", [20.25], 1.2)
    assert seen == [("first", False), ("first", True), ("second", True)]
    assert bench.shunted


def test_deck_that_fails_with_the_shunt_fails_the_bench(bench, tmp_path, monkeypatch):
    print("a deck that fails with and without the shunt")
    fake_ngspice(bench, monkeypatch, failures=2)
    with pytest.raises(bench.TdcOutputError, match="exited"):
        bench.simulate(str(tmp_path), "first", [10.25], 1.2)


# Whole runs against a behavioural converter

def behavioural(module, step=8.0, parked=()):
    """A simulate() that draws the deck's edges and an ideal converter's outputs as straight-line waves;
    parked names (deck, conversion) pairs whose therm7 sits at half the supply at the capture edge."""
    decks = []

    def simulate(folder, name, dt_list, vdd, probes=(), fine=False):
        decks.append((name, list(dt_list)))
        period, edge = module.PERIOD, module.EDGE
        dt = np.asarray(dt_list, dtype=float) * 1e-12
        count = np.clip(np.floor(np.abs(dt_list) / step), 0, module.STAGES).astype(int)
        sign = (dt > 0).astype(int)
        waves = {}
        points = {}

        def pulse(key, start, stop, level):
            points.setdefault(key, []).extend([(start, 0.0), (start + edge, level), (stop, level), (stop + edge, 0.0)])

        for n in range(len(dt_list)):
            rise = module.FIRST_EDGE + n * period
            pulse("ref", rise, rise + period / 2, vdd)
            pulse("div", rise + dt[n], rise + dt[n] + module.DIV_HIGH, vdd)
            later = rise + max(dt[n], 0.0)
            hold = (min(later + 0.5e-9, rise + period / 2 - 0.1e-9), rise + 7.5e-9)
            if abs(dt_list[n]) < 3000:
                pulse("done", later + 1e-9, hold[1], vdd)
            if sign[n]:
                pulse("sign", *hold, vdd)
            for k in range(module.STAGES):
                level = vdd / 2 if k == 7 and (name, n) in parked else vdd if k < count[n] else 0.0
                if level:
                    pulse(f"therm{k}", *hold, level)
        last = module.FIRST_EDGE + 2 * period + 1e-9
        for line, delay in (("start", 40e-12), ("stop", 40e-12 - step * 1e-12)):
            pulse(f"xdut.{line}1", last, last + 1e-9, vdd)
            pulse(f"xdut.{line}20", last + 19 * delay, last + 19 * delay + 1e-9, vdd)
        stop = module.FIRST_EDGE + len(dt_list) * period
        time = np.unique(np.concatenate([[0.0, stop]] + [[t for t, _ in wave] for wave in points.values()]))
        for key in ["ref", "div", "sign", "done"] + [f"therm{k}" for k in range(module.STAGES)] + list(probes):
            wave = sorted(points.get(key, [(0.0, 0.0)]))
            waves[key] = np.interp(time, [t for t, _ in wave], [v for _, v in wave], left=0.0, right=0.0)
        waves["time"] = time
        return waves, 1.0

    return simulate, decks


def run_bench(module, tmp_path, monkeypatch, capsys, seed="", scan="", parked=()):
    simulate, decks = behavioural(module, parked=parked)
    monkeypatch.setattr(module, "simulate", simulate)
    monkeypatch.setattr(module.os, "nice", lambda increment: 0)
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "typ"),
                       ("SIGNOFF_SEED", seed), ("TDC_SCAN", scan)):
        monkeypatch.setenv(key, value)
    assert module.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {key: float(value) for key, value in printed.items()}, decks


def test_corner_run_locates_every_edge(bench, tmp_path, monkeypatch, capsys):
    print("corner run of an ideal 8 ps converter")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys)
    assert figures["step_ps"] == pytest.approx(8.0, abs=0.1)
    assert figures["missing_codes"] == 0
    assert figures["sign_errors"] == 0
    for key in ("zero_neg_lsb", "zero_pos_lsb", "narrow_code_lsb", "wide_code_lsb"):
        assert figures[key] == pytest.approx(1.0, abs=1.0 / 8.0), key
    assert figures["width_codes"] == 40
    assert figures["edge_tol_ps"] <= 1.0
    assert figures["failed_conversions"] == 0
    assert figures["conversions"] == sum(len(inputs) for _, inputs in decks)
    for name, inputs in decks[1:]:
        assert inputs[:2] == bench.WARMUP_PS, name
        assert inputs[2:] == sorted(inputs[2:]), name


def test_sample_run_takes_the_zero_codes(bench, tmp_path, monkeypatch, capsys):
    print("mismatch sample run of an ideal 8 ps converter")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys, seed="3")
    assert figures["width_codes"] == 4
    assert figures["zero_neg_lsb"] == pytest.approx(1.0, abs=1.0 / 8.0)
    assert figures["missing_codes"] == 0
    assert figures["conversions"] < 120


def test_failed_warm_up_is_counted(bench, tmp_path, monkeypatch, capsys):
    print("therm7 parked at half the supply in the first warm-up of the coarse deck")
    figures, _ = run_bench(bench, tmp_path, monkeypatch, capsys, parked=[("sweep0", 0)])
    assert figures["failed_conversions"] == 1
    assert figures["missing_codes"] == 0


def test_scan_converts_every_ps(bench, tmp_path, monkeypatch, capsys):
    print("corner run with TDC_SCAN=corner")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys, scan="corner")
    converted = sorted(value for name, inputs in decks if name.startswith(("sweep", "scan")) for value in inputs[2:])
    assert [value for value in converted if abs(value) < 180] == [k + 0.25 for k in range(-180, 180)]
    assert figures["edge_tol_ps"] == 1.0
    assert figures["narrow_code_lsb"] == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("scan, seed, wanted", [("", "", False), ("corner", "", True), ("corner", "3", False),
                                                ("3", "3", True), ("3", "", False), ("4", "3", False)])
def test_scan_names_one_run(bench, scan, seed, wanted):
    print(f"TDC_SCAN={scan!r} in the run of seed {seed!r}")
    assert bench.scanned({"TDC_SCAN": scan, "SIGNOFF_SEED": seed}) == wanted


def test_scan_of_an_unknown_run_fails(bench):
    with pytest.raises(bench.TdcOutputError, match="TDC_SCAN"):
        bench.scanned({"TDC_SCAN": "yes"})
