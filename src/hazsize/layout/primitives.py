"""Layout primitives: rows of unit transistors with their dummies, tap rings, the MiM array and the resistor."""

import re
from dataclasses import dataclass

from hazsize.kit import (DIFF_END, ENCLOSE, MIM, MIM_CONTACT_END, MIM_END, MIM_SPACE, MIM_SURROUND, NFET, PFET,
                         POLY_CONTACT, RES_BODY_LEAST, RES_END_DELTA, RES_MARK_END, RES_MARK_SIDE, RES_TO_CONTACT, SD_CENTRE, XHIGH_PO)
from hazsize.layout.geometry import Block, Device, LayoutError, cut, drawn_half, half, nm, um_text

# our wiring on and around a row of units
UNIT_GAP = 400
BAR = (115, 285)
TRUNK_MOST = 1000
TRUNK_LEAST = 400
TRUNK_GAP = 300
TRUNK_INSET = 100
BAR_REACH = 700
RING = 410
RING_CUT = 170
RING_CLEAR_X = 1000
RING_CLEAR_Y = 400
WELL_OVER_RING = 500
# A contacted tap strip runs between neighbouring rows. Without it the facing halves of two rows of wide units
# lie more than 15 um from the ring's contacts (latch-up rules LU.2 and LU.3).
STRIP_CLEAR = 300
STRIP_END = 500
ROW_GAP = 2 * STRIP_CLEAR + RING

# around the resistor and the MiM units
RES_CLEAR = 600
MIM_CLEAR = 2000
STRAP = 800
STRAP_GAP = 600
STUB = 260

# a dummy unit in a placement pattern
DUMMY = "D"


@dataclass(frozen=True)
class Role:
    device: str
    drain: str
    gate: str
    source: str
    w: int
    l: int
    units: int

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

def mos_params(role):
    return (("w", um_text(role.w)), ("l", um_text(role.l)), ("nf", "1"), ("m", "1"), ("guard", "0"),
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

def mos_block(name, kind, pattern, roles, ring_net, exits):
    """One or more rows of unit transistors in one guard ring.

    Each row has met2 trunks over its diffusion, one for each source or drain net, and met1 gate bars above
    and below it. exits maps a net to the side ("left" or "right") where its wires leave the ring.
    """
    group = Block(name)
    gencell = f"sky130::{PFET if kind == 'pfet' else NFET}"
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

    # tap strips between rows, tied to the ring by their met1
    inset = (RING - RING_CUT) // 2
    for centre, height in zip(centres[1:], heights[1:]):
        y0 = centre + height + STRIP_CLEAR
        x0, x1 = inner[0] + STRIP_END, inner[2] - STRIP_END
        group.add(tap, x0, y0, x1, y0 + RING, ring_net)
        group.add("li", x0, y0, x1, y0 + RING, ring_net)
        group.add("m1", outer[0], y0, outer[2], y0 + RING, ring_net)
        group.add(contact, x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset, ring_net)
        group.add("mcon", x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset, ring_net)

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
            raise LayoutError(f"{name}: a {um_text(narrowest)} um unit has no room for {len(nets)} trunks ({', '.join(nets)})")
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
            else:
                # Lines from above land on this trunk wherever the floorplan puts them, and a net with few units
                # (k5 = 1 in the bias row) would give them too short a trunk, so it runs the length of the row.
                x0 = min(min(xs) for xs in strips.values()) - 200
                x1 = max(max(xs) for xs in strips.values()) + 200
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

def resistor_block(sizing, top_net, bottom_net, ring_net):
    """Rc standing upright in a P+ ring: its lower end on met2 to the left, its upper end stacked up to met3."""
    group = Block("Rc")
    w, l = nm(sizing.rc_w_um), nm(sizing.rc_l_um)
    body = half(l) - RES_END_DELTA
    if 2 * body < RES_BODY_LEAST:
        raise LayoutError(f"Rc: a length of {um_text(l)} um leaves a body of {um_text(2 * body)} um between its "
                          f"contacts, under the {um_text(RES_BODY_LEAST)} um of poly.1a")
    name = f"{XHIGH_PO}_{f'{sizing.rc_w_um:.2f}'.replace('.', 'p')}"
    group.devices.append(Device("XRc", f"sky130::{name}", 0, 0, (("w", um_text(w)), ("l", um_text(l)), ("m", "1"), ("nx", "1"), ("guard", "0"))))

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

def mim_block(sizing, top_net, bottom_net):
    """The MiM array with a met4 strap under it on the top plates and one over it on the bottom plates."""
    group = Block("Cc")
    side = nm(sizing.cc_unit_side_um)
    units = sizing.cc_units
    rows = max(count for count in range(1, units + 1) if units % count == 0 and count * count <= units)
    columns = units // rows
    group.devices.append(Device("XCc", f"sky130::{MIM}", 0, 0,
                                (("w", um_text(side)), ("l", um_text(side)), ("nx", str(columns)), ("ny", str(rows)))))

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
