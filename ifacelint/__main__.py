import argparse
import sys
from pathlib import Path

from ifacelint import check, levels, original, pinaccess
from ifacelint import template as rules

EXIT = {"PASS": 0, "FAIL": 1, "ERROR": 2}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifacelint")
    commands = parser.add_subparsers(dest="command", required=True)

    # CHECK
    command = commands.add_parser("check", help="one verdict per rule on a row of abutted cells")
    command.add_argument("row", help="row file, such as tests/cases/ifacelint/example.toml")
    command.add_argument("--template", default=str(rules.DEFAULT), help="rule file of the template")
    command.add_argument("--report", help="JSON report (default build/ifacelint/ROW.json)")

    # PIN ACCESS
    command = commands.add_parser("pinaccess",
                                  help="a distinct met1 access point for every signal pin of a row")
    command.add_argument("row", help="row file, such as tests/cases/ifacelint/example.toml")
    command.add_argument("--template", default=str(rules.DEFAULT), help="rule file of the template")
    command.add_argument("--report",
                         help="JSON report (default build/ifacelint/ROW.pinaccess.json)")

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
        lines, verdict = check.run(args.row, args.template, report)
        print("\n".join(lines))
        return EXIT[verdict]

    if args.command == "pinaccess":
        report = args.report or Path("build/ifacelint") / f"{Path(args.row).stem}.pinaccess.json"
        lines, verdict = pinaccess.run(args.row, args.template, report)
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
