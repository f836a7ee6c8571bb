# ----------------------------------------------------------------
# cli.py: megquad command line
# ----------------------------------------------------------------
import argparse
import contextlib
import sys

from megquad import area, mc, netlist, size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="megquad")
    commands = parser.add_subparsers(dest="command", required=True)

    net = commands.add_parser("netlist", help="render a block's SPICE netlist")
    net.add_argument("block")
    net.add_argument("--kit", default="sky130")
    net.add_argument("--out", default=None, help="default build/KIT/netlist")
    net.add_argument("--point", default=None, help="a design point file in place of the kit's")

    lay = commands.add_parser("layout", help="draw a block in Magic")
    lay.add_argument("block")
    lay.add_argument("--kit", default="sky130")
    lay.add_argument("--out", default=None, help="default build/KIT")
    lay.add_argument("--point", default=None, help="a design point file in place of the kit's")

    commands.add_parser("derive", help="print the ideal gyrator derivation")

    sim = commands.add_parser("sim", help="device parameters from batch ngspice")
    sim.add_argument("table", choices=["devices", "chain"])
    sim.add_argument("--kit", nargs="+", default=None, help="default every kit")
    sim.add_argument("--jobs", type=int, default=2)
    sim.add_argument("--out", default=None, help="default sizing/TABLE.toml")
    sim.add_argument("--build", default=None, help="default build/sim or build/chain")

    mod = commands.add_parser("model", help="print the switch-loss model at each corner")
    mod.add_argument("--kit", default="sky130")
    mod.add_argument("--corner", nargs="+", default=None, help="default every corner")

    mc.add_commands(commands.add_parser("mc", help="worst mismatch sample of each sampled row"))

    area.add_commands(commands.add_parser("area", help="fitted area model of gyrator_core"))

    size.add_arguments(commands.add_parser("size", help="least-area search of the core"))

    stu = commands.add_parser("study", help="SG13G2 schematic study of the whole core")
    stu.add_argument("--jobs", type=int, default=8)
    stu.add_argument("--summary-only", action="store_true",
                     help="write the summary from the saved runs")

    settling = commands.add_parser("settle", help="bench counts from long runs of a kit")
    settling.add_argument("--kit", required=True)
    settling.add_argument("--jobs", type=int, default=3)
    settling.add_argument("--summary-only", action="store_true",
                          help="write the summary from the saved runs")

    args = parser.parse_args(argv)

    if args.command in ("netlist", "layout"):
        return build_view(args)
    elif args.command == "derive":
        from megquad import gyrator
        print("\n".join(gyrator.summary_lines()))
    elif args.command == "sim":
        return simulate(args)
    elif args.command == "model":
        return show_model(args)
    elif args.command == "mc":
        return mc.run(args)
    elif args.command == "area":
        return area.run(args)
    elif args.command == "size":
        return size.command(args)
    elif args.command == "study":
        from megquad import study
        return study.main(["--jobs", str(args.jobs)] + (["--summary-only"] if args.summary_only else []))
    elif args.command == "settle":
        from megquad import settle
        return settle.main(["--kit", args.kit, "--jobs", str(args.jobs)]
                           + (["--summary-only"] if args.summary_only else []))
    return 0


def build_view(args):
    from megquad import kits
    try:
        with contextlib.ExitStack() as stack:
            if args.point:
                stack.enter_context(kits.design_point(args.kit, kits.read_point(args.point)))
            if args.command == "netlist":
                print(netlist.write_block(args.block, args.kit,
                                          args.out or f"build/{args.kit}/netlist"))
            else:
                from megquad import layout
                print(layout.build(args.block, args.kit, args.out or f"build/{args.kit}"))
    except kits.PointError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


def show_model(args):
    from megquad import chain, kits, model, sim
    try:
        corners = args.corner or [corner["name"] for corner in sim.corners(args.kit)]
        term = model.layout_term(args.kit)
        print(f"{'layout term':<28}{term['switch_ohm_um']:10.1f} ohm um per switch")
        for part in ("contact", "diffusion", "strap"):
            print(f"{'  ' + part:<28}{term[part + '_ohm']:10.3f} ohm per switch")
        print(f"{'  contacts per strip':<28}{term['contacts_per_strip']:10d}")
        print(f"{'  contact, one side':<28}{term['contact_side_ohm_um']:10.1f} ohm um")
        names = ("r_model_ohm", "r_bare_ohm", "il_tx_ant_db", "iso_tx_rx_db", "a21_mag",
                 "b21_mag", "a31_mag", "b31_mag", "fo4_ps")
        print(f"{'corner':<10}" + "".join(f"{name:>14}" for name in names))
        for corner in corners:
            figures = model.carrier_figures(args.kit, corner)
            figures["r_model_ohm"] = model.gyrator_resistance(args.kit, corner)
            figures["r_bare_ohm"] = model.gyrator_resistance(args.kit, corner, with_layout=False)
            figures["fo4_ps"] = model.chain_delay(args.kit, corner, 1, 4.0)
            print(f"{corner:<10}" + "".join(f"{figures[name]:14.4f}" for name in names))
        if args.kit in kits.CLOCK:
            show_chain(args.kit, corners)
    except (KeyError, model.ModelError, sim.SimError, chain.ChainError) as error:
        print(f"model: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


def show_chain(kit_name, corners):
    from megquad import chain
    chosen, options = chain.choose_chain(kit_name)
    limit = chain.edge_limit_ps(kit_name)
    print()
    for option in options:
        mark = "chosen" if option is chosen else ("meets" if option["meets"] else "misses")
        print(f"{'chain of %d stages' % option['stages']:<28}taper {option['taper']:6.3f}, "
              f"last edge {option['edge_ps']:6.1f} ps at {chain.SLOW_CORNER} "
              f"(limit {limit:g} ps), {mark}")
    names = ("load", "stages", "drains", "divider", "short", "feedback")
    print(f"{'corner':<10}" + "".join(f"{name:>10}" for name in names) + f"{'power_mw':>12}")
    for corner in corners:
        terms = chain.power_terms(kit_name, corner)
        print(f"{corner:<10}" + "".join(f"{terms[name]:10.3f}" for name in names)
              + f"{sum(terms.values()):12.3f}")


def simulate(args):
    from megquad import kits, sim
    from megquad.chain import ChainError
    if args.jobs < 1:
        print("sim: --jobs must be at least 1", file=sys.stderr)
        return 1
    try:
        if args.table == "chain":
            from megquad import chain
            table = chain.measure(args.kit or list(kits.CLOCK), args.jobs,
                                  args.build or chain.BUILD)
            print(chain.write_table(table, args.out or chain.TABLE))
            return 0
        table = sim.measure(args.kit or list(kits.KITS), args.jobs, args.build or sim.BUILD)
        print(sim.write_table(table, args.out or sim.TABLE))
    except (KeyError, RuntimeError, sim.SimError, ChainError) as error:
        print(f"sim: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
