import argparse
import sys

from ifacelint import original


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifacelint")
    commands = parser.add_subparsers(dest="command", required=True)

    # ORIGINAL
    command = commands.add_parser("original",
                                  help="compare cells without devices with the kit's cells")
    command.add_argument("config", help="signoff configuration, such as signoff/cells.toml")
    command.add_argument("--kit-gds", default=original.default_kit_gds(),
                         help="GDS of sky130_fd_sc_hd (default from $PDK_ROOT/$PDK)")
    args = parser.parse_args(argv)

    lines, passed = original.run(args.config, args.kit_gds)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
