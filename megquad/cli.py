# ----------------------------------------------------------------
# cli.py: megquad command line
# ----------------------------------------------------------------
import argparse
import sys

from megquad import netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="megquad")
    commands = parser.add_subparsers(dest="command", required=True)

    net = commands.add_parser("netlist", help="render a block's SPICE netlist")
    net.add_argument("block")
    net.add_argument("--kit", default="sky130")
    net.add_argument("--out", default=None, help="default build/KIT/netlist")

    lay = commands.add_parser("layout", help="draw a block in Magic")
    lay.add_argument("block")
    lay.add_argument("--kit", default="sky130")
    lay.add_argument("--out", default=None, help="default build/KIT")

    args = parser.parse_args(argv)

    if args.command == "netlist":
        print(netlist.write_block(args.block, args.kit, args.out or f"build/{args.kit}/netlist"))
    elif args.command == "layout":
        from megquad import layout
        print(layout.build(args.block, args.kit, args.out or f"build/{args.kit}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
