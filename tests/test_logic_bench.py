"""Logic bench helpers"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import logic_bench  # noqa: E402
from model.plant import Corner, Plant  # noqa: E402


def test_corner_table_loads():
    corners = logic_bench.load_corners()
    assert list(corners) == ["typ", "slow", "fast"]
    assert corners["slow"].release_delay == pytest.approx(1.1124e-9)
    assert corners["fast"].temp0 == -40.0
    assert corners["typ"].k_fine < 0 and corners["typ"].drift < 0


def test_corner_table_with_a_missing_figure_fails(tmp_path):
    table = json.loads((ROOT / "tests" / "cases" / "corner_parameters.json").read_text())
    del table["slow"]["k_acq"]
    path = tmp_path / "corners.json"
    path.write_text(json.dumps(table))
    with pytest.raises(KeyError):
        logic_bench.load_corners(path)


def test_ideal_coarse_picks_the_nearest_band():
    # 20 MHz a code from 3.80 GHz at code 16: the target 3.75 GHz is nearest code 18 or 19
    corner = Corner(f_mid=3.80e9, k_coarse=-20e6)
    assert logic_bench.ideal_coarse(Plant(corner, noise=False)) in (18, 19)
    # Shift so that 3.75 GHz sits a quarter step below code 10, then above it
    for offset, expected in ((0.25, 10), (0.75, 11)):
        plant = Plant(corner, noise=False)
        wanted = plant.frequency(10, 24, 64) + offset * (plant.frequency(11, 24, 64) - plant.frequency(10, 24, 64))
        scale = 3.75e9 / wanted
        shifted = Plant(corner.with_(f_mid=corner.f_mid * scale, k_coarse=corner.k_coarse * scale,
                                     k_acq=corner.k_acq * scale, k_fine=corner.k_fine * scale), noise=False)
        assert logic_bench.ideal_coarse(shifted) == expected


def test_true_g0_known_answer():
    # 0.3 MHz a step over 8 ns at 3.75 GHz with 9 ps steps: 0.3e6 * 8e-9 / (3.75e9 * 9e-12) = 0.0711
    corner = Corner(k_fine=-0.3e6, tdc_step=9e-12)
    assert logic_bench.true_g0(corner) == pytest.approx(0.07111, rel=1e-3)
    assert logic_bench.true_g0(corner.with_(tdc_step=18e-12)) == pytest.approx(0.03556, rel=1e-3)


class FakeProcess:
    def __init__(self, line):
        self.line = line
        self.stdin = self
        self.stdout = self

    def write(self, text):
        pass

    def flush(self):
        pass

    def readline(self):
        return self.line


@pytest.mark.parametrize("line", ["", "16 24 64 0 0 0 0 0 0 0 X -1 0 131072 0 1 0\n", "16 24 64\n"])
def test_harness_fails_on_a_garbled_line(line):
    harness = logic_bench.Harness.__new__(logic_bench.Harness)
    harness.process = FakeProcess(line)
    harness.reading = Plant(Corner()).first()
    harness.rst_n, harness.apb, harness.cycles, harness.unknown, harness.errors = 0, (0, 0, 0, 0, 0), 0, 0, []
    harness.toggle = 0
    with pytest.raises(logic_bench.SimulationError):
        harness.step()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    print("building the logic harness")
    logic_bench.BUILD = tmp_path_factory.mktemp("logic")
    logic_bench.build()
    return logic_bench.load_corners()["typ"]


def test_wait_leaves_for_band_search_once_the_divider_runs(built):
    print("enabling with a running DCO: WAIT counts its edges, then the band search starts")
    harness = logic_bench.Harness(built)
    try:
        harness.power_up()
        assert harness.out["bias_fast"] == 1
        harness.enable()
        harness.run(1)
        assert harness.out["state"] == logic_bench.STATES["wait"] and harness.out["div_rst_n"] == 1
        start = harness.cycles
        harness.run(1)
        assert (harness.out["coarse"], harness.out["units"], harness.out["fine"]) == (0, 0, 0)
        left = harness.run(4 * logic_bench.BIAS_WAIT, until=lambda out: out["state"] != logic_bench.STATES["wait"])
        assert left and harness.out["state"] == logic_bench.STATES["band"]
        assert logic_bench.BIAS_WAIT < harness.cycles - start < 4 * logic_bench.BIAS_WAIT
        assert harness.out["band_fail"] == 0 and harness.out["bias_fast"] == 1 and not harness.bias_errors
    finally:
        harness.close()


def test_wait_declares_a_dco_that_never_starts_dead(built):
    print("enabling with a dead DCO: WAIT sets DCO_DEAD after DEAD_LIMIT cycles without an edge")
    harness = logic_bench.Harness(built.with_(start_time=float("inf")))
    try:
        harness.power_up()
        harness.enable()
        harness.run(1)
        assert harness.out["state"] == logic_bench.STATES["wait"]
        start = harness.cycles
        harness.run(logic_bench.DEAD_LIMIT + 10, until=lambda out: out["dco_dead"] == 1 or out["band_fail"] == 1)
        assert harness.out["dco_dead"] == 1 and harness.out["state"] == logic_bench.STATES["reset"]
        assert harness.cycles - start == logic_bench.DEAD_LIMIT
        status = harness.status()
        assert status["dco_dead"] == 1 and status["band_fail"] == 0 and status["state"] == 0
        assert not harness.bias_errors
    finally:
        harness.close()
