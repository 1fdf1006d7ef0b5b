"""The input common-mode range of the buffer at each sign-off corner, on the extracted netlist."""

import math
import statistics
import time
from dataclasses import dataclass, field

from hazsize import amplifier, benches, corners, engine, ngspice, predict, study, tables

BENCHES = ("op", "loop")
STEP = 0.1
# each end of a range moves inward by STEP at most this many times while a slew placement misses
MOVES = 10
# The engine's ends at tt against the measured ends (V). A measured end is the last point of the 0.1 V grid that
# met every row, so it lies up to one step inside the true edge.
BOUND = 0.1


# points of the sweep, in steps of STEP from 0 V

def levels(vdd):
    return list(range(math.floor(vdd / STEP + 1e-9) + 1))


def volts(level):
    return round(level * STEP, 10)


def level_of(value, what):
    level = round(value / STEP)
    if not math.isclose(level * STEP, value, abs_tol=1e-9):
        raise study.StudyError(f"{what} of {value:g} V is not on the sweep's {STEP:g} V grid")
    return level


def _tag(value):
    return f"{round(value * 1000)}mv"


def typical(every_corner):
    found = [corner for corner in every_corner if corner.process == "tt" and corner.res is None]
    if len(found) != 1:
        raise study.StudyError(f"{len(found)} typical corners (process tt, typical passives) among "
                               f"{', '.join(corner.name for corner in every_corner)}, not one")
    return found[0]


# judging a point

@dataclass(frozen=True)
class Point:
    corner: str
    level: int
    figures: dict
    misses: tuple = ()

    @property
    def met(self):
        return not self.misses


def run_name(corner, bench, level, seed=None):
    name = f"{corner}_{bench}_{_tag(volts(level))}"
    return name if seed is None else f"{name}_seed{seed}"


def judge_point(rows, corner, level, results, sampled):
    """The figures and the missed rows at one point. Where sampled, a row over samples is judged on its mean plus
    and minus three sigma, as sign-off judges it, and on the nominal run elsewhere."""
    figures = {}
    misses = []
    for row in rows:
        if row.samples is not None and sampled:
            offsets = []
            for seed in range(1, row.samples + 1):
                got = study.outcome(results, run_name(corner, row.bench, level, seed))
                value, reason = study.figure_of(got, row)
                if reason:
                    misses.append((row.name, f"sample {seed}: {reason}"))
                    break
                offsets.append(value)
            else:
                mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
                low, high = mean - 3 * sigma, mean + 3 * sigma
                figures.update({f"{row.source}.mean": mean, f"{row.source}.sigma": sigma,
                                f"{row.source}.low": low, f"{row.source}.high": high})
                for side, value in (("mean - 3 sigma", low), ("mean + 3 sigma", high)):
                    if row.margin(value) < 0:
                        misses.append((row.name, f"{side} {value:.4g} {row.unit} {row.miss_text(value)}"))
            continue
        value, reason = study.figure_of(study.outcome(results, run_name(corner, row.bench, level)), row)
        if reason:
            misses.append((row.name, reason))
            continue
        figures[row.source] = value
        if row.margin(value) < 0:
            misses.append((row.name, f"{value:.4g} {row.unit} {row.miss_text(value)}"))
    return Point(corner, level, figures, tuple(misses))


# the range around the spec's common mode

def find_range(points, centre):
    """(lowest, highest) level of the run of met points that holds the centre, or None where the centre misses."""
    by_level = {point.level: point for point in points}
    if centre not in by_level:
        raise study.StudyError(f"the common mode of {volts(centre):g} V lies outside the sweep")
    if not by_level[centre].met:
        return None
    low = high = centre
    while low - 1 in by_level and by_level[low - 1].met:
        low -= 1
    while high + 1 in by_level and by_level[high + 1].met:
        high += 1
    return low, high


def beyond(points, level):
    """What limits a range at the point past its end: the rows missed there, or the sweep's end."""
    by_level = {point.level: point for point in points}
    if level not in by_level:
        return "the sweep's end"
    rows = []
    for name, _ in by_level[level].misses:
        if name not in rows:
            rows.append(name)
    return f"{', '.join(rows)} at {volts(level):g} V"


# slew at the ends of a range

@dataclass(frozen=True)
class Placement:
    low: float
    high: float
    figures: dict
    misses: tuple = ()

    @property
    def met(self):
        return not self.misses


@dataclass
class End:
    side: str
    level: int
    moves: int = 0
    tried: list = field(default_factory=list)
    state: str = "open"

    def step(self, amplitude):
        at = volts(self.level)
        return (at, round(at + amplitude, 10)) if self.side == "low" else (round(at - amplitude, 10), at)

    def inward(self):
        self.level += 1 if self.side == "low" else -1
        self.moves += 1


@dataclass
class Narrowed:
    low: End
    high: End
    reason: str | None = None

    @property
    def range(self):
        if self.reason is None and self.low.state == "held" and self.high.state == "held":
            return self.low.level, self.high.level
        return None


def narrow(ranges, amplitude, place, moves=MOVES):
    """Each corner's range after slew: a step of the amplitude is placed at each end, and an end whose placement
    misses a slew row moves inward by one step and is tried again, at most moves times. place takes a list of
    (corner, low, high) steps and gives a Placement of each. A corner whose range becomes narrower than the step,
    or whose end still misses after its last move, has no range."""
    found = {corner: Narrowed(End("low", low), End("high", high)) for corner, (low, high) in ranges.items()}
    for _ in range(moves + 1):
        asks = []
        for corner, narrowed in found.items():
            if narrowed.reason is not None:
                continue
            ends = [end for end in (narrowed.low, narrowed.high) if end.state == "open"]
            if not ends:
                continue
            if volts(narrowed.high.level) - volts(narrowed.low.level) < amplitude - 1e-9:
                narrowed.reason = (f"the range from {volts(narrowed.low.level):g} to {volts(narrowed.high.level):g} V "
                                   f"is narrower than the {amplitude:g} V step")
                continue
            asks += [(corner, end) for end in ends]
        if not asks:
            break
        steps = list(dict.fromkeys((corner, *end.step(amplitude)) for corner, end in asks))
        got = place(steps)
        for corner, end in asks:
            placement = got[(corner, *end.step(amplitude))]
            end.tried.append(placement)
            if placement.met:
                end.state = "held"
            elif end.moves >= moves:
                end.state = "failed"
                found[corner].reason = (f"the {end.side} end still misses slew after {moves} moves of "
                                        f"{STEP:g} V")
            else:
                end.inward()
    return found


def limit_of(end, points):
    """What limits an end of the narrowed range: the slew rows that moved it, or the point past it."""
    if end.moves:
        rows = []
        for name, _ in end.tried[-2].misses:
            if name not in rows:
                rows.append(name)
        return f"{', '.join(rows)} of the step from {end.tried[-2].low:g} to {end.tried[-2].high:g} V"
    return beyond(points, end.level - 1 if end.side == "low" else end.level + 1)


# the engine's range

@dataclass(frozen=True)
class EngineRange:
    low: float
    high: float
    terms: dict
    low_from: str
    high_from: str


def predicted_range(points, vdd, vss=0.0):
    """The unity-gain buffer's range from a bias point: the input range of the pair and the output range of the
    second stage overlap, since the output follows the input."""
    terms = {"VOV5": points["M5"].vdsat, "VGS1": points["M1"].vgs, "VGS3": points["M3"].vgs,
             "Vt1": points["M1"].vth, "VOV6": points["M6"].vdsat, "VOV7": points["M7"].vdsat}
    input_low, input_high = engine.input_range(vdd, vss, terms["VOV5"], terms["VGS1"], terms["VGS3"], terms["Vt1"])
    output_low, output_high = engine.output_range(vdd, vss, terms["VOV6"], terms["VOV7"])
    return EngineRange(max(input_low, output_low), min(input_high, output_high), terms,
                       "input" if input_low >= output_low else "output",
                       "input" if input_high <= output_high else "output")


def engine_range(sizing, spec, corner, tables_folder):
    """The engine's range at a corner, from the bias point at the spec's common mode and the tables of the corner."""
    if corner.process not in tables.PROCESSES or corner.temp not in tables.TEMPS:
        raise study.StudyError(f"corner {corner.name}: no gm/ID table for {corner.process} at {corner.temp:g} C")
    nmos = tables.load(amplifier.NFET, corner.process, corner.temp, tables_folder)
    pmos = tables.load(amplifier.PFET, corner.process, corner.temp, tables_folder)
    points, _ = amplifier.bias(sizing, nmos, pmos, predict.conditions_of(spec, corner))
    return predicted_range(points, corner.vdd)


@dataclass(frozen=True)
class EndCheck:
    side: str
    predicted: float
    measured: float | None
    bound: float = BOUND

    @property
    def difference(self):
        return None if self.measured is None else self.predicted - self.measured

    @property
    def met(self):
        return self.difference is not None and abs(self.difference) <= self.bound


def check_ends(predicted, measured, bound=BOUND):
    """The engine's ends beside the measured range, None where the range is empty."""
    low, high = (None, None) if measured is None else (volts(measured[0]), volts(measured[1]))
    return [EndCheck("low", predicted.low, low, bound), EndCheck("high", predicted.high, high, bound)]


# sign-off's figures at the spec's common mode

def signoff_places(values, every_corner, rows, sampled, path):
    """(corner, what, row, figure, sign-off's value) for every row that sign-off judges at each corner that values
    holds, which must hold every such row. Sign-off judges a row over samples at the typical corner alone, on its
    mean plus and minus three sigma."""
    found = []
    for corner in every_corner:
        if not any(value.where == corner.name for value in values):
            continue
        for row in rows:
            if row.samples is None:
                found.append((corner.name, "nominal", row, row.source,
                              study.signoff_value(values, row.name, corner.name, path)))
            elif corner.name == sampled:
                where = f"{sampled}, 3sigma of {row.samples} samples"
                given = sorted((value for value in values if value.row == row.name and value.where == where),
                               key=lambda value: value.value)
                if len(given) != 2:
                    raise study.StudyError(f"{path}: {len(given)} values of {row.name} at {where}, not two")
                found += [(corner.name, "mean - 3 sigma", row, f"{row.source}.low", given[0]),
                          (corner.name, "mean + 3 sigma", row, f"{row.source}.high", given[1])]
    return found


# the study

@dataclass
class Result:
    every_corner: list
    rows: list
    slew_rows: list
    points: dict
    ranges: dict
    narrowed: dict
    results: dict
    placements: dict
    typical: str
    prediction: EngineRange
    ends: list
    centre: int
    amplitude: float
    seconds: float
    comparisons: list

    def final(self, corner):
        """The range after slew, or None."""
        return self.narrowed[corner].range if corner in self.narrowed else None

    @property
    def misses(self):
        """The listed misses: an empty range, an engine's end past its bound and a figure that differs from
        sign-off's."""
        found = [f"{corner.name}: no range ({self.reason(corner.name)})" for corner in self.every_corner
                 if self.final(corner.name) is None]
        for end in self.ends:
            if not end.met:
                measured = "none" if end.measured is None else f"{end.measured:g} V"
                found.append(f"engine's {end.side} end at {self.typical}: {end.predicted:.3f} V against {measured} "
                             f"measured, beyond {end.bound:g} V")
        for comparison in self.comparisons:
            if not comparison.agrees:
                found.append(f"{comparison.row.name} ({comparison.place}) at {comparison.corner} and "
                             f"{volts(self.centre):g} V differs from sign-off's {comparison.theirs.value:g} "
                             f"{comparison.row.unit} by more than {study.AGREEMENT:.1%}")
        return found

    def reason(self, corner):
        if self.ranges[corner] is None:
            return f"the spec's common mode of {volts(self.centre):g} V misses"
        return self.narrowed[corner].reason


def sweep_runs(spec, cell, netlist_text, every_corner, sampled_corner, rows, header=corners.header):
    base = benches.conditions(spec, cell)
    expect = study.expected(rows)
    templates = {bench: benches.template(bench) for bench in BENCHES}
    samples = max((row.samples for row in rows if row.samples is not None), default=0)
    runs = []
    for corner in every_corner:
        heads = {None: header(corner)}
        if corner.name == sampled_corner:
            heads.update({seed: header(corner, seed=seed) for seed in range(1, samples + 1)})
        for level in levels(corner.vdd):
            texts = {bench: benches.fill(templates[bench], dict(base, vcm=f"{volts(level):.6g}"), f"{bench}.sp")
                     for bench in BENCHES}
            for bench in BENCHES:
                deck = ngspice.deck(texts[bench], heads[None], netlist_text)
                runs.append(ngspice.Run(run_name(corner.name, bench, level), deck, expect.get(bench, ())))
            for seed in [seed for seed in heads if seed is not None]:
                deck = ngspice.deck(texts["op"], heads[seed], netlist_text)
                runs.append(ngspice.Run(run_name(corner.name, "op", level, seed), deck, expect.get("op", ())))
    return runs


def slew_placer(spec, cell, netlist_text, every_corner, slew_rows, batch, runner, header, workers, store):
    """The place function of narrow() on the slew bench, which keeps every placement in store."""
    base = benches.conditions(spec, cell)
    template = benches.template("slew")
    by_name = {corner.name: corner for corner in every_corner}
    expect = study.expected(slew_rows).get("slew", ())

    def place(steps):
        runs = []
        for corner, low, high in steps:
            values = dict(base, step_low=f"{low:.6g}", step_high=f"{high:.6g}")
            runs.append(ngspice.Run(f"{corner}_slew_{_tag(low)}_{_tag(high)}",
                                    ngspice.deck(benches.fill(template, values, "slew.sp"), header(by_name[corner]),
                                                 netlist_text), expect))
        results = runner(runs, batch, workers)
        found = {}
        for (corner, low, high), one in zip(steps, runs):
            got = study.outcome(results, one.name)
            figures, misses = {}, []
            for row in slew_rows:
                value, reason = study.figure_of(got, row)
                if reason:
                    misses.append((row.name, reason))
                    continue
                figures[row.source] = value
                if row.margin(value) < 0:
                    misses.append((row.name, f"{value:.4g} {row.unit} {row.miss_text(value)}"))
            found[(corner, low, high)] = Placement(low, high, figures, tuple(misses))
            store[(corner, low, high)] = (found[(corner, low, high)], got)
        return found

    return place


def run(spec, cell, netlist_text, every_corner, prediction, batch, values=None, values_path=None, runner=None,
        header=None, workers=study.WORKERS):
    """The common-mode study at every corner, with the engine's prediction at the typical corner beside it. values
    are the rows of sign-off's values.csv, or None where there is none. At each corner that values holds, every
    figure that sign-off judges at the spec's common mode must be there, which is checked before anything runs."""
    runner = runner or study.run_each
    header = header or corners.header
    rows = study.rows(spec, BENCHES)
    slew_rows = study.rows(spec, ("slew",))
    sampled = typical(every_corner).name
    centre = level_of(spec.bench["common_mode"], "the spec's common mode")
    amplitude = spec.bench["step_high"] - spec.bench["step_low"]
    for corner in every_corner:
        if centre not in levels(corner.vdd):
            raise study.StudyError(f"corner {corner.name}: the common mode lies above its supply")
    places = signoff_places(values, every_corner, rows, sampled, values_path) if values is not None else []

    started = time.monotonic()
    results = runner(sweep_runs(spec, cell, netlist_text, every_corner, sampled, rows, header), batch, workers)
    points = {corner.name: [judge_point(rows, corner.name, level, results, corner.name == sampled)
                            for level in levels(corner.vdd)] for corner in every_corner}
    ranges = {name: find_range(found, centre) for name, found in points.items()}

    placements = {}
    place = slew_placer(spec, cell, netlist_text, every_corner, slew_rows, batch, runner, header, workers,
                        placements)
    narrowed = narrow({name: found for name, found in ranges.items() if found is not None}, amplitude, place)
    seconds = time.monotonic() - started

    ends = check_ends(prediction, ranges[sampled], BOUND)
    at_centre = {name: {point.level: point for point in found}[centre] for name, found in points.items()}
    comparisons = [study.Comparison(corner, what, row, at_centre[corner].figures.get(figure), value)
                   for corner, what, row, figure, value in places]
    return Result(every_corner, rows, slew_rows, points, ranges, narrowed, results, placements, sampled, prediction,
                  ends, centre, amplitude, seconds, comparisons)


# outputs

def csv_body(result):
    body = []
    for corner in result.every_corner:
        for level in levels(corner.vdd):
            names = [(bench, run_name(corner.name, bench, level)) for bench in BENCHES]
            if corner.name == result.typical:
                samples = max((row.samples for row in result.rows if row.samples is not None), default=0)
                names += [(f"op_seed{seed}", run_name(corner.name, "op", level, seed))
                          for seed in range(1, samples + 1)]
            for kind, name in names:
                got = study.outcome(result.results, name)
                if isinstance(got, str):
                    body.append([corner.name, kind, f"{volts(level):g}", "", "", "", "", got])
                    continue
                body += [[corner.name, kind, f"{volts(level):g}", "", "", figure, f"{value:.10g}", ""]
                         for figure, value in got.items()]
            point = {one.level: one for one in result.points[corner.name]}[level]
            body += [[corner.name, "samples", f"{volts(level):g}", "", "", figure, f"{value:.10g}", ""]
                     for figure, value in point.figures.items() if figure.count(".") == 2]
    for (corner, low, high), (_, got) in result.placements.items():
        if isinstance(got, str):
            body.append([corner, "slew", "", f"{low:g}", f"{high:g}", "", "", got])
            continue
        body += [[corner, "slew", "", f"{low:g}", f"{high:g}", figure, f"{value:.10g}", ""]
                 for figure, value in got.items()]
    return study.csv_text(["corner", "run", "vcm", "step_low", "step_high", "figure", "value", "error"], body)


def span(found):
    return "none" if found is None else f"{volts(found[0]):g} to {volts(found[1]):g} V"


def report(result, design, command, tree, netlist_path, values_path, values_found, workers):
    centre = volts(result.centre)
    row_names = study.joined(row.name for row in result.rows)
    sampled = [row for row in result.rows if row.samples is not None]
    lines = [f".. Generated by `{command}` (make common-mode DESIGN={design}); do not edit, run the study again.",
             ""]
    escape, literal = study.escape, study.literal
    text = escape(f"The common-mode study of {design} swept the common mode of the op and loop benches in {STEP:g} V "
                  f"steps from 0 V to the supply of each sign-off corner, on Magic's RC extraction ")
    text += literal(netlist_path) + escape(f", and judged the rows {row_names} at every point.")
    for row in sampled:
        text += escape(f" At {result.typical} the {row.name} row is judged on the mean plus and minus three sigma of "
                       f"{row.samples} fixed-seed mismatch samples of the op bench at each point, as sign-off judges "
                       f"it, and at the other corners on the nominal {row.source}.")
    text += escape(f" A corner's range is the run of points around the spec's common mode of {centre:g} V where "
                   f"every row holds. The slew bench then steps the buffer by the spec's step of "
                   f"{result.amplitude:g} V, from the low end of the range upward and from the high end downward, "
                   f"and an end whose step misses a slew row moves inward by {STEP:g} V and is tried again, at most "
                   f"{MOVES} times.")
    lines += [text, ""]
    lines += [escape(f"{tree.text()} The command was ") + literal(command)
              + escape(f", with {workers} runs at once, and the study took {result.seconds:.0f} s for its "
                       f"{len(result.results) + len(result.placements)} runs. Every point's figures are in ")
              + literal(f"{design}.csv") + escape(" beside this file."), ""]

    body = []
    for corner in result.every_corner:
        name = corner.name
        found = result.ranges[name]
        points = result.points[name]
        if found is None:
            missed = {point.level: point for point in points}[result.centre]
            rows = ", ".join(dict.fromkeys(row for row, _ in missed.misses))
            body.append([name, f"none, {rows} missed at {centre:g} V", "", "", "none", "", ""])
            continue
        narrowed = result.narrowed[name]
        final = narrowed.range
        body.append([name, span(found), beyond(points, found[0] - 1), beyond(points, found[1] + 1),
                     span(final) if final else f"none, {narrowed.reason}",
                     limit_of(narrowed.low, points) if final else "", limit_of(narrowed.high, points) if final else ""])
    lines += study.list_table("Common-mode range at each sign-off corner",
                              ["Corner", "Op and loop", "Low end limited by", "High end limited by", "With slew",
                               "Low end with slew limited by", "High end with slew limited by"], body)

    body = []
    for corner in result.every_corner:
        narrowed = result.narrowed.get(corner.name)
        if narrowed is None:
            continue
        for end in (narrowed.low, narrowed.high):
            for placement in end.tried:
                figures = [f"{study.number(placement.figures[row.source])} {row.unit}"
                           if row.source in placement.figures else "none" for row in result.slew_rows]
                grouped = {}
                for row, why in placement.misses:
                    grouped.setdefault(why, []).append(row)
                verdict = "; ".join(f"{study.joined(rows)}: {why}" for why, rows in grouped.items()) or "met"
                body.append([corner.name, end.side, f"{placement.low:g} to {placement.high:g} V", *figures, verdict])
    if body:
        lines += study.list_table("Slew placements at the ends of each range",
                                  ["Corner", "End", "Step", *[row.name for row in result.slew_rows], "Verdict"], body)
    else:
        lines += ["No corner had a range, so the slew bench was not placed.", ""]

    prediction = result.prediction
    terms = ", ".join(f"{key} = {value:.3f} V" for key, value in prediction.terms.items())
    lines += [escape(
        f"The engine's range at {result.typical} comes from its bias point at {centre:g} V with the gm/ID tables "
        f"of {result.typical} ({terms}). The input range runs from VSS + VGS3 - Vt1 to VDD - VOV5 - VGS1, the "
        f"output range from VSS + VOV6 to VDD - VOV7, and the buffer's range is their overlap, since in unity "
        f"feedback the output follows the input. Its low end comes from the {prediction.low_from} range and its "
        f"high end from the {prediction.high_from} range. It is set beside the op and loop range measured at "
        f"{result.typical}, whose ends lie on the {STEP:g} V grid, and each end is held to {BOUND:g} V."), ""]
    body = [[end.side, f"{end.predicted:.3f} V", "none" if end.measured is None else f"{end.measured:g} V",
             "none" if end.difference is None else f"{end.difference:+.3f} V", f"{end.bound:g} V",
             "met" if end.met else "listed miss"] for end in result.ends]
    lines += study.list_table(f"The engine's range at {result.typical} beside the measured range",
                              ["End", "Engine", "Measured", "Difference", "Bound", "Verdict"], body)

    if not values_found:
        lines += [escape("No values.csv of a sign-off run was found at ") + literal(values_path)
                  + escape(", so the figures at the spec's common mode are not set beside sign-off's."), ""]
    else:
        compared = list(dict.fromkeys(comparison.corner for comparison in result.comparisons))
        unrecorded = [corner.name for corner in result.every_corner if corner.name not in compared]
        agreeing = len(result.comparisons) - sum(1 for comparison in result.comparisons if not comparison.agrees)
        lines += [escape(f"At the spec's common mode of {centre:g} V each corner's point is the one that sign-off "
                         f"simulates, so each figure that sign-off judges there was simulated twice, once here and "
                         f"once by the sign-off run whose figures are in ") + literal(values_path)
                  + escape(f". {agreeing} of the {len(result.comparisons)} figures agree within "
                           f"{study.AGREEMENT:.1%}."), ""]

        body = [[comparison.corner, comparison.row.name, comparison.place, *comparison.cells()]
                for comparison in result.comparisons]
        lines += study.list_table(f"Figures at {centre:g} V beside the sign-off figures",
                                  ["Corner", "Row", "Figure", "Study", "Sign-off", "Difference", "Verdict"], body)
        if unrecorded:
            named = "that corner is" if len(unrecorded) == 1 else "those corners are"
            lines += [literal(values_path) + escape(f" holds no figure of {study.joined(unrecorded)}, so {named} not "
                                                    f"set beside sign-off."), ""]

    misses = result.misses
    if misses:
        lines += ["Listed misses of this study:", ""]
        lines += [f"* {escape(miss)}" for miss in misses] + [""]
    else:
        lines += ["Every corner has a range, the engine's ends lie within their bound, and every figure set beside "
                  "sign-off's agrees with it.", ""]
    return lines


def write(result, folder, design, command, tree, netlist_path, values_path, values_found, workers):
    lines = report(result, design, command, tree, netlist_path, values_path, values_found, workers)
    return study.write(folder, design, lines, csv_body(result))
