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


# corners of the limits against the spec's ranges

def test_corners_on_the_ends_of_the_ranges():
    conditions = spec.read(SPEC)
    assert min(corner["vdd"] for corner in conditions.corners) == conditions.vdd_min == 3.0
    assert max(corner["vdd"] for corner in conditions.corners) == conditions.vdd_max == 3.6
    assert min(corner["temp"] for corner in conditions.corners) == conditions.temp_min == -40
    assert max(corner["temp"] for corner in conditions.corners) == conditions.temp_max == 125


@pytest.mark.parametrize("old, new, message", [
    ('vdd_min = "3.0 V"', 'vdd_min = "3.001 V"',
     r"corner ss_hot_low has vdd 3.0, outside the supply range of edited \(3.001 to 3.6 V\)"),
    ('vdd_max = "3.6 V"', 'vdd_max = "3.599 V"',
     r"corner ff_cold_high has vdd 3.6, outside the supply range of edited \(3 to 3.599 V\)"),
    ("min_c = -40", "min_c = -39.999",
     r"corner ff_cold_high has temp -40, outside the temperature range of edited \(-39.999 to 125 C\)"),
    ("max_c = 125", "max_c = 124.999",
     r"corner ss_hot_low has temp 125, outside the temperature range of edited \(-40 to 124.999 C\)"),
])
def test_corner_just_past_an_end_of_a_range(old, new, message):
    with pytest.raises(spec.SpecError, match=r"miller_opamp\.limits\.toml: " + message):
        edited(old, new)


@pytest.mark.parametrize("old, new, message", [
    ('vdd_min = "3.0 V"', 'vdd_min = "3.601 V"', r"edited: \[supply\] vdd_min must be positive and at most vdd_max"),
    ("min_c = -40", "min_c = 125.001", r"edited: \[temperature\] min_c is above max_c"),
    ('topology = "two_stage_miller"', 'topology = "folded_cascode"',
     r"edited: topology 'folded_cascode' is not one of \['two_stage_miller'\]"),
    ("[supply]", "[supply", "edited: not readable as TOML"),
])
def test_ranges_out_of_order_and_unknown_topology(old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        edited(old, new)


# the limits file

LIMITS_TEXT = (SPEC.parent / "../signoff/miller_opamp.limits.toml").read_text()


def without(text, header):
    """The text without its tables of one header, each up to the next table."""
    kept, dropping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            dropping = line.strip() == header
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def with_limits(folder, text):
    (folder / "case.limits.toml").write_text(text)
    return spec.parse(TEXT.replace("../signoff/miller_opamp.limits.toml", "case.limits.toml"), "case.toml", folder)


def test_limits_read_from_another_folder(tmp_path):
    conditions = with_limits(tmp_path, LIMITS_TEXT)
    assert len(conditions.corners) == 5 and conditions.rows[0]["name"] == "dc_gain"


@pytest.mark.parametrize("text, message", [
    (LIMITS_TEXT.replace("[[corner]]", "[[corner]", 1), r"case\.limits\.toml: not readable as TOML"),
    (without(LIMITS_TEXT, "[[corner]]"), r"case\.limits\.toml: missing key corner"),
    (without(LIMITS_TEXT, "[[spec]]"), r"case\.limits\.toml: missing key spec"),
    ("corner = [3.3]\n" + without(LIMITS_TEXT, "[[corner]]"),
     r"case\.limits\.toml: corner must hold \[\[corner\]\] tables only"),
    (LIMITS_TEXT.replace("vdd = 3.3\n", "vdd = true\n", 1),
     r"case\.limits\.toml: corner tt has vdd True, not a number"),
    (LIMITS_TEXT.replace("temp = 27\n", 'temp = "27 C"\n', 1),
     r"case\.limits\.toml: corner tt has temp '27 C', not a number"),
])
def test_garbled_limits(tmp_path, text, message):
    with pytest.raises(spec.SpecError, match=message):
        with_limits(tmp_path, text)


def test_missing_limits_file(tmp_path):
    with pytest.raises(spec.SpecError, match=r"case\.toml: limits \S*none\.limits\.toml cannot be read \(No such file"):
        spec.parse(TEXT.replace("../signoff/miller_opamp.limits.toml", "none.limits.toml"), "case.toml", tmp_path)


def test_missing_spec_file(tmp_path):
    with pytest.raises(spec.SpecError, match=r"none\.toml: cannot read \(No such file or directory\)"):
        spec.read(tmp_path / "none.toml")


# the design key, which names the cell and its files

@pytest.mark.parametrize("name", ["a", "z", "a0", "a9", "a_", "amp_10p", "miller_opamp"])
def test_design_name_just_inside(name):
    assert edited('design = "miller_opamp"', f'design = "{name}"').design == name


# the characters next to a-z, 0-9 and _ in ASCII, and a digit or _ first
@pytest.mark.parametrize("name", ["`", "{", "A", "aZ", "a/", "a:", "a^", "a`", "0a", "9a", "_a", "a-b", "a.b", "a b",
                                  "miller_opamp "])
def test_design_name_just_outside(name):
    with pytest.raises(spec.SpecError) as caught:
        edited('design = "miller_opamp"', f'design = "{name}"')
    assert str(caught.value).startswith(f"edited: design {name!r} is not a cell name")


def test_empty_design_name():
    with pytest.raises(spec.SpecError, match="edited: missing key design"):
        edited('design = "miller_opamp"', 'design = ""')


# the optimizer's own margin of the phase margin

def test_optimizer_margin_of_the_default_spec():
    assert spec.read(SPEC).optimizer == {"phase_margin_deg": 10.0}
    assert edited("[optimizer]\nphase_margin_deg = 10\n", "").optimizer == {}


@pytest.mark.parametrize("value, taken", [("0.01", 0.01), ("29.99", 29.99)])
def test_optimizer_margin_just_inside(value, taken):
    assert edited("phase_margin_deg = 10", f"phase_margin_deg = {value}").optimizer == {"phase_margin_deg": taken}


@pytest.mark.parametrize("new, message", [
    ("phase_margin_deg = 0", "must lie above 0 and below 30"),
    ("phase_margin_deg = 30", "must lie above 0 and below 30"),
    ('phase_margin_deg = "10 deg"', "must be a number"),
    ("gain_margin_db = 2", r"\[optimizer\] unknown key gain_margin_db"),
])
def test_optimizer_margin_refused(new, message):
    with pytest.raises(spec.SpecError, match=message):
        edited("phase_margin_deg = 10", new)


# the load and the reference current as corner parameters of the limits

SIZES = {"miller_opamp_2p": (2e-12, 10e-6), "miller_opamp_10p": (10e-12, 5e-6)}


@pytest.mark.parametrize("name", SIZES)
def test_sizes_follow_their_limits(name):
    conditions = spec.read(SPEC.parent / f"{name}.toml")
    load, iref = SIZES[name]
    assert conditions.design == name
    assert conditions.bench["load"] == pytest.approx(load, rel=1e-12)
    assert conditions.bench["reference_current"] == pytest.approx(iref, rel=1e-12)
    assert conditions.bench_params == {"cload", "iref"}
    for corner in conditions.corners:
        assert corner["params"] == {"cload": load, "iref": iref}


def test_default_spec_has_no_bench_params():
    assert spec.read(SPEC).bench_params == frozenset()


def size_text(name, old=None, new=None):
    text = (SPEC.parent / f"{name}.toml").read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return spec.parse(text, f"{name}.toml", SPEC.parent)


@pytest.mark.parametrize("name, old, new, message", [
    ("miller_opamp_2p", 'load = "2 pF"', 'load = "2.01 pF"', r"\[bench\] load is 2\.01e-12 F, and the limits .* give "
     r"cload = 2e-12 F at corner tt"),
    ("miller_opamp_2p", 'load = "2 pF"', 'load = "1.99 pF"', "cload = 2e-12 F at corner tt"),
    ("miller_opamp_2p", 'reference_current = "10 uA"', 'reference_current = "10.01 uA"',
     r"\[bench\] reference_current is 1\.001e-05 A, and the limits .* give iref = 1e-05 A at corner tt"),
    ("miller_opamp_10p", 'load = "10 pF"', 'load = "10.01 pF"', "cload = 1e-11 F at corner tt"),
    ("miller_opamp_10p", 'reference_current = "5 uA"', 'reference_current = "4.99 uA"', "iref = 5e-06 A at corner tt"),
    ("miller_opamp_10p", 'reference_current = "5 uA"', 'reference_current = "10 uA"', "iref = 5e-06 A at corner tt"),
])
def test_size_refused_off_its_limits(name, old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        size_text(name, old, new)


@pytest.mark.parametrize("value", ["2.000000001 pF", "1.999999999 pF"])
def test_size_load_within_rounding(value):
    assert size_text("miller_opamp_2p", 'load = "2 pF"', f'load = "{value}"').bench_params == {"cload", "iref"}


SIZE_LIMITS = (SPEC.parent / "../signoff/miller_opamp_2p.limits.toml").read_text()


def with_size_limits(folder, text):
    (folder / "case.limits.toml").write_text(text)
    source = (SPEC.parent / "miller_opamp_2p.toml").read_text()
    return spec.parse(source.replace("../signoff/miller_opamp_2p.limits.toml", "case.limits.toml"), "case.toml",
                      folder)


@pytest.mark.parametrize("old, new, message", [
    ("params = {cload = 2e-12, iref = 10e-6}", "params = {iref = 10e-6}",
     "corner tt gives no cload, and other corners give one"),
    ("params = {cload = 2e-12, iref = 10e-6}", 'params = {cload = "2 pF", iref = 10e-6}',
     "corner tt has cload '2 pF', not a number"),
    ("params = {cload = 2e-12, iref = 10e-6}", "params = 2e-12", r"corner tt has params 2e-12, not a table"),
    ("params = {cload = 2e-12, iref = 10e-6}", "params = {cload = 2.1e-12, iref = 10e-6}",
     "give cload = 2.1e-12 F at corner tt"),
])
def test_garbled_size_limits(tmp_path, old, new, message):
    with pytest.raises(spec.SpecError, match=message):
        with_size_limits(tmp_path, SIZE_LIMITS.replace(old, new, 1))


def test_size_limits_without_any_params(tmp_path):
    text = SIZE_LIMITS.replace("params = {cload = 2e-12, iref = 10e-6}\n", "")
    assert with_size_limits(tmp_path, text).bench_params == frozenset()


# crossings of the study kept as corners of the configuration

# the default spec without the crossing that it keeps
BASE = TEXT[:TEXT.index("\n# The crossings study found")] + "\n"
CROSSING = '\n[[crossing]]\nname = "fs_cold_high_rc_high"\nprocess = "fs"\nvdd = 3.6\ntemp = -40\nres = "high"\ncap = "high"\n'


def test_crossing_read_from_the_spec():
    assert "[[crossing]]" not in BASE and spec.parse(BASE, "edited", SPEC.parent).crossings == ()
    conditions = spec.parse(BASE + CROSSING, "edited", SPEC.parent)
    (crossing,) = conditions.crossings
    assert (crossing.name, crossing.process, crossing.vdd, crossing.temp) == ("fs_cold_high_rc_high", "fs", 3.6, -40)
    assert (crossing.res, crossing.cap, crossing.params) == ("high", "high", ())
    assert spec.read(SPEC).crossings == conditions.crossings


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 3.6", "vdd = 3.61", "crossing fs_cold_high_rc_high has vdd 3.61, outside the supply range"),
    ("temp = -40", "temp = -40.5", "crossing fs_cold_high_rc_high has temp -40.5, outside the temperature range"),
    ('name = "fs_cold_high_rc_high"', 'name = "ss_hot_low"', "crossing ss_hot_low takes the name of another corner"),
    ('name = "fs_cold_high_rc_high"', 'name = "ss_hot_low_rc_low"', "takes the name of another corner"),
    ('cap = "high"\n', "", "crossing 1 has no cap"),
    ('cap = "high"\n', 'cap = "high"\nparams = {cload = 5e-12}\n', "crossing 1 has unknown key params"),
    ('process = "fs"', 'process = "nokit"', "process 'nokit' is not one of"),
    ('vdd = 3.6', 'vdd = "3.6 V"', "vdd must be a number"),
])
def test_crossing_refused(old, new, message):
    text = BASE + CROSSING.replace(old, new)
    with pytest.raises(spec.SpecError, match=message):
        spec.parse(text, "edited", SPEC.parent)


def test_crossing_on_the_ends_of_the_ranges():
    text = BASE + CROSSING.replace("vdd = 3.6", "vdd = 3.0").replace("temp = -40", "temp = 125")
    (crossing,) = spec.parse(text, "edited", SPEC.parent).crossings
    assert (crossing.vdd, crossing.temp) == (3.0, 125)


def test_two_crossings_of_one_name():
    with pytest.raises(spec.SpecError, match="crossing fs_cold_high_rc_high takes the name of another corner"):
        spec.parse(BASE + CROSSING + CROSSING, "edited", SPEC.parent)
