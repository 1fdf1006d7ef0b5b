from pathlib import Path

import pytest

from hazsize import spec

SPEC = Path(__file__).resolve().parent.parent / "specs" / "miller_opamp.toml"
TEXT = SPEC.read_text()


def edited(old, new):
    assert TEXT.count(old) == 1, old
    return spec.parse(TEXT.replace(old, new), "edited", SPEC.parent)


def test_default_spec():
    conditions = spec.read(SPEC)
    assert conditions.design == "miller_opamp"
    assert conditions.bench == pytest.approx({
        "load": 5e-12,
        "reference_current": 10e-6,
        "common_mode": 1.2,
        "step_low": 0.4,
        "step_high": 1.4,
        "edge": 1e-9,
        "slope_from": 0.2,
        "slope_to": 0.8,
    })
    assert [corner["name"] for corner in conditions.corners][0] == "tt"


# unknown and missing keys


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('edge = "1 ns"', 'edge = "1 ns"\nsettle_time = "1 us"', r"\[bench\] unknown key settle_time"),
        ('design = "miller_opamp"', 'design = "miller_opamp"\nowner = "analog"', "unknown key owner"),
        ('load = "5 pF"\n', "", r"\[bench\] missing key load"),
        ('vdd_nom = "3.3 V"\n', "", r"\[supply\] missing key vdd_nom"),
        ('vdd_nom = "3.3 V"', 'vdd_nom = "3.61 V"', "vdd_nom must lie from vdd_min to vdd_max"),
        ('vdd_nom = "3.3 V"', 'vdd_nom = "2.99 V"', "vdd_nom must lie from vdd_min to vdd_max"),
        ('load = "5 pF"', 'load = ""', r"\[bench\] load: '' is not a quantity in F"),
        ('load = "5 pF"', "load = 5e-12", r"\[bench\] load: give a number with its unit"),
        ('limits = "../signoff/miller_opamp.limits.toml"', 'limits = "../signoff/none.limits.toml"', "cannot be read"),
    ],
)
def test_bad_key_or_value(old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        edited(old, new)


# units


def test_quantity_with_prefix():
    assert spec.quantity("5 pA", "A", "case") == pytest.approx(5e-12)
    assert spec.quantity("5pF", "F", "case") == pytest.approx(5e-12)
    assert spec.quantity("1.2 V", "V", "case") == pytest.approx(1.2)


def test_current_in_picoamperes():
    bench = edited('reference_current = "10 uA"', 'reference_current = "5 pA"').bench
    assert bench["reference_current"] == pytest.approx(5e-12)


@pytest.mark.parametrize("value", ["5 V", "5 pA", "5 p", "5 pFF", "five pF"])
def test_load_in_a_wrong_unit(value):
    with pytest.raises(spec.SpecError, match=rf"\[bench\] load: '{value}' is not a quantity in F"):
        edited('load = "5 pF"', f'load = "{value}"')


# limits of the bench conditions


def test_slope_fractions_just_inside():
    bench = edited("slope_to = 0.8", "slope_to = 0.999").bench
    assert bench["slope_to"] == 0.999


@pytest.mark.parametrize("old, new", [
    ("slope_to = 0.8", "slope_to = 1.0"),
    ("slope_from = 0.2", "slope_from = 0.0"),
    ("slope_from = 0.2", "slope_from = 0.8"),
])
def test_slope_fractions_just_outside(old, new):
    with pytest.raises(spec.SpecError, match="slope_from and slope_to"):
        edited(old, new)


def test_step_levels_just_apart():
    assert edited('step_high = "1.4 V"', 'step_high = "0.41 V"').bench["step_high"] == pytest.approx(0.41)


@pytest.mark.parametrize("high", ["0.4 V", "0.3 V"])
def test_step_levels_out_of_order(high):
    with pytest.raises(spec.SpecError, match="step_low must be below step_high"):
        edited('step_high = "1.4 V"', f'step_high = "{high}"')


@pytest.mark.parametrize("key, old", [("load", "5 pF"), ("reference_current", "10 uA"), ("edge", "1 ns")])
def test_positive_conditions(key, old):
    with pytest.raises(spec.SpecError, match=rf"\[bench\] {key} must be positive"):
        edited(f'{key} = "{old}"', f'{key} = "0 {old.split()[1]}"')
