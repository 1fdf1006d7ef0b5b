import dataclasses
import hashlib
import re
from collections import Counter
from pathlib import Path

import docutils.core
import docutils.utils
import pytest

from hazsize import cli, corners, crossings, ngspice, spec, study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "miller_opamp.toml"
SIZE_SPEC = ROOT / "specs" / "miller_opamp_2p.toml"
CONFIG = CASES / "crossing_corners.toml"

# the figures of the fake runs, which tests/cases/signoff_values.csv repeats at every sign-off corner
FIGURES = {"op": {"idd_ua": 123.4, "vos_mv": -0.65},
           "loop": {"dc_gain_db": 87.6, "ugf_mhz": 23.9, "pm_deg": 77.7},
           "slew": {"rise_v_per_us": 7.85, "fall_v_per_us": 7.8}}


def fake_header(corner, pdk_root=None, seed=None):
    return [f"* corner {corner.name}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def fake_runner(changes=None, calls=None):
    """A runner that gives FIGURES at every crossing, changed where changes names a run: a dict of figures to
    set, or a string for a failed run."""
    changes = changes or {}

    def runner(runs, batch, workers):
        if calls is not None:
            calls.append(len(runs))
        results = {}
        for one in runs:
            bench = one.name.rsplit("_", 1)[1]
            change = changes.get(one.name, {})
            results[one.name] = change if isinstance(change, str) else {**FIGURES[bench], **change}
        return results

    return runner


@pytest.fixture(scope="module")
def conditions():
    return spec.read(SPEC)


def study_of(conditions, changes=None, values=None, values_path=None, signoff_corners=(), tmp_path=Path("unused")):
    return crossings.run(conditions, "miller_opamp", "", tmp_path, signoff_corners, values, values_path,
                         runner=fake_runner(changes), header=fake_header)


# the crossings

def test_forty_crossings_each_level_alike(conditions):
    found = crossings.crossing_list(conditions)
    assert len(found) == 40
    assert len({corner.name for corner in found}) == 40
    assert Counter(corner.process for corner in found) == {process: 8 for process in corners.PROCESSES}
    assert Counter(corner.vdd for corner in found) == {3.0: 20, 3.6: 20}
    assert Counter(corner.temp for corner in found) == {-40: 20, 125: 20}
    assert Counter(corner.res for corner in found) == {"low": 20, "high": 20}
    assert all(corner.cap == corner.res for corner in found)
    assert len({(corner.process, corner.vdd, corner.temp, corner.res) for corner in found}) == 40
    assert all(corner.params == () for corner in found)
    names = {corner.name: corner for corner in found}
    assert (names["ss_3v0_m40_rc_low"].process, names["ss_3v0_m40_rc_low"].temp) == ("ss", -40)
    assert (names["fs_3v6_125_rc_high"].vdd, names["fs_3v6_125_rc_high"].res) == (3.6, "high")


def test_crossings_carry_the_size_params():
    conditions = spec.read(SIZE_SPEC)
    for corner in crossings.crossing_list(conditions):
        params = dict(corner.params)
        assert params.keys() == {"cload", "iref"}
        assert corners.same_value(params["cload"], 2e-12) and corners.same_value(params["iref"], 10e-6)


def test_one_ended_range_repeats_crossings(conditions):
    with pytest.raises(study.StudyError, match="crossings repeat"):
        crossings.crossing_list(dataclasses.replace(conditions, vdd_max=conditions.vdd_min))


# judging

def rows_of(conditions):
    return {row.name: row for row in study.rows(conditions, crossings.BENCHES)}


def run_with(conditions, row, value, crossing="tt_3v0_m40_rc_low"):
    name = f"{crossing}_{row.bench}"
    return study_of(conditions, {name: {row.figure: value}})


@pytest.mark.parametrize("name, limit", [("dc_gain", 70), ("unity_gain_frequency", 10), ("phase_margin", 60),
                                         ("slew_rise", 5), ("slew_fall", 5), ("offset", -6)])
@pytest.mark.parametrize("shift, met", [(0.001, True), (-0.001, False)])
def test_min_limits(conditions, name, limit, shift, met):
    row = rows_of(conditions)[name]
    result = run_with(conditions, row, limit + shift)
    missed = [(verdict.crossing, verdict.row.name) for verdict in result.missed]
    assert missed == ([] if met else [("tt_3v0_m40_rc_low", name)])
    if not met:
        assert result.missed[0].reason == f"below its limit of {limit:g} {row.unit}"


@pytest.mark.parametrize("name, limit", [("supply_current", 250), ("offset", 6)])
@pytest.mark.parametrize("shift, met", [(-0.001, True), (0.001, False)])
def test_max_limits(conditions, name, limit, shift, met):
    row = rows_of(conditions)[name]
    result = run_with(conditions, row, limit + shift)
    missed = [(verdict.crossing, verdict.row.name) for verdict in result.missed]
    assert missed == ([] if met else [("tt_3v0_m40_rc_low", name)])
    if not met:
        assert result.missed[0].reason == f"above its limit of {limit:g} {row.unit}"


@pytest.mark.parametrize("first, second", [(63.0, 61.5), (61.5, 63.0)])
def test_worst_of_a_min_row_in_both_orders(conditions, first, second):
    result = study_of(conditions, {"tt_3v0_m40_rc_low_loop": {"pm_deg": first},
                                   "ff_3v6_125_rc_high_loop": {"pm_deg": second}})
    found = crossings.worst(result.verdicts, "phase_margin")
    assert found.value == 61.5
    assert found.crossing == ("ff_3v6_125_rc_high" if second == 61.5 else "tt_3v0_m40_rc_low")
    assert found.margin == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(240.0, 201.0), (201.0, 240.0)])
def test_worst_of_a_max_row_in_both_orders(conditions, first, second):
    result = study_of(conditions, {"ss_3v0_125_rc_low_op": {"idd_ua": first},
                                   "sf_3v6_m40_rc_high_op": {"idd_ua": second}})
    found = crossings.worst(result.verdicts, "supply_current")
    assert found.value == 240.0
    assert found.crossing == ("ss_3v0_125_rc_low" if first == 240.0 else "sf_3v6_m40_rc_high")


@pytest.mark.parametrize("first, second", [(-5.0, 4.0), (4.0, -5.0), (5.0, -4.0), (-4.0, 5.0)])
def test_worst_of_a_two_sided_row_in_both_orders(conditions, first, second):
    result = study_of(conditions, {"tt_3v0_m40_rc_low_op": {"vos_mv": first},
                                   "tt_3v6_125_rc_low_op": {"vos_mv": second}})
    found = crossings.worst(result.verdicts, "offset")
    assert abs(found.value) == 5.0
    assert found.crossing == ("tt_3v0_m40_rc_low" if abs(first) == 5.0 else "tt_3v6_125_rc_low")


def test_failed_run_misses_its_bench_rows_with_its_reason(conditions):
    failure = "run.log: ngspice exited with 1 (Error: singular matrix)"
    result = study_of(conditions, {"sf_3v0_m40_rc_high_loop": failure})
    missed = {(verdict.crossing, verdict.row.name): verdict.reason for verdict in result.missed}
    assert set(missed) == {("sf_3v0_m40_rc_high", name) for name in ("dc_gain", "unity_gain_frequency", "phase_margin")}
    assert all(reason == f"the loop bench failed: {failure}" for reason in missed.values())
    assert sum(1 for verdict in result.verdicts if verdict.crossing == "sf_3v0_m40_rc_high" and verdict.met) == 4


def test_missing_figure_is_a_miss(conditions):
    runner = fake_runner()

    def without(runs, batch, workers):
        results = runner(runs, batch, workers)
        del results["ff_3v0_m40_rc_low_slew"]["fall_v_per_us"]
        del results["tt_3v6_m40_rc_high_op"]
        return results

    result = crossings.run(conditions, "miller_opamp", "", Path("unused"), runner=without, header=fake_header)
    missed = {(verdict.crossing, verdict.row.name): verdict.reason for verdict in result.missed}
    assert missed == {("ff_3v0_m40_rc_low", "slew_fall"): "the slew bench printed no fall_v_per_us",
                      ("tt_3v6_m40_rc_high", "supply_current"): "the op bench failed: run tt_3v6_m40_rc_high_op gave "
                                                                "no result",
                      ("tt_3v6_m40_rc_high", "offset"): "the op bench failed: run tt_3v6_m40_rc_high_op gave no result"}
    lost = crossings.worst(result.verdicts, "slew_fall")
    assert lost.crossing != "ff_3v0_m40_rc_low"


def test_limits_without_a_binding_row_fail():
    with pytest.raises(study.StudyError, match="no binding row on the op, loop and slew benches"):
        study.rows(spec.read(CASES / "stretch_only.toml"), crossings.BENCHES)


# the extracted netlist

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match=r"missing; `signoff extract signoff/miller_opamp.toml` writes it"):
        study.extracted(tmp_path / "miller_opamp.spice", "miller_opamp", "signoff/miller_opamp.toml")


def test_extracted_netlist_needs_the_cell_and_its_ports(tmp_path):
    text = (CASES / "standin_nominal.sp").read_text()
    assert study.extracted(CASES / "standin_nominal.sp", "miller_opamp", "x") == text
    with pytest.raises(study.StudyError, match="no .subckt miller_opamp_2p"):
        study.extracted(CASES / "standin_nominal.sp", "miller_opamp_2p", "x")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(".subckt miller_opamp inp inn out", ".subckt miller_opamp inn inp out"))
    with pytest.raises(study.StudyError, match="has ports inn inp out ibias vdd vss, not inp inn out"):
        study.extracted(swapped, "miller_opamp", "x")


def test_cli_crash_before_the_report_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = cli.main(["crossings", "specs/miller_opamp.toml", "--netlist", str(tmp_path / "none.spice"),
                       "--out", str(tmp_path / "doc"), "--runs", str(tmp_path / "runs")])
    assert status == 2
    assert "none.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("changes, status", [({}, 0), ({"ss_3v6_m40_rc_low_loop": {"pm_deg": 59.9}}, 1)])
def test_cli_exit_status_and_report(changes, status, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(study, "run_each", fake_runner(changes))
    monkeypatch.setattr(corners, "header", fake_header)
    out = tmp_path / "doc"
    assert cli.main(["crossings", "specs/miller_opamp.toml", "--netlist", str(CASES / "standin_nominal.sp"),
                     "--out", str(out), "--runs", str(tmp_path / "runs"), "--config", str(CONFIG),
                     "--signoff-values", str(CASES / "signoff_values.csv")]) == status
    text = (out / "miller_opamp.rst").read_text()
    assert text.startswith(".. Generated by `hazsize crossings specs/miller_opamp.toml --netlist ")
    assert re.search(r"It ran on commit [0-9a-f]{4,}, with (changes in the working tree|a clean tree)", text)
    assert re.search(r"The record's SHA-256 begins [0-9a-f]{12}\.", text)
    assert ("59.9 deg" in text) == bool(status)
    render(text)


# sign-off's figures

def test_signoff_values_are_read():
    values = study.read_values(CASES / "signoff_values.csv")
    assert len(values) == 39
    assert values[0] == study.SignoffValue("dc_gain", "tt", 87.6, "dB", "layout")


@pytest.mark.parametrize("case, message", [("signoff_values_short_row.csv", r":16: 4 fields, not 5"),
                                           ("signoff_values_garbled.csv", r":3: value '8l.6' is not a number")])
def test_garbled_signoff_values_fail(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_values(CASES / case)


def test_signoff_values_without_their_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join((CASES / "signoff_values.csv").read_text().splitlines()[1:]))
    with pytest.raises(study.StudyError, match="the first line is not row,where,value,unit,netlist"):
        study.read_values(path)


def test_signoff_corners_that_are_crossings(conditions):
    every_corner = corners.every(conditions, CONFIG)
    found = [(corner.name, crossing.name) for corner, crossing in
             crossings.pairs(every_corner, crossings.crossing_list(conditions))]
    assert found == [("ss_hot_low", "ss_3v0_125_rc_high"), ("ff_cold_high", "ff_3v6_m40_rc_low"),
                     ("ss_hot_low_rc_low", "ss_3v0_125_rc_low"), ("fs_cold_high_rc_high", "fs_3v6_m40_rc_high")]


def test_crossings_beside_signoff(conditions):
    every_corner = corners.every(conditions, CONFIG)
    values = study.read_values(CASES / "signoff_values.csv")
    result = study_of(conditions, {"ff_3v6_m40_rc_low_loop": {"ugf_mhz": 23.9 * 1.0049},
                                   "ss_3v0_125_rc_low_slew": {"fall_v_per_us": 7.8 * 0.9949}},
                      values, CASES / "signoff_values.csv", every_corner)
    assert len(result.comparisons) == 18
    assert result.unrecorded == ["fs_cold_high_rc_high"]
    assert [(item.corner, item.row.name) for item in result.disagreed] == [("ss_hot_low_rc_low", "slew_fall")]
    assert result.disagreed[0].difference == pytest.approx(-0.0051)


def test_missing_signoff_figure_fails_before_any_run(conditions, tmp_path):
    every_corner = corners.every(conditions, CONFIG)
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in (CASES / "signoff_values.csv").read_text().splitlines(keepends=True)
                            if not line.startswith("phase_margin,ss_hot_low_rc_low,")))
    calls = []
    with pytest.raises(study.StudyError, match="0 values of phase_margin at ss_hot_low_rc_low, not one"):
        crossings.run(conditions, "miller_opamp", "", tmp_path, every_corner, study.read_values(path), path,
                      runner=fake_runner(calls=calls), header=fake_header)
    assert calls == []


# the report

def render(text):
    settings = {"report_level": docutils.utils.Reporter.INFO_LEVEL, "halt_level": docutils.utils.Reporter.INFO_LEVEL,
                "warning_stream": False, "input_encoding": "utf-8"}
    docutils.core.publish_doctree(text, settings_overrides=settings)


def test_report_renders_alone_and_included(conditions, tmp_path):
    reason = "run.log: Error: *x* `y` |z| name_ rc_low_ (a) - b"
    result = study_of(conditions, {"tt_3v0_m40_rc_low_loop": reason, "ff_3v6_125_rc_high_op": {"vos_mv": -6.5}},
                      study.read_values(CASES / "signoff_values.csv"), CASES / "signoff_values.csv",
                      corners.every(conditions, CONFIG))
    rst, table = crossings.write(result, tmp_path, "miller_opamp", "hazsize crossings specs/miller_opamp.toml",
                                 study.Tree("abc1234", True, ("designs/miller_opamp/sizing.toml",), "0123456789ab"),
                                 "build/extracted/miller_opamp.spice",
                                 "build/signoff/miller_opamp/spec/values.csv", True, 4)
    text = rst.read_text()
    render(text)
    for heading in ("Crossings\n=========\n\n", "Crossings\n=========\n\nmiller_opamp\n------------\n\n",
                    "Studies\n=======\n\nCrossings\n---------\n\nmiller_opamp\n~~~~~~~~~~~~\n\n"):
        (tmp_path / "including.rst").write_text(f"{heading}.. include:: miller_opamp.rst\n\nAfter\n-----\n\nText.\n")
        docutils.core.publish_doctree((tmp_path / "including.rst").read_text(),
                                      source_path=str(tmp_path / "including.rst"),
                                      settings_overrides={"report_level": 1, "halt_level": 1, "warning_stream": False})
    doctree = docutils.core.publish_doctree(text)
    assert reason in doctree.astext()
    assert "-6.5 mV" in doctree.astext()
    assert text.splitlines()[0].startswith(".. Generated by `hazsize crossings specs/miller_opamp.toml`")
    lines = table.read_text().splitlines()
    assert lines[0] == "crossing,process,vdd,temp,passives,bench,figure,value,error"
    assert len(lines) == 1 + 39 * 7 + 5
    assert f"tt_3v0_m40_rc_low,tt,3,-40,low,loop,,,{reason}" in lines


def test_report_says_when_there_are_no_signoff_values(conditions, tmp_path):
    result = study_of(conditions)
    lines = crossings.report(result, "miller_opamp", "hazsize crossings specs/miller_opamp.toml",
                             study.Tree("abc1234", False),
                             "build/extracted/miller_opamp.spice", "build/signoff/miller_opamp/spec/values.csv",
                             False, 4)
    text = "\n".join(lines)
    render(text)
    assert "No values.csv of a sign-off run was found at ``build/signoff/miller_opamp/spec/values.csv``" in text
    assert "Every one of the 40 crossings met every binding row." in text
    assert "It ran on commit abc1234, with a clean tree. The command was ``hazsize crossings" in text


def test_tree_of_the_repository():
    record = ROOT / "designs" / "amp_7p" / "sizing.toml"
    found = study.tree(ROOT, [ROOT / "tests" / "cases" / "amp_7p.toml"], record)
    assert re.fullmatch(r"[0-9a-f]{4,40}", found.head)
    assert found.record == hashlib.sha256(record.read_bytes()).hexdigest()[:12]


def test_tree_outside_a_repository_fails(tmp_path):
    with pytest.raises(study.StudyError, match="git rev-parse --short HEAD failed"):
        study.tree(tmp_path, [], tmp_path / "sizing.toml")


# one crossing through ngspice

def test_standin_through_one_crossing(tmp_path):
    """The nominal stand-in as the 2 pF size through the deck assembly and the kit's header at one crossing, with
    its closed-form figures: 120 uA plus the 10 uA reference, 50 uA into 2 pF, and a gain of 100 x 1e-5 S x
    (10 Mohm || 100 Mohm)."""
    conditions = spec.read(SIZE_SPEC)
    crossing = corners.find(crossings.crossing_list(conditions), "ss_3v0_m40_rc_low")
    netlist = (CASES / "standin_nominal.sp").read_text().replace(".subckt miller_opamp ", ".subckt miller_opamp_2p ")
    rows = study.rows(conditions, crossings.BENCHES)
    runs = crossings.decks(conditions, "miller_opamp_2p", netlist, [crossing], rows)
    deck = runs[0].deck
    assert ".param cload=2e-12" in deck and ".param iref=1e-05" in deck
    assert ".temp -40" in deck and ".param vdd=3" in deck
    assert "parameters_res_low.spice" in deck and "res_low__cap_low.spice" in deck
    results = study.run_each(runs, tmp_path, workers=3)
    verdicts = {verdict.row.name: verdict for verdict in crossings.judge(rows, [crossing], results)}
    assert verdicts["supply_current"].value == pytest.approx(130, rel=0.01)
    assert verdicts["slew_rise"].value == pytest.approx(25, rel=0.02)
    assert verdicts["slew_fall"].value == pytest.approx(25, rel=0.02)
    assert verdicts["dc_gain"].value == pytest.approx(79.17, abs=0.05)
    assert all(verdict.value is not None for verdict in verdicts.values())


def test_run_each_keeps_the_other_runs_when_one_fails(tmp_path):
    good = ngspice.Run("good", ngspice.deck("* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet v = v(a)\nprint v\n.endc",
                                            (), ""), ("v",))
    bad = ngspice.Run("bad", ngspice.deck("* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc", (), ""), ("v",))
    results = study.run_each([good, bad], tmp_path, workers=2)
    assert results["good"] == {"v": pytest.approx(1.0)}
    assert isinstance(results["bad"], str) and "no value printed for v" in results["bad"]
