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


def noise_by_source(folder, out):
    """Phase noise at 1 MHz of each swept width, by source, with the fitted curve."""
    import json
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = [point for point in json.loads((Path(folder) / "points.json").read_text()) if point["oscillates"]]
    if len(points) < 3:
        raise SystemExit(f"plots: {folder} holds fewer than three oscillating widths")
    widths = np.array([point["width_um"] for point in points])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for key, label in (("pair", "pair, total"), ("white", "pair, white"), ("flicker", "pair, flicker"), ("tank", "tank loss")):
        axes.plot(widths, 10 * np.log10([point[key] for point in points]), "o-", markersize=3, linewidth=0.8, label=label)
    axes.set_xlabel("NMOS pair width (um), PMOS twice as wide")
    axes.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("lock", "noise"):
        raise SystemExit("usage: python3 -m model.plots lock|noise RUN_FOLDER OUT.png")
    (lock_transient if argv[1] == "lock" else noise_by_source)(argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
