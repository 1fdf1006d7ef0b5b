"""Corners of the specification table and the ngspice deck header of each, built from the kit's model library."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hazsize.files import read_text
from hazsize.kit import KIT

LIBRARY = Path("libs.tech", "combined", "sky130.lib.spice")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "high")
KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}
# corner parameters that the benches read in place of the spec's bench conditions, where the limits give them,
# and the relative difference from the spec's value that is taken as the same number
BENCH_PARAMS = {"cload": "load", "iref": "reference_current"}
PARAM_TOLERANCE = 1e-9
# names that a corner's own parameters may not take, since the header sets them itself
HEADER_PARAMS = {"vdd"}

# the typical resistor and capacitor files of a process section, and the names of a corner's own
PASSIVE_FILES = (
    (re.compile(r"parameters_res_nom\.spice$"), "parameters_res_{res}.spice"),
    (re.compile(r"parameters_cap_nom\.spice$"), "parameters_cap_{cap}.spice"),
    (re.compile(r"res_typical__cap_typical(__lin)?\.spice$"), r"res_{res}__cap_{cap}\1.spice"),
)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    """A process corner with its temperature (C) and supply (V); res and cap are None at their typical values."""

    name: str
    process: str
    temp: float
    vdd: float | None = None
    res: str | None = None
    cap: str | None = None
    # more .params of the corner, such as the load and the reference current: (name, value) pairs in name order
    params: tuple = ()

    def __post_init__(self):
        where = f"corner {self.name}"
        pairs = tuple(self.params.items()) if isinstance(self.params, dict) else self.params
        if not isinstance(pairs, (tuple, list)) or not all(isinstance(pair, tuple) and len(pair) == 2
                                                            for pair in pairs):
            raise CornerError(f"{where}: params must be a table of names and numbers, not {self.params!r}")
        checked = []
        for key, value in pairs:
            if not isinstance(key, str) or not re.fullmatch(r"[A-Za-z_]\w*", key):
                raise CornerError(f"{where}: parameter name {key!r} must be a letter or _ and then letters, digits "
                                  f"and _")
            if key.lower() in HEADER_PARAMS:
                raise CornerError(f"{where}: parameter {key} is set by the corner's own key, not by params")
            checked.append((key, _number(f"{where}: parameter {key}", value)))
        names = [key.lower() for key, _ in checked]
        if len(set(names)) != len(names):
            raise CornerError(f"{where}: a parameter is named twice in params")
        object.__setattr__(self, "params", tuple(sorted(checked)))
        if not isinstance(self.name, str) or not re.fullmatch(r"\w+", self.name):
            raise CornerError(f"corner name {self.name!r} must be letters, digits and _")
        if self.process not in PROCESSES:
            raise CornerError(f"{where}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        _number(f"{where}: temp", self.temp)
        if self.vdd is not None and _number(f"{where}: vdd", self.vdd) <= 0:
            raise CornerError(f"{where}: vdd must be positive, not {self.vdd!r}")
        if (self.res is None) != (self.cap is None):
            raise CornerError(f"{where}: the kit sets res and cap together, so give both or neither")
        for key, level in (("res", self.res), ("cap", self.cap)):
            if level is not None and level not in LEVELS:
                raise CornerError(f"{where}: {key} {level!r} is not one of {', '.join(LEVELS)}")


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where} must be a number, not {value!r}")
    return float(value)


def parse(text, source="corners"):
    """The [[corner]] tables of a limits file, in their order. Each needs a supply."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{source}: not readable as TOML ({error})") from None
    return from_tables(data.get("corner"), source)


def from_tables(tables, source="corners"):
    """Corners from [[corner]] tables already read from TOML, each checked as parse() does."""
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{source}: no [[corner]] table")
    corners = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise CornerError(f"{source}: corner {index} is not a table")
        unknown = sorted(set(table) - KEYS)
        if unknown:
            raise CornerError(f"{source}: corner {index} has unknown key {unknown[0]}")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise CornerError(f"{source}: corner {index} has no {missing[0]}")
        try:
            corners.append(Corner(**table))
        except CornerError as error:
            raise CornerError(f"{source}: {error}") from None
    names = [corner.name for corner in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"{source}: corner {twice[0]} is named twice")
    return corners


def read(path):
    return parse(read_text(path, CornerError), str(path))


def of_spec(spec):
    """The corners of a spec's limits."""
    return from_tables(spec.corners, f"{spec.source}: limits")


def every(spec, config):
    """The corners of a spec's limits followed by those that a sign-off configuration adds; a name may not repeat.
    Where the limits give the benches' load or reference current as corner parameters, each added corner must
    carry the same values, since the benches read them there."""
    limits = of_spec(spec)
    added = read(config)
    found = limits + added
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"corner {twice[0]} is named twice between {spec.source} and {config}")
    for name, key in BENCH_PARAMS.items():
        if name not in spec.bench_params:
            continue
        value = spec.bench[key]
        for corner in added:
            given = param(corner, name)
            if given is None or not same_value(given, value):
                shown = "none" if given is None else f"{given:g}"
                raise CornerError(f"{config}: corner {corner.name} has {name} {shown}, and the limits of "
                                  f"{spec.source} give every corner {name} = {value:g}, which the benches read")
    return found


def find(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner named {name} (the table has {', '.join(corner.name for corner in corners)})")


def library(pdk_root=None):
    """The kit's model library, under PDK_ROOT unless a root is given."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's model library cannot be found")
    return Path(root, KIT, LIBRARY)


def _includes(path, process):
    """The lines of the library's section for a process, with each included file as a whole path."""
    text = read_text(path, CornerError)
    match = re.search(rf"^\.lib {process}[ \t]*\n(.*?)^\.endl\b", text, re.M | re.S)
    if not match:
        raise CornerError(f"{path}: no section {process}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise CornerError(f"{path}: section {process} holds an include that is not one file: {line!r}")
            lines.append(("include", path.parent / words[1].strip("\"'")))
        elif words[0].lower() == ".param":
            lines.append(("param", line.strip()))
        else:
            raise CornerError(f"{path}: section {process} holds a line that the header does not take: {line!r}")
    return lines


def header(corner, pdk_root=None, seed=None):
    """Deck lines that load the kit's models at a corner, file by file, then its temperature and supply.

    The section of the corner's process is read from the kit's library, and where the corner sets res and cap,
    the typical resistor and capacitor files are exchanged for those of its levels. A seed (1 or more) turns the
    kit's mismatch on and draws one sample."""
    path = library(pdk_root)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise CornerError(f"a mismatch seed must be a whole number of 1 or more, not {seed!r}")
    lines = []
    exchanged = 0
    switched = False
    for kind, value in _includes(path, corner.process):
        if kind == "param":
            if seed is not None and re.fullmatch(r"\.param\s+MC_MM_SWITCH\s*=\s*0", value, re.I):
                value = ".param MC_MM_SWITCH=1"
                switched = True
            lines.append(value)
            continue
        name = value.name
        if corner.res is not None:
            for pattern, replacement in PASSIVE_FILES:
                name, count = pattern.subn(replacement.format(res=corner.res, cap=corner.cap), name)
                exchanged += count
        included = value.with_name(name)
        if not included.is_file():
            raise CornerError(f"corner {corner.name}: the kit has no {included}")
        lines.append(f".include {included}")
    if corner.res is not None and exchanged != 4:
        raise CornerError(
            f"{path}: section {corner.process} does not hold the four typical resistor and capacitor files "
            f"that corner {corner.name} exchanges ({exchanged} found)"
        )
    if seed is not None:
        if not switched:
            raise CornerError(f"{path}: section {corner.process} has no MC_MM_SWITCH to turn the mismatch on")
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp:g}")
    if corner.vdd is not None:
        lines.append(f".param vdd={corner.vdd:g}")
    lines += [f".param {key}={value:.10g}" for key, value in corner.params]
    return lines


def same_value(given, value):
    """Whether a corner parameter is the spec's value, within PARAM_TOLERANCE of it."""
    return math.isclose(given, value, rel_tol=PARAM_TOLERANCE, abs_tol=0)


def param(corner, name):
    """The value of one of the corner's own parameters, or None where it has none of that name."""
    return dict(corner.params).get(name)
