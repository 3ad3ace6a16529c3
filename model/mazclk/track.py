# ----------------------------------------------------------------------------
# track.py  the tracking path's need, and the steps of its DAC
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
# Tracking DAC steps
# ----------------------------------------------------------------------------
#
# The code c has c >> 8 of the seven segments on and the binary bits of
# c & 255. With the currents of the slices read in one operating point, the
# DAC's current at every code is
#
#     I(c) = sum of the segments below c >> 8 + sum of the bits set in c & 255
#
# and a step of one code is I(c + 1) - I(c). A carry into segment k sets that
# segment against the eight bits, so its step varies with their mismatch. The
# step in frequency is S(c) (I(c + 1) - I(c)), with S the ring's measured
# d ln f / dI at that code.

SEGMENTS = 7
BITS = 8
TOP = (SEGMENTS + 1) * 2 ** BITS - 1


def dac_currents(segments, bits):
    """DAC current at every code 0 to TOP from the segment and bit currents.

    segments lists the seven segment currents (segment 0 first) and bits the
    eight bit currents (bit 0 first), in A.
    """
    for name, values, count in (("segment", segments, SEGMENTS), ("bit", bits, BITS)):
        if len(values) != count:
            raise ValueError(f"{count} {name} currents are needed, got {len(values)}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"a {name} current is not a number: {value!r}")
    below = [0.0]
    for value in segments:
        below.append(below[-1] + value)
    binary = [0.0] * 2 ** BITS
    for code in range(1, 2 ** BITS):
        binary[code] = sum(bits[bit] for bit in range(BITS) if code >> bit & 1)
    return [below[code >> BITS] + binary[code & (2 ** BITS - 1)] for code in range(TOP + 1)]


def dac_steps(segments, bits, sensitivity):
    """[(code, step in percent)] for the steps from code to code + 1.

    sensitivity(code) gives d ln f / dI at that code, in 1/A.
    """
    currents = dac_currents(segments, bits)
    steps = []
    for code in range(TOP):
        gain = sensitivity(code)
        if not math.isfinite(gain) or gain <= 0:
            raise ValueError(f"sensitivity at code {code} is not positive: {gain!r}")
        steps.append((code, 100.0 * gain * (currents[code + 1] - currents[code])))
    return steps


def interpolated(points):
    """Sensitivity at any code, linear between {code: d ln f / dI} points and
    held beyond the first and the last."""
    if len(points) < 2:
        raise ValueError("the sensitivity needs two codes or more")
    codes = sorted(points)

    def at(code):
        if code <= codes[0]:
            return points[codes[0]]
        for low, high in zip(codes, codes[1:]):
            if code <= high:
                return points[low] + (points[high] - points[low]) * (code - low) / (high - low)
        return points[codes[-1]]
    return at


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
    steps = commands.add_parser("steps", help="the smallest and largest step of the DAC from its slice currents")
    steps.add_argument("--segments", type=float, nargs=SEGMENTS, required=True, metavar="A",
                       help="segment currents, segment 0 first")
    steps.add_argument("--bits", type=float, nargs=BITS, required=True, metavar="A",
                       help="bit currents, bit 0 first")
    steps.add_argument("--sensitivity", type=_point, action="append", required=True, metavar="CODE:PER_A",
                       help="the ring's d ln f / dI at a code, two or more")
    return parser


def _point(text):
    parts = text.split(":")
    try:
        code, value = int(parts[0]), float(parts[1])
    except (ValueError, IndexError):
        raise argparse.ArgumentTypeError(f"'{text}' is not CODE:SENSITIVITY") from None
    if len(parts) != 2 or not 0 <= code <= TOP:
        raise argparse.ArgumentTypeError(f"'{text}' is not CODE:SENSITIVITY with a code of 0 to {TOP}")
    return code, value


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


def run_steps(args):
    points = {}
    for code, value in args.sensitivity:
        if code in points:
            raise ValueError(f"code {code} is given twice")
        points[code] = value
    steps = dac_steps(args.segments, args.bits, interpolated(points))
    low = min(steps, key=lambda item: (item[1], item[0]))
    high = max(steps, key=lambda item: (item[1], -item[0]))
    print(f"step_min_code = {low[0]}")
    _print("step_min_pct", low[1])
    print(f"step_max_code = {high[0]}")
    _print("step_max_pct", high[1])
    backward = sum(1 for _, step in steps if step < 0)
    print(f"steps_backward = {backward}")


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        {"need": run_need, "steps": run_steps}[args.command](args)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
