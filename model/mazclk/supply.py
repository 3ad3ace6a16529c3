# ----------------------------------------------------------------------------
# supply.py  vdd tolerance of the pump, ladder, divider and buffer
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import noise

# A supply path is reduced to tau(f): the rms time error at the clock output,
# times sqrt(2), per volt of a supply sinusoid at f. A sinusoid of amplitude A
# then adds A tau / sqrt(2) rms, and flat noise of density S over the band
# adds sqrt(S * integral of tau^2).
BLOCKS = ("pump", "ladder", "div", "outbuf")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_transfer(path):
    """Frequency and three complex columns of an .ac run.

    Columns, as wrdata writes them: frequency, then the real and imaginary
    parts of vctrl on the free filter with the pump idle, and of the currents
    into the held pump node and C1 node with both switches on.
    """
    table = noise.read_table(path, columns=7)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise from above zero")
    vctrl = table[:, 1] + 1j * table[:, 2]
    pump_node = table[:, 3] + 1j * table[:, 4]
    c1_node = table[:, 5] + 1j * table[:, 6]
    return frequency, vctrl, pump_node, c1_node


def log_interp_complex(f, frequency, values):
    """Complex values at f, linear in log frequency."""
    if not (frequency[0] <= np.min(f) and np.max(f) <= frequency[-1]):
        raise ValueError(f"the .ac run from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"does not cover {np.min(f):.3g} to {np.max(f):.3g} Hz")
    x = np.log(frequency)
    at = np.log(f)
    return np.interp(at, x, values.real) + 1j * np.interp(at, x, values.imag)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def vctrl_disturbance(f, transfer, duty, filter_values):
    """vctrl per volt of supply at f, averaged over the reset pulse.

    transfer is (frequency, vctrl idle, pump-node current both on, C1-node
    current both on). The idle pump leaves the filter free, so its vctrl is
    read directly; in the reset pulse, a fraction duty of each cycle, the
    currents go into the filter through its own transimpedances.
    """
    frequency, idle, pump_node, c1_node = transfer
    s = 2j * np.pi * f
    to_vctrl, from_c1, _ = noise.filter_nodes(s, *filter_values)
    both = to_vctrl * log_interp_complex(f, frequency, pump_node) \
        + from_c1 * log_interp_complex(f, frequency, c1_node)
    return (1 - duty) * log_interp_complex(f, frequency, idle) + duty * both


def vctrl_tau(f, disturbance, kvco, f0, gain):
    """tau of a vctrl disturbance: the ring's gain, then the loop's high pass."""
    return abs(kvco) * np.abs(disturbance) / (2 * np.pi * f * f0) * np.abs(1 / (1 + gain))


def sampled_current(transfer, duty, fref):
    """Pump-node current at offset zero per volt of a sinusoid near fref.

    The reset pulse samples the supply once a cycle, so a sinusoid at fref
    plus an offset puts duty times its pulse current into the filter at the
    offset. Exactly at fref the charge is the same every cycle, a static
    phase offset.
    """
    frequency, _, pump_node, c1_node = transfer
    at = np.array([fref])
    return duty * float(np.abs(log_interp_complex(at, frequency, pump_node + c1_node))[0])


def edge_tau(f, delay_per_volt, gain=None):
    """tau of an edge delay: through G/(1 + G) at the detector, or straight out."""
    if not math.isfinite(delay_per_volt):
        raise ValueError(f"delay sensitivity {delay_per_volt!r} is not a number")
    if gain is None:
        return np.full_like(f, abs(delay_per_volt))
    return abs(delay_per_volt) * np.abs(gain / (1 + gain))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tolerance(f, tau, tau_fref, added):
    """Ripple at fref, least ripple in band with its frequency, flat noise.

    Amplitudes in V and density in V/sqrt(Hz) that add `added` rms.
    """
    tau = np.asarray(tau, dtype=float)
    if tau.shape != f.shape or not np.all(np.isfinite(tau)) or np.any(tau < 0):
        raise ValueError("a supply sensitivity is not finite and positive over the band")
    if not np.any(tau > 0) or not tau_fref > 0:
        raise ValueError("a supply path has no sensitivity at all: its deck measured nothing")
    amplitude = math.sqrt(2) * added / np.where(tau > 0, tau, np.inf)
    least = int(np.argmin(amplitude))
    flat = noise.integrate(f, tau ** 2)
    return {
        "ripple_fref": math.sqrt(2) * added / tau_fref,
        "ripple_band": float(amplitude[least]),
        "ripple_band_at": float(f[least]),
        "noise": math.sqrt(added ** 2 / flat),
    }


def block_figures(f, loop_gain, fref, f0, kvco, duty, filter_values, pump, ladder, divider_delay,
                  outbuf_delay, added):
    """Every vdd figure by block; loop_gain(f) is the open-loop gain G."""
    gain = loop_gain(f)
    at_ref = np.array([fref])
    figures = {}

    # pump and bias, and the ladder, as vctrl disturbances
    for name, transfer in (("pump", pump), ("ladder", ladder)):
        disturbance = vctrl_disturbance(f, transfer, duty, filter_values)
        tau = vctrl_tau(f, disturbance, kvco, f0, gain)
        tau_ref = float(vctrl_tau(at_ref, vctrl_disturbance(at_ref, transfer, duty, filter_values),
                                  kvco, f0, loop_gain(at_ref))[0])

        # near fref the reset pulse folds the supply down to the offset
        to_vctrl, _, _ = noise.filter_nodes(2j * np.pi * f, *filter_values)
        folded = vctrl_tau(f, to_vctrl * sampled_current(transfer, duty, fref), kvco, f0, gain)
        found = tolerance(f, tau, max(tau_ref, float(np.max(folded))), added)
        peak = int(np.argmax(np.abs(disturbance)))
        found["vctrl_uv_per_mv"] = float(np.abs(disturbance[peak])) * 1e3
        found["vctrl_peak_at"] = float(f[peak])
        found["pushing_mhz_per_mv"] = abs(kvco) * float(np.abs(disturbance[peak])) / 1e9
        figures[name] = found

    # dividers: the detector edge samples the supply once a cycle, so a
    # sinusoid near fref lands at its offset, in band
    tau = edge_tau(f, divider_delay, gain)
    found = tolerance(f, tau, float(np.max(tau)), added)
    found["delay_ps_per_mv"] = divider_delay * 1e9
    figures["div"] = found

    # output buffer: after the loop, alike at every frequency
    tau = edge_tau(f, outbuf_delay)
    found = tolerance(f, tau, abs(outbuf_delay), added)
    found["delay_ps_per_mv"] = outbuf_delay * 1e9
    figures["outbuf"] = found
    return figures


def print_figures(figures):
    for block in BLOCKS:
        found = figures[block]
        print(f"vdd_{block}_ripple_fref_mv = {found['ripple_fref'] * 1e3:.6g}")
        print(f"vdd_{block}_ripple_band_mv = {found['ripple_band'] * 1e3:.6g}")
        print(f"vdd_{block}_ripple_band_at_mhz = {found['ripple_band_at'] / 1e6:.6g}")
        print(f"vdd_{block}_noise_nv_rthz = {found['noise'] * 1e9:.6g}")
        for key, scale, unit in (("vctrl_uv_per_mv", 1, "vctrl_uv_per_mv"),
                                 ("vctrl_peak_at", 1e-6, "vctrl_peak_at_mhz"),
                                 ("pushing_mhz_per_mv", 1, "pushing_mhz_per_mv"),
                                 ("delay_ps_per_mv", 1, "delay_ps_per_mv")):
            if key in found:
                print(f"vdd_{block}_{unit} = {found[key] * scale:.6g}")
