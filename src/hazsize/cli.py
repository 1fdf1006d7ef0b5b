"""Command line of hazsize."""

import argparse
import dataclasses
import shlex
import shutil
import sys
import traceback
from pathlib import Path

from hazsize import (benches, common_mode, corners, crossings, design, engine, layout, netlist, ngspice, predict,
                     record, sizing, spec, study, tables)


def _design(args):
    """The design of the spec argument, and the spec."""
    conditions = spec.read(args.spec)
    return design.named(conditions, args.spec), conditions


def _record(args, paths):
    """The record of the --record option or of the design, which must be a record of the design's cell."""
    path = args.record or paths.record
    if args.record is None and not path.is_file():
        raise design.DesignError(f"{path} is missing; `hazsize size {paths.spec}` writes it")
    sizing_record = record.read(path)
    if sizing_record.cell != paths.name:
        raise design.DesignError(f"{path} is a record of cell {sizing_record.cell}, not of design {paths.name}")
    return sizing_record


def cmd_netlist(args):
    paths, _ = _design(args)
    print(netlist.write(_record(args, paths), args.out or paths.built_netlist))


def cmd_benches(args):
    paths, conditions = _design(args)
    for path in benches.write(conditions, paths.name, args.out or paths.benches):
        print(path)


def cmd_layout(args):
    paths, _ = _design(args)
    layout.build(_record(args, paths), args.build or paths.build)


def cmd_layout_check(args):
    # KLayout's module is in the test environment only, which the views do without
    from hazsize import layout_check

    paths, _ = _design(args)
    _record(args, paths)
    gds = Path(args.build, f"{paths.name}.gds") if args.build else paths.gds
    return layout_check.main(["--gds", str(gds), "--record", str(args.record or paths.record)])


def cmd_configuration(args):
    paths, conditions = _design(args)
    if args.write:
        path, patched = design.write_configuration(paths, conditions)
        print(path)
        if not patched:
            print(f"hazsize: {paths.record} is missing, so the patches of the faults {', '.join(design.RECORD_FAULTS)} "
                  f"are not written; run this command again once the design is sized", file=sys.stderr)
    else:
        print(design.configuration(paths))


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


def cmd_optimize(args, paths, conditions):
    # the optimizer alone needs optuna and numpy, which the views do without
    from hazsize import optimize

    out = args.out or paths.record
    # beside --out where it is given, so that a scratch study leaves the design's build folder alone
    infeasible = Path(args.out.parent, "infeasible", args.out.name) if args.out else paths.infeasible_record
    every_corner = corners.every(conditions, args.config or design.configuration(paths))

    # the options that change the record, for its header
    options = []
    for flag, value in (("--config", args.config), ("--trials", args.trials), ("--seed", args.seed),
                        ("--sampler", args.sampler)):
        if value is not None:
            options += [flag, str(value)]

    try:
        text, _ = optimize.size(conditions, args.spec, every_corner, args.tables, args.runs or paths.runs("size"),
                                storage=args.study or paths.study, trials=args.trials, seed=args.seed, workers=args.workers,
                                sampler_name=args.sampler or "tpe", options=options)
    except optimize.Infeasible as error:
        infeasible.parent.mkdir(parents=True, exist_ok=True)
        infeasible.write_text(error.text)
        print(f"hazsize: no feasible trial; the least-violating trial is in {infeasible}, blocked by",
              file=sys.stderr)
        for row in error.blocking:
            print(f"  {row}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)


def cmd_record_check(args):
    from hazsize import recheck

    paths, conditions = _design(args)
    sizing_record = _record(args, paths)
    every_corner = corners.every(conditions, args.config or design.configuration(paths))
    items = recheck.check(sizing_record, conditions, every_corner, args.runs or paths.runs("record-check"),
                          args.workers)
    for item in items:
        verdict = "met" if item.met else "MISSED"
        print(f"{item.corner:20} {item.figure:14} stored {item.stored:>11.6g} measured {item.measured:>11.6g} "
              f"allowed {item.allowed:.3g} {verdict}")
    missed = [f"{item.figure} at {item.corner}" for item in items if not item.met]
    if missed:
        raise recheck.RecordCheckError(f"record check missed: {', '.join(missed)}")


def cmd_size(args):
    paths, conditions = _design(args)
    if not args.hand:
        return cmd_optimize(args, paths, conditions)
    out = args.out or paths.hand_record
    result = sizing.size(conditions, args.tables, args.runs or paths.runs("hand"))
    for step in result.log.steps:
        print(step)
    sized = dataclasses.replace(result.record, predicted=sizing.predicted_table(result.prediction))
    header = [f"Generated by `hazsize size {args.spec} --hand` from {args.spec}; do not edit, size again.",
              "Hand sizing with the equation engine and the gm/ID tables at tt, 27 C and the nominal supply, with the "
              "phase margin and unity-gain frequency judged also at the worst corner.",
              f"Choice: {result.choice.text()}.", *result.loop_lines()]
    header += [f"Predicted miss: {miss}" for miss in result.misses]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(record.text(sized, header))
    print(out)
    if result.misses:
        print(f"hazsize: the hand sizing misses {len(result.misses)} of its targets and wrote the closest "
              f"record, {out}:", file=sys.stderr)
        for line in result.misses + result.advice(args.spec):
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


def cmd_predict(args):
    paths, conditions = _design(args)
    sizing_record = _record(args, paths)
    runs = args.runs or paths.runs("predict")
    judged = set(args.figure or [row[0] for row in predict.ROWS])
    missed = []
    for name in args.corner or ["tt"]:
        corner = predict.find_corner(conditions, name)
        _, rows = predict.check(sizing_record, conditions, corner, args.tables, Path(runs, name), args.samples)
        print(predict.table(rows, name, judged))
        missed += [f"{row.name} at {name}" for row in rows if row.name in judged and not row.met]
    if missed:
        raise predict.PredictionError(f"{predict.MISSED}: {', '.join(missed)}")


def _study_inputs(args, step):
    """The design, the spec, every sign-off corner, the extracted netlist's path and text, and a cleared run folder."""
    if args.workers < 1:
        raise study.StudyError(f"--workers {args.workers}: a study needs 1 run at once or more")
    paths, conditions = _design(args)
    config = args.config or design.configuration(paths)
    every_corner = corners.every(conditions, config)
    netlist_path = args.netlist or paths.root / "build" / "extracted" / f"{paths.name}.spice"
    text = study.extracted(netlist_path, paths.name, paths.config)
    batch = args.runs or paths.runs(step)
    if batch.exists():
        shutil.rmtree(batch)
    return paths, conditions, every_corner, netlist_path, text, batch


def _signoff_values(paths):
    return paths.root / "build" / "signoff" / paths.name / "spec" / "values.csv"


def _crashed(name, error):
    """Exit status 2, for a study that stopped before its report."""
    known = (study.StudyError, record.RecordError, spec.SpecError, design.DesignError, benches.BenchError,
             corners.CornerError, ngspice.NgspiceError, engine.EngineError)
    if not isinstance(error, known):
        traceback.print_exception(error, file=sys.stderr)
    print(f"hazsize: {name}: {error}; no report written", file=sys.stderr)
    return 2


def cmd_crossings(args):
    try:
        paths, conditions, every_corner, netlist_path, text, batch = _study_inputs(args, "crossings")
        values_path = args.signoff_values or _signoff_values(paths)
        values = study.read_values(values_path) if values_path.is_file() else None
        tree = study.tree(paths.root, [args.spec, paths.config, paths.root / "designs" / paths.name], paths.record)
        result = crossings.run(conditions, paths.name, text, batch, every_corner, values, values_path,
                               workers=args.workers)
        command = shlex.join(["hazsize", *args.argv])
        written = crossings.write(result, args.out or paths.root / "doc" / "crossings", paths.name, command, tree,
                                  netlist_path, values_path, values is not None, args.workers)
    except Exception as error:
        return _crashed("crossings", error)

    for row in result.rows:
        found = crossings.worst(result.verdicts, row.name)
        shown = f"{found.value:.4g} {row.unit} at {found.crossing}" if found else "no figure"
        print(f"{row.name:22} {row.limit_text():22} worst {shown}")
    for verdict in result.missed:
        print(f"missed: {verdict.row.name} at {verdict.crossing}: {verdict.reason}")
    for comparison in result.disagreed:
        print(f"differs from sign-off: {comparison.row.name} at {comparison.corner}: {comparison.ours} against "
              f"{comparison.theirs.value}")
    if values is None:
        print(f"no sign-off values at {values_path}, so no crossing is set beside sign-off")
    for path in written:
        print(path)
    return 1 if result.missed or result.disagreed else 0


def cmd_common_mode(args):
    try:
        paths, conditions, every_corner, netlist_path, text, batch = _study_inputs(args, "common-mode")
        typical = common_mode.typical(every_corner)
        prediction = common_mode.engine_range(_record(args, paths), conditions, typical, args.tables)
        tree = study.tree(paths.root, [args.spec, paths.config, paths.root / "designs" / paths.name], paths.record)
        values_path = args.signoff_values or _signoff_values(paths)
        values = study.read_values(values_path) if values_path.is_file() else None
        result = common_mode.run(conditions, paths.name, text, every_corner, prediction, batch, values, values_path,
                                 workers=args.workers)
        command = shlex.join(["hazsize", *args.argv])
        written = common_mode.write(result, args.out or paths.root / "doc" / "common_mode", paths.name, command,
                                    tree, netlist_path, values_path, values is not None, args.workers)
    except Exception as error:
        return _crashed("common-mode", error)

    for corner in every_corner:
        print(f"{corner.name:20} op and loop {common_mode.span(result.ranges[corner.name])}, with slew "
              f"{common_mode.span(result.final(corner.name))}")
    for end in result.ends:
        measured = "none" if end.measured is None else f"{end.measured:g} V"
        print(f"engine's {end.side} end at {result.typical}: {end.predicted:.3f} V, measured {measured}")
    if values is None:
        print(f"no sign-off values at {values_path}, so no figure is set beside sign-off")
    for miss in result.misses:
        print(f"listed miss: {miss}")
    for path in written:
        print(path)
    return 1 if result.misses else 0


def parser():
    top = argparse.ArgumentParser(prog="hazsize")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, run, text):
        subparser = commands.add_parser(name, help=text)
        subparser.add_argument("spec", type=Path, help="the spec, specs/NAME.toml for design NAME")
        subparser.set_defaults(run=run)
        return subparser

    netlist = command("netlist", cmd_netlist, "write the SPICE netlist from the design's record into its build folder")
    netlist.add_argument("--record", type=Path)
    netlist.add_argument("--out", type=Path)

    bench_decks = command("benches", cmd_benches, "write the bench decks from the spec")
    bench_decks.add_argument("--out", type=Path)

    layout_run = command("layout", cmd_layout, "write and run the Magic Tcl of the layout, and the LEF")
    layout_run.add_argument("--record", type=Path)
    layout_run.add_argument("--build", type=Path)

    layout_checks = command("layout-check", cmd_layout_check,
                            "check guard rings, dummies and common centroid in the built GDS")
    layout_checks.add_argument("--record", type=Path)
    layout_checks.add_argument("--build", type=Path, help="the folder that holds NAME.gds")

    configuration_command = command("configuration", cmd_configuration,
                                    "name the design's sign-off configuration, or say how to write one")
    configuration_command.add_argument("--write", action="store_true",
                                       help="write it from the spec, over a configuration that it wrote")

    table_sweep = commands.add_parser("tables",
                                      help="sweep the gm/ID tables with ngspice and check one point of each device")
    table_sweep.add_argument("--out", type=Path, default=Path("build", "tables"))
    table_sweep.add_argument("--runs", type=Path, default=Path("build", "runs", "tables"))
    table_sweep.set_defaults(run=cmd_tables)

    sizing_command = command("size", cmd_size, "size the amplifier from a spec and write a sizing record")
    sizing_command.add_argument("--hand", action="store_true", help="the hand sizing with the engine and the gm/ID tables")
    sizing_command.add_argument("--out", type=Path)
    sizing_command.add_argument("--tables", type=Path, default=Path("build", "tables"))
    sizing_command.add_argument("--runs", type=Path)
    sizing_command.add_argument("--config", type=Path, help="sign-off configuration whose corners join the spec's")
    sizing_command.add_argument("--trials", type=int, default=None, help="trials of the study")
    sizing_command.add_argument("--seed", type=int, default=None, help="seed of the study's sampler")
    sizing_command.add_argument("--workers", type=int, default=None, help="ngspice runs at once; nproc unless given")
    sizing_command.add_argument("--sampler", choices=("tpe", "random"), default=None,
                                help="tpe unless given; random only for comparison")
    sizing_command.add_argument("--study", type=Path, help="the optimizer's SQLite study file; build/NAME/study.sqlite3 unless given")

    recheck_command = command("record-check", cmd_record_check, "re-simulate a record's stored figures on its schematic")
    recheck_command.add_argument("--record", type=Path)
    recheck_command.add_argument("--config", type=Path)
    recheck_command.add_argument("--runs", type=Path)
    recheck_command.add_argument("--workers", type=int, default=None)

    prediction = command("predict", cmd_predict, "the engine's figures of a record beside ngspice's on its schematic")
    prediction.add_argument("--record", type=Path)
    prediction.add_argument("--corner", action="append", help="a corner of the spec's limits; tt unless given, may repeat")
    prediction.add_argument("--samples", type=int, default=predict.SAMPLES, help="mismatch samples for the offset sigma")
    prediction.add_argument("--figure", action="append", choices=[row[0] for row in predict.ROWS],
                            help="a figure held to its bound; every figure unless given, may repeat")
    prediction.add_argument("--tables", type=Path, default=Path("build", "tables"))
    prediction.add_argument("--runs", type=Path)

    def study_options(subparser):
        subparser.add_argument("--config", type=Path, help="sign-off configuration whose corners join the spec's")
        subparser.add_argument("--netlist", type=Path, help="the extracted netlist; build/extracted/NAME.spice "
                                                            "unless given")
        subparser.add_argument("--out", type=Path, help="the report's folder")
        subparser.add_argument("--runs", type=Path)
        subparser.add_argument("--workers", type=int, default=4, help="ngspice runs at once (4 unless given)")
        subparser.add_argument("--signoff-values", type=Path, help="spec/values.csv of a sign-off run; "
                                                                   "build/signoff/NAME/spec/values.csv unless given")

    crossing_study = command("crossings", cmd_crossings, "op, loop and slew at every crossing of process, supply, "
                             "temperature and passives, on the extracted netlist")
    study_options(crossing_study)

    common_mode_study = command("common-mode", cmd_common_mode, "the input common-mode range at every sign-off "
                                "corner, on the extracted netlist")
    study_options(common_mode_study)
    common_mode_study.add_argument("--record", type=Path)
    common_mode_study.add_argument("--tables", type=Path, default=Path("build", "tables"))
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.argv = argv
    try:
        status = args.run(args)
    except (record.RecordError, spec.SpecError, design.DesignError, benches.BenchError, layout.LayoutError,
            corners.CornerError, ngspice.NgspiceError, engine.EngineError) as error:
        print(f"hazsize: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
