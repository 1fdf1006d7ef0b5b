import dataclasses
import io
import math
import os
import re
import shutil
import sqlite3
import types
from pathlib import Path

import docutils.core
import docutils.nodes
import optuna
import pytest
import sqlalchemy.exc

from hazsize import amplifier, cli, corners, engine, netlist, ngspice, optimize, record, recheck, schematic, sizing, \
    spec, tables

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "miller_opamp.toml"
HAND = ROOT / "tests" / "cases" / "sizing_ok.toml"
LIMITS = {"dc_gain": 70.0, "ugf": 10.0, "phase_margin": 60.0, "slew_rise": 5.0, "slew_fall": 5.0,
          "supply_current": 250.0, "offset": 6.0}

# figures that sit exactly on every margin
EDGE = {"dc_gain_db": 72.0, "ugf_mhz": 11.0, "pm_deg": 65.0, "rise_v_per_us": 5.5, "fall_v_per_us": 5.5,
        "idd_ua": 250.0, "vos_mv": 0.1}
BOUNDS = {"k5": (1, 8), "k7": (2, 23)}
FIGURE_OF = {"dc_gain": "dc_gain_db", "ugf": "ugf_mhz", "phase_margin": "pm_deg", "slew_rise": "rise_v_per_us",
             "slew_fall": "fall_v_per_us", "supply_current": "idd_ua"}
TWO_CORNERS = [corners.Corner("tt", "tt", 27, 3.3), corners.Corner("ss_hot_low", "ss", 125, 3.0, "high", "high")]


def violations(figures, offset=6.0):
    return optimize.constraints({"tt": dict(EDGE), "ss_hot_low": figures}, LIMITS, offset)


def test_figures_on_every_margin_are_feasible():
    assert all(value <= 1e-12 for value in violations(dict(EDGE)))


@pytest.mark.parametrize("row, past", [("dc_gain", 71.99), ("ugf", 10.99), ("phase_margin", 64.99),
                                       ("slew_rise", 5.49), ("slew_fall", 5.49), ("supply_current", 250.1)])
def test_just_past_each_margin(row, past):
    broken = [name for name, value in zip(list(optimize.MARGINS) + ["offset"],
                                          violations(dict(EDGE, **{FIGURE_OF[row]: past}))) if value > 0]
    assert broken == [row]


# a spec's own margin of the phase margin, 10 deg for the default spec, against the 5 deg of MARGINS
@pytest.mark.parametrize("pm, broken", [(69.99, True), (70.0, False)])
def test_phase_margin_held_to_the_specs_own_margin(pm, broken):
    margins = optimize.row_margins(spec.read(SPEC))
    assert margins == dict(optimize.MARGINS, phase_margin=("absolute", 10.0))
    figures = {"tt": dict(EDGE, pm_deg=80.0), "ss_hot_low": dict(EDGE, pm_deg=pm)}
    found = optimize.constraints(figures, LIMITS, 6.0, margins)
    assert [row for row, value in zip(optimize.ROWS, found) if value > 1e-12] == (["phase_margin"] if broken else [])
    text = optimize.blocking("phase_margin", 69.99, "ss_hot_low", 60.0, found[2], margins)
    assert "against 70 deg (the limit 60 deg plus 10 deg)" in text


def test_a_spec_without_its_own_margins_takes_margins():
    conditions = dataclasses.replace(spec.read(SPEC), optimizer={})
    assert optimize.row_margins(conditions) == optimize.MARGINS


def test_just_past_the_offset_bound():
    assert violations(dict(EDGE), offset=6.01)[-1] > 0
    assert violations(dict(EDGE), offset=5.99)[-1] <= 0


@pytest.mark.parametrize("order", [("tt", "ss_hot_low"), ("ss_hot_low", "tt")])
def test_worst_over_the_corners_in_both_orders(order):
    figures = {"tt": dict(EDGE, ugf_mhz=20.0, idd_ua=200.0, pm_deg=80.0),
               "ss_hot_low": dict(EDGE, ugf_mhz=12.0, idd_ua=210.0, pm_deg=85.0)}
    found = optimize.worst({name: figures[name] for name in order})
    assert (found["ugf"], found["supply_current"], found["phase_margin"]) == (12.0, 210.0, 80.0)


def test_start_takes_the_hand_sizing_into_the_space():
    hand = record.read(HAND)
    params = optimize.start(hand, BOUNDS)
    assert params["pair_w"] == 2500 and params["pair_units"] == 8 and params["mirror_l"] == 4.0
    assert params["rc_l"] == 500 and params["cc_units"] == 4
    built = optimize.suggest(optuna.trial.FixedTrial(params), hand, BOUNDS)
    assert (built.m1, built.mirror, built.k5, built.k7, built.m6) == (hand.m1, hand.mirror, hand.k5, hand.k7,
                                                                       hand.m6)
    assert built.rc_l_um == hand.rc_l_um and built.cc_units == hand.cc_units


def test_warm_starts_scale_both_stages():
    hand = record.read(HAND)
    starts = optimize.warm_starts(hand, BOUNDS)
    assert [(params["k5"], params["k7"]) for params in starts] == [(4, 15), (3, 11), (2, 8)]
    assert all(params["pair_w"] == starts[0]["pair_w"] for params in starts)


def test_start_clamps_to_the_space():
    hand = record.read(HAND)
    wide = hand.__class__(**{**hand.__dict__, "k7": 40, "m6": record.Group(30.0, 1.0, 2)})
    params = optimize.start(wide, BOUNDS)
    assert params["k7"] == BOUNDS["k7"][1] and params["m6_w"] == optimize.UNIT_W_STEPS[1]


@pytest.mark.parametrize("supply, iref, bounds", [
    (250.0, 10e-6, {"k5": (1, 8), "k7": (2, 23)}),
    (170.0, 5e-6, {"k5": (1, 8), "k7": (2, 32)}),
    (60.0, 10e-6, {"k5": (1, 3), "k7": (2, 4)}),
])
def test_ratio_bounds_from_the_supply_limit(supply, iref, bounds):
    assert optimize.ratios(dict(LIMITS, supply_current=supply), iref) == bounds


def test_a_hand_sizing_inside_the_space_has_no_clamps():
    assert optimize.clamps(record.read(HAND), BOUNDS) == []


def test_clamps_name_each_value_that_the_space_holds():
    hand = record.read(HAND)
    wide = dataclasses.replace(hand, k7=40, m6=record.Group(16.2, 8.0, 2), cc_units=14)
    found = optimize.clamps(wide, BOUNDS)
    assert found == [("k7", 40, 23), ("m6_w", 16.2, 15.0), ("m6_l", 8.0, 2.0), ("cc_units", 14, 8)]
    assert optimize.clamp_text(found) == ("k7 40 taken as 23, m6_w 16.2 um taken as 15 um, m6_l 8 um taken as 2 um, "
                                          "cc_units 14 taken as 8")
    assert optimize.start(wide, BOUNDS)["cc_units"] == 8


# the search space and the inputs of a study against their tables in the optimizer's document

def document_tables(title):
    """The rows of each table in the section of doc/optimizer.rst with the given title, the header row first."""
    tree = docutils.core.publish_doctree((ROOT / "doc" / "optimizer.rst").read_text(),
                                         settings_overrides={"report_level": 5})
    sections = [section for section in tree.findall(docutils.nodes.section) if section[0].astext() == title]
    assert len(sections) == 1
    return [[[entry.astext() for entry in row.findall(docutils.nodes.entry)]
             for row in table.findall(docutils.nodes.row)] for table in sections[0].findall(docutils.nodes.table)]


def space_table():
    """{variable: range text} from the table under 'The search space'."""
    [rows] = document_tables("The search space")
    assert rows[0] == ["Variable", "Meaning", "Range"]
    return {name: text for name, _, text in rows[1:]}


def test_the_documented_inputs_of_a_study_are_the_optimizers():
    [rows] = [rows for rows in document_tables("Resuming a study") if rows[0] == ["Input", "Kept as"]]
    assert [row[0] for row in rows[1:]] == list(optimize.INPUTS.values())


def documented(text):
    """A range text as the search space holds it: a list of choices in um, or (least, most) in grid steps where
    the text gives um, with the even step where it says so."""
    if match := re.fullmatch(r"(\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) um in 5 nm steps", text):
        return tuple(optimize.steps(float(value)) for value in match.groups())
    if match := re.fullmatch(r"((?:\d+(?:\.\d+)?, )+)(\d+(?:\.\d+)?) or (\d+(?:\.\d+)?) um", text):
        return tuple(float(value) for value in match.group(1).split(", ")[:-1] + list(match.groups()[1:]))
    if match := re.fullmatch(r"(\d+) to (\d+)(, even)?", text):
        return (int(match.group(1)), int(match.group(2))) + (("even",) if match.group(3) else ())
    raise AssertionError(f"the table's range {text!r} is not in a known form")


def test_the_documented_search_space_is_the_optimizers():
    table = space_table()
    default = optimize.ratios(sizing.limits(spec.read(SPEC)), spec.read(SPEC).bench["reference_current"])
    space = optimize.space(default)
    assert list(table) == list(space)
    for name, allowed in space.items():
        text = table[name]
        if name == "k5":
            assert text == f"1 to {optimize.K5_MOST}, or fewer where the supply limit leaves less room"
            assert allowed == (1, optimize.K5_MOST)
        elif name == "k7":
            match = re.fullmatch(r"(\d+) up to what the supply limit allows with M8 \((\d+) for the default spec\)",
                                 text)
            assert match and (int(match.group(1)), int(match.group(2))) == allowed
        elif name in ("pair_units", "mirror_units"):
            assert documented(text) == (*allowed, "even")
        else:
            assert documented(text) == allowed


@pytest.mark.parametrize("text, read", [
    ("7 to 15 um in 5 nm steps", (1400, 3000)), ("1, 1.5, 2, 3 or 4 um", (1.0, 1.5, 2.0, 3.0, 4.0)),
    ("2 to 40, even", (2, 40, "even")), ("1 to 16", (1, 16)),
])
def test_a_range_text_reads_as_written(text, read):
    assert documented(text) == read


def test_a_range_text_of_another_form_fails():
    with pytest.raises(AssertionError, match="not in a known form"):
        documented("7 to 15 um")


def test_supply_limit_without_room_for_the_ratios():
    with pytest.raises(optimize.OptimizeError, match="leaves no room for k5 and k7"):
        optimize.ratios(dict(LIMITS, supply_current=39.0), 10e-6)


# the study loop, with the benches replaced by a formula so that it runs in a moment

def fake_measure(sizing_record, spec_, every_corner, folder, workers=None, generator="", pdk_root=None):
    current = (1 + sizing_record.k5 + sizing_record.k7) * 10.0
    if sizing_record.k5 == 3:
        raise ngspice.NgspiceError(f"{folder}/tt_loop/tt_loop.log: no value printed for ugf_mhz")
    figures = dict(EDGE, idd_ua=current, rise_v_per_us=2.0 * sizing_record.k5, fall_v_per_us=2.0 * sizing_record.k5,
                   ugf_mhz=20.0, pm_deg=70.0, dc_gain_db=80.0)
    return {corner.name: dict(figures) for corner in every_corner}


def graded_measure(sizing_record, spec_, every_corner, folder, workers=None, generator="", pdk_root=None):
    """Figures that follow most of the search variables, each corner a little worse than the one before, so that
    TPE has a landscape to learn. The hand sizing of tests/cases/sizing_ok.toml is feasible on it."""
    if sizing_record.m6.units == 13:
        raise ngspice.NgspiceError(f"{folder}/tt_op/tt_op.log: no value printed for idd_ua")
    figures = {}
    for index, corner in enumerate(every_corner):
        slew = 1.5 * sizing_record.k5 * (1 - 0.02 * index)
        figures[corner.name] = {
            "dc_gain_db": 60.0 + 4 * sizing_record.m1.l_um + 2 * sizing_record.mirror.l_um - index,
            "ugf_mhz": 0.5 * sizing_record.m1.w_um / sizing_record.cc_units * (1 - 0.05 * index),
            "pm_deg": 45.0 + 2 * sizing_record.m6.units + 3 * sizing_record.cc_units - index,
            "rise_v_per_us": slew,
            "fall_v_per_us": slew + 0.05 * sizing_record.k7,
            "idd_ua": (10.0 * (1 + sizing_record.k5 + sizing_record.k7) + 0.1 * sizing_record.m6.units)
            * (1 + 0.01 * index),
            "vos_mv": 0.1,
        }
    return figures


@pytest.fixture(scope="module")
def quick_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("quick_tables")
    tables.sweep(folder / "tables", folder / "runs", processes=("tt",), temps=(27,))
    return folder / "tables"


@pytest.fixture()
def quick_study(monkeypatch, quick_tables):
    monkeypatch.setattr(schematic, "measure", fake_measure)
    monkeypatch.setattr(optimize, "offset_bound", lambda *arguments: 1.0)
    return quick_tables


class Calls:
    """The benches and the hand sizing replaced, with a count of each call."""

    def __init__(self, monkeypatch, tables_folder, misses=()):
        self.tables = tables_folder
        self.measured = 0
        self.sampled = 0
        self.misses = list(misses)
        monkeypatch.setattr(schematic, "measure", self.measure)
        monkeypatch.setattr(schematic, "offset_samples", self.offset_samples)
        monkeypatch.setattr(sizing, "size", self.size)
        monkeypatch.setattr(optimize, "offset_bound", lambda *arguments: 1.0)

    def measure(self, *arguments, **keywords):
        self.measured += 1
        return graded_measure(*arguments, **keywords)

    def offset_samples(self, sizing_record, spec_, corner, folder, samples, workers=None, generator=""):
        self.sampled += 1
        return {"samples": samples, "mean_mv": 0.1, "sigma_mv": 1.2}

    def size(self, conditions, tables_folder, folder, pdk_root=None):
        hand = dataclasses.replace(record.read(HAND), cell=conditions.design)
        return sizing.Result(record=hand, prediction=None, log=sizing.Log(), misses=self.misses)


@pytest.fixture()
def calls(monkeypatch, quick_tables):
    return Calls(monkeypatch, quick_tables)


def graded_spec(path):
    """The spec with the optimizer's default margins, for which the stand-in figures are graded."""
    return dataclasses.replace(spec.read(path), optimizer={})


def run(tables_folder, folder, storage, trials, spec_path=SPEC, every_corner=TWO_CORNERS, **options):
    out = io.StringIO()
    text, _ = optimize.size(graded_spec(spec_path), spec_path, every_corner, tables_folder, folder, storage, trials,
                            out=out, **options)
    return text, out.getvalue()


def stored_trials(storage, name="miller_opamp_tpe_seed7"):
    return optuna.load_study(study_name=name, storage=f"sqlite:///{storage}").get_trials(deepcopy=False)


def without_resumes(text):
    return [line for line in text.splitlines() if not line.startswith("# Resumed at")]


def interrupt(storage, name="miller_opamp_tpe_seed7"):
    """A trial asked for and left running, as a killed run leaves it."""
    search = optuna.load_study(study_name=name, storage=f"sqlite:///{storage}")
    trial = search.ask()
    optimize.suggest(trial, record.read(HAND), BOUNDS)
    return trial.number


def test_failed_trial_is_infeasible_and_the_study_goes_on(quick_study, tmp_path):
    hand = record.read(HAND)
    out = io.StringIO()
    params = dict(optimize.start(hand, BOUNDS), k5=3)
    sampler_trials = 12
    search = optimize.study(graded_spec(SPEC), SPEC, hand, TWO_CORNERS, quick_study, tmp_path / "runs",
                            tmp_path / "study.sqlite3", trials=sampler_trials, out=out, first=[params])
    failed = [trial for trial in search.trials if "failure" in trial.user_attrs]
    assert failed and failed[0].number == 0
    assert failed[0].value == optimize.FAILED_CURRENT_UA
    assert failed[0].user_attrs["constraints"] == [optimize.FAILED_VIOLATION] * len(optimize.ROWS)
    assert len(search.trials) == sampler_trials
    lines = out.getvalue().splitlines()
    assert lines[0] == f"a new study miller_opamp_tpe_seed7 in {tmp_path / 'study.sqlite3'}, with 1 warm start"
    assert lines[1].startswith("trial 0: failed (") and lines[1].endswith("infeasible")
    assert len(lines) == sampler_trials + 1
    # slew at 2 V/us per unit of k5 must reach 5.5 V/us, so the best current has k5 = 3 excluded and k5 >= 3
    best = optimize.best_trial(search.trials)
    assert best.params["k5"] >= 4 and best.user_attrs["worst"]["supply_current"] == (1 + best.params["k5"] +
                                                                                      best.params["k7"]) * 10.0


def test_random_sampler_for_comparison(quick_study, tmp_path):
    hand = record.read(HAND)
    search = optimize.study(graded_spec(SPEC), SPEC, hand, [corners.Corner("tt", "tt", 27, 3.3)], quick_study,
                            tmp_path / "runs", tmp_path / "study.sqlite3", trials=6, out=io.StringIO(),
                            sampler_name="random")
    assert isinstance(search.sampler, optuna.samplers.RandomSampler) and len(search.trials) == 6
    assert search.study_name == "miller_opamp_random_seed7"
    with pytest.raises(optimize.OptimizeError, match="sampler 'grid' is neither tpe nor random"):
        optimize.study(graded_spec(SPEC), SPEC, hand, [corners.Corner("tt", "tt", 27, 3.3)], quick_study,
                       tmp_path / "runs", tmp_path / "study.sqlite3", trials=1, out=io.StringIO(),
                       sampler_name="grid")


def test_corners_without_tt(quick_study, tmp_path):
    with pytest.raises(optimize.OptimizeError, match="must include tt"):
        optimize.study(graded_spec(SPEC), SPEC, record.read(HAND), [corners.Corner("ss", "ss", 125, 3.0)], quick_study,
                       tmp_path / "runs", tmp_path / "study.sqlite3", trials=1, out=io.StringIO())
    assert not (tmp_path / "study.sqlite3").exists()


# the progress line

FOUND = {"dc_gain": 80.0, "ugf": 12.345, "phase_margin": 66.0, "slew_rise": 6.0, "slew_fall": 7.0,
         "supply_current": 123.4}
MET = [-0.1, -0.2, -0.05, -0.3, -0.3, -0.4, -0.25]


def test_trial_line():
    assert optimize.line(5, FOUND, 4.5, MET, 120.0) == (
        "trial 5: worst phase_margin -5.0%, gain 80.0 dB, ugf 12.35 MHz, pm 66.0 deg, rise 6.00, fall 7.00 V/us, "
        "idd 123.4 uA, offset bound 4.50 mV, feasible, best 120.0 uA")
    broken = MET[:-1] + [0.0833]
    assert optimize.line(6, FOUND, 6.5, broken, None) == (
        "trial 6: worst offset +8.3%, gain 80.0 dB, ugf 12.35 MHz, pm 66.0 deg, rise 6.00, fall 7.00 V/us, "
        "idd 123.4 uA, offset bound 6.50 mV, infeasible, best none yet")


@pytest.mark.parametrize("ugf, supply, row", [(0.12, 0.03, "ugf"), (0.03, 0.12, "supply_current")])
def test_trial_line_names_the_larger_of_two_violations(ugf, supply, row):
    violations = list(MET)
    violations[optimize.ROWS.index("ugf")] = ugf
    violations[optimize.ROWS.index("supply_current")] = supply
    assert optimize.worst_margin(violations) == (row, 0.12)
    assert optimize.line(7, FOUND, 1.0, violations, 150.0).startswith(f"trial 7: worst {row} +12.0%, ")
    assert optimize.line(7, FOUND, 1.0, violations, 150.0).endswith(", infeasible, best 150.0 uA")


def test_trial_line_on_equal_violations_names_the_first_row():
    violations = [0.05, 0.05] + MET[2:]
    assert optimize.worst_margin(violations) == ("dc_gain", 0.05)


# the picks from stored trials

def frozen(number, violations, value=100.0):
    trial = optuna.trial.create_trial(state=optuna.trial.TrialState.COMPLETE, value=value,
                                      user_attrs={"constraints": violations})
    trial.number = number
    return trial


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_violating_takes_the_least_largest_violation(order):
    trials = [frozen(0, [0.30, 0.0, -0.1]), frozen(1, [0.05, 0.05, 0.05])]
    assert optimize.least_violating([trials[index] for index in order]).number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_violating_tie_on_the_largest_goes_to_the_least_sum(order):
    trials = [frozen(0, [0.1, 0.08, -0.5]), frozen(1, [0.1, 0.02, 0.01])]
    assert optimize.least_violating([trials[index] for index in order]).number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_violating_tie_on_both_goes_to_the_lower_trial(order):
    trials = [frozen(4, [0.1, 0.05, -0.5]), frozen(9, [0.05, 0.1, -0.2])]
    assert optimize.least_violating([trials[index] for index in order]).number == 4


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_best_trial_least_current_then_lower_trial(order):
    trials = [frozen(3, [-0.1], value=120.0), frozen(5, [-0.1], value=120.0), frozen(1, [0.01], value=90.0)]
    assert optimize.best_trial([trials[index] for index in order]).number == 3
    assert optimize.best_trial([frozen(1, [0.01], value=90.0)]) is None


@pytest.mark.parametrize("row, value, corner, limit, violation, text", [
    ("ugf", 9.81, "ss_hot_low", 10.0, 0.119,
     "ugf: 9.81 MHz at ss_hot_low against 11 MHz (the limit 10 MHz plus 10%), +11.9% of the limit"),
    ("dc_gain", 71.3, "fs_hot_high", 70.0, 0.01,
     "dc_gain: 71.3 dB at fs_hot_high against 72 dB (the limit 70 dB plus 2 dB), +1.0% of the limit"),
    ("supply_current", 260.3, "fs_hot_high", 250.0, 0.0412,
     "supply_current: 260.3 uA at fs_hot_high against 250 uA (the limit), +4.1% of the limit"),
    ("offset", 6.38, "tt", 6.0, 0.0633,
     "offset: bound 6.38 mV, abs(vos) at tt plus 4 sigma, against the limit 6 mV, +6.3% of the limit"),
])
def test_blocking_row_text(row, value, corner, limit, violation, text):
    assert optimize.blocking(row, value, corner, limit, violation) == text


def stored_trial(hand, figures, offset, value):
    """A finished trial of an in-memory study, with the attributes that the study stores."""
    search = optuna.create_study()
    search.enqueue_trial(optimize.start(hand, BOUNDS))
    trial = search.ask()
    optimize.suggest(trial, hand, BOUNDS)
    found = optimize.worst_corners(figures)
    for key, attr in (("figures", figures), ("offset_bound", offset),
                      ("constraints", optimize.constraints(figures, LIMITS, offset)),
                      ("worst", {row: pair[0] for row, pair in found.items()}),
                      ("worst_corners", {row: pair[1] for row, pair in found.items()})):
        trial.set_user_attr(key, attr)
    search.tell(trial, value)
    return search.trials[0]


def test_infeasible_names_each_blocking_row_with_its_figure():
    hand = record.read(HAND)
    trial = stored_trial(hand, {"tt": dict(EDGE, ugf_mhz=12.0), "ss_hot_low": dict(EDGE, ugf_mhz=10.5, pm_deg=64.0)},
                         5.0, 250.0)
    trial.number = 17
    error = optimize.infeasible([trial], 20, hand, BOUNDS, LIMITS, ["Generated for a test, seed 7, 20 trials."])
    assert isinstance(error, optimize.Infeasible)
    assert error.blocking == [
        "ugf: 10.5 MHz at ss_hot_low against 11 MHz (the limit 10 MHz plus 10%), +5.0% of the limit",
        "phase_margin: 64 deg at ss_hot_low against 65 deg (the limit 60 deg plus 5 deg), +1.7% of the limit",
    ]
    assert str(error) == ("no feasible trial in 20; the least-violating one, trial 17, is blocked by "
                          + "; ".join(error.blocking))
    lines = error.text.splitlines()
    assert lines[0] == ("# NOT feasible: no trial of 20 meets every row with its margin, and this is the "
                        "least-violating one, trial 17.")
    assert lines[1] == "# Generated for a test, seed 7, 20 trials."
    assert lines[2:4] == [f"# blocked by {text}" for text in error.blocking]
    written = record.parse(error.text)
    assert (written.m1, written.k5, written.k7) == (hand.m1, hand.k5, hand.k7)
    assert written.figures["ss_hot_low"]["ugf_mhz"] == 10.5 and written.offset is None


def test_every_trial_failed_is_an_error_without_a_record():
    trial = frozen(0, [optimize.FAILED_VIOLATION] * len(optimize.ROWS))
    trial.user_attrs["failure"] = "tt_op.log: no value printed for idd_ua"
    error = optimize.infeasible([trial], 1, record.read(HAND), BOUNDS, LIMITS, [])
    assert type(error) is optimize.OptimizeError
    assert str(error) == "no trial of 1 ran to its end; the last failed with: tt_op.log: no value printed for idd_ua"


# the study in its storage

STUDY = "miller_opamp_tpe_seed7"
COMPLETE = optuna.trial.TrialState.COMPLETE
FAIL = optuna.trial.TrialState.FAIL
WHOLE, PART = 16, 11


def complete_params(storage):
    return [trial.params for trial in stored_trials(storage) if trial.state == COMPLETE]


def test_size_writes_a_record_from_the_study(calls, tmp_path):
    storage = tmp_path / "build" / "study.sqlite3"
    text, out = run(calls.tables, tmp_path, storage, 12)
    lines = text.splitlines()
    assert lines[0] == f"# Generated by `hazsize size {SPEC}` from {SPEC}, seed 7, 12 trials; do not edit, size again."
    assert not any(line.startswith("# Resumed") for line in lines)
    written = record.parse(text)
    assert set(written.figures) == {"tt", "ss_hot_low"} and written.offset["samples"] == 30
    assert calls.measured == 12 and calls.sampled == 1
    assert [line.split(":")[0] for line in out.splitlines() if line.startswith("trial ")] == \
        [f"trial {number}" for number in range(12)]
    trials = stored_trials(storage)
    assert [trial.state for trial in trials] == [COMPLETE] * 12
    assert [trial.params for trial in trials[:3]] == optimize.warm_starts(record.read(HAND), BOUNDS)
    assert "worst" in trials[0].user_attrs and trials[0].user_attrs["offset_bound"] == 1.0


def test_a_resumed_study_writes_the_record_of_one_run(calls, tmp_path):
    whole, _ = run(calls.tables, tmp_path / "whole", tmp_path / "whole.sqlite3", WHOLE)
    run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", PART)
    parts, out = run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", WHOLE)
    assert out.splitlines()[0] == f"resuming the study {STUDY} in {tmp_path / 'parts.sqlite3'} at 11 finished trials"
    assert "# Resumed at 11 finished trials." in parts.splitlines()
    assert without_resumes(parts) == whole.splitlines()
    assert complete_params(tmp_path / "parts.sqlite3") == complete_params(tmp_path / "whole.sqlite3")


def test_a_trial_left_running_is_marked_failed_on_resume(calls, tmp_path):
    whole, _ = run(calls.tables, tmp_path / "whole", tmp_path / "whole.sqlite3", WHOLE)
    run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", PART)
    left = interrupt(tmp_path / "parts.sqlite3")
    parts, out = run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", WHOLE)
    trials = stored_trials(tmp_path / "parts.sqlite3")
    assert left == PART and trials[left].state == FAIL
    assert len(trials) == WHOLE + 1 and [trial.state for trial in trials].count(COMPLETE) == WHOLE
    assert out.splitlines()[0].endswith("at 11 finished trials (trial 11 left running, marked failed)")
    assert "# Resumed at 11 finished trials (trial 11 left running, marked failed)." in parts.splitlines()
    assert without_resumes(parts) == whole.splitlines()
    assert complete_params(tmp_path / "parts.sqlite3") == complete_params(tmp_path / "whole.sqlite3")


def test_a_warm_start_left_running_keeps_its_place(calls, tmp_path):
    whole, _ = run(calls.tables, tmp_path / "whole", tmp_path / "whole.sqlite3", 6)
    run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", 1)
    left = interrupt(tmp_path / "parts.sqlite3")
    run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", 4)
    parts, _ = run(calls.tables, tmp_path / "parts", tmp_path / "parts.sqlite3", 6)
    trials = stored_trials(tmp_path / "parts.sqlite3")
    assert left == 1 and trials[1].state == FAIL and "fixed_params" in trials[1].system_attrs
    params = complete_params(tmp_path / "parts.sqlite3")
    assert params[:3] == optimize.warm_starts(record.read(HAND), BOUNDS)
    assert params == complete_params(tmp_path / "whole.sqlite3")
    assert ("# Resumed at 1 finished trial (trial 1 left running, marked failed) and at 4 finished trials."
            in parts.splitlines())
    assert without_resumes(parts) == whole.splitlines()


class Stop(Exception):
    pass


@pytest.mark.parametrize("write", ["set_trial_state_values", "set_trial_system_attr"])
def test_a_resume_stopped_after_its_first_write_is_repaired_by_the_next(calls, tmp_path, monkeypatch, write):
    whole, _ = run(calls.tables, tmp_path / "whole", tmp_path / "whole.sqlite3", 6)
    storage = tmp_path / "parts.sqlite3"
    run(calls.tables, tmp_path / "parts", storage, 1)
    left = interrupt(storage)

    # the warm start left running is marked failed, or the waiting trial takes its params, and the run stops there
    original = getattr(optuna.storages.RDBStorage, write)

    def stop(backend, *arguments):
        original(backend, *arguments)
        raise Stop(write)

    with monkeypatch.context() as stopped:
        stopped.setattr(optuna.storages.RDBStorage, write, stop)
        with pytest.raises(Stop):
            run(calls.tables, tmp_path / "parts", storage, 6)

    parts, _ = run(calls.tables, tmp_path / "parts", storage, 6)
    assert left == 1 and stored_trials(storage)[1].state == FAIL
    assert complete_params(storage) == complete_params(tmp_path / "whole.sqlite3")
    assert complete_params(storage)[:3] == optimize.warm_starts(record.read(HAND), BOUNDS)
    assert "# Resumed at 1 finished trial (trial 1 left running, marked failed)." in parts.splitlines()
    assert without_resumes(parts) == whole.splitlines()


def test_more_waiting_trials_than_warm_starts_left_are_refused(calls, tmp_path):
    storage = tmp_path / "study.sqlite3"
    run(calls.tables, tmp_path, storage, 1)
    optuna.load_study(study_name=STUDY, storage=f"sqlite:///{storage}").enqueue_trial(
        optimize.start(record.read(HAND), BOUNDS))
    with pytest.raises(optimize.OptimizeError, match="holds 3 waiting trials, more than the 2 warm starts not yet "
                                                     "finished"):
        run(calls.tables, tmp_path, storage, 4)


def test_each_trial_seed_follows_from_the_seed_and_the_count():
    assert optimize.trial_seed(7, 5) == optimize.trial_seed(7, 5)
    seeds = [optimize.trial_seed(seed, count) for seed in (7, 8) for count in range(200)]
    assert len(set(seeds)) == len(seeds)


def test_the_next_seed_does_not_draw_the_trials_of_this_one_shifted(quick_study, tmp_path):
    hand = record.read(HAND)
    params = {}
    for seed in (7, 8):
        search = optimize.study(graded_spec(SPEC), SPEC, hand, TWO_CORNERS, quick_study, tmp_path / "runs",
                                tmp_path / "study.sqlite3", trials=6, seed=seed, out=io.StringIO(),
                                first=[optimize.start(hand, BOUNDS)], sampler_name="random")
        params[seed] = [trial.params for trial in search.trials]

    # with seed plus count as the sampler's seed, seed 8 at trial k drew what seed 7 drew at trial k + 1
    assert all(params[8][number] != params[7][number + 1] for number in range(1, 5))
    again = optimize.study(graded_spec(SPEC), SPEC, hand, TWO_CORNERS, quick_study, tmp_path / "runs",
                           tmp_path / "again.sqlite3", trials=6, seed=8, out=io.StringIO(),
                           first=[optimize.start(hand, BOUNDS)], sampler_name="random")
    assert [trial.params for trial in again.trials] == params[8]


def size_command(words, tables_folder, folder, capfd):
    """`hazsize size` with the given words, its record, study and runs in folder. Returns (status, record text,
    printed lines)."""
    scratch = ["--out", str(folder / "sizing.toml"), "--study", str(folder / "study.sqlite3"), "--runs",
               str(folder / "runs"), "--tables", str(tables_folder)]
    capfd.readouterr()
    status = cli.main(["size", *words, *scratch])
    return status, (folder / "sizing.toml").read_text(), capfd.readouterr().out.splitlines()


def test_the_header_names_the_command_that_makes_the_record_again(calls, tmp_path, monkeypatch, capfd):
    # figures alike at every corner, so that the corners of --config leave trials feasible
    monkeypatch.setattr(schematic, "measure", fake_measure)
    original = calls.size

    def wide(*arguments):
        result = original(*arguments)
        return dataclasses.replace(result, record=dataclasses.replace(result.record, cc_units=14))

    monkeypatch.setattr(sizing, "size", wide)
    config = ROOT / "tests" / "cases" / "project_corners.toml"
    status, text, printed = size_command([str(SPEC), "--config", str(config), "--trials", "3", "--seed", "8"],
                                         calls.tables, tmp_path / "first", capfd)
    assert status == 0
    lines = text.splitlines()
    command = f"hazsize size {SPEC} --config {config} --trials 3 --seed 8"
    assert lines[0] == f"# Generated by `{command}` from {SPEC}, seed 8, 3 trials; do not edit, size again."
    assert "ss_hot_low_rc_low" in lines[1]

    # the hand sizing's Cc of 14 MiM units is held to 8, printed and named in the header
    assert printed[0] == "the search space holds the hand sizing's cc_units 14 taken as 8"
    assert lines[2] == "# The first trial holds the hand sizing to the search space: cc_units 14 taken as 8."

    # the command of the header, in a folder of its own, writes the same record
    words = re.fullmatch(r"# Generated by `hazsize size (.*)` from .*", lines[0]).group(1).split()
    again = size_command(words, calls.tables, tmp_path / "again", capfd)
    assert again[:2] == (0, text)


def test_options_left_out_of_the_command_are_not_named(calls, tmp_path, monkeypatch, capfd):
    monkeypatch.setattr(schematic, "measure", fake_measure)
    status, text, printed = size_command([str(SPEC), "--trials", "2", "--workers", "1"], calls.tables, tmp_path,
                                         capfd)
    assert status == 0
    assert text.splitlines()[0] == (f"# Generated by `hazsize size {SPEC} --trials 2` from {SPEC}, seed 7, 2 trials; "
                                    f"do not edit, size again.")
    assert not any("search space" in line for line in printed + text.splitlines())


def test_fewer_trials_than_stored_run_none_and_give_the_record_of_that_count(calls, tmp_path):
    storage = tmp_path / "study.sqlite3"
    whole, _ = run(calls.tables, tmp_path / "a", storage, WHOLE)
    measured = calls.measured
    fewer, out = run(calls.tables, tmp_path / "a", storage, 6)
    assert calls.measured == measured and len(stored_trials(storage)) == WHOLE
    assert out.splitlines()[0] == f"the study {STUDY} in {storage} holds 16 finished trials, so no trial is run"
    assert len(out.splitlines()) == 2 and out.splitlines()[1].startswith("study: first feasible at trial 0 of 6, ")
    fresh, _ = run(calls.tables, tmp_path / "b", tmp_path / "fresh.sqlite3", 6)
    assert fewer == fresh

    # the offset samples of a record are stored with the study and not run again
    sampled = calls.sampled
    assert run(calls.tables, tmp_path / "a", storage, WHOLE)[0] == whole
    assert calls.sampled == sampled and calls.measured == measured + 6


def test_another_seed_or_sampler_is_a_study_of_its_own(calls, tmp_path):
    storage = tmp_path / "study.sqlite3"
    texts = [run(calls.tables, tmp_path, storage, 4)[0], run(calls.tables, tmp_path, storage, 4, seed=8)[0],
             run(calls.tables, tmp_path, storage, 4, sampler_name="random")[0]]
    names = ["miller_opamp_random_seed7", "miller_opamp_tpe_seed7", "miller_opamp_tpe_seed8"]
    assert sorted(optuna.get_all_study_names(f"sqlite:///{storage}")) == names
    assert all(len(stored_trials(storage, name)) == 4 for name in names)
    assert calls.measured == 12
    assert "seed 8, 4 trials;" in texts[1].splitlines()[0]
    assert "seed 7, 4 trials, random sampler;" in texts[2].splitlines()[0]


def spec_copy(folder, extra=""):
    limits = ROOT / "signoff" / "miller_opamp.limits.toml"
    text = re.sub(r'^limits = ".*"$', f'limits = "{limits}"', SPEC.read_text(), count=1, flags=re.M)
    path = folder / "spec.toml"
    path.write_text(text + extra)
    return path


def test_a_study_whose_inputs_changed_is_refused(calls, tmp_path, monkeypatch):
    storage = tmp_path / "study.sqlite3"
    path = spec_copy(tmp_path)
    run(calls.tables, tmp_path, storage, 3, spec_path=path)
    spec_copy(tmp_path, "# another comment\n")
    message = (rf"{re.escape(str(storage))}: the study {STUDY} was made from other inputs, the first of them the spec "
               rf"file's text \(sha256 \w{{12}} stored, sha256 \w{{12}} now\); remove {re.escape(str(storage))}, or "
               rf"the study {STUDY} in it, to start again")
    with pytest.raises(optimize.OptimizeError, match=message):
        run(calls.tables, tmp_path, storage, 6, spec_path=path)

    spec_copy(tmp_path)
    original = calls.size
    monkeypatch.setattr(sizing, "size", lambda *arguments: dataclasses.replace(
        original(*arguments), record=dataclasses.replace(original(*arguments).record, k7=14)))
    with pytest.raises(optimize.OptimizeError, match="the first of them the hand sizing's record"):
        run(calls.tables, tmp_path, storage, 6, spec_path=path)
    assert len(stored_trials(storage)) == 3 and calls.measured == 3


# each kind of input changed after a study finished, by its value or by a changed copy that its reader is pointed at

@dataclasses.dataclass
class Change:
    """What the second run of a study is given: the spec copy, and the options and corners of the run."""
    monkeypatch: pytest.MonkeyPatch
    folder: Path
    spec_path: Path
    options: dict
    every_corner: list


def changed_copy(source, folder, old, new):
    text = Path(source).read_text()
    assert old in text
    path = Path(folder, Path(source).name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(old, new, 1))
    return path


def changed_module(change, attribute, module, old, new):
    """The module list under attribute, with module read from a changed copy."""
    copy = changed_copy(module.__file__, change.folder / module.__name__, old, new)
    stand_in = types.SimpleNamespace(__name__=module.__name__, __file__=str(copy))
    modules = getattr(optimize, attribute)
    change.monkeypatch.setattr(optimize, attribute,
                               tuple(stand_in if each is module else each for each in modules))


def appended(change, function, name):
    """function's {name: text} with one line more in name's text."""
    original = getattr(optimize, function)

    def changed(*arguments, **keywords):
        found = original(*arguments, **keywords)
        assert name in found
        found[name] += "* one line more\n"
        return found

    change.monkeypatch.setattr(optimize, function, changed)


def change_spec(change):
    change.spec_path.write_text(change.spec_path.read_text() + "# another comment\n")


def change_limits(change):
    limits = change.spec_path.parent / "miller_opamp.limits.toml"
    limits.write_text(limits.read_text().replace("min = 70\n", "min = 71\n", 1))


def change_hand(change):
    original = sizing.size

    def size(*arguments, **keywords):
        result = original(*arguments, **keywords)
        return dataclasses.replace(result, record=dataclasses.replace(result.record, k7=14))

    change.monkeypatch.setattr(sizing, "size", size)


def change_corners(change):
    change.every_corner.append(corners.Corner("ff_cold_high", "ff", -40, 3.6, "low", "low"))


def change_corner_conditions(change):
    change.every_corner[1] = dataclasses.replace(change.every_corner[1], vdd=3.1)


def one_study_name(change):
    """Every seed and sampler in the study of seed 7 and tpe, which only a renamed study can come to."""
    change.monkeypatch.setattr(optimize, "study_name", lambda design, sampler_name, seed: STUDY)


def change_seed(change):
    one_study_name(change)
    change.options["seed"] = 8


def change_sampler(change):
    one_study_name(change)
    change.options["sampler_name"] = "random"


def change_benches(change):
    templates = Path(optimize.__file__).parent / "benches"
    folder = change.folder / "benches"
    folder.mkdir()
    for path in templates.glob("*.sp"):
        shutil.copy(path, folder / path.name)
    (folder / "slew.sp").write_text((templates / "slew.sp").read_text() + "* one line more\n")
    change.monkeypatch.setattr(optimize, "resources", types.SimpleNamespace(files=lambda package: folder))


def change_ngspice(change):
    fake_ngspice(change.folder, 'echo "** ngspice-44 : Circuit level simulation program"')
    change.monkeypatch.setenv("PATH", f"{change.folder}{os.pathsep}{os.environ['PATH']}")


def change_hazsize(change):
    copy = changed_copy(optimize.PYPROJECT, change.folder, 'version = "', 'version = "9.')
    change.monkeypatch.setattr(optimize, "PYPROJECT", copy)
    change.monkeypatch.setattr(optimize.importlib.metadata, "version", not_installed)


def not_installed(name):
    raise optimize.importlib.metadata.PackageNotFoundError(name)


def fake_ngspice(folder, body):
    path = Path(folder, "ngspice")
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


CHANGES = {
    "the spec file's text": change_spec,
    "the limits": change_limits,
    "the hand sizing's record": change_hand,
    "the corners": change_corners,
    "the corners' conditions": change_corner_conditions,
    "the seed": change_seed,
    "the sampler": change_sampler,
    "the search space": lambda change: change.monkeypatch.setattr(optimize, "M6_UNITS", (1, 15)),
    "the warm starts": lambda change: change.monkeypatch.setattr(optimize, "CURRENT_SCALES", (0.75, 0.4)),
    "the optuna version": lambda change: change.monkeypatch.setattr(optuna, "__version__", "4.9.1"),
    "the bench templates": change_benches,
    "the margins": lambda change: change.monkeypatch.setitem(optimize.MARGINS, "phase_margin", ("absolute", 3.0)),
    "the figures of the rows": lambda change: change.monkeypatch.setitem(optimize.ROW_FIGURES, "ugf", "ugf_hz"),
    "the sigmas of the offset bound": lambda change: change.monkeypatch.setattr(sizing, "OFFSET_SIGMAS", 3.0),
    "the count of mismatch samples": lambda change: change.monkeypatch.setattr(optimize, "MISMATCH_SAMPLES", 20),
    "the netlist writer": lambda change: changed_module(change, "NETLIST_WRITER", netlist, "nf=1", "nf=2"),
    "the code that runs and reads the benches": lambda change: changed_module(
        change, "BENCH_RUNNER", schematic, '"vos_mv")', '"vos_mv", "idd_ua")'),
    "the code of the offset bound": lambda change: changed_module(change, "OFFSET_CODE", amplifier, "1e-", "2e-"),
    "the gm/ID tables at tt": lambda change: appended(change, "table_texts", f"{amplifier.PFET}_tt_27C.csv"),
    "the kit's model files": lambda change: appended(change, "model_files",
                                                     "libs.tech/combined/continuous/models_fet.spice"),
    "the ngspice version": change_ngspice,
    "the hazsize version": change_hazsize,
}


def test_every_input_of_a_study_has_a_change_here():
    assert sorted(CHANGES) == sorted(optimize.INPUTS.values())


@pytest.mark.parametrize("label", list(CHANGES))
def test_a_finished_study_whose_input_changed_is_refused_by_name(calls, tmp_path, monkeypatch, label):
    storage = tmp_path / "study.sqlite3"
    shutil.copy(ROOT / "signoff" / "miller_opamp.limits.toml", tmp_path)
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace('"../signoff/miller_opamp.limits.toml"', '"miller_opamp.limits.toml"'))
    run(calls.tables, tmp_path, storage, 3, spec_path=path)
    measured = calls.measured

    folder = tmp_path / "changed"
    folder.mkdir()
    change = Change(monkeypatch, folder, path, {}, list(TWO_CORNERS))
    CHANGES[label](change)

    # the same count of trials, which the study already holds, is refused too and not answered from the study
    message = (rf"{re.escape(str(storage))}: the study {STUDY} was made from other inputs, the first of them "
               rf"{re.escape(label)} \(.+ stored, .+ now\); remove ")
    with pytest.raises(optimize.OptimizeError, match=message):
        run(calls.tables, tmp_path, storage, 3, spec_path=path, every_corner=change.every_corner, **change.options)
    assert calls.measured == measured and len(stored_trials(storage)) == 3


def test_the_bench_templates_of_the_package():
    assert {"op.sp", "loop.sp", "slew.sp"} <= set(optimize.bench_templates())


def test_a_package_without_bench_templates_fails(tmp_path, monkeypatch):
    (tmp_path / "__init__.py").write_text("")
    monkeypatch.setattr(optimize, "resources", types.SimpleNamespace(files=lambda package: tmp_path))
    with pytest.raises(optimize.OptimizeError, match="the package holds no bench templates"):
        optimize.bench_templates()


def test_missing_tables_at_tt_fail_before_any_trial(calls, tmp_path):
    with pytest.raises(optimize.OptimizeError, match=rf"{amplifier.NFET}_tt_27C\.csv: cannot read"):
        run(tmp_path / "no_tables", tmp_path, tmp_path / "study.sqlite3", 2)
    assert calls.measured == 0 and not (tmp_path / "study.sqlite3").exists()


def test_the_model_files_follow_every_include(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.ref").mkdir()
    (combined / "sky130.lib.spice").write_text(
        "* a made-up kit\n.lib tt\n.param MC_MM_SWITCH=0\n.include continuous/fet.spice\n.endl tt\n")
    (combined / "continuous" / "fet.spice").write_text(
        '.include "../../../libs.ref/nfet.pm3.spice"\n.lib \'corner.spice\' tt\n* .include commented.spice\n')
    (tmp_path / "sky130A" / "libs.ref" / "nfet.pm3.spice").write_text(".model nfet nmos\n")
    (combined / "continuous" / "corner.spice").write_text(".lib tt\n.param slow=0\n.endl tt\n")
    tt = [corners.Corner("tt", "tt", 27, 3.3)]

    found = optimize.model_files(tt, tmp_path)
    assert sorted(found) == ["libs.ref/nfet.pm3.spice", "libs.tech/combined/continuous/corner.spice",
                             "libs.tech/combined/continuous/fet.spice"]
    (tmp_path / "sky130A" / "libs.ref" / "nfet.pm3.spice").write_text(".model nfet nmos level=54\n")
    assert optimize.digest(optimize.model_files(tt, tmp_path)) != optimize.digest(found)

    (tmp_path / "sky130A" / "libs.ref" / "nfet.pm3.spice").unlink()
    with pytest.raises(optimize.OptimizeError, match=r"libs\.ref/nfet\.pm3\.spice: cannot read"):
        optimize.model_files(tt, tmp_path)


def test_the_model_files_of_the_kit_on_this_machine():
    found = optimize.model_files(TWO_CORNERS)
    for name in ("continuous/models_fet.spice", "continuous/parameters_fet_ss.spice",
                 "continuous/parameters_res_high.spice", "rescap/res_high__cap_high.spice"):
        assert f"libs.tech/combined/{name}" in found
    assert any(name.startswith("libs.ref/sky130_fd_pr/spice/") for name in found)
    assert "libs.tech/combined/continuous/parameters_res_low.spice" not in found


def test_the_ngspice_version_on_this_machine():
    assert re.fullmatch(r"ngspice-\d+", optimize.ngspice_version())


@pytest.mark.parametrize("body, message", [
    (None, "ngspice cannot be started to tell its version"),
    ('echo "a tool of another name"', r"`ngspice -v` printed no version \(exit status 0\)"),
    ('echo "** ngspice-45 : Circuit level simulation program"; exit 3', r"printed no version \(exit status 3\)"),
])
def test_an_ngspice_that_tells_no_version_fails(tmp_path, monkeypatch, body, message):
    if body is not None:
        fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(optimize.OptimizeError, match=message):
        optimize.ngspice_version()


def test_the_hazsize_version_from_the_package_or_from_pyproject(tmp_path, monkeypatch):
    monkeypatch.setattr(optimize.importlib.metadata, "version", lambda name: "0.3.1")
    assert optimize.hazsize_version() == "0.3.1"
    monkeypatch.setattr(optimize.importlib.metadata, "version", not_installed)
    assert optimize.hazsize_version() == "0.1.0"


@pytest.mark.parametrize("text, message", [
    (None, "pyproject.toml: cannot read"),
    ('[project]\nname = "hazsize"\n', r"pyproject\.toml: no version in \[project\]"),
    ('[project]\nversion = ""\n', r"pyproject\.toml: no version in \[project\]"),
    ("[project\nversion = 1\n", r"pyproject\.toml: no version in \[project\]"),
])
def test_a_missing_hazsize_version_fails(tmp_path, monkeypatch, text, message):
    path = tmp_path / "pyproject.toml"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(optimize, "PYPROJECT", path)
    monkeypatch.setattr(optimize.importlib.metadata, "version", not_installed)
    with pytest.raises(optimize.OptimizeError, match=message):
        optimize.hazsize_version()


def test_a_garbled_storage_is_an_optimize_error(calls, tmp_path):
    storage = tmp_path / "study.sqlite3"
    storage.write_text("a text file, not an SQLite database\n" * 100)
    with pytest.raises(optimize.OptimizeError, match=r"study\.sqlite3: not readable as an Optuna study storage "
                                                     r"\(.*file is not a database\); remove it to start again"):
        run(calls.tables, tmp_path, storage, 3)
    assert calls.measured == 0


def test_a_study_whose_creation_was_cut_short_is_refused(calls, tmp_path):
    storage = tmp_path / "study.sqlite3"
    optuna.create_study(storage=f"sqlite:///{storage}", study_name=STUDY)
    with pytest.raises(optimize.OptimizeError, match=rf"the study {STUDY} stores no inputs, because its creation was "
                                                     rf"cut short; remove .*study\.sqlite3, or the study {STUDY} in it"):
        run(calls.tables, tmp_path, storage, 3)
    assert calls.measured == 0


def test_a_missing_spec_file_is_an_optimize_error(calls, tmp_path):
    conditions = spec.read(SPEC)
    with pytest.raises(optimize.OptimizeError, match=r"nothere\.toml: cannot read"):
        optimize.size(conditions, tmp_path / "nothere.toml", TWO_CORNERS, calls.tables, tmp_path,
                      tmp_path / "study.sqlite3", 3, out=io.StringIO())


def test_a_study_without_a_feasible_trial_raises_infeasible(calls, tmp_path, monkeypatch):
    monkeypatch.setattr(optimize, "offset_bound", lambda *arguments: 7.0)
    with pytest.raises(optimize.Infeasible) as caught:
        run(calls.tables, tmp_path, tmp_path / "study.sqlite3", 4)
    assert caught.value.blocking == [
        "offset: bound 7 mV, abs(vos) at tt plus 4 sigma, against the limit 6 mV, +16.7% of the limit"]
    lines = caught.value.text.splitlines()
    assert lines[0] == ("# NOT feasible: no trial of 4 meets every row with its margin, and this is the "
                        "least-violating one, trial 0.")
    assert lines[1].endswith("seed 7, 4 trials; do not edit, size again.")
    assert f"# blocked by {caught.value.blocking[0]}" in lines
    assert record.parse(caught.value.text).k7 == record.read(HAND).k7
    assert calls.sampled == 0


def test_a_trial_folder_left_from_before_is_cleared(calls, tmp_path):
    stale = tmp_path / "trials" / STUDY / "trial_0" / "tt_op" / "tt_op.log"
    stale.parent.mkdir(parents=True)
    stale.write_text("idd_ua = 1\n")
    run(calls.tables, tmp_path, tmp_path / "study.sqlite3", 2)
    assert not stale.exists()


def test_the_hand_sizing_misses_are_named_and_it_is_the_first_trial(monkeypatch, quick_tables, tmp_path):
    found = Calls(monkeypatch, quick_tables, misses=["phase_margin", "slew_rise"])
    _, out = run(found.tables, tmp_path, tmp_path / "study.sqlite3", 2)
    assert out.splitlines()[0] == ("the hand sizing misses phase_margin, slew_rise; the study takes it as its first "
                                   "trial all the same")
    assert stored_trials(tmp_path / "study.sqlite3")[0].params == optimize.start(record.read(HAND), BOUNDS)
    assert found.measured == 2


@pytest.mark.parametrize("trials", [0, -3, 2.5, True])
def test_a_count_of_trials_below_one_or_not_whole(calls, tmp_path, trials):
    with pytest.raises(optimize.OptimizeError, match="a study needs 1 trial or more"):
        run(calls.tables, tmp_path, tmp_path / "study.sqlite3", trials)


# the record check

def stored(**changes):
    hand = record.read(HAND)
    figures = {"tt": dict(EDGE), "ss_hot_low": dict(EDGE)}
    return hand.__class__(**{**hand.__dict__, "figures": figures,
                             "offset": {"samples": 30, "mean_mv": 0.1, "sigma_mv": 1.2}, **changes})


def measured(**changes):
    values = {"tt": dict(EDGE), "ss_hot_low": dict(EDGE)}
    for corner, figure, value in changes.get("items", ()):
        values[corner][figure] = value
    return values


def test_record_check_just_inside_and_past_the_tolerance():
    inside = recheck.compare(stored(), measured(items=[("ss_hot_low", "ugf_mhz", 11.0 * 1.0049)]),
                             {"mean_mv": 0.1, "sigma_mv": 1.2})
    assert all(item.met for item in inside)
    past = recheck.compare(stored(), measured(items=[("ss_hot_low", "ugf_mhz", 11.0 * 1.0051)]),
                           {"mean_mv": 0.1, "sigma_mv": 1.2})
    assert [(item.corner, item.figure) for item in past if not item.met] == [("ss_hot_low", "ugf_mhz")]


def test_record_check_floor_for_a_figure_near_zero():
    items = recheck.compare(stored(), measured(items=[("tt", "vos_mv", 0.104)]), {"mean_mv": 0.1, "sigma_mv": 1.2})
    assert all(item.met for item in items)
    items = recheck.compare(stored(), measured(items=[("tt", "vos_mv", 0.106)]), {"mean_mv": 0.1, "sigma_mv": 1.2})
    assert [item.figure for item in items if not item.met] == ["vos_mv"]


def test_record_check_offset_statistics():
    items = recheck.compare(stored(), measured(), {"mean_mv": 0.1, "sigma_mv": 1.21})
    assert [item.figure for item in items if not item.met] == ["sigma_mv"]


def test_record_check_stored_corner_missing():
    sizing_record = stored()
    del sizing_record.figures["ss_hot_low"]
    with pytest.raises(recheck.RecordCheckError, match="no stored figures at ss_hot_low"):
        recheck.compare(sizing_record, measured(), {"mean_mv": 0.1, "sigma_mv": 1.2})


def test_record_check_needs_stored_figures():
    with pytest.raises(recheck.RecordCheckError, match="stores no figures"):
        recheck.compare(record.read(HAND), measured(), {"mean_mv": 0.1, "sigma_mv": 1.2})


def test_record_check_missing_measurement():
    values = measured()
    del values["tt"]["pm_deg"]
    with pytest.raises(recheck.RecordCheckError, match="ngspice gave no pm_deg at tt"):
        recheck.compare(stored(), values, {"mean_mv": 0.1, "sigma_mv": 1.2})


OFFSET = {"mean_mv": 0.1, "sigma_mv": 1.2}


@pytest.mark.parametrize("factor, met", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_record_check_tolerance_on_both_sides(factor, met):
    items = recheck.compare(stored(), measured(items=[("tt", "dc_gain_db", 72.0 * factor)]), OFFSET)
    assert [item.met for item in items if (item.corner, item.figure) == ("tt", "dc_gain_db")] == [met]
    assert all(item.met for item in items if (item.corner, item.figure) != ("tt", "dc_gain_db"))


@pytest.mark.parametrize("stored_sigma, sigma, met", [
    # below 1 mV the floor of 5 uV is the wider bound
    (0.8, 0.8049, True), (0.8, 0.8051, False), (0.8, 0.7951, True), (0.8, 0.7949, False),
    # above it 0.5% of the stored sigma is
    (1.2, 1.2059, True), (1.2, 1.2061, False), (1.2, 1.1941, True), (1.2, 1.1939, False),
])
def test_record_check_sigma_against_its_floor(stored_sigma, sigma, met):
    sizing_record = stored(offset={"samples": 30, "mean_mv": 0.1, "sigma_mv": stored_sigma})
    items = recheck.compare(sizing_record, measured(), {"mean_mv": 0.1, "sigma_mv": sigma})
    assert [item.figure for item in items if not item.met] == ([] if met else ["sigma_mv"])


def test_record_check_stored_corner_not_simulated():
    sizing_record = stored()
    sizing_record.figures["ff_cold_high"] = dict(EDGE)
    with pytest.raises(recheck.RecordCheckError, match="stored figures at ff_cold_high, a corner not simulated"):
        recheck.compare(sizing_record, measured(), OFFSET)


def test_record_check_needs_offset_samples():
    with pytest.raises(recheck.RecordCheckError, match="stores no offset samples"):
        recheck.compare(stored(offset=None), measured(), OFFSET)


@pytest.mark.parametrize("values, offset, message", [
    (measured(items=[("ss_hot_low", "ugf_mhz", float("nan"))]), OFFSET, "ngspice gave no ugf_mhz at ss_hot_low"),
    (measured(), {"mean_mv": 0.1, "sigma_mv": float("nan")}, "ngspice gave no sigma_mv over the offset samples"),
    (measured(), {"mean_mv": 0.1}, "ngspice gave no sigma_mv over the offset samples"),
])
def test_record_check_nan_measured(values, offset, message):
    with pytest.raises(recheck.RecordCheckError, match=message):
        recheck.compare(stored(), values, offset)


def test_record_check_nan_stored():
    sizing_record = stored()
    sizing_record.figures["tt"]["pm_deg"] = float("nan")
    with pytest.raises(recheck.RecordCheckError, match=r"sizing_ok\.toml \[figures\.tt\]: pm_deg is nan, not a number"):
        recheck.compare(sizing_record, measured(), OFFSET)
    with pytest.raises(recheck.RecordCheckError, match=r"\[offset\]: sigma_mv is nan, not a number"):
        recheck.compare(stored(offset={"samples": 30, "mean_mv": 0.1, "sigma_mv": float("nan")}), measured(), OFFSET)


# the record check's runs, with the benches replaced


def no_simulation(*arguments, **keywords):
    raise AssertionError("the record check simulated a record that it must refuse")


@pytest.mark.parametrize("sizing_record, every_corner, message", [
    (stored(), TWO_CORNERS[1:], "the corners must include tt"),
    (stored(offset=None), TWO_CORNERS, "stores no offset samples"),
    (stored(), TWO_CORNERS[:1], "stored figures at ss_hot_low, a corner not simulated"),
    (stored(), TWO_CORNERS + [corners.Corner("ff_cold_high", "ff", -40, 3.6, "low", "low")],
     "no stored figures at ff_cold_high"),
])
def test_record_check_refuses_before_simulating(monkeypatch, tmp_path, sizing_record, every_corner, message):
    monkeypatch.setattr(schematic, "measure", no_simulation)
    monkeypatch.setattr(schematic, "offset_samples", no_simulation)
    with pytest.raises(recheck.RecordCheckError, match=message):
        recheck.check(sizing_record, spec.read(SPEC), every_corner, tmp_path)


def test_record_check_runs_the_corners_and_the_samples_at_tt(monkeypatch, tmp_path):
    calls = []

    def offset_samples(sizing_record, spec_, corner, folder, samples, workers=None, generator=""):
        calls.append((corner.name, samples))
        return {"samples": samples, "mean_mv": 0.1, "sigma_mv": 1.2061}

    monkeypatch.setattr(schematic, "measure", fake_measure)
    monkeypatch.setattr(schematic, "offset_samples", offset_samples)
    sizing_record = stored(figures=fake_measure(stored(), None, TWO_CORNERS, tmp_path))
    items = recheck.check(sizing_record, spec.read(SPEC), TWO_CORNERS, tmp_path)
    assert calls == [("tt", 30)]
    assert len(items) == 2 * len(record.MEASURED) + 2
    assert [item.figure for item in items if not item.met] == ["sigma_mv"]


FIGURES_TEXT = "\n[figures.tt]\n" + "\n".join(f"{key} = {value}" for key, value in EDGE.items()) + \
    "\n\n[offset]\nsamples = 30\nmean_mv = 0.1\nsigma_mv = 1.2\n"


def test_record_with_figures_reads_and_writes_back():
    sizing_record = record.parse(HAND.read_text() + FIGURES_TEXT, "case")
    assert sizing_record.figures["tt"]["pm_deg"] == 65.0 and sizing_record.offset["samples"] == 30
    assert record.parse(record.text(sizing_record, ["case"]), "case") == sizing_record


@pytest.mark.parametrize("old, new, words", [
    ("pm_deg = 65.0\n", "", r"\[figures\] \[tt\]: missing key pm_deg"),
    ("pm_deg = 65.0", "pm_deg = \"wide\"", "pm_deg must be a number"),
    ("pm_deg = 65.0", "pm_deg = nan", "pm_deg must be a number, not nan"),
    ("samples = 30", "samples = 1", "samples must be a whole number of 2 or more"),
    ("[figures.tt]", "[figures]\ntt = 1\n[figures.ss]", "must be a table"),
])
def test_garbled_figures_in_a_record(old, new, words):
    with pytest.raises(record.RecordError, match=words):
        record.parse(HAND.read_text() + FIGURES_TEXT.replace(old, new), "case")


# determinism (design review R10)

def test_same_record_with_one_worker_and_with_three_and_after_a_resume(tmp_path):
    # the heavy-load spec, whose hand sizing is feasible already, so that 8 trials write a record; the hand sizing
    # reads the tables at tt and at its worst corner
    path = "tests/cases/heavy_load.toml"
    conditions = spec.read(ROOT / path)
    tables.sweep(tmp_path / "tables", tmp_path / "sweep", processes=("tt",), temps=(27,))
    tables.sweep(tmp_path / "tables", tmp_path / "sweep", processes=(sizing.WORST_PROCESS,),
                 temps=(conditions.temp_max,))
    every_corner = corners.every(conditions, ROOT / "signoff" / "miller_opamp.toml")

    def size(name, trials, workers):
        text, _ = optimize.size(conditions, path, every_corner, tmp_path / "tables", tmp_path / name,
                                tmp_path / f"{name}.sqlite3", trials=trials, workers=workers, out=io.StringIO())
        return text

    whole = size("whole", 8, 1)
    size("parts", 5, 3)
    parts = size("parts", 8, 3)
    assert "# Resumed at 5 finished trials." in parts.splitlines()
    assert without_resumes(parts) == whole.splitlines()
    assert "seed 7, 8 trials" in whole.splitlines()[0]
    assert list(record.parse(whole).figures) == [corner.name for corner in every_corner]


# the test designs of the sizing study, each sized by `hazsize size` from its spec in tests/cases

TEST_DESIGNS = ("buffer_1p", "amp_7p", "amp_20p", "heavy_load", "light_fast")


SIZES = ("miller_opamp_2p", "miller_opamp_10p")


def spec_of(name):
    return ROOT / ("specs" if name in SIZES else "tests/cases") / f"{name}.toml"


@pytest.mark.parametrize("name", TEST_DESIGNS + SIZES)
def test_test_design_record_meets_its_rows_at_every_corner(name):
    sizing_record = record.read(ROOT / "designs" / name / "sizing.toml")
    conditions = spec.read(spec_of(name))
    limits = sizing.limits(conditions)
    every_corner = corners.every(conditions, ROOT / "signoff" / f"{name}.toml")
    assert sizing_record.cell == name and list(sizing_record.figures) == [corner.name for corner in every_corner]
    for row, figure in optimize.ROW_FIGURES.items():
        values = [corner[figure] for corner in sizing_record.figures.values()]
        if row == "supply_current":
            assert max(values) <= limits[row]
        else:
            assert min(values) >= limits[row]
    offset = sizing_record.offset
    assert abs(offset["mean_mv"]) + 3 * offset["sigma_mv"] <= limits["offset"]


@pytest.mark.parametrize("name", SIZES)
def test_size_record_from_the_default_study(name):
    """Each size's record was written by `hazsize size` from its spec alone, with the default seed and trials."""
    first = (ROOT / "designs" / name / "sizing.toml").read_text().partition("\n")[0]
    assert first == (f"# Generated by `hazsize size specs/{name}.toml` from specs/{name}.toml, seed {optimize.SEED}, "
                     f"{optimize.TRIALS} trials; do not edit, size again.")


# survivors of the mutation draw: the storage error, the progress line at a zero margin, the offset bound and the
# offset samples of the chosen trial

OFFSET_BOUND = optimize.offset_bound
COMMITTED = ROOT / "designs" / "miller_opamp" / "sizing.toml"


@pytest.mark.parametrize("attr", ["made_from", "offset_samples_trial_"], ids=["study", "record"])
def test_a_storage_error_names_the_storage_then_the_study(calls, tmp_path, monkeypatch, attr):
    # the study's first write, inside study(), or the write of the chosen trial's offset samples, inside size()
    original = optuna.study.Study.set_user_attr

    def locked(search, key, value):
        if key.startswith(attr):
            raise sqlalchemy.exc.OperationalError("UPDATE", {}, sqlite3.OperationalError("database is locked"))
        original(search, key, value)

    monkeypatch.setattr(optuna.study.Study, "set_user_attr", locked)
    storage = tmp_path / "study.sqlite3"
    with pytest.raises(optimize.OptimizeError) as caught:
        run(calls.tables, tmp_path, storage, 2)
    assert str(caught.value) == (f"{storage}: the study {STUDY} cannot be read or written "
                                 f"((sqlite3.OperationalError) database is locked)")


@pytest.mark.parametrize("current, verdict", [(250.0, "feasible"), (250.01, "infeasible")])
def test_trial_line_with_a_supply_current_at_its_limit(current, verdict):
    figures = dict(EDGE, dc_gain_db=80.0, ugf_mhz=20.0, pm_deg=70.0, rise_v_per_us=8.0, fall_v_per_us=8.0,
                   idd_ua=current)
    violations = optimize.constraints({"tt": figures}, LIMITS, 3.0)
    row, margin = optimize.worst_margin(violations)
    assert row == "supply_current" and (margin == 0.0) == (verdict == "feasible")
    found = optimize.worst({"tt": figures})
    assert optimize.line(9, found, 3.0, violations, 240.0) == (
        f"trial 9: worst supply_current {margin:+.1%}, gain 80.0 dB, ugf 20.00 MHz, pm 70.0 deg, rise 8.00, "
        f"fall 8.00 V/us, idd {current:.1f} uA, offset bound 3.00 mV, {verdict}, best 240.0 uA")


def tt_devices(quick_tables):
    nmos = tables.load(amplifier.NFET, "tt", 27, quick_tables)
    pmos = tables.load(amplifier.PFET, "tt", 27, quick_tables)
    conditions = spec.read(SPEC)
    bench = amplifier.Conditions(conditions.vdd_nom, conditions.bench["common_mode"],
                                          conditions.bench["load"], conditions.bench["reference_current"])
    return nmos, pmos, bench


def hand_sigma_mv(pair_area_um2, mirror_area_um2, sizing_record, nmos, pmos, bench):
    """Pelgrom sigma of the offset: 12 mV um over the pair's equal areas and 8.2 mV um over the mirror's, the
    mirror's by gm3/gm1 at the bias point."""
    points, _ = amplifier.bias(sizing_record, nmos, pmos, bench)
    pair = 12.0 * math.sqrt(2 / pair_area_um2)
    mirror = 8.2 * math.sqrt(2 / mirror_area_um2)
    return math.hypot(pair, points["M3"].gm / points["M1"].gm * mirror)


@pytest.mark.parametrize("sense", [1, -1])
def test_offset_bound_of_the_committed_record_against_a_hand_calculation(quick_tables, sense):
    nmos, pmos, bench = tt_devices(quick_tables)
    committed = record.read(COMMITTED)

    # M1 and M2 are 16 units of 10.795/1.5 um each, and M3 and M4 are 8 units of 8.145/4 um each
    assert (committed.m1, committed.m2) == (record.Group(10.795, 1.5, 16),) * 2
    assert committed.mirror == record.Group(8.145, 4.0, 8)
    pair_area, mirror_area = 16 * 10.795 * 1.5, 8 * 8.145 * 4.0
    assert (pair_area, mirror_area) == pytest.approx((259.08, 260.64))
    sigma = hand_sigma_mv(pair_area, mirror_area, committed, nmos, pmos, bench)

    # vos at tt is -0.6774 mV, and the larger vos of another corner takes no part
    figures = {corner: dict(values) for corner, values in committed.figures.items()}
    figures["tt"]["vos_mv"] *= sense
    assert figures["tt"]["vos_mv"] == sense * -0.677433 and figures["ss_hot_low"]["vos_mv"] == -0.812229
    bound = OFFSET_BOUND(committed, figures, nmos, pmos, bench, engine.kit_mismatch())
    assert bound == pytest.approx(0.677433 + 4 * sigma, rel=1e-9)
    assert sizing.OFFSET_SIGMAS == 4


def signed_offsets(sizing_record, spec_, every_corner, folder, workers=None, generator="", pdk_root=None):
    """graded_measure with vos below zero at tt and larger at the other corners."""
    figures = graded_measure(sizing_record, spec_, every_corner, folder, workers, generator, pdk_root)
    for corner, values in figures.items():
        values["vos_mv"] = -0.25 if corner == "tt" else 0.8
    return figures


def test_each_trial_stores_its_own_offset_bound(quick_tables, tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "measure", signed_offsets)
    hand = record.read(HAND)
    nmos, pmos, bench = tt_devices(quick_tables)

    # the hand sizing, then a pair of 12 units of 12.5/1.5 um and a mirror of 4 units of 10/4 um a side
    other = dict(optimize.start(hand, BOUNDS), pair_l=1.5, pair_units=12, mirror_units=4)
    search = optimize.study(graded_spec(SPEC), SPEC, hand, TWO_CORNERS, quick_tables, tmp_path / "runs",
                            tmp_path / "study.sqlite3", trials=2, out=io.StringIO(),
                            first=[optimize.start(hand, BOUNDS), other])
    areas = [(8 * 12.5 * 2.0, 2 * 10.0 * 4.0), (12 * 12.5 * 1.5, 4 * 10.0 * 4.0)]
    for trial, (pair_area, mirror_area) in zip(search.trials, areas):
        assert "failure" not in trial.user_attrs
        sized = optimize.rebuild(trial, hand, BOUNDS)
        assert sized.m1.w_um * sized.m1.l_um == pytest.approx(pair_area)
        assert sized.mirror.w_um * sized.mirror.l_um == pytest.approx(mirror_area)
        sigma = hand_sigma_mv(pair_area, mirror_area, sized, nmos, pmos, bench)
        assert trial.user_attrs["offset_bound"] == pytest.approx(0.25 + 4 * sigma, rel=1e-9)
    assert search.trials[0].user_attrs["offset_bound"] != pytest.approx(search.trials[1].user_attrs["offset_bound"])


def test_offset_samples_of_the_chosen_trial_run_once_and_are_stored(monkeypatch, tmp_path):
    calls = []

    def offset_samples(sizing_record, spec_, corner, folder, samples, workers=None, generator="hazsize"):
        calls.append((sizing_record, corner.name, folder, folder.exists(), samples, workers, generator))
        return {"samples": samples, "mean_mv": -0.123456789, "sigma_mv": 1.23456789}

    monkeypatch.setattr(schematic, "offset_samples", offset_samples)
    storage = f"sqlite:///{tmp_path / 'study.sqlite3'}"
    search = optuna.create_study(storage=storage, study_name=STUDY)
    best = record.read(HAND)
    conditions = spec.read(SPEC)
    every_corner = TWO_CORNERS[::-1]

    # samples left from an earlier run are cleared before the new ones
    folder = tmp_path / "samples"
    (folder / "sample_1").mkdir(parents=True)
    (folder / "sample_1" / "sample_1.log").write_text("vos_mv = 9\n")

    offset = optimize._offset(search, frozen(5, [-0.1]), best, conditions, every_corner, folder, 2)
    assert offset == {"samples": 30, "mean_mv": -0.123457, "sigma_mv": 1.23457}
    assert calls == [(best, "tt", folder, False, 30, 2, "hazsize size")]

    # read back from the storage without a run, and another trial's samples run apart
    again = optuna.load_study(study_name=STUDY, storage=storage)
    assert again.user_attrs["offset_samples_trial_5"] == offset
    assert optimize._offset(again, frozen(5, [-0.1]), best, conditions, every_corner, folder, 2) == offset
    assert len(calls) == 1
    optimize._offset(again, frozen(6, [-0.1]), best, conditions, every_corner, folder, 2)
    assert len(calls) == 2 and set(again.user_attrs) == {"offset_samples_trial_5", "offset_samples_trial_6"}
