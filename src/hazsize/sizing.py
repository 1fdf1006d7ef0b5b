"""Hand sizing of the two-stage amplifier from a spec, with the engine and the gm/ID tables at tt."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from hazsize import amplifier, corners, engine, kit, passives, record, tables

# targets at tt, set above the spec's limits to leave room for the slow corner and the layout
UGF_MARGIN = 1.8
SLEW_MARGIN = 2.0
GAIN_MARGIN_DB = 12.0
OFFSET_SIGMAS = 4.0
P2_OVER_OMEGA_U = 2.0

# operating choices
CC_OVER_LOAD = 0.5
CC_UNITS = 4
PAIR_GM_ID_MOST = 14.0
MIRROR_GM_ID = 8.0
M6_GM_ID = 10.0
M6_L_UM = 1.0
BIAS_UNIT_W_UM = 10.0
UNIT_W_MOST_UM = 15.0
RC_L_LEAST_UM = 1.0
LENGTH_CHOICES_UM = (1.0, 1.5, 2.0, 3.0, 4.0)

# VDS at which the sizing looks devices up, before the bias point is known
SIZING_VDS = 1.0

ROWS = {
    "dc_gain": ("loop.dc_gain_db", "min"),
    "ugf": ("loop.ugf_mhz", "min"),
    "phase_margin": ("loop.pm_deg", "min"),
    "slew_rise": ("slew.rise_v_per_us", "min"),
    "slew_fall": ("slew.fall_v_per_us", "min"),
    "supply_current": ("op.idd_ua", "max"),
    "offset": ("op.vos_mv", "max"),
}


class SizingError(engine.EngineError):
    pass


@dataclass
class Log:
    """The steps of a sizing, each a line with its equation and numbers."""

    steps: list = field(default_factory=list)

    def add(self, text):
        self.steps.append(text)


def limits(spec):
    """The limits that the sizing aims at, keyed as ROWS, in the units of the benches."""
    found = {}
    for key, (figure, side) in ROWS.items():
        rows = [row for row in spec.rows if row.get("figure") == figure]
        if len(rows) != 1:
            raise SizingError(f"{spec.source}: {len(rows)} rows on {figure}, where the sizing needs one")
        value = rows[0].get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{spec.source}: the row on {figure} has no {side} limit")
        found[key] = float(value)
    return found


def snap(value_um):
    """To the kit's 5 nm grid."""
    return round(round(value_um / kit.GRID_UM) * kit.GRID_UM, 3)


def split(total_um, even):
    """A total width as (unit width, units): units no wider than UNIT_W_MOST_UM, an even count where asked."""
    units = max(1, math.ceil(total_um / UNIT_W_MOST_UM - 1e-9))
    if even and units % 2:
        units += 1
    return snap(total_um / units), units


def mim_units(target, corner, folder, pdk_root=None):
    """Square MiM units whose sum is nearest the target capacitance, with their side on the grid.

    The kit's MiM capacitance grows with the square of the side plus a fixed widening, so two measured
    sides give both, and the side is solved from them."""
    side_a, side_b = 10.0, 20.0
    c_a, _ = passives.measure(corner, side_a, 1, 1.41, 2.0, Path(folder, "mim_a"), pdk_root)
    c_b, _ = passives.measure(corner, side_b, 1, 1.41, 2.0, Path(folder, "mim_b"), pdk_root)
    slope = (math.sqrt(c_b) - math.sqrt(c_a)) / (side_b - side_a)
    widening = math.sqrt(c_a) / slope - side_a
    units = CC_UNITS
    while True:
        side = snap(math.sqrt(target / units) / slope - widening)
        if side <= kit.MIM_SIDE_UM[1]:
            break
        units += 2
    if side < kit.MIM_SIDE_UM[0]:
        raise SizingError(f"Cc = {target:.3g} F needs MiM units under {kit.MIM_SIDE_UM[0]} um on a side")
    return side, units


def xhigh_po(target, corner, folder, pdk_root=None):
    """The narrowest res_xhigh_po whose length for the target resistance is at least RC_L_LEAST_UM.

    Resistance is linear in length at one width, so two measured lengths give it."""
    for width in kit.XHIGH_PO_WIDTHS_UM:
        _, r_a = passives.measure(corner, 10.0, 1, width, 2.0, Path(folder, f"rc_{width:g}_a"), pdk_root)
        _, r_b = passives.measure(corner, 10.0, 1, width, 10.0, Path(folder, f"rc_{width:g}_b"), pdk_root)
        per_um = (r_b - r_a) / 8.0
        length = snap(2.0 + (target - r_a) / per_um)
        if length >= RC_L_LEAST_UM:
            return width, length
    raise SizingError(f"Rc = {target:.4g} Ohm is too small for a res_xhigh_po of {RC_L_LEAST_UM} um or more")


def size(spec, tables_folder, folder, pdk_root=None):
    """A sizing record for the spec, the engine's prediction of it at tt, and the log of the steps."""
    log = Log()
    target = limits(spec)
    bench = spec.bench
    load, iref = bench["load"], bench["reference_current"]
    tt = corners.Corner("tt_nominal", "tt", 27, spec.vdd_nom)
    nmos = tables.load(amplifier.NFET, "tt", 27, tables_folder)
    pmos = tables.load(amplifier.PFET, "tt", 27, tables_folder)
    mismatch = engine.kit_mismatch(pdk_root=pdk_root)
    conditions = amplifier.Conditions(spec.vdd_nom, bench["common_mode"], load, iref)

    # Cc from the load
    cc_target = CC_OVER_LOAD * load
    side, cc_units = mim_units(cc_target, tt, Path(folder, "passives"), pdk_root)
    cc, _ = passives.measure(tt, side, cc_units, 1.41, 2.0, Path(folder, "passives", "cc"), pdk_root)
    log.add(f"Cc = {CC_OVER_LOAD:g} CL = {cc_target * 1e12:.3g} pF, drawn as {cc_units} MiM units of {side:g} um, "
            f"{cc * 1e12:.3f} pF")

    # gmI from the unity-gain frequency
    omega_u = 2 * math.pi * UGF_MARGIN * target["ugf"] * 1e6
    gm_i = omega_u * cc
    log.add(f"omega_u = 2 pi x {UGF_MARGIN:g} x {target['ugf']:g} MHz = {omega_u:.4g} rad/s, "
            f"gmI = omega_u Cc = {gm_i * 1e6:.1f} uS")

    # I5 from the slew rate, and enough current for the pair's gm/ID
    slew = SLEW_MARGIN * max(target["slew_rise"], target["slew_fall"]) * 1e6
    c_i_guess = 0.15 * cc
    i5_slew = slew * (cc + c_i_guess)
    i5_gm = 2 * gm_i / PAIR_GM_ID_MOST
    k5 = max(math.ceil(i5_slew / iref - 1e-9), math.ceil(i5_gm / iref - 1e-9), 1)
    i5 = k5 * iref
    log.add(f"I5 >= {SLEW_MARGIN:g} x {slew / SLEW_MARGIN / 1e6:g} V/us x (Cc + 0.15 Cc) = {i5_slew * 1e6:.1f} uA, "
            f"and I5 >= 2 gmI / {PAIR_GM_ID_MOST:g} = {i5_gm * 1e6:.1f} uA, so k5 = {k5} ({i5 * 1e6:g} uA)")
    pair_gm_id = gm_i / (i5 / 2)
    log.add(f"pair gm/ID = gmI / (I5/2) = {pair_gm_id:.2f} /V")

    sigma_target = target["offset"] / OFFSET_SIGMAS * 1e-3
    gain_target = target["dc_gain"] + GAIN_MARGIN_DB
    chosen = None
    for length in LENGTH_CHOICES_UM:
        trial_log = Log()
        sizing, prediction = _trial(length, pair_gm_id, i5, k5, omega_u, cc, side, cc_units, nmos, pmos, mismatch,
                                    conditions, tt, sigma_target, Path(folder, f"L{length:g}"), trial_log, pdk_root)
        gain_db = prediction.gain_db
        log.add(f"L = {length:g} um: gain {gain_db:.1f} dB against {gain_target:g} dB, offset sigma "
                f"{prediction.offset_sigma * 1e3:.2f} mV against {sigma_target * 1e3:.2f} mV")
        chosen = (length, sizing, prediction, trial_log)
        if gain_db >= gain_target and prediction.offset_sigma <= sigma_target:
            break
    length, sizing, prediction, trial_log = chosen
    log.steps += trial_log.steps

    supply = prediction.supply_current * 1e6
    if supply > target["supply_current"]:
        raise SizingError(f"the sizing draws {supply:.1f} uA, more than the spec's {target['supply_current']:g} uA")
    log.add(f"supply current (1 + k5 + k7) Iref = {supply:.1f} uA against {target['supply_current']:g} uA")
    return sizing, prediction, log


def _trial(length, pair_gm_id, i5, k5, omega_u, cc, side, cc_units, nmos, pmos, mismatch, conditions, corner,
           sigma_target, folder, log, pdk_root):
    l = length * 1e-6
    iref = conditions.iref

    # input pair at its gm/ID
    pair = pmos.at_gm_id(l, pair_gm_id, SIZING_VDS)
    w1 = (i5 / 2) / pair.id_w * 1e6
    log.add(f"M1, M2: id/W = {pair.id_w:.4g} A/m at gm/ID {pair_gm_id:.2f} and L = {length:g} um, "
            f"W = I5/2 / (id/W) = {w1:.2f} um")

    # mirror in strong inversion at the next length up, for its share of the offset, then wider if the offset asks
    mirror_length = next(choice for choice in kit.LENGTHS_UM if choice > length)
    mirror = nmos.at_gm_id(mirror_length * 1e-6, MIRROR_GM_ID, SIZING_VDS)
    w3 = (i5 / 2) / mirror.id_w * 1e6
    gm1, gm3 = pair_gm_id * i5 / 2, MIRROR_GM_ID * i5 / 2
    pair_sigma = engine.pair_sigma(mismatch[amplifier.PFET], w1 * length * 1e-12, w1 * length * 1e-12)
    load_sigma = engine.pair_sigma(mismatch[amplifier.NFET], w3 * mirror_length * 1e-12, w3 * mirror_length * 1e-12)
    sigma = engine.offset_sigma(pair_sigma, load_sigma, gm1, gm3)
    log.add(f"M3, M4: gm/ID {MIRROR_GM_ID:g} /V at L = {mirror_length:g} um, W = {w3:.2f} um; offset sigma "
            f"sqrt(({pair_sigma * 1e3:.2f} mV)^2 + (gm3/gm1 x {load_sigma * 1e3:.2f} mV)^2) = {sigma * 1e3:.2f} mV")
    if sigma > sigma_target:
        # Both areas scale together, and at a fixed current the pair's gm/ID rises a little with its width.
        scale = (sigma / sigma_target) ** 2
        w1 *= scale
        w3 *= scale
        log.add(f"the offset asks for {scale:.2f} times the gate areas: W1 = {w1:.2f} um, W3 = {w3:.2f} um")

    # M6 and k7 from the second pole. The balance condition sets M6 at the current density of M4 scaled by the
    # lengths, so its gm/ID is fixed by the mirror, and only k7 and M6's width remain.
    unit1, units1 = split(w1, even=True)
    unit3, units3 = split(w3, even=True)
    aspect4 = unit3 * units3 / mirror_length
    density6 = (i5 / 2) / (aspect4 * M6_L_UM * 1e-6)
    point6 = nmos.at_density(M6_L_UM * 1e-6, density6, conditions.vcm)
    c_i = (pair.cdd_w * w1 + mirror.cdd_w * w3) * 1e-6
    c_ii = conditions.load
    for _ in range(6):
        gm_ii = P2_OVER_OMEGA_U * omega_u * (cc * c_i + cc * c_ii + c_i * c_ii) / cc
        k7 = max(1, math.ceil(gm_ii / (point6.gm_id * iref) - 1e-9))
        w6 = engine.balanced_aspect6(aspect4, k5, k7) * M6_L_UM
        c_i = (point6.cgg_w * w6 + pair.cdd_w * w1 + mirror.cdd_w * w3) * 1e-6
        c_ii = conditions.load + point6.cdd_w * w6 * 1e-6
    log.add(f"p2 = {P2_OVER_OMEGA_U:g} omega_u: gmII = p2 (Cc CI + Cc CII + CI CII)/Cc = {gm_ii * 1e3:.3f} mS with "
            f"CI = {c_i * 1e12:.3f} pF and CII = {c_ii * 1e12:.2f} pF")
    log.add(f"M6 at the density of M4 (balance), gm/ID {point6.gm_id:.2f} /V, so I6 = gmII / gm/ID and "
            f"k7 = {k7} ({k7 * iref * 1e6:g} uA); (W/L)6 = 2 (k7/k5)(W/L)4 = {w6 / M6_L_UM:.2f}, "
            f"W6 = {w6:.2f} um at L = {M6_L_UM:g} um")
    unit6, units6 = split(w6, even=False)

    # Rc from 1/gmII, raised so that the zero lands on p2 (Operational Amplifiers II, Part 7.A)
    rc_target = engine.cancelling_resistor(k7 * iref * point6.gm_id, cc, c_i, c_ii)
    rc_w, rc_l = xhigh_po(rc_target, corner, Path(folder, "rc"), pdk_root)
    log.add(f"Rc = (1/gmII)(CI + CII + Cc)/Cc = {rc_target:.0f} Ohm, a res_xhigh_po of {rc_w:g} x {rc_l:g} um")

    sizing = record.check(record.Record(
        cell="miller_opamp",
        m1=record.Group(unit1, length, units1),
        m2=record.Group(unit1, length, units1),
        mirror=record.Group(unit3, mirror_length, units3),
        bias_unit_w_um=BIAS_UNIT_W_UM,
        bias_l_um=length,
        k5=k5,
        k7=k7,
        m6=record.Group(unit6, M6_L_UM, units6),
        cc_unit_side_um=side,
        cc_units=cc_units,
        rc_w_um=rc_w,
        rc_l_um=rc_l,
        source="hazsize size",
    ))
    log.add(f"units: M1 and M2 {units1} x {unit1:g}/{length:g} um, M3 and M4 {units3} x {unit3:g}/{mirror_length:g} um, "
            f"M6 {units6} x {unit6:g}/{M6_L_UM:g} um, bias unit {BIAS_UNIT_W_UM:g}/{length:g} um")

    cc_drawn, rc_drawn = passives.of_record(sizing, corner, Path(folder, "drawn"), pdk_root)
    prediction = amplifier.predict(sizing, nmos, pmos, conditions, cc_drawn, rc_drawn, mismatch)
    return sizing, prediction


def predicted_table(prediction):
    figures = prediction.figures
    return {
        "dc_gain_db": round(prediction.gain_db, 3),
        "ugf_mhz": round(figures.omega_c / (2 * math.pi) / 1e6, 4),
        "phase_margin_deg": round(prediction.phase_margin_deg, 3),
        "slew_v_per_us": round(figures.slew_rate / 1e6, 4),
        "supply_current_ua": round(prediction.supply_current * 1e6, 3),
        "offset_sigma_mv": round(prediction.offset_sigma * 1e3, 4),
    }
