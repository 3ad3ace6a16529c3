# ----------------------------------------------------------------------------
# cli.py  loop figures from the command line
# ----------------------------------------------------------------------------

import argparse
import sys

from . import loop, measure, sampled

DESCRIPTION = """\
Loop figures for the benches, printed as `name = value` lines.
Waveforms are ngspice wrdata files of one vector (two columns: time, volts).
Every error is printed on stderr with exit code 1, so a bench that calls
this command fails when a figure cannot be measured.
"""


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

def _add_filter(parser):
    design = loop.DESIGN_FILTER
    group = parser.add_argument_group("loop filter (before corner scaling)")
    group.add_argument("--r1", type=float, default=design.r1, help="R1 in ohm (default %(default)g)")
    group.add_argument("--c1", type=float, default=design.c1, help="C1 in F (default %(default)g)")
    group.add_argument("--c2", type=float, default=design.c2, help="C2 in F (default %(default)g)")
    group.add_argument("--r3", type=float, default=design.r3, help="R3 in ohm (default %(default)g)")
    group.add_argument("--c3", type=float, default=design.c3, help="C3 in F (default %(default)g)")
    group.add_argument("--rscale", type=float, default=1.0, help="corner resistor scale")
    group.add_argument("--cscale", type=float, default=1.0, help="corner capacitor scale")


def _add_loop(parser):
    parser.add_argument("--icp", type=float, required=True, help="pump current in A")
    parser.add_argument("--kvco", type=float, required=True,
                        help="oscillator gain in Hz/V, sign ignored (write --kvco=-3.5e9)")
    parser.add_argument("--n", type=int, required=True, help="divide ratio N")
    parser.add_argument("--fref", type=float, default=loop.F_REF,
                        help="reference frequency in Hz (default %(default)g)")
    _add_filter(parser)


def _add_waveform(parser, name, help_text):
    parser.add_argument(f"--{name}", required=True, metavar="FILE", help=help_text)


def _add_edges(parser):
    parser.add_argument("--level", type=float, required=True,
                        help="crossing level in V, normally half the supply")
    parser.add_argument("--start", type=float, default=0.0,
                        help="ignore edges before this time in s (default 0)")


def charge_curve(text):
    """(error in s, charge in C) pairs from 'ps:C,ps:C,...'."""
    points = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2:
            raise argparse.ArgumentTypeError(f"charge curve point '{item}' is not ps:C")
        try:
            points.append((float(parts[0]) * 1e-12, float(parts[1])))
        except ValueError:
            raise argparse.ArgumentTypeError(f"charge curve point '{item}' is not two numbers") from None
    return points


def _add_curve(parser, required=True):
    parser.add_argument("--charge-curve", type=charge_curve, required=required, metavar="PS:C,...",
                        help="charge into the filter a cycle at each phase error, from the charge deck")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python -m mazclk.cli", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    pm = commands.add_parser("pm", help="crossover_hz and pm_deg of the linear loop")
    _add_loop(pm)

    phase = commands.add_parser(
        "phase", help="lock_error_ps and spe_ps from the detector inputs")
    _add_waveform(phase, "ref", "reference waveform at the detector")
    _add_waveform(phase, "fb", "divided waveform (fdiv) at the detector")
    _add_edges(phase)
    phase.add_argument("--last", type=int, default=25,
                       help="reference cycles judged at the end (default 25)")

    equivalent = commands.add_parser(
        "equivalent", help="icp_equivalent, the constant pump current that stands in for a charge curve")
    _add_loop(equivalent)
    _add_curve(equivalent)
    equivalent.add_argument("--step-ps", type=float, required=True, help="phase step in ps")
    equivalent.add_argument("--cycles", type=int, default=50, help="reference cycles compared (default 50)")
    equivalent.add_argument("--offset-ppm", type=float, default=0.0, help="ring offset at the lock point")

    spur = commands.add_parser("spur", help="spur_dbc from the output waveform")
    _add_waveform(spur, "out", "output clock waveform")
    _add_edges(spur)
    spur.add_argument("--fref", type=float, default=loop.F_REF,
                      help="reference frequency in Hz (default %(default)g)")
    return parser


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def _edges(path, level, start):
    table = measure.read_wrdata(path, 2)
    times = measure.edges(table[:, 0], table[:, 1], level, "rise")
    times = times[times >= start]
    if times.size == 0:
        raise ValueError(f"no rising edge in {path} after {start:g} s")
    return times


def _filter(args):
    return loop.Filter(args.r1, args.c1, args.c2, args.r3, args.c3,
                       rscale=args.rscale, cscale=args.cscale)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def run_pm(args):
    lpf = _filter(args)
    _print("crossover_hz", loop.crossover_hz(args.icp, args.kvco, args.n, lpf, args.fref))
    _print("pm_deg", loop.phase_margin_deg(args.icp, args.kvco, args.n, lpf, args.fref))


def run_phase(args):
    ref = _edges(args.ref, args.level, args.start)
    fb = _edges(args.fb, args.level, args.start)
    _, errors = measure.phase_error(ref, fb)
    _print("lock_error_ps", measure.lock_error(errors, args.last) * 1e12)
    _print("spe_ps", abs(measure.static_phase_error(errors, args.last)) * 1e12)


def run_equivalent(args):
    lpf = _filter(args)
    current = sampled.equivalent_current(args.charge_curve, args.icp, args.kvco, args.n, lpf, args.fref,
                                         args.step_ps * 1e-12, args.cycles, args.offset_ppm * 1e-6)
    _print("icp_equivalent", current)


def run_spur(args):
    out = _edges(args.out, args.level, args.start)
    _print("spur_dbc", measure.spur_dbc(out, args.fref))


COMMANDS = {"pm": run_pm, "phase": run_phase, "spur": run_spur, "equivalent": run_equivalent}


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        COMMANDS[args.command](args)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
