"""The spec file: design, supply and temperature ranges, bench conditions and limits."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hazsize import corners as corner_tables
from hazsize.files import read_text

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

# key: unit of its quantity, or None for a plain number
SUPPLY = {"vdd_min": "V", "vdd_nom": "V", "vdd_max": "V"}
TEMPERATURE = {"min_c": None, "max_c": None}
BENCH = {
    "load": "F",
    "reference_current": "A",
    "common_mode": "V",
    "step_low": "V",
    "step_high": "V",
    "edge": "s",
    "slope_from": None,
    "slope_to": None,
}
TOP = {"design", "topology", "limits", "supply", "temperature", "bench", "optimizer", "crossing"}
# a crossing of the crossings study that the design's configuration keeps as a corner of its own
CROSSING = {"name", "process", "vdd", "temp", "res", "cap"}
# the corner that the configuration always adds
PROJECT_CORNER = "ss_hot_low_rc_low"
# the optimizer's own margins, each optional: the phase margin above its limit at every corner (deg)
OPTIMIZER = {"phase_margin_deg": None}
TOPOLOGIES = {"two_stage_miller"}
# a design names its cell, its files and its folders
DESIGN_NAME = re.compile(r"[a-z][a-z0-9_]*")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    design: str
    topology: str
    vdd_min: float
    vdd_nom: float
    vdd_max: float
    temp_min: float
    temp_max: float
    bench: dict
    corners: list
    rows: list
    source: str
    limits: Path | None = None
    optimizer: dict = field(default_factory=dict)
    # the corner parameters (cload, iref) that the limits give and the benches read in place of the bench values
    bench_params: frozenset = frozenset()
    # crossings kept as corners of the configuration, without the bench parameters, which the configuration adds
    crossings: tuple = ()


def quantity(text, unit, where):
    """'5 pF' in farads. The unit must be the one asked for, with an SI prefix."""
    if unit is None:
        if isinstance(text, bool) or not isinstance(text, (int, float)) or math.isnan(text):
            raise SpecError(f"{where}: must be a number, not {text!r}")
        return float(text)
    if not isinstance(text, str):
        raise SpecError(f"{where}: give a number with its unit, such as '1 {unit}', not {text!r}")
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkM]?)(\w*)\s*", text)
    if not match or match.group(3) != unit:
        raise SpecError(f"{where}: {text!r} is not a quantity in {unit}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def _section(data, name, keys, source):
    if name not in data or not isinstance(data[name], dict):
        raise SpecError(f"{source}: missing table [{name}]")
    table = data[name]
    for key in table:
        if key not in keys:
            raise SpecError(f"{source}: [{name}] unknown key {key}")
    values = {}
    for key, unit in keys.items():
        if key not in table:
            raise SpecError(f"{source}: [{name}] missing key {key}")
        values[key] = quantity(table[key], unit, f"{source}: [{name}] {key}")
    return values


def _limits(path, spec_source):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SpecError(f"{spec_source}: limits {path} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not readable as TOML ({error})") from None
    corners = data.get("corner")
    rows = data.get("spec")
    if not corners or not isinstance(corners, list):
        raise SpecError(f"{path}: missing key corner")
    if not rows or not isinstance(rows, list):
        raise SpecError(f"{path}: missing key spec")
    for key, tables in (("corner", corners), ("spec", rows)):
        if not all(isinstance(table, dict) for table in tables):
            raise SpecError(f"{path}: {key} must hold [[{key}]] tables only")
    return corners, rows


def parse(text, source="spec", base=Path(".")):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: not readable as TOML ({error})") from None
    for key in data:
        if key not in TOP:
            raise SpecError(f"{source}: unknown key {key}")
    for key in ("design", "topology", "limits"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise SpecError(f"{source}: missing key {key}")
    if not DESIGN_NAME.fullmatch(data["design"]):
        raise SpecError(f"{source}: design {data['design']!r} is not a cell name, which takes a lower-case letter "
                        f"and then lower-case letters, digits and _")
    if data["topology"] not in TOPOLOGIES:
        raise SpecError(f"{source}: topology {data['topology']!r} is not one of {sorted(TOPOLOGIES)}")

    supply = _section(data, "supply", SUPPLY, source)
    temperature = _section(data, "temperature", TEMPERATURE, source)
    bench = _section(data, "bench", BENCH, source)
    if not 0 < supply["vdd_min"] <= supply["vdd_max"]:
        raise SpecError(f"{source}: [supply] vdd_min must be positive and at most vdd_max")
    if not supply["vdd_min"] <= supply["vdd_nom"] <= supply["vdd_max"]:
        raise SpecError(f"{source}: [supply] vdd_nom must lie from vdd_min to vdd_max")
    if temperature["min_c"] > temperature["max_c"]:
        raise SpecError(f"{source}: [temperature] min_c is above max_c")
    for key in ("load", "reference_current", "edge"):
        if bench[key] <= 0:
            raise SpecError(f"{source}: [bench] {key} must be positive")
    if not bench["step_low"] < bench["step_high"]:
        raise SpecError(f"{source}: [bench] step_low must be below step_high")
    if not 0 < bench["slope_from"] < bench["slope_to"] < 1:
        raise SpecError(f"{source}: [bench] slope_from and slope_to must lie in (0, 1), in that order")

    optimizer = {}
    if "optimizer" in data:
        table = data["optimizer"]
        if not isinstance(table, dict):
            raise SpecError(f"{source}: [optimizer] must be a table")
        for key, value in table.items():
            if key not in OPTIMIZER:
                raise SpecError(f"{source}: [optimizer] unknown key {key}")
            optimizer[key] = quantity(value, OPTIMIZER[key], f"{source}: [optimizer] {key}")
            if not 0 < optimizer[key] < 30:
                raise SpecError(f"{source}: [optimizer] {key} must lie above 0 and below 30")

    limits = Path(base, data["limits"])
    corners, rows = _limits(limits, source)
    ranges = {"vdd": ("supply", supply["vdd_min"], supply["vdd_max"], "V"),
              "temp": ("temperature", temperature["min_c"], temperature["max_c"], "C")}
    for corner in corners:
        name = corner.get("name", "?")
        for key, (kind, low, high, unit) in ranges.items():
            value = corner.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise SpecError(f"{limits}: corner {name} has {key} {value!r}, not a number")
            if not low <= value <= high:
                raise SpecError(f"{limits}: corner {name} has {key} {value!r}, outside the {kind} range of {source} "
                                f"({low:g} to {high:g} {unit})")

    bench_params = _bench_params(corners, bench, limits, source)
    crossings = _crossings(data.get("crossing", []), corners, ranges, source)

    return Spec(
        design=data["design"],
        topology=data["topology"],
        vdd_min=supply["vdd_min"],
        vdd_nom=supply["vdd_nom"],
        vdd_max=supply["vdd_max"],
        temp_min=temperature["min_c"],
        temp_max=temperature["max_c"],
        bench=bench,
        corners=corners,
        rows=rows,
        source=source,
        limits=limits,
        optimizer=optimizer,
        bench_params=bench_params,
        crossings=crossings,
    )


def _crossings(tables, limit_corners, ranges, source):
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise SpecError(f"{source}: crossing must hold [[crossing]] tables only")
    taken = {corner.get("name") for corner in limit_corners} | {PROJECT_CORNER}
    found = []
    for index, table in enumerate(tables, 1):
        unknown = sorted(set(table) - CROSSING)
        if unknown:
            raise SpecError(f"{source}: crossing {index} has unknown key {unknown[0]}")
        missing = sorted(key for key in CROSSING if key not in table)
        if missing:
            raise SpecError(f"{source}: crossing {index} has no {missing[0]}")
        try:
            corner = corner_tables.Corner(**table)
        except corner_tables.CornerError as error:
            raise SpecError(f"{source}: crossing {index}: {error}") from None
        if corner.name in taken:
            raise SpecError(f"{source}: crossing {corner.name} takes the name of another corner")
        taken.add(corner.name)
        for key, (kind, low, high, unit) in ranges.items():
            value = getattr(corner, key)
            if not low <= value <= high:
                raise SpecError(f"{source}: crossing {corner.name} has {key} {value:g}, outside the {kind} range "
                                f"({low:g} to {high:g} {unit})")
        found.append(corner)
    return tuple(found)


def _bench_params(corners, bench, limits, source):
    """The names of corner_tables.BENCH_PARAMS that the limits give at every corner. Each must equal the spec's own
    bench value, since the spec's value sizes the amplifier and the parameter feeds the benches."""
    found = set()
    for name, key in corner_tables.BENCH_PARAMS.items():
        given = {}
        for corner in corners:
            params = corner.get("params", {})
            if not isinstance(params, dict):
                raise SpecError(f"{limits}: corner {corner.get('name', '?')} has params {params!r}, not a table")
            given[corner.get("name", "?")] = params.get(name)
        if all(value is None for value in given.values()):
            continue
        for corner_name, value in given.items():
            if value is None:
                raise SpecError(f"{limits}: corner {corner_name} gives no {name}, and other corners give one")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpecError(f"{limits}: corner {corner_name} has {name} {value!r}, not a number")
            if not corner_tables.same_value(value, bench[key]):
                unit = BENCH[key]
                raise SpecError(f"{source}: [bench] {key} is {bench[key]:g} {unit}, and the limits {limits} give "
                                f"{name} = {value:g} {unit} at corner {corner_name}; the spec follows its limits")
        found.add(name)
    return frozenset(found)


def read(path):
    path = Path(path)
    return parse(read_text(path, SpecError), str(path), path.parent)
