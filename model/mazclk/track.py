# ----------------------------------------------------------------------------
# track.py  the tracking path's need: the move in frequency that holds vctrl
#           at vcal_mid after a drift of temperature and supply
# ----------------------------------------------------------------------------
#
# A channel calibrated at one end of the temperature range keeps its band.
# After the drift, the ring on that band at vcal_mid runs at f_drift, and the
# tracking path must bring it back to the channel's target f_target, so that
# the loop holds vctrl at vcal_mid and keeps the whole fine range for a write:
#
#     heating (calibrated cold, read hot with the supply sagged):
#         need_up   = f_target / f_drift - 1        (above the calibration code)
#     cooling (calibrated hot, read cold with the supply raised):
#         need_down = 1 - f_target / f_drift        (below the calibration code)
#
# The terms are ratios, so a fall of 12.2% needs 1/0.878 - 1 = 13.9% up.
# The worst channel is the one with the largest need; ties go to the lowest
# channel.

import argparse
import math
import sys


def _checked(entries):
    if not entries:
        raise ValueError("no channel was given")
    for channel, pair in entries.items():
        if isinstance(channel, bool) or not isinstance(channel, int) or channel < 0:
            raise ValueError(f"channel {channel!r} is not a whole number")
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise ValueError(f"channel {channel} needs a target and a drifted frequency, got {pair!r}")
        for name, value in zip(("target", "drifted frequency"), pair):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} of channel {channel} is not a positive frequency: {value!r}")


def need_up(entries):
    """{channel: percent above the calibration code} after heating.

    entries maps a channel to (f_target, f_drift) in Hz.
    """
    _checked(entries)
    return {channel: (target / drifted - 1.0) * 100.0 for channel, (target, drifted) in entries.items()}


def need_down(entries):
    """{channel: percent below the calibration code} after cooling.

    entries maps a channel to (f_target, f_drift) in Hz.
    """
    _checked(entries)
    return {channel: (1.0 - target / drifted) * 100.0 for channel, (target, drifted) in entries.items()}


def worst(needs):
    """(channel, percent) of the largest need; ties go to the lowest channel."""
    if not needs:
        raise ValueError("no channel was given")
    channel = min(needs, key=lambda item: (-needs[item], item))
    return channel, needs[channel]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _entry(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"'{text}' is not CHANNEL:TARGET_HZ:DRIFTED_HZ")
    try:
        channel = int(parts[0])
    except ValueError:
        raise argparse.ArgumentTypeError(f"channel in '{text}' is not a whole number") from None
    try:
        target, drifted = float(parts[1]), float(parts[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"frequencies in '{text}' are not two numbers") from None
    return channel, (target, drifted)


def _entries(items, name):
    entries = {}
    for channel, pair in items:
        if channel in entries:
            raise ValueError(f"channel {channel} is given twice for {name}")
        entries[channel] = pair
    return entries


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m mazclk.track",
                                     description="Need of the tracking path, printed as `name = value` lines.")
    commands = parser.add_subparsers(dest="command", required=True)
    need = commands.add_parser("need", help="the need of every channel after heating and after cooling")
    need.add_argument("--up", type=_entry, action="append", required=True, metavar="CH:TARGET:DRIFTED",
                      help="a channel calibrated cold, its target and its ring read hot at vcal_mid (Hz)")
    need.add_argument("--down", type=_entry, action="append", required=True, metavar="CH:TARGET:DRIFTED",
                      help="a channel calibrated hot, its target and its ring read cold at vcal_mid (Hz)")
    return parser


def _print(name, value):
    print(f"{name} = {value:.6g}")


def run_need(args):
    up = need_up(_entries(args.up, "heating"))
    down = need_down(_entries(args.down, "cooling"))
    for channel in sorted(up):
        _print(f"need_up_pct_{channel}", up[channel])
    for channel in sorted(down):
        _print(f"need_down_pct_{channel}", down[channel])
    channel, value = worst(up)
    print(f"need_up_channel = {channel}")
    _print("need_up_pct", value)
    channel, value = worst(down)
    print(f"need_down_channel = {channel}")
    _print("need_down_pct", value)


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        {"need": run_need}[args.command](args)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
