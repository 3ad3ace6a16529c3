# ----------------------------------------------------------------------------
# noise.py  ring sensitivity and the loop's noise budget
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from . import loop

K_BOLTZMANN = 1.380649e-23

DESCRIPTION = """\
Noise of the locked loop from simulated sensitivities and device noise.

  isf     impulse sensitivity of each kicked ring node from one transient
  budget  every source through the linear loop, integrated to jitter
  worst   the budget at every lock point in reach, and the worst of them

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


def periodic_spline(x, y, repeats=1):
    """Periodic cubic spline through y(x), x in cycles, repeating `repeats` times a cycle.

    The points are read at x modulo 1/repeats, so a sensitivity that comes
    back with each of several identical stages is sampled over one of them.
    """
    folded = np.mod(np.asarray(x, float) * repeats, 1.0)
    order = np.argsort(folded)
    folded, y = folded[order], np.asarray(y, float)[order]
    if folded.size < 4:
        raise ValueError(f"{folded.size} points are too few for a periodic curve")
    if np.min(np.diff(np.append(folded, folded[0] + 1.0))) < 1e-6:
        raise ValueError("two points of a periodic curve fall at one phase")
    spline = CubicSpline(np.append(folded, folded[0] + 1.0), np.append(y, y[0]), bc_type="periodic")
    return lambda phase: spline(np.mod(np.asarray(phase, float) * repeats - folded[0], 1.0) + folded[0])


def added_jitter(jitter, rise):
    """rms jitter of an uncorrelated source that lifts jitter by rise."""
    if jitter < 0 or rise <= 0:
        raise ValueError(f"jitter {jitter!r} and its rise {rise!r} must be positive")
    return math.sqrt((jitter + rise) ** 2 - jitter ** 2)


def sign_pairs(node, phase, value, charges):
    """A node's kicks, in the order given, as pairs of opposite sign at one phase.

    The two kicks of a pair follow each other, whole periods of the ring's
    target apart, so they meet the cycle at nearly one phase; the ring's own
    period and the first kick's shift move the second by up to about 1% of a
    period. Their difference, less the slope of the pairs' mean times that
    phase step, shows a response that is not linear in the kick even where
    the sensitivity is steep. Returns the phase and mean of every pair and the
    rms of those differences. The kicks of each pair must have opposite signs
    and fall within half the spacing of the pairs of each other.
    """
    phase, value = np.asarray(phase, float), np.asarray(value, float)
    charges = np.asarray(charges, float)
    if charges.size % 2:
        raise ValueError(f"node {node} has {charges.size} kicks, not a whole number of pairs")
    pairs = charges.size // 2
    first, second = slice(0, None, 2), slice(1, None, 2)
    if np.any(np.sign(charges[first]) * np.sign(charges[second]) >= 0):
        raise ValueError(f"node {node} has a pair of kicks that are not of opposite sign")
    apart = (phase[second] - phase[first] + 0.5) % 1.0 - 0.5
    if np.max(np.abs(apart)) > 0.5 / pairs:
        raise ValueError(f"the kicks of node {node} are not paired in phase: the two kicks of a pair "
                         f"fall {np.max(np.abs(apart)):.3g} of a period apart, more than {0.5 / pairs:.3g}")
    positive = charges[first] > 0
    up_value = np.where(positive, value[first], value[second])
    down_value = np.where(positive, value[second], value[first])
    step = np.where(positive, apart, -apart)        # phase of the negative kick less the positive's
    at = (phase[first] + apart / 2) % 1.0
    mean = (up_value + down_value) / 2

    # slope of the pairs' mean across one spacing of the pairs either side
    span = 1.0 / pairs
    slope = (periodic_interp(at + span, at, mean) - periodic_interp(at - span, at, mean)) / (2 * span)
    difference = up_value - down_value + slope * step
    return at, mean, np.sqrt(np.mean(difference ** 2))


def sensitivity(t, reference, level, kicks, settle_periods, width):
    """Edge delay per charge of every kick, and its phase in the cycle.

    Each kick is read from a line through the edges of reference before it
    and one after it, both evaluated at the kick, so a slow drift of the
    ring cancels. The line before it ends where the kick's current starts,
    width/2 before its centre, and a hundredth of a period earlier for the
    interpolation of the crossings: an edge after that may already carry the
    kick, and one of either sign would bend the line its own way. For the
    same reason the line after it ends that far before `ends`, the centre of
    the next kick or the end of the kicks. The phase
    is the kick's centre after the last edge before that, in periods of the
    line after it.
    """
    edges = rising_edges(t, reference, level)
    if edges.size < 10:
        raise ValueError(f"the reference node has only {edges.size} rising edges")
    results = []
    for index, (instant, charge, ends) in enumerate(kicks):
        period_guess = np.median(np.diff(edges[edges < instant][-4:]))
        start = instant - width / 2 - 0.01 * period_guess
        before = edge_line(edges, start - (settle_periods + 4) * period_guess, start)
        if index > 0:
            earlier = kicks[index - 1][0]
            before = edge_line(edges, earlier + settle_periods * period_guess, start)
        after = edge_line(edges, instant + settle_periods * period_guess,
                          ends - width / 2 - 0.01 * period_guess)
        delay = shift_at(before, after, instant)
        last = edges[edges < start][-1]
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
    found = sensitivity(t, reference, args.level, kicks, args.settle, args.kick_width)

    grid = (np.arange(args.phases) + 0.5) / args.phases
    repeats = {node: int(count) for node, count in args.fold}
    copies = {node: (source, float(delay)) for node, source, delay in args.copy}
    for node, (source, _) in copies.items():
        if source in copies or source not in {name for name, _, _ in schedule}:
            raise ValueError(f"node {node} is a copy of {source}, which has no kicks of its own")
    for node, count in repeats.items():
        if count < 1 or node in copies or node not in {name for name, _, _ in schedule}:
            raise ValueError(f"node {node} cannot repeat {count} times a cycle: it needs kicks of its own")

    curves = {}
    spreads = {}
    checks = {}
    for node in dict.fromkeys(name for name, _, _ in schedule):
        rows = np.array([index for index, (name, _, _) in enumerate(schedule) if name == node])
        phase, value, pair_spread = sign_pairs(node, found[rows, 0], found[rows, 1],
                                               [schedule[index][2] for index in rows])
        spreads[node] = pair_spread
        if node in copies:
            checks[node] = (phase, value)
            continue
        if rows.size < 20:
            raise ValueError(f"node {node} has {rows.size} kicks, fewer than 20")
        curves[node] = periodic_spline(phase, value, repeats.get(node, 1))
    for node, (source, delay) in copies.items():
        curves[node] = lambda phase, source=source, delay=delay: curves[source](np.asarray(phase) - delay)
    peaks = {node: max(np.max(np.abs(curve(grid))), 1e-30) for node, curve in curves.items()}
    spreads = {node: spread / peaks[node] for node, spread in spreads.items()}

    # a copied node's own kicks against its copy, over the copy's peak
    copy_spread = 0.0
    for node, (phase, value) in checks.items():
        copy_spread = max(copy_spread, np.max(np.abs(value - curves[node](phase))) / peaks[node])
    unchecked = sorted(set(copies) - set(checks))
    if unchecked:
        raise ValueError(f"node {unchecked[0]} is a copy with no kicks to check it")

    kicked = [name for name in nodes if name in curves] + [name for name in curves if name not in nodes]
    table = [grid]
    for node in kicked:
        curve = curves[node](grid)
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
    worst = max(spreads, key=spreads.get)
    print(f"isf_sign_spread_pct = {100 * spreads[worst]:.6g}")
    if 100 * spreads[worst] > args.spread_limit:
        raise ValueError(f"the kicks of {worst} differ by {100 * spreads[worst]:.3g}% between their signs, "
                         f"above {args.spread_limit:g}%: the ring's response is not linear in the kick")
    if checks:
        print(f"isf_copy_spread_pct = {100 * copy_spread:.6g}")
        if 100 * copy_spread > args.copy_limit:
            raise ValueError(f"a copied node's own kicks differ from its copy by {100 * copy_spread:.3g}% "
                             f"of its peak, above {args.copy_limit:g}%: the stages are not alike")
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


def loop_sources(f, icp, kvco, n, fref, lpf, white, flicker, pump, reset, temp, edge_jitter):
    """Time-noise density of every source at the loop's output, in s^2/Hz.

    pump is (frequency, [idle spectrum, both-on spectrum]) of the pump's
    output noise current; white and flicker are the ring's coefficients.
    """
    s = 2j * np.pi * f
    f0 = n * fref
    kelvin = temp + 273.15
    r1, c1, c2, r3, c3 = lpf.values()
    gain = loop.open_loop(s, icp, kvco, n, lpf, fref, delay=True)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2

    ring_free = (white + flicker / f) / (2 * np.pi * f) ** 2

    # pump in and out of the reset pulse
    pump_f, pump_s = pump
    duty = reset * fref
    if not 0 < duty < 0.5:
        raise ValueError(f"reset pulse of {reset} s is {duty:.3g} of the reference cycle")
    pump_current = np.zeros_like(f)
    folded = {}
    for name, spectrum, share in (("idle", pump_s[0], 1 - duty), ("both", pump_s[1], duty)):
        pump_current += share ** 2 * log_interp(f, pump_f, spectrum)
        pump_current += share * (1 - share) * band_mean(pump_f, spectrum, fref, 1 / reset)
        folded[name] = band_mean(pump_f, spectrum, fref, 1 / reset)

    # filter resistors, ideal and at the corner's temperature
    to_vctrl, from_c1, from_vctrl = filter_nodes(s, r1, c1, c2, r3, c3)
    vctrl_to_time = (abs(kvco) / (2 * np.pi * f * f0)) ** 2
    r1_voltage = 4 * K_BOLTZMANN * kelvin / r1 * np.abs(to_vctrl - from_c1) ** 2
    r3_voltage = 4 * K_BOLTZMANN * kelvin / r3 * np.abs(to_vctrl - from_vctrl) ** 2
    pump_voltage = pump_current * np.abs(to_vctrl) ** 2

    sources = {
        "ring":    ring_free * high_pass,
        "pump":    pump_voltage * vctrl_to_time * high_pass,
        "r1":      r1_voltage * vctrl_to_time * high_pass,
        "r3":      r3_voltage * vctrl_to_time * high_pass,
        "divider": 2 * edge_jitter ** 2 / fref * low_pass,
    }
    return sources, {"gain": gain, "ring_free": ring_free, "folded": folded, "duty": duty}


def run_budget(args):
    f0 = args.n * args.fref
    f = np.logspace(math.log10(args.f_low), math.log10(args.f_high), 2001)

    lpf = loop.Filter(r1=args.r1, c1=args.c1, c2=args.c2, r3=args.r3, c3=args.c3)
    crossover = loop.crossover_hz(args.icp, args.kvco, args.n, lpf, args.fref)
    white, flicker, shares = ring_noise(args.isf, args.devices, args.spectra, args.points)
    corner = flicker / white if white > 0 else float("inf")
    pump_f, pump_s = read_spectra(args.pump, 2, args.pump_points)
    sources, extra = loop_sources(f, args.icp, args.kvco, args.n, args.fref, lpf, white, flicker,
                                  (pump_f[0], pump_s), args.reset, args.temp, args.edge_jitter)
    gain, ring_free, folded, duty = extra["gain"], extra["ring_free"], extra["folded"], extra["duty"]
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

    # on vddr, the supply that costs 1 ps rms on its own; the figures whose
    # own jitter is 0.5 ps, at every path, come from mazclk.supply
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


# ----------------------------------------------------------------------------
# Worst lock point
# ----------------------------------------------------------------------------
# Every point that calibration or a channel write can set is judged with its
# own pump current, Kvco and divide ratio, its own pump noise, and the ring's
# noise read at the corner's two extreme lock points. The ring's noise in
# time units grows with neither Kvco nor N, and each point takes the larger
# of the two readings, which bounds it where the ring's noise is monotonic in
# vctrl between them.

POINT_FIELDS = ("band", "channel", "code", "n", "icp", "kvco", "vlock")


def read_points(path):
    """Lock points, one 'band channel code n icp kvco vlock' line each."""
    points = []
    with open(path) as handle:
        for line in handle:
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != len(POINT_FIELDS):
                raise ValueError(f"{path}: garbled line '{line.strip()}'")
            try:
                values = [int(fields[0]), int(fields[1]), int(fields[2]), int(fields[3]),
                          float(fields[4]), float(fields[5]), float(fields[6])]
            except ValueError:
                raise ValueError(f"{path}: garbled line '{line.strip()}'") from None
            if not (values[4] > 0 and values[5] != 0 and values[3] > 0):
                raise ValueError(f"{path}: a point needs positive Icp and N and a Kvco: '{line.strip()}'")
            points.append(dict(zip(POINT_FIELDS, values)))
    if not points:
        raise ValueError(f"{path}: no lock points")
    return points


def worst_point(jitters):
    """Index of the largest jitter; the first of equals."""
    jitters = np.asarray(jitters, dtype=float)
    if jitters.size == 0 or not np.all(np.isfinite(jitters)):
        raise ValueError("the jitter of every point must be a finite number")
    return int(np.argmax(jitters))


def run_worst(args):
    points = read_points(args.points_file)
    rings = []
    for isf_path, devices_path, spectra_path in args.ring:
        white, flicker, _ = ring_noise(isf_path, devices_path, spectra_path, args.points)
        rings.append((white, flicker))
    pump_f, pump_s = read_spectra(args.pump, 2 * len(points), args.pump_points)
    lpf = loop.Filter(r1=args.r1, c1=args.c1, c2=args.c2, r3=args.r3, c3=args.c3)
    f = np.logspace(math.log10(args.f_low), math.log10(args.f_high), 2001)

    jitters = []
    terms = []
    taken = []
    for index, point in enumerate(points):
        pump = (pump_f[2 * index], pump_s[2 * index:2 * index + 2])
        readings = []
        for white, flicker in rings:
            sources, _ = loop_sources(f, point["icp"], abs(point["kvco"]), point["n"], args.fref, lpf,
                                      white, flicker, pump, args.reset, args.temp, args.edge_jitter)
            parts = {name: integrate(f, density) for name, density in sources.items()}
            readings.append((math.sqrt(sum(parts.values())), parts))
        reading = max(range(len(readings)), key=lambda number: readings[number][0])
        jitter, parts = readings[reading]
        jitters.append(jitter)
        terms.append(parts)
        taken.append(reading)
        print(f"point_{index} = band {point['band']} channel {point['channel']} code {point['code']} "
              f"jitter {jitter * 1e12:.4g} ps", file=sys.stderr)

    index = worst_point(jitters)
    point = points[index]
    print(f"jitter_worst_ps = {jitters[index] * 1e12:.6g}")
    print(f"worst_band = {point['band']}")
    print(f"worst_channel = {point['channel']}")
    print(f"worst_code = {point['code']}")
    print(f"worst_vlock_v = {point['vlock']:.6g}")
    for name, part in terms[index].items():
        print(f"worst_{name}_ps = {math.sqrt(part) * 1e12:.6g}")
    print(f"worst_points = {len(points)}")
    print(f"worst_index = {index}")
    print(f"worst_ring_reading = {taken[index]}")
    for number, (white, flicker) in enumerate(rings):
        print(f"ring{number}_white = {white:.6g}")
        print(f"ring{number}_flicker = {flicker:.6g}")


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

def add_loop_arguments(command):
    """The filter, reference, temperature and band arguments of budget and worst."""
    command.add_argument("--fref", type=float, default=loop.F_REF)
    for name in ("r1", "c1", "c2", "r3"):
        command.add_argument(f"--{name}", type=float, required=True)
    command.add_argument("--c3", type=float, required=True, help="C3 with the vco input")
    command.add_argument("--temp", type=float, required=True, help="degrees C")
    command.add_argument("--edge-jitter", type=float, required=True,
                         help="rms time noise of each edge at the detector from the reference buffer and divider")
    command.add_argument("--f-low", type=float, default=1e4)
    command.add_argument("--f-high", type=float, default=1e8)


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
    isf.add_argument("--kick-width", type=float, required=True, help="time over which a kick's charge flows, in s")
    isf.add_argument("--phases", type=int, default=30, help="points of the cycle in the tables")
    isf.add_argument("--fold", nargs=2, action="append", default=[], metavar=("NODE", "COUNT"),
                     help="NODE's sensitivity repeats COUNT times a cycle and is read over one of them")
    isf.add_argument("--copy", nargs=3, action="append", default=[], metavar=("NODE", "SOURCE", "DELAY"),
                     help="NODE's sensitivity is SOURCE's delayed by DELAY of a cycle; NODE's own kicks check it")
    isf.add_argument("--copy-limit", type=float, default=5.0,
                     help="largest difference in percent of the peak between a copied node's kicks and its copy")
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
    add_loop_arguments(budget)
    budget.add_argument("--pushing", type=float, help="supply pushing in Hz/V")
    budget.add_argument("--plot", help="PNG of phase noise by source")
    budget.add_argument("--title", default="")

    worst = commands.add_parser("worst", help="jitter at every lock point in reach, and the worst")
    worst.add_argument("--points-file", required=True,
                       help="'band channel code n icp kvco vlock' lines, icp with the detector gain")
    worst.add_argument("--ring", nargs=3, action="append", required=True,
                       metavar=("ISF", "DEVICES", "SPECTRA"), help="a ring reading; give one or more")
    worst.add_argument("--points", type=int, required=True, help="frequencies in each device spectrum")
    worst.add_argument("--pump", required=True, help="pump spectra, idle then both on, a pair a point")
    worst.add_argument("--pump-points", type=int, required=True)
    worst.add_argument("--reset", type=float, required=True, help="reset pulse width in s")
    add_loop_arguments(worst)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "isf":
            run_isf(args)
        elif args.command == "budget":
            run_budget(args)
        else:
            run_worst(args)
    except (ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
