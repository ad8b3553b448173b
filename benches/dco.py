"""DCO tuning bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import dco_tuning  # noqa: E402

# Code windows: (coarse, acquisition units, tracking code)
MID = (16, 24, 64)
WINDOWS = [
    ("start", MID),
    ("all_min", (0, 0, 0)),
    ("bit0", (1, 0, 0)),
    ("bit1", (2, 0, 0)),
    ("bit2", (4, 0, 0)),
    ("bit3", (8, 0, 0)),
    ("bit4", (16, 0, 0)),
    ("low_0", (0, 48, 127)),
    ("top_31", (31, 0, 0)),
    ("all_max", (31, 48, 127)),
    ("mid", MID),
    ("acq_up", (16, 32, 64)),
    ("fine_min", (16, 24, 0)),
    ("fine_max", (16, 24, 127)),
    ("fine_63", (16, 24, 63)),
    ("low_15", (15, 48, 127)),
]
START_NS = 14.0
WINDOW_NS = 8.0
SETTLE_NS = 3.0
EDGE_PS = 50.0
STAGGER_PS = 5.0
STEP_PS = 4.5
LOAD_FF = 25.0
F_DESIGN = 3.75e9


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "workdir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise SystemExit(f"dco bench: {missing.args[0]} is not set") from None


def bank_inputs():
    return [f"coarse{i}" for i in range(5)] + [f"acq{i}" for i in range(48)] + [f"fine{i}" for i in range(7)]


def levels(code):
    coarse, acquisition, tracking = code
    bits = [(coarse >> i) & 1 for i in range(5)]
    bits += [1 if i < acquisition else 0 for i in range(48)]
    bits += [(tracking >> i) & 1 for i in range(7)]
    return bits


def window_edges():
    edges, time = [], 0.0
    for index in range(len(WINDOWS)):
        length = START_NS if index == 0 else WINDOW_NS
        edges.append((time, time + length))
        time += length
    return edges


def dut_lines():
    ports = " ".join(["outp", "outn", "ibias"] + [f"c_{name}" for name in bank_inputs()] + ["vdd", "vss"])
    return [
        "* oscillator, coil, bias and clock-buffer inputs",
        f"xdco {ports} kdc_dco",
        "xcoil outp outn vss kdc_coil",
        "xbias ibias vdd vss kdc_bias",
        f"cload_p outp vss {LOAD_FF}f",
        f"cload_n outn vss {LOAD_FF}f",
    ]


def supply_lines(run):
    return [".include " + run["header"], ".include " + run["netlist"], "",
            "* supplies", f"vdd vdd 0 {run['vdd']}", "vss vss 0 0", ""]


def transient_deck(run):
    edges = window_edges()
    vdd = run["vdd"]
    lines = ["* dco tuning transient"] + supply_lines(run) + dut_lines() + ["", "* bank bits through kit buffers"]
    codes = [levels(code) for _, code in WINDOWS]
    for position, name in enumerate(bank_inputs()):
        points = [(0.0, codes[0][position])]
        for index in range(1, len(WINDOWS)):
            before, after = codes[index - 1][position], codes[index][position]
            if before != after:
                start = edges[index][0] + STAGGER_PS * position / 1000
                points += [(start, before), (start + EDGE_PS / 1000, after)]
        pwl = " ".join(f"{t:.4f}n {vdd * level:g}" for t, level in points)
        lines.append(f"vs_{name} s_{name} 0 pwl({pwl})")
        lines.append(f"xb_{name} c_{name} s_{name} vdd vss sg13g2_buf_1")
    stop = edges[-1][1]
    lines += ["", ".ic v(outp)=0.55 v(outn)=0.35", ".options method=gear",
              ".control", "set wr_singlescale", "save v(outp) v(outn) v(xdco.xcore.tail)",
              f"tran {STEP_PS}p {stop:.3f}n 0 {STEP_PS}p",
              "wrdata wave.txt v(outp) v(outn) v(xdco.xcore.tail)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal_decks(run):
    vdd = run["vdd"]
    bits = levels(MID)

    # Build the loaded oscillator at its balanced point
    full = ["* dco loaded tank admittance"] + supply_lines(run) + dut_lines() + ["", "* bank bits through kit buffers"]
    for name, level in zip(bank_inputs(), bits):
        full.append(f"vs_{name} s_{name} 0 {vdd * level:g}")
        full.append(f"xb_{name} c_{name} s_{name} vdd vss sg13g2_buf_1")
    full += ["", "* differential test current", "itest outn outp dc 0 ac 1", "",
             ".control", "op", "print v(outp) v(outn)",
             f"ac lin 1 {F_DESIGN:g} {F_DESIGN:g}",
             "let ydiff = 1/(v(outp)-v(outn))", "print real(ydiff) imag(ydiff)", ".endc", ".end"]
    return "\n".join(full) + "\n"


def core_deck(run, common_mode):
    lines = ["* dco core admittance"] + supply_lines(run) + [
        "* core at the balanced point, driven differentially",
        "xcore outp outn ibias vdd vss kdc_dco_core",
        "xbias ibias vdd vss kdc_bias",
        f"vp outp 0 dc {common_mode:.6f} ac 0.5",
        f"vn outn 0 dc {common_mode:.6f} ac -0.5", "",
        ".control", f"ac lin 1 {F_DESIGN:g} {F_DESIGN:g}",
        "let idiff = (-i(vp)+i(vn))/2", "print real(idiff) imag(idiff)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise SystemExit(f"dco bench: {name} failed: {(bad or [log[-300:]])[0]}")
    return log


def number(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise SystemExit(f"dco bench: no value for {name}")
    return float(found[-1])


def main():
    run = environment()
    workdir = run["workdir"]
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}

    # Run the code windows
    simulate(workdir, "tuning", transient_deck(run))
    data = np.loadtxt(workdir / "wave.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise SystemExit("dco bench: wave.txt is not four columns")
    time, differential, tail = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    edges = window_edges()
    measured = {}
    for (name, _), (start, stop) in zip(WINDOWS, edges):
        begin = (start + (10.0 if name == "start" else SETTLE_NS)) * 1e-9
        measured[name] = dco_tuning.frequency(time, differential, begin, stop * 1e-9)
        print(f"window {name}: {measured[name] / 1e9:.5f} GHz", flush=True)

    # Measure amplitude and tail at mid code
    start, stop = edges[WINDOWS.index(("mid", MID))]
    window = ((start + SETTLE_NS) * 1e-9, stop * 1e-9)
    figures["amplitude_v"] = dco_tuning.peak(time, differential, *window)
    figures["tail_vsd_v"] = run["vdd"] - dco_tuning.mean(time, tail, *window)
    figures["tail_vsd_min_v"] = run["vdd"] - float(np.max(tail[(time >= window[0]) & (time <= window[1])]))
    figures["f_mid_ghz"] = measured["mid"] / 1e9
    figures["repeat_khz"] = abs(measured["mid"] - measured["start"]) / 1e3

    # Build the bands from per-bit steps
    inverse = {name: 1.0 / value ** 2 for name, value in measured.items()}
    span = (inverse["low_0"] - inverse["all_min"], inverse["all_max"] - inverse["top_31"])
    f_bits = [measured[f"bit{k}"] for k in range(5)]
    f_high, f_low = dco_tuning.coarse_bands(measured["all_min"], f_bits, span)
    overlap, worst = dco_tuning.least_overlap(f_high, f_low)
    direct = 100.0 * (measured["bit4"] - measured["low_15"]) / (f_high[15] - f_high[16])
    figures["fmin_ghz"] = min(measured["all_max"], float(f_low.min())) / 1e9
    figures["fmax_ghz"] = measured["all_min"] / 1e9
    figures["overlap_pct"] = min(overlap, direct)
    figures["overlap_worst_code"] = worst if overlap <= direct else 15
    figures["fit_error_mhz"] = max(abs(f_high[31] - measured["top_31"]), abs(f_low[31] - measured["all_max"])) / 1e6

    # Convert the bank steps to gains near the design frequency
    scale = F_DESIGN ** 3 / 2.0
    figures["coarse_mhz"] = scale * (inverse["bit0"] - inverse["all_min"]) / 1e6
    figures["coarse_mid_mhz"] = (f_high[:-1] - f_high[1:]).mean() / 1e6
    figures["acq_mhz"] = (measured["mid"] - measured["acq_up"]) / 8 / 1e6
    figures["acq_range_mhz"] = (measured["all_min"] - measured["low_0"]) / 1e6
    figures["fine_khz"] = (measured["fine_min"] - measured["fine_max"]) / 127 / 1e3
    figures["fine_carry_khz"] = abs((measured["fine_63"] - measured["mid"]) - figures["fine_khz"] * 1e3) / 1e3
    figures["kdco_fine_hz"] = figures["fine_khz"] * 1e3

    # Compare pair conductance with the loaded tank at the design frequency
    log = simulate(workdir, "tank", small_signal_decks(run))
    common_mode = 0.5 * (number(log, "v(outp)") + number(log, "v(outn)"))
    total = number(log, "real(ydiff)")
    log = simulate(workdir, "core", core_deck(run, common_mode))
    negative = -number(log, "real(idiff)")
    tank = total + negative
    if negative <= 0 or tank <= 0:
        raise SystemExit(f"dco bench: pair conductance {negative:g} S against tank {tank:g} S")
    figures["startup_ratio"] = negative / tank
    figures["tank_rp_ohm"] = 1.0 / tank

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
