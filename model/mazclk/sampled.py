# ----------------------------------------------------------------------------
# sampled.py  charge-pump loop taken pulse by pulse
# ----------------------------------------------------------------------------
"""Phase-step response of the loop with the detector's pulses one by one.

Between detector edges the filter and the ring phase obey linear equations,
so the state is carried exactly by a matrix exponential, and each feedback
edge is found by a root search. The pump runs from the reference edge to the
feedback edge (or the reverse), as a tristate detector drives it. This is
the sampled loop that the behavioural deck simulates; the linear model's
Tref/2 delay approximates the same sampling.
"""

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


def _matrix(icp_signed, kvco, n, lpf, f_ref, offset=0.0):
    """State [v_pump, v_top, vctrl, ring cycles, 1], vctrl about the lock point.

    At the lock point the ring runs at (1 + offset) times N fref.
    """
    r1, c1, c2, r3, c3 = lpf.values()
    a = np.zeros((5, 5))
    a[0, 0] = -1 / (r1 * c2) - 1 / (r3 * c2)
    a[0, 1] = 1 / (r1 * c2)
    a[0, 2] = 1 / (r3 * c2)
    a[0, 4] = icp_signed / c2
    a[1, 0] = 1 / (r1 * c1)
    a[1, 1] = -1 / (r1 * c1)
    a[2, 0] = 1 / (r3 * c3)
    a[2, 2] = -1 / (r3 * c3)
    # Kvco is negative: a higher vctrl is a slower ring
    a[3, 2] = -abs(kvco)
    a[3, 4] = n * f_ref * (1 + offset)
    return a


def _curve(charge_curve, icp):
    """Offsets (s) and charges (C) of a measured charge curve, checked."""
    offsets = np.asarray([point[0] for point in charge_curve], dtype=float)
    charges = np.asarray([point[1] for point in charge_curve], dtype=float)
    if offsets.size < 3 or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("a charge curve needs at least three finite points")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the charge curve's offsets must rise")
    if not offsets[0] < 0 < offsets[-1]:
        raise ValueError("the charge curve must span both signs of the offset")
    slope = (charges[-1] - charges[0]) / (offsets[-1] - offsets[0])
    if not (slope < 0 and 0.3 < -slope / icp < 3):
        raise ValueError(f"the charge curve's slope {slope:.4g} A does not go with a pump current of {icp:.4g} A")
    return offsets, charges


def phase_step_errors(icp, kvco, n, lpf, f_ref, step_s, cycles, offset=0.0, offset_charge=0.0,
                      charge_curve=None):
    """Feedback edge less reference edge for `cycles` cycles after a phase step.

    A positive step_s makes the feedback lag, as in loop.phase_step_response.
    UP (reference first) sinks icp and DN sources it. offset is the ring's
    frequency offset at the lock point, as a fraction of N fref.
    offset_charge is the charge that the detector and pump put into the
    filter in a cycle with no phase error (positive raises vctrl); it enters
    C2 at each reference edge, so the loop settles where the pulses cancel it.

    charge_curve, a list of (phase error in s, charge in C) from the charge
    deck, replaces both the pump current's linear charge and offset_charge:
    the pulse runs at icp, and the rest of the cycle's charge, as the curve
    gives it at that cycle's error, enters C2 when the pulse ends.
    """
    for value, name in ((icp, "icp"), (kvco, "kvco"), (f_ref, "f_ref")):
        if not (math.isfinite(value) and value != 0):
            raise ValueError(f"{name} must be finite and non-zero, got {value}")
    if icp < 0:
        raise ValueError(f"pump current must be positive, got {icp}")
    if not (math.isfinite(offset) and abs(offset) < 0.05):
        raise ValueError(f"frequency offset {offset} is not finite or over 5%")
    if not (math.isfinite(offset_charge) and abs(offset_charge) < icp * 0.25 / f_ref):
        raise ValueError(f"offset charge {offset_charge} C is not finite or over a quarter period of pump current")
    if n <= 0 or cycles < 1:
        raise ValueError(f"n {n} and cycles {cycles} must be positive")
    period = 1 / f_ref
    if not abs(step_s) < period / 2:
        raise ValueError(f"step {step_s} s is not within half a reference period")

    if charge_curve is not None and offset_charge:
        raise ValueError("a charge curve already holds the offset charge")
    curve = _curve(charge_curve, icp) if charge_curve is not None else None
    c2 = lpf.values()[2]
    kick = offset_charge / c2
    idle = _matrix(0.0, kvco, n, lpf, f_ref, offset)
    sink = _matrix(-icp, kvco, n, lpf, f_ref, offset)
    source = _matrix(icp, kvco, n, lpf, f_ref, offset)

    def advance(matrix, state, dt):
        return expm(matrix * dt) @ state

    def edge_after(matrix, state, target, horizon):
        """Time from now at which the ring reaches target cycles, or None."""
        if advance(matrix, state, horizon)[3] < target:
            return None
        return brentq(lambda dt: advance(matrix, state, dt)[3] - target, 0.0, horizon,
                      xtol=1e-18, rtol=1e-14)

    # the first feedback edge falls step_s after the first reference edge
    now = min(0.0, step_s)
    state = np.array([0.0, 0.0, 0.0, n - n * f_ref * (1 + offset) * (step_s - now), 1.0])
    errors = []
    for cycle in range(cycles):
        ref = cycle * period
        target = n * (cycle + 1)
        early = edge_after(idle, state, target, ref - now) if ref > now or state[3] >= target else None
        if early is not None:
            # feedback first: DN from the feedback edge to the reference edge
            state = advance(idle, state, early)
            errors.append(now + early - ref)
            state = advance(source, state, ref - now - early)
            state[0] += kick
            now = ref
        else:
            state = advance(idle, state, ref - now)
            state[0] += kick
            late = edge_after(sink, state, target, period / 2)
            if late is None:
                raise ValueError(f"cycle {cycle}: no feedback edge within half a period")
            state = advance(sink, state, late)
            errors.append(late)
            now = ref + late
        if curve is not None:
            # the pulse carried -icp times the error; the curve says the rest
            error = errors[-1]
            state[0] += (np.interp(error, *curve) + icp * error) / c2
    return np.array(errors)


def equivalent_current(charge_curve, icp, kvco, n, lpf, f_ref, step_s, cycles, offset=0.0):
    """Constant pump current whose phase-step response is nearest the curve's.

    The response of the loop on the measured charge curve is computed first,
    and the constant current that, with the curve's charge at zero error,
    gives the least RMS difference from it over the same cycles is returned,
    so that a model with a linear pump can stand in for the curve.
    """
    from scipy.optimize import minimize_scalar

    offsets, charges = _curve(charge_curve, icp)
    reference = phase_step_errors(icp, kvco, n, lpf, f_ref, step_s, cycles, offset, charge_curve=charge_curve)
    zero = float(np.interp(0.0, offsets, charges))

    def distance(current):
        trial = phase_step_errors(current, kvco, n, lpf, f_ref, step_s, cycles, offset, offset_charge=zero)
        return float(np.sqrt(np.mean((trial - reference) ** 2)))

    found = minimize_scalar(distance, bounds=(0.5 * icp, 2.0 * icp), method="bounded",
                            options={"xatol": 1e-3 * icp})
    if not found.success:
        raise ValueError("no equivalent pump current was found")
    return float(found.x)
