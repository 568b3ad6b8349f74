import argparse
import sys
from pathlib import Path

from ifacelint import check, levels, original, pinaccess, taps
from ifacelint import template as rules

EXIT = {"PASS": 0, "FAIL": 1, "ERROR": 2}


def libraries(command):
    command.add_argument("--library", help="TOML file of [[library]] tables that replace the "
                                           "default libraries of a DEF")
    command.add_argument("--tech-lef", help="tech LEF that replaces the kit's for a DEF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifacelint")
    commands = parser.add_subparsers(dest="command", required=True)

    # CHECK
    command = commands.add_parser("check", help="one verdict per rule on a row of abutted cells")
    command.add_argument("row", help="row file, such as tests/cases/ifacelint/example.toml, "
                                     "or a placed DEF")
    command.add_argument("--template", default=str(rules.DEFAULT), help="rule file of the template")
    command.add_argument("--report", help="JSON report (default build/ifacelint/ROW.json)")
    libraries(command)

    # PIN ACCESS
    command = commands.add_parser("pinaccess",
                                  help="a distinct met1 access point for every signal pin of a row")
    command.add_argument("row", help="row file, such as tests/cases/ifacelint/example.toml, "
                                     "or a placed DEF")
    command.add_argument("--template", default=str(rules.DEFAULT), help="rule file of the template")
    command.add_argument("--report",
                         help="JSON report (default build/ifacelint/ROW.pinaccess.json)")
    libraries(command)

    # TAPS
    command = commands.add_parser("taps", help="a tap within reach of every placed cell of a DEF")
    command.add_argument("block", help="placed DEF")
    command.add_argument("--distance", type=float,
                         help="um from a cell's centre to the nearer edge of a tap in each of its "
                              "rows (default [taps] distance of the rule file)")
    command.add_argument("--template", default=str(rules.DEFAULT), help="rule file of the template")
    command.add_argument("--report", help="JSON report (default build/ifacelint/BLOCK.taps.json)")
    libraries(command)

    # LEVELS
    command = commands.add_parser("levels",
                                  help="the supply level of every net of a block's netlist")
    command.add_argument("netlist", help="structural Verilog, such as an ORFS 6_final.v")
    command.add_argument("--liberty", action="append", required=True,
                         help="Liberty file of the corner, once for each library")
    command.add_argument("--levels", required=True, help="TOML file with the supply of every port")
    command.add_argument("--top",
                         help="top module (default the one module that no other instances)")
    command.add_argument("--report",
                         help="JSON report (default build/ifacelint/NETLIST.levels.json)")

    # ORIGINAL
    command = commands.add_parser("original",
                                  help="compare cells without devices with the kit's cells")
    command.add_argument("config", help="signoff configuration, such as signoff/cells.toml")
    command.add_argument("--kit-gds", default=original.default_kit_gds(),
                         help="GDS of sky130_fd_sc_hd (default from $PDK_ROOT/$PDK)")
    args = parser.parse_args(argv)

    if args.command == "check":
        report = args.report or Path("build/ifacelint") / f"{Path(args.row).stem}.json"
        lines, verdict = check.run(args.row, args.template, report, args.library, args.tech_lef)
        print("\n".join(lines))
        return EXIT[verdict]

    if args.command == "pinaccess":
        report = args.report or Path("build/ifacelint") / f"{Path(args.row).stem}.pinaccess.json"
        lines, verdict = pinaccess.run(args.row, args.template, report, args.library,
                                       args.tech_lef)
        print("\n".join(lines))
        return EXIT[verdict]

    if args.command == "taps":
        report = args.report or Path("build/ifacelint") / f"{Path(args.block).stem}.taps.json"
        lines, verdict = taps.run(args.block, args.template, report, args.distance, args.library,
                                  args.tech_lef)
        print("\n".join(lines))
        return EXIT[verdict]

    if args.command == "levels":
        report = args.report or Path("build/ifacelint") / f"{Path(args.netlist).stem}.levels.json"
        lines, verdict = levels.run(args.netlist, args.liberty, args.levels, args.top, report)
        print("\n".join(lines))
        return EXIT[verdict]

    lines, passed = original.run(args.config, args.kit_gds)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
