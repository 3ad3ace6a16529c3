# ----------------------------------------------------------------------------
# relock.py  relock after a channel write, and the worst pair
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from . import behave, loop, sampled

WARM_CYCLES = 60


# ----------------------------------------------------------------------------
# Relock of one pair, pulse by pulse
# ----------------------------------------------------------------------------

def write_relock(tuning, n_from, n_to, icp_from, icp_to, lpf, f_ref, lead, trim_delay, window,
                 offset_charge=0.0, limit=behave.LIMIT, hold=behave.HOLD):
    """Relock of the pulse-by-pulse loop after a write from n_from to n_to.

    lead is the time from the write request to the last feedback edge that
    counts n_from, and the relock is read from the request, over `window`,
    with the measure of the behavioural run (behave.settle).
    """
    for value, name in ((lead, "lead"), (window, "window")):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative, got {value}")
    period = 1 / f_ref
    if window < (hold + 2) * period:
        raise ValueError(f"a window of {window:.4g} s is shorter than {hold} cycles")
    vlock_from = tuning.vctrl(n_from * f_ref)
    vlock_to = tuning.vctrl(n_to * f_ref)
    after = math.ceil((window - lead) / period) + 2
    ref, fb, written = sampled.write_edges(tuning, n_from, n_to, icp_from, icp_to, lpf, f_ref,
                                           WARM_CYCLES, after, trim_delay, offset_charge)
    request = written - lead
    seconds, _ = behave.settle(ref, fb, request, request + window, limit, hold)
    errors = (fb - ref)[ref > written]
    return {
        "relock_s": seconds,
        "peak_s": float(errors[abs(errors).argmax()]),
        "vlock_from": vlock_from,
        "vlock_to": vlock_to,
        "kvco_from": tuning.slope(vlock_from),
        "kvco_to": tuning.slope(vlock_to),
    }


# ----------------------------------------------------------------------------
# Worst pair
# ----------------------------------------------------------------------------

def worst(figures):
    """(identifier, relock) of the longest relock; ties go to the lowest identifier.

    figures maps a pair's whole-number identifier to its relock, which must be
    finite and not negative.
    """
    if not figures:
        raise ValueError("no pair was given")
    for key, value in figures.items():
        if isinstance(key, bool) or not isinstance(key, int):
            raise ValueError(f"pair identifier {key!r} is not a whole number")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"relock of pair {key} is not a finite time: {value!r}")
    key = min(figures, key=lambda item: (-figures[item], item))
    return key, figures[key]


def _figure(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not ID:NS")
    try:
        key = int(parts[0])
    except ValueError:
        raise argparse.ArgumentTypeError(f"pair identifier in '{text}' is not a whole number") from None
    try:
        value = float(parts[1])
    except ValueError:
        raise argparse.ArgumentTypeError(f"relock in '{text}' is not a number") from None
    return key, value


def _table(text):
    """Tuning table from 'V:HZ,V:HZ,...'."""
    volts, hertz = [], []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2:
            raise argparse.ArgumentTypeError(f"tuning point '{item}' is not V:HZ")
        try:
            volts.append(float(parts[0]))
            hertz.append(float(parts[1]))
        except ValueError:
            raise argparse.ArgumentTypeError(f"tuning point '{item}' is not two numbers") from None
    return volts, hertz


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.relock",
                                     description="Relock after a channel write, printed as `name = value` lines.")
    commands = parser.add_subparsers(dest="command", required=True)

    pair = commands.add_parser("sampled", help="relock_ns of one write on the pulse-by-pulse loop")
    pair.add_argument("--tuning", type=_table, required=True, metavar="V:HZ,...",
                      help="the band's tuning table as the behavioural deck takes it")
    pair.add_argument("--n-from", type=int, required=True)
    pair.add_argument("--n-to", type=int, required=True)
    pair.add_argument("--icp-from", type=float, required=True, help="pump current times detector gain (A)")
    pair.add_argument("--icp-to", type=float, required=True)
    pair.add_argument("--fref", type=float, required=True)
    pair.add_argument("--lead", type=float, required=True,
                      help="write request to the last feedback edge that counts the old ratio (s)")
    pair.add_argument("--trim-delay", type=int, required=True,
                      help="reference cycles from that edge to the new trim code")
    pair.add_argument("--window", type=float, required=True, help="time judged after the request (s)")
    pair.add_argument("--offset-charge", type=float, required=True,
                      help="detector charge a cycle at zero error (C); write --offset-charge=VALUE")
    for name in ("r1", "c1", "c2", "r3", "c3"):
        pair.add_argument(f"--{name}", type=float, required=True)

    choice = commands.add_parser("worst", help="the pair with the longest relock")
    choice.add_argument("figure", type=_figure, nargs="*", metavar="ID:NS")
    return parser


def _print(name, value):
    print(f"{name} = {value:.6g}")


def run_sampled(args):
    tuning = sampled.Tuning(*args.tuning)
    lpf = loop.Filter(args.r1, args.c1, args.c2, args.r3, args.c3)
    result = write_relock(tuning, args.n_from, args.n_to, args.icp_from, args.icp_to, lpf, args.fref,
                          args.lead, args.trim_delay, args.window, args.offset_charge)
    _print("relock_ns", result["relock_s"] * 1e9)
    _print("peak_ps", result["peak_s"] * 1e12)
    _print("vlock_from_v", result["vlock_from"])
    _print("vlock_to_v", result["vlock_to"])
    _print("kvco_from_ghz_per_v", result["kvco_from"] / 1e9)
    _print("kvco_to_ghz_per_v", result["kvco_to"] / 1e9)


def run_worst(args):
    figures = {}
    for key, value in args.figure:
        if key in figures:
            raise ValueError(f"pair {key} is given twice")
        figures[key] = value
    key, value = worst(figures)
    print(f"worst = {key}")
    _print("relock_ns", value)


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        {"sampled": run_sampled, "worst": run_worst}[args.command](args)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
