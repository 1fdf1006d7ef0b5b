"""The sizing record: matched groups, mirror ratios and the compensation network."""

import math
import tomllib
from dataclasses import dataclass

from hazsize.files import read_text
from hazsize.kit import GRID_UM, LENGTHS_UM, MIM_SIDE_UM, XHIGH_PO_WIDTHS_UM


# groups of matched transistors, with the keys each one carries
GROUPS = {
    "M1": ("unit_w_um", "l_um", "units"),
    "M2": ("unit_w_um", "l_um", "units"),
    "mirror": ("unit_w_um", "l_um", "units"),
    "bias": ("unit_w_um", "l_um", "k5", "k7"),
    "M6": ("unit_w_um", "l_um", "units"),
}
PASSIVES = {
    "Cc": ("unit_side_um", "units"),
    "Rc": ("w_um", "l_um"),
}
# the engine's figures that a generated record stores, at tt
PREDICTED = ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "slew_v_per_us", "supply_current_ua", "offset_sigma_mv")
# the schematic figures that an optimized record stores at each corner, as the benches print them
MEASURED = ("dc_gain_db", "ugf_mhz", "pm_deg", "rise_v_per_us", "fall_v_per_us", "idd_ua", "vos_mv")
OFFSET = ("samples", "mean_mv", "sigma_mv")
INTEGERS = {"units", "k5", "k7"}
COMMON_CENTROID = ("M1", "M2", "mirror")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    unit_w_um: float
    l_um: float
    units: int

    @property
    def w_um(self):
        return self.unit_w_um * self.units


@dataclass(frozen=True)
class Record:
    cell: str
    m1: Group
    m2: Group
    mirror: Group
    bias_unit_w_um: float
    bias_l_um: float
    k5: int
    k7: int
    m6: Group
    cc_unit_side_um: float
    cc_units: int
    rc_w_um: float
    rc_l_um: float
    source: str
    predicted: dict | None = None
    figures: dict | None = None
    offset: dict | None = None

    @property
    def m5(self):
        return Group(self.bias_unit_w_um, self.bias_l_um, self.k5)

    @property
    def m7(self):
        return Group(self.bias_unit_w_um, self.bias_l_um, self.k7)

    @property
    def m8(self):
        return Group(self.bias_unit_w_um, self.bias_l_um, 1)


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: {key} must be a number, not {value!r}")
    if key in INTEGERS and not isinstance(value, int):
        raise RecordError(f"{where}: {key} must be a whole number, not {value!r}")
    if math.isnan(value) or value <= 0:
        raise RecordError(f"{where}: {key} must be positive, not {value!r}")
    return value


def _on_grid(where, key, value):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise RecordError(f"{where}: {key} = {value} is off the {GRID_UM} um grid")


def _table(data, name, keys, source):
    where = f"{source} [{name}]"
    if name not in data:
        raise RecordError(f"{source}: missing table [{name}]")
    table = data[name]
    if not isinstance(table, dict):
        raise RecordError(f"{source}: {name} must be a table")
    for key in keys:
        if key not in table:
            raise RecordError(f"{where}: missing key {key}")
    for key in table:
        if key not in keys:
            raise RecordError(f"{where}: unknown key {key}")
    return table


def _sizes(where, unit_w_um, l_um):
    _number(where, "unit_w_um", unit_w_um)
    _on_grid(where, "unit_w_um", unit_w_um)
    _number(where, "l_um", l_um)
    if l_um not in LENGTHS_UM:
        raise RecordError(f"{where}: l_um = {l_um} is not one of {LENGTHS_UM}")


def check(sizing):
    """Refuse a record with a size that no netlist or layout can follow, naming its table and key."""
    if not isinstance(sizing, Record):
        raise RecordError(f"expected a sizing record, not {type(sizing).__name__}")
    source = sizing.source
    if not isinstance(sizing.cell, str) or not sizing.cell:
        raise RecordError(f"{source}: missing key cell")
    for name, group in (("M1", sizing.m1), ("M2", sizing.m2), ("mirror", sizing.mirror), ("M6", sizing.m6)):
        where = f"{source} [{name}]"
        if not isinstance(group, Group):
            raise RecordError(f"{where}: not a matched group")
        _sizes(where, group.unit_w_um, group.l_um)
        _number(where, "units", group.units)
        if name in COMMON_CENTROID and group.units % 2:
            raise RecordError(f"{where}: units = {group.units} is odd, but the pair and the mirror are drawn in "
                              f"common centroid, which needs an even count of units a side")

    where = f"{source} [bias]"
    _sizes(where, sizing.bias_unit_w_um, sizing.bias_l_um)
    _number(where, "k5", sizing.k5)
    _number(where, "k7", sizing.k7)

    where = f"{source} [Cc]"
    _number(where, "unit_side_um", sizing.cc_unit_side_um)
    _on_grid(where, "unit_side_um", sizing.cc_unit_side_um)
    if not MIM_SIDE_UM[0] <= sizing.cc_unit_side_um <= MIM_SIDE_UM[1]:
        raise RecordError(f"{where}: unit_side_um = {sizing.cc_unit_side_um} is outside {MIM_SIDE_UM} um")
    _number(where, "units", sizing.cc_units)

    where = f"{source} [Rc]"
    _number(where, "w_um", sizing.rc_w_um)
    if sizing.rc_w_um not in XHIGH_PO_WIDTHS_UM:
        raise RecordError(f"{where}: w_um = {sizing.rc_w_um} is not one of {XHIGH_PO_WIDTHS_UM}")
    _number(where, "l_um", sizing.rc_l_um)
    _on_grid(where, "l_um", sizing.rc_l_um)
    return sizing


def parse(text, source="sizing record"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{source}: not readable as TOML ({error})") from None

    known = {"cell", "predicted", "figures", "offset", *GROUPS, *PASSIVES}
    for key in data:
        if key not in known:
            raise RecordError(f"{source}: unknown key {key}")
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        raise RecordError(f"{source}: missing key cell")
    tables = {name: _table(data, name, keys, source) for name, keys in {**GROUPS, **PASSIVES}.items()}

    def group(name):
        values = tables[name]
        return Group(values["unit_w_um"], values["l_um"], values["units"])

    predicted = _numbers(data, "predicted", PREDICTED, source) if "predicted" in data else None
    figures = None
    if "figures" in data:
        if not isinstance(data["figures"], dict) or not data["figures"]:
            raise RecordError(f"{source}: [figures] must hold a table for each corner")
        figures = {corner: _numbers(data["figures"], corner, MEASURED, f"{source} [figures]")
                   for corner in data["figures"]}
    offset = _numbers(data, "offset", OFFSET, source) if "offset" in data else None
    if offset is not None and (not isinstance(offset["samples"], int) or offset["samples"] < 2):
        raise RecordError(f"{source} [offset]: samples must be a whole number of 2 or more")

    bias, cc, rc = tables["bias"], tables["Cc"], tables["Rc"]
    return check(Record(
        cell=data["cell"],
        m1=group("M1"),
        m2=group("M2"),
        mirror=group("mirror"),
        bias_unit_w_um=bias["unit_w_um"],
        bias_l_um=bias["l_um"],
        k5=bias["k5"],
        k7=bias["k7"],
        m6=group("M6"),
        cc_unit_side_um=cc["unit_side_um"],
        cc_units=cc["units"],
        rc_w_um=rc["w_um"],
        rc_l_um=rc["l_um"],
        source=source,
        predicted=predicted,
        figures=figures,
        offset=offset,
    ))


def _numbers(data, name, keys, source):
    """A table of the given keys, each a finite number."""
    table = _table(data, name, keys, source)
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{source} [{name}]: {key} must be a number, not {value!r}")
    return table


def read(path):
    return parse(read_text(path, RecordError), str(path))


def _value(value):
    """A TOML number: whole numbers as integers, others with a point so they read back as floats."""
    if isinstance(value, int):
        return str(value)
    written = f"{value:.10g}"
    return written if "." in written or "e" in written else f"{written}.0"


def text(sizing, header):
    """The record as TOML, after the given comment lines."""
    check(sizing)
    lines = [f"# {line}" for line in header]
    lines += [f'cell = "{sizing.cell}"', ""]
    groups = (
        ("M1", "input pair, listed apart so each side can be sized on its own", sizing.m1),
        ("M2", None, sizing.m2),
        ("mirror", "M3 and M4, units on each side", sizing.mirror),
    )
    for name, comment, group in groups:
        lines += [f"# {comment}"] if comment else []
        lines += [f"[{name}]", f"unit_w_um = {_value(group.unit_w_um)}", f"l_um = {_value(group.l_um)}",
                  f"units = {group.units}", ""]
    lines += ["# M8 is one unit, M5 is k5 units and M7 is k7 units", "[bias]",
              f"unit_w_um = {_value(sizing.bias_unit_w_um)}", f"l_um = {_value(sizing.bias_l_um)}",
              f"k5 = {sizing.k5}", f"k7 = {sizing.k7}", ""]
    lines += ["[M6]", f"unit_w_um = {_value(sizing.m6.unit_w_um)}", f"l_um = {_value(sizing.m6.l_um)}",
              f"units = {sizing.m6.units}", ""]
    lines += ["# square MiM units in parallel", "[Cc]", f"unit_side_um = {_value(sizing.cc_unit_side_um)}",
              f"units = {sizing.cc_units}", ""]
    lines += ["[Rc]", f"w_um = {_value(sizing.rc_w_um)}", f"l_um = {_value(sizing.rc_l_um)}"]
    if sizing.predicted:
        lines += ["", "# the engine's figures at tt, from the gm/ID tables", "[predicted]"]
        lines += [f"{key} = {_value(float(sizing.predicted[key]))}" for key in PREDICTED]
    if sizing.figures:
        lines += ["", "# schematic figures at each corner, which make record-check re-simulates"]
        for corner, figures in sizing.figures.items():
            lines += [f"[figures.{corner}]"] + [f"{key} = {_value(float(figures[key]))}" for key in MEASURED]
    if sizing.offset:
        lines += ["", "# the offset over fixed-seed mismatch samples at tt", "[offset]",
                  f"samples = {sizing.offset['samples']}", f"mean_mv = {_value(float(sizing.offset['mean_mv']))}",
                  f"sigma_mv = {_value(float(sizing.offset['sigma_mv']))}"]
    return "\n".join(lines) + "\n"
