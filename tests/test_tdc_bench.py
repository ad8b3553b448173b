"""TDC bench deck handling tests."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE_CELL = (".subckt kdc_tdc_stage start_in stop_in start_out stop_out therm pre_n vdd vss\n"
              "XMS1N start_mid start_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
              "XMPA a pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1\n"
              "XMPB b pre_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1\n"
              ".ends kdc_tdc_stage\n")


def converter_netlist():
    """tdc/kdc_tdc.spice behind a stage cell of the shape that xschem netlists."""
    return STAGE_CELL + open(os.path.join(ROOT, "tdc", "kdc_tdc.spice")).read()


def load_bench():
    spec = importlib.util.spec_from_file_location("tdc_bench", os.path.join(ROOT, "benches", "tdc.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(tmp_path, monkeypatch):
    module = load_bench()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(converter_netlist())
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
        open(os.path.join(folder, f"{name}.raw"), "w").close()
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

STEP = 8.0


def behavioural(module, thresholds=None, offsets=(-1.5, 2.0), flip=0.7, parked=(), done_parked=()):
    """A simulate() that draws the deck's edges, line taps and a threshold converter's outputs as
    straight-line waves. Stage k reads one where the side's START lead passes thresholds[k].
    parked names (deck, conversion) pairs whose therm3 sits at half the supply at the capture edge,
    done_parked those whose done does."""
    thresholds = STEP * (np.arange(module.STAGES) + 1.0) if thresholds is None else np.asarray(thresholds)
    decks = []

    def simulate(folder, name, dt_list, vdd, probes=(), fine=False, front=False):
        decks.append((name, list(dt_list), front, fine))
        stages = module.FRONT_STAGES + 1 if front else module.STAGES
        period, edge = module.PERIOD, module.EDGE
        points = {}

        def pulse(key, start, stop, level):
            points.setdefault(key, []).extend([(start, 0.0), (start + edge, level), (stop, level), (stop + edge, 0.0)])

        for n, dt in enumerate(dt_list):
            rise = module.FIRST_EDGE + n * period
            positive = dt > flip
            lead = dt + offsets[0] if positive else -dt + offsets[1]
            therm = lead > thresholds
            pulse("ref", rise, rise + period / 2, vdd)
            pulse("div", rise + dt * 1e-12, rise + dt * 1e-12 + module.DIV_HIGH, vdd)
            later = rise + max(dt, 0.0) * 1e-12
            hold = (min(later + 0.5e-9, rise + period / 2 - 0.1e-9), rise + 7.5e-9)
            if not front and abs(dt) < 2500:
                level = vdd / 2 if (name, n) in done_parked else vdd
                pulse("done", later + 1e-9, hold[1], level)
            if positive:
                pulse("sign", *hold, vdd)
            for k in range(stages):
                level = vdd / 2 if k == 3 and (name, n) in parked else vdd if therm[k] else 0.0
                if level:
                    pulse(f"therm{k}", *hold, level)
            for k in range(module.STAGES + 1):
                start = later + 50e-12 + k * 100e-12
                stop = start + ((lead - thresholds[k - 1]) if k else 0.0) * 1e-12
                pulse(f"xdut.start{k}" if k else "xdut.start", start, start + 1e-9, vdd)
                pulse(f"xdut.stop{k}" if k else "xdut.stop", stop, stop + 1e-9, vdd)
        stop = module.FIRST_EDGE + len(dt_list) * period
        time = np.unique(np.concatenate([[0.0, stop]] + [[t for t, _ in wave] for wave in points.values()]))
        waves = {"time": time}
        keys = ["ref", "div", "sign"] + ([] if front else ["done"]) + [f"therm{k}" for k in range(stages)] + list(probes)
        for key in keys:
            wave = sorted(points.get(key, [(0.0, 0.0)]))
            waves[key] = np.interp(time, [t for t, _ in wave], [v for _, v in wave], left=0.0, right=0.0)
        return waves, 1.0

    return simulate, decks


def run_bench(module, tmp_path, monkeypatch, capsys, seed="", scan="", collision="", codes="", **converter):
    simulate, decks = behavioural(module, **converter)
    monkeypatch.setattr(module, "simulate", simulate)
    monkeypatch.setattr(module.os, "nice", lambda increment: 0)
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "typ"),
                       ("SIGNOFF_SEED", seed), ("TDC_SCAN", scan), ("TDC_COLLISION", collision),
                       ("TDC_SAMPLE_CODES", codes)):
        monkeypatch.setenv(key, value)
    assert module.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {key: float(value) for key, value in printed.items()}, decks


def test_corner_run_measures_every_code(bench, tmp_path, monkeypatch, capsys):
    print("corner run of a threshold converter with an 8 ps step")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys)
    assert figures["step_ps"] == pytest.approx(STEP, abs=0.1)
    assert figures["missing_codes"] == 0
    assert figures["sign_errors"] == 0
    assert figures["zero_pos_lsb"] == pytest.approx((STEP + 1.5 - 0.7) / STEP, abs=1.0 / STEP)
    assert figures["zero_neg_lsb"] == pytest.approx((STEP - 2.0 + 0.7) / STEP, abs=1.0 / STEP)
    # The zero codes are the narrowest and widest
    assert figures["narrow_code_lsb"] == pytest.approx((STEP - 2.0 + 0.7) / STEP, abs=1.5 / STEP)
    assert figures["wide_code_lsb"] == pytest.approx((STEP + 1.5 - 0.7) / STEP, abs=1.5 / STEP)
    assert figures["width_codes"] == 40
    assert figures["edge_tol_ps"] <= 1.0
    assert figures["failed_conversions"] == 0
    assert figures["done_midlevel"] == 0
    assert figures["conversions"] == sum(len(inputs) for _, inputs, _, _ in decks)
    for name, inputs, front, fine in decks:
        assert inputs[:len(bench.WARMUP_PS)] == bench.WARMUP_PS, name
        assert inputs[len(bench.WARMUP_PS):] == sorted(inputs[len(bench.WARMUP_PS):]), name
        assert fine == (not name.startswith("sign")), name
    sign_points = [value for name, inputs, _, _ in decks if name.startswith("sign") for value in inputs[1:]]
    assert max(sign_points) == pytest.approx(3900.25)
    assert not (tmp_path / "front.spice").read_text().strip() == ""


def test_sample_run_measures_every_code_without_sign_points(bench, tmp_path, monkeypatch, capsys):
    print("mismatch sample run of the same converter with TDC_SAMPLE_CODES=every")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys, seed="3", codes="every")
    assert figures["width_codes"] == 40
    assert figures["missing_codes"] == 0
    assert not any(name.startswith("sign") for name, _, _, _ in decks)
    whole = sum(len(inputs) for _, inputs, front, _ in decks if not front)
    # At most four whole-converter conversions for each later stage on each side
    assert whole <= 4 * 2 * (bench.STAGES - bench.FRONT_STAGES)


def test_sample_run_in_ci_bisects_the_step_and_zero_edges_alone(bench, tmp_path, monkeypatch, capsys):
    print("mismatch sample run of the same converter without TDC_SAMPLE_CODES")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys, seed="3")
    levels = np.loadtxt(tmp_path / "edges.csv", delimiter=",", skiprows=1)[:, 0]
    assert list(levels) == [-20, -1, 0, 1, 20]
    every, _ = run_bench(bench, tmp_path, monkeypatch, capsys, seed="3", codes="every")
    for key in ("step_ps", "range_ps", "skew_ps", "zero_neg_lsb", "zero_pos_lsb"):
        assert figures[key] == pytest.approx(every[key], abs=1.0 / STEP), key
    for key in ("missing_codes", "narrow_code_lsb", "wide_code_lsb", "lin_max_lsb", "width_codes"):
        assert key not in figures, key
    assert figures["failed_conversions"] == 0
    assert figures["conversions"] == sum(len(inputs) for _, inputs, _, _ in decks)
    assert figures["conversions"] < every["conversions"] / 3
    assert not any(name.startswith("sign") for name, _, _, _ in decks)


def test_failed_conversion_of_a_sample_in_ci_counts(bench, tmp_path, monkeypatch, capsys):
    print("therm3 at half the supply in one front-end conversion of a sample that bisects five edges")
    figures, _ = run_bench(bench, tmp_path, monkeypatch, capsys, seed="3", parked=[("front1_", 1)])
    assert figures["failed_conversions"] == 1


@pytest.mark.parametrize("codes, seed, wanted", [("", "", True), ("", "3", False), ("every", "3", True),
                                                 ("every", "", True)])
def test_every_code_in_corners_and_where_asked(bench, codes, seed, wanted):
    print(f"TDC_SAMPLE_CODES={codes!r} in the run of seed {seed!r}")
    assert bench.every_code({"TDC_SAMPLE_CODES": codes, "SIGNOFF_SEED": seed}) == wanted


def test_unknown_sample_codes_fail(bench):
    with pytest.raises(bench.TdcOutputError, match="TDC_SAMPLE_CODES"):
        bench.every_code({"TDC_SAMPLE_CODES": "some", "SIGNOFF_SEED": "3"})


def test_mid_line_code_narrower_than_the_tolerance(bench, tmp_path, monkeypatch, capsys):
    print("bit 11 set 0.4 ps after bit 10")
    thresholds = STEP * (np.arange(bench.STAGES) + 1.0)
    thresholds[11] = thresholds[10] + 0.4
    figures, _ = run_bench(bench, tmp_path, monkeypatch, capsys, seed="3", codes="every", thresholds=thresholds)
    assert figures["narrow_code_lsb"] < 1.4 / STEP
    assert figures["wide_code_lsb"] == pytest.approx(2.0 - 0.4 / STEP, abs=1.5 / STEP)


def test_failed_count_takes_the_thermometer_and_not_done(bench, tmp_path, monkeypatch, capsys):
    print("therm3 at half the supply in one front-end conversion, done in one of the whole converter")
    figures, _ = run_bench(bench, tmp_path, monkeypatch, capsys, parked=[("front1_", 1)], done_parked=[("lines1_", 1)])
    assert figures["failed_conversions"] == 1
    assert figures["done_midlevel"] == 1


def test_front_check_locates_the_front_edges_twice(bench, tmp_path, monkeypatch, capsys):
    print("corner run with TDC_FRONT_CHECK=1")
    monkeypatch.setenv("TDC_FRONT_CHECK", "1")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys)
    checked = [name for name, _, front, _ in decks if name.startswith("check")]
    assert checked and not any(front for name, _, front, _ in decks if name.startswith("check"))
    assert figures["width_codes"] == 40


def test_collision_scan_spans_the_stop_exit(bench, tmp_path, monkeypatch, capsys):
    print("corner run with TDC_COLLISION=1")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys, collision="1")
    scanned = [inputs[1:] for name, inputs, _, _ in decks if name.startswith("collision")]
    assert scanned and np.allclose(np.diff(scanned[0]), bench.COLLISION_PITCH_PS)
    assert figures["failed_conversions"] == 0


def test_scan_converts_every_ps(bench, tmp_path, monkeypatch, capsys):
    print("corner run with TDC_SCAN=corner")
    figures, decks = run_bench(bench, tmp_path, monkeypatch, capsys, scan="corner")
    converted = sorted(value for name, inputs, _, _ in decks if name.startswith("scan") for value in inputs[1:])
    assert [value for value in converted if abs(value) < 180] == [k + 0.25 for k in range(-180, 180)]
    assert figures["edge_tol_ps"] == 1.0
    assert figures["narrow_code_lsb"] == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("scan, seed, wanted", [("", "", False), ("corner", "", True), ("corner", "3", False),
                                                ("3", "3", True), ("3", "", False), ("4", "3", False),
                                                ("3 7", "7", True), ("3,7", "3", True), ("3 7", "5", False)])
def test_scan_names_one_run(bench, scan, seed, wanted):
    print(f"TDC_SCAN={scan!r} in the run of seed {seed!r}")
    assert bench.scanned({"TDC_SCAN": scan, "SIGNOFF_SEED": seed}) == wanted


def test_scan_of_an_unknown_run_fails(bench):
    with pytest.raises(bench.TdcOutputError, match="TDC_SCAN"):
        bench.scanned({"TDC_SCAN": "yes"})


# Front-end deck cut from the product netlist

def test_front_end_is_cut_after_stage_4(bench):
    print("front end of tdc/kdc_tdc.spice with the stage netlisted by xschem")
    assert "pre_n" in open(os.path.join(ROOT, "tdc", "kdc_tdc_stage.sch")).read()
    text = converter_netlist()
    front = bench.front_end_netlist(text)
    rows = [line.split(" $")[0].split() for line in front.split(".subckt kdc_tdc ")[1].splitlines()[1:] if line.strip()]
    stages = {row[0]: row for row in rows if row[0].startswith("xstage")}
    assert [name for name in stages] == [f"xstage{k}" for k in range(20)]
    assert all(stages[f"xstage{k}"][-1] == "kdc_tdc_stage" for k in range(5))
    assert all(stages[f"xstage{k}"][-1] == "kdc_tdc_stage_load" for k in range(5, 20))
    assert stages["xstage6"][1:5] == ["vss"] * 4
    load = front.split(".subckt kdc_tdc_stage_load")[1].split(".ends")[0]
    assert "XMPA vdd pre_n vdd vdd" in load and "XMPB vdd pre_n vdd vdd" in load and "XMS1N" not in load
    names = [row[0] for row in rows]
    assert "cstart5" in names and "cstop5" in names and "cstart6" not in names
    done = [row for row in rows if row[0] == "xdone"]
    assert done and done[0][1:3] == ["vss", "vss"]
    # The instances stay in their order, so each keeps its mismatch draw
    original = [line.split()[0] for line in text.split(".subckt kdc_tdc ")[1].splitlines()[1:]
                if line.strip() and not line.startswith(("*", "."))]
    assert [name for name in original if name in names] == [name for name in names if name in original]
    assert "therm19 sign done up dn vdd vss" in front


def test_front_end_needs_the_converter(bench):
    with pytest.raises(bench.TdcOutputError, match="kdc_tdc"):
        bench.front_end_netlist(".subckt other a b\n.ends other\n")
