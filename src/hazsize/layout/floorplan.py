"""Floorplan of the two-stage Miller op-amp: its blocks placed around a channel of met3 lines, and its pins."""

from dataclasses import dataclass

from hazsize import record, topology
from hazsize.kit import SPACING
from hazsize.layout.geometry import LayoutError, Pin, Rect, cut, half, nm, reach_to, um_text
from hazsize.layout.primitives import (DUMMY, ENCLOSE, Role, common_centroid, centroid_offset, interleave, mim_block,
                                       mos_block, resistor_block, unit_pitch)

# routing between blocks
LINE = 800
LINE_PITCH = 1600
CLEAR = 1000
WELL_GAP = 3000
GROUP_GAP = 2000
BUS = 1000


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

def roles_of(sizing):
    """Each block's transistors by their letter in its placement pattern, with nets from the topology."""
    found = {}
    for name, device in topology.TRANSISTORS.items():
        group = topology.units(sizing, name)
        found.setdefault(device.block, {})[device.letter] = Role(
            name, device.drain, device.gate, device.source, nm(group.unit_w_um), nm(group.l_um), group.units)
    return {block: dict(sorted(letters.items())) for block, letters in found.items()}


def bridged(rects, x0):
    """(rectangle, bridges) for each cut onto a line at x0. Met2 wires that lie closer than met2's spacing above or
    below each other, without touching, are joined by a bridge under the line, which takes their one cut. Wires
    from blocks on the two sides of the channel can end at nearly the same height, and a gap under the spacing
    between two pieces of one net breaks met2.2 all the same. Every other rectangle keeps its own cut."""
    wires = sorted((rect for rect in rects if rect.layer == "m2"), key=lambda rect: (rect.y0, rect.y1))
    clusters = []
    for wire in wires:
        if clusters and wire.y0 - max(rect.y1 for rect in clusters[-1]) < SPACING["m2"]:
            clusters[-1].append(wire)
        else:
            clusters.append([wire])
    found = []
    for cluster in clusters:
        top = cluster[0].y1
        gapped = False
        for wire in cluster[1:]:
            gapped = gapped or wire.y0 > top
            top = max(top, wire.y1)
        if not gapped:
            found += [(wire, []) for wire in cluster]
            continue
        bridge = Rect("m2", x0, min(wire.y0 for wire in cluster), x0 + LINE, top, cluster[0].net)
        found.append((bridge, [bridge]))
    return found + [(rect, []) for rect in rects if rect.layer != "m2"]


def line_between(rects, x0, net, above=0, below=0):
    """A met3 line at x0 running over every given rectangle, with a cut onto each. Met2 wires closer than the
    spacing are joined under the line first, and take one cut."""
    y0 = min(rect.y0 for rect in rects) - below
    y1 = max(rect.y1 for rect in rects) + above
    line = Rect("m3", x0, y0, x0 + LINE, y1, net)
    cuts = []
    for rect, added in bridged(rects, x0):
        cuts += added
        cuts.append(cut("via2" if rect.layer == "m2" else "via3", rect if rect.layer == "m2" else line,
                        line if rect.layer == "m2" else rect, net))
    return line, cuts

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
    bias = mos_block("bias", "pfet", patterns["bias"], roles["bias"], "vdd", {"ibias": "left", "vdd": "right"})
    pair = mos_block("pair", "pfet", patterns["pair"], roles["pair"], "tail",
                     {"inn": "left", "inp": "left", "tail": "right", "mirror": "right", "stage1": "right"})
    mirror = mos_block("mirror", "nfet", patterns["mirror"], roles["mirror"], "vss", {"mirror": "right", "stage1": "right"})
    second = mos_block("M6", "nfet", patterns["M6"], roles["M6"], "vss", {"out": "left", "stage1": "left", "vss": "right"})
    resistor = resistor_block(sizing, "comp", "stage1", "vss")
    capacitor = mim_block(sizing, "comp", "out")
    for group, one, other in ((pair, "M1", "M2"), (mirror, "M3", "M4")):
        pitch = unit_pitch(roles[group.name]["A"].l)
        if not common_centroid(group.devices, one, other, pitch):
            dx, dy = centroid_offset(group.devices, one, other)
            raise LayoutError(f"{group.name}: the centroids of {one} and {other} are ({um_text(round(dx))}, "
                              f"{um_text(round(dy))}) um apart, more than a tenth of the {um_text(pitch)} um unit pitch")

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
        raise LayoutError(f"the bias row is too short to span the channel of {um_text(last - first)} um")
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
                    raise LayoutError(f"the {net} line at {um_text(x)} um misses the bias row's trunk")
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
