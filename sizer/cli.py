# ==============================================================================
# cli.py
# Command line of the sizer
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from . import agreement, benchmark, confirm, corner, mismatch, queries, search, spice
from .errors import SimulationError, SizerError

# A limit that ngspice misses by more than this fails the size command
MISS_TOLERANCE_PCT = agreement.TOLERANCE_PCT

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


def si_number(text):
    """A number with an optional SPICE prefix, such as 40u or 2.5k."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number (SPICE prefixes f p n u m k meg g)")
    value = float(match.group(1))
    if match.group(2):
        value *= PREFIXES[match.group(2).lower()]
    return value


def _si(value, unit):
    if value is None:
        return "-"
    for prefix, scale in (("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_tables(args):
    header = spice.corner_header(args.corner, spice.CORNER_TEMPS[args.corner])
    folder = Path(args.out) if args.out else corner.corner_folder(args.corner, args.tables)
    summary = corner.fill_corner(args.corner, header, folder, with_mismatch=not args.no_mismatch)
    print(corner.format_summary(summary))
    return 0


def _limits(args):
    limits = {}
    for name in search.LIMITS:
        low = getattr(args, f"{name}_min")
        high = getattr(args, f"{name}_max")
        if low is not None or high is not None:
            limits[name] = search.Limit.parse(name, {"min": low, "max": high})
    if args.length is not None:
        if "length" in limits:
            raise SizerError("give --length or --length-min/--length-max, not both")
        limits["length"] = search.Limit(args.length, args.length)
    return limits


def command_size(args):
    query = search.Query(type=args.type, corner=args.corner, vds=args.vds, ids=args.ids,
                         limits=_limits(args), fingers=args.fingers)
    folder = corner.corner_folder(args.corner, args.tables)
    table = corner.load_corner(folder, args.type, args.corner)
    avt = mismatch.load_avt(folder, args.type, args.corner) if "sigma_vt" in query.limits else None
    answer = search.size(table, query, avt)

    frequency = _si(table.noise_frequency, "Hz")
    rows = [("W", f"{answer.w:.2f} um"), ("L", f"{answer.l:.2f} um"), ("fingers", f"{answer.ng}"),
            ("area", f"{answer.area:.4g} um2"), ("VGS", f"{answer.vgs:.4f} V"),
            ("IDS", _si(answer.ids, "A")), ("gm", _si(answer.gm, "S")), ("ro", _si(answer.ro, "Ohm")),
            ("noise", f"{_si(answer.noise, 'A/rtHz')} at {frequency}"),
            ("vnoise", f"{_si(answer.vnoise, 'V/rtHz')} at {frequency}"),
            ("sigma VT", _si(answer.sigma_vt, "V"))]
    misses = {}
    if not args.no_confirm:
        measured = confirm.operating_points([answer.device(query)], table.meta["header"],
                                            Path(folder) / "size", "size",
                                            noise_frequency=table.noise_frequency)[0]
        simulated = search.measured_metrics(measured)
        errors = search.errors(answer, measured)
        units = {"ids": "A", "gm": "S", "ro": "Ohm", "noise": "A/rtHz", "vnoise": "V/rtHz"}
        for name, unit in units.items():
            rows.append((f"{name} ngspice", f"{_si(simulated[name], unit):<16} error "
                                            f"{errors[f'{name}_error_pct']:+.3f} %"))
        misses = search.limit_misses(query, measured)
        for name, miss in misses.items():
            bounds = " ".join(f"{side} {_si(bound, units[name])}"
                              for side, bound in query.limits[name].as_dict().items())
            verdict = "met" if miss == 0 else f"missed by {miss:.3f} %"
            rows.append((f"{name} limit", f"{bounds}, in ngspice {verdict}"))
    print(f"{args.type} at corner {args.corner}, VDS {args.vds:g} V, IDS {_si(args.ids, 'A')}")
    for name, value in rows:
        print(f"  {name:<14} {value}")

    # The tables hold ngspice to within a few percent, so only a larger miss fails
    worst = max(misses.values(), default=0.0)
    if not worst <= MISS_TOLERANCE_PCT:
        names = ", ".join(name for name, miss in misses.items() if not miss <= MISS_TOLERANCE_PCT)
        raise SizerError(f"ngspice misses the {names} limit by more than {MISS_TOLERANCE_PCT:g} %")
    return 0


def command_agreement(args):
    return agreement.run(args.queries)


def command_benchmark(args):
    folder = corner.corner_folder(args.corner, args.tables)
    return benchmark.run(args.corner, folder, Path(folder) / "benchmark")


def command_check(args):
    return queries.check(args.files, args.tables)


def command_record(args):
    return queries.record(args.files, args.tables)


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

class Once(argparse.Action):
    """Stores an option that may be given once, since a repeat would silently win."""

    def __call__(self, parser, namespace, values, option_string=None):
        if getattr(namespace, f"_seen_{self.dest}", False):
            parser.error(f"{option_string} is given more than once")
        setattr(namespace, f"_seen_{self.dest}", True)
        setattr(namespace, self.dest, values)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m sizer",
                                  description="Table look-up sizer for sg13_lv_nmos and sg13_lv_pmos")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--tables", default=str(corner.DEFAULT_BUILD),
                        help="folder that holds one table folder per corner (default build/sizer)")
    commands = top.add_subparsers(dest="command", required=True)
    corners = sorted(spice.CORNER_TEMPS)

    fill = commands.add_parser("tables", parents=[common], help="fill the tables of one corner by ngspice")
    fill.add_argument("--corner", required=True, choices=corners)
    fill.add_argument("--out", help="folder for the tables (default TABLES/CORNER)")
    fill.add_argument("--no-mismatch", action="store_true", help="skip the Pelgrom fit")
    fill.set_defaults(run=command_tables)

    size = commands.add_parser("size", parents=[common], help="size one device and confirm it by ngspice")
    size.add_argument("--type", required=True, choices=("nmos", "pmos"))
    size.add_argument("--corner", default="tt", choices=corners)
    size.add_argument("--vds", required=True, type=si_number, action=Once, help="|VDS| in V")
    size.add_argument("--ids", required=True, type=si_number, action=Once, help="|IDS| in A")
    size.add_argument("--length", type=si_number, action=Once, help="fixed L in um")
    size.add_argument("--fingers", type=int, action=Once, help="fixed finger count (default: fewest that work)")
    for name, unit in search.LIMITS.items():
        flag = name.replace("_", "-")
        size.add_argument(f"--{flag}-min", type=si_number, action=Once, dest=f"{name}_min", metavar=unit)
        size.add_argument(f"--{flag}-max", type=si_number, action=Once, dest=f"{name}_max", metavar=unit)
    size.add_argument("--no-confirm", action="store_true", help="skip the ngspice operating point")
    size.set_defaults(run=command_size)

    bench = commands.add_parser("agreement", help="signoff bench: random queries against ngspice")
    bench.add_argument("--queries", type=int, default=agreement.QUERIES)
    bench.set_defaults(run=command_agreement)

    timing = commands.add_parser("benchmark", parents=[common], help="look-up time against warm ngspice operating points")
    timing.add_argument("--corner", default="tt", choices=corners)
    timing.set_defaults(run=command_benchmark)

    for name, action, text in (("check", command_check, "re-run committed queries against their records"),
                               ("record", command_record, "write fresh answers into query files")):
        sub = commands.add_parser(name, parents=[common], help=text)
        sub.add_argument("files", nargs="+")
        sub.set_defaults(run=action)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except SimulationError as exc:
        print(f"sizer: simulation failed: {exc}", file=sys.stderr)
        return 1
    except SizerError as exc:
        print(f"sizer: {exc}", file=sys.stderr)
        return 1
