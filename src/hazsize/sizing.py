"""Hand sizing of the two-stage amplifier from a spec, with the engine and the gm/ID tables at tt and at the corner
that costs the most phase margin."""

import dataclasses
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from hazsize import amplifier, corners, engine, kit, passives, predict, record, tables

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
class Result:
    """A hand sizing: its record, the engine's prediction at tt and at the worst corner, the log of its steps, and
    each row that the prediction misses (empty when every row is met)."""

    record: record.Record
    prediction: amplifier.Prediction
    log: "Log"
    misses: list = field(default_factory=list)
    choice: "Choice" = None
    missed: tuple = ()
    worst: "EngineCorner" = None
    worst_prediction: amplifier.Prediction = None

    @property
    def missed_keys(self):
        return tuple(row.key for row in self.missed)

    def loop_lines(self):
        """The phase margin and unity-gain frequency at tt and at the worst corner, for the log and the header."""
        lines = []
        for where, prediction in (("tt", self.prediction), (self.worst.text(), self.worst_prediction)):
            figures = predict.predicted_figures(prediction)
            lines.append(f"Predicted at {where}: phase margin {figures['phase_margin']:.2f} deg, unity-gain "
                         f"frequency {figures['ugf']:.4g} MHz.")
        return lines

    def advice(self, spec_path):
        """What is known when the hand sizing misses a row, and what to run next. The misses themselves say by how
        much."""
        lines = ["These misses are the engine's figures for the closest of the hand sizing's own choices against its "
                 "targets, so they do not show that the spec cannot be met, and the optimizer may still find a "
                 "sizing that meets it."]
        lines.append(f"The optimizer takes this record as its first trial and holds every row at every corner by "
                     f"simulation: run `hazsize size {spec_path}`. Where its trials find no feasible sizing, run it "
                     f"again with a larger --trials, which extends the same study.")
        lines += [HINTS[key] for key in dict.fromkeys(self.missed_keys)]
        return lines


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


def mim_units(target, corner, folder, pdk_root=None, measure=passives.measure):
    """Square MiM units whose sum is nearest the target capacitance, with their side on the grid.

    The kit's MiM capacitance grows with the square of the side plus a fixed widening, so two measured
    sides give both, and the side is solved from them."""
    side_a, side_b = 10.0, 20.0
    c_a, _ = measure(corner, side_a, 1, 1.41, 2.0, Path(folder, "mim_a"), pdk_root)
    c_b, _ = measure(corner, side_b, 1, 1.41, 2.0, Path(folder, "mim_b"), pdk_root)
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


def xhigh_po(target, corner, folder, pdk_root=None, measure=passives.measure):
    """The narrowest res_xhigh_po whose length for the target resistance is at least RC_L_LEAST_UM.

    Resistance is linear in length at one width, so two measured lengths give it."""
    for width in kit.XHIGH_PO_WIDTHS_UM:
        r_a, per_um = _per_um(corner, width, folder, pdk_root, measure)
        length = snap(2.0 + (target - r_a) / per_um)
        if length >= RC_L_LEAST_UM:
            return width, length
    raise SizingError(f"Rc = {target:.4g} Ohm is too small for a res_xhigh_po of {RC_L_LEAST_UM} um or more")


def _per_um(corner, width, folder, pdk_root, measure):
    """(resistance at 2 um, resistance per um) of a res_xhigh_po of one width."""
    _, r_a = measure(corner, 10.0, 1, width, 2.0, Path(folder, f"rc_{width:g}_a"), pdk_root)
    _, r_b = measure(corner, 10.0, 1, width, 10.0, Path(folder, f"rc_{width:g}_b"), pdk_root)
    return r_a, (r_b - r_a) / 8.0


@dataclass(frozen=True)
class Choice:
    """The free choices of a hand sizing. The first is the procedure's own, and the others are tried where it
    misses a row."""

    cc_over_load: float = CC_OVER_LOAD
    # None keeps the mirror at MIRROR_GM_ID and M6 at its density; a value sets M6's gm/ID and the mirror's W/L
    # through the balance condition
    m6_gm_id: float | None = None
    # None takes the first of LENGTH_CHOICES_UM whose gain and offset meet their targets
    pair_l_um: float | None = None
    m6_l_um: float = M6_L_UM
    p2_over_omega_u: float = P2_OVER_OMEGA_U

    def text(self):
        m6 = "M6 at M4's density" if self.m6_gm_id is None else f"M6 at gm/ID {self.m6_gm_id:g} /V"
        pair = "pair L by gain and offset" if self.pair_l_um is None else f"pair L = {self.pair_l_um:g} um"
        return (f"Cc = {self.cc_over_load:g} CL, {m6} and L = {self.m6_l_um:g} um, {pair}, "
                f"p2 = {self.p2_over_omega_u:g} omega_u")


# the other choices, each list in the order it is tried
CC_OVER_LOAD_CHOICES = (0.5, 0.4, 0.3, 0.2, 0.6, 0.8, 1.0, 1.2)
M6_GM_ID_CHOICES = (None, 8.0, 12.0, 15.0, 18.0)
M6_L_CHOICES_UM = (1.0, 0.5, 2.0)
P2_CHOICES = (2.0, 1.5, 2.5, 3.0)

# What the prediction at tt must reach on each row to count as met, as (kind, margin). The margins leave room
# for the corners and the layout, from the committed record's spread between tt and its worst corner (a third
# of the unity-gain frequency, 13 deg of phase margin, 3 dB of gain), and for the engine's own bounds.
TT_MARGINS = {
    "dc_gain": ("absolute", 6.0),
    "ugf": ("relative", 0.6),
    "phase_margin": ("absolute", 15.0),
    "slew_rise": ("relative", 0.3),
    "slew_fall": ("relative", 0.3),
    "supply_current": ("relative", 0.05),
    "offset": ("relative", 0.0),
}

# ss at the spec's lowest supply and highest temperature with Cc and Rc at their low corner, where the unity-gain
# frequency rises against gmII and the zero moves above p2, so the phase margin is least there
WORST_CORNER = "ss_hot_low_rc_low"
WORST_PROCESS = "ss"

# What the prediction at the worst corner must reach, the optimizer's margins at every corner
CORNER_MARGINS = {
    "ugf": ("relative", 0.1),
    "phase_margin": ("absolute", 5.0),
}
HINTS = {
    "dc_gain": "The gain grows with the lengths, which the optimizer takes up to 4 um for the pair and 6 um for the "
               "mirror.",
    "ugf": "The unity-gain frequency needs more gmI against Cc, so more I5 or a smaller Cc.",
    "phase_margin": "The phase margin needs p2 further above omega_u, so more gmII or a larger Cc against CL.",
    "slew_rise": "The slew needs more I5 against Cc and more I7 against the load.",
    "slew_fall": "The slew needs more I5 against Cc and more I7 against the load.",
    "supply_current": "Less current needs a smaller Cc against CL, which lowers gmI and I5, or M6 further into weak "
                      "inversion, which lowers I6 for one gmII.",
    "offset": "The offset needs larger gate areas of the pair and the mirror.",
}
UNITS = {"dc_gain": "dB", "ugf": "MHz", "phase_margin": "deg", "slew_rise": "V/us", "slew_fall": "V/us",
         "supply_current": "uA", "offset": "mV"}


@dataclass(frozen=True)
class Row:
    """One row of the spec against the prediction at a corner, tt unless named. The offset row reads OFFSET_SIGMAS
    sigmas."""

    key: str
    name: str
    predicted: float
    limit: float
    side: str
    corner: str = "tt"

    @property
    def rule(self):
        """(kind, margin) of the target, from TT_MARGINS at tt and CORNER_MARGINS elsewhere."""
        return (TT_MARGINS if self.corner == "tt" else CORNER_MARGINS)[self.key]

    @property
    def target(self):
        kind, margin = self.rule
        if self.side == "max":
            return self.limit * (1 - margin)
        return self.limit * (1 + margin) if kind == "relative" else self.limit + margin

    @property
    def shortfall(self):
        """How far the prediction falls short of its target, as a fraction of the limit; zero or less is met."""
        if self.side == "max":
            return (self.predicted - self.target) / self.limit
        return (self.target - self.predicted) / self.limit

    @property
    def met(self):
        return self.shortfall <= 0

    @property
    def margin(self):
        """The prediction's distance from the limit itself, positive on the good side."""
        difference = self.limit - self.predicted if self.side == "max" else self.predicted - self.limit
        if self.rule[0] == "absolute":
            return f"{difference:+.1f} {UNITS[self.key]}"
        return f"{difference / self.limit:+.0%}"

    def text(self):
        sign = "<=" if self.side == "max" else ">="
        verdict = "met" if self.met else "MISSED"
        return (f"{self.name:26} {self.predicted:9.4g} {UNITS[self.key]:5} target {sign} {self.target:<7.4g} "
                f"limit {self.limit:<6g} margin {self.margin:>9}  {verdict}")

    def miss(self):
        sign, gap = ("<=", "over") if self.side == "max" else (">=", "short of")
        unit = UNITS[self.key]
        return (f"{self.name}: {self.predicted:.4g} {unit} predicted at {self.corner}, "
                f"{abs(self.predicted - self.target):.3g} {unit} {gap} the target {sign} {self.target:.4g} {unit} "
                f"(limit {self.limit:g} {unit})")


def rows(spec, prediction):
    """Every row that the sizing aims at, with the engine's figure at tt."""
    target = limits(spec)
    names = {key: next(row.get("name", key) for row in spec.rows if row.get("figure") == figure)
             for key, (figure, _) in ROWS.items()}
    names["offset"] += f" ({OFFSET_SIGMAS:g} sigma)"
    predicted = predict.predicted_figures(prediction)
    predicted["offset"] = OFFSET_SIGMAS * predicted.pop("offset_sigma")
    return [Row(key, names[key], predicted[key], target[key], ROWS[key][1]) for key in ROWS]


def corner_rows(spec, prediction, corner_name):
    """The rows of CORNER_MARGINS with the engine's figure at another corner."""
    return [dataclasses.replace(row, corner=corner_name) for row in rows(spec, prediction) if row.key in CORNER_MARGINS]


def rank(shortfalls):
    """(largest shortfall, sum of the positive ones), the less the closer to every target."""
    return max(shortfalls), sum(max(value, 0.0) for value in shortfalls)


def ranking(found):
    """The rank of a sizing's rows."""
    return rank([row.shortfall for row in found])


class Passives:
    """The kit's MiM and res_xhigh_po at a corner, each geometry measured once and reused by every choice."""

    def __init__(self, corner, folder, pdk_root=None):
        self.corner, self.folder, self.pdk_root = corner, Path(folder), pdk_root
        self.found = {}

    def measure(self, corner, side, units, rc_w, rc_l, folder, pdk_root=None):
        key = (side, units, rc_w, rc_l)
        if key not in self.found:
            self.found[key] = passives.measure(corner, side, units, rc_w, rc_l, folder, pdk_root)
        return self.found[key]

    def cc(self, side, units):
        folder = Path(self.folder, f"cc_{side:g}x{units}")
        return self.measure(self.corner, side, units, 1.41, 2.0, folder, self.pdk_root)[0]

    def mim(self, target):
        return mim_units(target, self.corner, Path(self.folder, "mim"), self.pdk_root, self.measure)

    def rc(self, target):
        return xhigh_po(target, self.corner, Path(self.folder, "rc"), self.pdk_root, self.measure)

    def resistance(self, width, length):
        """Rc of a drawn width and length, from the two lengths that xhigh_po measured at that width."""
        r_a, per_um = _per_um(self.corner, width, Path(self.folder, "rc"), self.pdk_root, self.measure)
        return r_a + (length - 2.0) * per_um


class EngineCorner:
    """A corner as the engine sees it: the gm/ID tables of its process and temperature, the bench at its supply,
    and the kit's passives there."""

    def __init__(self, corner, spec, tables_folder, folder, pdk_root=None):
        if corner.temp not in tables.TEMPS:
            raise SizingError(f"{spec.source}: no gm/ID table at {corner.temp:g} C for corner {corner.name} (the "
                              f"tables are swept at {', '.join(f'{temp:g}' for temp in tables.TEMPS)} C)")
        self.corner, self.pdk_root = corner, pdk_root
        self.nmos = tables.load(amplifier.NFET, corner.process, corner.temp, tables_folder)
        self.pmos = tables.load(amplifier.PFET, corner.process, corner.temp, tables_folder)
        bench = spec.bench
        self.conditions = amplifier.Conditions(corner.vdd, bench["common_mode"], bench["load"],
                                               bench["reference_current"])
        self.measured = Passives(corner, Path(folder, f"passives_{corner.name}"), pdk_root)

    def text(self):
        corner = self.corner
        passives_text = "" if corner.res is None else f", Cc and Rc {corner.cap}"
        return f"{corner.name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V{passives_text})"

    def predict(self, sizing, mismatch):
        """The engine's figures of a record with Cc and Rc from the two-size fits of the kit's passives here."""
        cc = self.measured.cc(sizing.cc_unit_side_um, sizing.cc_units)
        rc = self.measured.resistance(sizing.rc_w_um, sizing.rc_l_um)
        return amplifier.predict(sizing, self.nmos, self.pmos, self.conditions, cc, rc, mismatch)

    def predict_drawn(self, sizing, mismatch, folder):
        """The engine's figures of a record with Cc and Rc measured as drawn."""
        cc, rc = passives.of_record(sizing, self.corner, Path(folder, f"drawn_{self.corner.name}"), self.pdk_root)
        return amplifier.predict(sizing, self.nmos, self.pmos, self.conditions, cc, rc, mismatch)


def worst_corner(spec):
    """The corner of WORST_CORNER from the spec's supply and temperature."""
    return corners.Corner(WORST_CORNER, WORST_PROCESS, spec.temp_max, spec.vdd_min, res="low", cap="low")


def size(spec, tables_folder, folder, pdk_root=None):
    """The hand sizing of a spec: the procedure's first choice, and where its prediction at tt or at the worst
    corner misses a row, the choice that meets every row with the least supply current, or else the one that
    misses by the least."""
    log = Log()
    target = limits(spec)
    typical = EngineCorner(corners.Corner("tt_nominal", "tt", 27, spec.vdd_nom), spec, tables_folder, folder,
                           pdk_root)
    worst = EngineCorner(worst_corner(spec), spec, tables_folder, folder, pdk_root)
    mismatch = engine.kit_mismatch(pdk_root=pdk_root)

    def attempt(choice):
        trial_log = Log()
        sized, prediction = design(choice, target, typical.conditions, typical.nmos, typical.pmos, mismatch,
                                   typical.measured, worst.measured, trial_log)
        found = rows(spec, prediction) + corner_rows(spec, worst.predict(sized, mismatch), WORST_CORNER)
        return sized, trial_log, found, prediction

    first = Choice()
    log.add(f"first choice: {first.text()}")
    try:
        sized, first_log, found, prediction = attempt(first)
    except engine.EngineError as error:
        log.add(f"the first choice cannot be drawn or biased ({error})")
        found = None
    else:
        log.steps += first_log.steps
        _add_rows(log, found, worst)
        if all(row.met for row in found):
            return _finish(spec, sized, first, typical, worst, mismatch, folder, log)
        missed = ", ".join(f"{row.name} at {row.corner}" for row in found if not row.met)
        log.add(f"the first choice misses {missed}, so the other choices of Cc, M6's gm/ID, the lengths and p2 "
                f"are tried")

    best = None
    tried = failed = meeting = 0
    choices = itertools.product(CC_OVER_LOAD_CHOICES, M6_GM_ID_CHOICES, (None, *LENGTH_CHOICES_UM), M6_L_CHOICES_UM,
                                P2_CHOICES)
    for values in choices:
        choice = Choice(*values)
        if choice == first:
            continue
        tried += 1
        try:
            sized, trial_log, found, prediction = attempt(choice)
        except engine.EngineError:
            failed += 1
            continue
        met = all(row.met for row in found)
        meeting += met
        standing = (0, prediction.supply_current) if met else (1, *ranking(found))
        if best is None or standing < best[0]:
            best = (standing, choice, sized, trial_log)
    log.add(f"{tried} other choices tried: {meeting} meet every row, {failed} cannot be drawn or biased")
    if best is None:
        raise SizingError(f"{spec.source}: no choice of the hand sizing can be drawn or biased")
    _, choice, sized, trial_log = best
    verdict = "meets every row with the least supply current" if meeting else "misses its targets by the least"
    log.add(f"chosen: {choice.text()}, which {verdict}")
    log.steps += trial_log.steps
    return _finish(spec, sized, choice, typical, worst, mismatch, folder, log)


def _add_rows(log, found, worst):
    log.add("predicted at tt against every row:")
    log.steps += [f"  {row.text()}" for row in found if row.corner == "tt"]
    log.add(f"predicted at {worst.text()}:")
    log.steps += [f"  {row.text()}" for row in found if row.corner != "tt"]


def _finish(spec, sized, choice, typical, worst, mismatch, folder, log):
    """The chosen sizing's predictions with its Cc and Rc measured as drawn, and the rows they miss."""
    prediction = typical.predict_drawn(sized, mismatch, folder)
    worst_prediction = worst.predict_drawn(sized, mismatch, folder)
    found = rows(spec, prediction) + corner_rows(spec, worst_prediction, WORST_CORNER)
    log.add(f"with Cc ({prediction.cc * 1e12:.3f} pF) and Rc ({prediction.rc:.0f} Ohm) measured as drawn at tt, and "
            f"{worst_prediction.cc * 1e12:.3f} pF and {worst_prediction.rc:.0f} Ohm at {WORST_CORNER}:")
    _add_rows(log, found, worst)
    missed = tuple(row for row in found if not row.met)
    result = Result(dataclasses.replace(sized, cell=spec.design), prediction, log, [row.miss() for row in missed],
                    choice, missed, worst, worst_prediction)
    log.steps += result.loop_lines()
    return result


def design(choice, target, conditions, nmos, pmos, mismatch, measured, low, log):
    """A record and its prediction at tt for one set of choices, each step written to the log. measured holds the
    passives at tt and low those at the resistor's low corner."""
    load, iref = conditions.load, conditions.iref

    # Cc from the load
    cc_target = choice.cc_over_load * load
    side, cc_units = measured.mim(cc_target)
    cc = measured.cc(side, cc_units)
    log.add(f"Cc = {choice.cc_over_load:g} CL = {cc_target * 1e12:.3g} pF, drawn as {cc_units} MiM units of {side:g} "
            f"um, {cc * 1e12:.3f} pF")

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
    lengths = LENGTH_CHOICES_UM if choice.pair_l_um is None else (choice.pair_l_um,)
    chosen = None
    for length in lengths:
        trial_log = Log()
        sizing, prediction = _trial(length, choice, pair_gm_id, i5, k5, omega_u, cc, side, cc_units, nmos, pmos,
                                    mismatch, conditions, sigma_target, measured, low, trial_log)
        if choice.pair_l_um is None:
            log.add(f"L = {length:g} um: gain {prediction.gain_db:.1f} dB against {gain_target:g} dB, offset sigma "
                    f"{prediction.offset_sigma * 1e3:.2f} mV against {sigma_target * 1e3:.2f} mV")
        chosen = (sizing, prediction, trial_log)
        if prediction.gain_db >= gain_target and prediction.offset_sigma <= sigma_target:
            break
    sizing, prediction, trial_log = chosen
    log.steps += trial_log.steps
    log.add(f"supply current (1 + k5 + k7) Iref = {prediction.supply_current * 1e6:.1f} uA against "
            f"{target['supply_current']:g} uA")
    return sizing, prediction


def _trial(length, choice, pair_gm_id, i5, k5, omega_u, cc, side, cc_units, nmos, pmos, mismatch, conditions,
           sigma_target, measured, low, log):
    iref = conditions.iref
    m6_l = choice.m6_l_um

    # input pair at its gm/ID
    pair = pmos.at_gm_id(length * 1e-6, pair_gm_id, SIZING_VDS)
    w1 = (i5 / 2) / pair.id_w * 1e6
    log.add(f"M1, M2: id/W = {pair.id_w:.4g} A/m at gm/ID {pair_gm_id:.2f} and L = {length:g} um, "
            f"W = I5/2 / (id/W) = {w1:.2f} um")
    mirror_length = next(step for step in kit.LENGTHS_UM if step > length)
    gm1 = pair_gm_id * i5 / 2

    def second_stage(point6, w6, c_devices):
        """gmII from p2 with CI and CII grown by M6's own capacitances, and k7 from gmII."""
        c_i = point6.cgg_w * w6 * 1e-6 + c_devices
        c_ii = conditions.load + point6.cdd_w * w6 * 1e-6
        gm_ii = choice.p2_over_omega_u * omega_u * (cc * c_i + cc * c_ii + c_i * c_ii) / cc
        return gm_ii, max(1, math.ceil(gm_ii / (point6.gm_id * iref) - 1e-9)), c_i, c_ii

    if choice.m6_gm_id is None:
        # mirror in strong inversion at the next length up, for its share of the offset, then wider if the offset
        # asks
        mirror = nmos.at_gm_id(mirror_length * 1e-6, MIRROR_GM_ID, SIZING_VDS)
        w3 = (i5 / 2) / mirror.id_w * 1e6
        gm3 = MIRROR_GM_ID * i5 / 2
        pair_sigma = engine.pair_sigma(mismatch[amplifier.PFET], w1 * length * 1e-12, w1 * length * 1e-12)
        load_sigma = engine.pair_sigma(mismatch[amplifier.NFET], w3 * mirror_length * 1e-12,
                                       w3 * mirror_length * 1e-12)
        sigma = engine.offset_sigma(pair_sigma, load_sigma, gm1, gm3)
        log.add(f"M3, M4: gm/ID {MIRROR_GM_ID:g} /V at L = {mirror_length:g} um, W = {w3:.2f} um; offset sigma "
                f"sqrt(({pair_sigma * 1e3:.2f} mV)^2 + (gm3/gm1 x {load_sigma * 1e3:.2f} mV)^2) = {sigma * 1e3:.2f} mV")
        if sigma > sigma_target:
            # Both areas scale together, and at a fixed current the pair's gm/ID rises a little with its width.
            scale = (sigma / sigma_target) ** 2
            w1 *= scale
            w3 *= scale
            log.add(f"the offset asks for {scale:.2f} times the gate areas: W1 = {w1:.2f} um, W3 = {w3:.2f} um")

        # The balance condition sets M6 at the current density of M4 scaled by the lengths, so its gm/ID is fixed
        # by the mirror, and only k7 and M6's width remain.
        unit3, units3 = split(w3, even=True)
        aspect4 = unit3 * units3 / mirror_length
        density6 = (i5 / 2) / (aspect4 * m6_l * 1e-6)
        point6 = nmos.at_density(m6_l * 1e-6, density6, conditions.vcm)
        c_devices = (pair.cdd_w * w1 + mirror.cdd_w * w3) * 1e-6
        w6 = 0.0
        for _ in range(6):
            gm_ii, k7, c_i, c_ii = second_stage(point6, w6, c_devices)
            w6 = engine.balanced_aspect6(aspect4, k5, k7) * m6_l
        stage2 = (f"M6 at the density of M4 (balance), gm/ID {point6.gm_id:.2f} /V, so I6 = gmII / gm/ID and "
                  f"k7 = {k7} ({k7 * iref * 1e6:g} uA); (W/L)6 = 2 (k7/k5)(W/L)4 = {w6 / m6_l:.2f}, "
                  f"W6 = {w6:.2f} um at L = {m6_l:g} um")
    else:
        # M6 at its chosen gm/ID, and the mirror's W/L from the balance (W/L)4 = (k5 / 2 k7)(W/L)6, so that VGS4
        # still equals VGS6
        point6 = nmos.at_gm_id(m6_l * 1e-6, choice.m6_gm_id, conditions.vcm)
        c_devices = pair.cdd_w * w1 * 1e-6
        w6 = 0.0
        for _ in range(6):
            gm_ii, k7, c_i, c_ii = second_stage(point6, w6, c_devices)
            w6 = k7 * iref / point6.id_w * 1e6
            w3 = w6 / m6_l * k5 / (2 * k7) * mirror_length
            mirror = nmos.at_density(mirror_length * 1e-6, (i5 / 2) / (w3 * 1e-6), SIZING_VDS)
            c_devices = (pair.cdd_w * w1 + mirror.cdd_w * w3) * 1e-6
        gm3 = mirror.gm_id * i5 / 2
        pair_sigma = engine.pair_sigma(mismatch[amplifier.PFET], w1 * length * 1e-12, w1 * length * 1e-12)
        load_sigma = engine.pair_sigma(mismatch[amplifier.NFET], w3 * mirror_length * 1e-12,
                                       w3 * mirror_length * 1e-12)
        sigma = engine.offset_sigma(pair_sigma, load_sigma, gm1, gm3)
        log.add(f"M3, M4 from the balance: W = {w3:.2f} um at L = {mirror_length:g} um, gm/ID {mirror.gm_id:.2f} /V; "
                f"offset sigma sqrt(({pair_sigma * 1e3:.2f} mV)^2 + (gm3/gm1 x {load_sigma * 1e3:.2f} mV)^2) = "
                f"{sigma * 1e3:.2f} mV")
        mirror_share = load_sigma * gm3 / gm1
        if sigma > sigma_target and mirror_share < sigma_target:
            # the balance holds the mirror, so only the pair grows
            scale = (pair_sigma / math.sqrt(sigma_target ** 2 - mirror_share ** 2)) ** 2
            w1 *= scale
            log.add(f"the offset asks for {scale:.2f} times the pair's gate area: W1 = {w1:.2f} um")
        stage2 = (f"M6 at gm/ID {choice.m6_gm_id:g} /V, so I6 = gmII / gm/ID and k7 = {k7} ({k7 * iref * 1e6:g} uA), "
                  f"W6 = {w6:.2f} um at L = {m6_l:g} um")

    log.add(f"p2 = {choice.p2_over_omega_u:g} omega_u: gmII = p2 (Cc CI + Cc CII + CI CII)/Cc = {gm_ii * 1e3:.3f} mS "
            f"with CI = {c_i * 1e12:.3f} pF and CII = {c_ii * 1e12:.2f} pF")
    log.add(stage2)
    unit1, units1 = split(w1, even=True)
    unit3, units3 = split(w3, even=True)
    unit6, units6 = split(w6, even=False)

    # Rc from 1/gmII, raised so that the zero lands on p2 (Operational Amplifiers II, Part 7.A). It is raised again
    # by the resistor's spread to its low corner, because a zero above p2 there costs the most phase margin.
    rc_target = engine.cancelling_resistor(k7 * iref * point6.gm_id, cc, c_i, c_ii)
    rc_w, rc_l = measured.rc(rc_target)
    spread = measured.resistance(rc_w, rc_l) / low.resistance(rc_w, rc_l)
    rc_w, rc_l = measured.rc(rc_target * spread)
    log.add(f"Rc = (1/gmII)(CI + CII + Cc)/Cc = {rc_target:.0f} Ohm, times {spread:.3f} for the resistor's low corner "
            f"at {low.corner.name}, {rc_target * spread:.0f} Ohm, a res_xhigh_po of {rc_w:g} x {rc_l:g} um")

    sizing = record.check(record.Record(
        cell="hand",
        m1=record.Group(unit1, length, units1),
        m2=record.Group(unit1, length, units1),
        mirror=record.Group(unit3, mirror_length, units3),
        bias_unit_w_um=BIAS_UNIT_W_UM,
        bias_l_um=length,
        k5=k5,
        k7=k7,
        m6=record.Group(unit6, m6_l, units6),
        cc_unit_side_um=side,
        cc_units=cc_units,
        rc_w_um=rc_w,
        rc_l_um=rc_l,
        source="hazsize size",
    ))
    log.add(f"units: M1 and M2 {units1} x {unit1:g}/{length:g} um, M3 and M4 {units3} x {unit3:g}/{mirror_length:g} "
            f"um, M6 {units6} x {unit6:g}/{m6_l:g} um, bias unit {BIAS_UNIT_W_UM:g}/{length:g} um")

    prediction = amplifier.predict(sizing, nmos, pmos, conditions, measured.cc(side, cc_units),
                                   measured.resistance(rc_w, rc_l), mismatch)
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
