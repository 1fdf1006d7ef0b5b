"""Layout check: guard rings, dummies and common centroid, read from the GDS with KLayout's connectivity."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from hazsize import record
from hazsize.kit import LABELS, LAYERS
from hazsize.topology import PORTS


# gates whose centres lie this close in y share a row (nm)
ROW_TOLERANCE = 1000
# a ring's band is probed this far inside its outer edge (nm)
RING_PROBE = 100
# the substrate's extent around the tap and n-type diffusion, so that the NMOS devices have a bulk (nm)
BULK_REACH = 3000


class LayoutCheckError(RuntimeError):
    pass


class PortsShorted(LayoutCheckError):
    """Two port labels on one net: a finding of the check, not a layout it cannot read."""


@dataclass(frozen=True)
class Transistor:
    kind: str
    x: int
    y: int
    gate: str
    source: str
    drain: str
    bulk: str

    @property
    def dummy(self):
        return self.gate == self.source == self.drain == self.bulk

    def nets(self):
        return f"gate {self.gate}, source {self.source}, drain {self.drain}, bulk {self.bulk}"


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    outer: object
    hole: object
    contacts: dict


@dataclass(frozen=True)
class Item:
    group: str
    item: str
    met: bool
    detail: str

    def __str__(self):
        return f"{self.group:7} {self.item:9} {'met' if self.met else 'FAILED'}: {self.detail}"


def _klayout():
    try:
        import klayout.db as db
    except ImportError:
        raise LayoutCheckError("the klayout module cannot be imported; it comes with requirements.lock") from None
    return db


def read(gds):
    """The transistors with their nets and centres, the tap rings, and the centres of the resistor bodies."""
    db = _klayout()
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutCheckError(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutCheckError(f"{gds}: not readable as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{gds}: {len(tops)} top cells where one belongs")
    top = tops[0]
    for name, (number, datatype) in {**LAYERS, "labels": LABELS}.items():
        if layout.find_layer(number, datatype) is None:
            raise LayoutCheckError(f"{gds}: no layer {name} ({number}/{datatype})")

    l2n, drawn, derived = _extract(db, layout, top, through_substrate=True)
    circuit = l2n.netlist().circuit_by_name(top.name)
    named = {net.name for net in circuit.each_net() if net.name}

    # KLayout names a net that carries several labels by all of them, joined with commas
    shorted = sorted(name for name in named if "," in name and set(name.split(",")) & set(PORTS))
    if shorted:
        raise PortsShorted(f"labelled nets joined in one: {'; '.join(shorted)}")
    missing = [port for port in PORTS if port not in named]
    if missing:
        raise LayoutCheckError(f"{gds}: no net labelled {', '.join(missing)}")

    def name_of(net):
        if net is None:
            return "(none)"
        return net.name or net.expanded_name()

    transistors = []
    for device in circuit.each_device():
        centre = device.trans.disp
        terminals = [name_of(device.net_for_terminal(terminal)) for terminal in ("G", "S", "D", "B")]
        transistors.append(Transistor(device.device_class().name, round(centre.x / layout.dbu),
                                      round(centre.y / layout.dbu), *terminals))

    # In the first extraction every P+ tap joins the one substrate net, so a P+ ring without a wire of its own
    # would share the net of the rings wired to vss. A P+ ring's net comes from a second extraction, in which the
    # P+ taps reach only licon and the metal above it. An N+ ring keeps its net from the first, to compare with
    # the PMOS wells there.
    own, _, own_derived = _extract(db, layout, top, through_substrate=False)
    rings = []
    for kind, name in (("N+", "ntap"), ("P+", "ptap")):
        for polygon in derived[name].merged().each():
            if polygon.holes() != 1:
                continue
            box = polygon.bbox()
            probe = db.Point(box.left + RING_PROBE, box.center().y)
            if kind == "N+":
                net = l2n.probe_net(derived[name], probe)
            else:
                net = own.probe_net(own_derived[name], probe)
            hole = db.Polygon([point for point in polygon.each_point_hole(0)])
            contacts = _contacts(db, polygon, drawn["licon"])
            rings.append(Ring(kind, name_of(net), polygon, hole, contacts))
    resistors = [polygon.bbox().center() for polygon in drawn["poly_res"].merged().each()]
    return transistors, rings, [(point.x, point.y) for point in resistors]


def _extract(db, layout, top, through_substrate):
    """Nets of the top cell, with the kit's layers connected as Magic's extraction connects them.
    through_substrate adds the MOS devices and joins every P+ tap to the global substrate net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.find_layer(*pair), name) for name, pair in LAYERS.items()}
    labels = l2n.make_text_layer(layout.find_layer(*LABELS), "labels")

    # derived layers: gates, source and drain, taps, the substrate, and poly without the resistor bodies
    derived = {}
    derived["conductor_poly"] = drawn["poly"] - drawn["poly_res"]
    pdiff = drawn["diff"] & drawn["psdm"]
    ndiff = drawn["diff"] & drawn["nsdm"]
    derived["pgate"] = derived["conductor_poly"] & pdiff
    derived["ngate"] = derived["conductor_poly"] & ndiff
    derived["psd"] = pdiff - derived["pgate"]
    derived["nsd"] = ndiff - derived["ngate"]
    derived["ntap"] = drawn["tap"] & drawn["nsdm"]
    derived["ptap"] = drawn["tap"] & drawn["psdm"]
    derived["bulk"] = (ndiff | derived["ptap"]).sized(BULK_REACH) - drawn["nwell"]
    # a via3 on a MiM's top plate lands on capm, not on the met3 plate under it
    derived["via3_met3"] = drawn["via3"] - drawn["capm"]
    derived["via3_capm"] = drawn["via3"] & drawn["capm"]
    for name, region in derived.items():
        l2n.register(region, name)

    if through_substrate:
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": derived["psd"], "G": derived["pgate"], "P": derived["conductor_poly"],
                             "W": drawn["nwell"]})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": derived["nsd"], "G": derived["ngate"], "P": derived["conductor_poly"],
                             "W": derived["bulk"]})

    conductors = [derived[name] for name in ("psd", "nsd", "conductor_poly", "ntap", "ptap", "bulk", "via3_met3",
                                             "via3_capm")]
    conductors += [drawn[name] for name in ("nwell", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                                            "capm", "met4")]
    for layer in conductors:
        l2n.connect(layer)
    for lower in ("psd", "nsd", "conductor_poly", "ntap", "ptap"):
        l2n.connect(derived[lower], drawn["licon"])
    for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                         ("met2", "via2"), ("via2", "met3")):
        l2n.connect(drawn[lower], drawn[upper])
    l2n.connect(drawn["met3"], derived["via3_met3"])
    l2n.connect(derived["via3_met3"], drawn["met4"])
    l2n.connect(drawn["capm"], derived["via3_capm"])
    l2n.connect(derived["via3_capm"], drawn["met4"])
    l2n.connect(drawn["nwell"], derived["ntap"])
    if through_substrate:
        l2n.connect(derived["bulk"], derived["ptap"])
        l2n.connect_global(derived["bulk"], "substrate")
    l2n.connect(drawn["met3"], labels)
    l2n.extract_netlist()
    return l2n, drawn, derived


def _contacts(db, ring, licon):
    """Contacts in each side of a ring, by side name."""
    box = ring.bbox()
    hole = db.Polygon([point for point in ring.each_point_hole(0)]).bbox()
    bands = {
        "left": db.Box(box.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, box.right, hole.top),
        "bottom": db.Box(box.left, box.bottom, box.right, hole.bottom),
        "top": db.Box(box.left, hole.top, box.right, box.top),
    }
    return {side: (licon & db.Region(band)).count() for side, band in bands.items()}


# groups

def groups_of(transistors):
    """The transistors of the pair, the bias row, the mirror and M6, told apart by their nets: the PMOS on vdd's
    well are the bias row, the other PMOS the pair, and M6's row is the NMOS row that drives out."""
    found = {"pair": [], "bias": [], "mirror": [], "M6": []}
    for one in transistors:
        if one.kind == "PMOS":
            found["bias" if one.bulk == "vdd" else "pair"].append(one)
    for row in rows([one for one in transistors if one.kind == "NMOS"]):
        drives_out = any("out" in (one.source, one.drain) for one in row)
        found["M6" if drives_out else "mirror"] += row
    return found


def rows(transistors):
    """Rows of gates, top first, each from left to right."""
    ordered = sorted(transistors, key=lambda one: -one.y)
    found = []
    for one in ordered:
        if found and abs(found[-1][0].y - one.y) <= ROW_TOLERANCE:
            found[-1].append(one)
        else:
            found.append([one])
    return [sorted(row, key=lambda one: one.x) for row in found]


def centroid(transistors):
    return (sum(one.x for one in transistors) / len(transistors), sum(one.y for one in transistors) / len(transistors))


# checks

EXPECTED = {"pair": ("PMOS", "N+"), "bias": ("PMOS", "N+"), "mirror": ("NMOS", "P+"), "M6": ("NMOS", "P+")}


def check_ring(name, members, rings):
    """The group sits in a closed tap ring of the right type, on the group's well or vss, with contacts all round."""
    kind = EXPECTED[name][1]
    enclosing = [ring for ring in rings if all(ring.hole.inside(_point(one)) for one in members)]
    if not enclosing:
        return Item(name, "ring", False, f"no closed {kind} ring encloses its {len(members)} gates")
    ring = min(enclosing, key=lambda ring: ring.hole.area())
    problems = []
    if ring.kind != kind:
        problems.append(f"the ring is {ring.kind}, not {kind}")
    wanted = members[0].bulk if kind == "N+" else None
    if kind == "N+" and ring.net != wanted:
        problems.append(f"the ring is on {ring.net}, not on the well's net {wanted}")
    if kind == "P+" and ring.net != "vss":
        problems.append(f"the ring's taps reach {ring.net} through their contacts and metal, not vss")
    if name == "pair" and ring.net == "vdd":
        problems.append("the pair's ring is on vdd (design review R2)")
    bare = [side for side, count in ring.contacts.items() if count == 0]
    if bare:
        problems.append(f"no contacts on its {', '.join(bare)} side")
    if problems:
        return Item(name, "ring", False, "; ".join(problems))
    contacts = sum(ring.contacts.values())
    return Item(name, "ring", True, f"closed {kind} ring on {ring.net} with {contacts} contacts on all four sides")


def check_dummies(name, members):
    """Every row has a dummy at each end, with gate, source and drain on its well's or the substrate's net."""
    items = []
    for number, row in enumerate(rows(members), 1):
        ends = {"left": row[0], "right": row[-1]}
        wrong = [f"{side} end has {one.nets()}" for side, one in ends.items() if not one.dummy]
        if name == "pair":
            wrong += [f"{side} end is tied to vdd (design review R2)" for side, one in ends.items()
                      if "vdd" in (one.gate, one.source, one.drain)]
        if wrong:
            items.append(Item(name, f"row {number}", False, "; ".join(wrong)))
        else:
            items.append(Item(name, f"row {number}", True,
                              f"{len(row)} gates with a dummy at each end on {row[0].bulk}"))
    return items


def check_centroid(name, first, second, label):
    if not first or not second:
        return Item(name, "centroid", False, f"no gates of {label[0] if not first else label[1]}")
    pitch = min((b.x - a.x for row in rows(first + second) for a, b in zip(row, row[1:])), default=0)
    if pitch <= 0:
        return Item(name, "centroid", False, "no unit pitch between neighbouring gates")
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    dx, dy = x1 - x0, y1 - y0
    met = abs(dx) <= pitch / 10 and abs(dy) <= pitch / 10
    return Item(name, "centroid", met, f"{label[1]} lies ({dx / 1000:.3f}, {dy / 1000:.3f}) um from {label[0]}, "
                                       f"within a tenth of the {pitch / 1000:.3f} um pitch" if met else
                f"{label[1]} lies ({dx / 1000:.3f}, {dy / 1000:.3f}) um from {label[0]}, more than a tenth of the "
                f"{pitch / 1000:.3f} um pitch")


def check(gds, sizing):
    try:
        transistors, rings, resistors = read(gds)
    except PortsShorted as error:
        return [Item("ports", "shorts", False, str(error))]
    groups = groups_of(transistors)
    expected = {"pair": sizing.m1.units + sizing.m2.units, "bias": 1 + sizing.k5 + sizing.k7,
                "mirror": 2 * sizing.mirror.units, "M6": sizing.m6.units}
    items = []
    for name, members in groups.items():
        real = [one for one in members if not one.dummy]
        if not members:
            items.append(Item(name, "gates", False, "no gates found"))
            continue
        counted = len(real) == expected[name]
        items.append(Item(name, "gates", counted, f"{len(real)} gates besides the dummies, the record has "
                                                  f"{expected[name]}"))
        items.append(check_ring(name, members, rings))
        items += check_dummies(name, members)

    pair = [one for one in groups["pair"] if not one.dummy]
    items.append(check_centroid("pair", [one for one in pair if one.gate == "inn"],
                                [one for one in pair if one.gate == "inp"], ("M1", "M2")))
    mirror = [one for one in groups["mirror"] if not one.dummy]
    diodes = [one for one in mirror if one.gate in (one.source, one.drain)]
    items.append(check_centroid("mirror", diodes, [one for one in mirror if one not in diodes], ("M3", "M4")))

    items.append(check_resistor_ring(resistors, rings))
    return items


def check_resistor_ring(resistors, rings):
    """Rc sits in its own closed P+ ring on vss, with contacts all round."""
    if len(resistors) != 1:
        return Item("Rc", "ring", False, f"{len(resistors)} resistor bodies where one belongs")
    x, y = resistors[0]
    enclosing = [ring for ring in rings if ring.hole.inside(_raw_point(x, y))]
    if not enclosing:
        return Item("Rc", "ring", False, "no closed P+ ring encloses the resistor")
    ring = min(enclosing, key=lambda ring: ring.hole.area())
    if ring.kind != "P+" or ring.net != "vss" or not all(ring.contacts.values()):
        return Item("Rc", "ring", False, f"its ring is {ring.kind} on {ring.net}, not P+ on vss, with contacts "
                                         f"{ring.contacts}")
    return Item("Rc", "ring", True, f"closed P+ ring on vss with {sum(ring.contacts.values())} contacts on all "
                                    f"four sides")


def _point(transistor):
    return _raw_point(transistor.x, transistor.y)


def _raw_point(x, y):
    return _klayout().Point(round(x), round(y))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hazsize layout-check")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--record", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        items = check(args.gds, record.read(args.record))
    except (LayoutCheckError, record.RecordError) as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 1
    for item in items:
        print(item)
    failed = [f"{item.group} {item.item}" for item in items if not item.met]
    if failed:
        print(f"layout check failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"layout check passed: {len(items)} items")
    return 0


if __name__ == "__main__":
    sys.exit(main())
