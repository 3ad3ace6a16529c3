# ----------------------------------------------------------------------------
# noise.py  ring sensitivity and the loop's noise budget
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from . import loop

K_BOLTZMANN = 1.380649e-23

DESCRIPTION = """\
Noise of the locked loop from simulated sensitivities and device noise.

  isf     impulse sensitivity of each kicked ring node from one transient
  budget  every source through the linear loop, integrated to jitter

Figures are printed as `name = value` lines. Every error goes to stderr
with exit code 1, so the bench that calls this fails with it.
"""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_table(path, columns=None):
    """Numbers of a whitespace table, every row of the same width."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.size == 0:
        raise ValueError(f"{path}: no rows")
    if columns is not None and table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape[1]} columns where {columns} were expected")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table


def read_names(path):
    with open(path) as handle:
        names = handle.read().split()
    if not names:
        raise ValueError(f"{path}: no names")
    return names


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def rising_edges(t, v, level):
    """Times of the rising crossings of level, linearly interpolated."""
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_line(edges, start, stop, least=3):
    """Period and origin of a line through the edges between start and stop."""
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size < least:
        raise ValueError(f"only {inside.size} edges between {start:.6g} and {stop:.6g} s")
    slope, origin = np.polyfit(np.arange(inside.size), inside, 1)
    return slope, origin, inside


def shift_at(line_before, line_after, instant):
    """Delay of the first edge after instant, after the kick less before it.

    The two lines are read at the same edge: the after line's edge nearest
    the before line's first edge after instant. Reading each line's own first
    edge after instant would count one period too many or too few when a kick
    falls within its own delay of an edge.
    """
    period, origin, _ = line_before
    count = math.ceil((instant - origin) / period)
    before = origin + count * period
    period_after, origin_after, _ = line_after
    after = origin_after + round((before - origin_after) / period_after) * period_after
    return after - before


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def periodic_interp(phase, x, y):
    """Linear interpolation of y(x) on a period of one."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    xs = np.concatenate((x - 1, x, x + 1))
    ys = np.concatenate((y, y, y))
    return np.interp(np.mod(phase, 1.0), xs, ys)


def sensitivity(t, reference, level, kicks, settle_periods):
    """Edge delay per charge of every kick, and its phase in the cycle.

    Each kick is read from a line through the edges of reference before it
    and one after it, both evaluated at the kick, so a slow drift of the
    ring cancels. The phase is the kick's centre after the last rising edge,
    in periods of the line after it.
    """
    edges = rising_edges(t, reference, level)
    if edges.size < 10:
        raise ValueError(f"the reference node has only {edges.size} rising edges")
    results = []
    for index, (instant, charge, ends) in enumerate(kicks):
        period_guess = np.median(np.diff(edges[edges < instant][-4:]))
        before = edge_line(edges, instant - (settle_periods + 4) * period_guess, instant)
        if index > 0:
            earlier = kicks[index - 1][0]
            before = edge_line(edges, earlier + settle_periods * period_guess, instant)
        after = edge_line(edges, instant + settle_periods * period_guess, ends)
        delay = shift_at(before, after, instant)
        last = edges[edges < instant][-1]
        phase = ((instant - last) / after[0]) % 1.0
        results.append((phase, delay / charge, after[0]))
    return np.array(results)


def sample_cycle(t, columns, reference, level, stop):
    """Every column at the phases of the last whole cycle before stop."""
    edges = rising_edges(t, reference, level)
    edges = edges[edges < stop]
    if edges.size < 2:
        raise ValueError("no whole cycle before the first kick")
    start, end = edges[-2], edges[-1]
    return start, end - start, lambda phases: np.array(
        [np.interp(start + phases * (end - start), t, column) for column in columns]).T


def run_isf(args):
    wave = read_table(args.wave)
    nodes = read_names(args.columns)
    if wave.shape[1] != len(nodes) + 1:
        raise ValueError(f"{args.wave} has {wave.shape[1] - 1} vectors for {len(nodes)} names")
    t = wave[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{args.wave}: time does not rise")
    column = {name: wave[:, index + 1] for index, name in enumerate(nodes)}
    if args.reference not in column:
        raise ValueError(f"reference node {args.reference} is not in {args.columns}")
    reference = column[args.reference]

    schedule = []
    with open(args.kicks) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{args.kicks}: garbled line '{line.strip()}'")
            schedule.append((fields[0], float(fields[1]), float(fields[2])))
    if len(schedule) < 2:
        raise ValueError(f"{args.kicks}: fewer than two kicks")

    # every kick's reading window ends where the next kick starts
    kicks = []
    for index, (node, instant, charge) in enumerate(schedule):
        ends = schedule[index + 1][1] if index + 1 < len(schedule) else args.kicks_end
        kicks.append((instant, charge, ends))
    found = sensitivity(t, reference, args.level, kicks, args.settle)

    grid = (np.arange(args.phases) + 0.5) / args.phases
    kicked = []
    table = [grid]
    spreads = []
    for node in dict.fromkeys(name for name, _, _ in schedule):
        rows = np.array([index for index, (name, _, _) in enumerate(schedule) if name == node])
        phase, value = found[rows, 0], found[rows, 1]
        if rows.size < 20:
            raise ValueError(f"node {node} has {rows.size} kicks, fewer than 20")
        curve = periodic_interp(grid, phase, value)
        signs = np.array([schedule[index][2] > 0 for index in rows])
        if signs.all() or not signs.any():
            raise ValueError(f"node {node} has kicks of one sign only")
        positive = periodic_interp(grid, phase[signs], value[signs])
        negative = periodic_interp(grid, phase[~signs], value[~signs])
        spread = np.sqrt(np.mean((positive - negative) ** 2)) / max(np.max(np.abs(curve)), 1e-30)
        spreads.append(spread)
        kicked.append(node)
        table.append(curve)
        print(f"isf_{node}_peak = {np.max(np.abs(curve)):.6g}")
        print(f"isf_{node}_mean = {np.mean(curve):.6g}")
    np.savetxt(args.out, np.array(table).T, fmt="%.9g", header="phase " + " ".join(kicked))

    # node voltages through the last settled cycle before the first kick
    names = [name for name in nodes]
    start, period, sample = sample_cycle(t, [column[name] for name in names], reference,
                                         args.level, schedule[0][1])
    np.savetxt(args.bias, np.column_stack((grid, sample(grid))), fmt="%.9g",
               header="phase " + " ".join(names))
    print(f"period_s = {period:.9g}")
    print(f"kicks = {len(schedule)}")
    print(f"isf_sign_spread_pct = {100 * max(spreads):.6g}")
    if 100 * max(spreads) > args.spread_limit:
        worst = kicked[int(np.argmax(spreads))]
        raise ValueError(f"the kicks of {worst} differ by {100 * max(spreads):.3g}% between their signs, "
                         f"above {args.spread_limit:g}%: the ring's response is not linear in the kick")
    periods = found[:, 2]
    print(f"period_spread_ppm = {1e6 * (periods.max() - periods.min()) / periods.mean():.6g}")

    # supply pushing from two held supply levels after the kicks
    if args.pushing:
        low_start, low_stop, high_start, high_stop, delta = args.pushing
        frequencies = []
        for start, stop in ((low_start, low_stop), (high_start, high_stop)):
            edges = rising_edges(t, reference, args.level)
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size < 9:
                raise ValueError(f"only {inside.size} edges at a supply step between {start} and {stop} s")
            middle = inside.size // 2
            first = 1 / np.polyfit(np.arange(middle + 1), inside[:middle + 1], 1)[0]
            second = 1 / np.polyfit(np.arange(inside.size - middle), inside[middle:], 1)[0]
            if abs(second / first - 1) > args.agree:
                raise ValueError(f"the ring at a supply step has not settled: {first:.7g} and {second:.7g} Hz")
            frequencies.append(second)
        pushing = (frequencies[1] - frequencies[0]) / (2 * delta)
        print(f"pushing_hz_per_v = {pushing:.6g}")


# ----------------------------------------------------------------------------
# Device noise of the ring
# ----------------------------------------------------------------------------

def flicker_white(frequency, density):
    """A/f + B through a spectrum, least squares on its relative error."""
    design = np.column_stack((1 / frequency, np.ones_like(frequency))) / density[:, None]
    (flicker, white), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    return max(flicker, 0.0), max(white, 0.0)


def read_spectra(path, count, points):
    """Blocks of (frequency, density) written one after another by wrdata."""
    table = read_table(path)
    if table.shape[1] != 2:
        raise ValueError(f"{path}: {table.shape[1]} columns where 2 were expected")
    if table.shape[0] != count * points:
        raise ValueError(f"{path}: {table.shape[0]} rows where {count * points} were expected")
    return table[:, 0].reshape(count, points), table[:, 1].reshape(count, points)


def ring_noise(isf_path, devices_path, spectra_path, points):
    """Flicker and white coefficients of the ring's edge-time rate.

    Each device's drain noise moves charge from its drain to its source, so
    it enters with the sensitivity of the source node less that of the
    drain. White noise folds from every harmonic and adds as the cycle mean
    of g^2 B; flicker, slow against the cycle, adds through the mean of
    g sqrt(A) only (Hajimiri and Lee's effective ISF).
    """
    isf = read_table(isf_path)
    with open(isf_path) as handle:
        kicked = handle.readline().lstrip("#").split()[1:]
    if len(kicked) != isf.shape[1] - 1:
        raise ValueError(f"{isf_path}: header names {len(kicked)} nodes for {isf.shape[1] - 1} columns")
    curves = {node: isf[:, index + 1] for index, node in enumerate(kicked)}
    phases = isf[:, 0].size

    devices = []
    with open(devices_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{devices_path}: garbled line '{line.strip()}'")
            devices.append(fields)
    if not devices:
        raise ValueError(f"{devices_path}: no devices")

    frequency, density = read_spectra(spectra_path, phases * len(devices), points)
    frequency = frequency.reshape(phases, len(devices), points)
    density = density.reshape(phases, len(devices), points)

    white = 0.0
    flicker = 0.0
    shares = {}
    for index, (name, drain, source) in enumerate(devices):
        gain = np.zeros(phases)
        for node, sign in ((source, 1.0), (drain, -1.0)):
            if node in curves:
                gain += sign * curves[node]
            elif node != "rail":
                raise ValueError(f"device {name} reaches node {node}, which was not kicked")
        coefficients = np.array([flicker_white(frequency[j, index], density[j, index])
                                 for j in range(phases)])
        device_white = float(np.mean(gain ** 2 * coefficients[:, 1]))
        device_flicker = float(np.mean(gain * np.sqrt(coefficients[:, 0])) ** 2)
        white += device_white
        flicker += device_flicker
        shares[name] = (device_white, device_flicker)
    return white, flicker, shares


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
# A noise current switched onto the output for a fraction d of each cycle
# keeps its own shape, times d^2, at low offsets, and folds the rest of its
# spectrum down from the harmonics of fref, d(1 - d) of its mean over the
# band that the switching window's harmonics reach.

def log_interp(f, frequency, density):
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))


def band_mean(frequency, density, low, high):
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.linspace(low, high, 4001)
    return float(np.mean(log_interp(grid, frequency, density)))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def filter_nodes(s, r1, c1, c2, r3, c3):
    """Transimpedances into vctrl from the pump node, C1's node and vctrl.

    Nodes: pump output, the node between R1 and C1, vctrl (C3 with the vco
    input).
    """
    s = np.asarray(s, dtype=complex)
    g1, g3 = 1 / r1, 1 / r3
    size = s.size
    admittance = np.zeros((size, 3, 3), dtype=complex)
    admittance[:, 0, 0] = s * c2 + g1 + g3
    admittance[:, 0, 1] = admittance[:, 1, 0] = -g1
    admittance[:, 0, 2] = admittance[:, 2, 0] = -g3
    admittance[:, 1, 1] = g1 + s * c1
    admittance[:, 2, 2] = g3 + s * c3
    impedance = np.linalg.inv(admittance)
    return impedance[:, 2, 0], impedance[:, 2, 1], impedance[:, 2, 2]


def integrate(f, density):
    return float(np.trapezoid(density, f)) if hasattr(np, "trapezoid") else float(np.trapz(density, f))


def run_budget(args):
    f0 = args.n * args.fref
    f = np.logspace(math.log10(args.f_low), math.log10(args.f_high), 2001)
    s = 2j * np.pi * f
    kelvin = args.temp + 273.15

    # loop
    lpf = loop.Filter(r1=args.r1, c1=args.c1, c2=args.c2, r3=args.r3, c3=args.c3)
    gain = loop.open_loop(s, args.icp, args.kvco, args.n, lpf, args.fref, delay=True)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    crossover = loop.crossover_hz(args.icp, args.kvco, args.n, lpf, args.fref)

    # ring, free running
    white, flicker, shares = ring_noise(args.isf, args.devices, args.spectra, args.points)
    ring_free = (white + flicker / f) / (2 * np.pi * f) ** 2
    corner = flicker / white if white > 0 else float("inf")

    # pump in and out of the reset pulse
    pump_f, pump_s = read_spectra(args.pump, 2, args.pump_points)
    duty = args.reset * args.fref
    if not 0 < duty < 0.5:
        raise ValueError(f"reset pulse of {args.reset} s is {duty:.3g} of the reference cycle")
    pump_current = np.zeros_like(f)
    folded = {}
    for name, spectrum, share in (("idle", pump_s[0], 1 - duty), ("both", pump_s[1], duty)):
        pump_current += share ** 2 * log_interp(f, pump_f[0], spectrum)
        pump_current += share * (1 - share) * band_mean(pump_f[0], spectrum, args.fref, 1 / args.reset)
        folded[name] = band_mean(pump_f[0], spectrum, args.fref, 1 / args.reset)

    # filter resistors, ideal and at the corner's temperature
    to_vctrl, from_c1, from_vctrl = filter_nodes(s, args.r1, args.c1, args.c2, args.r3, args.c3)
    vctrl_to_time = (abs(args.kvco) / (2 * np.pi * f * f0)) ** 2
    r1_voltage = 4 * K_BOLTZMANN * kelvin / args.r1 * np.abs(to_vctrl - from_c1) ** 2
    r3_voltage = 4 * K_BOLTZMANN * kelvin / args.r3 * np.abs(to_vctrl - from_vctrl) ** 2
    pump_voltage = pump_current * np.abs(to_vctrl) ** 2

    sources = {
        "ring":    ring_free * high_pass,
        "pump":    pump_voltage * vctrl_to_time * high_pass,
        "r1":      r1_voltage * vctrl_to_time * high_pass,
        "r3":      r3_voltage * vctrl_to_time * high_pass,
        "divider": 2 * args.edge_jitter ** 2 / args.fref * low_pass,
    }
    total = sum(sources.values())
    variance = integrate(f, total)
    jitter = math.sqrt(variance)

    def dbc(density_s2):
        return 10 * np.log10((2 * np.pi * f0) ** 2 * density_s2 / 2)

    def at(freq, density_s2):
        return float(np.interp(math.log10(freq), np.log10(f), dbc(density_s2)))

    print(f"jitter_ps = {jitter * 1e12:.6g}")
    for name, density in sources.items():
        part = integrate(f, density)
        print(f"jitter_{name}_ps = {math.sqrt(part) * 1e12:.6g}")
        print(f"share_{name}_pct = {100 * part / variance:.6g}")
    print(f"ring_white = {white:.6g}")
    print(f"ring_flicker = {flicker:.6g}")
    print(f"flicker_corner_mhz = {corner / 1e6:.6g}")
    print(f"ring_pn_1mhz_dbc = {at(1e6, ring_free):.6g}")
    print(f"ring_pn_10mhz_dbc = {at(1e7, ring_free):.6g}")
    print(f"pn_1mhz_dbc = {at(1e6, total):.6g}")
    print(f"pump_noise_both_pa = {math.sqrt(folded['both']) * 1e12:.6g}")
    print(f"pump_noise_idle_pa = {math.sqrt(folded['idle']) * 1e12:.6g}")
    print(f"pump_duty = {duty:.6g}")
    print(f"crossover_mhz = {crossover / 1e6:.6g}")
    worst = sorted(shares.items(), key=lambda item: -(item[1][0] + item[1][1] / 1e6))[:4]
    for name, (device_white, device_flicker) in worst:
        print(f"ring_device_{name}_white_share_pct = {100 * device_white / white:.6g}")

    # supply that costs 1 ps rms
    if args.pushing:
        push = abs(args.pushing)
        response = np.abs(1 / (1 + gain))
        amplitude = 1e-12 * math.sqrt(2) * 2 * np.pi * f * f0 / (push * response)
        at_ref = loop.open_loop(2j * np.pi * args.fref, args.icp, args.kvco, args.n, lpf, args.fref)
        ref_amplitude = 1e-12 * math.sqrt(2) * 2 * np.pi * args.fref * f0 / (push * abs(1 / (1 + at_ref)))
        flat = integrate(f, (push / (2 * np.pi * f * f0)) ** 2 * response ** 2)
        print(f"supply_ripple_fref_mv = {ref_amplitude * 1e3:.6g}")
        print(f"supply_ripple_band_mv = {np.min(amplitude) * 1e3:.6g}")
        print(f"supply_ripple_band_at_mhz = {f[np.argmin(amplitude)] / 1e6:.6g}")
        print(f"supply_noise_nv_rthz = {math.sqrt(1e-24 / flat) * 1e9:.6g}")

    if args.plot:
        plot(args.plot, f, {LABELS[name]: dbc(density) for name, density in sources.items()},
             dbc(total), dbc(ring_free), args.title, jitter)


LABELS = {
    "ring":    "ring devices",
    "pump":    "pump and bias",
    "r1":      "R1",
    "r3":      "R3",
    "divider": "reference buffer and divider (estimate)",
}


def plot(path, f, curves, total, free, title, jitter):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.semilogx(f, free, color="0.6", linestyle="--", label="ring, free running")
    for name, curve in curves.items():
        axes.semilogx(f, curve, label=name)
    axes.semilogx(f, total, color="black", linewidth=2, label=f"total, {jitter * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(max(np.min(total) - 40, -200), np.max(free[f >= 1e5]) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.noise", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    isf = commands.add_parser("isf", help="impulse sensitivity from a kicked ring")
    isf.add_argument("--wave", required=True, help="wrdata file: time and one column a node")
    isf.add_argument("--columns", required=True, help="file naming the wave's columns")
    isf.add_argument("--kicks", required=True, help="file of 'node time charge' lines")
    isf.add_argument("--kicks-end", type=float, required=True, help="end of the last kick's window in s")
    isf.add_argument("--reference", default="o1", help="node whose rising edges are read")
    isf.add_argument("--level", type=float, required=True, help="crossing level in V")
    isf.add_argument("--settle", type=float, default=2.0, help="periods after a kick before reading")
    isf.add_argument("--phases", type=int, default=30, help="points of the cycle in the tables")
    isf.add_argument("--out", required=True, help="sensitivity table to write")
    isf.add_argument("--bias", required=True, help="node voltages through a cycle, to write")
    isf.add_argument("--pushing", type=float, nargs=5, metavar=("LOW_START", "LOW_STOP",
                     "HIGH_START", "HIGH_STOP", "DELTA"), help="supply steps after the kicks")
    isf.add_argument("--agree", type=float, default=5e-4, help="two windows' agreement")
    isf.add_argument("--spread-limit", type=float, default=10.0,
                     help="largest kick sign spread in percent that is read as linear")

    budget = commands.add_parser("budget", help="jitter of the loop by source")
    budget.add_argument("--isf", required=True)
    budget.add_argument("--devices", required=True, help="'name drain source' lines, rail for a supply")
    budget.add_argument("--spectra", required=True, help="device spectra, a block a device a phase")
    budget.add_argument("--points", type=int, required=True, help="frequencies in each spectrum")
    budget.add_argument("--pump", required=True, help="pump spectra, idle then both switches on")
    budget.add_argument("--pump-points", type=int, required=True)
    budget.add_argument("--reset", type=float, required=True, help="reset pulse width in s")
    budget.add_argument("--icp", type=float, required=True, help="pump gain in A, detector included")
    budget.add_argument("--kvco", type=float, required=True, help="Hz/V, sign ignored")
    budget.add_argument("--n", type=int, required=True)
    budget.add_argument("--fref", type=float, default=loop.F_REF)
    budget.add_argument("--r1", type=float, required=True)
    budget.add_argument("--c1", type=float, required=True)
    budget.add_argument("--c2", type=float, required=True)
    budget.add_argument("--r3", type=float, required=True)
    budget.add_argument("--c3", type=float, required=True, help="C3 with the vco input")
    budget.add_argument("--temp", type=float, required=True, help="degrees C")
    budget.add_argument("--edge-jitter", type=float, required=True,
                        help="rms time noise of each edge at the detector from the reference buffer and divider")
    budget.add_argument("--pushing", type=float, help="supply pushing in Hz/V")
    budget.add_argument("--f-low", type=float, default=1e4)
    budget.add_argument("--f-high", type=float, default=1e8)
    budget.add_argument("--plot", help="PNG of phase noise by source")
    budget.add_argument("--title", default="")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "isf":
            run_isf(args)
        else:
            run_budget(args)
    except (ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
