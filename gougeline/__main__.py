import argparse
import sys
from pathlib import Path

from gougeline import cells, design, kit, schematic
from gougeline.benches import clock, decks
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
    decks.write(load_design(args.design), args.out)


def command_characterise(args):
    from concurrent.futures import ThreadPoolExecutor

    from gougeline import spice
    from gougeline.characterise import stage

    sizing = load_design(args.design)
    corners = spice.named_corners(args.limits, args.corners)

    def one(corner):
        return stage.characterise(sizing, args.netlist, corner, f"{args.runs}/{corner.name}", args.tstep)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, corners))
    print(f"delay_stage, netlist {args.netlist}, tstep {args.tstep}")
    for row in stage.report_rows(results):
        print(row)
    for item in results:
        print(f"{item.corner}: wiring C_a {item.wiring_a_f * 1e15:.2f} fF, C_out {item.wiring_out_f * 1e15:.2f} fF, "
              f"V_M {item.hand.v_trip:.3f} V, ngspice CPU {item.transition.cpu_s:.2f} s")


def command_size(args):
    from gougeline.engine import sizing as engine
    from gougeline import spice

    current = load_design(args.design)
    corners = spice.named_corners(args.limits, args.corners)
    if args.trade:
        print("\n".join(engine.trade(current, corners, args.root, args.jobs, args.wiring)))
        return
    result = engine.size(current, engine.limits(args.limits), corners, args.root, args.jobs, args.wiring)
    text = engine.dumps(result) + "\n"
    out = Path(args.out or args.design)
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    rows = result["predictions"]["rows"]
    for name, row in rows.items():
        print(f"{name}: {row['worst']:g} {row['unit']} at {row['corner']}, limit {row['limit']:g}, "
              f"margin {row['margin']:.1%} (asked {row['required']:.0%})")
    print(f"binding row: {result['predictions']['binding']}; F_max {result['predictions']['f_max_mhz']:g} MHz")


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

    cmd = sub.add_parser("size", help="size the delay stage from the calibrated laws")
    cmd.add_argument("--design", default="design/comparator.json")
    cmd.add_argument("--out", default=None, help="the sized design file, by default --design")
    cmd.add_argument("--limits", default="signoff/comparator.limits.toml")
    cmd.add_argument("--corners", default="tt,ss_cold,ff_hot")
    cmd.add_argument("--wiring", default="design/wiring.json")
    cmd.add_argument("--root", default="build/calibration")
    cmd.add_argument("--jobs", type=int, default=3)
    cmd.add_argument("--trade", action="store_true",
                     help="print the rows by the laws about the design's own sizes, one width changed at a time")
    cmd.set_defaults(func=command_size)

    args = parser.parse_args(argv)
    try:
        args.func(args)
    except (design.DesignError, kit.KitError, SimulationError, clock.ClockError) as err:
        print(f"gougeline: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
