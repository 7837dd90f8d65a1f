import argparse
import sys

from gougeline import benches, cells, design, kit, schematic
from gougeline.spice import SimulationError


def load_design(path):
    sizing = design.load(path)
    kit.load(sizing["kit"])
    return sizing


def command_schematics(args):
    sizing = load_design(args.design)

    # every cell is built before any file is written, so a bad port map writes nothing
    files = {}
    for name in cells.NAMES:
        files.update(schematic.views(cells.build(name, sizing), "python -m gougeline schematics"))
    schematic.write(files, args.out)


def command_layout(args):
    sizing = load_design(args.design)

    from gougeline import layout
    from gougeline.layout import primitives

    # a size that the design file allows can still be one the kit can't draw, and every
    # cell is drawn before any file is written
    drawn = {}
    try:
        for name in layout.DRAWERS:
            drawn[name] = layout.build(name, sizing)
    except (primitives.LayoutError, kit.GridError) as err:
        raise design.DesignError(f"{args.design}: {err}") from None
    for name, item in drawn.items():
        layout.write(item, f"{args.out}/{name}.gds")


def command_benches(args):
    benches.write(load_design(args.design), args.out)


def command_characterise(args):
    from concurrent.futures import ThreadPoolExecutor

    from gougeline import spice, stage

    sizing = load_design(args.design)
    wanted = args.corners.split(",")
    table = {corner.name: corner for corner in spice.corners(args.limits)}
    unknown = [name for name in wanted if name not in table]
    if unknown:
        raise spice.SimulationError(f"{args.limits} has no corner {', '.join(unknown)}")

    def one(name):
        return stage.characterise(sizing, args.netlist, table[name], f"{args.runs}/{name}", args.tstep)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, wanted))
    print(f"delay_stage, netlist {args.netlist}, tstep {args.tstep}")
    for row in stage.report_rows(results):
        print(row)
    for item in results:
        print(f"{item.corner}: wiring C_a {item.wiring_a_f * 1e15:.2f} fF, C_out {item.wiring_out_f * 1e15:.2f} fF, "
              f"V_M {item.hand.v_trip:.3f} V, ngspice CPU {item.transition.cpu_s:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gougeline")
    sub = parser.add_subparsers(dest="command", required=True)

    for name, func, out in (("schematics", command_schematics, "xschem"),
                            ("layout", command_layout, "build/gds"),
                            ("benches", command_benches, "benches")):
        cmd = sub.add_parser(name)
        cmd.add_argument("--design", default="design/comparator.json")
        cmd.add_argument("--out", default=out)
        cmd.set_defaults(func=func)

    cmd = sub.add_parser("characterise", help="one starved transition of a stage netlist beside its hand calculation")
    cmd.add_argument("--design", default="design/comparator.json")
    cmd.add_argument("--netlist", default="build/extracted/delay_stage.spice")
    cmd.add_argument("--limits", default="signoff/comparator.limits.toml")
    cmd.add_argument("--corners", default="tt,ss_cold,ff_hot")
    cmd.add_argument("--tstep", default="20p")
    cmd.add_argument("--runs", default="build/runs/characterise")
    cmd.add_argument("--jobs", type=int, default=3)
    cmd.set_defaults(func=command_characterise)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (design.DesignError, kit.KitError, SimulationError) as err:
        print(f"gougeline: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
