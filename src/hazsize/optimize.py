"""Sizing by optimization: an Optuna study over batch ngspice runs at every corner, starting from the hand sizing.

The study lives in an SQLite file, so a larger trial count extends it and an interrupted run resumes where it stopped.
Optuna's samplers keep their random state in memory, so we set a new sampler before every trial, seeded from the
seed and the count of finished trials, and a resumed study draws the same trials as one that ran without a break.
Each trial's figures are stored with it, so that a record can be written again without a simulation."""

import contextlib
import dataclasses
import hashlib
import json
import math
import shutil
import sys
import warnings
from pathlib import Path

import numpy
import optuna
import sqlalchemy.exc
from optuna.trial import TrialState

from hazsize import amplifier, corners, engine, kit, ngspice, record, schematic, sizing, tables
from hazsize.files import read_text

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
# the rows that a trial is held to, in the order of its constraints, and their units
ROWS = (*MARGINS, "offset")
UNITS = sizing.UNITS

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


class Infeasible(OptimizeError):
    """A study without a feasible trial: .text is the least-violating trial's record, .blocking a text per row that
    it misses."""

    def __init__(self, message, text, blocking):
        super().__init__(message)
        self.text = text
        self.blocking = blocking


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
    return {row: value for row, (value, _) in worst_corners(figures).items()}


def worst_corners(figures):
    """(worst figure, its corner) of each row; on a tie the first corner in order."""
    found = {}
    for row, figure in ROW_FIGURES.items():
        pick = max if row == "supply_current" else min
        corner = pick(figures, key=lambda name: figures[name][figure])
        found[row] = (figures[corner][figure], corner)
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


def worst_margin(violations):
    """The row of the largest violation and the violation; on a tie the first row in order."""
    index = max(range(len(ROWS)), key=lambda number: violations[number])
    return ROWS[index], violations[index]


def line(number, found, offset, violations, best):
    row, margin = worst_margin(violations)
    feasible = all(value <= 0 for value in violations)
    figures = (f"gain {found['dc_gain']:.1f} dB, ugf {found['ugf']:.2f} MHz, pm {found['phase_margin']:.1f} deg, "
               f"rise {found['slew_rise']:.2f}, fall {found['slew_fall']:.2f} V/us, idd {found['supply_current']:.1f} uA, "
               f"offset bound {offset:.2f} mV")
    best_text = "none yet" if best is None else f"{best:.1f} uA"
    return (f"trial {number}: worst {row} {margin:+.1%}, {figures}, {'feasible' if feasible else 'infeasible'}, "
            f"best {best_text}")


def blocking(row, value, corner, limit, violation):
    """A row that a trial misses: its worst figure and corner against its limit with the margin."""
    unit = UNITS[row]
    if row == "offset":
        return (f"offset: bound {value:.4g} mV, abs(vos) at tt plus {sizing.OFFSET_SIGMAS:g} sigma, against the limit "
                f"{limit:g} mV, {violation:+.1%} of the limit")
    kind, margin = MARGINS[row]
    if row == "supply_current":
        target, sense = limit * (1 - margin), "less"
    elif kind == "relative":
        target, sense = limit * (1 + margin), "plus"
    else:
        target, sense = limit + margin, "plus"
    if margin == 0:
        held = "the limit"
    elif kind == "relative":
        held = f"the limit {limit:g} {unit} {sense} {margin:.0%}"
    else:
        held = f"the limit {limit:g} {unit} {sense} {margin:g} {unit}"
    return f"{row}: {value:.4g} {unit} at {corner} against {target:.4g} {unit} ({held}), {violation:+.1%} of the limit"


def feasible(trial):
    return all(value <= 0 for value in trial.user_attrs["constraints"])


def best_trial(trials):
    """The feasible trial of least current; on a tie the lower trial number. None if no trial is feasible."""
    return min((trial for trial in trials if feasible(trial)), key=lambda trial: (trial.value, trial.number),
               default=None)


def least_violating(trials):
    """The trial of least largest violation; ties go to the least sum of violations above zero, then to the lower
    trial number."""
    def key(trial):
        return (*sizing.rank(trial.user_attrs["constraints"]), trial.number)

    return min(trials, key=key, default=None)


def rebuild(trial, hand, bounds):
    """A stored trial's record, from its params."""
    return suggest(optuna.trial.FixedTrial(trial.params), hand, bounds)


# the study in its storage

SAMPLERS = ("tpe", "random")

# what a study is made from, in the order in which a difference is reported
INPUTS = {
    "spec": "the spec file's text",
    "limits": "the limits",
    "hand": "the hand sizing's record",
    "corners": "the corners",
    "corner_conditions": "the corners' conditions",
    "seed": "the seed",
    "sampler": "the sampler",
    "space": "the search space",
    "warm_starts": "the warm starts",
    "optuna": "the optuna version",
}


def _stored_constraints(trial):
    return trial.user_attrs["constraints"]


def known_sampler(name):
    if name not in SAMPLERS:
        raise OptimizeError(f"sampler {name!r} is neither tpe nor random")


def sampler(name, seed):
    """A new sampler for one trial. Multivariate TPE follows the ties between sizes (pair width and Cc, k7 and M6)
    that one dimension at a time cannot see."""
    known_sampler(name)
    if name == "tpe":
        # multivariate and constraints_func are marked experimental in optuna 4.9, which is pinned
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.TPESampler(seed=seed, multivariate=True, constraints_func=_stored_constraints)
    return optuna.samplers.RandomSampler(seed=seed)


def study_name(design, sampler_name, seed):
    return f"{design}_{sampler_name}_seed{seed}"


def _first_line(error):
    return str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__


def open_storage(path):
    """The Optuna storage in an SQLite file, which is created if missing."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        return optuna.storages.RDBStorage(f"sqlite:///{path.resolve()}")
    except (OSError, RuntimeError, sqlalchemy.exc.SQLAlchemyError) as error:
        raise OptimizeError(f"{path}: not readable as an Optuna study storage ({_first_line(error)}); remove it to "
                            f"start again") from None


def digest(value):
    text = value if isinstance(value, str) else json.dumps(value, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def made_from(spec, spec_path, hand, every_corner, seed, sampler_name, bounds, starts):
    """The inputs of a study, as it stores them."""
    space = {"unit_w": UNIT_W_STEPS, "pair_l": PAIR_LENGTHS, "mirror_l": MIRROR_LENGTHS, "bias_l": BIAS_LENGTHS,
             "m6_l": M6_LENGTHS, "pair_units": PAIR_UNITS, "mirror_units": MIRROR_UNITS, "m6_units": M6_UNITS,
             "cc_units": CC_UNITS, "rc_l": RC_L_STEPS, "ratios": bounds}
    return {
        "spec": digest(read_text(spec_path, OptimizeError)),
        "limits": digest(sizing.limits(spec)),
        "hand": digest(record.text(hand, [])),
        "corners": [corner.name for corner in every_corner],
        "corner_conditions": digest([dataclasses.astuple(corner) for corner in every_corner]),
        "seed": seed,
        "sampler": sampler_name,
        "space": digest(space),
        "warm_starts": digest(starts),
        "optuna": optuna.__version__,
    }


def _shown(value):
    if isinstance(value, str) and len(value) == 64:
        return f"sha256 {value[:12]}"
    return "nothing" if value is None else json.dumps(value)


def _check_inputs(stored, found, path, name):
    again = f"remove {path}, or the study {name} in it, to start again"
    if not isinstance(stored, dict):
        raise OptimizeError(f"{path}: the study {name} stores no inputs, because its creation was cut short; {again}")
    for key, label in INPUTS.items():
        if stored.get(key) != found[key]:
            raise OptimizeError(f"{path}: the study {name} was made from other inputs, the first of them {label} "
                                f"({_shown(stored.get(key))} stored, {_shown(found[key])} now); {again}")


def _resume(backend, study_id):
    """Marks each trial that an interrupted run left running as failed. Returns the resume point and the warm
    starts to enqueue again."""
    finished = len(backend.get_all_trials(study_id, deepcopy=False, states=(TrialState.COMPLETE,)))
    running = backend.get_all_trials(study_id, deepcopy=False, states=(TrialState.RUNNING,))
    waiting = backend.get_all_trials(study_id, deepcopy=False, states=(TrialState.WAITING,))
    pending = []
    for trial in running:
        backend.set_trial_state_values(backend.get_trial_id_from_study_id_trial_number(study_id, trial.number),
                                       TrialState.FAIL)
        if "fixed_params" in trial.system_attrs:
            pending.append(trial.system_attrs["fixed_params"])

    # A warm start that was left running goes back ahead of those still waiting, so that the warm starts keep
    # their order: each waiting trial takes the params of the one before it, and the last is enqueued anew.
    if pending:
        queue = pending + [trial.system_attrs.get("fixed_params", {}) for trial in waiting]
        for trial, params in zip(waiting, queue):
            backend.set_trial_system_attr(backend.get_trial_id_from_study_id_trial_number(study_id, trial.number),
                                          "fixed_params", params)
        pending = queue[len(waiting):]
    return {"finished": finished, "failed": [trial.number for trial in running]}, pending


def _open(backend, path, name, found, starts, trials, seed, sampler_name, out):
    """The study: created with its warm starts, or read back and, if it needs more trials, resumed."""
    try:
        study_id = backend.get_study_id_from_name(name)
    except KeyError:
        search = optuna.create_study(storage=backend, study_name=name, direction="minimize",
                                     sampler=sampler(sampler_name, seed))
        for params in starts:
            search.enqueue_trial(params)
        search.set_user_attr("resumes", [])
        search.set_user_attr("made_from", found)
        print(f"a new study {name} in {path}, with {len(starts)} warm start{'' if len(starts) == 1 else 's'}",
              file=out, flush=True)
        return search

    attrs = backend.get_study_user_attrs(study_id)
    _check_inputs(attrs.get("made_from"), found, path, name)
    finished = len(backend.get_all_trials(study_id, deepcopy=False, states=(TrialState.COMPLETE,)))
    if finished >= trials:
        print(f"the study {name} in {path} holds {finished} finished trials, so no trial is run", file=out,
              flush=True)
        return optuna.load_study(study_name=name, storage=backend, sampler=sampler(sampler_name, seed))

    point, pending = _resume(backend, study_id)
    search = optuna.load_study(study_name=name, storage=backend, sampler=sampler(sampler_name, seed))
    for params in pending:
        search.enqueue_trial(params)
    search.set_user_attr("resumes", list(attrs.get("resumes", [])) + [point])
    print(f"resuming the study {name} in {path} {_point(point)}", file=out, flush=True)
    return search


def _need_tt(every_corner):
    if "tt" not in {corner.name for corner in every_corner}:
        raise OptimizeError("the corners must include tt, where the offset bound is taken")


@contextlib.contextmanager
def _storage_errors(path, name):
    """A failed read or write of the storage as an OptimizeError that names the file."""
    try:
        yield
    except sqlalchemy.exc.SQLAlchemyError as error:
        raise OptimizeError(f"{path}: the study {name} cannot be read or written ({_first_line(error)})") from None


def study(spec, spec_path, hand, every_corner, tables_folder, folder, storage, trials=TRIALS, seed=SEED, workers=None,
          out=sys.stdout, first=None, sampler_name="tpe"):
    """Runs the study in the storage file until it holds the given count of finished trials, and returns it. A new
    study's first trials are the warm starts from the hand sizing, unless a list of other choices is given."""
    limits = sizing.limits(spec)
    _need_tt(every_corner)
    known_sampler(sampler_name)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    bounds = ratios(limits, spec.bench["reference_current"])
    starts = first or warm_starts(hand, bounds)
    found = made_from(spec, spec_path, hand, every_corner, seed, sampler_name, bounds, starts)
    path = Path(storage)
    name = study_name(spec.design, sampler_name, seed)
    backend = open_storage(path)
    with _storage_errors(path, name):
        search = _open(backend, path, name, found, starts, trials, seed, sampler_name, out)
        _run(search, spec, hand, every_corner, tables_folder, Path(folder, name), limits, bounds, trials, seed,
             workers, out, sampler_name)
    return search


def _run(search, spec, hand, every_corner, tables_folder, folder, limits, bounds, trials, seed, workers, out,
         sampler_name):
    finished = search.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
    if len(finished) >= trials:
        return
    nmos = tables.load(amplifier.NFET, "tt", 27, tables_folder)
    pmos = tables.load(amplifier.PFET, "tt", 27, tables_folder)
    mismatch = engine.kit_mismatch()
    conditions = amplifier.Conditions(spec.vdd_nom, spec.bench["common_mode"], spec.bench["load"],
                                      spec.bench["reference_current"])
    chosen = best_trial(finished)
    best = None if chosen is None else chosen.value
    count = len(finished)
    while count < trials:
        search.sampler = sampler(sampler_name, seed + count)
        trial = search.ask()
        candidate = suggest(trial, hand, bounds)

        # An earlier study of the same name may have left this folder, so it starts empty.
        runs = Path(folder, f"trial_{trial.number}")
        if runs.exists():
            shutil.rmtree(runs)

        try:
            figures = schematic.measure(candidate, spec, every_corner, runs, workers, "hazsize size")
            offset = offset_bound(candidate, figures, nmos, pmos, conditions, mismatch)
        except (ngspice.NgspiceError, engine.EngineError) as error:
            trial.set_user_attr("constraints", [FAILED_VIOLATION] * len(ROWS))
            trial.set_user_attr("failure", str(error)[:300])
            print(f"trial {trial.number}: failed ({str(error)[:120]}), infeasible", file=out, flush=True)
            search.tell(trial, FAILED_CURRENT_UA)
            count += 1
            continue

        violations = constraints(figures, limits, offset)
        found = worst_corners(figures)
        values = {row: pair[0] for row, pair in found.items()}
        for key, value in (("figures", figures), ("worst", values),
                           ("worst_corners", {row: pair[1] for row, pair in found.items()}),
                           ("offset_bound", offset), ("constraints", violations)):
            trial.set_user_attr(key, value)
        current = values["supply_current"]
        if all(value <= 0 for value in violations) and (best is None or current < best):
            best = current
        print(line(trial.number, values, offset, violations, best), file=out, flush=True)
        search.tell(trial, current)
        count += 1


def _series(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _point(point):
    text = f"at {point['finished']} finished trial{'' if point['finished'] == 1 else 's'}"
    failed = point["failed"]
    if failed:
        numbers = _series([str(number) for number in failed])
        text += f" (trial{'' if len(failed) == 1 else 's'} {numbers} left running, marked failed)"
    return text


def resumed(points):
    """The header line that names each resume point."""
    return f"Resumed {_series([_point(point) for point in points])}."


def versions():
    return f"optuna {optuna.__version__}, numpy {numpy.__version__}, Python {sys.version.split()[0]}"


def rounded(figures):
    """Figures to seven significant digits, as ngspice prints them, so that a record reads the same each time."""
    return {corner: {key: float(f"{value:.7g}") for key, value in values.items()} for corner, values in figures.items()}


def header(spec_path, seed, trials, sampler_name, every_corner, resumes):
    """The record's first lines. A resume point after the record's last trial is left out, since it changed none
    of the trials that the record is made from."""
    sampler_text = "" if sampler_name == "tpe" else f", {sampler_name} sampler"
    lines = [f"Generated by `hazsize size {spec_path}` from {spec_path}, seed {seed}, {trials} trials{sampler_text}; "
             f"do not edit, size again.",
             f"Optimized over the corners {', '.join(corner.name for corner in every_corner)} with {versions()}."]
    points = [point for point in resumes if point["finished"] < trials]
    return lines + ([resumed(points)] if points else [])


def infeasible(trials, count, hand, bounds, limits, lines):
    """The Infeasible error of a study without a feasible trial, with the least-violating trial's record."""
    ran = [trial for trial in trials if "worst" in trial.user_attrs]
    if not ran:
        failure = trials[-1].user_attrs.get("failure", "no failure stored") if trials else "no trial stored"
        return OptimizeError(f"no trial of {count} ran to its end; the last failed with: {failure}")
    chosen = least_violating(ran)
    attrs = chosen.user_attrs
    texts = []
    for row, violation in zip(ROWS, attrs["constraints"]):
        if violation <= 0:
            continue
        if row == "offset":
            texts.append(blocking(row, attrs["offset_bound"], "tt", limits[row], violation))
        else:
            texts.append(blocking(row, attrs["worst"][row], attrs["worst_corners"][row], limits[row], violation))
    sized = dataclasses.replace(rebuild(chosen, hand, bounds), figures=rounded(attrs["figures"]))
    lines = [f"NOT feasible: no trial of {count} meets every row with its margin, and this is the least-violating "
             f"one, trial {chosen.number}."] + lines + [f"blocked by {text}" for text in texts]
    message = f"no feasible trial in {count}; the least-violating one, trial {chosen.number}, is blocked by " + \
        "; ".join(texts)
    return Infeasible(message, record.text(sized, lines), texts)


def size(spec, spec_path, every_corner, tables_folder, folder, storage, trials=None, seed=None, workers=None,
         out=sys.stdout, sampler_name="tpe"):
    """(record text, record) of the optimized amplifier, from the study in the storage file that starts from the
    hand sizing. Raises Infeasible when none of the study's first trials is feasible."""
    trials = TRIALS if trials is None else trials
    seed = SEED if seed is None else seed
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise OptimizeError(f"a study needs 1 trial or more, not {trials}")
    _need_tt(every_corner)
    known_sampler(sampler_name)

    hand_sizing = sizing.size(spec, tables_folder, Path(folder, "hand"))
    if hand_sizing.misses:
        print(f"the hand sizing misses {', '.join(str(miss) for miss in hand_sizing.misses)}; the study takes it as "
              f"its first trial all the same", file=out, flush=True)
    hand = hand_sizing.record
    search = study(spec, spec_path, hand, every_corner, tables_folder, Path(folder, "trials"), storage, trials, seed,
                   workers, out, sampler_name=sampler_name)

    limits = sizing.limits(spec)
    bounds = ratios(limits, spec.bench["reference_current"])
    with _storage_errors(storage, search.study_name):
        finished = search.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))[:trials]
        lines = header(spec_path, seed, trials, sampler_name, every_corner, search.user_attrs.get("resumes", []))
        chosen = best_trial(finished)
        if chosen is None:
            raise infeasible(finished, trials, hand, bounds, limits, lines)
        best = rebuild(chosen, hand, bounds)
        offset = _offset(search, chosen, best, spec, every_corner, Path(folder, "samples", search.study_name),
                         workers)
    best = dataclasses.replace(best, figures=rounded(chosen.user_attrs["figures"]), offset=offset)
    return record.text(best, lines), best


def _offset(search, chosen, best, spec, every_corner, folder, workers):
    """The offset over the mismatch samples of the chosen trial, run once and then read from the study."""
    key = f"offset_samples_trial_{chosen.number}"
    if key in search.user_attrs:
        return search.user_attrs[key]
    if folder.exists():
        shutil.rmtree(folder)
    found = schematic.offset_samples(best, spec, corners.find(every_corner, "tt"), folder, MISMATCH_SAMPLES,
                                     workers, "hazsize size")
    offset = {"samples": found["samples"], "mean_mv": float(f"{found['mean_mv']:.6g}"),
              "sigma_mv": float(f"{found['sigma_mv']:.6g}")}
    search.set_user_attr(key, offset)
    return offset
