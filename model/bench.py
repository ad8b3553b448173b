"""kudriftclock model and loop benches"""

import os
import sys
from pathlib import Path


def environment(bench="bench"):
    """The sign-off run's corner and files, from its environment."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "workdir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "root": Path.cwd(),
        }
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing.args[0]} is not set; run it through signoff") from None


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        raise SystemExit("usage: python3 -m model.bench model|loop")
    run = environment(f"{argv[1]} bench")

    # Run the chosen bench
    if argv[1] == "model":
        from model import sweep
        figures = sweep.run(**run)
    else:
        from model import loop
        figures = loop.run(**run)

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
