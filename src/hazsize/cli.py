"""Command line of hazsize."""

import argparse
import sys
from pathlib import Path

from hazsize import benches, corners, engine, layout, netlist, ngspice, predict, record, spec, tables

DEFAULT_SPEC = "specs/miller_opamp.toml"


def _record_path(cell):
    return Path("designs", cell, "sizing.toml")


def cmd_netlist(args):
    sizing = record.read(args.record or _record_path(args.cell))
    out = args.out or Path("designs", sizing.cell, f"{sizing.cell}.spice")
    print(netlist.write(sizing, out))


def cmd_benches(args):
    conditions = spec.read(args.spec)
    for path in benches.write(conditions, conditions.design, args.out or Path("build", conditions.design, "benches")):
        print(path)


def cmd_layout(args):
    sizing = record.read(args.record or _record_path(args.cell))
    layout.build(sizing, Path(args.build or Path("build", sizing.cell)))


def cmd_tables(args):
    for path in tables.sweep(args.out, args.runs):
        print(path)

    # each device at a grid point and between VDS points, against direct operating points
    grid, between = tables.CHECK_POINT, tables.BETWEEN_POINT
    missed = 0
    for device, width in tables.CHECK_WIDTH_UM.items():
        table = tables.load(device, grid["process"], grid["temp"], args.out)
        common = (table, device, grid["process"], grid["temp"], width, grid["l_um"])
        checks = {
            f"VGS = {grid['vgs']:g} V, VDS = {grid['vds']:g} V":
                tables.check(*common, grid["vgs"], grid["vds"], Path(args.runs, f"check_{device}")),
            f"gm/id = {between['gm_id']:g}/V, VDS = {between['vds']:g} V":
                tables.check_between(*common, between["gm_id"], between["vds"], Path(args.runs, f"between_{device}")),
        }
        for point, (_, comparisons) in checks.items():
            for one in comparisons:
                verdict = "met" if one.met else "MISSED"
                print(f"check {device} W = {width:g} um L = {grid['l_um']:g} um {point} {one.name}: "
                      f"table {one.table:.6g}, direct {one.direct:.6g}, {one.error:+.2%} ({verdict}, bound {one.bound:.0%})")
                missed += not one.met
    if missed:
        raise tables.TablesError(f"{missed} table figures miss the direct operating point by more than their bound")


def cmd_predict(args):
    sizing = record.read(args.record or _record_path(args.cell))
    conditions = spec.read(args.spec)
    missed = []
    for name in args.corner or ["tt"]:
        corner = predict.find_corner(conditions, name)
        _, rows = predict.check(sizing, conditions, corner, args.tables, Path(args.runs, name), args.samples)
        print(predict.table(rows, name))
        missed += [f"{row.name} at {name}" for row in rows if not row.met]
    if missed:
        raise predict.PredictionError(f"{predict.MISSED}: {', '.join(missed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hazsize")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("netlist", help="write the SPICE netlist from the sizing record")
    one.add_argument("--cell", default="miller_opamp")
    one.add_argument("--record", type=Path)
    one.add_argument("--out", type=Path)
    one.set_defaults(run=cmd_netlist)

    one = commands.add_parser("benches", help="write the bench decks from the spec")
    one.add_argument("--spec", default=DEFAULT_SPEC)
    one.add_argument("--out", type=Path)
    one.set_defaults(run=cmd_benches)

    one = commands.add_parser("layout", help="write and run the Magic Tcl of the layout, and the LEF")
    one.add_argument("--cell", default="miller_opamp")
    one.add_argument("--record", type=Path)
    one.add_argument("--build", type=Path)
    one.set_defaults(run=cmd_layout)

    one = commands.add_parser("tables", help="sweep the gm/ID tables with ngspice and check one point of each device")
    one.add_argument("--out", type=Path, default=Path("build", "tables"))
    one.add_argument("--runs", type=Path, default=Path("build", "runs", "tables"))
    one.set_defaults(run=cmd_tables)

    one = commands.add_parser("predict", help="the engine's figures of a record beside ngspice's on its schematic")
    one.add_argument("--cell", default="miller_opamp")
    one.add_argument("--record", type=Path)
    one.add_argument("--spec", default=DEFAULT_SPEC)
    one.add_argument("--corner", action="append", help="a corner of the spec's limits; tt unless given, may repeat")
    one.add_argument("--samples", type=int, default=predict.SAMPLES, help="mismatch samples for the offset sigma")
    one.add_argument("--tables", type=Path, default=Path("build", "tables"))
    one.add_argument("--runs", type=Path, default=Path("build", "runs", "predict"))
    one.set_defaults(run=cmd_predict)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (record.RecordError, spec.SpecError, benches.BenchError, layout.LayoutError, corners.CornerError,
            ngspice.NgspiceError, engine.EngineError) as error:
        print(f"hazsize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
