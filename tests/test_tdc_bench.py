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
