"""Equation engine of the two-stage Miller op-amp: device models and hand formulas, all in SI units."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from hazsize.files import read_text
from hazsize.kit import KIT

# devices of the amplifier and their polarity
NMOS = ("M3", "M4", "M6")
PMOS = ("M1", "M2", "M5", "M7", "M8")

MODELS_GLOBAL = Path("libs.tech", "combined", "continuous", "models_global.spice")
MISMATCH = re.compile(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([^\s;]+)")


class EngineError(ValueError):
    pass


# argument checks

def real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EngineError(f"{name} must be a number, not {value!r}")
    if math.isnan(value):
        raise EngineError(f"{name} is NaN")
    if math.isinf(value):
        raise EngineError(f"{name} is infinite")
    return float(value)


def not_negative(name, value):
    value = real(name, value)
    if value < 0:
        raise EngineError(f"{name} = {value!r} is negative")
    return value


def positive(name, value):
    value = not_negative(name, value)
    if value == 0:
        raise EngineError(f"{name} is zero where a division needs a value")
    return value


def _pole(name, value):
    """A pole in rad/s, where infinity stands for a pole that is absent."""
    if isinstance(value, (int, float)) and not isinstance(value, bool) and value == math.inf:
        return value
    return positive(name, value)


# device models

@dataclass(frozen=True)
class OperatingPoint:
    """One device at its bias: voltages as magnitudes, so a PMOS reads like an NMOS."""

    id: float
    vgs: float
    vth: float
    gm: float
    gds: float
    vdsat: float
    cgg: float | None = None
    cgd: float | None = None
    cdd: float | None = None

    @property
    def vov(self):
        return self.vgs - self.vth

    @property
    def ro(self):
        return 1 / positive("gds", self.gds)


@dataclass(frozen=True)
class SquareLaw:
    """Long-channel device: ID = kp/2 (W/L) VOV^2, ro = VA/ID. Give va or lam (1/V), not both."""

    kp: float
    vt: float
    va: float | None = None
    lam: float | None = None

    def __post_init__(self):
        positive("mu Cox", self.kp)
        positive("Vt", self.vt)
        if (self.va is None) == (self.lam is None):
            raise EngineError("a square-law device takes VA or lambda, exactly one of them")
        if self.va is None:
            object.__setattr__(self, "va", 1 / positive("lambda", self.lam))
        positive("VA", self.va)

    def overdrive(self, w, l, current):
        aspect = positive("W", w) / positive("L", l)
        return math.sqrt(2 * not_negative("ID", current) / (self.kp * aspect))

    def current(self, w, l, vov):
        return self.kp / 2 * positive("W", w) / positive("L", l) * not_negative("VOV", vov) ** 2

    def operating_point(self, w, l, current, vds=None):
        vov = positive("VOV", self.overdrive(w, l, current))
        return OperatingPoint(
            id=current, vgs=self.vt + vov, vth=self.vt, gm=2 * current / vov, gds=current / self.va, vdsat=vov
        )


@dataclass(frozen=True)
class TablePoint:
    """One interpolated point of a gm/ID table, per unit width where the name ends in _w."""

    l: float
    vds: float
    vgs: float
    id_w: float
    gm_id: float
    gds_id: float
    gsub_id: float
    cgg_w: float
    cgd_w: float
    cdd_w: float
    vth: float
    vdsat: float


class GmIdModel:
    """Interface of a gm/ID model. A model has table lengths, and finds a point by gm/id or by id/W."""

    lengths = ()

    def at_gm_id(self, l, gm_id, vds):
        raise NotImplementedError

    def at_density(self, l, id_w, vds):
        raise NotImplementedError

    def operating_point(self, w, l, current, vds=None):
        if vds is None:
            raise EngineError(f"VDS is needed for a gm/ID lookup at L = {l!r} m")
        w = positive("W", w)
        current = positive("ID", current)
        point = self.at_density(l, current / w, vds)
        return OperatingPoint(
            id=current,
            vgs=point.vgs,
            vth=point.vth,
            gm=point.gm_id * current,
            gds=(point.gds_id + point.gsub_id) * current,
            vdsat=point.vdsat,
            cgg=point.cgg_w * w,
            cgd=point.cgd_w * w,
            cdd=point.cdd_w * w,
        )


# bias point from the mirror ratios

def branch_currents(iref, aspect5, aspect7, aspect8):
    """Drain currents of M1 to M8 when M5 and M7 mirror IREF from the diode M8."""
    iref = positive("IREF", iref)
    aspect8 = positive("(W/L)8", aspect8)
    i5 = iref * positive("(W/L)5", aspect5) / aspect8
    i7 = iref * positive("(W/L)7", aspect7) / aspect8
    half = i5 / 2
    return {"M1": half, "M2": half, "M3": half, "M4": half, "M5": i5, "M6": i7, "M7": i7, "M8": iref}


def bias_point(sizes, iref, nmos, pmos, vds=None):
    """Operating points of M1 to M8 from their (W, L) in metres and the reference current."""
    missing = [name for name in (*NMOS, *PMOS) if name not in sizes]
    if missing:
        raise EngineError(f"no size for {', '.join(sorted(missing))}")
    aspect = {name: positive(f"W of {name}", w) / positive(f"L of {name}", l) for name, (w, l) in sizes.items()}
    currents = branch_currents(iref, aspect["M5"], aspect["M7"], aspect["M8"])
    points = {}
    for name in sorted(currents):
        model = nmos if name in NMOS else pmos
        w, l = sizes[name]
        points[name] = model.operating_point(w, l, currents[name], None if vds is None else vds.get(name))
    return points


# gain, poles and zero (Operational Amplifiers II, Part 7.C)

def first_stage_gain(gm1, gds2, gds4):
    return -real("gm1", gm1) / positive("gds2 + gds4", not_negative("gds2", gds2) + not_negative("gds4", gds4))


def second_stage_gain(gm6, gds6, gds7):
    return -real("gm6", gm6) / positive("gds6 + gds7", not_negative("gds6", gds6) + not_negative("gds7", gds7))


def first_pole(g_i, g_ii, gm_ii, cc):
    return not_negative("gI", g_i) * not_negative("gII", g_ii) / (positive("gmII", gm_ii) * positive("Cc", cc))


def second_pole(gm_ii, cc, c_i, c_ii):
    cc = positive("Cc", cc)
    c_i = not_negative("CI", c_i)
    c_ii = not_negative("CII", c_ii)
    return positive("gmII", gm_ii) * cc / positive("Cc CI + Cc CII + CI CII", cc * c_i + cc * c_ii + c_i * c_ii)


def zero(gm_ii, cc, rc):
    """The compensation zero in rad/s, positive in the right half-plane; infinite where Rc = 1/gmII."""
    lever = 1 / positive("gmII", gm_ii) - not_negative("Rc", rc)
    if lever == 0:
        return math.inf
    return 1 / (positive("Cc", cc) * lever)


def unity_gain_frequency(gm_i, cc):
    return positive("gmI", gm_i) / positive("Cc", cc)


def slew_terms(i5, i6, cc, c_i, c_ii):
    """I5/(Cc + CI) at the first stage's output and I6/(Cc + CII) at out."""
    cc = not_negative("Cc", cc)
    internal = not_negative("I5", i5) / positive("Cc + CI", cc + not_negative("CI", c_i))
    output = not_negative("I6", i6) / positive("Cc + CII", cc + not_negative("CII", c_ii))
    return internal, output


def slew_rate(i5, i6, cc, c_i, c_ii):
    return min(slew_terms(i5, i6, cc, c_i, c_ii))


def slew_edges(i5, i6, cc, c_i, c_ii):
    """(rising, falling) slew of the buffer's output. Both edges move the first stage's output at I5/(Cc + CI).
    A rising output is also held to I6/(Cc + CII) by M7's fixed current, while M6 sinks what a falling one needs."""
    internal, output = slew_terms(i5, i6, cc, c_i, c_ii)
    return min(internal, output), internal


# nulling resistor (Operational Amplifiers II, Part 7.A)

def nulling_resistor(gm_ii):
    """Rc that moves the zero to infinity."""
    return 1 / positive("gmII", gm_ii)


def cancelling_resistor(gm_ii, cc, c_i, c_ii):
    """Rc that puts the zero on p2."""
    cc = positive("Cc", cc)
    return (cc + not_negative("CI", c_i) + not_negative("CII", c_ii)) / (positive("gmII", gm_ii) * cc)


# poles beyond p2, and the phase margin

def resistor_pole(rc, c_i, cc):
    """The pole of Rc with CI and Cc in series, (CI + Cc)/(Rc CI Cc), infinite without a nulling resistor."""
    if not_negative("Rc", rc) == 0:
        return math.inf
    series = positive("CI", c_i) * positive("Cc", cc) / (c_i + cc)
    return 1 / (rc * series)


def mirror_pole(gm3, c_mirror):
    """The mirror node's pole at gm3/Cm. Its zero sits at twice this."""
    return positive("gm3", gm3) / positive("mirror node capacitance", c_mirror)


def phase_margin(omega_u, p2, z, p3, pm):
    """Phase margin in radians at omega_u: p1 gives 90 deg, then p2, the signed zero, 1/(Rc CI) and the mirror's
    pair. evaluate() takes it at the loop's crossing frequency."""
    omega_u = positive("omega_u", omega_u)
    if not (isinstance(z, float) and math.isinf(z)) and real("z", z) == 0:
        raise EngineError("z is zero where a division needs a value")
    lag = (
        math.atan(omega_u / _pole("p2", p2))
        + math.atan(omega_u / z)
        + math.atan(omega_u / _pole("p3", p3))
        + math.atan(omega_u / _pole("mirror pole", pm))
        - math.atan(omega_u / (2 * pm))
    )
    return math.pi / 2 - lag


def loop_magnitude(omega, omega_u, p2, z, p3, pm):
    """Magnitude of the open-loop gain above p1: omega_u/omega, with the zero, p2, 1/(Rc CI) and the mirror's pair."""
    def factor(pole):
        return 1.0 if math.isinf(pole) else math.hypot(1.0, omega / pole)

    return omega_u / omega * factor(z) * factor(2 * pm) / (factor(p2) * factor(p3) * factor(pm))


def crossing(omega_u, p2, z, p3, pm):
    """The first frequency (rad/s) where the open-loop gain falls through 1. The zero and the poles beyond p2 move
    it from omega_u, by some tens of percent where the zero sits near omega_u."""
    omega_u = positive("omega_u", omega_u)
    for name, pole in (("p2", p2), ("p3", p3), ("mirror pole", pm)):
        _pole(name, pole)
    if not (isinstance(z, float) and math.isinf(z)) and real("z", z) == 0:
        raise EngineError("z is zero where a division needs a value")

    # a log grid of 20 steps a decade from omega_u/100 finds the first fall through 1, then bisection
    low = omega_u / 100
    if loop_magnitude(low, omega_u, p2, z, p3, pm) <= 1:
        raise EngineError("the loop gain is below 1 already at omega_u/100")
    for _ in range(80):
        high = low * 10 ** 0.05
        if loop_magnitude(high, omega_u, p2, z, p3, pm) <= 1:
            break
        low = high
    else:
        raise EngineError("the loop gain does not fall through 1 below 100 omega_u")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if loop_magnitude(middle, omega_u, p2, z, p3, pm) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# common mode and ranges (Lecture 11, Two-stage op-amp and its worked example)

def cmrr(gm1, gm3, gds2, gds4, gds5):
    """2 gm1 gm3 / (gds5 (gds2 + gds4)), with gds5 the tail's (the lecture numbers the tail 7)."""
    load = not_negative("gds2", gds2) + not_negative("gds4", gds4)
    return 2 * real("gm1", gm1) * real("gm3", gm3) / (positive("gds5", gds5) * positive("gds2 + gds4", load))


def input_range(vdd, vss, vov5, vgs1, vgs3, vt1):
    """Lowest and highest input common mode: M1 at the edge of saturation, and M5."""
    high = real("VDD", vdd) - not_negative("VOV5", vov5) - not_negative("VGS1", vgs1)
    low = real("VSS", vss) + not_negative("VGS3", vgs3) - not_negative("Vt1", vt1)
    return low, high


def output_range(vdd, vss, vov6, vov7):
    return real("VSS", vss) + not_negative("VOV6", vov6), real("VDD", vdd) - not_negative("VOV7", vov7)


# offset

def kit_mismatch(path=None, pdk_root=None):
    """Per-device threshold mismatch coefficients of the kit, in V m, by device name, from the given file or the
    kit under pdk_root or PDK_ROOT."""
    if path is None:
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise EngineError("PDK_ROOT is not set, so the kit's mismatch coefficients cannot be read")
        path = Path(root, KIT, MODELS_GLOBAL)
    text = read_text(path, EngineError)

    coefficients = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = MISMATCH.match(line)
        if not match:
            continue
        device, value = match.groups()
        try:
            volts_um = float(value)
        except ValueError:
            raise EngineError(f"{path}:{number}: mismatch of {device} is not a number ({value!r})") from None
        if not math.isfinite(volts_um) or volts_um <= 0:
            raise EngineError(f"{path}:{number}: mismatch of {device} must be positive, not {value!r}")
        # the kit divides by sqrt(l w) with both in um
        coefficients[device] = volts_um * 1e-6
    return coefficients


def mismatch_of(device, path=None):
    coefficients = kit_mismatch(path)
    if device not in coefficients:
        raise EngineError(f"{path or 'the kit'}: no threshold mismatch coefficient for {device}")
    return coefficients[device]


def pair_sigma(coefficient, area_a, area_b):
    """Sigma of the threshold difference of two devices, each with the kit's per-device coefficient."""
    coefficient = positive("mismatch coefficient", coefficient)
    return coefficient * math.sqrt(1 / positive("gate area", area_a) + 1 / positive("gate area", area_b))


def offset_sigma(pair, mirror, gm1, gm3):
    """Input offset sigma (Pelgrom) from the pair's and the mirror's threshold sigmas, the mirror's by gm3/gm1."""
    ratio = not_negative("gm3", gm3) / positive("gm1", gm1)
    return math.hypot(not_negative("pair sigma", pair), ratio * not_negative("mirror sigma", mirror))


# systematic offset

def balance(aspect4, aspect5, aspect6, aspect7):
    """Relative error of the balance (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, zero when VGS6 equals VGS4."""
    wanted = 2 * positive("(W/L)7", aspect7) / positive("(W/L)5", aspect5)
    return positive("(W/L)6", aspect6) / positive("(W/L)4", aspect4) / wanted - 1


def balanced_aspect6(aspect4, aspect5, aspect7):
    return 2 * positive("(W/L)7", aspect7) / positive("(W/L)5", aspect5) * positive("(W/L)4", aspect4)


# the whole amplifier

@dataclass(frozen=True)
class TwoStage:
    """Operating points of M1 to M7 and the capacitances of Part 7.C: CI at the first stage's output, CII at out."""

    m1: OperatingPoint
    m2: OperatingPoint
    m3: OperatingPoint
    m4: OperatingPoint
    m5: OperatingPoint
    m6: OperatingPoint
    m7: OperatingPoint
    cc: float
    rc: float
    c_i: float
    c_ii: float
    c_mirror: float


@dataclass(frozen=True)
class Figures:
    a1: float
    a2: float
    gain: float
    p1: float
    p2: float
    z: float
    omega_u: float
    omega_c: float
    p3: float
    mirror_pole: float
    phase_margin: float
    slew_internal: float
    slew_output: float
    slew_rate: float
    slew_rise: float
    slew_fall: float
    cmrr: float


def evaluate(amp):
    a1 = first_stage_gain(amp.m1.gm, amp.m2.gds, amp.m4.gds)
    a2 = second_stage_gain(amp.m6.gm, amp.m6.gds, amp.m7.gds)
    g_i = amp.m2.gds + amp.m4.gds
    g_ii = amp.m6.gds + amp.m7.gds

    p2 = second_pole(amp.m6.gm, amp.cc, amp.c_i, amp.c_ii)
    z = zero(amp.m6.gm, amp.cc, amp.rc)
    omega_u = unity_gain_frequency(amp.m1.gm, amp.cc)
    p3 = resistor_pole(amp.rc, amp.c_i, amp.cc)
    pm = mirror_pole(amp.m3.gm, amp.c_mirror)
    internal, output = slew_terms(amp.m5.id, amp.m6.id, amp.cc, amp.c_i, amp.c_ii)
    omega_c = crossing(omega_u, p2, z, p3, pm)

    return Figures(
        a1=a1,
        a2=a2,
        gain=a1 * a2,
        p1=first_pole(g_i, g_ii, amp.m6.gm, amp.cc),
        p2=p2,
        z=z,
        omega_u=omega_u,
        omega_c=omega_c,
        p3=p3,
        mirror_pole=pm,
        phase_margin=phase_margin(omega_c, p2, z, p3, pm),
        slew_internal=internal,
        slew_output=output,
        slew_rate=min(internal, output),
        slew_rise=min(internal, output),
        slew_fall=internal,
        cmrr=cmrr(amp.m1.gm, amp.m3.gm, amp.m2.gds, amp.m4.gds, amp.m5.gds),
    )


def decibels(ratio):
    return 20 * math.log10(positive("gain magnitude", abs(real("gain", ratio))))
