"""Command line of hazsize."""

import argparse
import sys
from pathlib import Path

from hazsize import benches, layout, netlist, record, spec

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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (record.RecordError, spec.SpecError, benches.BenchError, layout.LayoutError) as error:
        print(f"hazsize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
