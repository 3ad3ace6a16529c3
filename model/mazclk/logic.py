# ----------------------------------------------------------------------------
# logic.py  predictions and run readings of the logic bench
# ----------------------------------------------------------------------------
"""Law predictions and run readings for bench/logic.tcl.

Both commands read a file of jobs, one a line, and print lines that start
with the job's key. Every error goes to stderr with exit code 1.
"""

import argparse
import math
import sys

import numpy as np

from . import behave, calib, measure

BANDS = calib.BAND_CODES

# second table of a run that records the words the loop leaves out
WORDS = ("time", "qen", "s", "bias_en")
CODES = ("band", "trim", "force", "s")

# 0.15 count for vctrl still settling from the force step when a trim
# window starts
SETTLING_COUNT = 0.15


# ----------------------------------------------------------------------------
# Counts the controller can see
# ----------------------------------------------------------------------------

def exact(frequency, n, cycles, fref):
    """cal_clk cycles in a window of `cycles` reference cycles, unrounded."""
    numerator, denominator = calib.CAL_RATIO
    return frequency * numerator * cycles / (denominator * n * fref)


def spread(n):
    """Peak-to-peak deviation of cal_clk edges from even spacing, in periods.

    The prescaler divides by 5 for the first s = n - 28 of its 7 cycles in an
    fdiv period and by 4 for the rest, and cal_clk toggles on its output.
    """
    calib._divide_ratio(n)
    s = n - 28
    edges = np.cumsum([0] + ([5] * s + [4] * (7 - s)) * 6)
    period = 2 * n / 7
    worst = 0.0
    for parity in (0, 1):
        picked = edges[parity::2]
        deviation = picked - np.arange(picked.size) * period
        worst = max(worst, (deviation.max() - deviation.min()) / period)
    return worst


def candidates(value, n):
    """Every count that a window of fixed length can give for an exact count."""
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"exact count must be finite and not negative, got {value!r}")
    reach = spread(n) + SETTLING_COUNT
    return list(range(max(math.ceil(value - reach) - 1, 0), math.floor(value + reach) + 2))


def joined(values):
    return ",".join(str(v) for v in sorted(values)) or "-"


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predict(fref, n, n_new, table):
    """Band, trim and rescale outcomes of the law on one parameter set.

    table holds, for every band, its ring frequency at vcal_lo, vcal_mid and
    vcal_hi. Returns the lines of the job without its key.
    """
    if len(table) != BANDS or any(len(row) != 3 for row in table):
        raise ValueError(f"the table needs 3 frequencies for each of {BANDS} bands")
    for row in table:
        for frequency in row:
            calib._positive(frequency, "ring frequency")
    lines = []
    counts = {b: calib.count(table[b][1], n, calib.SEARCH_CYCLES, fref) for b in range(BANDS)}
    lines.append(f"band {calib.band_search(counts)}")

    kept = set()

    def walk(seen):
        code = calib.band_trials(seen)
        if code is None:
            kept.add(calib.band_search(seen))
            return
        for k in candidates(exact(table[code][1], n, calib.SEARCH_CYCLES, fref), n):
            walk({**seen, code: k})

    walk({})
    lines.append(f"bands {joined(kept)}")

    # kept counts scaled to the new N as the controller rounds them
    def scale(count):
        return (count * n + n_new // 2) // n_new

    for b in range(BANDS):
        f_lo, _, f_hi = table[b]
        nominal = calib.trim_from_frequencies(f_lo, f_hi, n, fref)
        codes, oks, after = set(), set(), {}
        for lo in candidates(exact(f_lo, n, calib.TRIM_CYCLES, fref), n):
            for hi in candidates(exact(f_hi, n, calib.TRIM_CYCLES, fref), n):
                result = calib.trim(lo, hi)
                codes.add(result["code"])
                oks.add(int(result["ok"]))
                if n_new:
                    # keyed by the code before the write, which narrows the counts
                    scaled = calib.trim(scale(lo), scale(hi))
                    kept_codes, restarts = after.setdefault(result["code"], (set(), set()))
                    restarts.add(int(not scaled["in_reach"]))
                    if scaled["in_reach"]:
                        kept_codes.add(scaled["code"])
        lines.append(f"trim {b} {nominal['code']} {int(nominal['ok'])} {joined(codes)} {joined(oks)}")
        if n_new:
            scaled = calib.trim(scale(nominal["count_lo"]), scale(nominal["count_hi"]))
            for before, (kept_codes, restarts) in sorted(after.items()):
                lines.append(f"rescale {b} {before} {scaled['code']} {int(not scaled['in_reach'])} "
                             f"{joined(kept_codes)} {joined(restarts)}")
    return lines


# ----------------------------------------------------------------------------
# Readings of a run
# ----------------------------------------------------------------------------

def load_words(path, run):
    """Adds qen, s and bias_en from a words table on the run's own time points."""
    table = measure.read_wrdata(path, len(WORDS))
    time = run["time"]
    if table.shape[0] != time.size or np.any(np.abs(table[:, 0] - time) > 1e-15):
        raise ValueError(f"{path} is not on the time points of its run")
    for index, name in enumerate(WORDS[1:], start=1):
        run[name] = table[:, index]
    return run


def changes(run, cycle):
    """(column, time, cycle, value) of every settled change of each word and flag.

    qen, s and bias_en are read when the run holds them. A value seen in one
    sample only is a word in transition and is skipped.
    """
    time = run["time"]
    found = []
    columns = ["band", "trim", "force", "lock", "lol", "cal_done", "cal_fail"]
    columns += [name for name in WORDS[1:] if name in run]
    for column in columns:
        if column in CODES:
            values = np.rint(run[column]).astype(int)
        else:
            values = (run[column] > behave.LEVEL).astype(int)
        current = values[0]
        found.append((column, float(time[0]), 0, int(current)))
        for i in np.nonzero(np.diff(values))[0] + 1:
            if i + 1 < values.size and values[i + 1] != values[i]:
                continue
            if values[i] != current:
                current = values[i]
                found.append((column, float(time[i]), cycle(time[i]), int(current)))
    return found


def mark(run, errors, ref, at, later, clamp, hold):
    """Readings at a mark: worst phase error over the `hold` cycles before it,
    mean vctrl over them, and the lowest vctrl from the mark to the next force
    change with the first time it reaches the clamp (-1 if never)."""
    time = run["time"]
    before = np.nonzero(ref < at)[0][-hold:]
    phase = vmean = math.inf
    if before.size == hold and np.all(np.isfinite(errors[before])):
        phase = float(np.max(np.abs(errors[before]))) * 1e12
        span = (time >= ref[before[0]]) & (time < at)
        vmean = float(np.mean(run["vctrl"][span]))
    following = [t for t in later if t > at]
    window = (time >= at) & (time < (min(following) if following else math.inf))
    vmin, reached = math.inf, -1.0
    if np.any(window):
        vmin = float(np.min(run["vctrl"][window]))
        low = np.nonzero(window & (run["vctrl"] <= clamp))[0]
        if low.size:
            reached = float(time[low[0]])
    return phase, vmean, vmin, reached


def analyse(run, clamp, marks, hold):
    """Lines of one run without its key: changes, marks and end."""
    if hold < 1:
        raise ValueError(f"hold must be at least 1 cycle, got {hold}")
    time = run["time"]
    ref, fb = behave.detector_edges(run)
    if ref.size < 2:
        raise ValueError(f"{ref.size} reference edges, at least 2 are needed")
    errors = behave.cycle_errors(ref, fb)

    # the recorded reference crosses mid-level 51 ps after the detector's edge
    def cycle(t):
        return int(np.searchsorted(ref, t + 0.1e-9, side="right"))

    lines = []
    force_times = []
    seen = set()
    for column, when, index, value in changes(run, cycle):
        lines.append(f"change {column} {when:.9e} {index} {value}")
        if column == "force" and column in seen:
            force_times.append(when)
        seen.add(column)
    for at in marks:
        phase, vmean, vmin, reached = mark(run, errors, ref, at, force_times, clamp, hold)
        lines.append(f"mark {at:.9e} {cycle(at)} {phase:.6g} {vmean:.6g} {vmin:.6g} {reached:.9e}")
    lines.append(f"end {time[-1]:.9e} {cycle(time[-1])}")
    return lines


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


def _times(text):
    return [] if text == "-" else [_number(x, "a mark time") for x in text.split(",")]


def predict_job(line):
    """KEY FREF N N_NEW, then lo, mid and hi of each band."""
    fields = line.split()
    if len(fields) != 4 + 3 * BANDS:
        raise ValueError(f"a prediction job needs {4 + 3 * BANDS} fields, got {len(fields)}: {line[:60]!r}")
    key, fref, n, n_new, *numbers = fields
    try:
        n, n_new = int(n), int(n_new)
    except ValueError:
        raise ValueError(f"N and the new N must be whole numbers in {line[:60]!r}") from None
    if n_new:
        calib._divide_ratio(n_new)
    numbers = [_number(x, "a ring frequency") for x in numbers]
    table = [numbers[3 * b:3 * b + 3] for b in range(BANDS)]
    return key, predict(_number(fref, "the reference"), n, n_new, table)


def analyse_job(line, hold):
    """NAME, run file, words file or -, plot, title, clamp, marks and events, tab-separated."""
    fields = line.split("\t")
    if len(fields) != 8:
        raise ValueError(f"an analysis job needs 8 tab-separated fields, got {len(fields)}: {line[:60]!r}")
    name, path, words, plot, title, clamp, marks, events = fields
    run = behave.load(path)
    if words != "-":
        load_words(words, run)
    lines = analyse(run, _number(clamp, "the clamp"), _times(marks), hold)
    if plot != "-":
        behave.plot(plot, run, title, _times(events))
    return name, lines


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.logic", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    law = commands.add_parser("predict", help="band, trim and rescale outcomes of each parameter set")
    law.add_argument("jobs", help="file of jobs: KEY FREF N N_NEW and 48 frequencies")
    runs = commands.add_parser("analyse", help="changes, marks and end of each run")
    runs.add_argument("jobs", help="file of tab-separated jobs")
    runs.add_argument("--hold", type=int, default=behave.HOLD, help="cycles read before a mark")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        with open(args.jobs) as handle:
            jobs = [line.rstrip("\n") for line in handle if line.strip()]
        if not jobs:
            raise ValueError(f"{args.jobs} holds no job")
        for job in jobs:
            key, lines = predict_job(job) if args.command == "predict" else analyse_job(job, args.hold)
            for line in lines:
                print(f"{key} {line}")
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
