import io
from pathlib import Path

import optuna
import pytest

from hazsize import corners, ngspice, optimize, record, recheck, schematic, spec, tables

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


@pytest.fixture()
def quick_study(monkeypatch, tmp_path_factory):
    monkeypatch.setattr(schematic, "measure", fake_measure)
    monkeypatch.setattr(optimize, "offset_bound", lambda *arguments: 1.0)
    folder = tmp_path_factory.mktemp("quick_tables")
    tables.sweep(folder / "tables", folder / "runs", processes=("tt",), temps=(27,))
    return folder / "tables"


def test_failed_trial_is_infeasible_and_the_study_goes_on(quick_study, tmp_path):
    hand = record.read(HAND)
    every_corner = [corners.Corner("tt", "tt", 27, 3.3), corners.Corner("ss_hot_low", "ss", 125, 3.0, "high", "high")]
    out = io.StringIO()
    params = dict(optimize.start(hand, BOUNDS), k5=3)
    sampler_trials = 12
    best, figures, search = optimize.study(spec.read(SPEC), hand, every_corner, quick_study, tmp_path,
                                           trials=sampler_trials, out=out, first=[params])
    failed = [trial for trial in search.trials if "failure" in trial.user_attrs]
    assert failed and failed[0].number == 0
    assert failed[0].value == optimize.FAILED_CURRENT_UA
    assert failed[0].user_attrs["constraints"] == [optimize.FAILED_VIOLATION] * (len(optimize.MARGINS) + 1)
    assert len(search.trials) == sampler_trials
    lines = out.getvalue().splitlines()
    assert lines[0].startswith("trial 0: failed (") and lines[0].endswith("infeasible")
    assert len(lines) == sampler_trials
    # slew at 2 V/us per unit of k5 must reach 5.5 V/us, so the best current has k5 = 3 excluded and k5 >= 3
    assert best.k5 >= 4 and figures["tt"]["idd_ua"] == (1 + best.k5 + best.k7) * 10.0


def test_no_feasible_trial_is_an_error(quick_study, tmp_path, monkeypatch):
    hand = record.read(HAND)
    monkeypatch.setattr(optimize, "offset_bound", lambda *arguments: 7.0)
    with pytest.raises(optimize.OptimizeError, match="no feasible trial in 3"):
        optimize.study(spec.read(SPEC), hand, [corners.Corner("tt", "tt", 27, 3.3)], quick_study, tmp_path,
                       trials=3, out=io.StringIO())


def test_random_sampler_for_comparison(quick_study, tmp_path):
    hand = record.read(HAND)
    best, _, search = optimize.study(spec.read(SPEC), hand, [corners.Corner("tt", "tt", 27, 3.3)], quick_study,
                                     tmp_path, trials=6, out=io.StringIO(), sampler_name="random")
    assert isinstance(search.sampler, optuna.samplers.RandomSampler) and len(search.trials) == 6
    with pytest.raises(optimize.OptimizeError, match="sampler 'grid' is neither tpe nor random"):
        optimize.study(spec.read(SPEC), hand, [corners.Corner("tt", "tt", 27, 3.3)], quick_study, tmp_path,
                       trials=1, out=io.StringIO(), sampler_name="grid")


def test_corners_without_tt(quick_study, tmp_path):
    with pytest.raises(optimize.OptimizeError, match="must include tt"):
        optimize.study(spec.read(SPEC), record.read(HAND), [corners.Corner("ss", "ss", 125, 3.0)], quick_study,
                       tmp_path, trials=1, out=io.StringIO())


def test_trial_line():
    found = {"dc_gain": 80.0, "ugf": 12.345, "phase_margin": 66.0, "slew_rise": 6.0, "slew_fall": 7.0,
             "supply_current": 123.4}
    assert optimize.line(5, found, 4.5, True, 120.0) == (
        "trial 5: gain 80.0 dB, ugf 12.35 MHz, pm 66.0 deg, rise 6.00, fall 7.00 V/us, idd 123.4 uA, "
        "offset bound 4.50 mV, feasible, best 120.0 uA")
    assert optimize.line(6, found, 6.5, False, None).endswith("offset bound 6.50 mV, infeasible, best none yet")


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

TWO_CORNERS = [corners.Corner("tt", "tt", 27, 3.3), corners.Corner("ss_hot_low", "ss", 125, 3.0, "high", "high")]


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

def test_same_seed_gives_the_same_record_with_one_worker_and_with_four(tmp_path):
    # the heavy-load spec, whose hand sizing is feasible already, so that 8 trials write a record
    tables.sweep(tmp_path / "tables", tmp_path / "sweep", processes=("tt",), temps=(27,))
    conditions = spec.read(ROOT / "tests" / "cases" / "spec_heavy_load.toml")
    every_corner = corners.every(conditions, ROOT / "signoff" / "miller_opamp.toml")
    texts = []
    for workers in (1, 4):
        text, _ = optimize.size(conditions, "tests/cases/spec_heavy_load.toml", every_corner, tmp_path / "tables",
                                tmp_path / f"size_{workers}", trials=8, workers=workers, out=io.StringIO())
        texts.append(text)
    assert texts[0] == texts[1]
    assert "seed 7, 8 trials" in texts[0].splitlines()[0]
    assert len(record.parse(texts[0]).figures) == 6
