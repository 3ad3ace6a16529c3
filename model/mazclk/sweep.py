# ----------------------------------------------------------------------------
# sweep.py  channel and band sweeps, lock reading and result tables
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib

import numpy as np

from . import behave
from .loop import F_REF

CHANNELS    = (0, 1, 2, 3, 4)
N_BASE      = 28
FREE_N      = 30
CORNERS     = ("tt", "ss", "ff")
MISSING     = "-"
TAIL        = 100e-9

CHANNEL_COLUMNS = ("channel", "n", "band_fit", "trim_fit", "band", "trim", "cal_fail", "coldlock_us",
                   "lock_vctrl", "kvco_ghz_per_v", "icp_ua", "crossover_mhz", "pm_deg", "note")
BAND_COLUMNS = ("band", "f020_ghz", "f0325_ghz", "f045_ghz", "kvco0325_ghz_per_v", "carries",
                "channel", "n", "target_ghz", "count_lo", "count_hi", "trim", "trim_ok", "vlock",
                "kvco_lock_ghz_per_v", "icp_ua", "crossover_mhz", "pm_deg", "note")
TABLES = {"channels": ("sweep_channels", CHANNEL_COLUMNS),
          "bands": ("sweep_bands", BAND_COLUMNS)}


# ----------------------------------------------------------------------------
# Cold lock of one channel
# ----------------------------------------------------------------------------

def channel_lock(run, release, stop, limit=behave.LIMIT, hold=behave.HOLD):
    """Words, vctrl and cold lock of a run from reset, failures kept as a note.

    The cold lock is read as the model bench reads it (behave.lock_figures
    with no write). A run that raised cal_fail or never settled gives no cold
    lock and says why; the words and vctrl are read over the last 100 ns in
    every case.
    """
    time = run["time"]
    if time.size < 2 or not (release < stop):
        raise ValueError(f"the run or its window [{release}, {stop}) is empty")
    end = min(stop, float(time[-1]))
    tail = (time >= end - TAIL) & (time < end)
    if not np.any(tail):
        raise ValueError(f"no samples in the last {TAIL * 1e9:.3g} ns before {end:.4g} s")
    result = {
        "band": int(np.round(np.mean(run["band"][tail]))),
        "trim": int(np.round(np.mean(run["trim"][tail]))),
        "vctrl": float(np.mean(run["vctrl"][tail])),
        "cal_fail": int(bool(np.any(run["cal_fail"] > behave.LEVEL))),
        "cal_done": int(bool(run["cal_done"][tail][-1] > behave.LEVEL)),
        "coldlock_s": None,
        "note": "",
    }
    if result["cal_fail"]:
        raised = behave.flag_time(run, "cal_fail", float(time[0]), float(time[-1]) + 1)
        result["note"] = f"cal_fail raised at {raised * 1e6:.4g} us"
        return result
    try:
        figures = behave.lock_figures(run, release, [], stop, limit, hold)
    except ValueError as error:
        result["note"] = f"no cold lock: {error}"
        return result
    result["coldlock_s"] = figures["coldlock_s"]
    return result


# ----------------------------------------------------------------------------
# Target of a band
# ----------------------------------------------------------------------------

def band_target(f_325, f_mid, carried, f_ref=F_REF):
    """Channel, N and target frequency at which a band is trimmed and judged.

    A band that band search gives to one or more channels takes the one whose
    target lies nearest its 0.325 V frequency (the lower channel on a tie).
    A band that carries no channel takes N = 30 and its own frequency at
    vcal_mid, so that it locks at vcal_mid. Returns (channel or None, n, Hz).
    """
    for value, name in ((f_325, "frequency at 0.325 V"), (f_mid, "frequency at vcal_mid"),
                        (f_ref, "reference")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
    carried = sorted(set(carried))
    for channel in carried:
        if channel not in CHANNELS:
            raise ValueError(f"channel {channel!r} is not one of {CHANNELS}")
    if not carried:
        return None, FREE_N, float(f_mid)
    channel = min(carried, key=lambda c: (abs((N_BASE + c) * f_ref - f_325), c))
    return channel, N_BASE + channel, float((N_BASE + channel) * f_ref)


# ----------------------------------------------------------------------------
# Result tables of a run folder
# ----------------------------------------------------------------------------
# A table is written by its bench, tab-separated: "# key = value" lines for the
# corner, one header line naming the columns, and one line a row, with "-"
# where a figure is missing.

def read_table(path, columns):
    """(conditions, rows) of a sweep table; rows are dicts of text."""
    if not os.path.isfile(path):
        raise ValueError(f"sweep table {path} does not exist")
    with open(path) as handle:
        text = handle.read()
    if text and not text.endswith("\n"):
        raise ValueError(f"sweep table {path} ends in a truncated line")
    conditions = {}
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if not equals or not key.strip():
                raise ValueError(f"{path} line {number} is a garbled condition: {line!r}")
            conditions[key.strip()] = value.strip()
            continue
        fields = line.split("\t")
        if header is None:
            if tuple(fields) != tuple(columns):
                raise ValueError(f"{path} has the columns {fields}, {list(columns)} expected")
            header = fields
            continue
        if len(fields) != len(columns):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, {len(columns)} expected")
        row = dict(zip(columns, fields))
        for name in columns:
            if name in ("note", "carries") or row[name] == MISSING:
                continue
            try:
                value = float(row[name])
            except ValueError:
                raise ValueError(f"{path} line {number}: {name} is not a number: {row[name]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {name} is not finite")
        rows.append(row)
    if header is None:
        raise ValueError(f"sweep table {path} has no header line")
    return conditions, rows


def read_log(path):
    """(figures, first error line) of a command bench's log."""
    figures = {}
    error = ""
    with open(path, errors="replace") as handle:
        for line in handle:
            line = line.rstrip("\n")
            name, equals, value = line.partition(" = ")
            if equals and name.strip().isidentifier():
                try:
                    figures[name.strip()] = float(value)
                    continue
                except ValueError:
                    pass
            if line.strip() and not error:
                error = line.strip()
    return figures, error


def number(row, name):
    text = row.get(name, MISSING)
    return None if text == MISSING else float(text)


def limits(path):
    """Cold-lock maximum and phase-margin minimum of the locked rows."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        return rows["cold_lock"]["max"], rows["phase_margin"]["min"]
    except KeyError as error:
        raise ValueError(f"{path} has no cold_lock max or phase_margin min ({error})") from None


def corner_runs(folders, bench):
    """Folder of each corner's run, from the bench folders given."""
    found = {}
    for folder in folders:
        for corner in CORNERS:
            path = os.path.join(folder, corner)
            if os.path.isdir(path):
                if corner in found:
                    raise ValueError(f"corner {corner} has two runs: {found[corner]} and {path}")
                found[corner] = path
    return found


def load_corner(path, kind):
    """Everything the report needs of one corner, or why it is missing."""
    bench, columns = TABLES[kind]
    record = {"ran": False, "figures": {}, "conditions": {}, "rows": [], "problem": ""}
    if path is None:
        record["problem"] = "the bench did not run at this corner"
        return record
    log = os.path.join(path, "command.log")
    if not os.path.isfile(log):
        record["problem"] = f"the bench did not run: no command.log in {path}"
        return record
    record["figures"], error = read_log(log)
    record["ran"] = bool(record["figures"]) or os.path.isfile(os.path.join(path, f"{bench}.tsv"))
    try:
        record["conditions"], record["rows"] = read_table(os.path.join(path, f"{bench}.tsv"), columns)
    except ValueError as problem:
        record["problem"] = str(problem)
    if error:
        record["problem"] = "; ".join(filter(None, [record["problem"], f"the bench stopped: {error}"]))
    if not record["ran"]:
        record["problem"] = record["problem"] or "the bench printed no figure"
    return record


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _cell(row, name, digits):
    value = number(row, name)
    return MISSING if value is None else f"{value:.{digits}f}"


def _integer(row, name):
    value = number(row, name)
    return MISSING if value is None else str(int(round(value)))


def _conditions(record):
    c = record["conditions"]
    if not c:
        return ""
    return (f" ({c.get('vdd', '?')} V, {c.get('temp', '?')} °C, rscale {c.get('rscale', '?')}, "
            f"cscale {c.get('cscale', '?')})")


def _setup(kind, record):
    """Sentence on the ladder, detector and vco input of a corner, where the run wrote them."""
    c = record["conditions"]
    if "vcal" not in c:
        return ""
    levels = c["vcal"].split()
    text = f"The calibration ladder reads {', '.join(levels[:-1])} and {levels[-1]} V."
    if kind == "bands" and {"pd_gain", "cin_ff", "reference"} <= c.keys():
        text += (f" The detector gain is {c['pd_gain']} and the vco input {c['cin_ff']} fF, "
                 f"both at the lock point of {c['reference']}.")
    if kind == "channels" and {"detector", "cin_ff"} <= c.keys():
        text += f" The fit takes the detector's {c['detector']} and a vco input of {c['cin_ff']} fF."
    return text


def _worst(rows, name, pick):
    values = [(number(row, name), row) for row in rows if number(row, name) is not None]
    return pick(values, key=lambda pair: pair[0]) if values else (None, None)


def channel_notes(row, coldlock_max, pm_min):
    notes = [row["note"]] if row["note"] != MISSING and row["note"] else []
    coldlock = number(row, "coldlock_us")
    margin = number(row, "pm_deg")
    if coldlock is not None and coldlock > coldlock_max:
        notes.append(f"cold lock above {coldlock_max:g} us")
    if margin is not None and margin < pm_min:
        notes.append(f"margin below {pm_min:g} deg")
    return "; ".join(notes)


def band_notes(row, pm_min):
    notes = [row["note"]] if row["note"] != MISSING and row["note"] else []
    margin = number(row, "pm_deg")
    if margin is not None and margin < pm_min:
        notes.append(f"margin below {pm_min:g} deg")
    return "; ".join(notes)


def channels_section(record, coldlock_max, pm_min):
    lines = ["| Channel | N | Band | Trim | cal_fail | Cold lock (µs) | Lock vctrl (V) | Kvco (GHz/V) "
             "| Icp (µA) | Crossover (MHz) | Phase margin (deg) | Note |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in record["rows"]:
        band = f"{_integer(row, 'band')} ({_integer(row, 'band_fit')})"
        trim = f"{_integer(row, 'trim')} ({_integer(row, 'trim_fit')})"
        lines.append(f"| {_integer(row, 'channel')} | {_integer(row, 'n')} | {band} "
                     f"| {trim} | {_integer(row, 'cal_fail')} | {_cell(row, 'coldlock_us', 3)} "
                     f"| {_cell(row, 'lock_vctrl', 4)} | {_cell(row, 'kvco_ghz_per_v', 3)} "
                     f"| {_cell(row, 'icp_ua', 2)} | {_cell(row, 'crossover_mhz', 2)} "
                     f"| {_cell(row, 'pm_deg', 1)} | {channel_notes(row, coldlock_max, pm_min)} |")
    return lines


def bands_section(record, pm_min):
    lines = ["| Band | f at 0.20 V (GHz) | f at 0.325 V (GHz) | f at 0.45 V (GHz) | Kvco at 0.325 V (GHz/V) "
             "| Carries | Judged at | N | Target (GHz) | Counts at vcal_lo, vcal_hi | Trim | trim_ok "
             "| Lock vctrl (V) | Kvco at lock (GHz/V) | Icp (µA) | Crossover (MHz) | Phase margin (deg) | Note |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in record["rows"]:
        carries = row["carries"] if row["carries"] != MISSING else "none"
        channel = number(row, "channel")
        judged = f"channel {int(channel)}" if channel is not None else "vcal_mid"
        counts = MISSING
        if number(row, "count_lo") is not None and number(row, "count_hi") is not None:
            counts = f"{_integer(row, 'count_lo')}, {_integer(row, 'count_hi')}"
        lines.append(f"| {_integer(row, 'band')} | {_cell(row, 'f020_ghz', 3)} | {_cell(row, 'f0325_ghz', 3)} "
                     f"| {_cell(row, 'f045_ghz', 3)} | {_cell(row, 'kvco0325_ghz_per_v', 3)} | {carries} "
                     f"| {judged} | {_integer(row, 'n')} | {_cell(row, 'target_ghz', 3)} | {counts} "
                     f"| {_integer(row, 'trim')} | {_integer(row, 'trim_ok')} | {_cell(row, 'vlock', 4)} "
                     f"| {_cell(row, 'kvco_lock_ghz_per_v', 3)} | {_cell(row, 'icp_ua', 2)} "
                     f"| {_cell(row, 'crossover_mhz', 2)} | {_cell(row, 'pm_deg', 1)} "
                     f"| {band_notes(row, pm_min)} |")
    return lines


def _cpu(record):
    seconds = record["figures"].get("cpu_s")
    return MISSING if seconds is None else f"{seconds / 60:.1f}"


def _text(value, digits):
    return MISSING if value is None else f"{value:.{digits}f}"


CHANNEL_INTRO = """\
# Channel sweep

Every channel (N = 28 to 32) is locked from reset on the behavioural loop
with the controller mazclk_ctrl, at each corner, on the fit that the same run
measures from block runs of the schematic (bench/sweep_channels.tcl). Channel 2
is the controller's reset channel. Every other channel is written 22.5 ns
after the start, which restarts calibration two reference cycles later, and
its cold lock is still counted from the reset release. The cold lock is read
to 10 ps of phase error held for 25 cycles with lock asserted, within 3.6 µs.
The phase margin is the linear model at the band, trim code and lock vctrl
that the controller reached, with Kvco from two ring points 30 mV apart
around that vctrl, the fit's pump current at the trim code times its detector
gain, and the filter read at the corner with the measured vco input
capacitance in C3. Band and trim are the controller's, with those that band
search and the trim law predict on the fitted ring in parentheses. Every
figure is model on schematic block runs.
"""

BAND_INTRO = """\
# Band sweep

Every band 0 to 15 is read on the schematic ring at each corner
(bench/sweep_bands.tcl), loaded as in the loop, at 0.20, 0.325 and 0.45 V
and at the calibration ladder. Kvco at 0.325 V is the slope between 0.31 and
0.34 V. Band search, replayed on the counts at vcal_mid, gives the channels
that each band carries. A band is trimmed and judged at the channel it
carries whose target lies nearest its 0.325 V frequency, and a band that
carries none at N = 30 with its own vcal_mid frequency as the target. The
trim law is applied to the 128-cycle counts predicted at vcal_lo and
vcal_hi, and trim_ok is 0 where the code clamps or the target lies outside
the extended counts. A band that carries no channel always holds its own
target inside its counts, so only the clamp of its code is judged. The phase
margin is the linear model with Kvco from two ring points 30 mV apart around
the lock vctrl, the pump's DC current at the trim code and lock vctrl times
the detector gain measured once at the corner (at channel 2's lock point),
and the filter read at the corner with the vco input capacitance measured at
the same point in C3. Tuning figures are schematic, margins are model on
schematic block runs.
"""


def report(kind, folders, command, limits_path):
    """Markdown text of the sweep and whether every corner ran."""
    if kind not in TABLES:
        raise ValueError(f"kind must be one of {sorted(TABLES)}, got {kind!r}")
    coldlock_max, pm_min = limits(limits_path)
    runs = corner_runs(folders, TABLES[kind][0])
    records = {corner: load_corner(runs.get(corner), kind) for corner in CORNERS}
    every_ran = all(record["ran"] for record in records.values())

    lines = [f"Generated by `python -m mazclk.sweep report {kind}` from the runs of `{command}`, "
             "do not edit.", ""]
    lines += (CHANNEL_INTRO if kind == "channels" else BAND_INTRO).splitlines()
    lines += ["", "## 1. Summary", ""]
    if kind == "channels":
        lines += ["The worst figures of each corner are given in the table below. A channel with a "
                  "failure has no cold lock or no margin, and its reason is in its corner's table.", "",
                  "| Corner | Slowest cold lock (µs) | Channel | Least margin (deg) | Channel "
                  "| cal_fail raised | Channels with a failure | CPU (min) | Run |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner, record in records.items():
            rows = record["rows"]
            coldlock, slow = _worst(rows, "coldlock_us", max)
            margin, weak = _worst(rows, "pm_deg", min)
            raised = sum(1 for row in rows if number(row, "cal_fail") == 1)
            failed = sum(1 for row in rows
                         if number(row, "coldlock_us") is None or number(row, "pm_deg") is None)
            failed += len(CHANNELS) - len(rows)
            lines.append(f"| {corner} | {_text(coldlock, 3)} | {_integer(slow, 'channel') if slow else MISSING} "
                         f"| {_text(margin, 1)} | {_integer(weak, 'channel') if weak else MISSING} "
                         f"| {raised} | {failed} | {_cpu(record)} "
                         f"| {'ran' if record['ran'] else 'did not run'} |")
    else:
        lines += ["The worst figures of each corner are given in the table below.", "",
                  "| Corner | Least margin (deg) | Band | Least margin of a band that carries a channel (deg) "
                  "| Band | Bands with trim_ok 0 | Bands with no margin | CPU (min) | Run |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner, record in records.items():
            rows = record["rows"]
            margin, weak = _worst(rows, "pm_deg", min)
            carrying = [row for row in rows if row["carries"] != MISSING]
            carried_margin, carried_weak = _worst(carrying, "pm_deg", min)
            clamped = [_integer(row, "band") for row in rows if number(row, "trim_ok") == 0]
            failed = sum(1 for row in rows if number(row, "pm_deg") is None) + 16 - len(rows)
            lines.append(f"| {corner} | {_text(margin, 1)} | {_integer(weak, 'band') if weak else MISSING} "
                         f"| {_text(carried_margin, 1)} "
                         f"| {_integer(carried_weak, 'band') if carried_weak else MISSING} "
                         f"| {', '.join(clamped) if clamped else 'none'} | {failed} | {_cpu(record)} "
                         f"| {'ran' if record['ran'] else 'did not run'} |")

    for index, (corner, record) in enumerate(records.items(), start=2):
        blocks = [[f"## {index}. Corner {corner}{_conditions(record)}"]]
        if record["problem"]:
            blocks.append([f"The run at {corner} has a failure: {record['problem']}."])
        if _setup(kind, record):
            blocks.append([_setup(kind, record)])
        if record["rows"]:
            noun = "channel" if kind == "channels" else "band"
            blocks.append([f"The table gives every {noun} at {corner}."])
            blocks.append(channels_section(record, coldlock_max, pm_min) if kind == "channels"
                          else bands_section(record, pm_min))
        elif not record["problem"]:
            blocks.append([f"The run at {corner} wrote no row."])
        lines.append("")
        for position, block in enumerate(blocks):
            lines += ([""] if position else []) + block
    return "\n".join(lines).rstrip() + "\n", every_ran


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _print(name, value):
    print(f"{name} = {value:.6g}")


def run_lock(args):
    run = behave.load(args.run)
    result = channel_lock(run, args.release, args.stop, args.limit, args.hold)
    for name in ("band", "trim", "vctrl", "cal_fail", "cal_done"):
        _print(name, result[name])
    _print("coldlock_ok", 0 if result["coldlock_s"] is None else 1)
    if result["coldlock_s"] is not None:
        _print("coldlock_us", result["coldlock_s"] * 1e6)
    if result["note"]:
        print(f"note: {result['note']}", file=sys.stderr)
    return 0


def run_target(args):
    channel, n, target = band_target(args.f325, args.fmid, args.carries, args.fref)
    _print("channel", -1 if channel is None else channel)
    _print("n", n)
    _print("target_hz", target)
    return 0


def run_report(args):
    text, every_ran = report(args.kind, args.runs, args.command, args.limits)
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {args.out}")
    if not every_ran:
        print(f"Error: the {args.kind} sweep did not run at every corner; see {args.out}", file=sys.stderr)
        return 1
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.sweep",
                                     description="Channel and band sweeps: lock reading and result tables.")
    commands = parser.add_subparsers(dest="command_name", required=True)

    lock = commands.add_parser("lock", help="words, vctrl and cold lock of a behavioural run from reset")
    lock.add_argument("run", help="wrdata file of the run")
    lock.add_argument("--release", type=float, required=True, help="reset release (s)")
    lock.add_argument("--stop", type=float, required=True, help="end of the window (s)")
    lock.add_argument("--limit", type=float, default=behave.LIMIT, help="phase error limit (s)")
    lock.add_argument("--hold", type=int, default=behave.HOLD, help="cycles the error must hold")

    target = commands.add_parser("target", help="channel, N and target at which a band is judged")
    target.add_argument("--f325", type=float, required=True, help="band frequency at 0.325 V (Hz)")
    target.add_argument("--fmid", type=float, required=True, help="band frequency at vcal_mid (Hz)")
    target.add_argument("--carries", type=int, nargs="*", default=[], help="channels band search gives it")
    target.add_argument("--fref", type=float, default=F_REF)

    write = commands.add_parser("report", help="doc/sweeps table from the run folders")
    write.add_argument("kind", choices=sorted(TABLES))
    write.add_argument("--runs", nargs="+", required=True, help="bench folders holding tt, ss and ff")
    write.add_argument("--out", required=True, help="markdown file to write")
    write.add_argument("--command", required=True, help="command that made the runs")
    write.add_argument("--limits", default="signoff/mazclk.limits.toml")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return {"lock": run_lock, "target": run_target, "report": run_report}[args.command_name](args)
    except (ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
