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


def phase_step_errors(icp, kvco, n, lpf, f_ref, step_s, cycles, offset=0.0, offset_charge=0.0):
    """Feedback edge less reference edge for `cycles` cycles after a phase step.

    A positive step_s makes the feedback lag, as in loop.phase_step_response.
    UP (reference first) sinks icp and DN sources it. offset is the ring's
    frequency offset at the lock point, as a fraction of N fref.
    offset_charge is the charge that the detector and pump put into the
    filter in a cycle with no phase error (positive raises vctrl); it enters
    C2 at each reference edge, so the loop settles where the pulses cancel it.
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

    kick = offset_charge / lpf.values()[2]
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
    return np.array(errors)
