import re
from pathlib import Path

import docutils.core
import docutils.utils
import pytest

from hazsize import cli, common_mode, corners, engine, spec, study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "miller_opamp.toml"

VALUES = CASES / "signoff_values.csv"
# the third corner is one that tests/cases/signoff_values.csv holds nothing at
CORNERS = [corners.Corner("tt", "tt", 27, 3.3), corners.Corner("ss_hot_low", "ss", 125, 3.0, "high", "high"),
           corners.Corner("fs_cold_high_rc_high", "fs", -40, 3.6, "high", "high")]
PREDICTION = common_mode.EngineRange(0.2, 2.2, {"VOV5": 0.2}, "output", "input")


@pytest.fixture(scope="module")
def conditions():
    return spec.read(SPEC)


def point(level, met=True):
    return common_mode.Point("tt", level, {}, () if met else (("dc_gain", "65 dB below its limit of 70 dB"),))


def points_met(met_levels, top=33):
    return [point(level, level in met_levels) for level in range(top + 1)]


# the sweep's points

def test_levels_run_from_zero_to_the_supply():
    assert common_mode.levels(3.3) == list(range(34))
    assert common_mode.levels(3.0) == list(range(31))
    assert common_mode.levels(3.6)[-1] == 36
    assert common_mode.volts(12) == 1.2
    assert common_mode.level_of(1.2, "the common mode") == 12
    with pytest.raises(study.StudyError, match="1.25 V is not on the sweep's 0.1 V grid"):
        common_mode.level_of(1.25, "the common mode")


# the range around the common mode

@pytest.mark.parametrize("low, high", [(3, 22), (5, 30), (0, 14), (11, 33)])
def test_range_holds_the_common_mode(low, high):
    assert common_mode.find_range(points_met(range(low, high + 1)), 12) == (low, high)


def test_miss_at_the_common_mode_is_no_range():
    assert common_mode.find_range(points_met(set(range(34)) - {12}), 12) is None


@pytest.mark.parametrize("holes, found", [({5, 25}, (6, 24)), ({9, 13}, (10, 12)), ({11, 30}, (12, 29))])
def test_range_stops_at_a_hole(holes, found):
    assert common_mode.find_range(points_met(set(range(34)) - holes), 12) == found


def test_common_mode_outside_the_sweep_fails():
    with pytest.raises(study.StudyError, match="outside the sweep"):
        common_mode.find_range(points_met(range(10), top=9), 12)


def test_what_limits_an_end():
    points = points_met(range(3, 23))
    assert common_mode.beyond(points, 2) == "dc_gain at 0.2 V"
    assert common_mode.beyond(points_met(range(34)), 34) == "the sweep's end"


# judging a point

def rows_of(conditions):
    return study.rows(conditions, common_mode.BENCHES)


def results_at(level, op=None, loop=None, offsets=None, corner="tt"):
    results = {common_mode.run_name(corner, "op", level): {"idd_ua": 120.0, "vos_mv": -0.5, **(op or {})},
               common_mode.run_name(corner, "loop", level): {"dc_gain_db": 85.0, "ugf_mhz": 20.0, "pm_deg": 75.0,
                                                             **(loop or {})}}
    for seed, offset in enumerate(offsets or [], 1):
        results[common_mode.run_name(corner, "op", level, seed)] = {"idd_ua": 120.0, "vos_mv": offset}
    return results


def spread(mean, three_sigma, count=30):
    """count offsets with the mean and three sample sigmas given, half above the mean and half below."""
    step = three_sigma / 3 / ((count / (count - 1)) ** 0.5)
    return [mean + step if index % 2 else mean - step for index in range(count)]


@pytest.mark.parametrize("mean, three_sigma, met", [(1.0, 4.999, True), (1.0, 5.001, False),
                                                    (-1.0, 4.999, True), (-1.0, 5.001, False)])
def test_offset_at_tt_on_mean_and_three_sigma(conditions, mean, three_sigma, met):
    found = common_mode.judge_point(rows_of(conditions), "tt", 12, results_at(12, offsets=spread(mean, three_sigma)),
                                    True)
    assert found.met == met
    assert found.figures["op.vos_mv.mean"] == pytest.approx(mean)
    assert found.figures["op.vos_mv.sigma"] == pytest.approx(three_sigma / 3)
    if not met:
        side = "mean + 3 sigma" if mean > 0 else "mean - 3 sigma"
        assert found.misses[0][0] == "offset" and found.misses[0][1].startswith(side)


@pytest.mark.parametrize("vos, met", [(5.999, True), (6.001, False), (-5.999, True), (-6.001, False)])
def test_offset_elsewhere_on_the_nominal_run(conditions, vos, met):
    found = common_mode.judge_point(rows_of(conditions), "ss_hot_low", 12,
                                    results_at(12, op={"vos_mv": vos}, corner="ss_hot_low"), False)
    assert found.met == met


@pytest.mark.parametrize("figure, row, value, met", [
    ("dc_gain_db", "dc_gain", 70.001, True), ("dc_gain_db", "dc_gain", 69.999, False),
    ("ugf_mhz", "unity_gain_frequency", 10.001, True), ("ugf_mhz", "unity_gain_frequency", 9.999, False),
    ("pm_deg", "phase_margin", 60.001, True), ("pm_deg", "phase_margin", 59.999, False),
    ("idd_ua", "supply_current", 249.999, True), ("idd_ua", "supply_current", 250.001, False)])
def test_rows_just_past_their_limits(conditions, figure, row, value, met):
    bench = "op" if figure == "idd_ua" else "loop"
    found = common_mode.judge_point(rows_of(conditions), "ss_hot_low", 12,
                                    results_at(12, corner="ss_hot_low", **{bench: {figure: value}}), False)
    assert [name for name, _ in found.misses] == ([] if met else [row])


def test_missing_sample_is_a_miss(conditions):
    results = results_at(12, offsets=spread(0.0, 3.0))
    del results[common_mode.run_name("tt", "op", 12, 17)]
    found = common_mode.judge_point(rows_of(conditions), "tt", 12, results, True)
    assert found.misses == (("offset", "sample 17: the op bench failed: run tt_op_1200mv_seed17 gave no result"),)


def test_failed_loop_run_misses_every_loop_row(conditions):
    results = results_at(12)
    results[common_mode.run_name("tt", "loop", 12)] = "loop.log: ngspice exited with 1"
    found = common_mode.judge_point(rows_of(conditions), "tt", 12, results, False)
    assert [name for name, _ in found.misses] == ["dc_gain", "unity_gain_frequency", "phase_margin"]


# offsets over the samples whose mean minus and plus three sigma are sign-off's -3.49 and 2.22 mV in
# tests/cases/signoff_values.csv
SAMPLES = spread(-0.635, 2.855)


# slew at the ends

def placer(misses_at, calls=None):
    """A place function whose step misses slew_rise wherever misses_at(corner, low, high) holds."""
    def place(steps):
        if calls is not None:
            calls.append(list(steps))
        return {(corner, low, high): common_mode.Placement(low, high, {"slew.rise_v_per_us": 7.0},
                                                           (("slew_rise", "4 V/us below its limit"),)
                                                           if misses_at(corner, low, high) else ())
                for corner, low, high in steps}
    return place


def test_ends_that_hold_at_once():
    found = common_mode.narrow({"tt": (3, 22)}, 1.0, placer(lambda *_: False))["tt"]
    assert found.range == (3, 22)
    assert [(one.low, one.high) for one in found.low.tried] == [(0.3, 1.3)]
    assert [(one.low, one.high) for one in found.high.tried] == [(1.2, 2.2)]


@pytest.mark.parametrize("low_floor, high_ceiling, found", [(0.5, 2.2, (5, 22)), (0.3, 1.9, (3, 19)),
                                                             (0.6, 2.0, (6, 20)), (0.4, 2.1, (4, 21))])
def test_slew_narrows_each_end(low_floor, high_ceiling, found):
    misses = lambda corner, low, high: low < low_floor - 1e-9 or high > high_ceiling + 1e-9
    points = points_met(range(3, 23))
    narrowed = common_mode.narrow({"tt": (3, 22)}, 1.0, placer(misses))["tt"]
    assert narrowed.range == found
    assert narrowed.low.moves == found[0] - 3 and narrowed.high.moves == 22 - found[1]
    if narrowed.low.moves:
        assert common_mode.limit_of(narrowed.low, points).startswith(f"slew_rise of the step from "
                                                                     f"{low_floor - 0.1:g} to")
    else:
        assert common_mode.limit_of(narrowed.low, points) == "dc_gain at 0.2 V"


def test_slew_gives_up_after_ten_moves():
    calls = []
    narrowed = common_mode.narrow({"tt": (0, 33)}, 1.0, placer(lambda corner, low, high: low < 2.0, calls))["tt"]
    assert narrowed.range is None
    assert len(narrowed.low.tried) == common_mode.MOVES + 1 == 11
    assert narrowed.low.tried[-1].low == 1.0
    assert narrowed.reason == "the low end still misses slew after 10 moves of 0.1 V"
    assert len(calls) == 11


def test_range_narrower_than_the_step():
    calls = []
    narrowed = common_mode.narrow({"tt": (10, 19)}, 1.0, placer(lambda *_: False, calls))["tt"]
    assert narrowed.range is None and calls == []
    assert narrowed.reason == "the range from 1 to 1.9 V is narrower than the 1 V step"
    # one step fits, and it misses, so both ends move inward
    narrowed = common_mode.narrow({"tt": (10, 20)}, 1.0, placer(lambda corner, low, high: low < 1.05))["tt"]
    assert narrowed.range is None and (narrowed.low.level, narrowed.high.level) == (11, 19)
    assert narrowed.reason == "the range from 1.1 to 1.9 V is narrower than the 1 V step"
    narrowed = common_mode.narrow({"tt": (10, 21)}, 1.0, placer(lambda corner, low, high: low < 1.05))["tt"]
    assert narrowed.range == (11, 21)


# the engine's range

def operating_point(vgs, vth, vdsat):
    return engine.OperatingPoint(id=1e-5, vgs=vgs, vth=vth, gm=1e-4, gds=1e-7, vdsat=vdsat)


def test_engine_range_against_a_hand_calculation():
    # VDD = 3.3 V, VSS = 0. Input range: VSS + VGS3 - Vt1 = 0.95 - 1.00 = -0.05 V, VDD - VOV5 - VGS1
    # = 3.3 - 0.20 - 1.05 = 2.05 V. Output range: VSS + VOV6 = 0.12 V, VDD - VOV7 = 3.3 - 0.18 = 3.12 V.
    # The overlap runs from 0.12 V (output) to 2.05 V (input).
    points = {"M1": operating_point(1.05, 1.00, 0.09), "M3": operating_point(0.95, 0.78, 0.17),
              "M5": operating_point(1.20, 0.99, 0.20), "M6": operating_point(0.90, 0.80, 0.12),
              "M7": operating_point(1.19, 0.99, 0.18)}
    found = common_mode.predicted_range(points, 3.3)
    assert (found.low, found.high) == pytest.approx((0.12, 2.05), abs=1e-12)
    assert (found.low_from, found.high_from) == ("output", "input")

    # a mirror with a VGS3 of 1.40 V lifts the input's low end to 0.40 V, above the output's 0.12 V, and an M7 with
    # a VOV7 of 1.30 V brings the output's top to 2.00 V, below the input's 2.05 V
    points.update(M3=operating_point(1.40, 0.78, 0.17), M7=operating_point(1.19, 0.99, 1.30))
    found = common_mode.predicted_range(points, 3.3)
    assert (found.low, found.high) == pytest.approx((0.40, 2.00), abs=1e-12)
    assert (found.low_from, found.high_from) == ("input", "output")


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("past, met", [(-0.001, True), (0.001, False)])
def test_engine_ends_against_their_bound(side, sense, past, met):
    shift = sense * (common_mode.BOUND + past)
    prediction = common_mode.EngineRange(0.3 + (shift if side == "low" else 0), 2.1 + (shift if side == "high" else 0),
                                         {}, "output", "input")
    ends = {end.side: end for end in common_mode.check_ends(prediction, (3, 21))}
    assert ends[side].met == met
    assert ends["high" if side == "low" else "low"].met


def test_engine_ends_against_no_range():
    assert not any(end.met for end in common_mode.check_ends(PREDICTION, None))


# the whole study on fake runs

def fake_header(corner, pdk_root=None, seed=None):
    return [f"* corner {corner.name}", f".param vdd={corner.vdd:g}"] + ([f".option seed={seed}"] if seed else [])


def fake_runner(decks=None):
    """The figures of tests/cases/signoff_values.csv, which meet every row from 0.3 V to 2.2 V, and a rising slew
    that misses where the step starts under 0.5 V or ends above 2.1 V at ss_hot_low."""
    def runner(runs, batch, workers):
        results = {}
        for one in runs:
            if decks is not None:
                decks[one.name] = one.deck
            corner = re.search(r"^\* corner (\w+)", one.deck, re.M).group(1)
            seed = re.search(r"^\.option seed=(\d+)", one.deck, re.M)
            bench = re.search(r"_(op|loop|slew)_", one.name).group(1)
            if bench == "slew":
                low, high = (float(value) for value in re.search(r"pulse\((\S+) (\S+) ", one.deck).groups())
                slow = corner == "ss_hot_low" and (low < 0.5 - 1e-9 or high > 2.1 + 1e-9)
                results[one.name] = {"rise_v_per_us": 4.0 if slow else 7.0, "fall_v_per_us": 6.5}
                continue
            vcm = float(re.search(r"^Vcm inp vss (\S+)", one.deck, re.M).group(1))
            inside = 0.3 - 1e-9 <= vcm <= 2.2 + 1e-9
            if bench == "op":
                vos = SAMPLES[int(seed.group(1)) - 1] if seed else -0.65
                results[one.name] = {"idd_ua": 123.4, "vos_mv": vos}
            else:
                results[one.name] = {"dc_gain_db": 87.6 if inside else 60.0, "ugf_mhz": 23.9, "pm_deg": 77.7}
        return results

    return runner


@pytest.fixture(scope="module")
def fake_study(conditions):
    decks = {}
    result = common_mode.run(conditions, "miller_opamp", "", CORNERS, PREDICTION, Path("unused"),
                             study.read_values(VALUES), VALUES, runner=fake_runner(decks), header=fake_header)
    return result, decks


def test_study_ranges(fake_study):
    result, decks = fake_study
    assert result.typical == "tt"
    assert result.ranges == {"tt": (3, 22), "ss_hot_low": (3, 22), "fs_cold_high_rc_high": (3, 22)}
    assert result.final("tt") == (3, 22)
    assert result.final("ss_hot_low") == (5, 21)
    assert [end.met for end in result.ends] == [True, True]
    assert result.misses == []
    assert len([name for name in decks if name.startswith("tt_op_") and "_seed" in name]) == 34 * 30
    assert len([name for name in decks if name.startswith("ss_hot_low_") and "_seed" in name]) == 0
    assert len([name for name in decks if name.startswith("ss_hot_low_loop_")]) == 31


def test_slew_decks_step_from_the_placement(fake_study):
    _, decks = fake_study
    deck = decks["ss_hot_low_slew_400mv_1400mv"]
    assert ".nodeset v(out)=0.4" in deck
    assert "Vstep inp vss pulse(0.4 1.4 " in deck
    assert "Vcm inp vss 1.7" in decks["tt_loop_1700mv"] and ".nodeset v(out)=1.7" in decks["tt_loop_1700mv"]


def test_study_report_renders_and_lists_figures(fake_study, tmp_path):
    result, _ = fake_study
    rst, table = common_mode.write(result, tmp_path, "miller_opamp", "hazsize common-mode specs/miller_opamp.toml",
                                   study.Tree("abc1234", True), "build/extracted/miller_opamp.spice", VALUES, True, 4)
    text = rst.read_text()
    render(text)
    assert text.startswith(".. Generated by `hazsize common-mode specs/miller_opamp.toml`")
    assert ("It ran on commit abc1234, with changes in the working tree but none in the design's spec, configuration "
            "or folder. The command was") in text
    for heading in ("Ranges\n======\n\n", "Studies\n=======\n\nRanges\n------\n\nmiller_opamp\n~~~~~~~~~~~~\n\n"):
        (tmp_path / "including.rst").write_text(f"{heading}.. include:: miller_opamp.rst\n")
        render((tmp_path / "including.rst").read_text(), tmp_path / "including.rst")
    lines = table.read_text().splitlines()
    assert lines[0] == "corner,run,vcm,step_low,step_high,figure,value,error"
    assert f"tt,op_seed7,1.2,,,vos_mv,{SAMPLES[6]:.10g}," in lines
    assert "ss_hot_low,slew,,0.4,1.4,rise_v_per_us,4," in lines
    assert "tt,samples,1.2,,,op.vos_mv.mean,-0.635," in lines
    assert "10 of the 10 figures agree within 0.5%." in text
    assert "holds no figure of fs_cold_high_rc_high, so that corner is not set beside sign-off." in text


def test_spec_common_mode_missing_is_listed(conditions):
    def runner(runs, batch, workers):
        results = fake_runner()(runs, batch, workers)
        if "ss_hot_low_loop_1200mv" in results:
            results["ss_hot_low_loop_1200mv"] = "loop.log: ngspice exited with 1"
        return results

    result = common_mode.run(conditions, "miller_opamp", "", CORNERS, PREDICTION, Path("unused"), runner=runner,
                             header=fake_header)
    assert result.ranges["ss_hot_low"] is None and result.final("ss_hot_low") is None
    assert result.misses == ["ss_hot_low: no range (the spec's common mode of 1.2 V misses)"]
    text = "\n".join(common_mode.report(result, "miller_opamp", "hazsize common-mode x", study.Tree("abc1234", False),
                                        "x",
                                        VALUES, False, 4))
    render(text)
    assert "No values.csv of a sign-off run was found at ``" in text


def test_cli_crash_before_the_report_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    status = cli.main(["common-mode", "specs/miller_opamp.toml", "--netlist", str(tmp_path / "none.spice"),
                       "--out", str(tmp_path / "doc"), "--runs", str(tmp_path / "runs")])
    assert status == 2
    assert "none.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def render(text, source=None):
    settings = {"report_level": docutils.utils.Reporter.INFO_LEVEL, "halt_level": docutils.utils.Reporter.INFO_LEVEL,
                "warning_stream": False, "input_encoding": "utf-8"}
    docutils.core.publish_doctree(text, source_path=str(source) if source else None, settings_overrides=settings)


# the figures at the spec's common mode beside sign-off's

def test_figures_at_the_common_mode_beside_signoff(fake_study):
    result, _ = fake_study
    found = [(item.corner, item.row.name, item.place) for item in result.comparisons]
    assert found == [("tt", "dc_gain", "nominal"), ("tt", "unity_gain_frequency", "nominal"),
                     ("tt", "phase_margin", "nominal"), ("tt", "supply_current", "nominal"),
                     ("tt", "offset", "mean - 3 sigma"), ("tt", "offset", "mean + 3 sigma"),
                     ("ss_hot_low", "dc_gain", "nominal"), ("ss_hot_low", "unity_gain_frequency", "nominal"),
                     ("ss_hot_low", "phase_margin", "nominal"), ("ss_hot_low", "supply_current", "nominal")]
    assert all(item.agrees for item in result.comparisons)


@pytest.mark.parametrize("scale, agrees", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_common_mode_figure_against_signoff_just_past_the_bound(conditions, scale, agrees):
    def runner(runs, batch, workers):
        results = fake_runner()(runs, batch, workers)
        if "ss_hot_low_loop_1200mv" in results:
            results["ss_hot_low_loop_1200mv"]["pm_deg"] *= scale
        return results

    result = common_mode.run(conditions, "miller_opamp", "", CORNERS, PREDICTION, Path("unused"),
                             study.read_values(VALUES), VALUES, runner=runner, header=fake_header)
    assert [item.row.name for item in result.comparisons if not item.agrees] == ([] if agrees else ["phase_margin"])
    assert bool(result.misses) != agrees


def test_missing_signoff_offset_fails_before_any_run(conditions, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                            if not line.startswith("offset,") or "2.22" in line))
    calls = []

    def runner(runs, batch, workers):
        calls.append(len(runs))
        return {}

    with pytest.raises(study.StudyError, match=r"1 values of offset at tt, 3sigma of 30 samples, not two"):
        common_mode.run(conditions, "miller_opamp", "", CORNERS, PREDICTION, tmp_path, study.read_values(path), path,
                        runner=runner, header=fake_header)
    assert calls == []


# the engine's ends against the default design's measured range at tt

# The committed default design at tt, from its common-mode study on the extracted netlist: the engine's terms at
# 1.2 V, and the op and loop range of 0.3 to 2.1 V, whose low end the gain sets (65.5 dB at 0.2 V) and whose high
# end the unity-gain frequency sets (7.9 MHz at 2.2 V).
TERMS = {"VOV5": 0.193, "VGS1": 1.061, "VGS3": 1.001, "Vt1": 1.024, "VOV6": 0.104, "VOV7": 0.187}
MEASURED = (3, 21)


def ends_of(low, high):
    return {end.side: end for end in common_mode.check_ends(common_mode.EngineRange(low, high, TERMS, "", ""),
                                                            MEASURED)}


def test_engine_high_end_at_tt_meets_its_bound():
    # 3.3 - 0.193 - 1.061 = 2.046 V against 2.1 V
    assert ends_of(0.104, 3.3 - TERMS["VOV5"] - TERMS["VGS1"])["high"].met


@pytest.mark.parametrize("high", [
    3.3 - 2 * TERMS["VOV5"] - TERMS["VGS1"],  # VOV5 doubled, 1.853 V
    3.3 + TERMS["VOV5"] - TERMS["VGS1"],  # VOV5 with its sign swapped, 2.432 V
    3.3 - TERMS["VOV5"] - 2 * TERMS["VGS1"],  # VGS1 doubled, 0.985 V
    3.3 - TERMS["VOV7"],  # the output's top in place of the input's, 3.113 V
])
def test_engine_high_end_variants_miss_their_bound(high):
    assert not ends_of(0.104, high)["high"].met


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the engine's low end at tt is VSS + VOV6 = 0.104 V, where M6 leaves "
                          "saturation, and the default design's gain row holds from 0.3 V only (65.5 dB at 0.2 V), "
                          "0.196 V past the 0.1 V bound")
def test_engine_low_end_at_tt_meets_its_bound():
    assert ends_of(TERMS["VOV6"], 2.046)["low"].met


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: VOV5 halved puts the high end at 2.141 V, 0.041 V from the measured 2.1 V, "
                          "inside the bound, because the measured end lies on a 0.1 V grid and past the saturation "
                          "of M5")
def test_engine_high_end_with_vov5_halved_misses_its_bound():
    assert not ends_of(0.104, 3.3 - TERMS["VOV5"] / 2 - TERMS["VGS1"])["high"].met
