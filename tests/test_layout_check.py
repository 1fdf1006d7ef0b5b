from pathlib import Path

import pytest

from hazsize import layout, layout_check, record
from hazsize.layout import primitives
from hazsize.layout_check import Transistor

ROOT = Path(__file__).resolve().parents[1]
RECORDS = [ROOT / "designs" / "miller_opamp" / "sizing.toml", ROOT / "tests" / "cases" / "sizing_pair4.toml",
           ROOT / "tests" / "cases" / "sizing_pair12.toml"]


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
