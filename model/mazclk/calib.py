# ----------------------------------------------------------------------------
# calib.py  controller counts, band search rule and trim law
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from .loop import F_REF, TRIM_BASE, TRIM_CODES, TRIM_M

# ----------------------------------------------------------------------------
# Controller constants
# ----------------------------------------------------------------------------

CAL_RATIO     = (7, 2)      # cal_clk = fvco * 7 / (2 N)
SEARCH_CYCLES = 32
TRIM_CYCLES   = 128
SEARCH_TARGET = 112         # fvco = N fref counts 7/2 per reference cycle
TRIM_TARGET   = 448
BAND_START    = 8
BAND_BITS     = 4
BAND_CODES    = 16


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def _divide_ratio(n):
    if isinstance(n, bool) or not isinstance(n, int) or not 28 <= n <= 32:
        raise ValueError(f"divide ratio must be an integer from 28 to 32, got {n!r}")
    return n


def count(frequency, n, cycles, f_ref=F_REF):
    """cal_clk cycles counted in a window of `cycles` reference cycles."""
    _positive(frequency, "frequency")
    _divide_ratio(n)
    _positive(f_ref, "reference frequency")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"window must be a positive number of cycles, got {cycles!r}")
    numerator, denominator = CAL_RATIO
    return math.floor(frequency * numerator * cycles / (denominator * n * f_ref))


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def band_trials(counts):
    """Next code that the search needs, or None once it has what it needs.

    counts maps band code to its 32-cycle count at vcal_mid. The search
    is replayed from the start on every call, so the caller measures the
    returned code and calls again.
    """
    code = 0
    bit = BAND_START
    while bit:
        trial = code | bit
        if trial not in counts:
            return trial
        if counts[trial] >= SEARCH_TARGET:
            code = trial
        bit >>= 1
    for wanted in (code, code + 1):
        if wanted < BAND_CODES and wanted not in counts:
            return wanted
    return None


def band_search(counts):
    """Band kept by the search, from the counts it visited."""
    for code, value in counts.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < BAND_CODES:
            raise ValueError(f"band code must be 0 to {BAND_CODES - 1}, got {code!r}")
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"count of band {code} must be a whole number, got {value!r}")
    missing = band_trials(counts)
    if missing is not None:
        raise ValueError(f"band search needs the count of code {missing}")

    code = 0
    bit = BAND_START
    while bit:
        if counts[code | bit] >= SEARCH_TARGET:
            code |= bit
        bit >>= 1
    if code + 1 < BAND_CODES:
        # ties keep the searched code
        if abs(counts[code + 1] - SEARCH_TARGET) < abs(counts[code] - SEARCH_TARGET):
            return code + 1
    return code


# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------

def trim(count_lo, count_hi, m=TRIM_M):
    """Trim code from the 128-cycle counts at vcal_lo and vcal_hi.

    Returns a dict with the code (clamped), the unclamped code, the
    difference, the reach extended by a third of the difference on each
    side, and whether calibration passes.
    """
    for name, value in (("count at vcal_lo", count_lo), ("count at vcal_hi", count_hi)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} must be a whole number, got {value!r}")
    delta = count_lo - count_hi
    if delta <= 0:
        # Kvco is negative, so vcal_lo must count more than vcal_hi
        return {"delta": delta, "code": 0, "code_raw": None, "reach_lo": count_hi,
                "reach_hi": count_lo, "in_reach": False, "ok": False}

    # round half up, as the divider in logic does
    raw = (2 * m + delta) // (2 * delta) - TRIM_BASE
    code = min(max(raw, 0), TRIM_CODES - 1)
    reach_lo = count_hi - delta // 3
    reach_hi = count_lo + delta // 3
    in_reach = reach_lo <= TRIM_TARGET <= reach_hi
    return {"delta": delta, "code": code, "code_raw": raw, "reach_lo": reach_lo,
            "reach_hi": reach_hi, "in_reach": in_reach, "ok": in_reach and raw == code}


def trim_from_frequencies(f_lo, f_hi, n, f_ref=F_REF, m=TRIM_M):
    """Trim law applied to the counts predicted from the ring at vcal_lo and vcal_hi."""
    count_lo = count(f_lo, n, TRIM_CYCLES, f_ref)
    count_hi = count(f_hi, n, TRIM_CYCLES, f_ref)
    result = trim(count_lo, count_hi, m)
    result.update(count_lo=count_lo, count_hi=count_hi)
    return result


# ----------------------------------------------------------------------------
# Channel write
# ----------------------------------------------------------------------------

def scale(value, n_old, n_new):
    """Kept count scaled by n_old/n_new, rounded half up as the rescaler does."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"count must be a whole number, got {value!r}")
    _divide_ratio(n_old)
    _divide_ratio(n_new)
    return (value * n_old + n_new // 2) // n_new


def rescale(count_lo, count_hi, n_old, n_new, m=TRIM_M):
    """Trim law on the kept counts after a write from n_old to n_new.

    The band is kept when the target lies in the scaled reach. The code is
    the clamped code of the law, because after a write only the reach
    decides a restart.
    """
    scaled_lo = scale(count_lo, n_old, n_new)
    scaled_hi = scale(count_hi, n_old, n_new)
    result = trim(scaled_lo, scaled_hi, m)
    result.update(count_lo=scaled_lo, count_hi=scaled_hi, kept=result["in_reach"])
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def _fields(text, count, name):
    parts = text.split(":")
    if len(parts) != count:
        raise argparse.ArgumentTypeError(f"{name} must have {count} fields separated by ':', got {text!r}")
    return parts


def _integer(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None


def _band_frequency(text):
    code, frequency = _fields(text, 2, "a band point")
    return _integer(code), _number(frequency)


def _trim_request(text):
    n, f_lo, f_hi = _fields(text, 3, "a trim request")
    return _integer(n), _number(f_lo), _number(f_hi)


def _write_request(text):
    return tuple(_integer(field) for field in _fields(text, 4, "a write"))


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python -m mazclk.calib",
        description="Controller counts, band search and trim law, printed as `name = value` lines.")
    parser.add_argument("--fref", type=_number, default=F_REF, help="reference in Hz")
    commands = parser.add_subparsers(dest="command", required=True)

    counts = commands.add_parser("count", help="count_K of each frequency over a window")
    counts.add_argument("--n", type=int, required=True, help="divide ratio N")
    counts.add_argument("--cycles", type=int, required=True, help="window in reference cycles")
    counts.add_argument("frequency", type=_number, nargs="+", help="ring frequency in Hz")

    search = commands.add_parser(
        "search", help="next_N (a code still to measure) or band_N, for each divide ratio")
    search.add_argument("--n", type=int, action="append", required=True, help="divide ratio N")
    search.add_argument("point", type=_band_frequency, nargs="*", default=[],
                        help="CODE:HZ, the ring at vcal_mid")

    law = commands.add_parser("trim", help="counts, code and range check of each band")
    law.add_argument("request", type=_trim_request, nargs="+",
                     help="N:HZ_AT_VCAL_LO:HZ_AT_VCAL_HI")

    write = commands.add_parser(
        "rescale", help="scaled counts, code and whether the band is kept, for each write")
    write.add_argument("write", type=_write_request, nargs="+",
                       help="NOLD:NNEW:COUNT_LO:COUNT_HI, numbered from 0 in the output")
    return parser


def _run_search(args):
    frequencies = {}
    for code, frequency in args.point:
        if code in frequencies:
            raise ValueError(f"band code {code} is given twice")
        if not 0 <= code < BAND_CODES:
            raise ValueError(f"band code must be 0 to {BAND_CODES - 1}, got {code}")
        frequencies[code] = frequency
    if len(set(args.n)) != len(args.n):
        raise ValueError("a divide ratio is given twice")
    for n in args.n:
        counts = {code: count(f, n, SEARCH_CYCLES, args.fref) for code, f in frequencies.items()}
        wanted = band_trials(counts)
        if wanted is not None:
            print(f"next_{n} = {wanted}")
            continue
        for code in sorted(counts):
            print(f"count_{n}_{code} = {counts[code]}")
        print(f"band_{n} = {band_search(counts)}")


def _run_trim(args):
    seen = set()
    for n, f_lo, f_hi in args.request:
        if n in seen:
            raise ValueError(f"divide ratio {n} is given twice")
        seen.add(n)
        result = trim_from_frequencies(f_lo, f_hi, n, args.fref)
        for name in ("count_lo", "count_hi", "delta", "code", "code_raw", "reach_lo", "reach_hi"):
            if result[name] is not None:
                print(f"{name}_{n} = {result[name]}")
        print(f"trim_ok_{n} = {int(result['ok'])}")


def _run_rescale(args):
    for index, (n_old, n_new, count_lo, count_hi) in enumerate(args.write):
        result = rescale(count_lo, count_hi, n_old, n_new)
        for name in ("count_lo", "count_hi", "delta", "code", "code_raw", "reach_lo", "reach_hi"):
            if result[name] is not None:
                print(f"{name}_{index} = {result[name]}")
        print(f"kept_{index} = {int(result['kept'])}")


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "count":
            for index, frequency in enumerate(args.frequency):
                print(f"count_{index} = {count(frequency, args.n, args.cycles, args.fref)}")
        elif args.command == "search":
            _run_search(args)
        elif args.command == "rescale":
            _run_rescale(args)
        else:
            _run_trim(args)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
