import argparse
import sys

from . import kit, schematic, signoff, sizing
from .layout import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="raigm")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlist", help="netlist a cell's schematic with its sizes")
    one.add_argument("cell")
    one = commands.add_parser("layout", help="draw a cell from its schematic netlist and sizes")
    one.add_argument("cell")
    one = commands.add_parser("signoff", help="make what is stale, then run the sign-off of a cell")
    one.add_argument("cell")
    one.add_argument("--rc", action="store_true", help="extract wire resistance as well as capacitance")
    one.add_argument("--only", help="some groups or checks, as signoff run takes them")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            print(schematic.netlist(args.cell))
        elif args.command == "layout":
            from .layout import build

            print(build.layout(args.cell))
        elif args.command == "signoff":
            return signoff.run(args.cell, rc=args.rc, only=args.only)
    except (kit.KitError, sizing.SizingError, schematic.NetlistError, LayoutError, signoff.SignoffError) as error:
        print(f"raigm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
