"""Known answers for the loop bench's measurements"""

import numpy as np
import pytest

from model import clock_edges, loop, spice_io


def ideal_tdc(offsets, step, zero_extra=0.0):
    """Count and sign of an ideal mid-rise TDC, with its zero codes widened by zero_extra on each side."""
    magnitude = np.maximum(np.abs(offsets) - zero_extra, 0)
    counts = np.minimum(np.floor(magnitude / step), loop.THERM).astype(int)
    signs = np.where(offsets >= 0, 1, -1)
    return counts, signs


def square(times, edges, vdd=1.2, width=4e-9, rise=20e-12):
    """A clock with linear edges at the given rising times."""
    wave = np.zeros_like(times)
    for edge in edges:
        wave = np.maximum(wave, np.clip((times - edge) / rise, 0, 1) * np.clip((edge + width - times) / rise + 1, 0, 1))
    return wave * vdd


@pytest.mark.parametrize("step, zero_extra, tolerance", [(8e-12, 0.0, 0.06), (8e-12, 20e-12, 0.08), (4e-12, 0.0, 0.06)])
def test_linear_step_returns_the_step(step, zero_extra, tolerance):
    # A 4 ps TDC must read half the 8 ps one, and wide zero codes must not widen the step
    offsets = np.arange(-140e-12, 141e-12, 10e-12)
    counts, signs = ideal_tdc(offsets, step, zero_extra)
    assert loop.linear_step(offsets, counts, signs) == pytest.approx(step, rel=tolerance)


def test_linear_step_refuses_a_swapped_sign():
    offsets = np.arange(-140e-12, 141e-12, 10e-12)
    counts, signs = ideal_tdc(offsets, 8e-12)
    with pytest.raises(spice_io.SpiceError):
        loop.linear_step(-offsets, counts, signs)


def test_loop_gains_follow_the_z_domain_sizing():
    # 8 ps step and 120 kHz tracking step give alpha 1.75 and beta 0.021
    alpha, beta = loop.loop_gains(8e-12, -120e3)
    assert alpha == round(0.056 * 3.75e9 * 8e-12 / (120e3 * 8e-9) * 16)
    assert beta == round(6.6e-4 * 3.75e9 * 8e-12 / (120e3 * 8e-9) * 1024)
    assert loop.loop_gains(16e-12, -120e3)[0] == pytest.approx(2 * alpha, abs=1)


def test_edges_are_interpolated():
    times = np.linspace(0, 10e-9, 10001)
    wave = square(times, [2e-9, 6e-9], width=2e-9)
    edges = clock_edges.crossings(times, wave, 0.6)
    assert edges == pytest.approx([2e-9 + 10e-12, 6e-9 + 10e-12], abs=0.2e-12)


def test_phase_errors_have_the_sign_of_a_late_divider():
    times = np.linspace(0, 40e-9, 40001)
    ref = square(times, [2e-9 + k * loop.T_REF for k in range(5)])
    late = square(times, [2e-9 + k * loop.T_REF + 30e-12 for k in range(5)])
    early = square(times, [2e-9 + k * loop.T_REF - 45e-12 for k in range(5)])
    for div, expected in ((late, 30e-12), (early, -45e-12)):
        data = np.column_stack([times, ref, div, div])
        _, errors = loop.phase_errors({"data": data, "vdd": 1.2, "compared": 2e-9})
        assert errors == pytest.approx(np.full(len(errors), expected), abs=0.3e-12)


def test_sign_errors_count_both_directions():
    errors = np.array([20e-12, -20e-12, 3e-12, -30e-12, 25e-12])
    decoded = np.array([1.5, 1.5, -0.5, -2.5, -0.5])
    assert loop.sign_errors(errors, decoded, 8e-12) == 2
    assert loop.sign_errors(-errors, -decoded, 8e-12) == 2


def test_cycle_counts_find_a_missing_cycle():
    period = loop.T_REF / loop.N_DIV
    times = np.linspace(0, 30e-9, 300001)
    clock_edges = [1e-9 + k * period for k in range(100)]
    clock = square(times, clock_edges, width=period / 2, rise=5e-12)
    div_edges = [clock_edges[0], clock_edges[30], clock_edges[59]]
    data = np.column_stack([times, np.zeros_like(times), square(times, div_edges, width=2e-9), clock])
    counts = loop.cycle_counts({"data": data, "vdd": 1.2, "compared": div_edges[0] + loop.T_REF})
    assert list(counts) == [30, 29]


def test_runs_side_by_side_link_the_logic_apart(tmp_path):
    print("two runs of the loop deck started together, each with its own link to the logic")
    from concurrent.futures import ThreadPoolExecutor
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "kdc_cosim.vvp").write_text("logic")
    run = {"root": tmp_path, "workdir": tmp_path, "vdd": 1.2}
    words = {"enable": 1, "coarse": 16, "acq": 24, "fine": 64, "alpha": 12, "beta": 9}
    for _ in range(20):
        with ThreadPoolExecutor(max_workers=2) as pool:
            decks = list(pool.map(lambda name: loop.logic(run, words, name), ["transistors", "settling"]))
    assert 'sim_args=["kdc_cosim_transistors.vvp"' in decks[0]
    assert 'sim_args=["kdc_cosim_settling.vvp"' in decks[1]
    assert (tmp_path / "kdc_cosim_settling.vvp").read_text() == "logic"
