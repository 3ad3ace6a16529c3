# ----------------------------------------------------------------------------
# loop.py  linear phase-domain model of the PLL
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

# ----------------------------------------------------------------------------
# Design point
# ----------------------------------------------------------------------------

F_REF      = 250e6
ICP        = 250e-6
KVCO       = 3.5e9
N          = 30
TRIM_UNIT  = 7.5e-6
TRIM_M     = 1045
TRIM_BASE  = 12
TRIM_CODES = 32

PADE_ORDER = 6


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    """Third-order passive filter: R1-C1 and C2 at the pump node, R3-C3 to the vco."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    rscale: float = 1.0
    cscale: float = 1.0

    def values(self):
        """Scaled (R1, C1, C2, R3, C3)."""
        return (self.r1 * self.rscale, self.c1 * self.cscale, self.c2 * self.cscale,
                self.r3 * self.rscale, self.c3 * self.cscale)

    def impedance(self, s):
        """Z(s) at the pump node, loaded by the R3-C3 section."""
        r1, c1, c2, r3, c3 = self.values()
        admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
        return 1 / admittance

    def transfer(self, s):
        """H3(s) from the pump node to the vco input."""
        _, _, _, r3, c3 = self.values()
        return 1 / (1 + s * r3 * c3)


DESIGN_FILTER = Filter(r1=1.72e3, c1=73e-12, c2=1.5e-12, r3=1.5e3, c3=450e-15)


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def open_loop(s, icp, kvco_hz_per_v, n, lpf, f_ref, delay=True):
    """Phase-domain open-loop gain G(s), with the Tref/2 sampling delay.

    The negative Kvco of the ring is cancelled by the pump polarity, so the
    loop gain uses |Kvco|.
    """
    s = np.asarray(s, dtype=complex)
    gain = (icp / (2 * np.pi)) * lpf.impedance(s) * lpf.transfer(s) \
        * (2 * np.pi * abs(kvco_hz_per_v) / s) / n
    if delay:
        gain = gain * np.exp(-s / (2 * f_ref))
    return gain


def _magnitude(f, icp, kvco, n, lpf, f_ref):
    return abs(open_loop(2j * np.pi * f, icp, kvco, n, lpf, f_ref, delay=False))


def crossover_hz(icp, kvco, n, lpf, f_ref=F_REF):
    """Frequency of the first unity-gain crossing of |G| (the delay leaves |G| alone)."""
    if icp <= 0 or kvco == 0 or n <= 0:
        raise ValueError(f"loop gain is zero or negative (icp {icp}, kvco {kvco}, n {n})")

    # coarse log grid
    grid = np.logspace(0, 12, 1201)
    excess = np.log(_magnitude(grid, icp, abs(kvco), n, lpf, f_ref))
    falling = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if falling.size == 0:
        raise ValueError("open-loop gain never crosses unity between 1 Hz and 1 THz")

    # brentq refinement on log frequency
    k = int(falling[0])
    exponent = brentq(
        lambda x: math.log(_magnitude(10.0 ** x, icp, abs(kvco), n, lpf, f_ref)),
        math.log10(grid[k]), math.log10(grid[k + 1]), xtol=1e-12)
    return 10.0 ** exponent


def open_loop_phase_deg(f, lpf, f_ref, delay=True):
    """Unwrapped phase of G at f, in degrees.

    Taken term by term (two integrators, filter, R3-C3, delay) to avoid the
    wrap of a plain angle once the delay passes -180 degrees.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    phase = -90 + np.degrees(np.angle(lpf.impedance(s))) \
        + np.degrees(np.angle(lpf.transfer(s)))
    if delay:
        phase = phase - 360 * np.asarray(f) / (2 * f_ref)
    return phase


def phase_margin_deg(icp, kvco, n, lpf, f_ref=F_REF, delay=True):
    """180 degrees plus the open-loop phase at crossover."""
    fc = crossover_hz(icp, kvco, n, lpf, f_ref)
    return float(180 + open_loop_phase_deg(fc, lpf, f_ref, delay))


# ----------------------------------------------------------------------------
# Phase-step response
# ----------------------------------------------------------------------------

def _error_transfer(icp, kvco, n, lpf, f_ref, delay, pade_order):
    """E(s) = 1/(1 + G(s)) in time normalised to Tref.

    G(s) = (Icp |Kvco| / N) (1 + s R1 C1) / (s^2 D(s)) with
    D(s) = C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1),
    since the (1 + s R3 C3) of the filter cancels against H3.
    """
    r1, c1, c2, r3, c3 = lpf.values()
    tau1 = r1 * c1 * f_ref
    tau3 = r3 * c3 * f_ref
    lead = np.array([tau1, 1.0])
    lag3 = np.array([tau3, 1.0])

    # time normalised to Tref, so s stands for s Tref and Icp Kvco / N becomes per Tref
    d = np.polyadd(np.polyadd(c2 * np.polymul(lead, lag3), c1 * lag3), c3 * lead)
    numerator = icp * abs(kvco) / n / f_ref * lead
    denominator = f_ref * np.polymul([1.0, 0.0, 0.0], d)
    gain = control.tf(numerator, denominator)
    if delay:
        pade_num, pade_den = control.pade(0.5, pade_order)
        gain = gain * control.tf(pade_num, pade_den)
    return control.feedback(1, gain)


def phase_step_response(icp, kvco, n, lpf, f_ref, step_s, t, delay=True,
                        pade_order=PADE_ORDER):
    """Phase error at the detector after a reference phase step, in seconds.

    A positive step_s advances the reference edges, so the feedback lags
    and the error starts at +step_s. The Tref/2 sampling delay is a Pade
    approximant of order pade_order. t is in seconds after the step.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise ValueError("times must be a non-empty finite vector")
    if np.any(t < 0):
        raise ValueError("times must not precede the step")
    if pade_order < 4:
        raise ValueError(f"Pade order {pade_order} is too low, use 4 or more")

    # uniform grid in reference periods, 50 points a period
    error = _error_transfer(icp, kvco, n, lpf, f_ref, delay, pade_order)
    periods = max(float(np.max(t)) * f_ref, 1.0)
    grid = np.linspace(0, periods, int(math.ceil(periods * 50)) + 1)
    response = control.step_response(error, grid).outputs
    return step_s * np.interp(t * f_ref, grid, response)


def offset_response(icp, kvco, n, lpf, f_ref, step_s, offset, t, delay=True,
                    pade_order=PADE_ORDER):
    """Phase error after a reference phase step with the ring off frequency.

    The ring runs at (1 + offset) times the target when vctrl sits at its
    preset, so the feedback edges drift early by offset seconds a second
    until the loop has moved vctrl. That ramp's error is the running
    integral of the step response. t is in seconds after the step.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise ValueError("times must be a non-empty finite vector")
    if np.any(t < 0):
        raise ValueError("times must not precede the step")
    if not math.isfinite(offset):
        raise ValueError(f"frequency offset {offset} is not finite")

    # step response and its running integral on one grid of periods
    periods = max(float(np.max(t)) * f_ref, 1.0)
    grid = np.linspace(0, periods, int(math.ceil(periods * 50)) + 1)
    unit = phase_step_response(icp, kvco, n, lpf, f_ref, 1.0, grid / f_ref, delay, pade_order)
    integral = np.concatenate(([0.0], np.cumsum((unit[1:] + unit[:-1]) / 2 * np.diff(grid))))
    response = step_s * unit - offset * integral / f_ref
    return np.interp(t * f_ref, grid, response)


# ----------------------------------------------------------------------------
# Pump-current trim
# ----------------------------------------------------------------------------

def icp_for_gain(kvco, n, target_gain):
    """Pump current that sets Icp |Kvco| / N to target_gain."""
    if kvco == 0 or n <= 0 or target_gain <= 0:
        raise ValueError(f"no current sets gain {target_gain} at kvco {kvco}, n {n}")
    return target_gain * n / abs(kvco)


def trim_code(kvco, n, target_gain=ICP * KVCO / N, unit=TRIM_UNIT):
    """Trim code for Icp = unit (TRIM_BASE + code), and whether it was clamped."""
    code = round(icp_for_gain(kvco, n, target_gain) / unit) - TRIM_BASE
    clamped = min(max(code, 0), TRIM_CODES - 1)
    return clamped, clamped != code
