import dataclasses
import math
from pathlib import Path

import pytest

from hazsize import corners, engine, passives, predict, record, spec

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "miller_opamp" / "sizing.toml"
SPEC = ROOT / "specs" / "miller_opamp.toml"

# measured figures of a buffer, and the engine's figures that match them exactly
MEASURED = {"loop.dc_gain_db": 86.1, "loop.ugf_mhz": 21.9, "loop.pm_deg": 86.0, "slew.rise_v_per_us": 14.0,
            "slew.fall_v_per_us": 14.3, "op.idd_ua": 203.5, "op.vos_mv.sigma": 1.5}
SOURCES = {name: source for name, _, source, _ in predict.ROWS}
EXACT = {name: MEASURED[source] for name, source in SOURCES.items()}
RELATIVE = {"ugf": 0.25, "slew_rise": 0.25, "slew_fall": 0.25, "supply_current": 0.10, "offset_sigma": 0.35}


def missed(predicted):
    return {row.name for row in predict.compare(predicted, MEASURED) if not row.met}


def test_exact_figures_meet_every_bound():
    assert missed(EXACT) == set()


@pytest.mark.parametrize("name, bound", RELATIVE.items())
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("past, met", [(-0.001, True), (0.001, False)])
def test_relative_bounds(name, bound, sense, past, met):
    predicted = dict(EXACT, **{name: EXACT[name] * (1 + sense * (bound + past))})
    assert missed(predicted) == (set() if met else {name})


@pytest.mark.parametrize("name", RELATIVE)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_relative_bounds_catch_a_factor_of_two(name, factor):
    assert missed(dict(EXACT, **{name: EXACT[name] * factor})) == {name}


def test_swapped_pelgrom_arguments_miss_the_offset_bound():
    # the committed record at tt: 1.345 mV from the engine, 0.68 mV with two arguments of the Pelgrom call
    # swapped (design review T4), and 1.30 mV over 30 samples
    measured = dict(MEASURED, **{"op.vos_mv.sigma": 1.30})
    for sigma, met in ((1.345, True), (0.68, False)):
        rows = {row.name: row for row in predict.compare(dict(EXACT, offset_sigma=sigma), measured)}
        assert rows["offset_sigma"].met == met


@pytest.mark.parametrize("shift, met", [(7.9, True), (8.1, False), (-7.9, True), (-8.1, False)])
def test_phase_margin_bound(shift, met):
    predicted = dict(EXACT, phase_margin=EXACT["phase_margin"] + shift)
    assert missed(predicted) == (set() if met else {"phase_margin"})


def test_phase_margin_halved_and_doubled():
    assert missed(dict(EXACT, phase_margin=EXACT["phase_margin"] / 2)) == {"phase_margin"}
    assert missed(dict(EXACT, phase_margin=EXACT["phase_margin"] * 2)) == {"phase_margin"}


@pytest.mark.parametrize("shift, met", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_dc_gain_bound(shift, met):
    predicted = dict(EXACT, dc_gain=EXACT["dc_gain"] + shift)
    assert missed(predicted) == (set() if met else {"dc_gain"})


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_dc_gain_off_by_a_factor_of_two(factor):
    # 6.02 dB either way
    assert missed(dict(EXACT, dc_gain=EXACT["dc_gain"] + 20 * math.log10(factor))) == {"dc_gain"}


def hand_point(swap=False):
    """The engine's hand point of tests/test_engine.py, with the two stages' devices exchanged if asked."""
    def point(gm, gds, current):
        return engine.OperatingPoint(id=current, vgs=1.0, vth=0.7, gm=gm, gds=gds, vdsat=0.2)

    m1 = point(0.25e-3, 0.5e-6, 20e-6)
    m6 = point(1.5e-3, 5e-6, 150e-6)
    if swap:
        m1, m6 = m6, m1
    amp = engine.TwoStage(m1, m1, point(0.15e-3, 0.5e-6, 20e-6), point(0.15e-3, 0.5e-6, 20e-6),
                          point(0.4e-3, 0.4e-6, 40e-6), m6, point(0.8e-3, 5e-6, 150e-6),
                          cc=2.5e-12, rc=2.2e3, c_i=0.2e-12, c_ii=5.5e-12, c_mirror=0.15e-12)
    return engine.evaluate(amp)


def test_stages_exchanged_fail_the_check():
    right, swapped = hand_point(), hand_point(swap=True)
    measured = dict(MEASURED, **{"loop.ugf_mhz": right.omega_c / (2 * math.pi) / 1e6,
                                 "loop.pm_deg": math.degrees(right.phase_margin)})
    predicted = dict(EXACT, ugf=swapped.omega_c / (2 * math.pi) / 1e6, phase_margin=math.degrees(swapped.phase_margin))
    rows = {row.name: row for row in predict.compare(predicted, measured)}
    assert not rows["ugf"].met
    same = dict(EXACT, ugf=right.omega_c / (2 * math.pi) / 1e6, phase_margin=math.degrees(right.phase_margin))
    assert all(row.met for row in predict.compare(same, measured))


@pytest.mark.parametrize("source", sorted(SOURCES.values()))
def test_missing_measurement(source):
    measured = {key: value for key, value in MEASURED.items() if key != source}
    with pytest.raises(predict.PredictionError, match=f"ngspice gave no {source}"):
        predict.compare(EXACT, measured)


@pytest.mark.parametrize("value", [math.nan, math.inf, "14.0", None, True])
def test_garbled_measurement(value):
    with pytest.raises(predict.PredictionError, match="measured ugf = .* is not a number"):
        predict.compare(EXACT, dict(MEASURED, **{"loop.ugf_mhz": value}))


def test_missing_or_garbled_prediction():
    with pytest.raises(predict.PredictionError, match="the engine gave no slew_fall"):
        predict.compare({key: value for key, value in EXACT.items() if key != "slew_fall"}, MEASURED)
    with pytest.raises(predict.PredictionError, match="predicted dc_gain = nan"):
        predict.compare(dict(EXACT, dc_gain=math.nan), MEASURED)


def test_zero_measurement_has_no_relative_difference():
    with pytest.raises(predict.PredictionError, match="measured slew_rise is zero"):
        predict.compare(EXACT, dict(MEASURED, **{"slew.rise_v_per_us": 0.0}))


def test_table_marks_each_miss():
    text = predict.table(predict.compare(dict(EXACT, ugf=EXACT["ugf"] * 2), MEASURED), "tt")
    lines = [line for line in text.splitlines() if predict.MISSED in line]
    assert len(lines) == 1 and lines[0].startswith("ugf") and "+100.0%" in lines[0]


def test_table_shows_each_bound():
    lines = predict.table(predict.compare(EXACT, MEASURED), "tt").splitlines()[2:]
    ends = {line.split()[0]: line.rstrip()[-6:].strip() for line in lines}
    assert ends == {"dc_gain": "3 dB", "ugf": "25%", "phase_margin": "8 deg", "slew_rise": "25%", "slew_fall": "25%",
                    "supply_current": "10%", "offset_sigma": "35%"}


def test_units_of_the_predicted_figures():
    figures = dataclasses.replace(hand_point(), omega_c=2 * math.pi * 1e6, slew_rate=5e6, slew_rise=5e6,
                                  slew_fall=7e6, gain=1000.0)
    prediction = type("Prediction", (), {"figures": figures, "gain_db": 60.0, "phase_margin_deg": 70.0,
                                         "supply_current": 200e-6, "offset_sigma": 1.2e-3})()
    assert predict.predicted_figures(prediction) == {
        "dc_gain": 60.0, "ugf": pytest.approx(1.0), "phase_margin": 70.0, "slew_rise": 5.0, "slew_fall": 7.0,
        "supply_current": pytest.approx(200.0), "offset_sigma": pytest.approx(1.2)}


# the passives against the kit model's formulas

def test_passives_of_a_record_against_the_kit_formulas(tmp_path):
    sizing = record.read(ROOT / "tests" / "cases" / "sizing_ok.toml")
    table = corners.read(ROOT / "signoff" / "miller_opamp.limits.toml")
    cc, rc = passives.of_record(sizing, corners.find(table, "tt"), tmp_path / "tt")
    # four units of 2 fF/um2 over (15.7 + 0.15) um squared
    assert cc == pytest.approx(4 * 2e-15 * 15.85 ** 2, rel=1e-4)
    # 2 kOhm/sq over (2.5 - 0.0592)/(1.41 - 0.056) squares, and two heads of 188.2/(1.354 + 1.41) Ohm
    assert rc == pytest.approx(2000 * 2.4408 / 1.354 + 2 * 188.2 / 2.764, rel=1e-3)
    # cap high: 2.23 fF/um2 and 0.245 um more on each side
    high, _ = passives.of_record(sizing, corners.find(table, "ss_hot_low"), tmp_path / "high")
    assert high == pytest.approx(4 * 2.23e-15 * 15.945 ** 2, rel=1e-4)


def test_passives_need_whole_units(tmp_path):
    corner = corners.Corner("tt", "tt", 27, 3.3)
    with pytest.raises(passives.PassivesError, match="whole number of at least 1"):
        passives.measure(corner, 10.0, 0, 1.41, 2.5, tmp_path)


# the committed record at tt, which is the check that make prediction and the planted fault run

@pytest.fixture(scope="module")
def committed_at_tt(tmp_path_factory):
    return check_committed("tt", tmp_path_factory.mktemp("predict"))


def check_committed(corner_name, root):
    """The prediction check of the committed record at a corner, on tables swept for that corner alone."""
    from hazsize import tables
    conditions = spec.read(SPEC)
    corner = predict.find_corner(conditions, corner_name)
    tables.sweep(root / "tables", root / "sweep", processes=(corner.process,), temps=(corner.temp,))
    return predict.check(record.read(RECORD), conditions, corner, root / "tables", root / "check")


def test_committed_record_meets_every_bound_at_tt(committed_at_tt):
    _, rows = committed_at_tt
    assert [row.name for row in rows if not row.met] == []


# At ff_cold_high the falling edge of the record of commit ba302b7 was set by the first stage alone, which the engine
# read as the lesser of its two terms until it gave each edge its own (8.27 against 11.34 V/us).
@pytest.mark.parametrize("corner_name", [
    "ss_hot_low",
    "ff_cold_high",
])
def test_committed_record_meets_every_bound_at_other_corners(corner_name, tmp_path):
    _, rows = check_committed(corner_name, tmp_path)
    assert [row.name for row in rows if not row.met] == []


def test_committed_record_against_its_stored_figures(committed_at_tt):
    # the engine against the figures that the optimizer's simulation stored in the record, apart from this run
    prediction, _ = committed_at_tt
    stored = record.read(RECORD)
    predicted = predict.predicted_figures(prediction)
    # the phase margin with the 1/(Rc CI) pole and the mirror's pair (design review R8)
    assert predicted["phase_margin"] == pytest.approx(stored.figures["tt"]["pm_deg"], abs=8)
    assert predicted["offset_sigma"] == pytest.approx(stored.offset["sigma_mv"], rel=0.35)


def test_committed_record_bias_point(committed_at_tt):
    prediction, _ = committed_at_tt
    nodes = prediction.nodes
    assert nodes["out"] == 1.2 and nodes["tail"] > nodes["out"]
    assert 0.3 < nodes["stage1"] < nodes["tail"] and 0.3 < nodes["mirror"] < nodes["tail"]
    sizing = record.read(RECORD)
    assert prediction.supply_current == pytest.approx((1 + sizing.k5 + sizing.k7) * 10e-6)


def test_corner_without_tables(tmp_path):
    conditions = spec.read(SPEC)
    with pytest.raises(predict.PredictionError, match="no gm/ID table for sf at -40 C"):
        predict.engine_side(record.read(RECORD), conditions, predict.find_corner(conditions, "sf_cold_low"),
                            tmp_path, tmp_path)


# the command

def test_command_prints_the_table_and_fails_on_a_miss(monkeypatch, capsys):
    rows = predict.compare(dict(EXACT, ugf=EXACT["ugf"] * 2), MEASURED)
    monkeypatch.setattr(predict, "check", lambda *arguments, **keywords: (None, rows))
    from hazsize import cli
    assert cli.main(["predict", str(SPEC), "--record", str(RECORD), "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert "prediction at tt" in captured.out and "ugf" in captured.out
    assert "hazsize: prediction missed: ugf at tt" in captured.err


def test_command_passes_when_every_bound_holds(monkeypatch, capsys):
    rows = predict.compare(EXACT, MEASURED)
    monkeypatch.setattr(predict, "check", lambda *arguments, **keywords: (None, rows))
    from hazsize import cli
    assert cli.main(["predict", str(SPEC), "--record", str(RECORD), "--corner", "tt", "--corner", "ss_hot_low"]) == 0
    assert capsys.readouterr().out.count("prediction at ") == 2


# the phase margin off by 9 deg and the unity-gain frequency off by a factor of 2, each judged alone
@pytest.mark.parametrize("figure, changes, status", [
    ("ugf", {"phase_margin": EXACT["phase_margin"] + 9}, 0),
    ("ugf", {"ugf": EXACT["ugf"] * 2}, 1),
    ("phase_margin", {"ugf": EXACT["ugf"] * 2}, 0),
    ("phase_margin", {"phase_margin": EXACT["phase_margin"] + 9}, 1),
])
def test_command_holds_only_the_figures_named(figure, changes, status, monkeypatch, capsys):
    rows = predict.compare(dict(EXACT, **changes), MEASURED)
    monkeypatch.setattr(predict, "check", lambda *arguments, **keywords: (None, rows))
    from hazsize import cli
    assert cli.main(["predict", str(SPEC), "--record", str(RECORD), "--figure", figure]) == status
    out = capsys.readouterr().out
    assert out.count("not judged") == len(predict.ROWS) - 1
    assert (f"{figure} " in out) and ("prediction missed" in out) == bool(status)


def test_command_refuses_an_unknown_figure(capsys):
    from hazsize import cli
    with pytest.raises(SystemExit):
        cli.main(["predict", str(SPEC), "--record", str(RECORD), "--figure", "gain"])
    assert "invalid choice: 'gain'" in capsys.readouterr().err


def test_command_names_an_unknown_corner(capsys):
    from hazsize import cli
    assert cli.main(["predict", str(SPEC), "--record", str(RECORD), "--corner", "tt_hot"]) == 1
    assert "no corner named tt_hot" in capsys.readouterr().err


# buffer_1p's record of its default study puts the mirror's pole (33 MHz) below the crossing (50 MHz) and Cc at 2.5
# times CI. With the resistor's pole at 1/(Rc CI) the engine read 75.6 deg at tt against ngspice's 86.9 deg, past the
# 8 deg bound. Rc's pole with CI and Cc in series reads 82.4 deg.
def test_record_with_the_mirror_pole_below_the_crossing(tmp_path):
    from hazsize import tables
    conditions = spec.read(ROOT / "tests" / "cases" / "buffer_1p.toml")
    corner = predict.find_corner(conditions, "tt")
    tables.sweep(tmp_path / "tables", tmp_path / "sweep", processes=("tt",), temps=(27,))
    prediction, rows = predict.check(record.read(ROOT / "tests" / "cases" / "record_buffer_1p_seed7.toml"), conditions,
                                     corner, tmp_path / "tables", tmp_path / "check")
    assert prediction.phase_margin_deg == pytest.approx(82.41, abs=0.05)
    assert [row.name for row in rows if not row.met] == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: on light_fast's record the engine's phase margin at tt is 8.37 deg above "
                          "ngspice's, past the 8 deg bound")
def test_light_fast_record_meets_every_bound_at_tt(tmp_path):
    from hazsize import tables
    conditions = spec.read(ROOT / "tests" / "cases" / "light_fast.toml")
    corner = predict.find_corner(conditions, "tt")
    tables.sweep(tmp_path / "tables", tmp_path / "sweep", processes=("tt",), temps=(27,))
    _, rows = predict.check(record.read(ROOT / "designs" / "light_fast" / "sizing.toml"), conditions, corner,
                            tmp_path / "tables", tmp_path / "check")
    assert [row.name for row in rows if not row.met] == []
