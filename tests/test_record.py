from pathlib import Path

import pytest

from hazsize import record

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "sizing_ok.toml").read_text()


def edited(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


def test_committed_record_reads():
    sizing = record.read(Path(__file__).parents[1] / "designs/miller_opamp/sizing.toml")
    assert sizing.cell == "miller_opamp"
    assert (sizing.k5, sizing.k7) == (4, 15)
    assert sizing.m5.w_um == 4 * sizing.m8.w_um


def test_case_reads():
    sizing = record.parse(GOOD)
    assert sizing.m1.w_um == pytest.approx(100.0)
    assert sizing.m7.units == 15
    assert sizing.cc_units == 4


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("k5 = 4", "k5 = 4.5", "k5"),
        ("k7 = 15", "k7 = 15.0", "k7"),
        ("units = 5", "units = 5.5", "units"),
        ("l_um = 1.0\nunits = 5", "l_um = 1.2\nunits = 5", "l_um"),
        ("l_um = 4.0", "l_um = 8.5", "l_um"),
        ("unit_w_um = 7.5", "unit_w_um = 0", "unit_w_um"),
        ("unit_w_um = 7.5", "unit_w_um = -7.5", "unit_w_um"),
        ("units = 5", "units = 0", "units"),
        ("k7 = 15", "k7 = -15", "k7"),
        ("unit_side_um = 15.7", "unit_side_um = 0", "unit_side_um"),
        ("w_um = 1.41", "w_um = 1.5", "w_um"),
        ("w_um = 1.41\nl_um = 2.5", "w_um = 1.41\nl_um = -2.5", "l_um"),
        ("unit_w_um = 7.5", "unit_w_um = 7.502", "grid"),
        ("unit_w_um = 7.5", 'unit_w_um = "7.5"', "unit_w_um"),
        ("unit_w_um = 7.5", "unit_w_um = nan", "unit_w_um"),
        ("unit_side_um = 15.7", "unit_side_um = 30.005", "unit_side_um"),
    ],
)
def test_bad_value_names_key(old, new, words):
    with pytest.raises(record.RecordError, match=words):
        record.parse(edited(old, new))


@pytest.mark.parametrize("group, old, new", [
    ("M1", "[M1]\nunit_w_um = 12.5\nl_um = 2.0\nunits = 8", "[M1]\nunit_w_um = 12.5\nl_um = 2.0\nunits = 7"),
    ("M2", "[M2]\nunit_w_um = 12.5\nl_um = 2.0\nunits = 8", "[M2]\nunit_w_um = 12.5\nl_um = 2.0\nunits = 9"),
    ("mirror", "l_um = 4.0\nunits = 2", "l_um = 4.0\nunits = 1"),
])
def test_odd_count_in_a_common_centroid_group(group, old, new):
    with pytest.raises(record.RecordError, match=rf"\[{group}\]: units = \d+ is odd, but the pair and the mirror "
                                                   r"are drawn in common centroid"):
        record.parse(edited(old, new))


def test_odd_count_elsewhere_is_allowed():
    assert record.parse(GOOD).m6.units == 5
    assert record.parse(edited("units = 4\n\n[Rc]", "units = 3\n\n[Rc]")).cc_units == 3


def test_lengths_at_list_ends_pass():
    assert record.parse(edited("l_um = 4.0", "l_um = 8.0")).mirror.l_um == 8.0
    assert record.parse(edited("l_um = 4.0", "l_um = 0.5")).mirror.l_um == 0.5


def test_just_below_shortest_length_fails():
    with pytest.raises(record.RecordError, match="l_um"):
        record.parse(edited("l_um = 4.0", "l_um = 0.495"))


@pytest.mark.parametrize("key", ["k5", "k7", "unit_side_um", "units"])
def test_missing_key(key):
    lines = [line for line in GOOD.splitlines() if not line.startswith(f"{key} =")]
    with pytest.raises(record.RecordError, match=f"missing key {key}"):
        record.parse("\n".join(lines))


def test_missing_table():
    text = GOOD.split("[Rc]")[0]
    with pytest.raises(record.RecordError, match=r"missing table \[Rc\]"):
        record.parse(text)


def test_unknown_key():
    with pytest.raises(record.RecordError, match="unknown key m"):
        record.parse(edited("k5 = 4", "k5 = 4\nm = 2"))


def test_garbled_text():
    with pytest.raises(record.RecordError, match="TOML"):
        record.parse(GOOD.replace("[M6]", "[M6"))


def test_missing_file(tmp_path):
    with pytest.raises(record.RecordError, match="cannot read"):
        record.read(tmp_path / "none.toml")


def test_check_refuses_a_record_built_in_code():
    import dataclasses

    sizing = record.parse(GOOD)
    with pytest.raises(record.RecordError, match=r"\[bias\]: k5 must be positive"):
        record.check(dataclasses.replace(sizing, k5=0))
    with pytest.raises(record.RecordError, match=r"\[M2\]: l_um = 2.5 is not one of"):
        record.check(dataclasses.replace(sizing, m2=record.Group(12.5, 2.5, 8)))
    with pytest.raises(record.RecordError, match="expected a sizing record"):
        record.check({"cell": "miller_opamp"})
