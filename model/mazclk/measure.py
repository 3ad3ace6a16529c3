# ----------------------------------------------------------------------------
# measure.py  edge, phase-error, spur and band figures
# ----------------------------------------------------------------------------

import math
import os

import numpy as np

MIN_POINTS = 4
MIN_SPUR_PERIODS = 4


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite_vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _sorted_edges(values, name):
    array = _finite_vector(values, name)
    if array.size and np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return array


# ----------------------------------------------------------------------------
# Edges and phase error
# ----------------------------------------------------------------------------

def edges(time, volts, level, direction="rise"):
    """Crossing times of `level`, linearly interpolated between samples."""
    time = _finite_vector(time, "time")
    volts = _finite_vector(volts, "volts")
    if time.size != volts.size:
        raise ValueError(f"time has {time.size} points but volts has {volts.size}")
    if time.size < MIN_POINTS:
        raise ValueError(f"waveform has {time.size} points, at least {MIN_POINTS} are needed")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")

    before, after = volts[:-1], volts[1:]
    if direction == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    if index.size == 0:
        raise ValueError(f"no {direction} crossing of {level:g} V in the waveform "
                         f"(range {volts.min():g} to {volts.max():g} V)")

    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_error(ref_edges, fb_edges):
    """Feedback edge time less its reference edge time, one pair a cycle.

    Returns (ref_times, errors). An error is positive when fb lags ref.
    Feedback edges more than half a period outside the reference record
    are dropped, and every other one must pair with consecutive reference
    edges within half a period.
    """
    ref = _sorted_edges(ref_edges, "reference edges")
    fb = _sorted_edges(fb_edges, "feedback edges")
    if ref.size < 2:
        raise ValueError(f"{ref.size} reference edges, at least 2 are needed")
    if fb.size == 0:
        raise ValueError("no feedback edges")

    period = float(np.median(np.diff(ref)))
    half = period / 2
    fb = fb[(fb >= ref[0] - half) & (fb < ref[-1] + half)]
    if fb.size == 0:
        raise ValueError("no feedback edge lies within the reference record")

    first = int(np.argmin(np.abs(ref - fb[0])))
    count = min(fb.size, ref.size - first)
    if count < fb.size:
        raise ValueError(f"{fb.size - count} feedback edges have no reference edge to pair with")
    paired = ref[first:first + count]
    errors = fb - paired

    # A missing or extra edge shifts every later pair by a whole period.
    bad = np.nonzero(np.abs(errors) >= half)[0]
    if bad.size:
        k = int(bad[0])
        raise ValueError(f"feedback edge at {fb[k]:.6g} s is {errors[k]:.3g} s from its "
                         f"reference edge, more than half a period ({half:.3g} s)")
    return paired, errors


def _last_errors(errors, last):
    values = _finite_vector(errors, "phase errors")
    if last < 1:
        raise ValueError(f"last must be at least 1, got {last}")
    if values.size < last:
        raise ValueError(f"{values.size} phase errors given, the last {last} are needed")
    return values[-last:]


def static_phase_error(errors, last=25):
    """Signed mean of the last `last` phase errors."""
    return float(np.mean(_last_errors(errors, last)))


def lock_error(errors, last=25):
    """Worst absolute phase error over the last `last` cycles."""
    return float(np.max(np.abs(_last_errors(errors, last))))


def count_window(edges, start, stop):
    """Number of edges in [start, stop)."""
    values = _sorted_edges(edges, "edges")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}) is empty or not finite")
    return int(np.count_nonzero((values >= start) & (values < stop)))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(out_edges, f_ref):
    """Reference spur in dBc from the phase modulation of output edges.

    The window starts at the first edge and holds a whole number of
    reference periods. The best-fit line through the edge times is the
    mean period, and the residual is the phase.
    """
    times = _sorted_edges(out_edges, "output edges")
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"reference frequency must be positive, got {f_ref}")
    if times.size < 2:
        raise ValueError(f"{times.size} output edges, too few for a spur")

    # window of whole reference periods
    period = (times[-1] - times[0]) / (times.size - 1)
    periods = math.floor((times[-1] - times[0]) * f_ref * (1 + 1e-9))
    if periods < MIN_SPUR_PERIODS:
        raise ValueError(f"output edges span {periods} reference periods, "
                         f"at least {MIN_SPUR_PERIODS} are needed")
    window = times[:min(times.size, round(periods / (f_ref * period)))]

    # A missing or doubled edge would read as a huge spur, so refuse it.
    intervals = np.diff(window)
    typical = np.median(intervals)
    if np.any(intervals < 0.5 * typical) or np.any(intervals > 1.5 * typical):
        raise ValueError("output edge intervals are irregular (a missing or extra edge)")

    # residual phase
    index = np.arange(window.size)
    slope, intercept = np.polyfit(index, window, 1)
    phase = 2 * np.pi * (window - (slope * index + intercept)) / slope

    # component at the reference frequency
    beta = abs(2 / window.size * np.sum(phase * np.exp(-2j * np.pi * f_ref * window)))
    if beta == 0:
        return float("-inf")
    return float(20 * np.log10(beta / 2))


# ----------------------------------------------------------------------------
# Pump and oscillator bench figures
# ----------------------------------------------------------------------------

def pump_mismatch(vctrl, i_up, i_dn, low=0.20, high=0.45):
    """Worst |Iup - Idn| over their mean, in percent, for low <= vctrl <= high."""
    vctrl = _finite_vector(vctrl, "vctrl")
    i_up = _finite_vector(i_up, "up current")
    i_dn = _finite_vector(i_dn, "down current")
    if not (vctrl.size == i_up.size == i_dn.size):
        raise ValueError(f"sweep lengths differ: vctrl {vctrl.size}, "
                         f"up {i_up.size}, down {i_dn.size}")
    if vctrl.size < 2:
        raise ValueError("sweep has fewer than 2 points")
    if not low < high:
        raise ValueError(f"range {low} to {high} V is empty")

    order = np.argsort(vctrl)
    vctrl, i_up, i_dn = vctrl[order], i_up[order], i_dn[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl repeats a value")
    if vctrl[0] > low or vctrl[-1] < high:
        raise ValueError(f"sweep covers {vctrl[0]:g} to {vctrl[-1]:g} V, "
                         f"not {low:g} to {high:g} V")

    # range ends interpolated, inner points as simulated
    inside = (vctrl > low) & (vctrl < high)
    up = np.concatenate(([np.interp(low, vctrl, i_up)], i_up[inside],
                         [np.interp(high, vctrl, i_up)]))
    dn = np.concatenate(([np.interp(low, vctrl, i_dn)], i_dn[inside],
                         [np.interp(high, vctrl, i_dn)]))

    positive = np.all(up > 0) and np.all(dn > 0)
    negative = np.all(up < 0) and np.all(dn < 0)
    if not (positive or negative):
        raise ValueError("up and down currents do not share one sign over the range")
    up, dn = np.abs(up), np.abs(dn)
    return float(np.max(np.abs(up - dn) / ((up + dn) / 2)) * 100)


def band_overlap(f_at_045, f_at_020):
    """Least overlap of adjacent bands over the narrower width.

    f_at_045 and f_at_020 are the frequencies of codes 0 to 15 at
    vctrl = 0.45 V (band bottom) and 0.20 V (band top). A higher code is
    a lower band, so the overlap of k and k+1 is f020[k+1] - f045[k].
    """
    bottom = _finite_vector(f_at_045, "frequencies at 0.45 V")
    top = _finite_vector(f_at_020, "frequencies at 0.20 V")
    if bottom.size != top.size:
        raise ValueError(f"{bottom.size} bands at 0.45 V but {top.size} at 0.20 V")
    if bottom.size < 2:
        raise ValueError("at least 2 bands are needed for an overlap")

    width = top - bottom
    inverted = np.nonzero(width <= 0)[0]
    if inverted.size:
        raise ValueError(f"band {int(inverted[0])} is inverted "
                         f"(f(0.20 V) - f(0.45 V) = {width[inverted[0]]:g})")
    if np.any(np.diff(top) >= 0):
        raise ValueError("bands do not fall in frequency as the code rises")

    overlap = (top[1:] - bottom[:-1]) / np.minimum(width[1:], width[:-1])
    return float(np.min(overlap))


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def model_error_pct(t_model, e_model, t_meas, e_meas):
    """RMS difference of two phase-error responses over the measured RMS, in percent."""
    t_model = _sorted_edges(t_model, "model times")
    e_model = _finite_vector(e_model, "model response")
    t_meas = _sorted_edges(t_meas, "measured times")
    e_meas = _finite_vector(e_meas, "measured response")
    if t_model.size != e_model.size or t_meas.size != e_meas.size:
        raise ValueError("a response and its times differ in length")
    if t_model.size < 2 or t_meas.size < MIN_POINTS:
        raise ValueError("too few points in a response")

    # common span
    start = max(t_model[0], t_meas[0])
    stop = min(t_model[-1], t_meas[-1])
    common = (t_meas >= start) & (t_meas <= stop)
    if stop - start < 0.5 * (t_meas[-1] - t_meas[0]) or np.count_nonzero(common) < MIN_POINTS:
        raise ValueError("model and measured responses overlap over less than half "
                         "of the measured span")

    measured = e_meas[common]
    scale = np.sqrt(np.mean(measured ** 2))
    if scale == 0:
        raise ValueError("measured response is zero throughout")
    difference = np.interp(t_meas[common], t_model, e_model) - measured
    return float(np.sqrt(np.mean(difference ** 2)) / scale * 100)


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Table of an ngspice wrdata file, shape (rows, columns)."""
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file {path} does not exist")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise ValueError(f"wrdata file {path} is empty")
    if not text.endswith("\n"):
        raise ValueError(f"wrdata file {path} ends in a truncated line")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path} line {number} has {len(fields)} fields, "
                             f"{columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} holds a non-numeric field") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or inf")
    return table
