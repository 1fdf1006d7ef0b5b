import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hazsize import layout, layout_check, record
from hazsize.layout import primitives
from hazsize.layout_check import ROW_TOLERANCE, Ring, Transistor

ROOT = Path(__file__).resolve().parents[1]
RECORDS = [ROOT / "designs" / "miller_opamp" / "sizing.toml", ROOT / "tests" / "cases" / "sizing_pair4.toml",
           ROOT / "tests" / "cases" / "sizing_pair12.toml", ROOT / "tests" / "cases" / "sizing_widest.toml"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The GDS of each record, built by the generator and Magic."""
    found = {}
    for path in RECORDS:
        folder = tmp_path_factory.mktemp(path.stem)
        sizing = record.read(path)
        layout.build(sizing, folder)
        found[path.stem] = (folder / "miller_opamp.gds", sizing)
    return found


@pytest.mark.parametrize("name", [path.stem for path in RECORDS])
def test_generated_layouts_pass(built, name):
    gds, sizing = built[name]
    items = layout_check.check(gds, sizing)
    assert [str(item) for item in items if not item.met] == []
    groups = {item.group for item in items}
    assert groups == {"pair", "bias", "mirror", "M6", "Rc"}
    assert sum(item.item.startswith("row") for item in items if item.group == "pair") == 2


def test_ring_one_tap_short_of_closed(tmp_path, monkeypatch):
    original = layout.ring

    def short_ring(group, inner, net, tap, contact):
        outer = original(group, inner, net, tap, contact)
        if group.name == "pair":
            left = next(rect for rect in group.rects if rect.layer == tap and rect.x0 == outer[0]
                        and rect.x1 == inner[0])
            group.rects.remove(left)
            # the left tap stops one ring width short of the top side, while its li and met1 stay whole
            group.rects.append(layout.Rect(tap, left.x0, left.y0, left.x1, left.y1 - layout.RING, left.net))
        return outer

    monkeypatch.setattr(primitives, "ring", short_ring)
    sizing = record.read(RECORDS[1])
    layout.build(sizing, tmp_path)
    items = {(item.group, item.item): item for item in layout_check.check(tmp_path / "miller_opamp.gds", sizing)}
    assert not items[("pair", "ring")].met
    assert "no closed N+ ring" in items[("pair", "ring")].detail
    assert items[("mirror", "ring")].met and items[("bias", "ring")].met


def test_planted_floating_ring_fails_on_m6(tmp_path):
    """The planted fault p_ring_floating, applied to a copy of the generator, fails M6's ring and nothing else."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / "p_ring_floating.patch")],
                   cwd=copy, check=True)
    build = "import sys; from hazsize import layout, record; layout.build(record.read(sys.argv[1]), sys.argv[2])"
    subprocess.run([sys.executable, "-c", build, str(RECORDS[0]), str(tmp_path / "built")], cwd=copy,
                   env={**os.environ, "PYTHONPATH": str(copy / "src")}, check=True)
    items = layout_check.check(tmp_path / "built" / "miller_opamp.gds", record.read(RECORDS[0]))
    failed = [item for item in items if not item.met]
    assert [(item.group, item.item) for item in failed] == [("M6", "ring")]
    assert re.fullmatch(r"the ring's taps reach \$\d+ through their contacts and metal, not vss", failed[0].detail)


# rings built from boxes

def ring_around(kind, net, box, width=410):
    """A closed ring of the given band width around box (x0, y0, x1, y1), with contacts on every side."""
    db = layout_check._klayout()
    x0, y0, x1, y1 = box
    outer = db.Polygon(db.Box(x0 - width, y0 - width, x1 + width, y1 + width))
    outer.insert_hole(db.Box(x0, y0, x1, y1))
    return Ring(kind, net, outer, db.Polygon(db.Box(x0, y0, x1, y1)), {"left": 4, "right": 4, "bottom": 8, "top": 8})


def second_stage():
    return [Transistor("NMOS", x, 0, "stage1", "vss", "out", "vss") for x in (0, 2000, 4000)]


@pytest.mark.parametrize("net", ["substrate", "$12", "vdd"])
def test_p_ring_off_vss_fails_naming_its_net(net):
    item = layout_check.check_ring("M6", second_stage(), [ring_around("P+", net, (-2000, -2000, 6000, 2000))])
    assert not item.met and f"reach {net} through" in item.detail


def test_p_ring_on_vss_passes():
    item = layout_check.check_ring("M6", second_stage(), [ring_around("P+", "vss", (-2000, -2000, 6000, 2000))])
    assert item.met and "on vss with 24 contacts" in item.detail


@pytest.mark.parametrize("net", ["substrate", "$3"])
def test_resistor_ring_off_vss_fails_naming_its_net(net):
    item = layout_check.check_resistor_ring([(0, 0)], [ring_around("P+", net, (-3000, -5000, 3000, 5000))])
    assert not item.met and f"P+ on {net}, not P+ on vss" in item.detail


def test_resistor_ring_on_vss_passes():
    assert layout_check.check_resistor_ring([(0, 0)], [ring_around("P+", "vss", (-3000, -5000, 3000, 5000))]).met


# The inner ring's wide band has more area than the outer ring's band, so only the openings rank the two.
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("inner_net, outer_net, met", [("vss", "$3", True), ("$3", "vss", False)])
def test_smallest_enclosing_ring_is_judged(reverse, inner_net, outer_net, met):
    inner = ring_around("P+", inner_net, (-2000, -2000, 6000, 2000), width=5000)
    outer = ring_around("P+", outer_net, (-20000, -20000, 24000, 20000))
    rings = [outer, inner] if reverse else [inner, outer]
    assert layout_check.check_ring("M6", second_stage(), rings).met is met
    assert layout_check.check_resistor_ring([(2000, 0)], rings).met is met


# groups and rows

def nmos(x, y, gate, source, drain):
    return Transistor("NMOS", x, y, gate, source, drain, "vss")


def mirror_and_second(offset):
    """The mirror's row at y = 0, M6's row at 20 um, and a dummy at the right end of M6's row, offset in y."""
    mirror = [nmos(x, 0, "mirror", "vss", drain) for x, drain in ((2000, "mirror"), (4000, "stage1"))]
    second = [nmos(x, 20000, "stage1", "vss", "out") for x in (2000, 4000)]
    dummy = nmos(6000, 20000 + offset, "vss", "vss", "vss")
    return mirror, second, dummy


@pytest.mark.parametrize("offset", [300, -300, 900, -900, ROW_TOLERANCE, -ROW_TOLERANCE])
def test_gate_a_little_off_its_row_counts_in_it(offset):
    mirror, second, dummy = mirror_and_second(offset)
    found = layout_check.groups_of(mirror + second + [dummy])
    assert found["M6"] == second + [dummy] and found["mirror"] == mirror


@pytest.mark.parametrize("offset", [ROW_TOLERANCE + 1, -ROW_TOLERANCE - 1])
def test_gate_just_past_the_row_tolerance_is_another_row(offset):
    mirror, second, dummy = mirror_and_second(offset)
    found = layout_check.groups_of(mirror + second + [dummy])
    assert found["M6"] == second and dummy in found["mirror"]


@pytest.mark.parametrize("drop, count", [(ROW_TOLERANCE, 1), (ROW_TOLERANCE + 1, 2)])
def test_rows_split_just_past_the_row_tolerance(drop, count):
    gates = [tied("tail", 0), Transistor("PMOS", 3000, -drop, "tail", "tail", "tail", "tail")]
    assert len(layout_check.rows(gates)) == count


# dummies and centroids on drawn positions

def row_of(*ends, bulk="tail"):
    real = [Transistor("PMOS", 1000 * index, 0, "inn", "tail", "mirror", bulk) for index in range(1, 4)]
    left, right = ends
    return [left] + real + [right]


def tied(net, x, bulk="tail"):
    return Transistor("PMOS", x, 0, net, net, net, bulk)


def test_dummies_on_their_well_pass():
    items = layout_check.check_dummies("pair", row_of(tied("tail", 0), tied("tail", 4000)))
    assert [item.met for item in items] == [True]


@pytest.mark.parametrize("ends", [(tied("vdd", 0), tied("tail", 4000)), (tied("tail", 0), tied("vdd", 4000))])
def test_pair_dummy_tied_to_vdd_fails_at_either_end(ends):
    items = layout_check.check_dummies("pair", row_of(*ends))
    assert [item.met for item in items] == [False]
    assert "tied to vdd" in items[0].detail


def test_row_end_without_a_dummy_fails():
    row = row_of(tied("tail", 0), Transistor("PMOS", 4000, 0, "inp", "tail", "stage1", "tail"))
    items = layout_check.check_dummies("pair", row)
    assert not items[0].met and "right end has gate inp" in items[0].detail


def test_rows_are_told_apart_by_height():
    upper = [tied("tail", x) for x in (0, 3000)]
    lower = [Transistor("PMOS", x, -12000, "tail", "tail", "tail", "tail") for x in (0, 3000)]
    assert [len(row) for row in layout_check.rows(lower + upper)] == [2, 2]
    assert layout_check.rows(lower + upper)[0][0].y == 0


def units(gate, xs):
    return [Transistor("PMOS", x, 0, gate, "tail", "mirror", "tail") for x in xs]


@pytest.mark.parametrize("first, second", [("inn", "inp"), ("inp", "inn")])
def test_centroids_one_pitch_apart_fail_in_both_orders(first, second):
    a, b = units(first, (0, 4000)), units(second, (2000, 6000))
    item = layout_check.check_centroid("pair", a, b, ("M1", "M2"))
    assert not item.met and "more than a tenth" in item.detail


# gates from 50 um on, where a pitch taken as a sum of positions would be far too wide
@pytest.mark.parametrize("first_xs, second_xs", [((50000, 54000), (52000, 56000)), ((52000, 56000), (50000, 54000))])
def test_centroids_one_pitch_apart_away_from_the_origin_fail(first_xs, second_xs):
    item = layout_check.check_centroid("pair", units("inn", first_xs), units("inp", second_xs), ("M1", "M2"))
    assert not item.met and "more than a tenth of the 2.000 um pitch" in item.detail


# a pitch of 2 um, so a bound of 200 nm; the far M1 gate moves right by twice the shift
@pytest.mark.parametrize("shift, met", [(199, True), (200, True), (201, False)])
def test_centroid_bound_in_x(shift, met):
    a, b = units("inn", (50000, 56000 + 2 * shift)), units("inp", (52000, 54000))
    item = layout_check.check_centroid("pair", a, b, ("M1", "M2"))
    assert item.met is met and "2.000 um pitch" in item.detail


@pytest.mark.parametrize("shift, met", [(199, True), (200, True), (201, False)])
def test_centroid_bound_in_y(shift, met):
    a = [Transistor("PMOS", x, shift, "inn", "tail", "mirror", "tail") for x in (50000, 56000)]
    b = units("inp", (52000, 54000))
    item = layout_check.check_centroid("pair", a, b, ("M1", "M2"))
    assert item.met is met and "2.000 um pitch" in item.detail


@pytest.mark.parametrize("first, second", [("inn", "inp"), ("inp", "inn")])
def test_two_gates_at_one_point_have_no_unit_pitch(first, second):
    item = layout_check.check_centroid("pair", units(first, (3000,)), units(second, (3000,)), ("M1", "M2"))
    assert not item.met and item.detail == "no unit pitch between neighbouring gates"


def test_gates_10_nm_apart_have_a_pitch():
    item = layout_check.check_centroid("pair", units("inn", (0, 30)), units("inp", (10, 20)), ("M1", "M2"))
    assert item.met and "0.010 um pitch" in item.detail


def test_common_centroid_passes():
    a, b = units("inn", (0, 6000)), units("inp", (2000, 4000))
    assert layout_check.check_centroid("pair", a, b, ("M1", "M2")).met


def test_centroid_without_one_side():
    item = layout_check.check_centroid("mirror", units("mirror", (0, 2000)), [], ("M3", "M4"))
    assert not item.met and "no gates of M4" in item.detail


# inputs that cannot be checked

def test_missing_gds(tmp_path):
    with pytest.raises(layout_check.LayoutCheckError, match="no such GDS"):
        layout_check.read(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 10)
    with pytest.raises(layout_check.LayoutCheckError, match="not readable as GDS"):
        layout_check.read(path)


def test_gds_without_a_layer(tmp_path):
    db = layout_check._klayout()
    drawn = db.Layout()
    cell = drawn.create_cell("miller_opamp")
    cell.shapes(drawn.layer(64, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "one_layer.gds"
    drawn.write(str(path))
    with pytest.raises(layout_check.LayoutCheckError, match=r"no layer diff \(65/20\)"):
        layout_check.read(path)


def test_command_exit_codes(built, tmp_path, capsys):
    gds, _ = built["sizing_pair4"]
    assert layout_check.main(["--gds", str(gds), "--record", str(RECORDS[1])]) == 0
    assert "layout check passed" in capsys.readouterr().out
    assert layout_check.main(["--gds", str(tmp_path / "none.gds"), "--record", str(RECORDS[1])]) == 1
    assert "no such GDS" in capsys.readouterr().err
    # a record whose counts differ from the drawing fails on the gate counts
    assert layout_check.main(["--gds", str(gds), "--record", str(RECORDS[2])]) == 1
    assert "layout check failed" in capsys.readouterr().err


def test_command_with_a_garbled_record(built, tmp_path, capsys):
    gds, _ = built["sizing_pair4"]
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(RECORDS[1].read_text().replace("units = 4\n", "units = four\n", 1))
    assert layout_check.main(["--gds", str(gds), "--record", str(garbled)]) == 1
    assert "layout check:" in capsys.readouterr().err


def test_gds_without_a_port_label(built, tmp_path):
    db = layout_check._klayout()
    gds, _ = built["sizing_pair4"]
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    labels = top.shapes(drawn.find_layer(70, 5))
    for shape in list(labels.each()):
        if shape.is_text() and shape.text.string == "ibias":
            labels.erase(shape)
    path = tmp_path / "no_ibias.gds"
    drawn.write(str(path))
    with pytest.raises(layout_check.LayoutCheckError, match="no net labelled ibias"):
        layout_check.read(path)


def test_gds_with_two_ports_on_one_net(built, tmp_path, capsys):
    # the out label moved onto the vdd pin's shape, as a line from the pair's dummies to vdd crossing out did
    db = layout_check._klayout()
    gds, sizing = built["sizing_pair4"]
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    labels = top.shapes(drawn.find_layer(70, 5))
    texts = {shape.text.string: shape for shape in labels.each() if shape.is_text()}
    place = texts["vdd"].text.trans
    labels.erase(texts["out"])
    labels.insert(db.Text("out", place))
    path = tmp_path / "out_on_vdd.gds"
    drawn.write(str(path))
    items = layout_check.check(path, sizing)
    assert [(item.group, item.item, item.met) for item in items] == [("ports", "shorts", False)]
    assert "out,vdd" in items[0].detail or "vdd,out" in items[0].detail
    assert layout_check.main(["--gds", str(path), "--record", str(ROOT / "tests" / "cases" / "sizing_pair4.toml")]) == 1
    assert "layout check failed: ports shorts" in capsys.readouterr().err
