import importlib.util
import math
from pathlib import Path

import pytest

from hazsize import gmid
from hazsize.engine import EngineError, GmIdModel, SquareLaw

CASES = Path(__file__).resolve().parent / "cases"
TABLE_PATH = CASES / "synthetic_nfet.csv"
TEXT = TABLE_PATH.read_text()
UM = 1e-6

# the synthetic device: kp 200 uA/V2, Vt 0.7 V, lambda 0.1 um / L, Cox 3 mF/m2
KP, VT = 200e-6, 0.7


def generator():
    spec = importlib.util.spec_from_file_location("synthetic_table", CASES / "synthetic_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def table():
    return gmid.read(TABLE_PATH)


def test_committed_table_is_its_generator_output():
    assert generator().text() == TEXT


def test_table_serves_the_engine_interface(table):
    assert isinstance(table, GmIdModel)
    assert table.lengths == (1 * UM, 2 * UM)
    assert table.info["device"] == "synthetic square-law nfet"


def test_point_of_the_grid(table):
    # VOV 0.2 V at L = 1 um, VDS 1.65 V: 100 A/m x 0.04 x (1 + 0.1 x 1.65)
    point = table.at_gm_id(1 * UM, 10.0, 1.65)
    assert point.id_w == pytest.approx(4.66, rel=1e-9)
    assert point.vgs == pytest.approx(0.9, rel=1e-9)
    assert point.vdsat == pytest.approx(0.2, rel=1e-9)
    assert point.gds_id == pytest.approx(0.1 / 1.165, rel=1e-9)
    assert point.cgg_w == pytest.approx(2e-9, rel=1e-9)
    assert (point.l, point.vds) == (1 * UM, 1.65)


def test_other_length(table):
    # 50 A/m x 0.04 x (1 + 0.05 x 1.65)
    assert table.at_gm_id(2 * UM, 10.0, 1.65).id_w == pytest.approx(2.165, rel=1e-9)


def test_between_gm_id_points(table):
    # VOV 0.225 V, halfway between two rows: id/W is a power law of gm/id, so it comes out exact
    point = table.at_gm_id(1 * UM, 2 / 0.225, 1.65)
    assert point.id_w == pytest.approx(100 * 0.225**2 * 1.165, rel=1e-9)
    assert point.vgs == pytest.approx(0.925, rel=5e-3)


def test_between_vds_points(table):
    # id/W is linear in VDS and comes out exact. gds/id = lambda / (1 + lambda VDS) follows the log-log step
    # between 0.4 and 1.65 V, which reads 1.7% low on this table.
    point = table.at_gm_id(1 * UM, 10.0, 1.0)
    assert point.id_w == pytest.approx(100 * 0.04 * 1.1, rel=1e-9)
    low, high = 0.1 / 1.04, 0.1 / 1.165
    power = math.log(1.0 / 0.4) / math.log(1.65 / 0.4)
    assert point.gds_id == pytest.approx(low * (high / low) ** power, rel=1e-9)
    assert point.gds_id == pytest.approx(0.1 / 1.1, rel=0.02)
    assert point.gds_id < 0.1 / 1.1


def test_by_density(table):
    assert table.at_density(1 * UM, 4.66, 1.65).gm_id == pytest.approx(10.0, rel=1e-9)
    assert table.at_density(1 * UM, 100 * 0.225**2 * 1.165, 1.65).gm_id == pytest.approx(2 / 0.225, rel=1e-9)


# lookups between two grid rows at L = 1 um and VDS = 1.65 V

def square_law_id_w(vov):
    return KP / 2 / UM * vov**2 * 1.165


def between_rows(vov, below, above):
    """The lookup of a point between rows of overdrive below and above: the step in log(id/W) is the step in
    log(VOV), and the other columns follow it linearly."""
    fraction = math.log(vov / below) / math.log(above / below)
    return {"vgs": VT + below + fraction * (above - below), "vdsat": below + fraction * (above - below)}


@pytest.mark.parametrize("key", ["id_w", "gm_id"])
@pytest.mark.parametrize("vov, below, above", [
    (0.07, 0.05, 0.1),
    (0.22, 0.2, 0.25),
    (1.78, 1.75, 1.8),
], ids=["two lowest rows", "middle rows", "two highest rows"])
def test_lookup_between_rows(table, key, vov, below, above):
    if key == "id_w":
        point = table.at_density(1 * UM, square_law_id_w(vov), 1.65)
    else:
        point = table.at_gm_id(1 * UM, 2 / vov, 1.65)
    expected = between_rows(vov, below, above)
    assert point.id_w == pytest.approx(square_law_id_w(vov), rel=1e-9)
    assert point.gm_id == pytest.approx(2 / vov, rel=1e-9)
    assert point.vgs == pytest.approx(expected["vgs"], rel=1e-9)
    assert point.vdsat == pytest.approx(expected["vdsat"], rel=1e-9)

    # Log is concave, so a step in log(VOV) reads VOV a little high between the rows and low on a neighbouring
    # interval stretched to the same point.
    assert 0 < point.vdsat - vov < 0.005


def test_operating_point_matches_the_square_law(table):
    # the table's current includes (1 + lambda VDS), so the square law gets kp x 1.165 at VDS = 1.65 V
    point = table.operating_point(20 * UM, 1 * UM, 93.2e-6, 1.65)
    reference = SquareLaw(kp=KP * 1.165, vt=VT, lam=0.1).operating_point(20 * UM, 1 * UM, 93.2e-6)
    assert point.gm == pytest.approx(reference.gm, rel=1e-9)
    assert point.gm == pytest.approx(0.932e-3, rel=1e-9)
    assert point.vov == pytest.approx(0.2, rel=1e-9)
    assert point.cgg == pytest.approx(40e-15, rel=1e-9)


def test_operating_point_between_vds_points(table):
    # at a fixed id/W, gm/id is not linear in VDS, and the lookup reads 0.04% low here
    point = table.operating_point(20 * UM, 1 * UM, 88e-6, 1.0)
    reference = SquareLaw(kp=KP * 1.1, vt=VT, lam=0.1).operating_point(20 * UM, 1 * UM, 88e-6)
    assert point.gm == pytest.approx(reference.gm, rel=1e-3)


@pytest.mark.parametrize(
    "call, words",
    [
        (lambda t: t.at_gm_id(1 * UM, 50.0, 1.65), "gm_id = 50 is outside the table's"),
        (lambda t: t.at_gm_id(1 * UM, 1.0, 1.65), "gm_id = 1 is outside the table's"),
        (lambda t: t.at_density(1 * UM, 1e3, 1.65), "id_w = 1000 is outside the table's"),
        (lambda t: t.at_gm_id(1 * UM, 10.0, 0.3), "VDS = 0.3 V is outside the table's 0.4 to 3.3 V"),
        (lambda t: t.at_gm_id(1 * UM, 10.0, 3.4), "VDS = 3.4 V is outside"),
        (lambda t: t.at_gm_id(1.5 * UM, 10.0, 1.65), r"L = 1.5 um is not a table length \(1, 2 um\)"),
        (lambda t: t.at_gm_id(1 * UM, float("nan"), 1.65), "gm/id is NaN"),
        (lambda t: t.at_gm_id(1 * UM, 10.0, -1.0), "VDS = -1.0 is negative"),
        (lambda t: t.operating_point(20 * UM, 1 * UM, 88e-6), "VDS is needed"),
        (lambda t: t.operating_point(20 * UM, 1 * UM, 0.0, 1.0), "ID is zero"),
    ],
)
def test_lookup_refuses(table, call, words):
    with pytest.raises(EngineError, match=words):
        call(table)


# a length matches a table length to 1e-9 of it, on either side and at either table length

@pytest.mark.parametrize("length", [1 * UM, 2 * UM])
@pytest.mark.parametrize("sense", [1, -1])
def test_length_just_inside_the_match_is_taken(table, length, sense):
    point = table.at_gm_id(length * (1 + sense * 0.9e-9), 10.0, 1.65)
    assert point.l == length


@pytest.mark.parametrize("length", [1 * UM, 2 * UM])
@pytest.mark.parametrize("sense", [1, -1])
def test_length_just_past_the_match_is_refused(table, length, sense):
    with pytest.raises(gmid.TableError, match=r"um is not a table length \(1, 2 um\)"):
        table.at_gm_id(length * (1 + sense * 1.5e-9), 10.0, 1.65)


def row(vgs, id_w, gm_id):
    return f"1e-06,1.0,{vgs},{id_w},{gm_id},0.1,0,0,0,0,0.5,0.1"


HEADER = ",".join(gmid.COLUMNS)


def test_leakage_below_the_peak_is_dropped():
    # gm/id rises to 20 at 0.6 V, then falls: 10/V is met twice, and only the upper one is kept
    text = "\n".join([HEADER, row(0.2, 1e-6, 10), row(0.4, 1e-4, 15), row(0.6, 1e-2, 20), row(0.8, 1.0, 10), row(1.0, 4.0, 5)])
    point = gmid.parse(text).at_gm_id(1 * UM, 10.0, 1.0)
    assert point.vgs == pytest.approx(0.8)
    with pytest.raises(gmid.TableError, match="id_w = 1e-06 is outside"):
        gmid.parse(text).at_density(1 * UM, 1e-6, 1.0)


def test_only_the_peak_nearest_the_top_counts():
    # as in the kit's 5 V nfet: gm/id is highest at 0 V, dips, and peaks again at 0.6 V before strong inversion
    text = "\n".join([HEADER, row(0.0, 1e-8, 27), row(0.2, 1e-6, 17), row(0.4, 1e-4, 17.5), row(0.6, 1e-2, 18.5),
                      row(0.8, 1.0, 10), row(1.0, 4.0, 5)])
    curve = gmid.parse(text).curve(1 * UM, 1.0)
    assert [point["vgs"] for point in curve.rows] == [0.6, 0.8, 1.0]
    with pytest.raises(gmid.TableError, match="gm_id = 20 is outside the table's 5 to 18.5"):
        gmid.parse(text).at_gm_id(1 * UM, 20.0, 1.0)


@pytest.mark.parametrize(
    "text, words",
    [
        ("", "no column line"),
        ("# only a comment\n", "no column line"),
        (HEADER.replace("gm_id", "gmid") + "\n", "the columns must be"),
        (HEADER + "\n", "no rows"),
        (HEADER + "\n" + row(0.8, 1.0, 10).rsplit(",", 1)[0], "11 fields where 12 belong"),
        (HEADER + "\n" + row(0.8, "abc", 10), "id_w is not a number"),
        (HEADER + "\n" + row(0.8, "nan", 10), "id_w is NaN"),
        (HEADER + "\n" + row(0.8, -1.0, 10), "id_w must be positive"),
        (HEADER + "\n" + row(0.8, 1.0, 10).replace(",0.1,0,0,0,0,", ",0,0,0,0,0,"), "gds_id must be positive"),
        (HEADER + "\n" + row(0.8, 1.0, 10), "fewer than two points past the gm/id peak"),
        (HEADER + "\n" + row(0.8, 1.0, 10) + "\n" + row(1.0, 0.5, 5), "fewer than two points"),
    ],
)
def test_garbled_table(text, words):
    with pytest.raises(gmid.TableError, match=words):
        gmid.parse(text, "case")


def test_garbled_line_is_named():
    text = TEXT.replace("1e-06,0.4,0.9,", "1e-06,0.4,0.9x,", 1)
    with pytest.raises(gmid.TableError, match=r"case:8: vgs is not a number"):
        gmid.parse(text, "case")


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="cannot read"):
        gmid.read(tmp_path / "nfet_tt_27.csv")
