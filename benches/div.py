"""Divider bench"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import clock_edges, kit_cells  # noqa: E402
from model.bench import cpu_seconds, environment  # noqa: E402

RATIO = 30
NOMINAL_GHZ = 3.75
FLOOR_GHZ = 3.0
ROW_GHZ = 4.5
TOP_GHZ = 8.0
FINE_STEP_GHZ = 0.1
RELEASE_PHASES = 4
STEPS_PER_CYCLE = 50
BENCH_CELLS = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_dfrbp_1"]


def deck(run, name, frequency, releases, stop):
    """One transient: a kit-inverter clock drive and a divider for each release time."""
    period = 1.0 / frequency
    edge = 0.2 * period
    lines = [
        f"kdc_div bench {name}",
        f".include {run['header']}",
        f".include {run['netlist']}",
        f".include {run['kitcells']}",
        ".options method=trap",
        "",
        "* supplies, one for the measured divider",
        "vdd vdd 0 {vdd}",
        "vdut vdut 0 {vdd}",
        "",
        "* clock through kit inverters",
        f"vsource source 0 pulse(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {0.5 * period - edge:.4e} {period:.4e})",
        "xdrive1 drive source vdd 0 sg13g2_inv_4",
        "xdrive2 clk drive vdd 0 sg13g2_inv_8",
        "",
    ]
    for k, release in enumerate(releases):
        supply = "vdut" if k == 0 else "vdd"
        lines += [
            f"* divider {k}, reset released at {release * 1e9:.4f} ns",
            f"vreset{k} reset{k} 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)",
            f"xreset{k} rst_n{k} reset{k} vdd 0 sg13g2_inv_1",
            f"xdut{k} clk rst_n{k} div{k} {supply} 0 kdc_div",
            f"xload{k}a divb{k} div{k} vdd 0 sg13g2_inv_1",
            f"xload{k}b q{k} qn{k} div{k} qn{k} vdd vdd 0 sg13g2_dfrbp_1",
            f"cwire{k} div{k} 0 5f",
            "",
        ]
    probes = " ".join(["v(clk)", "i(vdut)"] + [f"v(rst_n{k}) v(div{k})" for k in range(len(releases))])
    lines += [
        f".tran {period / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {period / STEPS_PER_CYCLE:.4e}",
        ".control", "set num_threads=1",
        "run",
        f"wrdata {name}.dat {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(run, name, frequency, releases, stop):
    """Run one deck and return time, clock, supply current, and per divider its reset and output."""
    path = run["workdir"] / f"{name}.sp"
    path.write_text(deck(run, name, frequency, releases, stop))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run["workdir"], capture_output=True, text=True)
    (run["workdir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        raise SystemExit(f"div bench: ngspice failed on {name}, see {name}.log")
    columns = 2 + 2 * len(releases)
    time, signals = clock_edges.load_wrdata(run["workdir"] / f"{name}.dat", columns)
    dividers = [(signals[2 + 2 * k], signals[3 + 2 * k]) for k in range(len(releases))]
    return time, signals[0], signals[1], dividers


def divides(run, frequency_ghz):
    """True when every whole output period is 30 clock periods; also the clock swing."""
    frequency = frequency_ghz * 1e9
    release = 0.5e-9
    stop = release + (RATIO * 2.5 + 4) / frequency
    name = f"ratio_{frequency_ghz:.2f}".replace(".", "p")
    time, clock, _, dividers = simulate(run, name, frequency, [release], stop)
    half = run["vdd"] / 2
    settled = time > release
    swing = (clock[settled].min(), clock[settled].max())
    output = clock_edges.crossings(time, dividers[0][1], half)
    if output.size < 3:
        return False, swing
    try:
        ratios = clock_edges.period_ratios(clock_edges.crossings(time, clock, half), output)
    except clock_edges.WaveformError:
        return False, swing
    return bool(np.all(ratios == RATIO)), swing


def highest_frequency(run):
    """Highest input frequency that divides by 30, by bisection between the floor and the top."""

    def attempt(frequency):
        ok, swing = divides(run, frequency)
        print(f"div: {frequency:.2f} GHz {'divides by 30' if ok else 'fails'}, "
              f"clock {swing[0]:.2f} to {swing[1]:.2f} V", file=sys.stderr, flush=True)
        return ok

    # Check the floor, 4.5 GHz and the top of the sweep
    if not attempt(FLOOR_GHZ):
        raise SystemExit(f"div bench: the divider fails at {FLOOR_GHZ} GHz, the lowest frequency tried")
    low, high = FLOOR_GHZ, TOP_GHZ
    if attempt(ROW_GHZ):
        low = ROW_GHZ
    else:
        high = ROW_GHZ
    if high == TOP_GHZ and attempt(TOP_GHZ):
        print("div: no failure up to the top of the sweep", file=sys.stderr)
        return TOP_GHZ

    # Bisect the edge between pass and fail
    while high - low > FINE_STEP_GHZ + 1e-9:
        middle = round((low + high) / 2 / FINE_STEP_GHZ) * FINE_STEP_GHZ
        if middle <= low or middle >= high:
            break
        if attempt(middle):
            low = middle
        else:
            high = middle
    return low


def nominal(run):
    """Ratio, reset release delay and power at 3.75 GHz."""
    frequency = NOMINAL_GHZ * 1e9
    period = 1.0 / frequency
    first = 1.0e-9
    half = run["vdd"] / 2

    # Run one divider for its ratio and power
    stop = first + (RATIO * 3 + 6) * period
    time, clock, current, dividers = simulate(run, "nominal", frequency, [first], stop)
    output = clock_edges.crossings(time, dividers[0][1], half)
    if output.size < 4:
        raise SystemExit("div bench: fewer than four output edges at 3.75 GHz")
    try:
        ratios = clock_edges.period_ratios(clock_edges.crossings(time, clock, half), output)
    except clock_edges.WaveformError as error:
        raise SystemExit(f"div bench: at 3.75 GHz, {error}") from None
    worst = ratios[np.argmax(np.abs(ratios - RATIO))]
    window = (time >= output[-3]) & (time <= output[-1])
    power = -np.trapezoid(current[window], time[window]) / (output[-1] - output[-3]) * run["vdd"]

    # Release dividers at spread clock phases, up to their first edge
    releases = [first + k * period / RELEASE_PHASES for k in range(RELEASE_PHASES)]
    stop = releases[-1] + 8 * period
    time, clock, current, dividers = simulate(run, "release", frequency, releases, stop)
    delays = []
    for reset, divided in dividers:
        released = clock_edges.crossings(time, reset, half)
        rises = clock_edges.crossings(time, divided, half)
        if released.size != 1 or rises.size == 0:
            raise SystemExit("div bench: no clean reset release or no output edge")
        delays.append(rises[0] - released[0])
    return int(worst), np.array(delays), power


def main():
    run = environment("div bench")
    run["workdir"].mkdir(parents=True, exist_ok=True)
    netlist_text = Path(run["netlist"]).read_text()
    kitcells = run["workdir"] / "bench_cells.spice"
    kitcells.write_text(kit_cells.subcircuits(BENCH_CELLS, netlist_text))
    run["kitcells"] = str(kitcells)

    # Run at 3.75 GHz
    print("div: 3.75 GHz run with four release phases", file=sys.stderr, flush=True)
    ratio, delays, power = nominal(run)
    print(f"div: release delays {', '.join(f'{d * 1e12:.1f}' for d in delays)} ps", file=sys.stderr)

    # Sweep the input frequency
    fmax = highest_frequency(run)

    # Print the figures
    print(f"fmax_ghz = {fmax:.2f}")
    print(f"ratio_at_3p75 = {ratio}")
    print(f"release_delay_ps = {delays.max() * 1e12:.1f}")
    print(f"release_spread_ps = {(delays.max() - delays.min()) * 1e12:.1f}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
