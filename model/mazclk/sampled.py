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


# ----------------------------------------------------------------------------
# Channel write
# ----------------------------------------------------------------------------

class Tuning:
    """Ring frequency of one band against vctrl, linear between table points.

    The table is the one the behavioural deck evaluates, and vctrl is held at
    its ends, as the deck clamps it to the pump's rails.
    """

    def __init__(self, volts, hertz):
        self.volts = np.asarray(volts, dtype=float)
        self.hertz = np.asarray(hertz, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 2 or self.volts.shape != self.hertz.shape:
            raise ValueError("a tuning table needs at least two points of vctrl and frequency")
        if not (np.all(np.isfinite(self.volts)) and np.all(np.isfinite(self.hertz))):
            raise ValueError("a tuning table holds a value that is not finite")
        if np.any(np.diff(self.volts) <= 0):
            raise ValueError("the tuning table's vctrl must rise")
        if np.any(self.hertz <= 0) or np.any(np.diff(self.hertz) > 0):
            raise ValueError("the tuning table's frequency must be positive and must not rise with vctrl")

    def frequency(self, vctrl):
        return float(np.interp(vctrl, self.volts, self.hertz))

    def slope(self, vctrl):
        """Slope (Hz/V) of the segment that holds vctrl, zero beyond the ends."""
        if vctrl <= self.volts[0] or vctrl >= self.volts[-1]:
            return 0.0
        index = int(np.searchsorted(self.volts, vctrl, side="right")) - 1
        return float((self.hertz[index + 1] - self.hertz[index]) / (self.volts[index + 1] - self.volts[index]))

    def vctrl(self, frequency):
        """vctrl at which the band runs at frequency; a ValueError outside the table."""
        hertz = self.hertz[::-1]
        if not hertz[0] < frequency < hertz[-1]:
            raise ValueError(f"{frequency / 1e9:.6g} GHz lies outside the band's {hertz[0] / 1e9:.6g} "
                             f"to {hertz[-1] / 1e9:.6g} GHz")
        return float(np.interp(frequency, hertz, self.volts[::-1]))


class _Modes:
    """The filter in its eigenmodes, so that a stretch at constant pump current
    is carried in closed form: one mode holds the total charge and the other
    two decay. The filter's matrix is similar to a symmetric one, so its
    eigenvalues are real."""

    def __init__(self, lpf):
        r1, c1, c2, r3, c3 = lpf.values()
        matrix = np.array([[-1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2)],
                           [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                           [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
        rates, vectors = np.linalg.eig(matrix)
        rates, vectors = rates.real, vectors.real
        order = np.argsort(np.abs(rates))
        rates, vectors = rates[order], vectors[:, order]
        if not (abs(rates[0]) < 1e-6 * abs(rates[1]) and rates[1] < 0 and rates[2] < 0):
            raise ValueError(f"the filter's modes {rates} are not one integrator and two decays")
        self.rates = [0.0, float(rates[1]), float(rates[2])]
        self.vectors = vectors
        inverse = np.linalg.inv(vectors)
        self.inverse = inverse
        self.drive = [float(value) / c2 for value in inverse[:, 0]]
        self.row = [float(value) for value in vectors[2]]

    def modes(self, volts):
        return [float(value) for value in self.inverse @ np.asarray(volts, dtype=float)]

    def kick(self, modes, charge_volts):
        return [mode + float(value) * charge_volts for mode, value in zip(modes, self.inverse[:, 0])]

    def advance(self, modes, current, dt):
        moved = [modes[0] + self.drive[0] * current * dt]
        for index in (1, 2):
            rate = self.rates[index]
            rest = -self.drive[index] * current / rate
            moved.append(rest + (modes[index] - rest) * math.exp(rate * dt))
        return moved

    def vctrl(self, modes):
        return sum(weight * mode for weight, mode in zip(self.row, modes))

    def vctrl_integral(self, modes, current, dt):
        """Integral of vctrl over the next dt seconds."""
        total = self.row[0] * (modes[0] * dt + self.drive[0] * current * dt * dt / 2)
        for index in (1, 2):
            rate = self.rates[index]
            rest = -self.drive[index] * current / rate
            total += self.row[index] * (rest * dt + (modes[index] - rest) * math.expm1(rate * dt) / rate)
        return total


def _stretch(modes, filter_modes, tuning, current):
    """Ring cycles gained over dt, with the ring linear about the stretch's first vctrl."""
    start = filter_modes.vctrl(modes)
    slope = tuning.slope(start)
    base = tuning.frequency(start) - slope * start

    def cycles(dt):
        return base * dt + slope * filter_modes.vctrl_integral(modes, current, dt)

    def rate(dt):
        return base + slope * filter_modes.vctrl(filter_modes.advance(modes, current, dt))

    return cycles, rate


def _edge(cycles, rate, needed, horizon):
    """Time within horizon at which the ring gains `needed` cycles, or None."""
    if horizon <= 0 or cycles(horizon) < needed:
        return None
    low, high = 0.0, horizon
    dt = min(max(needed / rate(0.0), 0.0), horizon)
    for _ in range(60):
        miss = cycles(dt) - needed
        if abs(miss) < 1e-9:
            return dt
        if miss < 0:
            low = dt
        else:
            high = dt
        slope = rate(dt)
        guess = dt - miss / slope if slope > 0 else -1.0
        dt = guess if low < guess < high else (low + high) / 2
    raise ValueError("the feedback edge search did not converge")


def write_edges(tuning, n_before, n_after, icp_before, icp_after, lpf, f_ref, before, after,
                trim_delay, offset_charge=0.0):
    """Reference and feedback edges around a channel write, pulse by pulse.

    The loop starts in lock at n_before (every filter node at the lock vctrl
    of the tuning table, edges aligned) and runs `before` cycles. The edge
    pair numbered `before` ends the last period at n_before; every later
    period counts n_after. The pump runs at icp_before until the pair
    numbered before + trim_delay, from which the new trim code's icp_after
    drives it. The ring follows the tuning table, taken linear about vctrl
    over each stretch between detector edges, and offset_charge enters C2 at
    every reference edge, as in phase_step_errors.

    Returns (reference edges, feedback edges, time of the pair numbered before).
    """
    for value, name in ((icp_before, "icp_before"), (icp_after, "icp_after"), (f_ref, "f_ref")):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, got {value}")
    for value, name in ((n_before, "n_before"), (n_after, "n_after"), (before, "before"), (after, "after"),
                        (trim_delay, "trim_delay")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"{name} must be a whole number, got {value!r}")
    if n_before < 1 or n_after < 1 or after < 1:
        raise ValueError("divide ratios and the cycles after the write must be positive")
    if not (math.isfinite(offset_charge) and abs(offset_charge) < min(icp_before, icp_after) * 0.25 / f_ref):
        raise ValueError(f"offset charge {offset_charge} C is not finite or over a quarter period of pump current")

    period = 1 / f_ref
    kick = offset_charge / lpf.values()[2]
    filter_modes = _Modes(lpf)
    start = tuning.vctrl(n_before * f_ref)
    low, high = tuning.volts[0], tuning.volts[-1]
    modes = filter_modes.modes([start, start, start])
    ref_edges = [0.0]
    fb_edges = [0.0]
    now = 0.0
    gained = 0.0
    for cycle in range(1, before + after + 1):
        ref = cycle * period
        # ring cycles still needed for this feedback edge, counted from now
        needed = (n_before if cycle <= before else n_after) - gained
        icp = icp_before if cycle < before + trim_delay else icp_after
        cycles, rate = _stretch(modes, filter_modes, tuning, 0.0)
        early = _edge(cycles, rate, needed, ref - now)
        if early is not None:
            # feedback first: DN sources from the feedback edge to the reference edge
            modes = filter_modes.advance(modes, 0.0, early)
            fb = now + early
            if ref - fb >= period / 2:
                raise ValueError(f"cycle {cycle}: the feedback edge leads by half a period or more")
            cycles, _ = _stretch(modes, filter_modes, tuning, icp)
            gained = cycles(ref - fb)
            modes = filter_modes.advance(modes, icp, ref - fb)
            modes = filter_modes.kick(modes, kick)
            now = ref
        else:
            needed -= cycles(ref - now)
            modes = filter_modes.advance(modes, 0.0, ref - now)
            modes = filter_modes.kick(modes, kick)
            cycles, rate = _stretch(modes, filter_modes, tuning, -icp)
            late = _edge(cycles, rate, needed, period / 2)
            if late is None:
                raise ValueError(f"cycle {cycle}: no feedback edge within half a period")
            modes = filter_modes.advance(modes, -icp, late)
            fb = ref + late
            now = fb
            gained = 0.0
        vctrl = filter_modes.vctrl(modes)
        if not low <= vctrl <= high:
            raise ValueError(f"cycle {cycle}: vctrl {vctrl:.4f} V left the table's {low:.4f} to {high:.4f} V")
        ref_edges.append(ref)
        fb_edges.append(fb)
    return np.array(ref_edges), np.array(fb_edges), before * period
