"""Clock buffer bench"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import clock_edges, kit_cells  # noqa: E402
from model.bench import cpu_seconds, environment  # noqa: E402

FREQUENCY = 3.75e9
AMPLITUDES = [0.4, 0.6]
SOURCE_OHMS = 120
ADC_LOAD = "150f"
CYCLES = 30
MEASURED_CYCLES = 16
STEP = 1e-12
BENCH_CELLS = ["sg13g2_inv_1"]


def deck(run, name, amplitude):
    """Tank nodes through a source resistance, 150 fF at clk_adc, the divider at clk_div."""
    stop = CYCLES / FREQUENCY
    lines = [
        f"kdc_clkbuf bench {name}",
        f".include {run['header']}",
        f".include {run['netlist']}",
        f".include {run['kitcells']}",
        ".options method=trap",
        "",
        "* supplies, one for the buffer",
        "vdd vdd 0 {vdd}",
        "vbuffer vbuffer 0 {vdd}",
        "",
        "* tank nodes, differential around mid-supply",
        f"vtankp sourcep 0 sin({{vdd/2}} {amplitude} {FREQUENCY:.6e} 0 0 0)",
        f"vtankn sourcen 0 sin({{vdd/2}} {amplitude} {FREQUENCY:.6e} 0 0 180)",
        f"rsourcep sourcep inp {SOURCE_OHMS}",
        f"rsourcen sourcen inn {SOURCE_OHMS}",
        "",
        "* buffer, ADC clock load and the divider",
        "xdut inp inn clk_adc clk_div vbuffer 0 kdc_clkbuf",
        f"cadc clk_adc 0 {ADC_LOAD}",
        "vreset reset 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)",
        "xreset rst_n reset vdd 0 sg13g2_inv_1",
        "xdivider clk_div rst_n div vdd 0 kdc_div",
        "xdivload divb div vdd 0 sg13g2_inv_1",
        "",
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        ".control", "set num_threads=1",
        "run",
        f"wrdata {name}.dat v(inp) v(inn) i(vtankp) i(vtankn) v(clk_adc) v(clk_div) i(vbuffer)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(run, amplitude):
    """Duty, edges, power and input capacitance at one tank amplitude."""
    name = f"amplitude_{amplitude:.2f}".replace(".", "p")
    path = run["workdir"] / f"{name}.sp"
    path.write_text(deck(run, name, amplitude))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run["workdir"], capture_output=True, text=True)
    (run["workdir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
        raise SystemExit(f"clkbuf bench: ngspice failed on {name}, see {name}.log")
    time, (inp, inn, currentp, currentn, adc, divclock, supply) = clock_edges.load_wrdata(
        run["workdir"] / f"{name}.dat", 7)

    # Keep the last whole cycles
    vdd = run["vdd"]
    start = time[-1] - MEASURED_CYCLES / FREQUENCY
    window = time >= start
    t = time[window]
    figures = {
        "duty_pct": 100 * clock_edges.duty_cycle(t, adc[window], vdd / 2),
        "rise_ps": 1e12 * clock_edges.transition_time(t, adc[window], 0.2 * vdd, 0.8 * vdd, True),
        "fall_ps": 1e12 * clock_edges.transition_time(t, adc[window], 0.2 * vdd, 0.8 * vdd, False),
        "div_clock_duty_pct": 100 * clock_edges.duty_cycle(t, divclock[window], vdd / 2),
    }

    # Check that both clocks swing rail to rail
    for label, clock in (("clk_adc", adc), ("clk_div", divclock)):
        low, high = clock[window].min(), clock[window].max()
        if low > 0.1 * vdd or high < 0.9 * vdd:
            raise SystemExit(f"clkbuf bench: {label} swings only {low:.2f} to {high:.2f} V")

    # Supply power over whole cycles
    figures["power_mw"] = 1e3 * vdd * -np.trapezoid(supply[window], t) / (t[-1] - t[0])

    # Input capacitance of each side from the fundamental
    sides = []
    for voltage, current in ((inp, currentp), (inn, currentn)):
        sides.append(clock_edges.input_capacitance(time, voltage, -current, FREQUENCY, MEASURED_CYCLES))
    figures["input_cap_ff"] = 1e15 * max(sides)
    return figures


def main():
    run = environment("clkbuf bench")
    run["workdir"].mkdir(parents=True, exist_ok=True)
    kitcells = run["workdir"] / "bench_cells.spice"
    kitcells.write_text(kit_cells.subcircuits(BENCH_CELLS, Path(run["netlist"]).read_text()))
    run["kitcells"] = str(kitcells)

    # Run each tank amplitude
    results = []
    for amplitude in AMPLITUDES:
        print(f"clkbuf: tank amplitude {amplitude:.2f} V", file=sys.stderr, flush=True)
        figures = measure(run, amplitude)
        print("clkbuf: " + ", ".join(f"{key} {value:.2f}" for key, value in figures.items()),
              file=sys.stderr, flush=True)
        results.append(figures)

    # Print the worst of the amplitudes
    duty = max((figures["duty_pct"] for figures in results), key=lambda value: abs(value - 50))
    print(f"duty_pct = {duty:.2f}")
    for key in ("rise_ps", "fall_ps", "power_mw", "input_cap_ff"):
        print(f"{key} = {max(figures[key] for figures in results):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
