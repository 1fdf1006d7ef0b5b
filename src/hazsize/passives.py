"""Cc and Rc as the kit's models give them at a corner, measured with ngspice."""

import math
from pathlib import Path

from hazsize import corners, ngspice
from hazsize.engine import EngineError
from hazsize.kit import MIM, XHIGH_PO

# a small current through Rc keeps its voltage coefficient out of the figure
PROBE_CURRENT = 1e-6
PROBE_FREQUENCY = 1e6


class PassivesError(EngineError):
    pass


def deck(corner, cc_side_um, cc_units, rc_w_um, rc_l_um, pdk_root=None):
    """Cc's units in parallel, driven at 1 MHz, and Rc fed a small current, each printed in SI units."""
    if cc_units < 1 or int(cc_units) != cc_units:
        raise PassivesError(f"a count of MiM units must be a whole number of at least 1, not {cc_units!r}")
    lines = [f"* Cc and Rc at {corner.name}", *corners.header(corner, pdk_root)]
    lines += [f"XCc_{index} top 0 {MIM} W={cc_side_um:.10g} L={cc_side_um:.10g}" for index in range(1, cc_units + 1)]
    lines += [
        "Vcap top 0 dc 0 ac 1",
        f"XRc end 0 0 {XHIGH_PO} W={rc_w_um:.10g} L={rc_l_um:.10g}",
        f"Irc 0 end {PROBE_CURRENT:g}",
        ".control",
        "op",
        f"let rc_ohm = v(end)/{PROBE_CURRENT:g}",
        "print rc_ohm",
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        f"let cc_f = abs(imag(i(Vcap)))/(2*pi*{PROBE_FREQUENCY:g})",
        "print cc_f",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def measure(corner, cc_side_um, cc_units, rc_w_um, rc_l_um, folder, pdk_root=None):
    """(Cc in F, Rc in Ohm) of the given geometry at a corner."""
    text = deck(corner, cc_side_um, cc_units, rc_w_um, rc_l_um, pdk_root)
    found = ngspice.run(text, folder, ("cc_f", "rc_ohm"), "passives")
    for name in ("cc_f", "rc_ohm"):
        if not found[name] > 0 or not math.isfinite(found[name]):
            raise PassivesError(f"{Path(folder, 'passives.log')}: {name} = {found[name]!r} is not a positive number")
    return found["cc_f"], found["rc_ohm"]


def of_record(sizing, corner, folder, pdk_root=None):
    return measure(corner, sizing.cc_unit_side_um, sizing.cc_units, sizing.rc_w_um, sizing.rc_l_um, folder, pdk_root)
