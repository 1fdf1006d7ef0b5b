"""The record check: the figures stored in a sizing record against a fresh simulation of its schematic."""

import math
from dataclasses import dataclass

from hazsize import engine, record, schematic

# a stored figure may differ from the new run by this fraction of itself, or by the floor in its unit
TOLERANCE = 0.005
FLOORS = {"dc_gain_db": 0.01, "ugf_mhz": 0.001, "pm_deg": 0.01, "rise_v_per_us": 0.001, "fall_v_per_us": 0.001,
          "idd_ua": 0.01, "vos_mv": 0.005, "mean_mv": 0.005, "sigma_mv": 0.005}


class RecordCheckError(engine.EngineError):
    pass


@dataclass(frozen=True)
class Item:
    corner: str
    figure: str
    stored: float
    measured: float

    @property
    def allowed(self):
        return max(TOLERANCE * abs(self.stored), FLOORS[self.figure])

    @property
    def met(self):
        return abs(self.measured - self.stored) <= self.allowed


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def refuse(sizing_record, simulated):
    """Refuses a record whose stored figures cannot be judged at the corners simulated, before anything runs.
    Every corner simulated must have stored figures, and every stored corner a simulation."""
    source = sizing_record.source
    if not sizing_record.figures:
        raise RecordCheckError(f"{source}: the record stores no figures")
    if not sizing_record.offset:
        raise RecordCheckError(f"{source}: the record stores no offset samples")
    missing = sorted(set(simulated) - set(sizing_record.figures))
    extra = sorted(set(sizing_record.figures) - set(simulated))
    if missing:
        raise RecordCheckError(f"{source}: no stored figures at {', '.join(missing)}")
    if extra:
        raise RecordCheckError(f"{source}: stored figures at {', '.join(extra)}, a corner not simulated")
    stored = [(f"figures.{corner}", figures, record.MEASURED) for corner, figures in sizing_record.figures.items()]
    for table, figures, keys in stored + [("offset", sizing_record.offset, record.OFFSET)]:
        for key in keys:
            if not _finite(figures.get(key)):
                raise RecordCheckError(f"{source} [{table}]: {key} is {figures.get(key)!r}, not a number")


def compare(sizing_record, measured, offset):
    """Items of the check, a stored figure against a measured one at each corner and for the offset samples."""
    refuse(sizing_record, measured)
    items = []
    for corner, figures in measured.items():
        for figure in record.MEASURED:
            value = figures.get(figure)
            if not _finite(value):
                raise RecordCheckError(f"ngspice gave no {figure} at {corner}")
            items.append(Item(corner, figure, sizing_record.figures[corner][figure], value))
    for figure in ("mean_mv", "sigma_mv"):
        value = offset.get(figure)
        if not _finite(value):
            raise RecordCheckError(f"ngspice gave no {figure} over the offset samples")
        items.append(Item("tt", figure, sizing_record.offset[figure], value))
    return items


def check(sizing_record, spec, every_corner, folder, workers=None):
    tt = next((corner for corner in every_corner if corner.name == "tt"), None)
    if tt is None:
        raise RecordCheckError("the corners must include tt, where the offset samples run")
    refuse(sizing_record, [corner.name for corner in every_corner])
    measured = schematic.measure(sizing_record, spec, every_corner, folder / "benches", workers, "hazsize record-check")
    offset = schematic.offset_samples(sizing_record, spec, tt, folder / "samples", sizing_record.offset["samples"],
                                      workers, "hazsize record-check")
    return compare(sizing_record, measured, offset)
