import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from hazsize import cli, corners, engine, kit, optimize, predict, record, sizing, spec, tables

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "miller_opamp.toml"
TT = corners.Corner("tt", "tt", 27, 3.3)


@pytest.fixture(scope="module")
def typical_tables(tmp_path_factory):
    # tt for the sizing and ss at 125 C for its worst corner
    folder = tmp_path_factory.mktemp("sizing_tables")
    tables.sweep(folder / "tables", folder / "runs", processes=("tt",), temps=(27,))
    tables.sweep(folder / "tables", folder / "runs", processes=("ss",), temps=(125,))
    return folder / "tables"


@pytest.fixture(scope="module")
def sized(typical_tables, tmp_path_factory):
    return sizing.size(spec.read(SPEC), typical_tables, tmp_path_factory.mktemp("sizing_runs"))


# reading the limits

def test_limits_of_the_default_spec():
    assert sizing.limits(spec.read(SPEC)) == {"dc_gain": 70.0, "ugf": 10.0, "phase_margin": 60.0, "slew_rise": 5.0,
                                              "slew_fall": 5.0, "supply_current": 250.0, "offset": 6.0}


def test_limits_without_a_row():
    conditions = spec.read(SPEC)
    rows = [row for row in conditions.rows if row["figure"] != "loop.ugf_mhz"]
    with pytest.raises(sizing.SizingError, match="0 rows on loop.ugf_mhz"):
        sizing.limits(dataclasses.replace(conditions, rows=rows))


def test_limits_with_the_bound_on_the_wrong_side():
    conditions = spec.read(SPEC)
    rows = [dict(row, max=row["min"]) if row["figure"] == "loop.pm_deg" else row for row in conditions.rows]
    rows = [{key: value for key, value in row.items() if not (row["figure"] == "loop.pm_deg" and key == "min")}
            for row in rows]
    with pytest.raises(sizing.SizingError, match="the row on loop.pm_deg has no min limit"):
        sizing.limits(dataclasses.replace(conditions, rows=rows))


# rounding to what the record and layout take

@pytest.mark.parametrize("total, even, expected", [
    (100.0, True, (12.5, 8)),
    (16.0, True, (8.0, 2)),
    (15.0, True, (7.5, 2)),
    (15.0, False, (15.0, 1)),
    (15.001, False, (7.5, 2)),
    (31.0, False, (10.335, 3)),
    (45.0, True, (11.25, 4)),
])
def test_split_into_units(total, even, expected):
    assert sizing.split(total, even) == expected


def test_snap_to_the_grid():
    assert sizing.snap(17.5283) == 17.53
    assert sizing.snap(1.5787) == 1.58
    assert sizing.snap(10.3333) == 10.335


def test_mim_side_against_the_kit_formula(tmp_path):
    # 2.5 pF in four units of 2 fF/um2: sqrt(0.625 pF / 2 fF/um2) - 0.15 um
    side, units = sizing.mim_units(2.5e-12, TT, tmp_path)
    assert units == 4 and side == pytest.approx((0.625e-12 / 2e-15) ** 0.5 - 0.15, abs=0.005)


def test_mim_units_grow_past_the_largest_side(tmp_path):
    # 12.8 pF: four units would be 40 um and six 32.5 um on a side, so it takes eight of 28.1 um
    side, units = sizing.mim_units(4 * 2e-15 * 40.0 ** 2, TT, tmp_path)
    assert units == 8 and side == pytest.approx((12.8e-12 / 8 / 2e-15) ** 0.5 - 0.15, abs=0.005)


def test_xhigh_po_against_the_kit_formula(tmp_path):
    # 2 kOhm/sq over (L - 0.0592)/1.354 squares, plus two heads of 68.1 Ohm, at the narrowest width that fits
    width, length = sizing.xhigh_po(2381.0, TT, tmp_path)
    assert width == 1.41
    assert length == pytest.approx((2381.0 - 2 * 188.2 / 2.764) * 1.354 / 2000 + 0.0592, abs=0.005)


def test_xhigh_po_wider_for_a_small_resistance(tmp_path):
    width, length = sizing.xhigh_po(700.0, TT, tmp_path)
    assert width == 5.73 and length >= sizing.RC_L_LEAST_UM


def test_resistance_too_small_for_any_width(tmp_path):
    with pytest.raises(sizing.SizingError, match="too small for a res_xhigh_po"):
        sizing.xhigh_po(300.0, TT, tmp_path)


# the hand sizing of the default spec

def test_hand_sizing_gives_a_record_the_layout_takes(sized):
    sizing_record = sized.record
    assert record.check(sizing_record) is sizing_record
    assert sizing_record.m1 == sizing_record.m2
    assert sizing_record.m1.units % 2 == 0 and sizing_record.mirror.units % 2 == 0
    for group in (sizing_record.m1, sizing_record.mirror, sizing_record.m6):
        assert group.unit_w_um <= sizing.UNIT_W_MOST_UM and group.l_um in kit.LENGTHS_UM


def test_hand_sizing_meets_its_own_targets(sized):
    sizing_record, prediction = sized.record, sized.prediction
    assert prediction.gain_db >= 70 + sizing.GAIN_MARGIN_DB
    assert prediction.offset_sigma <= 6e-3 / sizing.OFFSET_SIGMAS
    assert prediction.figures.slew_rate >= 2 * 5e6
    assert prediction.supply_current <= 250e-6
    assert prediction.supply_current == pytest.approx((1 + sizing_record.k5 + sizing_record.k7) * 10e-6)


def test_hand_sizing_balances_the_second_stage(sized):
    sizing_record, prediction = sized.record, sized.prediction
    aspect = {name: group.w_um / group.l_um for name, group in
              (("4", sizing_record.mirror), ("5", sizing_record.m5), ("6", sizing_record.m6), ("7", sizing_record.m7))}
    # the units of M6 round its width by at most one grid step per unit
    assert abs(engine.balance(aspect["4"], aspect["5"], aspect["6"], aspect["7"])) < 0.01
    assert abs(prediction.nodes["stage1"] - prediction.nodes["mirror"]) < 0.1


def test_balance_branch_puts_m3_at_m6s_current_density(typical_tables, tmp_path):
    # M6 at gm/ID 12 /V and the mirror's W/L from the balance, on the default spec
    conditions = spec.read(SPEC)
    typical = sizing.EngineCorner(TT, conditions, typical_tables, tmp_path)
    worst = sizing.EngineCorner(sizing.worst_corner(conditions), conditions, typical_tables, tmp_path)
    log = sizing.Log()
    sized, _ = sizing.design(sizing.Choice(m6_gm_id=12.0), sizing.limits(conditions), typical.conditions,
                             typical.nmos, typical.pmos, engine.kit_mismatch(), typical.measured, worst.measured, log)

    # I/(W/L) of M3 is (k5 Iref / 2) L3 / W3 and of M6 k7 Iref L6 / W6, equal but for the widths' rounding to units
    iref = 10e-6
    mirror, m6 = sized.mirror, sized.m6
    density3 = sized.k5 * iref / 2 * mirror.l_um / (mirror.unit_w_um * mirror.units)
    density6 = sized.k7 * iref * m6.l_um / (m6.unit_w_um * m6.units)
    assert density3 == pytest.approx(density6, rel=0.01)

    # M6 at the table's id/W for 12 /V, and the mirror looked up at M6's density at its own length
    assert density6 / (m6.l_um * 1e-6) == pytest.approx(
        typical.nmos.at_gm_id(m6.l_um * 1e-6, 12.0, conditions.bench["common_mode"]).id_w, rel=0.01)
    mirror_point = typical.nmos.at_density(mirror.l_um * 1e-6, density6 / (mirror.l_um * 1e-6), sizing.SIZING_VDS)
    line = next(line for line in log.steps if line.startswith("M3, M4 from the balance: "))
    assert float(re.search(r"gm/ID ([\d.]+) /V", line).group(1)) == pytest.approx(mirror_point.gm_id, abs=0.02)


def test_log_names_every_step(sized):
    text = "\n".join(sized.log.steps)
    for words in ("Cc = 0.5 CL", "omega_u = 2 pi", "I5 >=", "pair gm/ID", "M1, M2:", "M3, M4:", "p2 = 2 omega_u",
                  "balance", "Rc = (1/gmII)", "for the resistor's low corner", "supply current",
                  "predicted at ss_hot_low_rc_low (ss, 125 C, 3 V, Cc and Rc low):"):
        assert words in text


def test_first_choice_meets_the_default_spec(sized):
    # the default spec's hand sizing is the procedure's own first choice, and the log shows every row at tt and
    # the phase margin and unity-gain frequency at the worst corner as well, for the first choice and as drawn
    assert sized.choice == sizing.Choice() and sized.misses == []
    text = "\n".join(sized.log.steps)
    assert "tried" not in text
    for name in ("dc_gain", "unity_gain_frequency", "phase_margin", "slew_rise", "slew_fall", "supply_current",
                 "offset (4 sigma)"):
        count = 4 if name in ("unity_gain_frequency", "phase_margin") else 2
        assert sum(line.strip().startswith(name) and line.endswith("met") for line in sized.log.steps) == count


# the worst corner

def test_worst_corner_of_the_spec():
    conditions = dataclasses.replace(spec.read(SPEC), vdd_min=2.9, temp_max=125)
    assert sizing.worst_corner(conditions) == corners.Corner("ss_hot_low_rc_low", "ss", 125, 2.9, "low", "low")


def test_corner_margins_are_the_optimizers():
    assert sizing.CORNER_MARGINS == {key: optimize.MARGINS[key] for key in ("ugf", "phase_margin")}


def test_default_spec_judged_at_the_worst_corner(sized):
    # Cc and Rc at their low corner read below their tt values, and the corner's rows hold its own figures
    tt, worst = sized.prediction, sized.worst_prediction
    assert worst.cc < tt.cc and worst.rc < tt.rc
    assert worst.phase_margin_deg < tt.phase_margin_deg - 5
    rows = {row.key: row for row in sizing.corner_rows(spec.read(SPEC), worst, "ss_hot_low_rc_low")}
    assert rows["phase_margin"].predicted == pytest.approx(worst.phase_margin_deg)
    assert rows["phase_margin"].met and rows["ugf"].met
    assert sized.loop_lines()[1].startswith("Predicted at ss_hot_low_rc_low (ss, 125 C, 3 V, Cc and Rc low): "
                                            f"phase margin {worst.phase_margin_deg:.2f} deg")


def test_rc_raised_by_the_resistors_spread_to_its_low_corner(sized):
    # the logged factor is Rc at tt over Rc at the low corner, for one drawn resistor
    line = next(line for line in sized.log.steps if "for the resistor's low corner" in line)
    cancelling, spread, raised = re.search(r"= (\d+) Ohm, times ([\d.]+) for .*, (\d+) Ohm", line).groups()
    assert float(spread) == pytest.approx(sized.prediction.rc / sized.worst_prediction.rc, rel=0.01)
    assert 1.05 < float(spread) < 1.5
    assert float(raised) == pytest.approx(float(cancelling) * float(spread), rel=2e-3)
    assert sized.prediction.rc == pytest.approx(float(raised), rel=0.01)


def test_sizing_without_a_table_at_the_worst_corner(typical_tables, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in typical_tables.glob("*_tt_27C.csv"):
        shutil.copy(path, folder)
    with pytest.raises(engine.EngineError, match="pfet_g5v0d10v5_ss_125C.csv|nfet_g5v0d10v5_ss_125C.csv"):
        sizing.size(spec.read(SPEC), folder, tmp_path / "runs")


def test_sizing_at_a_temperature_without_tables(typical_tables, tmp_path):
    conditions = dataclasses.replace(spec.read(SPEC), temp_max=100)
    with pytest.raises(sizing.SizingError, match="no gm/ID table at 100 C for corner ss_hot_low_rc_low"):
        sizing.size(conditions, typical_tables, tmp_path)


@pytest.fixture(scope="module")
def buffer(typical_tables, tmp_path_factory):
    return sizing.size(spec.read(CASES / "buffer_1p.toml"), typical_tables, tmp_path_factory.mktemp("buffer_runs"))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: no choice of the hand sizing of "
                   "tests/cases/buffer_1p.toml meets the phase margin's target at ss_hot_low_rc_low; the closest "
                   "predicts 64.69 deg against 65 deg (limit 60 deg plus the optimizer's 5 deg)")
def test_buffer_1p_meets_the_phase_margin_at_the_worst_corner(buffer):
    assert buffer.misses == []


def test_buffer_1p_closest_record_misses_only_at_the_worst_corner(buffer):
    assert [(row.key, row.corner) for row in buffer.missed] == [("phase_margin", "ss_hot_low_rc_low")]
    assert buffer.misses[0].startswith("phase_margin: ") and " predicted at ss_hot_low_rc_low, " in buffer.misses[0]


def test_command_fails_on_a_miss_at_the_worst_corner_alone(buffer, tmp_path, capsys, monkeypatch):
    # buffer_1p meets every row at tt, so only the worst corner's row can fail the command
    assert {row.corner for row in buffer.missed} == {"ss_hot_low_rc_low"}
    monkeypatch.setattr(sizing, "size", lambda *arguments: buffer)
    out = tmp_path / "sizing.toml"
    case = CASES / "buffer_1p.toml"
    assert cli.main(["size", str(case), "--hand", "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    header = out.read_text().splitlines()
    assert "# Predicted at tt: phase margin 80.31 deg, unity-gain frequency 52.73 MHz." in header
    assert ("# Predicted at ss_hot_low_rc_low (ss, 125 C, 3 V, Cc and Rc low): phase margin 64.69 deg, unity-gain "
            "frequency 46.85 MHz.") in header
    misses = [line for line in header if line.startswith("# Predicted miss: ")]
    assert misses == [f"# Predicted miss: {buffer.misses[0]}"]
    error = capsys.readouterr().err
    assert "misses 1 of its targets" in error and sizing.HINTS["phase_margin"] in error


def test_worst_corner_phase_margin_against_ngspice(buffer, tmp_path):
    # The engine read 64.69 deg and 46.85 MHz against ngspice's 62.26 deg and 43.65 MHz on this record. With Cc and
    # Rc high instead of low the engine read 78.59 deg, and with them typical 71.62 deg, both outside the bound (both
    # with Rc's pole at 1/(Rc CI), before the series form).
    conditions = spec.read(CASES / "buffer_1p.toml")
    corner = corners.Corner("ss_hot_low_rc_low", "ss", 125, 3.0, res="low", cap="low")
    assert buffer.worst.corner == corner
    measured = predict.ngspice_side(buffer.record, conditions, corner, tmp_path, samples=0, workers=1)
    worst = predict.predicted_figures(buffer.worst_prediction)
    assert worst["phase_margin"] == pytest.approx(measured["loop.pm_deg"], abs=4.0)
    assert worst["ugf"] == pytest.approx(measured["loop.ugf_mhz"], rel=0.12)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: at 150 uA no choice of the hand sizing "
                   "meets every target; the closest draws 130 uA and predicts 74.44 dB of gain at tt against 76 dB and "
                   "64.31 deg of phase margin at ss_hot_low_rc_low against 65 deg, while the optimizer's committed "
                   "record draws 128.4 uA")
def test_supply_limit_below_the_first_choice(typical_tables, tmp_path):
    # the first choice draws 210 uA, so at 150 uA the other choices are tried and one within the target is kept
    conditions = spec.read(SPEC)
    rows = [dict(row, max=150) if row["figure"] == "op.idd_ua" else row for row in conditions.rows]
    result = sizing.size(dataclasses.replace(conditions, rows=rows), typical_tables, tmp_path)
    text = "\n".join(result.log.steps)
    assert "the first choice misses supply_current" in text
    assert result.misses == [] and result.choice != sizing.Choice()
    assert result.prediction.supply_current <= 150e-6 * (1 - sizing.TT_MARGINS["supply_current"][1])


def test_no_choice_meets_a_supply_far_too_low(typical_tables, tmp_path):
    conditions = spec.read(SPEC)
    rows = [dict(row, max=30) if row["figure"] == "op.idd_ua" else row for row in conditions.rows]
    result = sizing.size(dataclasses.replace(conditions, rows=rows), typical_tables, tmp_path)
    assert any(miss.startswith("supply_current: ") for miss in result.misses)
    assert "misses its targets by the least" in "\n".join(result.log.steps)
    advice = "\n".join(result.advice("x.toml"))
    assert "hazsize size x.toml" in advice and sizing.HINTS["supply_current"] in advice


def test_advice_says_what_is_known():
    # the misses say by how much, and the advice claims no more than that the closest choice misses
    missed = (row("phase_margin", 63.2, 60.0, corner="ss_hot_low_rc_low"), row("ugf", 10.5, 10.0))
    result = sizing.Result(record=None, prediction=None, log=sizing.Log(), misses=[item.miss() for item in missed],
                           missed=missed)
    advice = result.advice("tests/cases/x.toml")
    assert advice[0] == ("These misses are the engine's figures for the closest of the hand sizing's own choices "
                         "against its targets, so they do not show that the spec cannot be met, and the optimizer may "
                         "still find a sizing that meets it.")
    assert advice[1] == ("The optimizer takes this record as its first trial and holds every row at every corner by "
                         "simulation: run `hazsize size tests/cases/x.toml`. Where its trials find no feasible sizing, "
                         "run it again with a larger --trials, which extends the same study.")
    assert advice[2:] == [sizing.HINTS["phase_margin"], sizing.HINTS["ugf"]]
    assert "supply current gives" not in "\n".join(advice)
    assert result.misses[1] == "ugf: 10.5 MHz predicted at tt, 5.5 MHz short of the target >= 16 MHz (limit 10 MHz)"


# the spec's rows against the prediction at tt

def row(key, predicted, limit, side="min", corner="tt"):
    return sizing.Row(key, key, predicted, limit, side, corner)


@pytest.mark.parametrize("key, limit, side, target, corner", [
    ("dc_gain", 70.0, "min", 76.0, "tt"),
    ("ugf", 10.0, "min", 16.0, "tt"),
    ("phase_margin", 60.0, "min", 75.0, "tt"),
    ("slew_rise", 5.0, "min", 6.5, "tt"),
    ("supply_current", 200.0, "max", 190.0, "tt"),
    ("offset", 6.0, "max", 6.0, "tt"),
    ("ugf", 10.0, "min", 11.0, "ss_hot_low_rc_low"),
    ("phase_margin", 60.0, "min", 65.0, "ss_hot_low_rc_low"),
])
def test_row_just_past_its_target(key, limit, side, target, corner):
    step = 1e-6 * limit
    inside = target + step if side == "min" else target - step
    outside = target - step if side == "min" else target + step
    assert row(key, inside, limit, side, corner).met and row(key, target, limit, side, corner).met
    assert not row(key, outside, limit, side, corner).met
    assert row(key, inside, limit, side, corner).target == pytest.approx(target)


def test_row_margin_and_miss_text():
    assert row("phase_margin", 63.2, 60.0).margin == "+3.2 deg"
    assert row("supply_current", 230.0, 200.0, "max").margin == "-15%"
    assert row("phase_margin", 63.2, 60.0).miss() == \
        "phase_margin: 63.2 deg predicted at tt, 11.8 deg short of the target >= 75 deg (limit 60 deg)"
    assert row("phase_margin", 63.2, 60.0, corner="ss_hot_low_rc_low").miss() == \
        "phase_margin: 63.2 deg predicted at ss_hot_low_rc_low, 1.8 deg short of the target >= 65 deg (limit 60 deg)"
    assert row("supply_current", 230.0, 200.0, "max").miss() == \
        "supply_current: 230 uA predicted at tt, 40 uA over the target <= 190 uA (limit 200 uA)"


def test_a_row_at_the_worst_corner_has_no_margin_for_a_row_judged_only_at_tt():
    with pytest.raises(KeyError):
        row("dc_gain", 80.0, 70.0, corner="ss_hot_low_rc_low").target


@pytest.mark.parametrize("first, second", [
    ([row("ugf", 15.0, 10.0), row("phase_margin", 70.0, 60.0)], [row("ugf", 12.0, 10.0), row("phase_margin", 75.0, 60.0)]),
    ([row("ugf", 12.0, 10.0), row("phase_margin", 75.0, 60.0)], [row("ugf", 15.0, 10.0), row("phase_margin", 70.0, 60.0)]),
])
def test_ranking_takes_the_largest_shortfall_in_either_order(first, second):
    # 15 MHz falls 0.1 of the limit short, 70 deg falls 5/60; 12 MHz falls 0.4 short
    rank = {tuple(found): sizing.ranking(found) for found in (first, second)}
    closer = min(rank, key=rank.get)
    assert [item.predicted for item in closer] in ([15.0, 70.0], [70.0, 15.0]) or \
        sorted(item.predicted for item in closer) == [15.0, 70.0]
    assert sizing.ranking([row("ugf", 15.0, 10.0), row("phase_margin", 70.0, 60.0)]) == \
        pytest.approx((0.1, 0.1 + 5 / 60))


def test_ranking_ties_on_the_sum_of_shortfalls():
    one = [row("ugf", 15.0, 10.0), row("phase_margin", 75.0, 60.0)]
    two = [row("ugf", 15.0, 10.0), row("phase_margin", 74.0, 60.0)]
    assert sizing.ranking(one) < sizing.ranking(two)
    assert sizing.ranking(two) > sizing.ranking(one)


def test_rows_missing_from_the_prediction_fail():
    with pytest.raises(AttributeError):
        sizing.rows(spec.read(SPEC), None)


# other chips' specs (design review T6 and T7)

CASES = ROOT / "tests" / "cases"


def test_light_load_first_choice_misses_the_phase_margin_and_another_meets_it(typical_tables, tmp_path):
    result = sizing.size(spec.read(CASES / "light_fast.toml"), typical_tables, tmp_path)
    text = "\n".join(result.log.steps)
    first = text.split("the first choice misses")[0]
    assert "phase_margin" in [line.split()[0] for line in first.splitlines() if line.strip().endswith("MISSED")]
    assert result.misses == []
    assert result.prediction.phase_margin_deg >= 60 + sizing.TT_MARGINS["phase_margin"][1]


def test_heavy_load_at_low_power_prints_its_steps_and_keeps_within_the_supply(typical_tables, tmp_path):
    result = sizing.size(spec.read(CASES / "amp_20p.toml"), typical_tables, tmp_path)
    text = "\n".join(result.log.steps)
    assert "first choice: Cc = 0.5 CL" in text and "the first choice misses supply_current" in text
    assert result.misses == []
    assert result.prediction.supply_current <= 90e-6
    assert result.record.cell == "amp_20p"


def test_command_writes_a_generated_record(typical_tables, tmp_path, capsys):
    out = tmp_path / "sizing.toml"
    arguments = ["size", str(SPEC), "--hand", "--out", str(out), "--tables", str(typical_tables),
                 "--runs", str(tmp_path / "runs")]
    assert cli.main(arguments) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"# Generated by `hazsize size {SPEC} --hand` from {SPEC}; do not edit, size again."
    assert lines[3].startswith("# Predicted at tt: phase margin ")
    assert lines[4].startswith("# Predicted at ss_hot_low_rc_low (ss, 125 C, 3 V, Cc and Rc low): phase margin ")
    written = record.read(out)
    assert set(written.predicted) == set(record.PREDICTED)
    assert "supply current" in capsys.readouterr().out


def test_optimizer_needs_a_trial(tmp_path, capsys):
    assert cli.main(["size", str(SPEC), "--trials", "0", "--out", str(tmp_path / "sizing.toml")]) == 1
    assert "a study needs 1 trial or more" in capsys.readouterr().err
    assert not (tmp_path / "sizing.toml").exists()


def test_command_writes_the_closest_record_and_fails_when_a_target_is_missed(typical_tables, tmp_path, capsys):
    # the default spec with a supply limit of 30 uA, which no choice meets
    limits = (ROOT / "signoff" / "miller_opamp.limits.toml").read_text()
    assert limits.count("max = 250\n") == 1
    (tmp_path / "low.limits.toml").write_text(limits.replace("max = 250\n", "max = 30\n"))
    case = tmp_path / "miller_opamp.toml"
    case.write_text(SPEC.read_text().replace('limits = "../signoff/miller_opamp.limits.toml"',
                                             'limits = "low.limits.toml"'))
    out = tmp_path / "sizing.toml"
    arguments = ["size", str(case), "--hand", "--out", str(out), "--tables", str(typical_tables),
                 "--runs", str(tmp_path / "runs")]
    assert cli.main(arguments) == 1
    misses = [line for line in out.read_text().splitlines() if line.startswith("# Predicted miss: ")]
    assert any(line.startswith("# Predicted miss: supply_current: ") for line in misses)
    error = capsys.readouterr().err
    assert f"misses {len(misses)} of its targets and wrote the closest record" in error
    assert f"hazsize size {case}" in error and sizing.HINTS["supply_current"] in error
    assert record.read(out).cell == "miller_opamp"
