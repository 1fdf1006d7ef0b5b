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
    assert (sizing.k5, sizing.k7) == (4, 8)
    assert sizing.m5.w_um == 4 * sizing.m8.w_um
    assert set(sizing.figures) == {"tt", "ss_hot_low", "ff_cold_high", "sf_cold_low", "fs_hot_high", "ss_hot_low_rc_low",
                                   "fs_cold_high_rc_high"}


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


# the engine's figures and the writer

PREDICTED = """
[predicted]
dc_gain_db = 85.4
ugf_mhz = 17.2
phase_margin_deg = 77.1
slew_v_per_us = 18.3
supply_current_ua = 210.0
offset_sigma_mv = 1.44
"""


def test_predicted_figures_read():
    sizing = record.parse(GOOD + PREDICTED)
    assert sizing.predicted["ugf_mhz"] == 17.2
    assert record.parse(GOOD).predicted is None


@pytest.mark.parametrize("old, new, words", [
    ("ugf_mhz = 17.2\n", "", r"\[predicted\]: missing key ugf_mhz"),
    ("ugf_mhz = 17.2", 'ugf_mhz = "fast"', "ugf_mhz must be a number"),
    ("ugf_mhz = 17.2", "ugf_mhz = nan", "ugf_mhz must be a number"),
    ("ugf_mhz = 17.2", "ugf_mhz = 17.2\ngbw_mhz = 17.2", r"\[predicted\]: unknown key gbw_mhz"),
])
def test_garbled_predicted_figures(old, new, words):
    with pytest.raises(record.RecordError, match=words):
        record.parse(GOOD + PREDICTED.replace(old, new))


def test_writer_gives_the_committed_record_back():
    path = Path(__file__).parents[1] / "designs/miller_opamp/sizing.toml"
    text = path.read_text()
    header = [line[2:] for line in text.splitlines()[:2]]
    assert record.text(record.read(path), header) == text


def test_writer_round_trip_with_predicted_figures():
    sizing = record.parse(GOOD + PREDICTED, "case")
    again = record.parse(record.text(sizing, ["case"]), "case")
    assert again == sizing


def test_writer_refuses_a_record_it_cannot_read_back():
    sizing = record.parse(GOOD)
    with pytest.raises(record.RecordError, match="units = 3 is odd"):
        record.text(record.Record(**{**sizing.__dict__, "m1": record.Group(12.5, 2.0, 3)}), ["case"])
