"""Phase-domain DCO, divider and TDC"""

from dataclasses import dataclass, field, replace

import numpy as np

F_REF = 125e6
T_REF = 1 / F_REF
N_DIV = 30
F_TARGET = N_DIV * F_REF

COARSE_MID, ACQ_MID, FINE_MID = 16, 24, 64
COARSE_CODES, ACQ_UNITS, FINE_CODES = 32, 48, 128
STAGES = 20


@dataclass
class Corner:
    """One corner's DCO and TDC, in the loop's own units (Hz, seconds, degrees C)."""

    name: str = "typ"
    f_mid: float = 3.80e9          # at coarse 16, acquisition 24, tracking 64, at temp0
    k_coarse: float = -24e6        # Hz per coarse code at mid codes
    k_acq: float = -3.0e6          # Hz per acquisition unit
    k_fine: float = -0.3e6         # Hz per tracking code
    fine_carry: float = 0.0        # extra step from code 63 to 64, in tracking steps
    acq_sigma: float = 0.0         # unit-to-unit spread of the acquisition bank, share of a unit
    drift: float = -150e3          # Hz per degree at fixed codes
    temp0: float = 25.0
    tdc_step: float = 9e-12
    tdc_offset: float = 0.0        # divider-minus-reference time that reads as zero
    release_delay: float = 0.9e-9  # first divider edge after the release edge
    pn_1mhz_dbc: float = -116.0    # DCO phase noise at 1 MHz, white FM
    ref_floor_dbc: float = -150.0  # reference phase-noise floor
    tdc_noise: float = 0.0         # rms input-referred TDC noise per conversion
    tdc_points: tuple = ()         # measured transfer: ascending inputs (s) and signed codes, count + 1/2
    start_time: float = 0.0        # from power-up until the DCO runs, inf for one that never starts
    start_error: float = 0.0       # relative frequency error when it starts
    start_tau: float = 60e-9       # settling time constant of that error
    seed: int = 1
    extra: dict = field(default_factory=dict)

    def with_(self, **changes):
        return replace(self, **changes)


@dataclass
class Reading:
    """One conversion as the logic sees it."""

    therm: int      # 20-bit thermometer word, bit k set when stage k fired
    sign: int       # 1 when the divider edge came after the reference edge (DCO late)
    done: int       # 0 when the conversion was still running at the capture edge
    error: float    # the true divider-minus-reference time, for the bench's own checks


class Dco:
    """LC tank frequency from the bank capacitance, f = f_mid / sqrt(C / C_mid)."""

    def __init__(self, corner):
        self.corner = corner
        # Capacitance per code as a share of the mid tank, from df/dC = -f/(2C)
        self.u_coarse = -2 * corner.k_coarse / corner.f_mid
        self.u_fine = -2 * corner.k_fine / corner.f_mid
        rng = np.random.default_rng(corner.seed)
        unit = -2 * corner.k_acq / corner.f_mid
        self.u_acq = unit * (1 + corner.acq_sigma * rng.standard_normal(ACQ_UNITS))
        self.acq_mid = float(np.sum(self.u_acq[:ACQ_MID]))

    def frequency(self, coarse, acq, fine, temp=None):
        """acq is the number of acquisition units on; units turn on from unit 0 up."""
        c = self.corner
        carry = c.fine_carry * self.u_fine * (1 if fine >= FINE_MID else 0)
        x = (1 + self.u_coarse * (coarse - COARSE_MID) + (float(np.sum(self.u_acq[:acq])) - self.acq_mid)
             + self.u_fine * (fine - FINE_MID) + carry - c.fine_carry * self.u_fine)
        f = c.f_mid / np.sqrt(x)
        if temp is not None:
            f += c.drift * (temp - c.temp0)
        return f


class Tdc:
    """Vernier converter behind a PFD: mid-rise code, saturated beyond full scale."""

    def __init__(self, corner):
        self.step = corner.tdc_step
        self.offset = corner.tdc_offset
        self.noise = corner.tdc_noise

    def convert(self, error, rng=None):
        x = error - self.offset
        if self.noise and rng is not None:
            x += self.noise * rng.standard_normal()
        count = int(min(np.floor(abs(x) / self.step), STAGES))
        done = int(abs(x) < STAGES * self.step)
        therm = (1 << count) - 1 if done else (1 << STAGES) - 1
        return Reading(therm=therm, sign=int(x > 0), done=done, error=error)


class Plant:
    """DCO, divider and TDC, advanced one reference cycle at a time.

    The divider edge of cycle k is paired with the reference edge of cycle k since release,
    as the PFD pairs them, so a frequency error accumulates into a growing phase error.
    """

    def __init__(self, corner, noise=True):
        self.corner = corner
        self.dco = Dco(corner)
        self.tdc = Tdc(corner)
        self.rng = np.random.default_rng(corner.seed + 1000)
        self.noise = noise
        # White-FM jitter accumulated over one reference period, from L(1 MHz)
        c_fm = 10 ** (corner.pn_1mhz_dbc / 10) * (1e6) ** 2 / F_TARGET ** 2
        self.sigma_dco = np.sqrt(c_fm * T_REF)
        # White reference phase noise, per edge, folded to f_ref / 2
        self.sigma_ref = np.sqrt(2 * 10 ** (corner.ref_floor_dbc / 10) * F_REF / 2) / (2 * np.pi * F_REF)
        self.released = False
        self.error = 0.0
        self.ref_jitter = 0.0
        self.time = 0.0
        self.running = corner.start_time <= 0

    def hold(self):
        self.released = False

    def release(self):
        """The divider leaves reset on this reference edge."""
        self.released = True
        self.error = self.corner.release_delay
        self.ref_jitter = 0.0

    def frequency(self, coarse, acq, fine, temp=None):
        return self.dco.frequency(coarse, acq, fine, temp)

    def advance(self, coarse, acq, fine, temp=None):
        """Run one reference period at these codes and return the next edge's conversion."""
        if not self.released:
            return Reading(therm=(1 << STAGES) - 1, sign=0, done=0, error=np.nan)

        # Hold the PFD while the DCO has not started
        # The reference edge sets up and no divider edge resets it, so the reference wins the sign
        # latch and the conversion never ends. The first divider edge then comes at a random
        # point of the cycle.
        if not self.running:
            if self.time < self.corner.start_time:
                return Reading(therm=(1 << STAGES) - 1, sign=1, done=0, error=np.nan)
            self.running = True
            self.error = self.rng.uniform(0, T_REF)

        f = self.dco.frequency(coarse, acq, fine, temp)
        if self.corner.start_error:
            f *= 1 + self.corner.start_error * np.exp(-(self.time - self.corner.start_time) / self.corner.start_tau)
        self.error += N_DIV / f - T_REF
        if self.noise:
            self.error += self.sigma_dco * self.rng.standard_normal()
            jitter = self.sigma_ref * self.rng.standard_normal()
            self.error += self.ref_jitter - jitter
            self.ref_jitter = jitter
        return self.tdc.convert(self.error, self.rng if self.noise else None)

    def first(self):
        """The conversion of the release edge itself."""
        return self.tdc.convert(self.error, None)
