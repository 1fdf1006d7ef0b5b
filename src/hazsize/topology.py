"""The two-stage Miller op-amp as devices on nets, which the netlist writer and the layout both read."""

from dataclasses import dataclass

from hazsize.kit import NFET, PFET

PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")


@dataclass(frozen=True)
class Transistor:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    # the guard-ringed block of the layout and the transistor's letter in that block's placement pattern
    block: str
    letter: str


# in netlist order, by section
SECTIONS = (
    ("bias diode, tail and second-stage sources", ("M8", "M5", "M7")),
    ("input pair, in its own well at the tail", ("M1", "M2")),
    ("mirror load", ("M3", "M4")),
    ("second stage", ("M6",)),
)
TRANSISTORS = {
    "M8": Transistor("ibias", "ibias", "vdd", "vdd", PFET, "bias", "A"),
    "M5": Transistor("tail", "ibias", "vdd", "vdd", PFET, "bias", "B"),
    "M7": Transistor("out", "ibias", "vdd", "vdd", PFET, "bias", "C"),
    "M1": Transistor("mirror", "inn", "tail", "tail", PFET, "pair", "A"),
    "M2": Transistor("stage1", "inp", "tail", "tail", PFET, "pair", "B"),
    "M3": Transistor("mirror", "mirror", "vss", "vss", NFET, "mirror", "A"),
    "M4": Transistor("stage1", "mirror", "vss", "vss", NFET, "mirror", "B"),
    "M6": Transistor("out", "stage1", "vss", "vss", NFET, "M6", "A"),
}

# the nulling resistor from the first stage's output, and Cc's top plate on its other end
RC = ("stage1", "comp", "vss")
CC = ("comp", "out")


def units(sizing, name):
    """The record's matched group of a transistor: its unit width, length and count."""
    return {"M1": sizing.m1, "M2": sizing.m2, "M3": sizing.mirror, "M4": sizing.mirror, "M5": sizing.m5,
            "M6": sizing.m6, "M7": sizing.m7, "M8": sizing.m8}[name]
