"""Known answers for the loop bench's measurements"""

import os
import threading
import time

import numpy as np
import pytest

from model import clock_edges, loop, pll_model, spice_io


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


def loop_dco(unit, f_start=3781.26e6, acq_start=27, k_fine=-0.286e6, fine_start=64):
    """A loop oscillator whose acquisition unit differs from the short decks' one, with a record of its runs."""
    runs = []

    def measure(acq, fine, number):
        assert 0 <= acq <= loop.ACQ_UNITS and 0 <= fine <= 127
        runs.append((acq, fine))
        return 5e-12 * number, f_start + unit * (acq - acq_start) + k_fine * (fine - fine_start)
    return measure, runs


SLOW_PRESETS = {"acq": 27, "fine": 64, "k_acq": -3.418e6, "k_fine": -0.286e6}


def test_acquisition_search_corrects_a_move_that_lands_low():
    print("a move of nine units that lands 21 MHz low is corrected by a secant step")
    measure, runs = loop_dco(-5.8e6)
    points, fine = loop.acquisition_search(SLOW_PRESETS, measure)
    assert runs == [(27, 64), (36, 66), (32, 72)]
    assert fine == 72
    assert [point[3] for point in points] == pytest.approx([3781.26e6, 3728.488e6, 3749.972e6], abs=1e3)


def test_acquisition_search_keeps_the_codes_when_tracking_reaches():
    print("a loop 7 MHz high needs only the tracking bank")
    measure, runs = loop_dco(-5.8e6, f_start=3757e6)
    points, fine = loop.acquisition_search(SLOW_PRESETS, measure)
    assert runs == [(27, 64)]
    assert fine == 64 + round(-7e6 / -0.286e6)
    measure, runs = loop_dco(-5.8e6, f_start=3743e6)
    assert loop.acquisition_search(SLOW_PRESETS, measure)[1] == 64 - round(7e6 / 0.286e6)


def test_acquisition_search_moves_once_when_the_unit_holds():
    print("a loop 31 MHz low with the short decks' unit lands in one move")
    measure, runs = loop_dco(-3.418e6, f_start=3719e6)
    points, fine = loop.acquisition_search(SLOW_PRESETS, measure)
    assert runs == [(27, 64), (18, 63)]
    assert 16 <= fine <= 111


@pytest.mark.parametrize("unit, acq, moves, reason", [(0.0, 27, 3, "wrong way"), (3.4e6, 27, 3, "wrong way"),
                                                      (-3.418e6, 48, 3, "at its end"), (-5.8e6, 27, 1, "after 1 measured")])
def test_acquisition_search_fails_loudly(unit, acq, moves, reason):
    print("a dead bank, a bank of the wrong sign, a bank at its end and too few moves must fail")
    measure, _ = loop_dco(unit, acq_start=acq)
    with pytest.raises(spice_io.SpiceError, match=reason):
        loop.acquisition_search(dict(SLOW_PRESETS, acq=acq), measure, moves=moves)


def test_settled_cycle_is_the_last_entry_into_two_steps():
    print("a loop that enters two TDC steps, leaves and enters again settles at the second entry")
    errors = np.array([60, 40, 15, 5, -20, -10, 3, -4, 9]) * 1e-12
    assert loop.settled_cycle(errors, 8e-12) == 5
    assert loop.settled_cycle(-errors, 8e-12) == 5
    assert loop.settled_cycle(errors, 4e-12) == 9
    assert loop.settled_cycle(errors[5:], 8e-12) == 0


def mid_rise(errors, zero, step, stages=20):
    """Counts and signs of an ideal mid-rise converter whose zero sits at zero."""
    x = np.asarray(errors) - zero
    return np.minimum(np.floor(np.abs(x) / step), stages).astype(int), np.where(x > 0, 1, -1)


@pytest.mark.parametrize("zero", [13e-12, -3e-12, 0.0])
def test_zero_offset_finds_the_converter_zero(zero):
    errors = np.arange(-140e-12, 141e-12, 10e-12)
    counts, signs = mid_rise(errors, zero, 9e-12)
    assert loop.zero_offset(errors, counts, signs, 9e-12) == pytest.approx(zero, abs=1.5e-12)


def test_zero_offset_sees_a_swapped_sign():
    errors = np.arange(-140e-12, 141e-12, 10e-12)
    counts, signs = mid_rise(errors, 10e-12, 9e-12)
    assert abs(loop.zero_offset(errors, counts, -signs, 9e-12) - 10e-12) > 5e-12


def test_zero_offset_refuses_garbled_columns():
    with pytest.raises(spice_io.SpiceError):
        loop.zero_offset([1e-12, 2e-12], [3], [1, -1], 9e-12)
    with pytest.raises(spice_io.SpiceError):
        loop.zero_offset([50e-12, 60e-12], [5, 6], [1, 1], 9e-12)


def test_agreement_is_the_largest_gap_over_the_step():
    measured = np.array([60e-12, 30e-12, 10e-12, 0.0])
    assert loop.agreement(measured, measured + np.array([0, 6e-12, -3e-12, 0])) == pytest.approx(10.0)
    assert loop.agreement(-measured, -measured + np.array([0, 0, 0, 12e-12])) == pytest.approx(20.0)


def test_agreement_refuses_unpaired_or_empty_runs():
    with pytest.raises(spice_io.SpiceError):
        loop.agreement([60e-12, 0.0], [60e-12])
    with pytest.raises(spice_io.SpiceError):
        loop.agreement([60e-12, 0.0], [60e-12, np.nan])
    with pytest.raises(spice_io.SpiceError):
        loop.agreement([0.0, 1e-12], [0.0, 1e-12])


@pytest.mark.parametrize("step, zero_extra", [(8e-12, 0.0), (8e-12, 20e-12), (12e-12, 0.0)])
def test_measured_transfer_reads_back_its_codes(step, zero_extra):
    # Every measured point must read its own count, and the ends must saturate outward
    offsets = np.arange(-140e-12, 141e-12, 10e-12) + 0.5e-12
    counts, signs = ideal_tdc(offsets, step, zero_extra)
    points = loop.transfer_points(offsets, counts, signs, step)
    read = pll_model.transfer_reader(points)
    for offset, count, sign in zip(offsets, counts, signs):
        late, magnitude = read(offset)
        if count < loop.THERM:
            assert (late, magnitude) == (sign > 0, 2 * count + 1)
    assert read(-5e-9) == (False, pll_model.SATURATED)
    assert read(5e-9) == (True, pll_model.SATURATED)


def test_measured_transfer_follows_a_wide_first_code():
    # A first code three steps wide must read count 1 where a uniform converter reads 3
    offsets = np.arange(-140e-12, 141e-12, 10e-12) + 0.5e-12
    counts, signs = ideal_tdc(offsets, 10e-12, 20e-12)
    counts = np.maximum(counts, 1)
    read = pll_model.transfer_reader(loop.transfer_points(offsets, counts, signs, 10e-12))
    assert read(30.5e-12) == (True, 3)
    assert read(-30.5e-12) == (False, 3)
    assert pll_model.convert(30.5e-12, 10e-12) == (True, 7)


def test_measured_transfer_refuses_garbled_columns():
    with pytest.raises(spice_io.SpiceError):
        loop.transfer_points([1e-12, 2e-12], [3], [1, -1], 9e-12)
    with pytest.raises(spice_io.SpiceError):
        loop.transfer_points([2e-12, 1e-12], [1, 1], [-1, 1], 9e-12)
    with pytest.raises(spice_io.SpiceError):
        loop.transfer_points([50e-12, 60e-12], [5, 6], [1, 1], 9e-12)
    with pytest.raises(ValueError):
        pll_model.transfer_reader(((0.0,), (0.5,)))



def fake_spice(monkeypatch, failures):
    """A simulator that fails the given number of decks, recording each deck's name and text."""
    seen = []

    def run(path, cwd, log=None, usage=None, running=None):
        seen.append((os.path.basename(str(path)), open(path).read()))
        open(str(path)[:-3] + ".log", "w").write("log\n")
        if len(seen) <= failures:
            raise spice_io.SpiceError("ngspice reported 'Timestep too small'")
        return "ok"

    monkeypatch.setattr(spice_io, "run", run)
    return seen


def options_deck(careful):
    return f"{loop.OPTIONS}{' ' + loop.SHUNT if careful else ''}\n.tran 5p 1n 0 {loop.max_step(False, careful):.3e}\n"


def two_decks(tmp_path, monkeypatch, failures):
    """A start-phase deck and a check, run one after the other in one run."""
    seen = fake_spice(monkeypatch, failures)
    context = {}
    loop.simulate_with_retry(options_deck, tmp_path, "start_phase", context)
    loop.simulate_with_retry(options_deck, tmp_path, "transistors", context)
    return seen, context


def test_loop_deck_runs_as_written_while_it_solves(tmp_path, monkeypatch):
    print("two decks that solve")
    seen, context = two_decks(tmp_path, monkeypatch, failures=0)
    assert [name for name, _ in seen] == ["start_phase.sp", "transistors.sp"]
    assert all(loop.SHUNT not in text and "4.000e-12" in text for _, text in seen)
    assert not context.get("careful")


def test_failed_loop_deck_runs_again_carefully_and_the_run_keeps_it(tmp_path, monkeypatch):
    print("a deck that fails once, then one more deck")
    seen, context = two_decks(tmp_path, monkeypatch, failures=1)
    assert [name for name, _ in seen] == ["start_phase.sp", "start_phase.sp", "transistors.sp"]
    assert [loop.SHUNT in text for _, text in seen] == [False, True, True]
    assert ["3.000e-12" in text for _, text in seen] == [False, True, True]
    assert context["careful"] == 1
    assert (tmp_path / "start_phase_failed0.log").exists()


def test_check_starts_careful_without_marking_the_run(tmp_path, monkeypatch):
    print("a check that starts at level 1 and solves")
    seen = fake_spice(monkeypatch, failures=0)
    context = {}
    loop.simulate_with_retry(options_deck, tmp_path, "transistors", context, least=1)
    assert len(seen) == 1 and loop.SHUNT in seen[0][1] and "3.000e-12" in seen[0][1]
    assert not context.get("careful")


def test_careful_check_that_fails_runs_at_the_next_level(tmp_path, monkeypatch):
    print("a check that fails at level 1 and solves at level 2")
    seen = fake_spice(monkeypatch, failures=1)
    context = {}
    loop.simulate_with_retry(options_deck, tmp_path, "transistors", context, least=1)
    assert ["3.000e-12" in text for _, text in seen] == [True, False]
    assert ["2.500e-12" in text for _, text in seen] == [False, True]
    assert context["careful"] == 2
    assert (tmp_path / "transistors_failed1.log").exists()


def test_loop_deck_that_fails_at_every_level_is_an_error(tmp_path, monkeypatch):
    print("a deck that fails at every level")
    seen = fake_spice(monkeypatch, failures=3)
    with pytest.raises(spice_io.SpiceError):
        loop.simulate_with_retry(options_deck, tmp_path, "transistors", {})
    assert len(seen) == 3


def test_deck_that_the_next_level_leaves_alike_is_not_run_again(tmp_path, monkeypatch):
    print("a shunted behavioural deck that fails at level 1")
    seen = fake_spice(monkeypatch, failures=1)

    def behavioural_deck(careful):
        return f"{loop.OPTIONS}{' ' + loop.SHUNT if careful else ''}\n.tran 5p 1n 0 {loop.max_step(True, careful):.3e}\n"

    with pytest.raises(spice_io.SpiceError):
        loop.simulate_with_retry(behavioural_deck, tmp_path, "settling", {"careful": 1})
    assert len(seen) == 1


def test_maximum_steps_of_the_loop_decks():
    print("behavioural and transistor decks, plain and careful")
    assert loop.max_step(True) == loop.max_step(True, careful=True) == 20e-12
    assert loop.max_step(False) == 4e-12
    assert loop.max_step(False, careful=1) == 3e-12
    assert loop.max_step(False, careful=2) == 2.5e-12


def test_start_phase_counts_the_clock_not_the_late_first_edge():
    # A 3.74 GHz clock into the divider, a divider whose first edge after release is 15 ps late,
    # and a reference edge 20 ps before the second divider edge
    f_dco, vdd = 3.74e9, 1.14
    times = np.arange(0, 30e-9, 2e-12)
    period = 1 / f_dco
    clock = square(times, np.arange(1e-9, 30e-9, period), vdd, width=period / 2, rise=10e-12)
    first = 1e-9 + 40 * period
    second = first + loop.N_DIV * period
    divider = square(times, [first + 15e-12, second], vdd)
    reference = square(times, [second - 20e-12], vdd)
    data = np.column_stack([times, reference, divider, clock])
    phase, frequency = loop.start_phase({"data": data, "vdd": vdd, "compared": second - 20e-12})
    assert phase == pytest.approx(20e-12, abs=0.5e-12)
    assert frequency == pytest.approx(f_dco, rel=2e-4)


def counting_spice(monkeypatch, seconds=0.02, fail=()):
    """A simulator that counts the runs at once, charges each 2 CPU seconds and fails the decks named in fail."""
    state = {"now": 0, "most": 0, "started": []}
    lock = threading.Lock()

    def run(path, cwd, log=None, usage=None, running=None):
        name = os.path.basename(str(path))[:-3]
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
            state["started"].append(name)
        time.sleep(seconds)
        with lock:
            state["now"] -= 1
        usage.append(2.0)
        if name in fail:
            raise spice_io.SpiceError(f"ngspice reported 'Timestep too small' in {name}")
        return "ok"

    monkeypatch.setattr(spice_io, "run", run)
    return state


def chain_of(prefix, decks, hand_over=None, wait_for=None):
    """A chain that runs its decks, gives its first result to one hand-over and waits for the other."""
    def chain(context, presets_ready, step_ready):
        futures = {"presets": presets_ready, "step": step_ready}
        for number in range(decks):
            loop.simulate("deck", context["workdir"], f"{prefix}{number}", context)
            if number == 0 and hand_over:
                loop.settle(futures[hand_over], number)
            if number == 0 and wait_for:
                futures[wait_for].result()
        return {f"{prefix}_cpu_s": context["cpu_s"]}
    return chain


@pytest.mark.parametrize("cores", [1, 2])
def test_chains_never_run_more_simulators_than_cores(tmp_path, monkeypatch, cores):
    print(f"two chains of four decks each on {cores} core(s)")
    state = counting_spice(monkeypatch)
    chains = {"settling": chain_of("settle", 4, hand_over="step", wait_for="presets"),
              "check": chain_of("check", 4, hand_over="presets", wait_for="step")}
    results, contexts = loop.run_chains(chains, {"workdir": tmp_path}, cores)
    assert state["most"] == cores
    assert len(state["started"]) == 8
    assert results["settling"]["settle_cpu_s"] == results["check"]["check_cpu_s"] == 8.0


def test_failed_chain_fails_the_bench_and_stops_the_other(tmp_path, monkeypatch):
    print("a check chain whose second deck fails, beside a settling chain of twenty decks")
    state = counting_spice(monkeypatch, fail={"check1"})
    chains = {"settling": chain_of("settle", 20), "check": chain_of("check", 4)}
    with pytest.raises(spice_io.SpiceError, match="check1"):
        loop.run_chains(chains, {"workdir": tmp_path}, 2)
    assert "check2" not in state["started"]
    assert len([name for name in state["started"] if name.startswith("settle")]) < 20


def test_chain_waiting_for_a_failed_hand_over_fails_with_its_cause(tmp_path, monkeypatch):
    print("a check chain that fails before it hands the codes to the settling chain")
    state = counting_spice(monkeypatch, fail={"check0"})
    chains = {"settling": chain_of("settle", 3, wait_for="presets"), "check": chain_of("check", 3, hand_over="presets")}
    with pytest.raises(spice_io.SpiceError, match="check0"):
        loop.run_chains(chains, {"workdir": tmp_path}, 2)
    assert "settle1" not in state["started"]


def test_bench_cores_come_from_signoff_or_a_hand_run():
    print("the bench's cores from its environment")
    assert loop.allotted_cores({}) == 1
    assert loop.allotted_cores({"OMP_NUM_THREADS": "1"}) == 1
    assert loop.allotted_cores({"OMP_NUM_THREADS": "2"}) == 2
    assert loop.allotted_cores({"OMP_NUM_THREADS": "8"}) == 2
    assert loop.allotted_cores({"OMP_NUM_THREADS": "1", "LOOP_CORES": "2"}) == 2


def test_open_loop_decks_leave_the_gains_out(tmp_path):
    print("a start-phase deck and a check deck")
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "kdc_cosim.vvp").write_text("logic")
    (tmp_path / "kit_cells.spice").write_text("")
    run = {"root": tmp_path, "workdir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"}
    words = {"coarse": 16, "acq": 24, "fine": 64}
    open_deck = loop.loop_deck(run, words, 0, 0.0, "start_phase", enable=False)[0](0)
    closed_deck = loop.loop_deck(run, dict(words, alpha=8, beta=6), 10, 1e-10, "transistors")[0](0)
    assert "+alpha" not in open_deck and '"+enable=0"' in open_deck
    assert '"+alpha=8" "+beta=6"' in closed_deck


def tdc_log(mid_at=None, vdd=1.2):
    """A TDC-step log of an ideal 6 ps converter, with one output between the levels at conversion mid_at."""
    offsets = np.arange(-140e-12, 141e-12, 10e-12)
    counts, signs = ideal_tdc(offsets, 6e-12)
    lines = ["t_ref_pin = 2.0e-08", f"t_div_pin = {2.0e-08 + offsets[0]:.6e}"]
    for number, (count, sign) in enumerate(zip(counts, signs)):
        lines += [f"s{number}_n = {count:.4f}", f"s{number}_s = {vdd if sign > 0 else 0.0:.4f}",
                  f"s{number}_m = {1.0 if number == mid_at else 0.0:.4f}"]
    return "\n".join(lines) + "\n"


def test_tdc_transfer_reads_count_and_sign_alone(tmp_path, monkeypatch):
    print("an ideal converter's log without any done output")
    monkeypatch.setattr(loop, "simulate_with_retry", lambda build, workdir, name, run, least=0: tdc_log())
    run = {"workdir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"}
    (tmp_path / "kit_cells.spice").write_text("")
    step, zero, _ = loop.tdc_transfer(run)
    assert step == pytest.approx(6e-12, rel=0.05)
    assert abs(zero) < 1e-12


def test_tdc_transfer_fails_on_an_output_between_the_levels(tmp_path, monkeypatch):
    print("one conversion with a thermometer output at mid level")
    monkeypatch.setattr(loop, "simulate_with_retry", lambda build, workdir, name, run, least=0: tdc_log(mid_at=14))
    run = {"workdir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"}
    (tmp_path / "kit_cells.spice").write_text("")
    with pytest.raises(spice_io.SpiceError, match="s14"):
        loop.tdc_transfer(run)


def test_tdc_deck_counts_the_outputs_between_the_levels(tmp_path, monkeypatch):
    print("the TDC-step deck as written")
    decks = []

    def capture(build, workdir, name, run, least=0):
        decks.append(build(0))
        return tdc_log()

    monkeypatch.setattr(loop, "simulate_with_retry", capture)
    (tmp_path / "kit_cells.spice").write_text("")
    loop.tdc_transfer({"workdir": tmp_path, "vdd": 1.2, "header": "h", "netlist": "n"})
    assert "v(done)" not in decks[0]
    assert "u(v(therm19)-0.2*v(vdd))*u(0.8*v(vdd)-v(therm19))" in decks[0]
    assert "u(v(sign)-0.2*v(vdd))" in decks[0]
    assert "find v(mid)" in decks[0]
