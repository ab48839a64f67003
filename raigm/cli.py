import argparse
import sys

from . import check, datasheet, kit, pelgrom, schematic, signoff, sizing, spice, table
from .layout import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="raigm")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("netlist", help="netlist a cell's schematic with its sizes")
    one.add_argument("cell")
    one.add_argument("--testbench", action="store_true", help="netlist cells/CELL/CELL_tb.sch instead")
    one = commands.add_parser("layout", help="draw a cell from its schematic netlist and sizes")
    one.add_argument("cell")
    one = commands.add_parser("signoff", help="make what is stale, then run the sign-off of a cell")
    one.add_argument("cell")
    one.add_argument("--rc", action="store_true", help="extract wire resistance as well as capacitance")
    one.add_argument("--only", help="some groups or checks, as signoff run takes them")
    one = commands.add_parser("table", help="sweep a device at one corner into a gm/ID lookup table")
    one.add_argument("--device", required=True, help=f"one of {', '.join(table.DEVICES)}")
    one.add_argument("--corner", required=True, help=f"one of {', '.join(kit.CORNERS)}")
    one.add_argument("--L", dest="lengths", help="lengths in um, comma-separated (default: the sizing's set)")
    one.add_argument("--kit", default=kit.KIT)
    one.add_argument("--out", default=str(table.FOLDER), help="folder of the tables (default build/tables)")
    one.add_argument("--compare", action="store_true",
                     help="time the one-load sweep against one deck for each (L, VSB) point, and write no table")
    one = commands.add_parser("pelgrom", help="fit A_VT and A_beta from a fixed-seed Monte Carlo")
    one.add_argument("--corner", default="tt")
    one.add_argument("--samples", type=int, default=pelgrom.SAMPLES)
    one.add_argument("--seed", type=int, default=pelgrom.SEED, help="seed of the first sample; one more each")
    one.add_argument("-j", "--jobs", type=int, default=None, help="ngspice processes at once")
    one.add_argument("--kit", default=kit.KIT)
    one.add_argument("--out", default=str(table.FOLDER))
    one = commands.add_parser("check", help="run a cell's benches at corners and over mismatch through signoff sim")
    one.add_argument("cell")
    one.add_argument("--corners", default="tt,ss,ff", help="corners of the configuration, comma-separated")
    one.add_argument("--mc", type=int, default=40, help="mismatch samples of the rows that have any (0: none)")
    one.add_argument("--netlist", action="store_true", help="the extracted netlist in place of the schematic")
    one.add_argument("--benches", help="these benches only, comma-separated (default: every bench of a row)")
    one.add_argument("--config", help="sign-off configuration (default signoff/CELL_check.toml)")
    one.add_argument("--at", action="append", default=[], help="NAME=VALUES, as signoff sim takes it")
    one.add_argument("--out", help="folder of the runs and the report (default build/CELL/check)")
    one.add_argument("-j", "--jobs", type=int, default=None, help="cores for each signoff sim")
    one.add_argument("--reuse", action="store_true", help="report on the runs already in the folder, running none")
    one = commands.add_parser("datasheet", help="write a cell's datasheet from a sign-off run")
    one.add_argument("cell")
    one.add_argument("--run", help="the sign-off's folder (default build/signoff/CELL)")
    one.add_argument("--name", help="the run as the datasheet names it (default: the folder)")
    one.add_argument("--config", help="sign-off configuration (default signoff/CELL.toml)")
    one.add_argument("--out", help="folder of the datasheet and its plots (default doc/CELL)")
    one.add_argument("--check", action="append", default=[], metavar="NAME=FOLDER",
                     help="a raigm check folder whose rows the datasheet adds, with the name it gives the run")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            print((schematic.testbench if args.testbench else schematic.netlist)(args.cell))
        elif args.command == "layout":
            from .layout import area, build

            print(build.layout(args.cell))
            print(area.report(args.cell))
        elif args.command == "datasheet":
            run = args.run or f"build/signoff/{args.cell}"
            checks = [entry.split("=", 1) for entry in args.check]
            if any(len(entry) != 2 for entry in checks):
                raise datasheet.DatasheetError("--check takes NAME=FOLDER")
            print(datasheet.write(args.cell, run, args.name or f"the sign-off in {run}", args.config, args.out,
                                  checks=checks))
        elif args.command == "signoff":
            return signoff.run(args.cell, rc=args.rc, only=args.only)
        elif args.command == "table":
            lengths = table.parse_lengths(args.lengths) if args.lengths is not None else None
            if args.compare:
                result = table.compare(args.device, args.corner, lengths, args.out, kit_name=args.kit,
                                       progress=table.progress_line)
                print(compare_text(result))
            else:
                print(table.build(args.device, args.corner, lengths, args.out, kit_name=args.kit,
                                  progress=table.progress_line))
        elif args.command == "pelgrom":
            record = pelgrom.fit(args.corner, args.samples, args.seed, folder=args.out, jobs=args.jobs,
                                 progress=table.progress_line, kit_name=args.kit)
            print(pelgrom_text(record))
        elif args.command == "check":
            if args.mc < 0:
                raise check.CheckError(f"--mc {args.mc}: a count of samples is never negative")
            text, clean = check.check(args.cell, args.corners.split(","), args.mc, schematic=not args.netlist,
                                      jobs=args.jobs, benches=args.benches.split(",") if args.benches else None,
                                      config=args.config, at=args.at, out=args.out, progress=check_progress,
                                      reuse=args.reuse)
            print(file=sys.stderr)
            print(text)
            return 0 if clean else 1
    except (check.CheckError, kit.KitError, sizing.SizingError, schematic.NetlistError, LayoutError, signoff.SignoffError,
            table.TableError, pelgrom.PelgromError, spice.SpiceError, datasheet.DatasheetError) as error:
        print(f"raigm: {error}", file=sys.stderr)
        return 1
    return 0


def check_progress(bench, count):
    print(f"\rcheck: {bench}, {count} runs", end="", file=sys.stderr, flush=True)


def compare_text(result):
    return "\n".join([
        f"{result['device']} at {result['corner']}, lengths {', '.join(f'{l:g}' for l in result['lengths'])} um",
        f"one load:  1 deck, {result['one_load_wall_s']:.1f} s wall, {result['one_load_cpu_s']:.1f} s CPU",
        f"per point: {result['decks']} decks, {result['per_point_wall_s']:.1f} s wall, "
        f"{result['per_point_cpu_s']:.1f} s CPU",
        f"ratio: {result['ratio_wall']:.2f} wall, {result['ratio_cpu']:.2f} CPU; "
        f"greatest relative difference of ID {result['id_difference']:.2e}"])


def pelgrom_text(record):
    lines = [f"{record['section']}, {record['samples']} samples, seeds {record['seeds'][0]} to {record['seeds'][1]}",
             "device          temp  A_VT (mV um)  A_beta (% um)"]
    for device, temps in record["coefficients"].items():
        for temp, figures in temps.items():
            lines.append(f"{device:15} {temp:>4}  {figures['a_vt_mv_um']:12.3f}  {figures['a_beta_pct_um']:13.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
