"""Layout of the Miller op-amp: Magic Tcl written from the sizing record, then run in batch."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from hazsize import netlist, record

MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
FINISHED = "hazsize: layout written"
STOPPED = "hazsize: Magic stopped"

# Magic prints most of its complaints and goes on, so the log is searched for them
COMPLAINT = re.compile(r"(?i)\berror|unrecognized|must be|couldn't|can't|cannot|not found|no such|invalid|illegal")

# all lengths below are integer nanometres on the kit's 5 nm grid

# unit transistor as the kit generator draws it (nf=1, no guard ring, no gate via)
DIFF_END = 290
SD_CENTRE = 145
POLY_CONTACT = {"pfet": 320, "nfet": 275}
UNIT_GAP = 400

# our wiring on and around a row of units
BAR = (115, 285)
TRUNK_MOST = 1000
TRUNK_LEAST = 400
TRUNK_GAP = 300
TRUNK_INSET = 100
BAR_REACH = 700
ROW_GAP = 400
RING = 410
RING_CUT = 170
RING_CLEAR_X = 1000
RING_CLEAR_Y = 400
WELL_OVER_RING = 500
ENCLOSE = 60
CUT_LEAST = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320}

# routing between groups
LINE = 800
LINE_PITCH = 1600
CLEAR = 1000
WELL_GAP = 3000
GROUP_GAP = 2000
BUS = 1000
STRAP = 800
STRAP_GAP = 600
STUB = 260

# nulling resistor and MiM units, from the kit generators' own rules
RES_END_DELTA = 80
RES_TO_CONTACT = 2130
RES_MARK_END = 2360
RES_MARK_SIDE = 200
RES_CLEAR = 600
MIM_SURROUND = 200
MIM_END = 1200
MIM_SPACE = 1200
MIM_CONTACT_END = 1660
MIM_CLEAR = 2000

# a dummy unit in a placement pattern
DUMMY = "D"

# order in which Magic paints: wells and taps first, cuts over their metals last
PAINT_ORDER = ("nwell", "mvnsd", "mvpsd", "li", "m1", "m2", "m3", "m4", "mvnsc", "mvpsc", "mcon", "via1", "via2", "via3")
CUT_BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)


@dataclass(frozen=True)
class Device:
    name: str
    gencell: str
    x: int
    y: int
    params: tuple

    def moved(self, dx, dy):
        return Device(self.name, self.gencell, self.x + dx, self.y + dy, self.params)


@dataclass(frozen=True)
class Role:
    device: str
    drain: str
    gate: str
    source: str
    w: int
    l: int
    units: int


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    rect: Rect


@dataclass
class Group:
    """Rectangles and devices of one guard-ringed group, with the wire ends it offers its neighbours."""

    name: str
    rects: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    ends: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)
    ring: dict = field(default_factory=dict)
    extent: tuple = (0, 0, 0, 0)

    def add(self, layer, x0, y0, x1, y1, net=""):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def end(self, net, side, rect):
        self.ends.setdefault((net, side), []).append(rect)

    def moved(self, dx, dy):
        group = Group(self.name)
        group.rects = [rect.moved(dx, dy) for rect in self.rects]
        group.devices = [device.moved(dx, dy) for device in self.devices]
        group.ends = {key: [rect.moved(dx, dy) for rect in rects] for key, rects in self.ends.items()}
        group.trunks = {key: [rect.moved(dx, dy) for rect in rects] for key, rects in self.trunks.items()}
        group.ring = {key: rect.moved(dx, dy) for key, rect in self.ring.items()}
        x0, y0, x1, y1 = self.extent
        group.extent = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return group

    def placed(self, left=None, right=None, top=None, bottom=None):
        x0, y0, x1, y1 = self.extent
        dx = (left - x0) if left is not None else (right - x1) if right is not None else 0
        dy = (top - y1) if top is not None else (bottom - y0) if bottom is not None else 0
        return self.moved(dx, dy)


def nm(microns):
    return round(microns * 1000)


def um(value):
    return f"{value / 1000:.3f}"


def half(value):
    """Half a length, rounded down to the 5 nm grid."""
    return value // 10 * 5


def drawn_half(value):
    """Half a width as the kit's generator draws it, rounded up to the 5 nm grid. A unit 8.995 um wide has its
    diffusion edge 4.5 um from the centre, and a gate contact placed with half() would sit 5 nm low."""
    return -(-value // 10) * 5


def cut(layer, lower, upper, net=""):
    """The via between two overlapping wires, set in from their overlap on every side."""
    x0, y0 = max(lower.x0, upper.x0) + ENCLOSE, max(lower.y0, upper.y0) + ENCLOSE
    x1, y1 = min(lower.x1, upper.x1) - ENCLOSE, min(lower.y1, upper.y1) - ENCLOSE
    least = CUT_LEAST[layer]
    if x1 - x0 < least or y1 - y0 < least:
        raise LayoutError(f"no room for {layer} on {net or 'a wire'} at ({um(x0)}, {um(y0)}) um")
    return Rect(layer, x0, y0, x1, y1, net)


# patterns

def interleave(counts):
    """Spread each letter's slots evenly along one sequence (counts: {letter: units}, in order)."""
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for _ in range(sum(counts.values())):
        letter = min((key for key in counts if placed[key] < counts[key]),
                     key=lambda key: ((placed[key] + 0.5) / counts[key], list(counts).index(key)))
        placed[letter] += 1
        sequence.append(letter)
    return "".join(sequence)


def default_patterns(sizing):
    """Every row with a dummy at each end. The pair takes two rows, the second the first reversed, and the
    mirror one row that reads the same both ways, so each side's units share one centroid."""
    half_pair = interleave({"A": sizing.m1.units // 2, "B": sizing.m2.units // 2})
    half_mirror = interleave({"A": sizing.mirror.units // 2, "B": sizing.mirror.units // 2})
    patterns = {
        "pair": f"{half_pair}/{half_pair[::-1]}",
        "mirror": half_mirror + half_mirror[::-1],
        "bias": interleave({"A": 1, "B": sizing.k5, "C": sizing.k7}),
        "M6": "A" * sizing.m6.units,
    }
    return {key: "/".join(f"{DUMMY}{row}{DUMMY}" for row in value.split("/")) for key, value in patterns.items()}


def rows_of(pattern, roles, group, tie):
    """The rows of a pattern as lists of (role, unit number), checked against the roles' unit counts.

    DUMMY marks a dummy unit, which takes the size of the nearest unit in its row and has its gate, source
    and drain on tie. Dummies sit at the ends of a row, where their gates can reach the ring.
    """
    rows = pattern.split("/")
    if not all(rows):
        raise LayoutError(f"{group}: pattern {pattern!r} has an empty row")
    counts = {}
    numbered = []
    for row in rows:
        core = row.strip(DUMMY)
        if not core or DUMMY in core:
            raise LayoutError(f"{group}: pattern {pattern!r} has dummies inside a row; they go at its ends")
        for letter in core:
            if letter not in roles:
                raise LayoutError(f"{group}: pattern {pattern!r} names {letter!r}, which is none of {''.join(roles)}")
        leading = len(row) - len(row.lstrip(DUMMY))
        units = []
        for index, letter in enumerate(row):
            counts[letter] = counts.get(letter, 0) + 1
            if letter == DUMMY:
                near = roles[core[0] if index < leading else core[-1]]
                units.append((Role(f"dummy_{group}", tie, tie, tie, near.w, near.l, 0), counts[letter]))
            else:
                units.append((roles[letter], counts[letter]))
        numbered.append(units)
    for letter, role in roles.items():
        if counts.get(letter, 0) != role.units:
            raise LayoutError(f"{group}: pattern {pattern!r} has {counts.get(letter, 0)} slots for {role.device}, "
                              f"which has {role.units} units")
    return numbered


# common centroid

def unit_pitch(l):
    """Distance between the centres of two neighbouring units of length l in a row."""
    return 2 * (half(l) + DIFF_END) + UNIT_GAP


def centroid(devices, device):
    """Mean centre of a device's units (instances X<device>_<n>) in a placement, in nm."""
    units = [unit for unit in devices if re.fullmatch(rf"X{re.escape(device)}_\d+", unit.name)]
    if not units:
        raise LayoutError(f"the placement has no units of {device}")
    return sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units)


def centroid_offset(devices, first, second):
    """How far the second device's centroid lies from the first's, in x and in y (nm)."""
    (x0, y0), (x1, y1) = centroid(devices, first), centroid(devices, second)
    return x1 - x0, y1 - y0


def common_centroid(devices, first, second, pitch):
    """True when two devices' centroids are within a tenth of a unit pitch of each other in x and in y."""
    if not pitch > 0:
        raise LayoutError(f"a unit pitch must be positive, not {pitch!r}")
    dx, dy = centroid_offset(devices, first, second)
    return abs(dx) <= pitch / 10 and abs(dy) <= pitch / 10


# groups

def mos_params(role):
    return (("w", um(role.w)), ("l", um(role.l)), ("nf", "1"), ("m", "1"), ("guard", "0"),
            ("topc", "1"), ("botc", "1"), ("viagate", "0"), ("viasrc", "100"), ("viadrn", "100"))


def ring(group, inner, net, tap, contact):
    """A tap ring with li and met1 over it, contacts all round; its met1 sides are kept by side name."""
    x0, y0, x1, y1 = inner
    sides = {
        "bottom": (x0 - RING, y0 - RING, x1 + RING, y0),
        "top": (x0 - RING, y1, x1 + RING, y1 + RING),
        "left": (x0 - RING, y0, x0, y1),
        "right": (x1, y0, x1 + RING, y1),
    }
    inset = (RING - RING_CUT) // 2
    for side, (a, b, c, d) in sides.items():
        group.add(tap, a, b, c, d, net)
        group.add("li", a, b, c, d, net)
        group.ring[side] = group.add("m1", a, b, c, d, net)
        if side in ("bottom", "top"):
            box = (a + inset, b + inset, c - inset, d - inset)
        else:
            box = (a + inset, b + 2 * RING, c - inset, d - 2 * RING)
        group.add(contact, *box, net)
        group.add("mcon", *box, net)
    return (x0 - RING, y0 - RING, x1 + RING, y1 + RING)


def mos_group(name, kind, pattern, roles, ring_net, exits):
    """One or more rows of unit transistors in one guard ring.

    Each row has met2 trunks over its diffusion, one for each source or drain net, and met1 gate bars above
    and below it. exits maps a net to the side ("left" or "right") where its wires leave the ring.
    """
    group = Group(name)
    gencell = f"sky130::{netlist.PFET if kind == 'pfet' else netlist.NFET}"
    to_contact = POLY_CONTACT[kind]
    rows = rows_of(pattern, roles, name, ring_net)

    # rows, top first
    heights = [max(half(role.w) for role, _ in row) + to_contact + BAR[1] for row in rows]
    centres = [0]
    for above, below in zip(heights, heights[1:]):
        centres.append(centres[-1] - above - ROW_GAP - below)

    laid = []
    for row, centre in zip(rows, centres):
        x = 0
        units = []
        for role, number in row:
            units.append((role, number, x + half(role.l) + DIFF_END))
            x += unit_pitch(role.l)
        laid.append((units, centre, x - UNIT_GAP))
    left = 0
    right = max(width for _, _, width in laid)

    # ring and well
    top_bar = centres[0] + heights[0]
    bottom_bar = centres[-1] - heights[-1]
    inner = (left - RING_CLEAR_X, bottom_bar - RING_CLEAR_Y, right + RING_CLEAR_X, top_bar + RING_CLEAR_Y)
    tap, contact = ("mvnsd", "mvnsc") if kind == "pfet" else ("mvpsd", "mvpsc")
    outer = ring(group, inner, ring_net, tap, contact)
    if kind == "pfet":
        extent = (outer[0] - WELL_OVER_RING, outer[1] - WELL_OVER_RING, outer[2] + WELL_OVER_RING, outer[3] + WELL_OVER_RING)
        group.add("nwell", *extent, ring_net)
    else:
        extent = outer
    group.extent = extent

    def edge(side):
        return extent[0] if side == "left" else extent[2]

    for units, centre, width in laid:
        narrowest = min(role.w for role, _, _ in units)
        widest = max(role.w for role, _, _ in units)

        # units
        for role, number, x in units:
            group.devices.append(Device(f"X{role.device}_{number}", gencell, x, centre, mos_params(role)))

        # trunks over the diffusion
        nets = []
        for role, _, _ in units:
            for net in (role.drain, role.source):
                if net not in nets:
                    nets.append(net)
        room = narrowest - 2 * TRUNK_INSET
        height = min(TRUNK_MOST, (room - (len(nets) - 1) * TRUNK_GAP) // len(nets)) // 10 * 10
        if height < TRUNK_LEAST:
            raise LayoutError(f"{name}: a {um(narrowest)} um unit has no room for {len(nets)} trunks ({', '.join(nets)})")
        # spread over the whole unit, which keeps the coupling between trunks low
        bottom = centre - half(narrowest) + TRUNK_INSET
        pitch = (room - height) // max(len(nets) - 1, 1) // 10 * 10
        if len(nets) == 1:
            bottom = centre - half(height)
        bottom -= bottom % 5
        slots = {net: (bottom + index * pitch, bottom + index * pitch + height) for index, net in enumerate(reversed(nets))}
        strips = {net: [] for net in nets}
        for role, _, x in units:
            offset = half(role.l) + SD_CENTRE
            strips[role.drain].append(x - offset)
            strips[role.source].append(x + offset)
        for net in nets:
            y0, y1 = slots[net]
            side = exits.get(net)
            if side is None and net == ring_net:
                side = "tie"
            x0 = min(strips[net]) - 200
            x1 = max(strips[net]) + 200
            if side == "left":
                x0 = edge("left")
            elif side == "right":
                x1 = edge("right")
            elif side == "tie":
                x1 = outer[2] + 200
            trunk = group.add("m2", x0, y0, x1, y1, net)
            group.trunks.setdefault(net, []).append(trunk)
            for x in strips[net]:
                group.add("m1", x - 130, y0, x + 130, y1, net)
                group.add("via1", x - 130, y0 + ENCLOSE, x + 130, y1 - ENCLOSE, net)
            if net == ring_net:
                band = group.ring["left" if side == "left" else "right"]
                group.rects.append(cut("via1", band, trunk, net))
            if side in ("left", "right"):
                group.end(net, side, trunk)

        # gate bars, first gate net above the row and a second one below it
        gates = []
        for role, _, _ in units:
            if role.units and role.gate not in gates:
                gates.append(role.gate)
        for role, _, x in units:
            if not role.units:
                pad_y = centre + drawn_half(role.w) + to_contact
                reach = inner[0] - half(RING) if x < half(width) else inner[2] + half(RING)
                group.add("li", min(x, reach), pad_y - 85, max(x, reach), pad_y + 85, role.gate)
        if len(gates) > 2:
            raise LayoutError(f"{name}: a row can take two gate nets, not {', '.join(gates)}")
        for place, net in zip((1, -1), gates):
            contact_y = centre + place * (half(widest) + to_contact)
            y0, y1 = (contact_y - BAR[0], contact_y + BAR[1]) if place > 0 else (contact_y - BAR[1], contact_y + BAR[0])
            side = exits.get(net)
            x0 = left - (BAR_REACH if side == "left" else 200)
            x1 = width + (BAR_REACH if side == "right" else 200)
            bar = group.add("m1", x0, y0, x1, y1, net)
            for role, _, x in units:
                if role.gate != net or not role.units:
                    continue
                pad_y = centre + place * (drawn_half(role.w) + to_contact)
                reach = half(role.l) - 80
                group.add("mcon", x - reach, pad_y - 85, x + reach, pad_y + 85, net)
                if pad_y != contact_y:
                    group.add("m1", x - reach - 30, min(pad_y - 115, y0), x + reach + 30, max(pad_y + 115, y1), net)
            if side in ("left", "right"):
                via_x = x0 + 100 if side == "left" else x1 - 400
                via = group.add("via1", via_x, y0 + 40, via_x + 300, y1 - 40, net)
                if side == "left":
                    wire = group.add("m2", edge("left"), y0, via.x1 + ENCLOSE, y1, net)
                else:
                    wire = group.add("m2", via.x0 - ENCLOSE, y0, edge("right"), y1, net)
                group.end(net, side, wire)
    return group


def resistor_group(sizing, top_net, bottom_net, ring_net):
    """Rc standing upright in a P+ ring: its lower end on met2 to the left, its upper end stacked up to met3."""
    group = Group("Rc")
    w, l = nm(sizing.rc_w_um), nm(sizing.rc_l_um)
    body = half(l) - RES_END_DELTA
    name = f"{netlist.XHIGH_PO}_{f'{sizing.rc_w_um:.2f}'.replace('.', 'p')}"
    group.devices.append(Device("XRc", f"sky130::{name}", 0, 0, (("w", um(w)), ("l", um(l)), ("m", "1"), ("nx", "1"), ("guard", "0"))))

    mark = (half(w) + RES_MARK_SIDE, body + RES_MARK_END)
    inner = (-mark[0] - RES_CLEAR, -mark[1] - RES_CLEAR, mark[0] + RES_CLEAR, mark[1] + RES_CLEAR)
    group.extent = ring(group, inner, ring_net, "mvpsd", "mvpsc")

    reach = max(half(w) - 50, 250)
    middle = body + 25 + half(RES_TO_CONTACT - 25)
    for sign, net in ((1, top_net), (-1, bottom_net)):
        y = sign * middle
        pad = group.add("m1", -reach, y - 500, reach, y + 500, net)
        wire = group.add("m2", -reach, y - 500, reach, y + 500, net)
        group.rects.append(cut("via1", pad, wire, net))
        if sign > 0:
            plate = group.add("m3", -reach, y - 500, reach, y + 500, net)
            group.rects.append(cut("via2", wire, plate, net))
            group.end(net, "up", plate)
        else:
            group.end(net, "left", group.add("m2", group.extent[0], y - 500, reach, y + 500, net))
    return group


def mim_group(sizing, top_net, bottom_net):
    """The MiM array with a met4 strap under it on the top plates and one over it on the bottom plates."""
    group = Group("Cc")
    side = nm(sizing.cc_unit_side_um)
    units = sizing.cc_units
    rows = max(count for count in range(1, units + 1) if units % count == 0 and count * count <= units)
    columns = units // rows
    group.devices.append(Device("XCc", f"sky130::{netlist.MIM}", 0, 0,
                                (("w", um(side)), ("l", um(side)), ("nx", str(columns)), ("ny", str(rows)))))

    # unit pitch and centres as the generator lays them out
    step_x = side + MIM_SURROUND + MIM_CONTACT_END + MIM_END
    step_y = side + 2 * MIM_SURROUND + MIM_SPACE
    first_x = -half((columns - 1) * step_x + MIM_CONTACT_END - MIM_SURROUND)
    first_y = -half((rows - 1) * step_y)
    xs = [first_x + index * step_x for index in range(columns)]
    ys = [first_y + index * step_y for index in range(rows)]
    contact_x = half(side) + MIM_SURROUND + MIM_END
    plate = ys[-1] + half(side) + MIM_SURROUND
    stubs = plate + (half(MIM_SPACE) if rows > 1 else 0)

    # Rc's met3 riser ends under the lower strap, so that strap keeps clear of the met3 plates (capm.11)
    low = group.add("m4", xs[0] - STUB, -plate - MIM_CLEAR - STRAP, xs[-1] + STUB, -plate - MIM_CLEAR, top_net)
    high = group.add("m4", xs[0] + contact_x - STUB, stubs + STRAP_GAP, xs[-1] + contact_x + STUB,
                     stubs + STRAP_GAP + STRAP, bottom_net)
    for x in xs:
        group.add("m4", x - STUB, low.y0, x + STUB, ys[0] - half(side) + 1000, top_net)
        group.add("m4", x + contact_x - STUB, ys[-1] + half(side) - 1000, x + contact_x + STUB, high.y1, bottom_net)
    group.end(top_net, "strap", low)
    group.end(bottom_net, "strap", high)
    group.extent = (xs[0] - half(side) - MIM_SURROUND, low.y0, xs[-1] + half(side) + MIM_CONTACT_END, high.y1)
    return group


# the whole block

def roles_of(sizing):
    def role(device, drain, gate, source, unit):
        return Role(device, drain, gate, source, nm(unit.unit_w_um), nm(unit.l_um), unit.units)

    return {
        "bias": {"A": role("M8", "ibias", "ibias", "vdd", sizing.m8), "B": role("M5", "tail", "ibias", "vdd", sizing.m5),
                 "C": role("M7", "out", "ibias", "vdd", sizing.m7)},
        "pair": {"A": role("M1", "mirror", "inn", "tail", sizing.m1), "B": role("M2", "stage1", "inp", "tail", sizing.m2)},
        "mirror": {"A": role("M3", "mirror", "mirror", "vss", sizing.mirror),
                   "B": role("M4", "stage1", "mirror", "vss", sizing.mirror)},
        "M6": {"A": role("M6", "out", "stage1", "vss", sizing.m6)},
    }


def line_between(rects, x0, net, above=0, below=0):
    """A met3 line at x0 running over every given rectangle, with a cut onto each."""
    y0 = min(rect.y0 for rect in rects) - below
    y1 = max(rect.y1 for rect in rects) + above
    line = Rect("m3", x0, y0, x0 + LINE, y1, net)
    cuts = [cut("via2" if rect.layer == "m2" else "via3", rect if rect.layer == "m2" else line,
                line if rect.layer == "m2" else rect, net) for rect in rects]
    return line, cuts


def reach_to(rect, x0, x1):
    """rect stretched sideways to cover x0 to x1."""
    return Rect(rect.layer, min(rect.x0, x0), rect.y0, max(rect.x1, x1), rect.y1, rect.net)


@dataclass
class Drawing:
    rects: list
    devices: list
    pins: list
    extent: tuple


def plan(sizing, patterns=None):
    """Every rectangle, device and pin of the block, with its lower left corner at the origin."""
    check(sizing)
    patterns = {**default_patterns(sizing), **(patterns or {})}
    roles = roles_of(sizing)
    bias = mos_group("bias", "pfet", patterns["bias"], roles["bias"], "vdd", {"ibias": "left", "vdd": "right"})
    pair = mos_group("pair", "pfet", patterns["pair"], roles["pair"], "tail",
                     {"inn": "left", "inp": "left", "tail": "right", "mirror": "right", "stage1": "right"})
    mirror = mos_group("mirror", "nfet", patterns["mirror"], roles["mirror"], "vss", {"mirror": "right", "stage1": "right"})
    second = mos_group("M6", "nfet", patterns["M6"], roles["M6"], "vss", {"out": "left", "stage1": "left", "vss": "right"})
    resistor = resistor_group(sizing, "comp", "stage1", "vss")
    capacitor = mim_group(sizing, "comp", "out")
    for group, one, other in ((pair, "M1", "M2"), (mirror, "M3", "M4")):
        pitch = unit_pitch(roles[group.name]["A"].l)
        if not common_centroid(group.devices, one, other, pitch):
            dx, dy = centroid_offset(group.devices, one, other)
            raise LayoutError(f"{group.name}: the centroids of {one} and {other} are ({um(round(dx))}, "
                              f"{um(round(dy))}) um apart, more than a tenth of the {um(pitch)} um unit pitch")

    # left column: the pair over the mirror; a channel of met3 lines; right column: M6, Cc and Rc
    pair = pair.placed(right=0, top=0)
    mirror = mirror.placed(right=0, top=pair.extent[1] - GROUP_GAP)
    channel = {net: CLEAR + index * LINE_PITCH for index, net in enumerate(("tail", "mirror", "stage1", "out"))}
    column = channel["out"] + LINE + CLEAR
    second = second.placed(left=column, top=0)
    capacitor = capacitor.placed(left=column, top=second.extent[1] - CLEAR)
    resistor = resistor.placed(left=column, top=capacitor.extent[1] - CLEAR)
    # The bias row spans the channel, flush with the right column, so the channel lines reach its trunks.
    # A short row (few bias units) is moved left until its trunks reach the first channel line.
    right = max(second.extent[2], capacitor.extent[2], resistor.extent[2])
    bias = bias.placed(right=right, bottom=max(pair.extent[3], second.extent[3]) + WELL_GAP)
    reached = [net for net in channel if net in bias.trunks]
    first = min(channel[net] for net in reached) - ENCLOSE
    last = max(channel[net] for net in reached) + LINE + ENCLOSE
    trunk_left = max(min(trunk.x0 for trunk in bias.trunks[net]) for net in reached)
    if trunk_left > first:
        bias = bias.moved(first - trunk_left, 0)
    trunk_right = min(max(trunk.x1 for trunk in bias.trunks[net]) for net in reached)
    if trunk_right < last:
        raise LayoutError(f"the bias row is too short to span the channel of {um(last - first)} um")
    groups = [bias, pair, mirror, second, capacitor, resistor]

    rects = [rect for group in groups for rect in group.rects]
    devices = [device for group in groups for device in group.devices]
    pins = []

    def extend(group, net, side, x):
        wires = []
        for end in group.ends[(net, side)]:
            wire = reach_to(end, x, x + LINE)
            rects.append(wire)
            wires.append(wire)
        return wires

    # channel lines
    for net in ("tail", "mirror", "stage1", "out"):
        x = channel[net]
        wires = []
        for group, side in ((pair, "right"), (mirror, "right"), (second, "left"), (resistor, "left")):
            if (net, side) in group.ends:
                wires += extend(group, net, side, x)
        if net in bias.trunks:
            for trunk in bias.trunks[net]:
                if not (trunk.x0 + ENCLOSE <= x and x + LINE <= trunk.x1 - ENCLOSE):
                    raise LayoutError(f"the {net} line at {um(x)} um misses the bias row's trunk")
                wires.append(trunk)
        if net == "out":
            strap = reach_to(capacitor.ends[("out", "strap")][0], x, x + LINE)
            rects.append(strap)
            wires.append(strap)
        line, cuts = line_between(wires, x, net)
        rects += [line, *cuts]
        if net == "out":
            pins.append(Pin("out", "output", "signal", line))

    # Rc's upper end up to the top-plate strap
    plate = resistor.ends[("comp", "up")][0]
    strap = capacitor.ends[("comp", "strap")][0]
    strap = reach_to(strap, plate.x0, plate.x1)
    riser = Rect("m3", plate.x0, plate.y0, plate.x1, strap.y1, "comp")
    rects += [strap, riser, cut("via3", riser, strap, "comp")]

    # risers beside the pair and the bias row, which carry the input, bias and supply pins
    for group, net, side, slot, direction, use in (
            (pair, "inn", "left", 0, "input", "signal"), (pair, "inp", "left", 1, "input", "signal"),
            (bias, "ibias", "left", 0, "input", "signal"), (bias, "vdd", "right", 0, "inout", "power")):
        if side == "left":
            x = group.extent[0] - CLEAR - LINE - slot * LINE_PITCH
        else:
            x = group.extent[2] + CLEAR + slot * LINE_PITCH
        wires = extend(group, net, side, x)
        line, cuts = line_between(wires, x, net, above=CLEAR, below=CLEAR)
        rects += [line, *cuts]
        pins.append(Pin(net, direction, use, line))

    # ground: a met1 bus under the block, rings dropped onto it, and a met3 line up the right side to M6
    floor = min(mirror.extent[1], resistor.extent[1]) - CLEAR
    x_side = max(second.extent[2], capacitor.extent[2], resistor.extent[2]) + CLEAR
    bus = Rect("m1", mirror.extent[0], floor - BUS, x_side + LINE, floor, "vss")
    rects.append(bus)
    for group in (mirror, resistor):
        band = group.ring["bottom"]
        middle = half(band.x0 + band.x1)
        rects.append(Rect("m1", middle - 500, bus.y0, middle + 500, band.y1, "vss"))
    wires = extend(second, "vss", "right", x_side)
    pad = Rect("m2", x_side, bus.y0, x_side + LINE, bus.y1, "vss")
    line, cuts = line_between(wires + [pad], x_side, "vss")
    rects += [pad, cut("via1", bus, pad, "vss"), line, *cuts]
    pins.append(Pin("vss", "inout", "ground", line))

    # the origin at the lower left corner
    extents = [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects] + [group.extent for group in groups]
    x0 = min(extent[0] for extent in extents)
    y0 = min(extent[1] for extent in extents)
    x1 = max(extent[2] for extent in extents)
    y1 = max(extent[3] for extent in extents)
    return Drawing([rect.moved(-x0, -y0) for rect in rects], [device.moved(-x0, -y0) for device in devices],
                   [Pin(pin.name, pin.direction, pin.use, pin.rect.moved(-x0, -y0)) for pin in pins],
                   (0, 0, x1 - x0, y1 - y0))


def check(sizing):
    """Refuse a record that no layout can follow, naming what is wrong."""
    try:
        record.check(sizing)
    except record.RecordError as error:
        raise LayoutError(str(error)) from None


# Magic

TCL_HEAD = """\
proc place {inst x y} {
    select cell $inst
    set cell [instance list celldef $inst]
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc pin {name index class use layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}
"""


def tcl(sizing, patterns=None):
    """Text of the Magic script. Its first line names the generator and the record."""
    drawing = plan(sizing, patterns)
    cell = sizing.cell
    lines = [f"# Generated by hazsize layout from {sizing.source}; edit the record, not this file.",
             "crashbackups stop", "drc off", TCL_HEAD, "if {[catch {", f"cellname create {cell}_parts", f"load {cell}_parts"]

    # devices
    for device in drawing.devices:
        params = " ".join(f"{key} {value}" for key, value in device.params)
        lines.append("box values -1000um -1000um -1000um -1000um")
        lines.append(f"magic::gencell {device.gencell} {device.name} {params}")
        lines.append(f"place {device.name} {um(device.x)} {um(device.y)}")

    # wiring
    for layer in PAINT_ORDER:
        for rect in drawing.rects:
            if rect.layer == layer:
                lines.append(f"rect {layer} {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")

    # pins
    for index, pin in enumerate(drawing.pins, 1):
        box = pin.rect
        lines.append(f"pin {pin.name} {index} {pin.direction} {pin.use} {box.layer} "
                     f"{um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")

    lines += [
        f"flatten {cell}",
        f"load {cell}",
        f"save {cell}",
        "gds nodatestamp yes",
        f"gds write {cell}",
        f"lef write {cell}",
        "} problem]} {",
        f'    puts "{STOPPED}: $problem"',
        "} else {",
        f'    puts "{FINISHED}"',
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def build(sizing, folder, patterns=None):
    """Write folder/CELL.tcl, run Magic on it in folder/magic, and leave CELL.gds, .mag and .lef in folder."""
    folder = Path(folder)
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH; the layout needs Magic 8.3")
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / MAGIC_RC).is_file():
        raise LayoutError(f"PDK_ROOT does not hold {MAGIC_RC}")
    script = tcl(sizing, patterns)

    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "magic"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    cell = sizing.cell
    source = folder / f"{cell}.tcl"
    source.write_text(script)
    log = folder / f"{cell}.magic.log"
    outputs = [folder / f"{cell}.{suffix}" for suffix in ("gds", "mag", "lef")]
    for path in outputs:
        path.unlink(missing_ok=True)

    command = [magic, "-dnull", "-noconsole", "-rcfile", str(Path(kit) / MAGIC_RC), str(source.resolve())]
    # Magic in batch ends with the script's quit and reads nothing from stdin, so no time-out is set
    run = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    log.write_text(run.stdout)

    problems = [line for line in run.stdout.splitlines() if line.startswith(STOPPED) or COMPLAINT.search(line)]
    if run.returncode != 0:
        raise LayoutError(f"Magic exited with {run.returncode}; see {log}")
    if problems:
        raise LayoutError(f"Magic: {problems[0]}; see {log}")
    if FINISHED not in run.stdout:
        raise LayoutError(f"Magic stopped before the end of {source}; see {log}")
    for path in outputs:
        made = work / path.name
        if not made.is_file() or made.stat().st_size == 0:
            raise LayoutError(f"Magic wrote no {path.name}; see {log}")
        shutil.copyfile(made, path)
    return outputs
