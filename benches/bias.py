"""Bias current bench"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import clock_edges  # noqa: E402
from model.bench import environment  # noqa: E402

TEMPERATURES = [-40, 25, 105]
RAMP = 1e-6
STOP = 3e-6


def deck(run, name, temperature):
    """A slow supply ramp into the bias, loaded by a copy of the DCO's diode-connected PMOS."""
    lines = [
        f"kdc_bias bench {name}",
        f".include {run['header']}",
        f".include {run['netlist']}",
        ".options method=gear",
        "",
        "* supply ramp checks the start-up",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "",
        "* DCO mirror reference and its filter",
        "xload load load vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2",
        "xfilter load vdd cap_cmim w=10e-6 l=10e-6",
        "vsense load ibias 0",
        "xdut ibias vdd 0 kdc_bias",
        "",
        ".control", "set num_threads=1",
        f"set temp = {temperature}",
        f"tran 2n {STOP:.3e}",
        f"wrdata {name}.dat i(vsense) v(ibias)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    run = environment("bias bench")
    run["workdir"].mkdir(parents=True, exist_ok=True)
    currents = []
    for temperature in TEMPERATURES:
        name = f"bias_{temperature + 100}"
        path = run["workdir"] / f"{name}.sp"
        path.write_text(deck(run, name, temperature))
        print(f"bias: {temperature} C", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run["workdir"], capture_output=True, text=True)
        (run["workdir"] / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "simulation(s) aborted" in result.stdout:
            raise SystemExit(f"bias bench: ngspice failed at {temperature} C, see {name}.log")
        time, (current, node) = clock_edges.load_wrdata(run["workdir"] / f"{name}.dat", 2)

        # Average the last microsecond, well after the ramp
        settled = time > STOP - 1e-6
        current_ua = 1e6 * float(np.mean(current[settled]))
        print(f"bias: {current_ua:.1f} uA at ibias {np.mean(node[settled]):.3f} V", file=sys.stderr, flush=True)
        if current_ua < 10:
            raise SystemExit(f"bias bench: no start-up at {temperature} C ({current_ua:.2f} uA)")
        currents.append(current_ua)

    # Print the figures
    for temperature, current_ua in zip(TEMPERATURES, currents):
        label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
        print(f"ibias_ua_{label} = {current_ua:.1f}")
    spread = 100 * (max(currents) - min(currents)) / np.mean(currents)
    print(f"ibias_spread_pct = {spread:.2f}")


if __name__ == "__main__":
    main()
