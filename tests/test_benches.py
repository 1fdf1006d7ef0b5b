import math
import re
import tomllib
from functools import cache
from pathlib import Path

import pytest

from hazsize import benches, corners, netlist, ngspice, record, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "miller_opamp.toml"
SIZE_SPECS = {name: ROOT / "specs" / f"{name}.toml" for name in ("miller_opamp_2p", "miller_opamp_10p")}
HEADER = (".param vdd=3.3", ".temp 27")
FIGURES = {
    "op": ("idd_ua", "vos_mv"),
    "loop": ("dc_gain_db", "ugf_mhz", "pm_deg"),
    "slew": ("rise_v_per_us", "fall_v_per_us"),
}
STANDINS = ("nominal", "margin45", "unequal_slew", "slow")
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


# slew bench on stand-ins whose edges are worked out by hand


# The levels are 0.6 V and 1.2 V, with the middle of the band at 0.9 V. A last ramp is read from where the near
# level would sit had the step started at its turn, and must cover a tenth of the band (0.06 V).
RAMPS = {"rise_v_per_us": 5.0, "fall_v_per_us": 4.0}
PRINTED = re.compile(r"(rise_v_per_us|fall_v_per_us) = (\S+)")
REFUSALS = {
    "step": r"the output steps by (\S+) V, under half of the input's (\S+) V",
    "turned": r"the (rising|falling) output passes (\S+) V and turns back to (\S+) V before its last ramp",
    "close": r"the (rising|falling) output's last ramp starts at (\S+) V, too close to (\S+) V",
    "above": r"the (falling) output ends the run at (\S+) V, above (\S+) V",
}


def slew_deck(conditions, standin, **parameters):
    text = bench_deck(conditions, "slew", standin)
    for name, value in parameters.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, name
    return text


def slew_outcome(conditions, folder, standin, **parameters):
    """The figures that the slew bench prints and its refusals, as {(kind, edge): numbers}. A run with a refusal
    must fail on the first."""
    try:
        return ngspice.run(slew_deck(conditions, standin, **parameters), folder, FIGURES["slew"], "slew"), {}
    except ngspice.NgspiceError as error:
        failure = str(error)
    lines = (folder / "slew.log").read_text().splitlines()
    errors = [line for line in lines if line.startswith("Error: slew bench: ")]
    assert errors and failure.endswith(errors[0])

    figures = {match[1]: float(match[2]) for line in lines if (match := PRINTED.fullmatch(line))}
    refusals = {}
    for line in errors:
        kind, match = next((kind, match) for kind, pattern in REFUSALS.items()
                           if (match := re.fullmatch(pattern, line.removeprefix("Error: slew bench: "))))
        if kind == "step":
            refusals[kind, "both"] = tuple(float(number) for number in match.groups())
        else:
            refusals[kind, match[1]] = tuple(float(number) for number in match.groups()[1:])
    return figures, refusals


def same(refusals, expected, tolerance):
    return refusals.keys() == expected.keys() and all(
        refusals[key] == pytest.approx(numbers, abs=tolerance) for key, numbers in expected.items())


def test_stand_in_edges_follow_the_pulse(conditions):
    # the piecewise-linear stand-ins hold these edge times in their own text, and end their falling edges by 10.41 us
    assert benches.STEP_DELAY == pytest.approx(2e-6)
    assert benches.STEP_DELAY + conditions.bench["edge"] + benches.STEP_WIDTH == pytest.approx(10.001e-6)
    assert benches.STEP_DELAY + conditions.bench["edge"] + benches.STEP_WIDTH + benches.STEP_SETTLE > 10.5e-6


def test_slew_of_a_plain_ramp(conditions, tmp_path):
    figures = ngspice.run(slew_deck(conditions, "ramp"), tmp_path, FIGURES["slew"], "slew")
    assert figures == pytest.approx(RAMPS, rel=1e-3)


def test_slew_reads_the_ramp_after_a_spike(conditions, tmp_path):
    figures = ngspice.run(bench_deck(conditions, "slew", "spike"), tmp_path, FIGURES["slew"], "slew")
    assert figures == pytest.approx(expectation("spike")["expected"], rel=0.005)
    assert figures == pytest.approx(RAMPS, rel=0.005)


# The spike of standin_spike.sp with rebounds that stop 0.1 V inside the far level. A measure from the first
# crossing of the near level to the last crossing of the far level read the falling one as 0.6 V / 28.56 ns = 21 V/us.
# Read from the turn, each ramp leaves 0.04 V, for example 1.2 V - (1.1 V + 0.2 x (1.4 V - 1.1 V)), under a tenth of
# the band.
def test_slew_refuses_a_shallow_rebound(conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "rebound")
    assert figures == {}
    assert same(refusals, {("close", "rising"): (1.1, 1.2), ("close", "falling"): (0.7, 0.6)}, 0.002)


# A rebound 0.01 V either side of the middle of the band, on each edge in turn. The spikes pass the far level within
# 2 ns, far sooner than the ramps could, so a turn past the middle is read as feed-through.
@pytest.mark.parametrize("rise_rebound, fall_rebound", [(0.89, 0.89), (0.91, 0.91)])
def test_slew_rebound_at_the_middle_of_the_band(rise_rebound, fall_rebound, conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "rebound", rise_rebound=rise_rebound,
                                     fall_rebound=fall_rebound)
    assert refusals == {}
    assert figures == pytest.approx(RAMPS, rel=1e-3)


# A turn past the middle counts as feed-through when the far level was passed within half the time that the last
# ramp takes over the band: 0.6 V / 5 V/us / 2 = 60 ns rising and 0.6 V / 4 V/us / 2 = 75 ns falling. The spikes
# pass the far level at 8/9 of their time to the top, so 65 ns gives 57.8 ns and 70 ns gives 62.2 ns rising, and
# 82 ns gives 72.9 ns and 87 ns gives 77.3 ns falling.
@pytest.mark.parametrize("rise_spike, fall_spike, read, turned", [
    ("65n", "87n", "rise_v_per_us", {("turned", "falling"): (0.6, 0.8)}),
    ("70n", "82n", "fall_v_per_us", {("turned", "rising"): (1.2, 1.0)}),
])
def test_slew_feed_through_time_at_its_limit(rise_spike, fall_spike, read, turned, conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "rebound", rise_rebound=1.0, fall_rebound=0.8,
                                     rise_spike=rise_spike, fall_spike=fall_spike)
    assert figures == pytest.approx({read: RAMPS[read]}, rel=1e-3)
    assert same(refusals, turned, 0.002)


def test_slew_refuses_ringing_after_the_slew(conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "ringing")
    assert figures == {}
    assert same(refusals, {("turned", "rising"): (1.2, 1.0), ("turned", "falling"): (0.6, 0.8)}, 0.01)


# A stall at 1.075 V rising or 0.725 V falling leaves exactly a tenth of the band to read, for example
# 1.2 V - (1.075 V + 0.2 x (1.4 V - 1.075 V)) = 0.06 V. The stalls at 1.0 V and 0.8 V lie past the middle of the
# band, as amp_7p's falling output at sf_cold_low turns at 0.87 V, and are read.
@pytest.mark.parametrize("rise_stall, fall_stall, read, close", [
    (1.0, 0.8, ("rise_v_per_us", "fall_v_per_us"), {}),
    (1.065, 0.715, ("rise_v_per_us",), {("close", "falling"): (0.715, 0.6)}),
    (1.085, 0.735, ("fall_v_per_us",), {("close", "rising"): (1.085, 1.2)}),
])
def test_slew_stall_in_the_band(rise_stall, fall_stall, read, close, conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "stall", rise_stall=rise_stall, fall_stall=fall_stall)
    assert figures == pytest.approx({name: RAMPS[name] for name in read}, rel=1e-3)
    assert same(refusals, close, 0.002)


# A creep at 0.09 of the speed at the far level is a stall, so the ramp is read after it. One at 0.11 is part of
# the ramp, which then starts at the input edge and is read over the whole band with the creep inside it:
# 0.6 V / ((0.6 V - 0.055 V) / 5 V/us + 100 ns) = 2.871 V/us rising and 0.6 V / (0.556 V / 4 V/us + 100 ns)
# = 2.510 V/us falling.
@pytest.mark.parametrize("rise_creep, fall_creep, expected", [
    (0.45e6, 0.36e6, RAMPS),
    (0.55e6, 0.44e6, {"rise_v_per_us": 2.871, "fall_v_per_us": 2.510}),
])
def test_slew_creep_at_a_tenth_of_the_speed(rise_creep, fall_creep, expected, conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "stall", rise_stall=0.9, fall_stall=0.9,
                                     rise_creep=rise_creep, fall_creep=fall_creep)
    assert (figures, refusals) == (pytest.approx(expected, rel=1e-3), {})


# The turn lies outside the band, 0.3 V rising and 1.5 V falling, so the read starts at the near level itself and
# not at 0.3 V + 0.2 x 1.1 V = 0.52 V or 1.5 V - 0.2 x 1.1 V = 1.28 V, on the half-speed ramp.
def test_slew_turn_past_the_settled_level(conditions, tmp_path):
    figures = ngspice.run(slew_deck(conditions, "undershoot"), tmp_path, FIGURES["slew"], "slew")
    assert figures == pytest.approx(RAMPS, rel=1e-3)


def test_slew_without_a_turn_is_an_error(conditions, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"slew\.log:\d+: Error: measure +rise_turn "):
        ngspice.run(slew_deck(conditions, "moving"), tmp_path, FIGURES["slew"], "slew")


# Levels at 10% and 70% (0.5 V and 1.1 V) set the start of each edge's read from its own level: 10% of the way
# from the turn on a rising edge, 30% on a falling one. A stall at 0.95 V leaves 1.1 V - (0.95 V + 0.1 x 0.45 V)
# = 0.105 V to read, and one at 0.61 V leaves 0.61 V - 0.3 x 0.21 V - 0.5 V = 0.047 V, under a tenth of the band.
def test_slew_stall_with_unequal_levels(tmp_path):
    text = SPEC.read_text()
    for old, new in {"slope_from = 0.2": "slope_from = 0.1", "slope_to = 0.8": "slope_to = 0.7"}.items():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    conditions = spec.parse(text, "unequal levels", SPEC.parent)
    figures, refusals = slew_outcome(conditions, tmp_path, "stall", rise_stall=0.95, fall_stall=0.61)
    assert figures == pytest.approx({"rise_v_per_us": 5.0}, rel=1e-3)
    assert same(refusals, {("close", "falling"): (0.61, 0.5)}, 0.002)


# a step of 0.49 V is refused and one of 0.51 V is read on its own levels
@pytest.mark.parametrize("top, refused", [(0.89, True), (0.91, False)])
def test_slew_output_step_under_half_the_input(top, refused, conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "short_step", top=top)
    if refused:
        assert figures == {}
        assert same(refusals, {("step", "both"): (0.49, 1.0)}, 0.001)
    else:
        assert (figures, refusals) == (pytest.approx(RAMPS, rel=1e-3), {})


# The falling edge of 0.3 V/us passes 0.6 V 2.67 us after the input's edge, so it needs most of the 4 us that the
# run goes on for, and a step later than the windows would end the run above 0.6 V. At 0.19 V/us the output is
# still at 1.402 V - 0.76 V = 0.642 V when the run ends, and at 0.21 V/us it passes 0.6 V after 3.8 us.
@pytest.mark.parametrize("fall_current, fall_v_per_us", [(1.5e-6, 0.3), (1.05e-6, 0.21), (0.95e-6, None)])
def test_slew_slow_fall_in_its_window(fall_current, fall_v_per_us, conditions, tmp_path):
    figures, refusals = slew_outcome(conditions, tmp_path, "slow", ifall=fall_current)
    if fall_v_per_us:
        assert (figures, refusals) == (pytest.approx({"rise_v_per_us": 0.3, "fall_v_per_us": fall_v_per_us}, rel=0.01),
                                       {})
    else:
        assert figures == pytest.approx({"rise_v_per_us": 0.3}, rel=0.01)
        assert same(refusals, {("above", "falling"): (0.642, 0.602)}, 0.002)


# The input edge moves 1 V in 1 ns, so an output ramp of 0.99 ns reads 1010 V/us, just past the
# 1000 V/us that the bench takes as the fastest real slope, and one of 1.01 ns reads 990 V/us.
@pytest.mark.parametrize("rise_time, fall_time, edge", [("0.99n", "200n", "rising"), ("200n", "0.99n", "falling")])
def test_slope_faster_than_the_input_edge_is_an_error(rise_time, fall_time, edge, conditions, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=rf"slew\.log:\d+: Error: slew bench: {edge} slope of 10[01]\d"):
        ngspice.run(slew_deck(conditions, "ramp", rise_time=rise_time, fall_time=fall_time), tmp_path,
                    FIGURES["slew"], "slew")


@pytest.mark.parametrize("rise_time, fall_time", [("1.01n", "200n"), ("200n", "1.01n")])
def test_slope_just_below_the_input_edge_is_read(rise_time, fall_time, conditions, tmp_path):
    figures = ngspice.run(slew_deck(conditions, "ramp", rise_time=rise_time, fall_time=fall_time), tmp_path,
                          FIGURES["slew"], "slew")
    fast = "rise_v_per_us" if rise_time == "1.01n" else "fall_v_per_us"
    assert figures[fast] == pytest.approx(1 / 1.01e-9 / 1e6, rel=0.01)


# A record's slew deck at 5 ns and at 0.5 ns. buffer_1p's falling output crosses the band in about 10 ns at
# ss_hot_low, so the bench sees it at two or three points and the two steps part.
@pytest.mark.parametrize("name, corner_name", [
    ("miller_opamp", "tt"),
    pytest.param("buffer_1p", "ss_hot_low", marks=pytest.mark.xfail(
        strict=True, reason="the 5 ns step reads buffer_1p's falling edge at ss_hot_low 6% under a 0.5 ns step "
                            "(48.8 against 51.9 V/us), since its band passes in about 10 ns")),
    pytest.param("miller_opamp_2p", "sf_cold_low", marks=pytest.mark.xfail(
        strict=True, reason="the 5 ns step reads the 2 pF size's falling edge at sf_cold_low 0.9% under a 0.5 ns "
                            "step on the schematic (27.95 against 28.21 V/us), and 3.4% under on the extracted "
                            "netlist (24.34 against 25.20 V/us), where the output dips past the far level through "
                            "Cc and rebounds before it slews")),
])
def test_slew_print_step_against_a_fine_one(name, corner_name, tmp_path):
    source = SPEC if name == "miller_opamp" else SIZE_SPECS.get(name, CASES / f"{name}.toml")
    conditions = spec.read(source)
    sizing = record.read(ROOT / "designs" / name / "sizing.toml")
    header = corners.header(corners.find(corners.of_spec(conditions), corner_name))
    text = benches.fill(benches.template("slew"), benches.conditions(conditions, sizing.cell), "slew.sp")
    assert text.count("tran 5n ") == 1
    found = {}
    for step in ("5n", "0.5n"):
        deck = ngspice.deck(text.replace("tran 5n ", f"tran {step} "), header, netlist.subcircuit(sizing, "test"))
        found[step] = ngspice.run(deck, tmp_path / step, FIGURES["slew"], "slew")
    assert found["5n"] == pytest.approx(found["0.5n"], rel=0.002)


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
    assert set(decks) == set(benches.NAMES)

    for name, text in decks.items():
        assert "@" not in text
        assert float(element(text, "Cload")[3]) == pytest.approx(bench["load"])
        assert float(element(text, "Iref")[3]) == pytest.approx(bench["reference_current"])
        assert element(text, "Xdut")[-1] == "miller_opamp"
    for name in ("op", "loop", "cmrr", "psrr", "noise"):
        source = element(decks[name], "Vcm")
        level = source[4] if source[3] == "dc" else source[3]
        assert float(level) == pytest.approx(bench["common_mode"]), name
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


# the sizes' benches read the load and the reference current from the corner's parameters

@pytest.mark.parametrize("name", SIZE_SPECS)
def test_size_benches_take_the_corner_params(name):
    values = benches.conditions(spec.read(SIZE_SPECS[name]), name)
    assert values["load"] == "{cload}" and values["iref"] == "{iref}"
    for bench in benches.NAMES:
        text = benches.fill(benches.template(bench), values, f"{bench}.sp")
        assert f"Cload out vss {{cload}}" in text and "Iref ibias vss {iref}" in text


def test_default_benches_keep_the_spec_values(conditions):
    values = benches.conditions(conditions, "miller_opamp")
    assert values["load"] == "5e-12" and values["iref"] == "1e-05"


@pytest.mark.parametrize("cload, iref", [(10e-12, 5e-6), (2e-12, 10e-6)])
def test_size_bench_figures_follow_the_corner_params(cload, iref, tmp_path):
    """The nominal stand-in on the 10 pF size's decks, with the corner's parameters set once as the limits give them
    and once as the 2 pF size's: the supply current and the slew follow the parameters, in the closed form."""
    conditions = spec.read(SIZE_SPECS["miller_opamp_10p"])
    header = (*HEADER, f".param cload={cload:g}", f".param iref={iref:g}")
    parameters = expectation("nominal")["parameters"]
    expected = closed_form(parameters, {**conditions.bench, "load": cload, "reference_current": iref})
    for bench in ("op", "slew"):
        text = benches.fill(benches.template(bench), benches.conditions(conditions, "miller_opamp"), f"{bench}.sp")
        deck = ngspice.deck(text, header, (CASES / "standin_nominal.sp").read_text())
        figures = ngspice.run(deck, tmp_path / bench, FIGURES[bench], bench)
        for name in FIGURES[bench]:
            figure = f"{bench}.{name}"
            if figure != "op.vos_mv":
                assert figures[name] == pytest.approx(expected[figure], rel=0.02), figure
