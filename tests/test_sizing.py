import dataclasses
from pathlib import Path

import pytest

from hazsize import cli, corners, engine, kit, record, sizing, spec, tables

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "miller_opamp.toml"
TT = corners.Corner("tt", "tt", 27, 3.3)


@pytest.fixture(scope="module")
def typical_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing_tables")
    tables.sweep(folder / "tables", folder / "runs", processes=("tt",), temps=(27,))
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


def test_log_names_every_step(sized):
    text = "\n".join(sized.log.steps)
    for words in ("Cc = 0.5 CL", "omega_u = 2 pi", "I5 >=", "pair gm/ID", "M1, M2:", "M3, M4:", "p2 = 2 omega_u",
                  "balance", "Rc = (1/gmII)", "supply current"):
        assert words in text


def test_first_choice_meets_the_default_spec(sized):
    # the default spec's hand sizing is the procedure's own first choice, and the log shows every row
    assert sized.choice == sizing.Choice() and sized.misses == []
    text = "\n".join(sized.log.steps)
    assert "tried" not in text
    for name in ("dc_gain", "unity_gain_frequency", "phase_margin", "slew_rise", "slew_fall", "supply_current",
                 "offset (4 sigma)"):
        assert sum(line.strip().startswith(name) and line.endswith("met") for line in sized.log.steps) == 2


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: at 150 uA no choice of the hand sizing "
                   "meets every target at tt; the closest draws 140 uA and predicts 74.48 deg against 75 deg, while the "
                   "optimizer's committed record draws 102.5 uA")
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


# the spec's rows against the prediction at tt

def row(key, predicted, limit, side="min"):
    return sizing.Row(key, key, predicted, limit, side)


@pytest.mark.parametrize("key, limit, side, target", [
    ("dc_gain", 70.0, "min", 76.0),
    ("ugf", 10.0, "min", 16.0),
    ("phase_margin", 60.0, "min", 75.0),
    ("slew_rise", 5.0, "min", 6.5),
    ("supply_current", 200.0, "max", 190.0),
    ("offset", 6.0, "max", 6.0),
])
def test_row_just_past_its_target(key, limit, side, target):
    step = 1e-6 * limit
    inside = target + step if side == "min" else target - step
    outside = target - step if side == "min" else target + step
    assert row(key, inside, limit, side).met and row(key, target, limit, side).met
    assert not row(key, outside, limit, side).met
    assert row(key, inside, limit, side).target == pytest.approx(target)


def test_row_margin_and_miss_text():
    assert row("phase_margin", 63.2, 60.0).margin == "+3.2 deg"
    assert row("supply_current", 230.0, 200.0, "max").margin == "-15%"
    assert row("phase_margin", 63.2, 60.0).miss() == \
        "phase_margin: 63.2 deg predicted at tt, target >= 75 deg (limit 60 deg)"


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
    assert f"misses {len(misses)} of its targets at tt" in error
    assert f"hazsize size {case}" in error and sizing.HINTS["supply_current"] in error
    assert record.read(out).cell == "miller_opamp"
