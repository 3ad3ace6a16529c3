# ----------------------------------------------------------------------------
# behave.py  figures of the behavioural loop runs
# ----------------------------------------------------------------------------
"""Cold lock, relock and step figures of the behavioural loop.

A run file is the wrdata table that bench/behave.tcl returns: time, then ref,
fdiv, vctrl, band, trim, force, lock, lol, cal_done and cal_fail. ref and fdiv
are the detector inputs as levels of 0 to 1.
"""

import argparse
import math
import sys

import numpy as np

from . import loop, measure, sampled

COLUMNS = ("time", "ref", "fdiv", "vctrl", "band", "trim", "force",
           "lock", "lol", "cal_done", "cal_fail")
LEVEL = 0.5
LIMIT = 10e-12
HOLD = 25


def load(path):
    table = measure.read_wrdata(path, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def cycle_errors(ref_edges, fb_edges):
    """Nearest feedback edge less each reference edge.

    A cycle whose half-period window around the reference edge holds no
    feedback edge, or more than one, has no error and is returned as NaN.
    """
    ref = measure._sorted_edges(ref_edges, "reference edges")
    fb = measure._sorted_edges(fb_edges, "feedback edges")
    if ref.size < 2:
        raise ValueError(f"{ref.size} reference edges, at least 2 are needed")
    period = float(np.median(np.diff(ref)))
    low = np.searchsorted(fb, ref - period / 2, side="left")
    high = np.searchsorted(fb, ref + period / 2, side="left")
    errors = np.full(ref.size, np.nan)
    single = (high - low) == 1
    errors[single] = fb[low[single]] - ref[single]
    return errors


def settle(ref_edges, fb_edges, start, stop, limit=LIMIT, hold=HOLD):
    """Time after start from which every phase error in [start, stop) stays within limit.

    The settled stretch must reach the last reference edge before stop and
    hold at least `hold` cycles. Returns (settle time, settled errors).
    """
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}) is empty or not finite")
    if limit <= 0 or hold < 1:
        raise ValueError(f"limit {limit} and hold {hold} must be positive")
    ref = measure._sorted_edges(ref_edges, "reference edges")
    fb = measure._sorted_edges(fb_edges, "feedback edges")
    errors = cycle_errors(ref, fb)
    inside = (ref >= start) & (ref < stop)
    times, window = ref[inside], errors[inside]
    if times.size < hold:
        raise ValueError(f"{times.size} reference cycles lie in the window, at least {hold} are needed")

    bad = np.nonzero(~(np.abs(window) <= limit))[0]
    first = int(bad[-1]) + 1 if bad.size else 0
    held = times.size - first
    if held < hold:
        raise ValueError(f"the phase error stays within {limit * 1e12:.3g} ps for only the last "
                         f"{held} of {times.size} cycles, {hold} are needed")

    # the settled stretch must pair cycle by cycle
    half = float(np.median(np.diff(ref))) / 2
    fb_inside = fb[(fb >= times[first] - half) & (fb < times[-1] + half)]
    _, checked = measure.phase_error(times[first:], fb_inside)
    if checked.size != held or np.any(np.abs(checked) > limit):
        raise ValueError("the settled stretch does not pair edge by edge")
    return float(times[first] - start), window[first:]


def detector_edges(run):
    time = run["time"]
    return (measure.edges(time, run["ref"], LEVEL, "rise"),
            measure.edges(time, run["fdiv"], LEVEL, "rise"))


def flag_time(run, name, start, stop):
    """First time in [start, stop) at which a status level is high, or None."""
    time = run["time"]
    inside = (time >= start) & (time < stop) & (run[name] > LEVEL)
    index = np.nonzero(inside)[0]
    return float(time[index[0]]) if index.size else None


def lock_figures(run, release, writes, stop, limit=LIMIT, hold=HOLD):
    """Cold lock from release and relock after each write, in seconds.

    Every stretch must settle before the next write (or stop), the controller
    must assert lock in each, and cal_fail must stay low.
    """
    ref_edges, fb_edges = detector_edges(run)
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference edges, at least 2 are needed")

    # a reference edge in the last half period may have lost its fdiv edge
    last = run["time"][-1] - float(np.median(np.diff(ref_edges))) / 2
    bounds = [release, *writes, min(stop, last)]
    if any(b >= a for a, b in zip(bounds[1:], bounds[:-1])):
        raise ValueError(f"release, writes and stop are not in order: {bounds}")
    if np.any(run["cal_fail"] > LEVEL):
        raise ValueError("the controller flagged a failed calibration")

    result = {}
    settled = []
    time = run["time"]
    for index, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        name = "coldlock" if index == 0 else f"relock{index}"
        seconds, errors = settle(ref_edges, fb_edges, begin, end, limit, hold)

        # a step within the band must not send the controller back to calibration
        inside = (time >= begin) & (time < end)
        if index > 0 and (np.any(run["force"][inside] > LEVEL)
                          or np.ptp(run["band"][inside]) > LEVEL):
            raise ValueError(f"the controller recalibrated after the write at {begin:.4g} s")
        locked = flag_time(run, "lock", begin, end)
        if locked is None:
            raise ValueError(f"the controller never asserted lock between {begin:.4g} s and {end:.4g} s")
        result[f"{name}_s"] = seconds
        result[f"{name}_flag_s"] = locked - begin
        result[f"{name}_residual_ps"] = float(np.max(np.abs(errors))) * 1e12
        settled.append(seconds)

        # words and vctrl over the stretch's last 100 ns
        tail = (time >= end - 100e-9) & (time < end)
        if not np.any(tail):
            raise ValueError(f"no samples before {end:.4g} s")
        result[f"{name}_band"] = float(np.round(np.mean(run["band"][tail])))
        result[f"{name}_trim"] = float(np.round(np.mean(run["trim"][tail])))
        result[f"{name}_vctrl"] = float(np.mean(run["vctrl"][tail]))

        # the trim code that a write sets arrives when the rescaling ends
        if index > 0:
            moved = np.nonzero(inside & (np.abs(run["trim"] - run["trim"][inside][0]) > LEVEL))[0]
            if moved.size:
                result[f"{name}_trim_delay_s"] = float(time[moved[0]]) - begin
    if writes:
        result["relock_s"] = max(settled[1:])
    for word in ("band", "trim", "vctrl"):
        result[f"lock_{word}"] = result[f"coldlock_{word}"]
    return result


# ----------------------------------------------------------------------------
# Phase step against the linear model
# ----------------------------------------------------------------------------

def step_figures(run, icp, kvco, n, lpf, f_ref, shift=0.0, offset_charge=0.0):
    """Behavioural phase-step response against loop.phase_step_response.

    shift moves the linear model's time by that many reference periods. The
    pulse-by-pulse loop of sampled.py on the same parameters is compared too,
    with offset_charge, the detector's charge a cycle at zero error that the
    behavioural filter puts in (the continuous model has no place for it).
    """
    ref_edges, fb_edges = detector_edges(run)
    ref_times, errors = measure.phase_error(ref_edges, fb_edges)
    if errors.size < 2 * HOLD:
        raise ValueError(f"{errors.size} reference cycles were compared, at least {2 * HOLD} are needed")
    model_time = ref_times - ref_times[0]
    model = loop.phase_step_response(icp, kvco, n, lpf, f_ref, errors[0],
                                     model_time + shift / f_ref)
    pulses = sampled.phase_step_errors(icp, kvco, n, lpf, f_ref, errors[0], errors.size,
                                       offset_charge=offset_charge)
    return {
        "model_error_pct": measure.model_error_pct(model_time, model, model_time, errors),
        "sampled_error_pct": measure.model_error_pct(model_time, pulses, model_time, errors),
        "initial_error_ps": errors[0] * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "cycles": errors.size,
    }, (model_time, errors, model)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path, run, title, marks=()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref_edges, fb_edges = detector_edges(run)
    errors = cycle_errors(ref_edges, fb_edges)
    time_us = run["time"] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7.0, 7.2), sharex=True)
    top.plot(time_us, run["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    middle.step(time_us, run["band"], where="post", label="band")
    middle.step(time_us, run["trim"], where="post", label="trim")
    middle.set_ylabel("code")
    middle.legend(loc="upper right")
    bottom.plot(ref_edges * 1e6, errors * 1e12, ".", markersize=2)
    bottom.axhline(LIMIT * 1e12, color="grey", linewidth=0.5)
    bottom.axhline(-LIMIT * 1e12, color="grey", linewidth=0.5)
    bottom.set_ylim(-200, 200)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, middle, bottom):
        for mark in marks:
            axis.axvline(mark * 1e6, color="tab:red", linewidth=0.6, linestyle="--")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _print(name, value):
    print(f"{name} = {value:.6g}")


def run_lock(args):
    run = load(args.run)
    result = lock_figures(run, args.release, args.writes, args.stop, args.limit, args.hold)
    if args.plot:
        plot(args.plot, run, args.title, [args.release, *args.writes])
    _print("coldlock_us", result["coldlock_s"] * 1e6)
    _print("coldlock_flag_us", result["coldlock_flag_s"] * 1e6)
    for index in range(1, len(args.writes) + 1):
        _print(f"relock{index}_ns", result[f"relock{index}_s"] * 1e9)
        _print(f"relock{index}_flag_ns", result[f"relock{index}_flag_s"] * 1e9)
    if args.writes:
        _print("relock_ns", result["relock_s"] * 1e9)
    for name in ("lock_band", "lock_trim", "lock_vctrl"):
        _print(name, result[name])
    for index in range(len(args.writes) + 1):
        name = "coldlock" if index == 0 else f"relock{index}"
        for word in ("band", "trim", "vctrl"):
            _print(f"{name}_{word}", result[f"{name}_{word}"])
        if f"{name}_trim_delay_s" in result:
            _print(f"{name}_trim_delay_ns", result[f"{name}_trim_delay_s"] * 1e9)


def run_step(args):
    lpf = loop.Filter(args.r1, args.c1, args.c2, args.r3, args.c3)
    result, _ = step_figures(load(args.run), args.icp, args.kvco, args.n, lpf, args.fref, args.shift,
                             args.offset_charge)
    for name, value in result.items():
        _print(name, value)


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.behave", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    lock = commands.add_parser("lock", help="coldlock_us and relock_ns of a run from reset")
    lock.add_argument("run", help="wrdata file of the run")
    lock.add_argument("--release", type=float, required=True, help="reset release (s)")
    lock.add_argument("--writes", type=float, nargs="*", default=[], help="channel write times (s)")
    lock.add_argument("--stop", type=float, required=True, help="end of the last stretch (s)")
    lock.add_argument("--limit", type=float, default=LIMIT, help="phase error limit (s)")
    lock.add_argument("--hold", type=int, default=HOLD, help="cycles the error must hold")
    lock.add_argument("--plot", help="PNG of vctrl, codes and phase error")
    lock.add_argument("--title", default="behavioural model")

    step = commands.add_parser("step", help="model_error_pct of a phase step against the linear model")
    step.add_argument("run", help="wrdata file of the run")
    step.add_argument("--icp", type=float, required=True, help="pump current times detector gain (A)")
    step.add_argument("--kvco", type=float, required=True, help="|Kvco| at the lock point (Hz/V)")
    step.add_argument("--n", type=int, required=True)
    step.add_argument("--fref", type=float, default=loop.F_REF)
    step.add_argument("--shift", type=float, default=0.0, help="model time shift (reference periods)")
    step.add_argument("--offset-charge", type=float, default=0.0,
                      help="detector charge a cycle at zero error (C), for the pulse-by-pulse loop; "
                           "give a negative value as --offset-charge=VALUE")
    for name in ("r1", "c1", "c2", "r3", "c3"):
        step.add_argument(f"--{name}", type=float, required=True)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        {"lock": run_lock, "step": run_step}[args.command](args)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
