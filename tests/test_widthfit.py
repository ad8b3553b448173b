"""Width fit: known curves and their optimum"""

import math

import numpy as np
import pytest

from model import widthfit


def synthetic(widths, white, flicker):
    return white * np.sqrt(widths) + flicker / widths


def test_fit_returns_known_n_and_r():
    print("fitting a synthetic PN(W) curve")
    widths = np.geomspace(20, 400, 5)
    white, flicker = 3.0e-13, 4.0e-10
    fitted_white, fitted_flicker = widthfit.fit(widths, synthetic(widths, white, flicker))
    assert fitted_white == pytest.approx(white, rel=1e-9)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-9)


def test_optimum_is_where_the_slope_vanishes():
    print("checking W* against a numerical minimum")
    white, flicker = 3.0e-13, 4.0e-10
    best = widthfit.optimum(white, flicker)
    assert best == pytest.approx((2 * flicker / white) ** (2 / 3), rel=1e-12)
    grid = np.geomspace(best / 3, best * 3, 200001)
    assert grid[np.argmin(synthetic(grid, white, flicker))] == pytest.approx(best, rel=1e-4)
    # Half the flicker term moves W* by 2^(2/3), never by 2 or 1/2
    assert widthfit.optimum(white, flicker / 2) == pytest.approx(best / 2 ** (2 / 3), rel=1e-12)


def test_fit_error_is_the_largest_gap_in_either_order():
    print("picking the worst fit error")
    widths = np.array([10.0, 20.0, 40.0, 80.0])
    white, flicker = 1e-13, 1e-10
    exact = synthetic(widths, white, flicker)
    for first, second in ((0, 3), (3, 0)):
        points = exact.copy()
        points[first] *= 10 ** (0.5 / 10)
        points[second] /= 10 ** (1.2 / 10)
        assert widthfit.fit_error_db(widths, points, white, flicker) == pytest.approx(1.2, abs=1e-9)


def test_margin_takes_the_nearer_end_in_both_orders():
    print("measuring the margin of W* inside the sweep")
    widths = [10.0, 100.0]
    assert widthfit.margin_pct(math.sqrt(10) * 10, widths) == pytest.approx(50.0)
    assert widthfit.margin_pct(10 ** 1.2, widths) == pytest.approx(20.0)
    assert widthfit.margin_pct(10 ** 1.8, widths) == pytest.approx(20.0)
    assert widthfit.margin_pct(10 ** 1.8, widths[::-1]) == pytest.approx(20.0)
    assert widthfit.margin_pct(5.0, widths) < 0


def test_design_target_falls_back_to_start_up():
    print("applying the start-up fallback")
    widths = [10.0, 20.0, 40.0, 80.0]
    ratio = [1.0, 1.5, 2.5, 3.5]
    target, starts = widthfit.design_target(25.0, widths, ratio)
    assert not starts
    assert target == pytest.approx(math.exp(math.log(20) + 0.5 * math.log(2)))
    target, starts = widthfit.design_target(60.0, widths, ratio)
    assert starts and target == 60.0
    target, starts = widthfit.design_target(60.0, widths[::-1], ratio[::-1])
    assert starts and target == 60.0
    with pytest.raises(widthfit.FitError):
        widthfit.design_target(30.0, widths, [0.5, 0.6, 0.7, 0.8])
    assert widthfit.startup_width(widths[::-1], ratio[::-1]) == pytest.approx(math.sqrt(20 * 40))
    with pytest.raises(widthfit.FitError, match="below the sweep"):
        widthfit.startup_width(widths, [2.1, 2.5, 3.0, 3.5])
    with pytest.raises(widthfit.FitError, match="below the sweep"):
        widthfit.design_target(5.0, widths, [2.1, 2.5, 3.0, 3.5])
    assert widthfit.design_target(5.0, widths, ratio) == (pytest.approx(math.sqrt(20 * 40)), False)


def test_width_rule():
    assert widthfit.width_rule_pct(110.0, 100.0) == pytest.approx(10.0)
    assert widthfit.width_rule_pct(90.0, 100.0) == pytest.approx(10.0)


def test_bad_points_raise():
    print("rejecting points with no optimum")
    widths = np.geomspace(10, 100, 5)
    white, flicker = widthfit.fit(widths, 1e-12 * widths)
    assert flicker == 0 and white > 0
    with pytest.raises(widthfit.FitError):
        widthfit.optimum(white, flicker)
    with pytest.raises(widthfit.FitError):
        widthfit.fit(widths, [1.0, 2.0, float("nan"), 1.0, 1.0])
    with pytest.raises(widthfit.FitError):
        widthfit.fit(widths[:2], [1.0, 2.0])
