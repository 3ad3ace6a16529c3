# ----------------------------------------------------------------------------
# lockrun.py  figures of the transistor lock run
# ----------------------------------------------------------------------------
"""Turn the waveforms of a lock run into the loop bench's figures.

The run file is an ngspice wrdata table with one time column and the columns
ref, fdiv, clk_out, vctrl, i(vsupply), qen and q0, written with wr_singlescale. The
behavioural run's file is the one that bench/behave.tcl writes, whose digital
columns swing from 0 to 1.
"""

import argparse
import sys

import numpy as np

from . import behave, cli, loop, measure, sampled

COLUMNS = ("time", "ref", "fdiv", "clk_out", "vctrl", "isupply", "qen", "q0")
SETTLED_CYCLES = 25


def load(path):
    table = measure.read_wrdata(path, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def load_behavioural(path):
    return behave.load(path)


def window_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop], from the source current."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"too few points between {start:.4g} s and {stop:.4g} s for the power")
    drawn = -current[inside]
    energy = np.trapezoid(drawn, time[inside]) * vdd
    return energy / (time[inside][-1] - time[inside][0])


def cycle_errors(run, level):
    """Reference edge times and phase errors, one a reference cycle."""
    ref_edges = measure.edges(run["time"], run["ref"], level, "rise")
    fb_edges = measure.edges(run["time"], run["fdiv"], level, "rise")
    return measure.phase_error(ref_edges, fb_edges)


def quarter_rate(run, level, start, stop, qen_at):
    """Figures of the quarter-rate output around the step of qen.

    q0 must be static from the start of the settled window until qen rises,
    and toggle at half the rate of clk_out from one nanosecond after it.
    """
    if not start < qen_at < stop:
        raise ValueError(f"qen rises at {qen_at:.4g} s, outside the settled window "
                         f"{start:.4g} to {stop:.4g} s")
    time = run["time"]
    before = (time >= start) & (time < qen_at)
    if np.any(run["qen"][before] > level):
        raise ValueError("qen is high before its step")
    held = run["q0"][before]
    if held.max() - held.min() > level:
        raise ValueError("q0 toggles while qen is low")

    running = qen_at + 1e-9
    q0 = measure.edges(time, run["q0"], level, "rise")
    q0 = q0[(q0 >= running) & (q0 <= stop)]
    out = measure.edges(time, run["clk_out"], level, "rise")
    out = out[(out >= running) & (out <= stop)]
    if q0.size < 10:
        raise ValueError(f"q0 rose {q0.size} times after qen, at least 10 are needed")
    f_q0 = (q0.size - 1) / (q0[-1] - q0[0])
    f_out = (out.size - 1) / (out[-1] - out[0])
    return {"quarter_ghz": f_q0 / 1e9, "quarter_ratio": f_out / f_q0}


def figures(run, vdd, f_ref, icp, kvco, n, lpf, last=SETTLED_CYCLES, offset=0.0, behavioural=None,
            offset_charge=0.0, charge_curve=None, qen_at=None):
    """Figures of a lock run, and the traces of the plot.

    offset is the ring's frequency offset at the preset as a fraction of the
    target, measured in the loop deck, which the linear model is given with
    the phase step, with the detector's charge at zero phase error,
    offset_charge, or the detector's whole charge curve, charge_curve
    (sampled.phase_step_errors). behavioural is the behavioural loop's run on the same
    stimulus (time, ref, fdiv, vctrl); both models are compared cycle by cycle
    with the transistors, and model_error_pct is the worse of the two.

    qen_at is the time at which qen rises inside the settled window. The power
    is then taken from the next reference edge to the end, with the
    quarter-rate output running, and power_half_mw over the window before it.
    """
    level = vdd / 2
    time = run["time"]
    ref_times, errors = cycle_errors(run, level)
    if errors.size < 2 * last:
        raise ValueError(f"{errors.size} reference cycles were compared, at least {2 * last} are needed")

    # settled window: the last 25 reference cycles
    start, stop = ref_times[-last], ref_times[-1]
    out_edges = measure.edges(time, run["clk_out"], level, "rise")
    out_edges = out_edges[(out_edges >= start) & (out_edges <= stop)]

    # The linear loop is taken pulse by pulse, because its continuous form with
    # a Tref/2 delay runs about three quarters of a period late cycle by cycle.
    model_time = ref_times - ref_times[0]
    model_errors = sampled.phase_step_errors(icp, kvco, n, lpf, f_ref, errors[0], errors.size, offset,
                                             offset_charge, charge_curve)
    linear_pct = measure.model_error_pct(model_time, model_errors, model_time, errors)

    # behavioural loop, cycle by cycle from its own first compared edge
    behaviour_errors = None
    worst_pct = linear_pct
    if behavioural is not None:
        _, behaviour_errors = cycle_errors(behavioural, behave.LEVEL)
        cycles = min(behaviour_errors.size, errors.size)
        if cycles < 2 * last:
            raise ValueError(f"the behavioural run compared {behaviour_errors.size} cycles, "
                             f"at least {2 * last} are needed")
        behaviour_errors = behaviour_errors[:cycles]
        behavioural_pct = measure.model_error_pct(model_time[:cycles], behaviour_errors,
                                                  model_time[:cycles], errors[:cycles])
        worst_pct = max(linear_pct, behavioural_pct)

    power_start = start
    quarter = {}
    if qen_at is not None:
        quarter = quarter_rate(run, level, start, stop, qen_at)
        quarter["power_half_mw"] = window_power(time, run["isupply"], vdd, start, qen_at) * 1e3
        power_start = ref_times[ref_times > qen_at][0]

    result = {
        "lock_error_ps": measure.lock_error(errors, last) * 1e12,
        "spe_ps": abs(measure.static_phase_error(errors, last)) * 1e12,
        "spe_signed_ps": measure.static_phase_error(errors, last) * 1e12,
        "spur_dbc": measure.spur_dbc(out_edges, f_ref),
        "power_mw": window_power(time, run["isupply"], vdd, power_start, stop) * 1e3,
        "model_error_pct": worst_pct,
        "model_error_linear_pct": linear_pct,
        "initial_error_ps": errors[0] * 1e12,
        "cycles": errors.size,
    }
    if behaviour_errors is not None:
        result["model_error_behavioural_pct"] = behavioural_pct
    result.update(quarter)
    return result, (ref_times, errors, model_errors, behaviour_errors)


def plot(path, run, traces, title=None, qen_at=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ref_times, errors, model_errors, behaviour_errors = traces
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    upper.plot(ref_times * 1e9, errors * 1e12, "o-", markersize=2.5, label="transistors")
    upper.plot(ref_times * 1e9, model_errors * 1e12, "--", label="linear model")
    if behaviour_errors is not None:
        upper.plot(ref_times[:behaviour_errors.size] * 1e9, behaviour_errors * 1e12, ":",
                   label="behavioural model")
    if title:
        upper.set_title(title, fontsize=9)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.legend()
    lower.plot(run["time"] * 1e9, run["vctrl"], linewidth=0.8)
    if qen_at is not None:
        for axes in (upper, lower):
            axes.axvline(qen_at * 1e9, color="tab:red", linewidth=0.8, linestyle="--")
        upper.annotate("qen rises", (qen_at * 1e9, 0), xytext=(4, 12), textcoords="offset points",
                       color="tab:red", fontsize=8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazclk.lockrun", description=__doc__.split("\n")[0])
    parser.add_argument("run", help="wrdata file of the lock run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--fref", type=float, default=250e6)
    parser.add_argument("--step-ps", type=float, required=True, help="phase error set at the start")
    parser.add_argument("--icp", type=float, required=True, help="measured pump current (A)")
    parser.add_argument("--kvco", type=float, required=True, help="measured |Kvco| (Hz/V)")
    parser.add_argument("--n", type=int, required=True)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        parser.add_argument(f"--{name}", type=float, required=True)
    parser.add_argument("--rscale", type=float, default=1.0)
    parser.add_argument("--cscale", type=float, default=1.0)
    parser.add_argument("--offset-ppm", type=float, default=0.0,
                        help="ring frequency offset at the preset, measured in the loop deck")
    parser.add_argument("--offset-charge", type=float, default=0.0,
                        help="detector and pump charge into the filter at zero phase error (C)")
    parser.add_argument("--charge-curve", type=cli.charge_curve, metavar="PS:C,...",
                        help="detector and pump charge into the filter at each phase error, in place of "
                             "--offset-charge")
    parser.add_argument("--behavioural", help="wrdata file of the behavioural run on the same stimulus")
    parser.add_argument("--qen-at", type=float, help="time at which qen rises (s)")
    parser.add_argument("--plot", help="PNG of the phase error and vctrl")
    parser.add_argument("--title", help="title of the plot")
    args = parser.parse_args(argv)

    lpf = loop.Filter(args.r1, args.c1, args.c2, args.r3, args.c3, args.rscale, args.cscale)
    run = load(args.run)
    behavioural = load_behavioural(args.behavioural) if args.behavioural else None
    result, traces = figures(run, args.vdd, args.fref, args.icp, args.kvco, args.n, lpf,
                             offset=args.offset_ppm * 1e-6, behavioural=behavioural,
                             offset_charge=args.offset_charge, charge_curve=args.charge_curve,
                             qen_at=args.qen_at)
    if abs(result["initial_error_ps"] - args.step_ps) > 0.5 * args.step_ps:
        print(f"initial phase error {result['initial_error_ps']:.3g} ps, {args.step_ps:.3g} ps was set",
              file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, run, traces, args.title, args.qen_at)
    return 0


if __name__ == "__main__":
    sys.exit(main())
