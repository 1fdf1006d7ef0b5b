"""The engine's view of a sized amplifier: bias point and capacitances from the tables, figures from the formulas."""

import math
from dataclasses import dataclass

from hazsize import engine, topology

# fixed-point steps of the node voltages; the VDS of each device moves its VGS only a little
BIAS_STEPS = 6

# which device model and table each transistor uses
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"


class AmplifierError(engine.EngineError):
    pass


@dataclass(frozen=True)
class Conditions:
    """What the benches set: supply, common mode of the buffer, load and reference current, in SI units."""

    vdd: float
    vcm: float
    load: float
    iref: float


@dataclass(frozen=True)
class Prediction:
    figures: engine.Figures
    points: dict
    nodes: dict
    cc: float
    rc: float
    c_i: float
    c_ii: float
    c_mirror: float
    supply_current: float
    offset_sigma: float

    @property
    def gain_db(self):
        return engine.decibels(self.figures.gain)

    @property
    def phase_margin_deg(self):
        return math.degrees(self.figures.phase_margin)


def sizes(sizing):
    """(W, L) of M1 to M8 in metres."""
    groups = {name: topology.units(sizing, name) for name in topology.TRANSISTORS}
    return {name: (group.w_um * 1e-6, group.l_um * 1e-6) for name, group in groups.items()}


def bias(sizing, nmos, pmos, conditions):
    """Operating points of M1 to M8 and the node voltages of the unity-gain buffer at its common mode.

    The pair's body is the tail and every other body sits on its source, so no device sees a body bias."""
    dimensions = sizes(sizing)
    vds = {"M1": 1.0, "M2": 1.0, "M3": 0.8, "M4": 0.8, "M5": 1.0, "M6": conditions.vcm,
           "M7": conditions.vdd - conditions.vcm, "M8": 1.0}
    for _ in range(BIAS_STEPS):
        points = engine.bias_point(dimensions, conditions.iref, nmos, pmos, vds)
        tail = conditions.vcm + points["M1"].vgs
        mirror = points["M3"].vgs
        stage1 = points["M6"].vgs
        vds = {
            "M1": tail - mirror,
            "M2": tail - stage1,
            "M3": mirror,
            "M4": stage1,
            "M5": conditions.vdd - tail,
            "M6": conditions.vcm,
            "M7": conditions.vdd - conditions.vcm,
            "M8": points["M8"].vgs,
        }
        for name, value in vds.items():
            if not value > 0:
                raise AmplifierError(f"{name} has no headroom at the buffer's common mode (VDS = {value:.3g} V)")
    nodes = {"tail": tail, "mirror": mirror, "stage1": stage1, "out": conditions.vcm}
    return points, nodes


def predict(sizing, nmos, pmos, conditions, cc, rc, mismatch):
    """The engine's figures of a record. cc and rc are the passives' values, mismatch maps a device name to its
    threshold mismatch coefficient (V m)."""
    points, nodes = bias(sizing, nmos, pmos, conditions)
    c_i = points["M6"].cgg + points["M2"].cdd + points["M4"].cdd
    c_ii = conditions.load + points["M6"].cdd + points["M7"].cdd
    c_mirror = points["M3"].cgg + points["M4"].cgg + points["M1"].cdd + points["M3"].cdd
    amp = engine.TwoStage(points["M1"], points["M2"], points["M3"], points["M4"], points["M5"], points["M6"],
                          points["M7"], cc=cc, rc=rc, c_i=c_i, c_ii=c_ii, c_mirror=c_mirror)
    figures = engine.evaluate(amp)

    sigma = offset_sigma(sizing, points, mismatch)
    supply = sum(points[name].id for name in ("M5", "M7", "M8"))
    return Prediction(figures, points, nodes, cc, rc, c_i, c_ii, c_mirror, supply, sigma)


def offset_sigma(sizing, points, mismatch):
    """Pelgrom sigma of the input offset (V) from the gate areas and the bias point's gm1 and gm3."""
    area = {name: w * l for name, (w, l) in sizes(sizing).items()}
    pair = engine.pair_sigma(mismatch[PFET], area["M1"], area["M2"])
    load = engine.pair_sigma(mismatch[NFET], area["M3"], area["M4"])
    return engine.offset_sigma(pair, load, points["M1"].gm, points["M3"].gm)
