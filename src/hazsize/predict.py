"""The prediction check: the engine's figures of a record beside what ngspice measures on its schematic."""

import math
from dataclasses import dataclass
from pathlib import Path

from hazsize import amplifier, corners, engine, passives, schematic, tables

SAMPLES = 30

# figure: unit, measured figure, and the bound (relative, or absolute in the figure's unit)
# A sigma from 30 mismatch samples scatters by about 13%, so the offset's bound is the widest, yet it still
# catches a factor of 2 either way.
ROWS = (
    ("dc_gain", "dB", "loop.dc_gain_db", ("absolute", 3.0)),
    ("ugf", "MHz", "loop.ugf_mhz", ("relative", 0.25)),
    ("phase_margin", "deg", "loop.pm_deg", ("absolute", 8.0)),
    ("slew_rise", "V/us", "slew.rise_v_per_us", ("relative", 0.25)),
    ("slew_fall", "V/us", "slew.fall_v_per_us", ("relative", 0.25)),
    ("supply_current", "uA", "op.idd_ua", ("relative", 0.10)),
    ("offset_sigma", "mV", "op.vos_mv.sigma", ("relative", 0.35)),
)
MISSED = "prediction missed"


class PredictionError(engine.EngineError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    predicted: float
    measured: float
    bound: tuple

    @property
    def difference(self):
        """Relative for a relative bound, in the figure's unit for an absolute one."""
        if self.bound[0] == "absolute":
            return self.predicted - self.measured
        return self.predicted / self.measured - 1

    @property
    def met(self):
        return abs(self.difference) <= self.bound[1]


def predicted_figures(prediction):
    """The engine's figures in the units of the benches."""
    figures = prediction.figures
    return {
        "dc_gain": prediction.gain_db,
        "ugf": figures.omega_c / (2 * math.pi) / 1e6,
        "phase_margin": prediction.phase_margin_deg,
        "slew_rise": figures.slew_rise / 1e6,
        "slew_fall": figures.slew_fall / 1e6,
        "supply_current": prediction.supply_current * 1e6,
        "offset_sigma": prediction.offset_sigma * 1e3,
    }


def compare(predicted, measured):
    """Rows of the check. A figure missing on either side, or one that is not a finite number, is an error."""
    rows = []
    for name, unit, source, bound in ROWS:
        if name not in predicted:
            raise PredictionError(f"the engine gave no {name}")
        if source not in measured:
            raise PredictionError(f"ngspice gave no {source}")
        for side, value in (("predicted", predicted[name]), ("measured", measured[source])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PredictionError(f"{side} {name} = {value!r} is not a number")
        if measured[source] == 0 and bound[0] == "relative":
            raise PredictionError(f"measured {name} is zero, so no relative difference can be taken")
        rows.append(Row(name, unit, float(predicted[name]), float(measured[source]), bound))
    return rows


def table(rows, corner_name, judged=None):
    """The check's table. A figure outside judged is printed without a verdict."""
    lines = [f"prediction at {corner_name}", f"{'figure':16} {'predicted':>11} {'measured':>11} {'difference':>11} {'bound':>9}"]
    for row in rows:
        if row.bound[0] == "absolute":
            difference = f"{row.difference:+.2f} {row.unit}"
            bound = f"{row.bound[1]:g} {row.unit}"
        else:
            difference = f"{row.difference:+.1%}"
            bound = f"{row.bound[1]:.0%}"
        if judged is not None and row.name not in judged:
            verdict = "  not judged"
        else:
            verdict = "" if row.met else f"  {MISSED}"
        lines.append(f"{row.name:16} {row.predicted:>11.4g} {row.measured:>11.4g} {difference:>11} {bound:>9}{verdict}")
    return "\n".join(lines)


# the two sides

def conditions_of(spec, corner):
    bench = spec.bench
    return amplifier.Conditions(vdd=corner.vdd, vcm=bench["common_mode"], load=bench["load"],
                                iref=bench["reference_current"])


def engine_side(sizing, spec, corner, tables_folder, folder, pdk_root=None):
    """The engine's prediction at a corner, from the tables of its process and temperature."""
    if corner.process not in tables.PROCESSES or corner.temp not in tables.TEMPS:
        raise PredictionError(f"corner {corner.name}: no gm/ID table for {corner.process} at {corner.temp:g} C")
    nmos = tables.load(amplifier.NFET, corner.process, corner.temp, tables_folder)
    pmos = tables.load(amplifier.PFET, corner.process, corner.temp, tables_folder)
    cc, rc = passives.of_record(sizing, corner, Path(folder, "passives"), pdk_root)
    mismatch = engine.kit_mismatch(pdk_root=pdk_root)
    return amplifier.predict(sizing, nmos, pmos, conditions_of(spec, corner), cc, rc, mismatch)


def ngspice_side(sizing, spec, corner, folder, samples=SAMPLES, pdk_root=None, workers=None):
    """op, loop and slew on the record's schematic at a corner, and op over mismatch samples for the offset sigma."""
    figures = schematic.measure(sizing, spec, [corner], Path(folder, "benches"), workers, "hazsize predict", pdk_root)
    measured = {f"{bench}.{name}": figures[corner.name][name]
                for bench, expect in schematic.BENCH_FIGURES.items() for name in expect}
    if samples >= 2:
        offset = schematic.offset_samples(sizing, spec, corner, Path(folder, "samples"), samples, workers,
                                          "hazsize predict", pdk_root)
        measured["op.vos_mv.sigma"] = offset["sigma_mv"]
    return measured


def check(sizing, spec, corner, tables_folder, folder, samples=SAMPLES, pdk_root=None, workers=None):
    prediction = engine_side(sizing, spec, corner, tables_folder, folder, pdk_root)
    measured = ngspice_side(sizing, spec, corner, Path(folder, "runs"), samples, pdk_root, workers)
    return prediction, compare(predicted_figures(prediction), measured)


def find_corner(spec, name):
    return corners.find(corners.of_spec(spec), name)
