import math
import tomllib
from functools import cache
from pathlib import Path

import pytest

from hazsize import benches, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "miller_opamp.toml"
HEADER = (".param vdd=3.3", ".temp 27")
FIGURES = {
    "op": ("idd_ua", "vos_mv"),
    "loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
    "slew": ("rise_v_per_us", "fall_v_per_us"),
}
STANDINS = ("nominal", "margin45", "unequal_slew")
# 2% of the gain itself, as 2% of a figure in dB would pass a gain 1.6 dB off
GAIN_DB = 20 * math.log10(1.02)
ALL_FIGURES = [f"{bench}.{name}" for bench, names in FIGURES.items() for name in names]


def closed_form(parameters, bench):
    load, iref, vcm = bench["load"], bench["reference_current"], bench["common_mode"]
    # the input resistor loads the output in unity feedback
    resistance = parameters["rout"] * parameters["rin"] / (parameters["rout"] + parameters["rin"])
    gain = parameters["gain1"] * parameters["gm2"] * resistance
    p1 = 1 / (resistance * load)
    p2 = 1 / (parameters["r1"] * parameters["c1"])

    # |T| = 1 as a quadratic in w^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - gain**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    # the output resistor returns to vbase, not to the common mode
    vos = (gain * parameters["voffset"] + parameters["vbase"] - vcm) / (1 + gain)

    return {
        "op.idd_ua": (parameters["isupply"] + iref) * 1e6,
        "op.vos_mv": vos * 1e3,
        "loop.dc_gain_db": 20 * math.log10(gain),
        "loop.ugf_mhz": w / (2 * math.pi) / 1e6,
        "loop.pm_deg": 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2)),
        "slew.rise_v_per_us": parameters["irise"] / load / 1e6,
        "slew.fall_v_per_us": parameters["ifall"] / load / 1e6,
    }


def expectation(standin):
    return tomllib.loads((CASES / f"standin_{standin}.toml").read_text())


def bench_deck(conditions, bench, standin):
    text = benches.fill(benches.template(bench), benches.conditions(conditions, "miller_opamp"), f"{bench}.sp")
    return ngspice.deck(text, HEADER, (CASES / f"standin_{standin}.sp").read_text())


@pytest.fixture(scope="module")
def conditions():
    return spec.read(SPEC)


@pytest.fixture(scope="module")
def measure(conditions, tmp_path_factory):
    @cache
    def one(standin, bench):
        folder = tmp_path_factory.mktemp(f"{standin}_{bench}")
        return ngspice.run(bench_deck(conditions, bench, standin), folder, FIGURES[bench], bench)

    return one


# stand-ins against their closed form


@pytest.mark.parametrize("standin", STANDINS)
def test_written_figures_are_the_closed_form(standin, conditions):
    case = expectation(standin)
    expected = closed_form(case["parameters"], conditions.bench)
    assert set(case["expected"]) == set(ALL_FIGURES)
    for figure, value in case["expected"].items():
        assert value == pytest.approx(expected[figure], rel=1e-3), figure


@pytest.mark.parametrize("figure", ALL_FIGURES)
@pytest.mark.parametrize("standin", STANDINS)
def test_bench_figure(standin, figure, conditions, measure):
    bench, name = figure.split(".")
    value = measure(standin, bench)[name]
    expected = closed_form(expectation(standin)["parameters"], conditions.bench)[figure]
    if figure == "loop.pm_deg":
        assert value == pytest.approx(expected, abs=1.0)
    elif figure == "loop.dc_gain_db":
        assert value == pytest.approx(expected, abs=GAIN_DB)
    else:
        assert value == pytest.approx(expected, rel=0.02)


def test_rise_and_fall_are_told_apart(measure):
    figures = measure("unequal_slew", "slew")
    assert figures["rise_v_per_us"] > 2 * figures["fall_v_per_us"]


# slew measured past feed-through


def test_slew_reads_the_ramp_after_a_spike(conditions, tmp_path):
    case = expectation("spike")
    figures = ngspice.run(bench_deck(conditions, "slew", "spike"), tmp_path, FIGURES["slew"], "slew")
    for name, value in case["expected"].items():
        assert figures[name] == pytest.approx(value, rel=0.005), name
        assert figures[name] == pytest.approx(case["ramp"][name], rel=0.1), name


def ramp_deck(conditions, rise_time, fall_time):
    text = bench_deck(conditions, "slew", "ramp")
    line = ".param rise_time=200n fall_time=250n"
    assert text.count(line) == 1
    return text.replace(line, f".param rise_time={rise_time} fall_time={fall_time}")


def test_slew_of_a_plain_ramp(conditions, tmp_path):
    figures = ngspice.run(ramp_deck(conditions, "200n", "250n"), tmp_path, FIGURES["slew"], "slew")
    assert figures == pytest.approx({"rise_v_per_us": 5.0, "fall_v_per_us": 4.0}, rel=1e-3)


# The input edge moves 1 V in 1 ns, so an output ramp of 0.99 ns reads 1010 V/us, just past the
# 1000 V/us that the bench takes as the fastest real slope, and one of 1.01 ns reads 990 V/us.
@pytest.mark.parametrize("rise_time, fall_time, edge", [("0.99n", "200n", "rising"), ("200n", "0.99n", "falling")])
def test_slope_faster_than_the_input_edge_is_an_error(rise_time, fall_time, edge, conditions, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=rf"slew\.log:\d+: Error: slew bench: {edge} slope of 10[01]\d"):
        ngspice.run(ramp_deck(conditions, rise_time, fall_time), tmp_path, FIGURES["slew"], "slew")


@pytest.mark.parametrize("rise_time, fall_time", [("1.01n", "200n"), ("200n", "1.01n")])
def test_slope_just_below_the_input_edge_is_read(rise_time, fall_time, conditions, tmp_path):
    figures = ngspice.run(ramp_deck(conditions, rise_time, fall_time), tmp_path, FIGURES["slew"], "slew")
    fast = "rise_v_per_us" if rise_time == "1.01n" else "fall_v_per_us"
    assert figures[fast] == pytest.approx(1 / 1.01e-9 / 1e6, rel=0.01)


def test_stand_in_margins(conditions):
    margins = {standin: closed_form(expectation(standin)["parameters"], conditions.bench)["loop.pm_deg"]
               for standin in STANDINS}
    assert margins["nominal"] == pytest.approx(70, abs=2)
    assert margins["margin45"] == pytest.approx(45, abs=0.5)


# failures that must be reported


def test_missing_figure(conditions, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"op\.log: no value printed for dc_gain_db"):
        ngspice.run(bench_deck(conditions, "op", "nominal"), tmp_path, ("idd_ua", "dc_gain_db"), "op")


def test_unmeasurable_ugf(conditions, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"loop\.log:\d+: Error: measure +ugf_hz"):
        ngspice.run(bench_deck(conditions, "loop", "low_gain"), tmp_path, FIGURES["loop"], "loop")


def test_bench_without_cell(conditions, tmp_path):
    text = benches.fill(benches.template("op"), benches.conditions(conditions, "miller_opamp"), "op.sp")
    with pytest.raises(ngspice.NgspiceError, match=r"op\.log: ngspice exited with 1 \(Error: unknown subckt"):
        ngspice.run(ngspice.deck(text, HEADER, ""), tmp_path, FIGURES["op"], "op")


def control(*lines):
    return ngspice.deck("* control only\nR1 a 0 1k\nV1 a 0 1", (), "\n".join([".control", "op", *lines, ".endc"]))


@pytest.mark.parametrize("printed", ["gain_db = 1.2.3", "gain_db = nan", "gain_db = 12 dB", "gain_db ="])
def test_garbled_value(printed, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"deck\.log:\d+: gain_db has no number"):
        ngspice.run(control(f'echo "{printed}"'), tmp_path, ("gain_db",))


def test_printed_twice(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="gain_db is printed twice"):
        ngspice.run(control('echo "gain_db = 1"', 'echo "gain_db = 2"'), tmp_path, ("gain_db",))


def test_error_from_ngspice(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"deck\.log:\d+: Error"):
        ngspice.run(control("let gain_db = nothing/2", "print gain_db", 'echo "gain_db = 1"'), tmp_path, ("gain_db",))


@pytest.mark.parametrize("printed", ["ERROR: model not found", "  error in line 4"])
def test_error_line_in_any_case(printed, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="(?i)error"):
        ngspice.run(control(f'echo "{printed}"', 'echo "gain_db = 1"'), tmp_path, ("gain_db",))


def test_non_zero_exit(tmp_path):
    text = ngspice.deck("* bad parameter\nR1 a 0 {nothing*2}\nV1 a 0 1", (), ".control\nop\n.endc")
    with pytest.raises(ngspice.NgspiceError, match=r"deck\.log: ngspice exited with 1"):
        ngspice.run(text, tmp_path)


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="cannot be started"):
        ngspice.run(control('echo "gain_db = 1"'), tmp_path / "run", ("gain_db",))


def test_clean_run(tmp_path):
    text = control("let gain_db = v(a)*2", "print gain_db", 'echo "the gain error is small"')
    figures = ngspice.run(text, tmp_path, ("gain_db",))
    assert figures == {"gain_db": 2.0}
    assert (tmp_path / "deck.log").exists()
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"


def test_other_lines_are_not_figures():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nvos_mv = -1.5e-01\n"
    assert ngspice.figures(log) == {"vos_mv": -0.15}


# deck assembly


def test_deck_order():
    text = ngspice.deck("* title\nR1 a 0 1k\n", (".param vdd=3.3", ".temp 27"), ".subckt cell a\n.ends\n")
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".param vdd=3.3", ".temp 27"]
    assert lines[-1] == ".end"
    assert lines.index("R1 a 0 1k") < lines.index(".subckt cell a")


def test_deck_refuses_a_second_end():
    with pytest.raises(ngspice.NgspiceError, match=".end"):
        ngspice.deck("* title\nR1 a 0 1k\n", (), ".subckt cell a\n.ends\n.END\n")


# bench writer


def test_unknown_marker():
    with pytest.raises(benches.BenchError, match="@gain"):
        benches.fill("* title\nR1 a 0 @load\nE1 b 0 a 0 @gain\n", {"load": "1"}, "case.sp")


def element(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


CHANGED = {
    '"5 pF"': '"2.2 pF"',
    '"10 uA"': '"20 uA"',
    '"1.2 V"': '"1.1 V"',
    '"0.4 V"': '"0.3 V"',
    '"1.4 V"': '"1.5 V"',
    '"1 ns"': '"2 ns"',
    "slope_from = 0.2": "slope_from = 0.1",
    "slope_to = 0.8": "slope_to = 0.9",
}


def changed_spec():
    text = SPEC.read_text()
    for old, new in CHANGED.items():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return spec.parse(text, "changed", SPEC.parent)


@pytest.mark.parametrize("which", ["default", "changed"])
def test_written_decks_carry_conditions(which, tmp_path):
    conditions = spec.read(SPEC) if which == "default" else changed_spec()
    bench = conditions.bench
    decks = {path.stem: path.read_text() for path in benches.write(conditions, "miller_opamp", tmp_path)}
    assert set(decks) == set(FIGURES)

    for name, text in decks.items():
        assert "@" not in text
        assert float(element(text, "Cload")[3]) == pytest.approx(bench["load"])
        assert float(element(text, "Iref")[3]) == pytest.approx(bench["reference_current"])
        assert element(text, "Xdut")[-1] == "miller_opamp"
    for name in ("op", "loop"):
        assert float(element(decks[name], "Vcm")[3]) == pytest.approx(bench["common_mode"])
        assert float(element(decks[name], ".nodeset")[1].removeprefix("v(out)=")) == pytest.approx(bench["common_mode"])
    assert float(element(decks["slew"], ".nodeset")[1].removeprefix("v(out)=")) == pytest.approx(bench["step_low"])

    pulse = " ".join(element(decks["slew"], "Vstep")[3:]).removeprefix("pulse(").split()
    low, high, rise, fall = (float(pulse[index]) for index in (0, 1, 3, 4))
    assert (low, high) == pytest.approx((bench["step_low"], bench["step_high"]))
    assert (rise, fall) == pytest.approx((bench["edge"], bench["edge"]))
    assert f"let level_lo = low + {bench['slope_from']:g}*swing" in decks["slew"]
    assert f"let level_hi = low + {bench['slope_to']:g}*swing" in decks["slew"]


def test_changed_spec_differs_from_default():
    default, changed = spec.read(SPEC).bench, changed_spec().bench
    assert all(default[key] != changed[key] for key in default)
