import cmath
import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hazsize import amplifier, engine, record
from hazsize.engine import EngineError, OperatingPoint, SquareLaw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UM = 1e-6

# Lecture 11, Example of Two-stage op-amp
LECTURE_NMOS = SquareLaw(kp=160e-6, vt=0.7, va=10)
LECTURE_PMOS = SquareLaw(kp=40e-6, vt=0.8, va=10)
LECTURE_IREF = 90e-6

# The lecture's table lists Q7 and Q8 as 4/0.8, but its own solution (ID5 = ID7 = IREF = 90 uA and
# |VOV| = 0.3 V for Q5 to Q8) holds only at 40/0.8, so both are taken at 40/0.8 here.
LECTURE_SIZES = {
    "M1": (20 * UM, 0.8 * UM),
    "M2": (20 * UM, 0.8 * UM),
    "M3": (5 * UM, 0.8 * UM),
    "M4": (5 * UM, 0.8 * UM),
    "M5": (40 * UM, 0.8 * UM),
    "M6": (10 * UM, 0.8 * UM),
    "M7": (40 * UM, 0.8 * UM),
    "M8": (40 * UM, 0.8 * UM),
}

# the lecture's answers: ID (uA), |VOV| (V), |VGS| (V), gm (mA/V), ro (kOhm)
LECTURE_ANSWERS = {
    "M1": (45, 0.3, 1.1, 0.3, 222),
    "M2": (45, 0.3, 1.1, 0.3, 222),
    "M3": (45, 0.3, 1.0, 0.3, 222),
    "M4": (45, 0.3, 1.0, 0.3, 222),
    "M5": (90, 0.3, 1.1, 0.6, 111),
    "M6": (90, 0.3, 1.0, 0.6, 111),
    "M7": (90, 0.3, 1.1, 0.6, 111),
    "M8": (90, 0.3, 1.1, 0.6, 111),
}


def lecture_points():
    return engine.bias_point(LECTURE_SIZES, LECTURE_IREF, LECTURE_NMOS, LECTURE_PMOS)


@pytest.mark.parametrize("name", sorted(LECTURE_ANSWERS))
def test_lecture_device(name):
    point = lecture_points()[name]
    current, vov, vgs, gm, ro = LECTURE_ANSWERS[name]
    assert point.id == pytest.approx(current * 1e-6, rel=1e-9)
    assert point.vov == pytest.approx(vov, rel=1e-9)
    assert point.vgs == pytest.approx(vgs, rel=1e-9)
    assert point.gm == pytest.approx(gm * 1e-3, rel=1e-9)
    # the lecture gives ro to three digits (222.2 and 111.1 kOhm)
    assert point.ro == pytest.approx(ro * 1e3, rel=2e-3)


def test_lecture_gain():
    points = lecture_points()
    a1 = engine.first_stage_gain(points["M1"].gm, points["M2"].gds, points["M4"].gds)
    a2 = engine.second_stage_gain(points["M6"].gm, points["M6"].gds, points["M7"].gds)
    assert a1 == pytest.approx(-33.3, rel=5e-3)
    assert a2 == pytest.approx(-33.3, rel=5e-3)

    # The lecture rounds each stage to 33.3 before multiplying (review R11), hence 0.5% and 0.1 dB.
    assert a1 * a2 == pytest.approx(1109, rel=5e-3)
    assert engine.decibels(a1 * a2) == pytest.approx(61, abs=0.1)


def test_lecture_ranges():
    points = lecture_points()
    low, high = engine.input_range(2.5, -2.5, points["M5"].vov, points["M1"].vgs, points["M3"].vgs, points["M1"].vth)
    assert (low, high) == (pytest.approx(-2.3), pytest.approx(1.1))
    low, high = engine.output_range(2.5, -2.5, points["M6"].vov, points["M7"].vov)
    assert (low, high) == (pytest.approx(-2.2), pytest.approx(2.2))


def test_lecture_table_sizes_of_q7_q8_contradict_its_solution():
    # at 4/0.8, 90 uA needs 0.95 V of overdrive, and Q5 would carry ten times IREF
    assert LECTURE_PMOS.overdrive(4 * UM, 0.8 * UM, 90e-6) == pytest.approx(0.9487, rel=1e-3)
    currents = engine.branch_currents(LECTURE_IREF, 40 / 0.8, 4 / 0.8, 4 / 0.8)
    assert currents["M5"] == pytest.approx(900e-6)


def test_lecture_is_balanced():
    aspect = {name: w / l for name, (w, l) in LECTURE_SIZES.items()}
    assert engine.balance(aspect["M4"], aspect["M5"], aspect["M6"], aspect["M7"]) == pytest.approx(0, abs=1e-12)


def test_square_law_lambda_and_current():
    device = SquareLaw(kp=100e-6, vt=0.7, lam=0.05)
    assert device.va == pytest.approx(20)
    # 50 uA/V2 x 10 x 0.04 V2
    assert device.current(10 * UM, 1 * UM, 0.2) == pytest.approx(20e-6)
    assert device.overdrive(10 * UM, 1 * UM, 20e-6) == pytest.approx(0.2)


@pytest.mark.parametrize(
    "arguments, words",
    [
        ({"kp": 100e-6, "vt": 0.7}, "exactly one"),
        ({"kp": 100e-6, "vt": 0.7, "va": 10, "lam": 0.1}, "exactly one"),
        ({"kp": -100e-6, "vt": 0.7, "va": 10}, "mu Cox"),
        ({"kp": 100e-6, "vt": float("nan"), "va": 10}, "Vt is NaN"),
        ({"kp": 100e-6, "vt": 0.7, "lam": 0}, "lambda is zero"),
    ],
)
def test_square_law_refuses(arguments, words):
    with pytest.raises(EngineError, match=words):
        SquareLaw(**arguments)


# A hand point near the committed amplifier at tt. gmII is six times gmI, so a swapped stage or a
# factor of 2 moves every figure below well past its tolerance.
GM1, GM3, GM6 = 0.25e-3, 0.15e-3, 1.5e-3
GDS2 = GDS4 = 0.5e-6
GDS5 = 0.4e-6
GDS6 = GDS7 = 5e-6
I5, I6 = 40e-6, 150e-6
CC, RC, CI, CII, CM = 2.5e-12, 2.2e3, 0.2e-12, 5.5e-12, 0.15e-12


def device(current=0.0, gm=0.0, gds=0.0):
    return OperatingPoint(id=current, vgs=1.0, vth=0.8, gm=gm, gds=gds, vdsat=0.2)


def hand_amplifier(rc=RC):
    return engine.TwoStage(
        m1=device(I5 / 2, GM1, GDS2),
        m2=device(I5 / 2, GM1, GDS2),
        m3=device(I5 / 2, GM3, GDS4),
        m4=device(I5 / 2, GM3, GDS4),
        m5=device(I5, 0.3e-3, GDS5),
        m6=device(I6, GM6, GDS6),
        m7=device(I6, 1.2e-3, GDS7),
        cc=CC,
        rc=rc,
        c_i=CI,
        c_ii=CII,
        c_mirror=CM,
    )


def test_stage_gains():
    # 0.25 mS / 1 uS and 1.5 mS / 10 uS
    assert engine.first_stage_gain(GM1, GDS2, GDS4) == pytest.approx(-250, rel=1e-9)
    assert engine.second_stage_gain(GM6, GDS6, GDS7) == pytest.approx(-150, rel=1e-9)


def test_first_pole():
    # 1 uS x 10 uS / (1.5 mS x 2.5 pF)
    assert engine.first_pole(1e-6, 10e-6, GM6, CC) == pytest.approx(2666.67, rel=1e-5)


def test_second_pole():
    # 1.5 mS x 2.5 pF / (0.5 + 13.75 + 1.1) pF2
    assert engine.second_pole(GM6, CC, CI, CII) == pytest.approx(2.44300e8, rel=1e-5)


def test_zero_sense():
    # Rc above 1/gmII: 1 / (2.5 pF x (666.7 - 2200) Ohm), in the left half-plane
    assert engine.zero(GM6, CC, RC) == pytest.approx(-2.60870e8, rel=1e-5)
    # no Rc: gmII/Cc, in the right half-plane
    assert engine.zero(GM6, CC, 0) == pytest.approx(6e8, rel=1e-9)
    assert engine.zero(GM6, CC, engine.nulling_resistor(GM6)) == math.inf


def test_unity_gain_frequency():
    # 0.25 mS / 2.5 pF; gmII would give 6e8
    assert engine.unity_gain_frequency(GM1, CC) == pytest.approx(1e8, rel=1e-9)


def test_nulling_resistors():
    assert engine.nulling_resistor(GM6) == pytest.approx(666.667, rel=1e-6)
    # (2.5 + 0.2 + 5.5) pF / (1.5 mS x 2.5 pF)
    cancelling = engine.cancelling_resistor(GM6, CC, CI, CII)
    assert cancelling == pytest.approx(2186.667, rel=1e-6)
    # which puts the zero at -gmII/(CI + CII), the approximate p2 of Part 7.C
    assert engine.zero(GM6, CC, cancelling) == pytest.approx(-2.63158e8, rel=1e-5)


def test_resistor_and_mirror_poles():
    # Rc with CI and Cc in series: (0.2 + 2.5) pF / (2.2 kOhm x 0.2 pF x 2.5 pF)
    assert engine.resistor_pole(RC, CI, CC) == pytest.approx(2.45455e9, rel=1e-5)
    # 1/(Rc CI) of Part 7.C is its limit for Cc far above CI
    assert engine.resistor_pole(RC, CI, 1e3 * CC) == pytest.approx(1 / (RC * CI), rel=1e-3)
    assert engine.resistor_pole(0, CI, CC) == math.inf
    assert engine.mirror_pole(GM3, CM) == pytest.approx(1e9, rel=1e-9)


def test_phase_margin():
    # 90 - 22.26 + 20.98 - 2.52 - 5.71 + 2.86 deg
    margin = engine.phase_margin(1e8, 2.44300e8, -2.60870e8, 2.27273e9, 1e9)
    assert math.degrees(margin) == pytest.approx(83.345, abs=0.01)
    # the same zero in the right half-plane takes phase instead: 90 - 22.26 - 9.46 - 5.71 + 2.86
    margin = engine.phase_margin(1e8, 2.44300e8, 6e8, math.inf, 1e9)
    assert math.degrees(margin) == pytest.approx(55.429, abs=0.01)


def loop_gain(omega, omega_u, p2, z, p3, pm):
    """The open-loop gain above p1 as a complex number, for a second way to the crossing."""
    s = 1j * omega
    return (omega_u / s) * (1 - s / z) / ((1 + s / p2) * (1 + s / p3)) * (1 + s / (2 * pm)) / (1 + s / pm)


def newton_crossing(*poles):
    omega = poles[0]
    for _ in range(50):
        value = math.log(abs(loop_gain(omega, *poles)))
        slope = (math.log(abs(loop_gain(omega * 1.0001, *poles))) - value) / math.log(1.0001)
        omega *= math.exp(-value / slope)
    return omega


@pytest.mark.parametrize("poles", [
    (1e8, 2.44300e8, -2.60870e8, 2.27273e9, 1e9),
    # a left half-plane zero near omega_u, as in the committed record at tt, pushes the crossing up by a fifth
    (1.141e8, 2.425e8, -1.3035e8, 7.655e8, 3.212e8),
    # a zero in the right half-plane raises the gain as much, but takes phase
    (1e8, 2.443e8, 1.5e8, math.inf, 1e9),
])
def test_crossing_against_the_complex_gain(poles):
    omega = engine.crossing(*poles)
    assert omega == pytest.approx(newton_crossing(*poles), rel=1e-6)
    assert abs(loop_gain(omega, *poles)) == pytest.approx(1, rel=1e-6)
    margin = 180 + math.degrees(cmath.phase(loop_gain(omega, *poles)))
    assert math.degrees(engine.phase_margin(omega, *poles[1:])) == pytest.approx(margin, abs=1e-6)


def test_crossing_moves_with_the_zero():
    assert engine.crossing(1.141e8, 2.425e8, -1.3035e8, 7.655e8, 3.212e8) / 1.141e8 > 1.15
    lhp = engine.crossing(1e8, 2.443e8, -1.5e8, math.inf, 1e9)
    rhp = engine.crossing(1e8, 2.443e8, 1.5e8, math.inf, 1e9)
    assert lhp == pytest.approx(rhp, rel=1e-9) and lhp / 1e8 > 1.1
    assert engine.phase_margin(lhp, 2.443e8, -1.5e8, math.inf, 1e9) > engine.phase_margin(rhp, 2.443e8, 1.5e8, math.inf, 1e9)


@pytest.mark.parametrize("poles, words", [
    ((1e8, 1e2, math.inf, math.inf, math.inf), "below 1 already at omega_u/100"),
    ((1e8, math.inf, -1e7, math.inf, math.inf), "does not fall through 1"),
    ((1e8, 2e8, 0, math.inf, math.inf), "z is zero"),
    ((0, 2e8, math.inf, math.inf, math.inf), "omega_u is zero"),
    ((1e8, -2e8, math.inf, math.inf, math.inf), "p2 = -200000000.0 is negative"),
])
def test_crossing_errors(poles, words):
    with pytest.raises(EngineError, match=words):
        engine.crossing(*poles)


@pytest.mark.parametrize("i5, i6, rise, fall", [
    # 40 uA / 2.7 pF = 14.81 V/us inside, 80 uA / 7 pF = 11.43 V/us at out: the rise is held by M7
    (40e-6, 80e-6, 80e-6 / 7e-12, 40e-6 / 2.7e-12),
    # 20 uA / 2.7 pF = 7.41 V/us inside, 150 uA / 7 pF = 21.4 V/us at out: both edges by I5
    (20e-6, 150e-6, 20e-6 / 2.7e-12, 20e-6 / 2.7e-12),
])
def test_slew_edges_against_a_hand_calculation(i5, i6, rise, fall):
    # Cc = 2 pF, CI = 0.7 pF, CII = 5 pF
    assert engine.slew_edges(i5, i6, 2e-12, 0.7e-12, 5e-12) == (pytest.approx(rise, rel=1e-9),
                                                                pytest.approx(fall, rel=1e-9))


def test_slew_rate_takes_the_least_term():
    # 40 uA / 2.7 pF against 150 uA / 8 pF
    assert engine.slew_rate(I5, I6, CC, CI, CII) == pytest.approx(14.8148e6, rel=1e-5)
    # 150 uA / 2.7 pF against 40 uA / 8 pF
    assert engine.slew_rate(I6, I5, CC, CI, CII) == pytest.approx(5e6, rel=1e-9)
    # 27 uA / 2.7 pF and 80 uA / 8 pF
    assert engine.slew_rate(27e-6, 80e-6, CC, CI, CII) == pytest.approx(10e6, rel=1e-9)


def test_cmrr():
    # 2 x 0.25 mS x 0.15 mS / (0.4 uS x 1 uS)
    assert engine.cmrr(GM1, GM3, GDS2, GDS4, GDS5) == pytest.approx(187500, rel=1e-9)


def test_evaluate_hand_point():
    figures = engine.evaluate(hand_amplifier())
    assert figures.gain == pytest.approx(37500, rel=1e-6)
    assert figures.p1 == pytest.approx(2666.67, rel=1e-5)
    assert figures.p2 == pytest.approx(2.44300e8, rel=1e-5)
    assert figures.z == pytest.approx(-2.60870e8, rel=1e-5)
    assert figures.omega_u == pytest.approx(1e8, rel=1e-6)
    assert figures.omega_c == pytest.approx(9.86943e7, rel=1e-5)
    assert figures.p3 == pytest.approx(2.45455e9, rel=1e-5)
    assert figures.mirror_pole == pytest.approx(1e9, rel=1e-6)
    # taken at the crossing, where it is 0.08 deg more than at omega_u
    assert math.degrees(figures.phase_margin) == pytest.approx(83.611, abs=0.01)
    assert (figures.slew_internal, figures.slew_output) == (pytest.approx(14.8148e6, rel=1e-5), pytest.approx(18.75e6))
    assert figures.slew_rate == pytest.approx(14.8148e6, rel=1e-5)
    assert (figures.slew_rise, figures.slew_fall) == (pytest.approx(14.8148e6, rel=1e-5), pytest.approx(14.8148e6, rel=1e-5))
    assert figures.cmrr == pytest.approx(187500, rel=1e-6)


def test_omega_u_from_gm_ii_fails_the_hand_point(tmp_path):
    """The planted engine fault, applied to a copy, must fail test_evaluate_hand_point; the unpatched copy passes it."""
    outcomes = {}
    for name, patch in (("clean", None), ("patched", ROOT / "tests/faults/omega_u_uses_gm2.patch")):
        copy = tmp_path / name
        shutil.copytree(ROOT / "src", copy / "src")
        shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
        if patch:
            subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
        run = subprocess.run(
            [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
             "tests/test_engine.py::test_evaluate_hand_point"],
            cwd=copy,
            env={"PYTHONPATH": str(copy / "src"), "PATH": "/usr/bin:/bin"},
            capture_output=True,
            text=True,
        )
        outcomes[name] = (run.returncode, run.stdout.strip().splitlines()[-1])
    assert outcomes["clean"][0] == 0 and "1 passed" in outcomes["clean"][1]
    assert outcomes["patched"][0] == 1 and "1 failed" in outcomes["patched"][1]


@pytest.mark.parametrize(
    "call, words",
    [
        (lambda: engine.unity_gain_frequency(GM1, float("nan")), "Cc is NaN"),
        (lambda: engine.unity_gain_frequency(GM1, -1e-12), "Cc = -1e-12 is negative"),
        (lambda: engine.unity_gain_frequency(GM1, 0), "Cc is zero"),
        (lambda: engine.unity_gain_frequency(0, CC), "gmI is zero"),
        (lambda: engine.unity_gain_frequency("0.25m", CC), "gmI must be a number"),
        (lambda: engine.second_pole(GM6, CC, 0, 0), "Cc CI \\+ Cc CII \\+ CI CII is zero"),
        (lambda: engine.second_pole(GM6, CC, -CI, CII), "CI = .* is negative"),
        (lambda: engine.first_stage_gain(GM1, 0, 0), "gds2 \\+ gds4 is zero"),
        (lambda: engine.second_stage_gain(GM6, GDS6, float("nan")), "gds7 is NaN"),
        (lambda: engine.nulling_resistor(0), "gmII is zero"),
        (lambda: engine.zero(GM6, CC, -1.0), "Rc = -1.0 is negative"),
        (lambda: engine.slew_rate(-I5, I6, CC, CI, CII), "I5 = .* is negative"),
        (lambda: engine.slew_rate(I5, I6, 0, 0, CII), "Cc \\+ CI is zero"),
        (lambda: engine.mirror_pole(GM3, 0), "mirror node capacitance is zero"),
        (lambda: engine.phase_margin(1e8, 2.4e8, 0, 1e9, 1e9), "z is zero"),
        (lambda: engine.phase_margin(1e8, float("nan"), 1e9, 1e9, 1e9), "p2 is NaN"),
        (lambda: engine.cmrr(GM1, GM3, GDS2, GDS4, 0), "gds5 is zero"),
        (lambda: engine.branch_currents(-LECTURE_IREF, 1, 1, 1), "IREF = .* is negative"),
        (lambda: engine.balance(10, 20, 75, 0), "\\(W/L\\)7 is zero"),
        (lambda: engine.pair_sigma(12e-9, 400e-12, 0), "gate area is zero"),
        (lambda: engine.offset_sigma(0.8e-3, 1.2e-3, 0, GM3), "gm1 is zero"),
        (lambda: OperatingPoint(1e-6, 1.0, 0.8, 1e-5, 0, 0.2).ro, "gds is zero"),
    ],
)
def test_bad_input_names_the_quantity(call, words):
    with pytest.raises(EngineError, match=words):
        call()


def test_bias_point_names_a_missing_device():
    sizes = {name: size for name, size in LECTURE_SIZES.items() if name != "M8"}
    with pytest.raises(EngineError, match="no size for M8"):
        engine.bias_point(sizes, LECTURE_IREF, LECTURE_NMOS, LECTURE_PMOS)


# the kit's threshold mismatch, as the plan quotes it: 8.2 mV um (NMOS) and 12 mV um (PMOS) a device
def test_kit_mismatch_coefficients():
    coefficients = engine.kit_mismatch()
    assert coefficients["nfet_g5v0d10v5"] == pytest.approx(8.2e-9, rel=1e-9)
    assert coefficients["pfet_g5v0d10v5"] == pytest.approx(12e-9, rel=1e-9)


def test_kit_mismatch_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(EngineError, match="PDK_ROOT is not set"):
        engine.kit_mismatch()


def test_kit_mismatch_refuses_a_garbled_value():
    with pytest.raises(EngineError, match=r"models_global_garbled.spice:4: mismatch of nfet_g5v0d10v5 is not a number"):
        engine.kit_mismatch(CASES / "models_global_garbled.spice")


def test_kit_mismatch_names_a_missing_device():
    path = CASES / "models_global_nfet_only.spice"
    assert engine.mismatch_of("nfet_g5v0d10v5", path) == pytest.approx(8.2e-9)
    with pytest.raises(EngineError, match="no threshold mismatch coefficient for pfet_g5v0d10v5"):
        engine.mismatch_of("pfet_g5v0d10v5", path)


def test_kit_mismatch_missing_file(tmp_path):
    with pytest.raises(EngineError, match="cannot read"):
        engine.kit_mismatch(tmp_path / "models_global.spice")


def test_offset_sigma_of_the_committed_sizes():
    pfet = engine.mismatch_of("pfet_g5v0d10v5")
    nfet = engine.mismatch_of("nfet_g5v0d10v5")
    # 12 mV um x sqrt(2 / 400 um2) and 8.2 mV um x sqrt(2 / 90 um2)
    pair = engine.pair_sigma(pfet, 400e-12, 400e-12)
    mirror = engine.pair_sigma(nfet, 90e-12, 90e-12)
    assert pair == pytest.approx(0.848528e-3, rel=1e-5)
    assert mirror == pytest.approx(1.222384e-3, rel=1e-5)

    # sqrt(0.8485^2 + (0.7 x 1.2224)^2) mV at gm3/gm1 = 0.7
    assert engine.offset_sigma(pair, mirror, gm1=1e-3, gm3=0.7e-3) == pytest.approx(1.20506e-3, rel=1e-5)
    assert engine.offset_sigma(pair, mirror, gm1=0.7e-3, gm3=1e-3) == pytest.approx(1.94150e-3, rel=1e-5)

    # one input device at half width: 12 mV um x sqrt(1/400 + 1/200) um-1
    assert engine.pair_sigma(pfet, 200e-12, 400e-12) == pytest.approx(1.03923e-3, rel=1e-5)
    assert engine.pair_sigma(pfet, 400e-12, 200e-12) == pytest.approx(1.03923e-3, rel=1e-5)


def test_amplifier_offset_sigma_against_a_hand_calculation():
    # M1 100/2 um, M2 80/2 um and the mirror 30/4 um a side
    sizing = record.read(CASES / "sizing_ok.toml")
    sizing = dataclasses.replace(sizing, m2=record.Group(10.0, 2.0, 8), mirror=record.Group(10.0, 4.0, 3))
    points = {"M1": device(gm=0.25e-3), "M3": device(gm=0.15e-3)}
    mismatch = {"pfet_g5v0d10v5": 12e-9, "nfet_g5v0d10v5": 8.2e-9}

    # sigma12 = 12 mV um x sqrt(1/200 + 1/160) um-1, sigma34 = 8.2 mV um x sqrt(2/120) um-1, gm3/gm1 = 0.6
    pair = 12 * math.sqrt(1 / 200 + 1 / 160)
    mirror = 8.2 * math.sqrt(2 / 120)
    hand = math.sqrt(pair ** 2 + (0.15 / 0.25 * mirror) ** 2)
    assert hand == pytest.approx(1.42248, rel=1e-5)
    assert amplifier.offset_sigma(sizing, points, mismatch) * 1e3 == pytest.approx(hand, rel=1e-6)

    # The sum is symmetric in M1 and M2, so a swap of those two cannot show. M2 differs from M1 so that M1's
    # area taken twice shows, and the pair and the mirror differ in area, coefficient and gm so that a swap of
    # any of the three shows. Each such slip moves the sigma by 4% or more.
    slips = {
        "areas swapped": math.hypot(12 * math.sqrt(2 / 120), 0.6 * 8.2 * math.sqrt(1 / 200 + 1 / 160)),
        "coefficients swapped": math.hypot(8.2 / 12 * pair, 0.6 * 12 / 8.2 * mirror),
        "gm1 and gm3 swapped": math.hypot(pair, 0.25 / 0.15 * mirror),
        "M1 area twice": math.hypot(12 * math.sqrt(2 / 200), 0.6 * mirror),
    }
    for slip, sigma in slips.items():
        assert abs(sigma / hand - 1) > 0.04, slip


def test_balance_of_the_first_cut():
    # the hand-written first cut (tests/cases/sizing_ok.toml keeps its bias and second stage) met the balance
    sizing = record.read(ROOT / "tests" / "cases" / "sizing_ok.toml")
    aspect = {name: group.w_um / group.l_um for name, group in
              (("M4", sizing.mirror), ("M5", sizing.m5), ("M6", sizing.m6), ("M7", sizing.m7))}
    assert engine.balanced_aspect6(aspect["M4"], aspect["M5"], aspect["M7"]) == pytest.approx(37.5)
    assert engine.balance(aspect["M4"], aspect["M5"], aspect["M6"], aspect["M7"]) == pytest.approx(0, abs=1e-12)


def test_balance_off_in_both_senses():
    # (W/L)6/(W/L)4 of 6 and 9 against 2 x 75/20 = 7.5
    assert engine.balance(10, 20, 60, 75) == pytest.approx(-0.2)
    assert engine.balance(10, 20, 90, 75) == pytest.approx(0.2)


def test_decibels():
    assert engine.decibels(1000) == pytest.approx(60)
    assert engine.decibels(-1000) == pytest.approx(60)
    with pytest.raises(EngineError, match="gain magnitude is zero"):
        engine.decibels(0)
