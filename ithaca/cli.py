"""Command line for python -m ithaca."""

import argparse
import sys

from ithaca.build import build
from ithaca.check import check
from ithaca.headroom import DEFAULT_RUN, write_headroom
from ithaca.project import Failure, find_root

PENDING = ["sim", "sof", "sens", "lib"]


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be 1 or more")
    return value


def make_parser():
    parser = argparse.ArgumentParser(prog="ithaca", description="Ithaca ECL cell library")
    parser.add_argument("--root", help="project folder (default $ITHACA_ROOT, else the current folder)")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    building = commands.add_parser("build", help="run cell macros, write GDS and LEF")
    building.add_argument("cells", nargs="*", metavar="CELL",
                          help="cells to build (default every cell that has a macro)")
    building.add_argument("-j", "--jobs", type=positive, default=1, metavar="N",
                          help="cells to build at once (default 1)")
    building.add_argument("--install", action="store_true",
                          help="also copy the LEF views into lef/, to be committed")

    checking = commands.add_parser("check", help="run signoff layout checks")
    checking.add_argument("--drc", action="store_true", help="design rule check")
    checking.add_argument("--lvs", action="store_true", help="layout versus schematic")

    table = commands.add_parser("headroom", help="write a cell's headroom table into its datasheet")
    table.add_argument("cell", metavar="CELL")
    table.add_argument("--run", default=DEFAULT_RUN, metavar="DIR",
                       help="signoff run folder holding the DC bench runs (default build/signoff/ecl)")

    for name in PENDING:
        commands.add_parser(name, help="not built yet", description="Not built yet.")

    return parser, checking


def parse(argv):
    parser, checking = make_parser()
    # Pending commands take any arguments, so they reach their own message.
    args, extra = parser.parse_known_args(argv)
    if extra and args.command not in PENDING:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")

    if args.command == "check":
        args.groups = [name for name in ("drc", "lvs") if getattr(args, name)]
        if not args.groups:
            checking.error("give --drc, --lvs or both")
    return args


def run(args):
    if args.command in PENDING:
        raise Failure(f"{args.command} is not built yet", status=2)

    if args.command == "check":
        return check(find_root(args.root), args.groups)
    if args.command == "headroom":
        return write_headroom(find_root(args.root), args.cell, args.run)
    return build(find_root(args.root), args.cells, args.jobs, args.install)


def main(argv=None):
    try:
        args = parse(argv)
    except SystemExit as stop:
        return stop.code

    try:
        return run(args)
    except Failure as failure:
        print(f"ithaca: {failure}", file=sys.stderr)
        return failure.status
