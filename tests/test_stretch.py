import math
from pathlib import Path

import pytest

from hazsize import benches, corners, netlist, ngspice, record, spec, topology

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "miller_opamp.toml"
HEADER = (".param vdd=3.3", ".temp 27")
FIGURES = {"cmrr": ("cmrr_db",), "psrr": ("psrr_vdd_db", "psrr_vss_db"), "noise": ("vn_1khz_nv",)}
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
STANDIN = {"gain1": 100, "gcm": 0.01, "gsup": 0.002, "r1": 1e3, "c1": 1.8e-12, "gm2": 1e-5, "rout": 1e7,
           "rnoise": 50e3}


@pytest.fixture(scope="module")
def conditions():
    return spec.read(SPEC)


def values(conditions, **changed):
    filled = benches.conditions(conditions, "miller_opamp")
    filled.update({key: f"{value:.6g}" for key, value in changed.items()})
    return filled


def run_bench(name, filled, header, cell, folder):
    text = benches.fill(benches.template(name), filled, f"{name}.sp")
    return ngspice.run(ngspice.deck(text, header, cell), folder, FIGURES[name], name)


# the linear stand-in in closed form


def standin_figures(parameters, bench, temp=27.0):
    """cmrr_db, psrr_vdd_db, psrr_vss_db and vn_1khz_nv of tests/cases/standin_stretch.sp on the benches.

    D is the gain from the first stage's input current (times r1) to out, with the load on out. In unity feedback
    with both inputs moved by vcm, out (1 + gain1 D - gcm D / 2) = gcm D vcm. On vdd the supply's term drives the
    first stage. On vss every element of the stand-in moves with vss except the input, which the bench holds to
    ground."""
    gain1, gcm, gsup = parameters["gain1"], parameters["gcm"], parameters["gsup"]
    load = bench["load"]

    def d(frequency):
        s = 2j * math.pi * frequency
        zout = parameters["rout"] / (1 + s * parameters["rout"] * load)
        return parameters["gm2"] * zout / (1 + s * parameters["r1"] * parameters["c1"]), zout

    def loop(value):
        return 1 + gain1 * value - gcm * value / 2

    cm, _ = d(benches.CMRR_FREQUENCY)
    supply, _ = d(benches.PSRR_FREQUENCY)
    noise, zout = d(benches.NOISE_FREQUENCY)

    # noise of rnoise at the input, of r1 over the first stage's gain, and of rout over both stages' gain
    four_kt = 4 * BOLTZMANN * (temp + KELVIN)
    signal = gain1 + gcm / 2
    density = (four_kt * parameters["rnoise"] + four_kt * parameters["r1"] / signal**2
               + four_kt / parameters["rout"] * abs(zout / (noise * signal)) ** 2)
    return {
        "cmrr_db": -20 * math.log10(abs(gcm * cm / loop(cm))),
        "psrr_vdd_db": -20 * math.log10(abs(gsup * supply / loop(supply))),
        "psrr_vss_db": -20 * math.log10(abs((1 - (gcm + gsup) * supply) / loop(supply))),
        "vn_1khz_nv": math.sqrt(density) * 1e9,
    }


def test_standin_noise_is_its_input_resistor(conditions):
    """A hand calculation of one point: 4 k T R of 50 kOhm at 300.15 K is 28.79 nV/rtHz, and the stand-in's other
    resistors add under 0.1% to it."""
    assert math.sqrt(4 * 1.380649e-23 * 300.15 * 50e3) * 1e9 == pytest.approx(28.79, abs=0.01)
    assert standin_figures(STANDIN, conditions.bench)["vn_1khz_nv"] == pytest.approx(28.79, rel=1e-3)


def test_standin_rows_are_told_apart(conditions):
    """The stand-in's three ratios lie 5 dB or more apart, so a bench that swapped two of them fails the next test."""
    figures = standin_figures(STANDIN, conditions.bench)
    ratios = sorted(figures[name] for name in ("cmrr_db", "psrr_vdd_db", "psrr_vss_db"))
    assert min(high - low for low, high in zip(ratios, ratios[1:])) > 5


@pytest.fixture(scope="module")
def standin_measured(conditions, tmp_path_factory):
    cell = (CASES / "standin_stretch.sp").read_text()
    found = {}
    for name in FIGURES:
        found.update(run_bench(name, values(conditions), HEADER, cell, tmp_path_factory.mktemp(name)))
    return found


@pytest.mark.parametrize("figure", ["cmrr_db", "psrr_vdd_db", "psrr_vss_db", "vn_1khz_nv"])
def test_stretch_bench_on_the_standin(figure, conditions, standin_measured):
    expected = standin_figures(STANDIN, conditions.bench)[figure]
    if figure.endswith("_db"):
        assert standin_measured[figure] == pytest.approx(expected, abs=0.05)
    else:
        assert standin_measured[figure] == pytest.approx(expected, rel=0.01)


def test_noise_bench_follows_the_temperature(conditions, tmp_path):
    cell = (CASES / "standin_stretch.sp").read_text()
    hot = run_bench("noise", values(conditions), (".param vdd=3.3", ".temp 125"), cell, tmp_path)
    expected = standin_figures(STANDIN, conditions.bench, temp=125)["vn_1khz_nv"]
    assert hot["vn_1khz_nv"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name", ["cmrr", "psrr"])
def test_no_coupling_is_an_error(name, conditions, tmp_path):
    """A stand-in whose output never moves gives no ratio in dB, and the bench fails rather than print one."""
    cell = (CASES / "standin_stretch.sp").read_text().replace("gcm=0.01 gsup=0.002", "gcm=0 gsup=0")
    with pytest.raises(ngspice.NgspiceError):
        run_bench(name, values(conditions), HEADER, cell, tmp_path)


def test_noise_bench_without_its_source(conditions, tmp_path):
    text = benches.fill(benches.template("noise"), values(conditions), "noise.sp").replace("Vcm inp", "Vin inp")
    cell = (CASES / "standin_stretch.sp").read_text()
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(ngspice.deck(text, HEADER, cell), tmp_path, FIGURES["noise"], "noise")


def test_stretch_templates_need_their_frequencies(conditions):
    filled = values(conditions)
    for name, key in (("cmrr", "cmrr_hz"), ("psrr", "psrr_hz"), ("noise", "noise_hz")):
        without = {other: value for other, value in filled.items() if other != key}
        with pytest.raises(benches.BenchError, match=f"@{key}"):
            benches.fill(benches.template(name), without, f"{name}.sp")


# the committed design at tt on its schematic, against second simulations and a hand calculation


@pytest.fixture(scope="module")
def design_at_tt(conditions):
    sizing = record.read(ROOT / "designs" / "miller_opamp" / "sizing.toml")
    corner = corners.find(corners.of_spec(conditions), "tt")
    return sizing, corner, corners.header(corner), netlist.subcircuit(sizing, "test")


SLOPE_SPAN = 0.1


@pytest.fixture(scope="module")
def slopes(conditions, design_at_tt, tmp_path_factory):
    _, corner, header, cell = design_at_tt
    vcm = conditions.bench["common_mode"]
    half = SLOPE_SPAN / 2
    filled = values(conditions, vcm_low=vcm - half, vcm_high=vcm + half, vdd_low=corner.vdd - half,
                    vdd_high=corner.vdd + half, vss_low=-half, vss_high=half, span=SLOPE_SPAN)
    text = benches.fill((CASES / "op_slopes.sp").read_text(), filled, "op_slopes.sp")
    return ngspice.run(ngspice.deck(text, header, cell), tmp_path_factory.mktemp("slopes"),
                       ("vos_slope", "vdd_slope", "vss_slope"), "op_slopes")


def decibels_of_slope(slope):
    return -20 * math.log10(abs(slope))


def test_cmrr_against_the_offset_slope(conditions, design_at_tt, slopes, tmp_path):
    """In unity feedback the offset moves with the common mode by 1/CMRR - 1/(1 + T), so the op bench's slope
    plus 1/(1 + T), with T from the loop bench, is 1/CMRR. Without the second term the slope reads 13.1 dB high
    here, so the bound of 0.5 dB catches a check that forgot it, a factor of 2 and a bench that moved one input."""
    _, _, header, cell = design_at_tt
    bench = run_bench("cmrr", values(conditions), header, cell, tmp_path / "cmrr")["cmrr_db"]
    loop = ngspice.run(ngspice.deck(benches.fill(benches.template("loop"), values(conditions), "loop.sp"), header,
                                    cell), tmp_path / "loop", ("dc_gain_db",), "loop")["dc_gain_db"]
    second = decibels_of_slope(slopes["vos_slope"] + 1 / (1 + 10 ** (loop / 20)))
    assert bench == pytest.approx(second, abs=0.5)
    assert abs(decibels_of_slope(slopes["vos_slope"]) - bench) > 1.0


@pytest.mark.parametrize("supply", ["vdd", "vss"])
def test_psrr_against_the_supply_slope(supply, conditions, design_at_tt, slopes, tmp_path):
    """The bench read at 0.1 Hz, far below the first pole (near 2 kHz here), against the op bench's output moved by
    the supply. At tt the two supplies' figures lie 4.3 dB apart there, so the bound of 0.5 dB catches a swap."""
    _, _, header, cell = design_at_tt
    low = run_bench("psrr", values(conditions, psrr_hz=0.1), header, cell, tmp_path)
    assert low[f"psrr_{supply}_db"] == pytest.approx(decibels_of_slope(slopes[f"{supply}_slope"]), abs=0.5)
    assert abs(low["psrr_vdd_db"] - low["psrr_vss_db"]) > 1.0


THERMAL_GAMMA = 2 / 3
NOISE_FLOOR_HZ = 1e6
NOISE_BOUND = 0.25


def test_noise_floor_against_the_pair_and_mirror(conditions, design_at_tt, tmp_path):
    """At 1 MHz, far above the flicker corner (near 30 kHz here) and where the first stage still has a gain near
    15, the floor is the pair's and the mirror's channel noise: vn^2 = 2 (4 k T gamma / gm1)(1 + gm3 / gm1) with
    gamma = 2/3, gm1 and gm3 of one side. The bench's 1 kHz figure extrapolated as 1/f adds the flicker tail. The
    kit's thermal noise model reads about 19% above the textbook gamma here, within the bound of 25%, which still
    catches a factor of 2 and a density read in V^2/Hz."""
    sizing, corner, header, cell = design_at_tt
    floor = run_bench("noise", values(conditions, noise_hz=NOISE_FLOOR_HZ), header, cell, tmp_path / "floor")
    at_1khz = run_bench("noise", values(conditions), header, cell, tmp_path / "1khz")
    # ngspice's device parameters are written @m..., which the template keeps
    text = benches.fill((CASES / "op_pair_gm.sp").read_text(), {**values(conditions), "m": "@m"}, "op_pair_gm.sp")
    units = ngspice.run(ngspice.deck(text, header, cell), tmp_path / "gm", ("gm1_unit", "gm3_unit"), "op_pair_gm")
    gm1 = units["gm1_unit"] * topology.units(sizing, "M2").units
    gm3 = units["gm3_unit"] * topology.units(sizing, "M4").units
    thermal = 2 * 4 * BOLTZMANN * (corner.temp + KELVIN) * THERMAL_GAMMA / gm1 * (1 + gm3 / gm1)
    flicker = (at_1khz["vn_1khz_nv"] * 1e-9) ** 2 * benches.NOISE_FREQUENCY / NOISE_FLOOR_HZ
    hand = math.sqrt(thermal + flicker) * 1e9
    assert floor["vn_1khz_nv"] == pytest.approx(hand, rel=NOISE_BOUND)
    assert at_1khz["vn_1khz_nv"] > 3 * floor["vn_1khz_nv"]
