"""The crossings study: op, loop and slew at every crossing of process, supply, temperature and passives."""

import math
import time
from dataclasses import dataclass

from hazsize import benches, corners, ngspice, study

BENCHES = ("op", "loop", "slew")
PASSIVES = ("low", "high")


def _volts(vdd):
    text = f"{vdd:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "v")


def _degrees(temp):
    text = f"{abs(temp):g}".replace(".", "p")
    return f"m{text}" if temp < 0 else text


def crossing_name(process, vdd, temp, level):
    return f"{process}_{_volts(vdd)}_{_degrees(temp)}_rc_{level}"


def crossing_list(spec):
    """Every crossing of the five processes, the spec's supply and temperature ends and both passive levels, each
    with the load and the reference current as corner parameters where the spec's limits give them so."""
    params = {name: spec.bench[key] for name, key in corners.BENCH_PARAMS.items() if name in spec.bench_params}
    found = []
    for process in corners.PROCESSES:
        for vdd in (spec.vdd_min, spec.vdd_max):
            for temp in (spec.temp_min, spec.temp_max):
                for level in PASSIVES:
                    found.append(corners.Corner(crossing_name(process, vdd, temp, level), process, temp, vdd,
                                                level, level, params))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise study.StudyError(f"{spec.source}: the supply or temperature range has one end only, so crossings repeat")
    return found


# judging

@dataclass(frozen=True)
class Verdict:
    crossing: str
    row: study.Row
    value: float | None
    reason: str | None = None

    @property
    def met(self):
        return self.reason is None

    @property
    def margin(self):
        return None if self.value is None else self.row.margin(self.value)


def judge(rows, crossings, results):
    """A verdict of every row at every crossing. A failed run misses each row of its bench, with its reason."""
    verdicts = []
    for crossing in crossings:
        for row in rows:
            value, reason = study.figure_of(study.outcome(results, f"{crossing.name}_{row.bench}"), row)
            if reason:
                verdicts.append(Verdict(crossing.name, row, None, reason))
            elif row.margin(value) < 0:
                verdicts.append(Verdict(crossing.name, row, value, row.miss_text(value)))
            else:
                verdicts.append(Verdict(crossing.name, row, value))
    return verdicts


def worst(verdicts, row_name):
    """The verdict of a row with the least margin over the crossings that gave a figure, the first of equals."""
    found = None
    for verdict in verdicts:
        if verdict.row.name != row_name or verdict.value is None:
            continue
        if found is None or verdict.margin < found.margin:
            found = verdict
    return found


# sign-off's figures

def same_point(corner, crossing):
    """Whether a sign-off corner is a crossing: the same process, supply, temperature, passives and parameters."""
    if corner.vdd is None or corner.process != crossing.process:
        return False
    if (corner.res, corner.cap) != (crossing.res, crossing.cap):
        return False
    if not math.isclose(corner.vdd, crossing.vdd, rel_tol=1e-9) or not math.isclose(corner.temp, crossing.temp):
        return False
    ours, theirs = dict(crossing.params), dict(corner.params)
    return ours.keys() == theirs.keys() and all(corners.same_value(theirs[key], ours[key]) for key in ours)


def pairs(signoff_corners, crossings):
    return [(corner, crossing) for corner in signoff_corners for crossing in crossings
            if same_point(corner, crossing)]


def signoff_figures(values, matched, rows, path):
    """{(row, corner): sign-off's value} at each matched corner, for every row judged at each corner, and the
    corners that values holds nothing at, such as a corner added after that sign-off run. Sign-off judges a row over
    mismatch samples at tt only, so those rows are left to it."""
    found = {}
    unrecorded = []
    for corner, _ in matched:
        if not any(value.where == corner.name for value in values):
            unrecorded.append(corner.name)
            continue
        for row in rows:
            if row.samples is None:
                found[(row.name, corner.name)] = study.signoff_value(values, row.name, corner.name, path)
    return found, unrecorded


def compare(matched, rows, verdicts, figures):
    by_place = {(verdict.row.name, verdict.crossing): verdict for verdict in verdicts}
    found = []
    for corner, crossing in matched:
        for row in rows:
            if (row.name, corner.name) in figures:
                ours = by_place[(row.name, crossing.name)].value
                found.append(study.Comparison(corner.name, crossing.name, row, ours, figures[(row.name, corner.name)]))
    return found


# the study

@dataclass
class Result:
    crossings: list
    rows: list
    results: dict
    verdicts: list
    comparisons: list
    seconds: float
    unrecorded: list

    @property
    def missed(self):
        return [verdict for verdict in self.verdicts if not verdict.met]

    @property
    def disagreed(self):
        return [comparison for comparison in self.comparisons if not comparison.agrees]


def decks(spec, cell, netlist_text, crossings, rows, header=corners.header):
    values = benches.conditions(spec, cell)
    texts = {bench: benches.fill(benches.template(bench), values, f"{bench}.sp") for bench in BENCHES}
    expect = study.expected(rows)
    return [ngspice.Run(f"{crossing.name}_{bench}", ngspice.deck(texts[bench], header(crossing), netlist_text),
                        expect.get(bench, ()))
            for crossing in crossings for bench in BENCHES]


def run(spec, cell, netlist_text, batch, signoff_corners=(), values=None, values_path=None,
        runner=None, header=None, workers=study.WORKERS):
    """The crossings study. values are the rows of sign-off's values.csv, or None where there is none. At each
    matched corner that values holds, every row that the study sets beside sign-off's must be there, which is
    checked before anything runs."""
    runner = runner or study.run_each
    header = header or corners.header
    rows = study.rows(spec, BENCHES)
    crossings = crossing_list(spec)
    matched = pairs(signoff_corners, crossings)
    figures, unrecorded = signoff_figures(values, matched, rows, values_path) if values is not None else ({}, [])
    runs = decks(spec, cell, netlist_text, crossings, rows, header)

    started = time.monotonic()
    results = runner(runs, batch, workers)
    seconds = time.monotonic() - started

    verdicts = judge(rows, crossings, results)
    comparisons = compare(matched, rows, verdicts, figures) if values is not None else []
    return Result(crossings, rows, results, verdicts, comparisons, seconds, unrecorded)


# outputs

def csv_body(result):
    body = []
    for crossing in result.crossings:
        place = [crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}", crossing.res]
        for bench in BENCHES:
            got = study.outcome(result.results, f"{crossing.name}_{bench}")
            if isinstance(got, str):
                body.append([*place, bench, "", "", got])
                continue
            body += [[*place, bench, name, f"{value:.10g}", ""] for name, value in got.items()]
    return study.csv_text(["crossing", "process", "vdd", "temp", "passives", "bench", "figure", "value", "error"],
                          body)


def report(result, design, command, tree, netlist_path, values_path, values_found, workers):
    count = len(result.crossings)
    lines = [f".. Generated by `{command}` (make crossings DESIGN={design}); do not edit, run the study again.", ""]
    processes = ", ".join(corners.PROCESSES)
    first = result.crossings[0]
    last = result.crossings[-1]
    escape, literal = study.escape, study.literal
    lines += [escape(f"The crossings study of {design} ran the op, loop and slew benches at {count} crossings of "
                     f"process ({processes}), supply ({study.volts_text(first.vdd)} and {study.volts_text(last.vdd)} "
                     f"V), temperature ({first.temp:g} and {last.temp:g} C) and passives (res and cap both low, or "
                     f"both high), on Magic's RC extraction ")
              + literal(netlist_path) + escape(f". {tree.text()} The command was ")
              + literal(command) + escape(f", with {workers} runs at once, and the study took {result.seconds:.0f} s "
                                          f"for its {len(result.results)} runs. Every figure at every crossing is in ")
              + literal(f"{design}.csv") + escape(" beside this file."), ""]

    missed_crossings = sorted({verdict.crossing for verdict in result.missed},
                              key=[crossing.name for crossing in result.crossings].index)
    if missed_crossings:
        verdict_text = f"{len(missed_crossings)} of the {count} crossings missed a binding row."
    else:
        verdict_text = f"Every one of the {count} crossings met every binding row."
    sampled = [row for row in result.rows if row.samples is not None]
    lines += [escape(verdict_text), ""]
    for row in sampled:
        lines += [escape(
            f"The {row.name} row is judged here on each crossing's nominal {row.source} against its limits. "
            f"Sign-off judges it on the mean plus and minus three sigma of {row.samples} fixed-seed mismatch "
            f"samples, a mismatch figure that it takes at tt only, and this study runs no samples."), ""]

    body = []
    for row in result.rows:
        found = worst(result.verdicts, row.name)
        lost = sum(1 for verdict in result.verdicts if verdict.row.name == row.name and verdict.value is None)
        where = found.crossing if found else "none"
        if lost:
            where += f" ({lost} {'crossing' if lost == 1 else 'crossings'} gave no figure)"
        body.append([row.name, row.limit_text(), f"{study.number(found.value)} {row.unit}" if found else "none",
                     where, f"{study.number(found.margin, 3)} {row.unit}" if found else "none"])
    lines += study.list_table(f"Worst figure of each binding row over the {count} crossings",
                              ["Row", "Limit", "Worst", "Crossing", "Margin"], body)

    if result.missed:
        body = [[verdict.crossing, verdict.row.name,
                 f"{study.number(verdict.value)} {verdict.row.unit}" if verdict.value is not None else "none",
                 verdict.reason] for verdict in result.missed]
        lines += study.list_table("Crossings that missed a row", ["Crossing", "Row", "Figure", "Reason"], body)
    else:
        lines += ["No crossing missed a row.", ""]

    if not values_found:
        lines += [escape("No values.csv of a sign-off run was found at ") + literal(values_path)
                  + escape(", so no crossing is set beside a sign-off figure."), ""]
    elif not result.comparisons:
        lines += [escape("No sign-off corner of ") + literal(values_path) + escape(" is one of the crossings."), ""]
    if values_found and result.comparisons:
        corner_names = []
        for comparison in result.comparisons:
            if comparison.corner not in corner_names:
                corner_names.append(comparison.corner)
        agreeing = len(result.comparisons) - len(result.disagreed)
        named = (f"The sign-off corner {corner_names[0]} is a crossing" if len(corner_names) == 1 else
                 f"The sign-off corners {study.joined(corner_names)} are crossings")
        lines += [escape(f"{named} of the study, so each figure there was simulated twice, once here and once by "
                         f"the sign-off run whose figures are in ") + literal(values_path)
                  + escape(f". {agreeing} of the {len(result.comparisons)} figures agree within "
                           f"{study.AGREEMENT:.1%}."), ""]
        body = [[comparison.corner, comparison.place, comparison.row.name, *comparison.cells()]
                for comparison in result.comparisons]
        lines += study.list_table("Crossings at a sign-off corner beside the sign-off figures",
                                  ["Corner", "Crossing", "Row", "Crossing's figure", "Sign-off figure",
                                   "Difference", "Verdict"], body)
    if values_found and result.unrecorded:
        one = len(result.unrecorded) == 1
        named = (f"The sign-off corner {result.unrecorded[0]} is a crossing" if one else
                 f"The sign-off corners {study.joined(result.unrecorded)} are crossings")
        lines += [escape(f"{named} too, but ") + literal(values_path)
                  + escape(f" holds no figure of {'it' if one else 'them'}, so {'it is' if one else 'they are'} not "
                           f"set beside sign-off."), ""]
    return lines


def write(result, folder, design, command, tree, netlist_path, values_path, values_found, workers):
    lines = report(result, design, command, tree, netlist_path, values_path, values_found, workers)
    return study.write(folder, design, lines, csv_body(result))
