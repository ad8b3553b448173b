"""Plots for the datasheet"""

import re
import sys
from pathlib import Path

import numpy as np

from model import loop, spice_io


def lock_transient(folder, out):
    """Phase error per reference cycle of the settling run and of the transistor run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("settling", "fitted oscillator and divider, transistor TDC"),
                        ("transistors", "every block on transistors, started in lock")):
        deck = (Path(folder) / f"{name}.sp").read_text()
        saved = re.search(r"(?m)^wrdata \S+ (.*)$", deck)[1].split()
        data = spice_io.read_table(Path(folder) / f"{name}.dat", ["time"] + saved)
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (Path(folder) / "header.spice").read_text())[1])
        compared = float(re.search(r"(?m)^\* compared (\S+)", deck)[1])
        result = {"data": np.column_stack([data[key] for key in ["time"] + saved]), "vdd": vdd, "compared": compared}
        ref, errors = loop.phase_errors(result)
        axes.plot(np.arange(len(errors)), errors * 1e12, ".-", markersize=3, linewidth=0.8, label=label)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("reference cycle after the first comparison")
    axes.set_ylabel("divider minus reference (ps)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m model.plots LOOP_RUN_FOLDER OUT.png")
    lock_transient(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
