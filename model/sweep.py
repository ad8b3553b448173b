"""Pair-width sweep of the DCO"""

import json
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from model import clock_edges, kit_cells, pn, spice_io, tail_noise, widthfit

TARGET_HZ = 3.75e9
OFFSET_HZ = 1e6
PAIR = ("XM1", "XM2", "XM3", "XM4")
SCALES = (0.55, 0.7, 0.85, 1.0, 1.25)
PHASES = 16
KICKS = 20
KICK_CHARGE = 100e-15
KICK_HALF_WIDTH = 15e-12
KICK_SPACING = 3.6e-9
KICK_STRIDE = 0.21
SETTLE = 1.2e-9
START = 12e-9
# Tuning and kick transients share one step, so that a width keeps the frequency it was tuned to.
# At 50 steps a cycle the phase noise of one width moved by 0.04 dB against 100 steps (typical corner).
STEPS_PER_CYCLE = 50
TUNE_STOP = 12e-9
HARMONICS = 3
TEMPERATURE_ENDS = (-40.0, 105.0)
COARSE_UNITS = 8
ACQ_UNITS = 48
TRIM_PER_INDEX = 6e-15
TRIM_INDICES = 400


class SweepError(RuntimeError):
    """A sweep that cannot give its figures."""


class NoOscillation(SweepError):
    """A width at which the oscillator does not start."""


def log(message):
    print(f"model: {message}", flush=True)


# Netlist handling

def joined_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """(ports, body lines) of a subcircuit, matched without regard to case."""
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return [word for word in words[2:] if "=" not in word], body
                body.append(inner)
    raise SweepError(f"the netlist has no subcircuit {name}")


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise SweepError(f"cannot read the number {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


class Device:
    """One pair transistor as the netlist gives it."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.nodes = [word for word in words[1:5]]
        self.model = words[5]
        self.parameters = {}
        for word in words[6:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.parameters[key.lower()] = value
        if "w" not in self.parameters:
            raise SweepError(f"{self.name} has no width")
        self.width = number(self.parameters["w"])
        self.fingers = int(round(number(self.parameters.get("ng", "1"))))

    def line(self, name, nodes, scale):
        """The device line at a scaled width, with the finger count scaled to keep the finger width."""
        fingers = max(1, int(round(self.fingers * scale)))
        width = self.width * scale
        if width / fingers < 0.15e-6:
            raise SweepError(f"{self.name} at x{scale:g} has fingers narrower than 0.15 um")
        parameters = dict(self.parameters, w=f"{width * 1e6:.6g}u", ng=str(fingers))
        return " ".join([name, *nodes, self.model, *(f"{key}={value}" for key, value in parameters.items())])


class Dco:
    """The DCO netlist, its pair devices, and the top-level names of their terminals."""

    def __init__(self, netlist_text, instance="xd", top_nets=None):
        self.text = netlist_text
        lines = joined_lines(netlist_text)
        self.core_ports, core_body = subcircuit(lines, "kdc_dco_core")
        self.dco_ports, dco_body = subcircuit(lines, "kdc_dco")
        self.devices = {}
        for line in core_body:
            words = line.split()
            if words and words[0].upper() in PAIR:
                self.devices[words[0].upper()] = Device(line)
        missing = [name for name in PAIR if name not in self.devices]
        if missing:
            raise SweepError(f"kdc_dco_core has no {', '.join(missing)} (the pair is found by these names)")
        if any("nmos" not in self.devices[name].model.lower() for name in PAIR[:2]) or any("pmos" not in self.devices[name].model.lower() for name in PAIR[2:]):
            raise SweepError("XM1 and XM2 must be the NMOS pair and XM3 and XM4 the PMOS pair")
        cores = [line.split() for line in dco_body if line.split() and line.split()[-1].lower() == "kdc_dco_core"]
        if len(cores) != 1:
            raise SweepError(f"kdc_dco holds {len(cores)} instances of kdc_dco_core, expected one")
        self.core_name = cores[0][0].lower()
        self.core_nets = dict(zip(self.core_ports, cores[0][1:-1]))
        self.instance = instance
        self.top_nets = top_nets or {}

    @property
    def width(self):
        """The NMOS pair width, which names the design's width; the PMOS pair follows at a fixed ratio."""
        return self.devices["XM1"].width

    @property
    def ratio(self):
        return self.devices["XM3"].width / self.devices["XM1"].width

    def scaled(self, scale):
        """The netlist with the four pair devices at a scaled width."""
        out, inside = [], False
        for line in joined_lines(self.text):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                inside = words[1].lower() == "kdc_dco_core"
            if inside and words and words[0].upper() in PAIR:
                device = self.devices[words[0].upper()]
                line = device.line(device.name, device.nodes, scale)
            out.append(line)
        return "\n".join(out) + "\n"

    def without_pair(self):
        """The netlist with the pair devices left out, for the tank's own loss."""
        out, inside = [], False
        for line in joined_lines(self.text):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                inside = words[1].lower() == "kdc_dco_core"
            if inside and words and words[0].upper() in PAIR:
                continue
            out.append(line)
        return "\n".join(out) + "\n"

    def vector(self, core_net):
        """The top-level vector of a net inside the core."""
        net = core_net.lower()
        ports = {port.lower(): port for port in self.core_ports}
        if net not in ports:
            return f"{self.instance}.{self.core_name}.{net}"
        dco_net = self.core_nets[ports[net]].lower()
        dco_ports = [port.lower() for port in self.dco_ports]
        if dco_net not in dco_ports:
            return f"{self.instance}.{dco_net}"
        return self.top_nets.get(dco_net, dco_net)


# Decks

def bank_ports():
    return [f"coarse{i}" for i in range(5)] + [f"acq{i}" for i in range(ACQ_UNITS)] + [f"fine{i}" for i in range(7)]


def code_bits(code):
    """Bank levels for a tuning index: coarse steps of COARSE_UNITS acquisition units, the rest in the acquisition bank, tracking at mid code."""
    coarse = min(31, max(0, (code - ACQ_UNITS // 2) // COARSE_UNITS))
    acq = min(ACQ_UNITS, max(0, code - COARSE_UNITS * coarse))
    bits = {f"coarse{i}": (coarse >> i) & 1 for i in range(5)}
    bits.update({f"acq{i}": int(i < acq) for i in range(ACQ_UNITS)})
    bits.update({f"fine{i}": int(i == 6) for i in range(7)})
    return bits, coarse, acq


def code_range():
    """Tuning indices: the banks' own codes, then bench trim capacitance beyond the highest code."""
    return 0, 31 * COARSE_UNITS + ACQ_UNITS + TRIM_INDICES


def trim_capacitance(code):
    """Bench capacitance on each tank node for a tuning index beyond the banks' reach."""
    return max(0, code - (31 * COARSE_UNITS + ACQ_UNITS)) * TRIM_PER_INDEX


def dco_frame(header, netlist, code, force=None, coil=True, supply="vdd"):
    """Supplies, bias, bank levels and the DCO with its coil and load, as deck lines.

    supply is the expression of the supply voltage, which the bank levels follow.
    """
    bits, _, _ = code_bits(code)
    lines = [f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {{{supply}}}", "Vss vss 0 0",
             "* Bias generator; its current does not depend on the pair, so the tail reference holds across the sweep",
             "Xbias ibias vdd vss kdc_bias",
             "* Filter switch open, as the sequencer leaves it after start-up",
             "Vbias_fast bias_fast 0 0"]

    # Hold each bank bit at its level. The bits are static here; kit buffers as drivers took half the
    # kick transient's time and moved the frequency by 0.2 MHz and the impulse sensitivity by about
    # 1 % (one width at the typical corner), so bench sources stand in for them in this sweep.
    for port in bank_ports():
        lines.append(f"Vbit_{port} {port} 0 {{{supply if bits[port] else 0}}}")
    lines.append("Xd outp outn ibias bias_fast " + " ".join(bank_ports()) + " vdd vss kdc_dco")
    if coil:
        lines.append("Xcoil outp outn vss kdc_coil")
    lines += ["* Clock buffer on the tank, with the ADC input and the divider's clock input as its loads",
              "Xbuffer outp outn clk_adc clk_div vdd vss kdc_clkbuf", "Cadc clk_adc vss 150f", "Cdivider clk_div vss 20f"]
    if trim_capacitance(code) > 0:
        lines += ["* Bench trim where the banks cannot reach 3.75 GHz",
                  f"Ctrimp outp vss {trim_capacitance(code):.4e}", f"Ctrimn outn vss {trim_capacitance(code):.4e}"]
    if force:
        lines += force
    return lines


def kit_cells_for(netlist_text):
    """The kit cells that the deck and the netlist use and the netlist does not define."""
    used = {"sg13g2_buf_1"} | {word.lower() for word in re.findall(r"(?im)^x\S*\s.*\s(sg13g2_\w+)\s*$", netlist_text)}
    return kit_cells.subcircuits(sorted(used), netlist_text)


def kick_times(period):
    """Kick instants a whole number of cycles apart plus a share of a cycle that grows by KICK_STRIDE on each node.

    outn's kicks sit half a stride and half a cycle after outp's, so that with outn's sensitivity
    taken as outp's half a cycle later the two sets interleave. The stride overshoots a tenth of a
    cycle, so the kicks still cover the cycle when the period guess is off and the phases drift.
    """
    cycles = round(KICK_SPACING / period)
    return [START + 1e-9 + (k * cycles + ((k // 2) * KICK_STRIDE + (k % 2) * (KICK_STRIDE / 2 + 0.5)) % 1.0) * period for k in range(KICKS)]


def pwl(times):
    points = ["0 0"]
    peak = KICK_CHARGE / KICK_HALF_WIDTH
    for moment in times:
        points += [f"{moment - KICK_HALF_WIDTH:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + KICK_HALF_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def transient_deck(header, netlist, cells, code, stop, kicks, saves, output, force=None, supply="vdd"):
    """A transient from a start-up kick; kicks alternate between outp and outn."""
    period = 1 / TARGET_HZ
    lines = [f"* width sweep transient", *dco_frame(header, netlist, code, force=force, supply=supply), f".include {cells}",
             "* Start-up kick",
             "Istart vss outp pwl(0 0 0.1n 0 0.12n 1m 0.17n 1m 0.19n 0)"]
    if kicks:
        lines += [f"Ikickp vss outp {pwl(kicks[0::2])}", f"Ikickn vss outn {pwl(kicks[1::2])}"]
    lines += [".options method=trap klu",
              f".tran {period / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {period / STEPS_PER_CYCLE:.4e}",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "save " + " ".join(f"v({name})" for name in saves),
              "run", "wrdata " + output + " " + " ".join(f"v({name})" for name in saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, cells, devices, scale, biases, output_stem):
    """Single-device .noise of each pair transistor at each bias point of the cycle.

    Each drain is held through a 1 H choke, so the operating point is forced while the noise current
    flows into the device's own output impedance; a unit AC current at the drain measures that impedance.
    """
    lines = ["* pair device noise", f".include {header}", "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    for index, device in enumerate(devices, start=1):
        nodes = [f"d{index}", f"g{index}", f"s{index}", f"b{index}"]
        lines += [device.line(f"Xn{index}", nodes, scale),
                  f"Vd{index} f{index} 0 0", f"Ld{index} d{index} f{index} 1",
                  f"Iz{index} 0 d{index} dc 0 ac 1",
                  f"Vg{index} g{index} 0 0", f"Vs{index} s{index} 0 0", f"Vb{index} b{index} 0 0"]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for phase, bias in enumerate(biases):
        for index in range(1, len(devices) + 1):
            for terminal in "dgsb":
                lines.append(f"alter v{terminal}{index} dc = {bias[index - 1][terminal]:.6f}")
        for index, device in enumerate(devices, start=1):
            kind = "nsg13_lv_nmos" if "nmos" in device.model.lower() else "nsg13_lv_pmos"
            prefix = f"onoise_n.xn{index}.{kind}"
            lines += [f"noise v(d{index}) Vin lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1",
                      f"wrdata {output_stem}_{phase}_{index}.txt {prefix} " + " ".join(f"{prefix}_{name}" for name in NOISE_PARTS)]
        lines += [f"ac lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
                  f"wrdata {output_stem}_{phase}_z.txt " + " ".join(f"mag(v(d{index}))" for index in range(1, len(devices) + 1))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Generators other than flicker noise; flicker is what remains of the device total.
NOISE_PARTS = ("idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd", "rgate", "rdrain", "rsource", "rbulk", "rjund", "rjuns", "rwell")


def admittance_deck(header, netlist, cells, code, common, temperature):
    """Differential admittance of the DCO and coil at the oscillation frequency, tank nodes held at a common voltage."""
    force = [f"Vforcep outp 0 dc {common:.6f} ac 0.5", f"Vforcen outn 0 dc {common:.6f} ac 0.5 180"]
    lines = ["* tank admittance", *dco_frame(header, netlist, code, force=force), f".include {cells}", f".temp {temperature:g}",
             ".control", "set num_threads=1", f"ac lin 1 {TARGET_HZ:g} {TARGET_HZ:g}",
             "let id = (i(vforcen) - i(vforcep)) / 2",
             "print real(id) imag(id)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balance_deck(header, netlist, cells, code, temperature):
    lines = ["* balanced operating point", *dco_frame(header, netlist, code), f".include {cells}", f".temp {temperature:g}",
             ".control", "set num_threads=1", "op", "print v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# One width

class Point:
    """The measurements at one pair width."""

    def __init__(self, scale, folder):
        self.scale = scale
        self.folder = Path(folder)
        self.seconds = 0.0


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    log = spice_io.run(deck, folder)
    return log, time.time() - started


def frequency_at(header, netlist, cells, code, folder, name, force=None, supply="vdd"):
    """Oscillation frequency at a tuning index, from a short transient."""
    stop = TUNE_STOP
    output = f"{name}.txt"
    text = transient_deck(header, netlist, cells, code, stop, [], ["outp", "outn"], output, force=force, supply=supply)
    _, seconds = run_deck(text, folder, name)
    table = spice_io.read_table(folder / output, ["time", "v(outp)", "v(outn)"], min_rows=100)
    crossings = clock_edges.crossings(table["time"], table["v(outp)"] - table["v(outn)"])
    crossings = crossings[crossings > stop - 4e-9]
    if len(crossings) < 5:
        raise NoOscillation(f"{folder.name}: no steady oscillation at tuning index {code} within {stop * 1e9:.0f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), seconds


def tune(header, netlist, cells, folder, guess, slope):
    """Tuning index that brings the oscillator nearest 3.75 GHz, taking 1/f^2 as linear in the index.

    Returns (index, frequency at it, slope of 1/f^2 per index, seconds spent in ngspice).
    """
    low, high = code_range()
    seconds = 0.0
    code = int(min(high, max(low, round(guess))))
    frequency, spent = frequency_at(header, netlist, cells, code, folder, "tune0")
    seconds += spent
    tried = {code: frequency}
    for attempt in range(1, 4):
        wanted = code + (TARGET_HZ ** -2 - frequency ** -2) / slope
        following = int(min(high, max(low, round(wanted))))
        if following in tried:
            break
        code_before, frequency_before = code, frequency
        code = following
        frequency, spent = frequency_at(header, netlist, cells, code, folder, f"tune{attempt}")
        seconds += spent
        tried[code] = frequency
        if code != code_before:
            measured = (frequency ** -2 - frequency_before ** -2) / (code - code_before)
            if measured > 0:
                slope = measured
    best = min(tried, key=lambda key: abs(tried[key] - TARGET_HZ))
    return best, tried[best], slope, seconds


def phase_average(table, crossings, period, name, count=4):
    """A node's voltage at PHASES evenly spaced phases, averaged over the last cycles before the first kick."""
    time = table["time"]
    samples = []
    for start in crossings[-count:]:
        moments = start + period * np.arange(PHASES) / PHASES
        samples.append(np.interp(moments, time, table[name]))
    return np.mean(samples, axis=0)


def measure(point, header, dco, cells, code, vdd, temperature):
    """Kick transient, bias points, device noise and tank admittance at one width."""
    folder = point.folder
    netlist = folder / "dco.spice"
    netlist.write_text(dco.scaled(point.scale))
    devices = [dco.devices[name] for name in PAIR]

    # Run the kick transient
    terminals = sorted({dco.vector(node) for device in devices for node in device.nodes} - {"vdd", "vss"})
    saves = ["outp", "outn"] + [name for name in terminals if name not in ("outp", "outn")]
    period_guess = 1 / point.frequency
    kicks = kick_times(period_guess)
    stop = kicks[-1] + KICK_SPACING
    text = transient_deck(header, netlist, cells, code, stop, kicks, saves, "kicks.txt")
    _, seconds = run_deck(text, folder, "kicks")
    point.seconds += seconds
    table = spice_io.read_table(folder / "kicks.txt", ["time"] + [f"v({name})" for name in saves], min_rows=1000)
    differential = table["v(outp)"] - table["v(outn)"]
    period, kick_phase, phase_step = pn.kick_response(table["time"], differential, kicks, SETTLE, START, KICK_HALF_WIDTH)
    point.frequency = 1 / period
    point.amplitude = float(np.max(differential[table["time"] > START]))

    # Read the node sensitivities, outn's being outp's half a cycle later, and their difference
    phases = np.concatenate((kick_phase[0::2], kick_phase[1::2] + math.pi))
    values = phase_step / KICK_CHARGE
    values = np.concatenate((values[0::2], values[1::2]))
    sensitivity_p = pn.fourier_fit(phases, values, HARMONICS)
    grid = 2 * math.pi * np.arange(PHASES) / PHASES
    point.sensitivity = pn.fourier_eval(sensitivity_p, grid) - pn.fourier_eval(sensitivity_p, grid + math.pi)
    residual = values - pn.fourier_eval(sensitivity_p, phases)
    point.isf_residual = float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean(values ** 2)))
    point.kicks = (kick_phase, phase_step)

    # Take the bias points from the cycles before the first kick
    crossings = clock_edges.crossings(table["time"], differential)
    crossings = crossings[(crossings > START - 4 * period) & (crossings < kicks[0] - period)]
    voltage = {name: phase_average(table, crossings, period, f"v({name})") for name in saves}
    supplies = {"vdd": vdd, "vss": 0.0}
    biases = []
    for phase in range(PHASES):
        bias = []
        for device in devices:
            terminal = {}
            for letter, node in zip("dgsb", device.nodes):
                name = dco.vector(node)
                terminal[letter] = supplies[name] if name in supplies else float(voltage[name][phase])
            bias.append(terminal)
        biases.append(bias)
    point.biases = biases

    # Run the device noise at every bias point
    text = noise_deck(header, cells, devices, point.scale, biases, "noise")
    _, seconds = run_deck(text, folder, "noise")
    point.seconds += seconds
    white = np.zeros((len(devices), PHASES))
    flicker = np.zeros((len(devices), PHASES))
    for phase in range(PHASES):
        impedance = spice_io.read_table(folder / f"noise_{phase}_z.txt", [f"mag(v(d{index}))" for index in range(1, 5)])
        for index, device in enumerate(devices, start=1):
            kind = "nsg13_lv_nmos" if "nmos" in device.model.lower() else "nsg13_lv_pmos"
            prefix = f"onoise_n.xn{index}.{kind}"
            names = [prefix] + [f"{prefix}_{name}" for name in NOISE_PARTS]
            parts = spice_io.read_table(folder / f"noise_{phase}_{index}.txt", names)
            magnitude = float(impedance[f"mag(v(d{index}))"][0])
            if not magnitude > 0:
                raise SweepError(f"zero drain impedance for {device.name} at phase {phase}")
            squares = {name: float(parts[name][0]) ** 2 for name in names}
            thermal = squares[f"{prefix}_idid"] + squares[f"{prefix}_ididedge"]
            others = sum(squares[f"{prefix}_{name}"] for name in NOISE_PARTS)
            white[index - 1, phase] = thermal / magnitude ** 2
            flicker[index - 1, phase] = max(squares[prefix] - others, 0.0) / magnitude ** 2
    point.white, point.flicker = white, flicker

    startup(point, header, dco, cells, code, temperature)

    # Combine into phase noise at the offset
    white_part, flicker_part = pn.pair_phase_noise(OFFSET_HZ, point.sensitivity, list(white), list(flicker))
    retune = (TARGET_HZ / point.frequency) ** 2
    point.pair_noise = (white_part + flicker_part) * retune
    point.white_part, point.flicker_part = white_part * retune, flicker_part * retune
    point.tank_noise = pn.tank_phase_noise(OFFSET_HZ, point.sensitivity, point.loss, temperature) * retune
    return point


def startup(point, header, dco, cells, code, temperature):
    """The pair's negative conductance over the tank's loss at the balanced operating point.

    It is taken at the corner's temperature and at both ends of the range, and the least ratio counts.
    The loss at the corner's temperature also gives the tank's noise.
    """
    folder = point.folder
    netlist = folder / "dco.spice"
    bare = folder / "bare.spice"
    bare.write_text(dco.without_pair())
    point.startup_ratios = {}
    for celsius in sorted({temperature, *TEMPERATURE_ENDS}):
        name = f"{celsius:g}".replace("-", "m")
        log_text, seconds = run_deck(balance_deck(header, netlist, cells, code, celsius), folder, f"balance_{name}")
        point.seconds += seconds
        common = spice_io.read_values(log_text, ["v(outp)"])["v(outp)"]
        log_text, seconds = run_deck(admittance_deck(header, netlist, cells, code, common, celsius), folder, f"admittance_{name}")
        point.seconds += seconds
        whole = spice_io.read_values(log_text, ["real(id)"])["real(id)"]
        log_text, seconds = run_deck(admittance_deck(header, bare, cells, code, common, celsius), folder, f"loss_{name}")
        point.seconds += seconds
        loss = spice_io.read_values(log_text, ["real(id)"])["real(id)"]
        if not loss > 0:
            raise SweepError(f"the tank without the pair shows no loss ({loss:.3g} S) at {celsius:g} C")
        point.startup_ratios[celsius] = (loss - whole) / loss
        if celsius == temperature:
            point.loss = loss
    point.startup_ratio = min(point.startup_ratios.values())


def run_width(scale, header, dco, cells, workdir, guess, slope, vdd, temperature):
    folder = Path(workdir) / f"width_{scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    point = Point(scale, folder)
    netlist = folder / "dco.spice"
    netlist.write_text(dco.scaled(scale))
    try:
        code, frequency, slope, seconds = tune(header, netlist, cells, folder, guess, slope)
    except NoOscillation as error:
        startup(point, header, dco, cells, int(round(guess)), temperature)
        point.oscillates = False
        log(f"x{scale:g}: {error}; start-up ratio {point.startup_ratio:.2f}")
        return point
    point.oscillates = True
    point.seconds += seconds
    point.code, point.frequency, point.slope = code, frequency, slope
    point.tuned = frequency
    point.trim = trim_capacitance(code)
    log(f"x{scale:g}: tuning index {code}, bench trim {point.trim * 1e15:.0f} fF a side, {frequency / 1e9:.4f} GHz")

    # Leave out a width whose oscillation is still unsteady through the kicks, as near the start-up limit
    try:
        measure(point, header, dco, cells, code, vdd, temperature)
    except pn.ExtractionError as error:
        startup(point, header, dco, cells, code, temperature)
        point.oscillates = False
        log(f"x{scale:g}: {error}; start-up ratio {point.startup_ratio:.2f}")
        return point
    log(f"x{scale:g}: W = {dco.width * scale * 1e6:.4g} um, pair {pn.to_dbc(point.pair_noise):.2f} dBc/Hz "
        f"(white {pn.to_dbc(point.white_part):.2f}, flicker {pn.to_dbc(point.flicker_part):.2f}), "
        f"tank {pn.to_dbc(point.tank_noise):.2f}, ISF fit residual {100 * point.isf_residual:.1f} %, start-up ratio "
        f"{', '.join(f'{ratio:.2f} at {celsius:g} C' for celsius, ratio in sorted(point.startup_ratios.items()))}, ngspice {point.seconds:.0f} s wall")
    return point


def index_guess(scale, tuned, middle, slope):
    """A first tuning index for a width, extrapolated in scale from the two nearest widths already tuned."""
    if not tuned:
        return middle, slope
    nearest = sorted(tuned, key=lambda point: abs(point.scale - scale))[:2]
    if len(nearest) == 1:
        return nearest[0].code, nearest[0].slope
    (near, far) = nearest
    per_scale = (near.code - far.code) / (near.scale - far.scale)
    return near.code + per_scale * (scale - near.scale), near.slope


def scales_from(environment, default):
    """Widths of the sweep as scales of the design width, from MODEL_WIDTH_SCALES when it is set."""
    text = environment.get("MODEL_WIDTH_SCALES", "").strip()
    if not text:
        return tuple(default)
    try:
        scales = tuple(sorted({float(word) for word in text.replace(",", " ").split()}))
    except ValueError:
        raise SweepError(f"MODEL_WIDTH_SCALES must be numbers, not {text!r}") from None
    if 1.0 not in scales or any(not scale > 0 for scale in scales):
        raise SweepError("MODEL_WIDTH_SCALES must hold 1 (the design width) and positive scales only")
    return scales


def run(header, netlist, workdir, corner, vdd, temp, scales=None, **unused):
    """Width sweep at one corner; returns the bench's figures.

    Every figure is an estimate from simulated impulse sensitivity and device noise, since ngspice
    has no periodic noise analysis.
    """
    workdir = Path(workdir)
    scales = tuple(scales) if scales else scales_from(os.environ, SCALES)
    dco = Dco(Path(netlist).read_text())
    cells = workdir / "kit_cells.spice"
    cells.write_text(kit_cells_for(dco.text))
    log(f"corner {corner}: design width {dco.width * 1e6:.4g} um (NMOS), PMOS ratio {dco.ratio:.3g}, {len(scales)} widths")

    # Tune the design width first, then walk outward from it
    started, cpu_before = time.time(), os.times()
    slope = (1 / 3.42e9 ** 2 - 1 / 4.17e9 ** 2) / (31 * COARSE_UNITS + ACQ_UNITS)
    middle = (31 * COARSE_UNITS + ACQ_UNITS) / 2
    first = run_width(1.0, header, dco, cells, workdir, middle, slope, vdd, temp) if 1.0 in scales else None
    order = sorted((scale for scale in scales if scale < 1.0), reverse=True) + sorted(scale for scale in scales if scale > 1.0)
    tuned = [first] if first and first.oscillates else []
    points = [first] if first else []
    for scale in order:
        guess, slope_guess = index_guess(scale, tuned, middle, slope)
        point = run_width(scale, header, dco, cells, workdir, guess, slope_guess, vdd, temp)
        points.append(point)
        if point.oscillates:
            tuned.append(point)
    points.sort(key=lambda point: point.scale)
    silent = [point for point in points if not point.oscillates]
    points = [point for point in points if point.oscillates]
    if first is None or not first.oscillates or len(points) < 3:
        raise SweepError("fewer than three widths oscillate, or the design width does not")

    # Fit the pair's curve and find the optimum
    widths = np.array([dco.width * point.scale for point in points]) * 1e6
    noise = np.array([point.pair_noise for point in points])
    white, flicker = widthfit.fit(widths, noise)
    design = dco.width * 1e6
    design_point = first

    # Add the tail, bias and filter parts at the design width
    tail_figures, tail_parts = tail_noise.measure(header, design_point.folder / "dco.spice", cells, design_point.code,
                                                  design_point.folder, tail_noise.tail_voltage_of(design_point.biases), vdd,
                                                  design_point.tuned, design_point.frequency)
    whole = design_point.pair_noise + design_point.tank_noise + sum(tail_parts.values())
    log(f"design width: pair {pn.to_dbc(design_point.pair_noise):.2f}, tank {pn.to_dbc(design_point.tank_noise):.2f}, "
        + ", ".join(f"{name} {pn.to_dbc(value):.2f}" for name, value in tail_parts.items())
        + f" dBc/Hz; {pn.to_dbc(whole):.2f} dBc/Hz in all; tail {tail_figures['tail_ma']:.3f} mA pushes "
        f"{tail_figures['tail_push_mhz_per_ma']:.2f} MHz/mA, supply {tail_figures['supply_push_mhz_per_v']:.1f} MHz/V")
    cpu_after = os.times()
    cpu = (cpu_after.children_user - cpu_before.children_user) + (cpu_after.children_system - cpu_before.children_system)
    figures = {
        "pn_1mhz_dbc": pn.to_dbc(whole),
        "pn_oscillator_1mhz_dbc": pn.to_dbc(design_point.pair_noise + design_point.tank_noise),
        "pn_pair_1mhz_dbc": pn.to_dbc(design_point.pair_noise),
        "pn_tank_1mhz_dbc": pn.to_dbc(design_point.tank_noise),
        **tail_figures,
        "fit_error_db": widthfit.fit_error_db(widths, noise, white, flicker),
        "fit_n": white,
        "fit_r": flicker,
        "wdesign_um": design,
        "startup_design": design_point.startup_ratio,
    }
    try:
        best = widthfit.optimum(white, flicker)
    except widthfit.FitError as error:
        # Leave the optimum's figures out, so that their rows fail as missing
        log(f"{error}: wopt_um and wopt_margin_pct are not printed")
        if white > 0:
            # A curve that only rises with width has its optimum below every width that starts
            try:
                target = widthfit.startup_width(widths, [point.startup_ratio for point in points])
            except widthfit.FitError as reason:
                log(f"{reason}: width_rule_pct is not printed")
            else:
                log(f"the fitted curve rises with width, so the start-up rule sets the width: {target:.4g} um")
                figures.update({"wtarget_um": target, "width_rule_pct": widthfit.width_rule_pct(design, target)})
    else:
        figures.update({"wopt_um": best, "wopt_margin_pct": widthfit.margin_pct(best, widths)})
        try:
            target, starts = widthfit.design_target(best, widths, [point.startup_ratio for point in points])
        except widthfit.FitError as reason:
            log(f"W* = {best:.4g} um; {reason}: width_rule_pct is not printed")
        else:
            log(f"W* = {best:.4g} um ({'starts' if starts else 'fails start-up; target ' + format(target, '.4g') + ' um'})")
            figures.update({"wtarget_um": target, "width_rule_pct": widthfit.width_rule_pct(design, target)})
    log(f"N = {white:.4g}, R = {flicker:.4g}, {cpu:.0f} CPU s in ngspice, {time.time() - started:.0f} s wall")
    figures["sweep_cpu_s"] = cpu

    # List every point
    for number, point in enumerate(points, start=1):
        figures[f"pn_w{number}_dbc"] = pn.to_dbc(point.pair_noise)
        figures[f"w{number}_um"] = dco.width * point.scale * 1e6
        figures[f"startup_w{number}"] = point.startup_ratio
        figures[f"f_w{number}_ghz"] = point.frequency / 1e9
        figures[f"trim_w{number}_ff"] = point.trim * 1e15
        figures[f"isf_residual_w{number}_pct"] = 100 * point.isf_residual
    for point in silent:
        log(f"x{point.scale:g} ({dco.width * point.scale * 1e6:.4g} um) does not oscillate, start-up ratio {point.startup_ratio:.2f}; left out of the fit")
    figures["silent_widths"] = len(silent)
    record = [{"scale": point.scale, "width_um": dco.width * point.scale * 1e6, "oscillates": point.oscillates,
               "startup_ratio": point.startup_ratio, "startup_by_temperature": {f"{key:g}": value for key, value in point.startup_ratios.items()},
               **({"frequency_hz": point.frequency, "trim_f": point.trim, "pair": point.pair_noise, "white": point.white_part,
                   "flicker": point.flicker_part, "tank": point.tank_noise, "amplitude_v": point.amplitude,
                   "isf_residual": point.isf_residual} if point.oscillates else {})}
              for point in sorted(points + silent, key=lambda point: point.scale)]
    (workdir / "points.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures
