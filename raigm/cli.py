import argparse
import sys

from . import kit, schematic, sizing
from .layout import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="raigm")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlist", help="netlist a cell's schematic with its sizes")
    one.add_argument("cell")
    one = commands.add_parser("layout", help="draw a cell from its schematic netlist and sizes")
    one.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            print(schematic.netlist(args.cell))
        elif args.command == "layout":
            from .layout import build

            print(build.layout(args.cell))
    except (kit.KitError, sizing.SizingError, schematic.NetlistError, LayoutError) as error:
        print(f"raigm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
