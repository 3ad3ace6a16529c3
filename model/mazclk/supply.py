# ----------------------------------------------------------------------------
# supply.py  supply figures of every path at one lock point
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from . import loop, noise

DESCRIPTION = """\
Supply ripple and flat noise of every path into the clock whose own jitter
is 0.5 ps rms, at one lock point, with the loop's total beside them.

Figures are printed as `name = value` lines, each name followed by the
suffix given. Every error goes to stderr with exit code 1.
"""

# A supply path is reduced to tau(f): the rms time error at the clock output,
# times sqrt(2), per volt of a supply sinusoid at f. A sinusoid of amplitude A
# then adds A tau / sqrt(2) rms, and flat noise of density S over the band
# adds sqrt(S * integral of tau^2).
OWN = 0.5e-12

# path, what it is, and how it reaches the clock
PATHS = (
    ("vddr",   "ring rail",                              "pushing"),
    ("ring",   "vdd into the ring: band inputs and loads", "pushing"),
    ("pump",   "pump and bias",                          "vctrl"),
    ("ladder", "calibration ladder",                     "vctrl"),
    ("div",    "prescaler and counters",                 "detector"),
    ("pfd",    "detector",                               "detector"),
    ("refbuf", "reference buffer",                       "detector"),
    ("outbuf", "output buffer",                          "output"),
    ("qclk",   "quarter-rate clock generator",           "output"),
    ("qdiv",   "quarter-rate divider",                   "output"),
)
EDGES = ("div", "pfd", "refbuf", "outbuf", "qclk", "qdiv")


def prefix(path):
    return "vddr" if path == "vddr" else f"vdd_{path}"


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

def total_jitter(loop_jitter, own=OWN):
    """The loop's jitter with one supply term of its own added in root sum square."""
    if not (math.isfinite(loop_jitter) and loop_jitter >= 0 and own > 0):
        raise ValueError(f"loop jitter {loop_jitter!r} and supply term {own!r} must be positive")
    return math.hypot(loop_jitter, own)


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


def pushing_tau(f, pushing, f0, gain):
    """tau of a supply that moves the ring's frequency by pushing Hz/V."""
    if not math.isfinite(pushing):
        raise ValueError(f"pushing {pushing!r} is not a number")
    return abs(pushing) / (2 * np.pi * f * f0) * np.abs(1 / (1 + gain))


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

def tolerance(f, tau, tau_fref, own=OWN):
    """Ripple at fref, least ripple in band with its frequency, flat noise.

    Amplitudes in V and density in V/sqrt(Hz) whose own jitter is `own` rms.
    """
    tau = np.asarray(tau, dtype=float)
    if tau.shape != f.shape or not np.all(np.isfinite(tau)) or np.any(tau < 0):
        raise ValueError("a supply sensitivity is not finite and positive over the band")
    if not np.any(tau > 0) or not tau_fref > 0:
        raise ValueError("a supply path has no sensitivity at all: its deck measured nothing")
    amplitude = math.sqrt(2) * own / np.where(tau > 0, tau, np.inf)
    least = int(np.argmin(amplitude))
    flat = noise.integrate(f, tau ** 2)
    return {
        "ripple_fref": math.sqrt(2) * own / tau_fref,
        "ripple_band": float(amplitude[least]),
        "ripple_band_at": float(f[least]),
        "noise": own / math.sqrt(flat),
    }


def path_taus(f, loop_gain, fref, f0, kvco, duty, filter_values, pump, ladder, pushing, delays):
    """tau over the band and the tau that sets the fref figure, by path.

    loop_gain(f) is the open-loop gain G; pushing holds the vddr and ring
    paths in Hz/V; delays the edge paths in s/V.
    """
    gain = loop_gain(f)
    at_ref = np.array([fref])
    gain_ref = loop_gain(at_ref)
    taus = {}

    for name in ("vddr", "ring"):
        taus[name] = (pushing_tau(f, pushing[name], f0, gain),
                      float(pushing_tau(at_ref, pushing[name], f0, gain_ref)[0]))

    # near fref the reset pulse folds the supply down to the offset
    to_vctrl, _, _ = noise.filter_nodes(2j * np.pi * f, *filter_values)
    for name, transfer in (("pump", pump), ("ladder", ladder)):
        tau = vctrl_tau(f, vctrl_disturbance(f, transfer, duty, filter_values), kvco, f0, gain)
        direct = float(vctrl_tau(at_ref, vctrl_disturbance(at_ref, transfer, duty, filter_values),
                                 kvco, f0, gain_ref)[0])
        folded = vctrl_tau(f, to_vctrl * sampled_current(transfer, duty, fref), kvco, f0, gain)
        taus[name] = (tau, max(direct, float(np.max(folded))))

    # an edge at the detector samples the supply once a cycle, so a sinusoid
    # near fref lands at its offset, in band; past the loop nothing is filtered
    for name in EDGES:
        inside = name in ("div", "pfd", "refbuf")
        tau = edge_tau(f, delays[name], gain if inside else None)
        taus[name] = (tau, float(np.max(tau)) if inside else abs(delays[name]))
    return taus


def point_figures(f, taus, own=OWN):
    """Every path's figures, and vdd_all: one ripple on vdd reaching every vdd path in phase."""
    figures = {name: tolerance(f, tau, tau_fref, own) for name, (tau, tau_fref) in taus.items()}
    shared = [name for name, _, _ in PATHS if name != "vddr"]
    figures["all"] = tolerance(f, sum(taus[name][0] for name in shared),
                               sum(taus[name][1] for name in shared), own)
    return figures


def print_figures(figures, pushing, delays, loop_jitter, suffix="", own=OWN, out=None):
    out = out or sys.stdout
    print(f"supply_own_ps{suffix} = {own * 1e12:.6g}", file=out)
    print(f"supply_total_ps{suffix} = {total_jitter(loop_jitter, own) * 1e12:.6g}", file=out)
    for name in [name for name, _, _ in PATHS] + ["all"]:
        found = figures[name]
        head = prefix(name)
        print(f"{head}_ripple_fref_mv{suffix} = {found['ripple_fref'] * 1e3:.6g}", file=out)
        print(f"{head}_ripple_band_mv{suffix} = {found['ripple_band'] * 1e3:.6g}", file=out)
        print(f"{head}_ripple_band_at_mhz{suffix} = {found['ripple_band_at'] / 1e6:.6g}", file=out)
        print(f"{head}_noise_nv_rthz{suffix} = {found['noise'] * 1e9:.6g}", file=out)
        if name in pushing:
            print(f"{head}_pushing_mhz_per_mv{suffix} = {pushing[name] / 1e9:.6g}", file=out)
        if name in delays:
            print(f"{head}_delay_ps_per_mv{suffix} = {delays[name] * 1e9:.6g}", file=out)


def vctrl_peaks(f, duty, filter_values, kvco, transfers):
    """In-band peak of vctrl per volt of supply and its frequency, by path."""
    peaks = {}
    for name, transfer in transfers.items():
        disturbance = np.abs(vctrl_disturbance(f, transfer, duty, filter_values))
        peak = int(np.argmax(disturbance))
        peaks[name] = (float(disturbance[peak]), float(f[peak]), abs(kvco) * float(disturbance[peak]))
    return peaks


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.supply", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--suffix", default="", help="appended to every figure's name")
    parser.add_argument("--jitter", type=float, required=True, help="the loop's own jitter at the point, s rms")
    parser.add_argument("--icp", type=float, required=True, help="pump gain in A, detector included")
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V, sign ignored")
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--reset", type=float, required=True, help="reset pulse width in s")
    parser.add_argument("--fref", type=float, default=loop.F_REF)
    for name in ("r1", "c1", "c2", "r3"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--c3", type=float, required=True, help="C3 with the vco input")
    parser.add_argument("--pushing-vddr", type=float, required=True, help="ring pushing on vddr, Hz/V")
    parser.add_argument("--pushing-ring", type=float, required=True,
                        help="ring pushing on vdd of its band inputs and loads, vddr held, Hz/V")
    parser.add_argument("--supply-pump", required=True, help=".ac of cp and cpbias from vdd")
    parser.add_argument("--supply-ladder", required=True, help="the same from the ladder's own supply")
    for name in EDGES:
        parser.add_argument(f"--{name}-delay", type=float, required=True,
                            help=f"{name} edge delay per volt of vdd, in s/V")
    parser.add_argument("--f-low", type=float, default=1e4)
    parser.add_argument("--f-high", type=float, default=1e8)
    return parser


def run(args):
    if args.icp <= 0 or args.kvco == 0 or args.n <= 0:
        raise ValueError(f"the loop needs positive Icp and N and a Kvco (icp {args.icp}, kvco {args.kvco}, n {args.n})")
    duty = args.reset * args.fref
    if not 0 < duty < 0.5:
        raise ValueError(f"reset pulse of {args.reset} s is {duty:.3g} of the reference cycle")
    f = np.logspace(math.log10(args.f_low), math.log10(args.f_high), 2001)
    f0 = args.n * args.fref
    lpf = loop.Filter(r1=args.r1, c1=args.c1, c2=args.c2, r3=args.r3, c3=args.c3)
    pushing = {"vddr": args.pushing_vddr, "ring": args.pushing_ring}
    delays = {name: getattr(args, f"{name}_delay") for name in EDGES}
    transfers = {"pump": read_transfer(args.supply_pump), "ladder": read_transfer(args.supply_ladder)}

    def loop_gain(freq):
        return loop.open_loop(2j * np.pi * freq, args.icp, args.kvco, args.n, lpf, args.fref)

    taus = path_taus(f, loop_gain, args.fref, f0, args.kvco, duty, lpf.values(),
                     transfers["pump"], transfers["ladder"], pushing, delays)
    figures = point_figures(f, taus)
    print_figures(figures, pushing, delays, args.jitter, args.suffix)
    for name, (peak, at, push) in vctrl_peaks(f, duty, lpf.values(), args.kvco, transfers).items():
        print(f"vdd_{name}_vctrl_uv_per_mv{args.suffix} = {peak * 1e3:.6g}")
        print(f"vdd_{name}_vctrl_peak_at_mhz{args.suffix} = {at / 1e6:.6g}")
        print(f"vdd_{name}_pushing_mhz_per_mv{args.suffix} = {push / 1e9:.6g}")


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 1
    try:
        run(args)
    except (ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
