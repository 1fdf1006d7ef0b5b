"""Sizing by optimization: an Optuna study over batch ngspice runs at every corner, starting from the hand sizing."""

import contextlib
import dataclasses
import hashlib
import importlib.metadata
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
import warnings
from importlib import resources
from pathlib import Path

import numpy
import optuna
import sqlalchemy.exc
from optuna.trial import TrialState

from hazsize import amplifier, benches, corners, engine, kit, netlist, ngspice, record, schematic, sizing, tables, \
    topology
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


def row_margins(spec):
    """MARGINS with the phase margin's own margin where the spec's [optimizer] table gives one."""
    found = dict(MARGINS)
    if "phase_margin_deg" in spec.optimizer:
        found["phase_margin"] = ("absolute", spec.optimizer["phase_margin_deg"])
    return found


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
# Rc's body between its contacts is 0.16 um shorter than its length, and poly.1a asks for 0.35 um of it
RC_L_STEPS = (105, 1600)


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


def space(bounds):
    """Each search variable's range (least, most) or its choices. Widths and Rc's length are in grid steps."""
    return {"pair_w": UNIT_W_STEPS, "pair_l": PAIR_LENGTHS, "pair_units": PAIR_UNITS,
            "mirror_w": UNIT_W_STEPS, "mirror_l": MIRROR_LENGTHS, "mirror_units": MIRROR_UNITS,
            "bias_w": UNIT_W_STEPS, "bias_l": BIAS_LENGTHS, "k5": bounds["k5"], "k7": bounds["k7"],
            "m6_w": UNIT_W_STEPS, "m6_l": M6_LENGTHS, "m6_units": M6_UNITS, "cc_units": CC_UNITS, "rc_l": RC_L_STEPS}


IN_STEPS = {"pair_w", "mirror_w", "bias_w", "m6_w", "rc_l"}
CHOICES = {"pair_l", "mirror_l", "bias_l", "m6_l"}


def _hand_values(hand):
    return {"pair_w": hand.m1.unit_w_um, "pair_l": hand.m1.l_um, "pair_units": hand.m1.units,
            "mirror_w": hand.mirror.unit_w_um, "mirror_l": hand.mirror.l_um, "mirror_units": hand.mirror.units,
            "bias_w": hand.bias_unit_w_um, "bias_l": hand.bias_l_um, "k5": hand.k5, "k7": hand.k7,
            "m6_w": hand.m6.unit_w_um, "m6_l": hand.m6.l_um, "m6_units": hand.m6.units, "cc_units": hand.cc_units,
            "rc_l": hand.rc_l_um}


def _held(hand, bounds):
    """(hand value, value taken) of each search variable: the nearest choice, or the value held to its range."""
    values = _hand_values(hand)
    found = {}
    for name, allowed in space(bounds).items():
        value = values[name]
        if name in CHOICES:
            taken = min(allowed, key=lambda choice: abs(choice - value))
        else:
            count = steps(value) if name in IN_STEPS else value
            taken = min(max(count, allowed[0]), allowed[1])
        found[name] = (value, taken)
    return found


def start(hand, bounds):
    """The hand sizing as the study's first trial, each value held to the search space."""
    return {name: taken for name, (_, taken) in _held(hand, bounds).items()}


def clamps(hand, bounds):
    """(variable, hand value, value taken) of each variable where the first trial is not the hand sizing, widths
    and lengths in um."""
    found = []
    for name, (value, taken) in _held(hand, bounds).items():
        shown = um(taken) if name in IN_STEPS else taken
        if shown != value:
            found.append((name, value, shown))
    return found


def clamp_text(found):
    def size(name, value):
        return f"{value:g} um" if name in IN_STEPS or name in CHOICES else f"{value:g}"

    return ", ".join(f"{name} {size(name, value)} taken as {size(name, taken)}" for name, value, taken in found)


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


def constraints(figures, limits, offset_mv, margins=MARGINS):
    """Violations of each row with its margin, as fractions of the limit; a value above zero breaks it."""
    found = worst(figures)
    violations = []
    for row, (kind, margin) in margins.items():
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


def blocking(row, value, corner, limit, violation, margins=MARGINS):
    """A row that a trial misses: its worst figure and corner against its limit with the margin."""
    unit = UNITS[row]
    if row == "offset":
        return (f"offset: bound {value:.4g} mV, abs(vos) at tt plus {sizing.OFFSET_SIGMAS:g} sigma, against the limit "
                f"{limit:g} mV, {violation:+.1%} of the limit")
    kind, margin = margins[row]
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
    "benches": "the bench templates",
    "margins": "the margins",
    "row_figures": "the figures of the rows",
    "offset_sigmas": "the sigmas of the offset bound",
    "mismatch_samples": "the count of mismatch samples",
    "netlist_writer": "the netlist writer",
    "bench_runner": "the code that runs and reads the benches",
    "offset_code": "the code of the offset bound",
    "tables": "the gm/ID tables at tt",
    "models": "the kit's model files",
    "ngspice": "the ngspice version",
    "hazsize": "the hazsize version",
}

# the modules that render the amplifier's netlist, that fill, run and read the benches, and that give the offset
# bound from the tables
NETLIST_WRITER = (netlist, topology, kit)
BENCH_RUNNER = (schematic, benches, corners, ngspice)
OFFSET_CODE = (amplifier, engine)
PYPROJECT = Path(__file__).resolve().parents[2] / "pyproject.toml"
VERSION_LIMIT = 60

# An .include or a .lib line that names a file. A .lib line with one word opens a section and names none.
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]*\"|'[^']*'|\S+)([ \t]+\S+)?", re.I | re.M)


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


def trial_seed(seed, count):
    """The sampler's seed of the trial after count finished ones. Optuna's samplers keep their random state in
    memory, so each trial gets a new sampler, and a resumed study draws what one run without a break draws."""
    return int(numpy.random.SeedSequence([seed, count]).generate_state(1)[0])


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


def bench_templates():
    found = {entry.name: entry.read_text() for entry in resources.files("hazsize.benches").iterdir()
             if entry.name.endswith(".sp")}
    if not found:
        raise OptimizeError("the package holds no bench templates")
    return found


def sources(modules):
    return {module.__name__: read_text(module.__file__, OptimizeError) for module in modules}


def table_texts(tables_folder):
    """{file name: text} of the tables that the offset bound reads."""
    names = [f"{tables.table_name(device, 'tt', 27)}.csv" for device in (amplifier.NFET, amplifier.PFET)]
    return {name: read_text(Path(tables_folder, name), OptimizeError) for name in names}


def model_files(every_corner, pdk_root=None):
    """{path under the kit: text} of every file that the corners' deck headers include, and of every file that
    those include in turn. A file named on a .lib line is taken whole, not only the section that it names."""
    root = corners.library(pdk_root).parents[2].resolve()
    queue = [Path(line.split(None, 1)[1]) for corner in every_corner for line in corners.header(corner, pdk_root)
             if line.startswith(".include ")]
    found = {}
    while queue:
        path = queue.pop(0).resolve()
        name = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
        if name in found:
            continue
        found[name] = text = read_text(path, OptimizeError)

        # ngspice reads an included file's own includes from that file's folder
        for kind, included, section in INCLUDE.findall(text):
            if kind.lower() == "lib" and not section:
                continue
            queue.append(path.parent / included.strip("\"'"))
    return found


def ngspice_version():
    """The version that `ngspice -v` prints, such as ngspice-45."""
    try:
        result = ngspice.limited(["ngspice", "-v"], VERSION_LIMIT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise OptimizeError(f"ngspice cannot be started to tell its version ({error.strerror})") from None
    except subprocess.TimeoutExpired:
        raise OptimizeError(f"`ngspice -v` ran past its {VERSION_LIMIT} s limit and was stopped") from None
    match = re.search(r"\bngspice-\S+", result.stdout)
    if result.returncode != 0 or not match:
        raise OptimizeError(f"`ngspice -v` printed no version (exit status {result.returncode})")
    return match.group(0)


def hazsize_version():
    """The installed package's version, or that of pyproject.toml when hazsize runs from its source."""
    try:
        return importlib.metadata.version("hazsize")
    except importlib.metadata.PackageNotFoundError:
        pass
    try:
        version = tomllib.loads(read_text(PYPROJECT, OptimizeError))["project"]["version"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        version = None
    if not isinstance(version, str) or not version.strip():
        raise OptimizeError(f"{PYPROJECT}: no version in [project]")
    return version


def made_from(spec, spec_path, hand, every_corner, seed, sampler_name, bounds, starts, tables_folder):
    """The inputs of a study, as it stores them."""
    return {
        "spec": digest(read_text(spec_path, OptimizeError)),
        "limits": digest(sizing.limits(spec)),
        "hand": digest(record.text(hand, [])),
        "corners": [corner.name for corner in every_corner],
        "corner_conditions": digest([dataclasses.astuple(corner) for corner in every_corner]),
        "seed": seed,
        "sampler": sampler_name,
        "space": digest(space(bounds)),
        "warm_starts": digest(starts),
        "optuna": optuna.__version__,
        "benches": digest(bench_templates()),
        "margins": digest(row_margins(spec)),
        "row_figures": digest(ROW_FIGURES),
        "offset_sigmas": sizing.OFFSET_SIGMAS,
        "mismatch_samples": MISMATCH_SAMPLES,
        "netlist_writer": digest(sources(NETLIST_WRITER)),
        "bench_runner": digest(sources(BENCH_RUNNER)),
        "offset_code": digest(sources(OFFSET_CODE)),
        "tables": digest(table_texts(tables_folder)),
        "models": digest(model_files(every_corner)),
        "ngspice": ngspice_version(),
        "hazsize": hazsize_version(),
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


def _resume(backend, study_id, starts, resumes):
    """Marks each trial that an interrupted run left running as failed. Returns the resume point and the warm
    starts to enqueue again.

    Every write here can be cut short and made again, so that the next resume repairs what a stop left. The
    waiting trials follow from the finished ones alone: they are the warm starts not yet finished, in order, and
    each waiting trial takes the params of its place. A failed trial that no earlier resume point names is named
    in this one."""
    def trials(state):
        return sorted(backend.get_all_trials(study_id, deepcopy=False, states=(state,)),
                      key=lambda trial: trial.number)

    def identity(trial):
        return backend.get_trial_id_from_study_id_trial_number(study_id, trial.number)

    finished = len(trials(TrialState.COMPLETE))
    for trial in trials(TrialState.RUNNING):
        backend.set_trial_state_values(identity(trial), TrialState.FAIL)
    named = {number for point in resumes for number in point["failed"]}
    failed = [trial.number for trial in trials(TrialState.FAIL) if trial.number not in named]

    waiting = trials(TrialState.WAITING)
    wanted = list(starts[finished:])
    if len(waiting) > len(wanted):
        raise OptimizeError(f"the study holds {len(waiting)} waiting trials, more than the {len(wanted)} warm starts "
                            f"not yet finished")
    for trial, params in zip(waiting, wanted):
        if trial.system_attrs.get("fixed_params") != params:
            backend.set_trial_system_attr(identity(trial), "fixed_params", params)
    return {"finished": finished, "failed": failed}, wanted[len(waiting):]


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

    resumes = list(attrs.get("resumes", []))
    point, pending = _resume(backend, study_id, starts, resumes)
    search = optuna.load_study(study_name=name, storage=backend, sampler=sampler(sampler_name, seed))
    for params in pending:
        search.enqueue_trial(params)
    search.set_user_attr("resumes", resumes + [point])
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
          out=None, first=None, sampler_name="tpe"):
    """Runs the study in the storage file until it holds the given count of finished trials, and returns it. A new
    study's first trials are the warm starts from the hand sizing, unless a list of other choices is given."""
    out = sys.stdout if out is None else out
    limits = sizing.limits(spec)
    _need_tt(every_corner)
    known_sampler(sampler_name)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    bounds = ratios(limits, spec.bench["reference_current"])
    starts = first or warm_starts(hand, bounds)
    found = made_from(spec, spec_path, hand, every_corner, seed, sampler_name, bounds, starts, tables_folder)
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
        search.sampler = sampler(sampler_name, trial_seed(seed, count))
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

        violations = constraints(figures, limits, offset, row_margins(spec))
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


def header(spec_path, seed, trials, sampler_name, every_corner, resumes, options=(), clamped=()):
    """The record's first lines, with the command and its options as given. A resume point after the record's last
    trial is left out, since it changed none of the trials that the record is made from."""
    command = " ".join(["hazsize size", str(spec_path), *options])
    sampler_text = "" if sampler_name == "tpe" else f", {sampler_name} sampler"
    lines = [f"Generated by `{command}` from {spec_path}, seed {seed}, {trials} trials{sampler_text}; "
             f"do not edit, size again.",
             f"Optimized over the corners {', '.join(corner.name for corner in every_corner)} with {versions()}."]
    if clamped:
        lines.append(f"The first trial holds the hand sizing to the search space: {clamp_text(clamped)}.")
    points = [point for point in resumes if point["finished"] < trials]
    return lines + ([resumed(points)] if points else [])


def ran_to_end(trials):
    """The trials whose figures were all measured."""
    return [trial for trial in trials if "worst" in trial.user_attrs]


def _blocked(trial, limits, margins=MARGINS):
    """The text of each row that a trial misses."""
    attrs = trial.user_attrs
    texts = []
    for row, violation in zip(ROWS, attrs["constraints"]):
        if violation <= 0:
            continue
        if row == "offset":
            texts.append(blocking(row, attrs["offset_bound"], "tt", limits[row], violation))
        else:
            texts.append(blocking(row, attrs["worst"][row], attrs["worst_corners"][row], limits[row], violation,
                                  margins))
    return texts


def infeasible(trials, count, hand, bounds, limits, lines, margins=MARGINS):
    """The Infeasible error of a study without a feasible trial, with the least-violating trial's record."""
    ran = ran_to_end(trials)
    if not ran:
        failure = trials[-1].user_attrs.get("failure", "no failure stored") if trials else "no trial stored"
        return OptimizeError(f"no trial of {count} ran to its end; the last failed with: {failure}")
    chosen = least_violating(ran)
    attrs = chosen.user_attrs
    texts = _blocked(chosen, limits, margins)
    sized = dataclasses.replace(rebuild(chosen, hand, bounds), figures=rounded(attrs["figures"]))
    lines = [f"NOT feasible: no trial of {count} meets every row with its margin, and this is the least-violating "
             f"one, trial {chosen.number}."] + lines + [f"blocked by {text}" for text in texts]
    message = f"no feasible trial in {count}; the least-violating one, trial {chosen.number}, is blocked by " + \
        "; ".join(texts)
    return Infeasible(message, record.text(sized, lines), texts)


def summary(trials, count, limits, margins=MARGINS):
    """The study's closing line: its first feasible trial and its best, or the rows that blocked the
    least-violating trial."""
    chosen = best_trial(trials)
    if chosen is None:
        ran = ran_to_end(trials)
        if not ran:
            return f"study: no trial of {count} ran to its end"
        chosen = least_violating(ran)
        return (f"study: no feasible trial in {count}; the least-violating one, trial {chosen.number}, is blocked by "
                f"{'; '.join(_blocked(chosen, limits, margins))}")
    first = min((trial for trial in trials if feasible(trial)), key=lambda trial: trial.number)
    return (f"study: first feasible at trial {first.number} of {count}, best trial {chosen.number} at "
            f"{chosen.value:.1f} uA")


def size(spec, spec_path, every_corner, tables_folder, folder, storage, trials=None, seed=None, workers=None,
         out=None, sampler_name="tpe", options=()):
    """(record text, record) of the optimized amplifier, from the study in the storage file that starts from the
    hand sizing. Raises Infeasible when none of the study's first trials is feasible. The options are the words
    of the command line after the spec, which the record's header names."""
    out = sys.stdout if out is None else out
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
    limits = sizing.limits(spec)
    bounds = ratios(limits, spec.bench["reference_current"])

    # The space stays fixed, since the layout's taps are placed for every size in it, so a hand sizing outside it
    # is not the first trial.
    clamped = clamps(hand, bounds)
    if clamped:
        print(f"the search space holds the hand sizing's {clamp_text(clamped)}", file=out, flush=True)

    search = study(spec, spec_path, hand, every_corner, tables_folder, Path(folder, "trials"), storage, trials, seed,
                   workers, out, sampler_name=sampler_name)
    with _storage_errors(storage, search.study_name):
        finished = search.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))[:trials]
        lines = header(spec_path, seed, trials, sampler_name, every_corner, search.user_attrs.get("resumes", []),
                       options, clamped)
        print(summary(finished, trials, limits, row_margins(spec)), file=out, flush=True)
        chosen = best_trial(finished)
        if chosen is None:
            raise infeasible(finished, trials, hand, bounds, limits, lines, row_margins(spec))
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
