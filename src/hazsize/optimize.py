"""Sizing by optimization: an Optuna study over batch ngspice runs at every corner, starting from the hand sizing."""

import dataclasses
import math
import sys
import warnings
from pathlib import Path

import numpy
import optuna

from hazsize import amplifier, corners, engine, kit, ngspice, record, schematic, sizing, tables

SEED = 7
TRIALS = 120
MISMATCH_SAMPLES = 30

# margins on the binding rows at the worst corner, which leave room for the layout's parasitics
MARGINS = {
    "dc_gain": ("absolute", 2.0),
    "ugf": ("relative", 0.10),
    "phase_margin": ("absolute", 5.0),
    "slew_rise": ("relative", 0.10),
    "slew_fall": ("relative", 0.10),
    "supply_current": ("relative", 0.0),
}
ROW_FIGURES = {"dc_gain": "dc_gain_db", "ugf": "ugf_mhz", "phase_margin": "pm_deg", "slew_rise": "rise_v_per_us",
               "slew_fall": "fall_v_per_us", "supply_current": "idd_ua"}

# a trial whose runs fail is infeasible by this much on every constraint, and costs this much current
FAILED_VIOLATION = 10.0
FAILED_CURRENT_UA = 1e4

# the search space; widths are counted in 5 nm steps so that every record lands on the grid
UNIT_W_STEPS = (1400, 3000)
PAIR_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0)
MIRROR_LENGTHS = (1.5, 2.0, 3.0, 4.0, 6.0)
BIAS_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0)
M6_LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0)
PAIR_UNITS = (2, 20)
MIRROR_UNITS = (2, 8)
M6_UNITS = (1, 16)
K5_MOST = 8
CC_UNITS = (1, 8)
RC_L_STEPS = (100, 1600)


class OptimizeError(engine.EngineError):
    pass


def steps(value_um):
    return round(value_um / kit.GRID_UM)


def um(count):
    return round(count * kit.GRID_UM, 3)


def ratios(limits, iref):
    """Bounds of k5 and k7: together with M8's unit they may not draw more than the supply current's limit."""
    units = math.floor(limits["supply_current"] * 1e-6 / iref + 1e-9)
    if units < 4:
        raise OptimizeError(f"a supply limit of {limits['supply_current']:g} uA leaves no room for k5 and k7")
    return {"k5": (1, min(K5_MOST, units - 3)), "k7": (2, units - 2)}


def start(hand, bounds):
    """The hand sizing as the study's first trial, each value held to the search space."""
    def clamp(value, bounds):
        return min(max(value, bounds[0]), bounds[1])

    def nearest(value, choices):
        return min(choices, key=lambda choice: abs(choice - value))

    return {
        "pair_w": clamp(steps(hand.m1.unit_w_um), UNIT_W_STEPS), "pair_l": nearest(hand.m1.l_um, PAIR_LENGTHS),
        "pair_units": clamp(hand.m1.units, PAIR_UNITS),
        "mirror_w": clamp(steps(hand.mirror.unit_w_um), UNIT_W_STEPS),
        "mirror_l": nearest(hand.mirror.l_um, MIRROR_LENGTHS), "mirror_units": clamp(hand.mirror.units, MIRROR_UNITS),
        "bias_w": clamp(steps(hand.bias_unit_w_um), UNIT_W_STEPS), "bias_l": nearest(hand.bias_l_um, BIAS_LENGTHS),
        "k5": clamp(hand.k5, bounds["k5"]), "k7": clamp(hand.k7, bounds["k7"]),
        "m6_w": clamp(steps(hand.m6.unit_w_um), UNIT_W_STEPS), "m6_l": nearest(hand.m6.l_um, M6_LENGTHS),
        "m6_units": clamp(hand.m6.units, M6_UNITS),
        "cc_units": clamp(hand.cc_units, CC_UNITS), "rc_l": clamp(steps(hand.rc_l_um), RC_L_STEPS),
    }


# The hand sizing aims high with its margins. The study also starts from it with less current in both stages,
# since TPE alone seldom finds the narrow feasible region at low current.
CURRENT_SCALES = (0.75, 0.5)


def warm_starts(hand, bounds):
    """The hand sizing, then the same with k5 and k7 scaled down, as the study's first trials."""
    params = start(hand, bounds)
    starts = [params]
    for scale in CURRENT_SCALES:
        scaled = dict(params, k5=max(bounds["k5"][0], round(params["k5"] * scale)),
                      k7=max(bounds["k7"][0], round(params["k7"] * scale)))
        if scaled not in starts:
            starts.append(scaled)
    return starts


def suggest(trial, hand, bounds):
    """A record from the trial's choices. The MiM side and Rc's width stay those of the hand sizing."""
    pair = record.Group(um(trial.suggest_int("pair_w", *UNIT_W_STEPS)),
                        trial.suggest_categorical("pair_l", PAIR_LENGTHS),
                        trial.suggest_int("pair_units", *PAIR_UNITS, step=2))
    mirror = record.Group(um(trial.suggest_int("mirror_w", *UNIT_W_STEPS)),
                          trial.suggest_categorical("mirror_l", MIRROR_LENGTHS),
                          trial.suggest_int("mirror_units", *MIRROR_UNITS, step=2))
    bias_w = um(trial.suggest_int("bias_w", *UNIT_W_STEPS))
    bias_l = trial.suggest_categorical("bias_l", BIAS_LENGTHS)
    k5 = trial.suggest_int("k5", *bounds["k5"])
    k7 = trial.suggest_int("k7", *bounds["k7"])
    m6 = record.Group(um(trial.suggest_int("m6_w", *UNIT_W_STEPS)), trial.suggest_categorical("m6_l", M6_LENGTHS),
                      trial.suggest_int("m6_units", *M6_UNITS))
    cc_units = trial.suggest_int("cc_units", *CC_UNITS)
    rc_l = um(trial.suggest_int("rc_l", *RC_L_STEPS))
    return record.check(dataclasses.replace(
        hand, m1=pair, m2=pair, mirror=mirror, bias_unit_w_um=bias_w, bias_l_um=bias_l, k5=k5, k7=k7, m6=m6,
        cc_units=cc_units, rc_l_um=rc_l, predicted=None, figures=None, offset=None, source="hazsize size"))


def worst(figures):
    """The worst figure of each row over the corners: the least for a lower limit, the greatest for an upper one."""
    found = {}
    for row, figure in ROW_FIGURES.items():
        values = [corner[figure] for corner in figures.values()]
        found[row] = max(values) if row == "supply_current" else min(values)
    return found


def constraints(figures, limits, offset_mv):
    """Violations of each row with its margin, as fractions of the limit; a value above zero breaks it."""
    found = worst(figures)
    violations = []
    for row, (kind, margin) in MARGINS.items():
        limit = limits[row]
        if row == "supply_current":
            violations.append((found[row] - limit * (1 - margin)) / limit)
        elif kind == "relative":
            violations.append((limit * (1 + margin) - found[row]) / limit)
        else:
            violations.append((limit + margin - found[row]) / limit)
    violations.append((offset_mv - limits["offset"]) / limits["offset"])
    return violations


def offset_bound(sizing_record, figures, nmos, pmos, conditions, mismatch):
    """abs(vos at tt) plus OFFSET_SIGMAS engine sigmas, in mV (design review R1)."""
    points, _ = amplifier.bias(sizing_record, nmos, pmos, conditions)
    sigma = amplifier.offset_sigma(sizing_record, points, mismatch)
    return abs(figures["tt"]["vos_mv"]) + sizing.OFFSET_SIGMAS * sigma * 1e3


def line(number, found, offset, feasible, best):
    figures = (f"gain {found['dc_gain']:.1f} dB, ugf {found['ugf']:.2f} MHz, pm {found['phase_margin']:.1f} deg, "
               f"rise {found['slew_rise']:.2f}, fall {found['slew_fall']:.2f} V/us, idd {found['supply_current']:.1f} uA, "
               f"offset bound {offset:.2f} mV")
    best_text = "none yet" if best is None else f"{best:.1f} uA"
    return f"trial {number}: {figures}, {'feasible' if feasible else 'infeasible'}, best {best_text}"


def study(spec, hand, every_corner, tables_folder, folder, trials=TRIALS, seed=SEED, workers=None, out=sys.stdout,
          first=None, sampler_name="tpe"):
    """Runs the study and returns (best record, its figures, the study). The first trials are the warm starts
    from the hand sizing, unless a list of other choices is given."""
    limits = sizing.limits(spec)
    if "tt" not in {corner.name for corner in every_corner}:
        raise OptimizeError("the corners must include tt, where the offset bound is taken")
    nmos = tables.load(amplifier.NFET, "tt", 27, tables_folder)
    pmos = tables.load(amplifier.PFET, "tt", 27, tables_folder)
    mismatch = engine.kit_mismatch()
    conditions = amplifier.Conditions(spec.vdd_nom, spec.bench["common_mode"], spec.bench["load"],
                                      spec.bench["reference_current"])
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # constraints_func is marked experimental in optuna 4.9, which is pinned
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    # Multivariate TPE follows the ties between sizes (pair width and Cc, k7 and M6) that one dimension at a time
    # cannot see.
    if sampler_name == "tpe":
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True,
                                             constraints_func=lambda trial: trial.user_attrs["constraints"])
    elif sampler_name == "random":
        sampler = optuna.samplers.RandomSampler(seed=seed)
    else:
        raise OptimizeError(f"sampler {sampler_name!r} is neither tpe nor random")
    search = optuna.create_study(direction="minimize", sampler=sampler)
    bounds = ratios(limits, spec.bench["reference_current"])
    for params in first or warm_starts(hand, bounds):
        search.enqueue_trial(params)
    best = {"current": None, "record": None, "figures": None}

    def objective(trial):
        candidate = suggest(trial, hand, bounds)
        try:
            figures = schematic.measure(candidate, spec, every_corner, Path(folder, f"trial_{trial.number}"), workers,
                                        "hazsize size")
            offset = offset_bound(candidate, figures, nmos, pmos, conditions, mismatch)
        except (ngspice.NgspiceError, engine.EngineError) as error:
            trial.set_user_attr("constraints", [FAILED_VIOLATION] * (len(MARGINS) + 1))
            trial.set_user_attr("failure", str(error)[:300])
            print(f"trial {trial.number}: failed ({str(error)[:120]}), infeasible", file=out, flush=True)
            return FAILED_CURRENT_UA
        violations = constraints(figures, limits, offset)
        trial.set_user_attr("constraints", violations)
        found = worst(figures)
        current = found["supply_current"]
        feasible = all(value <= 0 for value in violations)
        if feasible and (best["current"] is None or current < best["current"]):
            best.update(current=current, record=candidate, figures=figures)
        print(line(trial.number, found, offset, feasible, best["current"]), file=out, flush=True)
        return current

    search.optimize(objective, n_trials=trials)
    if best["record"] is None:
        raise OptimizeError(f"no feasible trial in {trials}")
    return best["record"], best["figures"], search


def versions():
    return f"optuna {optuna.__version__}, numpy {numpy.__version__}, Python {sys.version.split()[0]}"


def rounded(figures):
    """Figures to seven significant digits, as ngspice prints them, so that a record reads the same each time."""
    return {corner: {key: float(f"{value:.7g}") for key, value in values.items()} for corner, values in figures.items()}


def size(spec, spec_path, every_corner, tables_folder, folder, trials=None, seed=None, workers=None,
         out=sys.stdout, sampler_name="tpe"):
    """(record text, record) of the optimized amplifier, starting from the hand sizing."""
    trials = TRIALS if trials is None else trials
    seed = SEED if seed is None else seed
    if trials < 1:
        raise OptimizeError(f"a study needs 1 trial or more, not {trials}")
    hand, _, _ = sizing.size(spec, tables_folder, Path(folder, "hand"))
    hand = dataclasses.replace(hand, cell=spec.design)
    best, figures, _ = study(spec, hand, every_corner, tables_folder, Path(folder, "trials"), trials, seed, workers,
                             out, sampler_name=sampler_name)
    tt = corners.find(every_corner, "tt")
    offset = schematic.offset_samples(best, spec, tt, Path(folder, "samples"), MISMATCH_SAMPLES, workers,
                                      "hazsize size")
    offset = {"samples": offset["samples"], "mean_mv": float(f"{offset['mean_mv']:.6g}"),
              "sigma_mv": float(f"{offset['sigma_mv']:.6g}")}
    best = dataclasses.replace(best, figures=rounded(figures), offset=offset)
    sampler_text = "" if sampler_name == "tpe" else f", {sampler_name} sampler"
    header = [f"Generated by `hazsize size {spec_path}` from {spec_path}, seed {seed}, {trials} trials{sampler_text}; "
              f"do not edit, size again.",
              f"Optimized over the corners {', '.join(corner.name for corner in every_corner)} with {versions()}."]
    return record.text(best, header), best
