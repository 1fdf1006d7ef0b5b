import json
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from hazsize import benches, corners, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "miller_opamp.limits.toml"
SHORT_KIT = ROOT / "tests" / "cases" / "kit_short"
TYPICAL = ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical")


@pytest.fixture(scope="module")
def table():
    return corners.read(LIMITS)


def included(lines):
    return [Path(line.split()[1]).name for line in lines if line.startswith(".include ")]


# headers of the locked corners

def test_locked_corners_in_order(table):
    assert [corner.name for corner in table] == ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_low", "fs_hot_high"]


@pytest.mark.parametrize("name, process, level, other, ending", [
    ("ss_hot_low", "ss", "high", "low", [".temp 125", ".param vdd=3"]),
    ("ff_cold_high", "ff", "low", "high", [".temp -40", ".param vdd=3.6"]),
])
def test_passive_files_follow_the_corner(table, name, process, level, other, ending):
    lines = corners.header(corners.find(table, name))
    files = included(lines)
    assert files[0] == f"parameters_fet_{process}.spice"
    for wanted in (f"parameters_res_{level}.spice", f"parameters_cap_{level}.spice",
                   f"res_{level}__cap_{level}.spice", f"res_{level}__cap_{level}__lin.spice"):
        assert wanted in files
    assert not [file for file in files if other in file or any(typical in file for typical in TYPICAL)]
    assert lines[-2:] == ending


def test_typical_passives_where_a_corner_sets_none(table):
    files = included(corners.header(corners.find(table, "sf_cold_low")))
    assert files[0] == "parameters_fet_sf.spice"
    assert "parameters_res_nom.spice" in files and "res_typical__cap_typical__lin.spice" in files


def test_every_file_is_included_one_by_one(table):
    for corner in table:
        lines = corners.header(corner)
        assert not [line for line in lines if line.lower().startswith(".lib")]
        for line in lines:
            if line.startswith(".include "):
                assert Path(line.split()[1]).is_absolute() and Path(line.split()[1]).is_file()


# corner errors

@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "x"\nprocess = "xx"\nvdd = 3.3\ntemp = 27\n', "process 'xx' is not one of"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 3.3\ntemp = 27\nres = "high"\n', "give both or neither"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 3.3\ntemp = 27\nres = "mid"\ncap = "mid"\n', "res 'mid' is not one of"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 3.3\ntemp = 27\nvolt = 1\n', "unknown key volt"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\ntemp = 27\n', "corner 1 has no vdd"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = -3.3\ntemp = 27\n', "vdd must be positive"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = "3.3 V"\ntemp = 27\n', "vdd must be a number"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 3.3\ntemp = nan\n', "temp must be a number"),
    ('[[corner]]\nname = "x y"\nprocess = "ss"\nvdd = 3.3\ntemp = 27\n', "must be letters"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n' * 2, "corner x is named twice"),
    ('kind = "analog"\n', "no \\[\\[corner\\]\\] table"),
    ('[[corner]\n', "not readable as TOML"),
])
def test_corner_errors(text, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.parse(text, "case")


def test_unknown_corner_name(table):
    with pytest.raises(corners.CornerError, match="no corner named tt_hot"):
        corners.find(table, "tt_hot")


def test_missing_limits_file(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.read(tmp_path / "none.limits.toml")


# header errors

def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.header(corners.Corner("tt", "tt", 27, 3.3))


def test_kit_without_the_library(tmp_path):
    with pytest.raises(corners.CornerError, match="sky130.lib.spice: cannot read"):
        corners.header(corners.Corner("tt", "tt", 27, 3.3), tmp_path)


def test_library_without_the_section():
    with pytest.raises(corners.CornerError, match="no section ff"):
        corners.header(corners.Corner("ff", "ff", 27, 3.3), SHORT_KIT)


def test_section_without_the_passive_files():
    corner = corners.Corner("ss_hot", "ss", 125, 3.0, "high", "high")
    with pytest.raises(corners.CornerError, match=r"four typical resistor and capacitor files .* \(0 found\)"):
        corners.header(corner, SHORT_KIT)


def test_section_that_calls_another():
    with pytest.raises(corners.CornerError, match="a line that the header does not take"):
        corners.header(corners.Corner("tt", "tt", 27, 3.3), SHORT_KIT)


def test_included_file_missing():
    with pytest.raises(corners.CornerError, match="the kit has no .*parameters_fet_sf.spice"):
        corners.header(corners.Corner("sf", "sf", 27, 3.3), SHORT_KIT)


def test_typical_section_of_the_short_kit_passes():
    lines = corners.header(corners.Corner("ss", "ss", 27, None), SHORT_KIT)
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert included(lines) == ["parameters_fet_ss.spice"]
    assert lines[-1] == ".temp 27"


# a second simulation: benches on the schematic at one locked corner, against signoff sim

SIGNOFF_CORNER = "ss_hot_low"


def configuration(folder):
    """The project's sign-off configuration with its limits and schematic, and its benches in a folder of ours,
    so that the test leaves build/ alone."""
    project = tomllib.loads((ROOT / "signoff" / "miller_opamp.toml").read_text())
    conditions = spec.read(ROOT / "specs" / "miller_opamp.toml")
    written = benches.write(conditions, conditions.design, folder / "benches")
    library = project["library"]
    lines = [f"include = {json.dumps(project['include'])}", "", "[library]",
             f"cells = {json.dumps(library['cells'])}", f"schematic = {json.dumps(library['schematic'])}"]
    for path in written:
        lines += ["", "[[bench]]", f"name = {json.dumps(path.stem)}", f"deck = {json.dumps(str(path))}"]
    path = folder / "miller_opamp.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff_sim(bench, corner, folder):
    """The figures that signoff sim prints for a bench at a corner, without mismatch."""
    command = ["signoff", "sim", str(configuration(folder)), bench, "--corner", corner, "--schematic", "--samples", "0",
               "--out", str(folder / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")]
    assert len(lines) == 1, result.stdout
    found = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        name, value = pair.split("=")
        found[name] = float(value)
    return found


def ours(table, bench, corner, folder):
    conditions = spec.read(ROOT / "specs" / "miller_opamp.toml")
    text = benches.fill(benches.template(bench), benches.conditions(conditions, "miller_opamp"), f"{bench}.sp")
    header = corners.header(corners.find(table, corner))
    netlist = (ROOT / "designs" / "miller_opamp" / "miller_opamp.spice").read_text()
    return ngspice.run(ngspice.deck(text, header, netlist), folder / corner, (), bench)


def test_op_point_agrees_with_signoff_sim(table, tmp_path):
    theirs = signoff_sim("op", SIGNOFF_CORNER, tmp_path)
    mine = ours(table, "op", SIGNOFF_CORNER, tmp_path)
    assert set(theirs) == {"idd_ua", "vos_mv"}
    for figure in theirs:
        assert mine[figure] == pytest.approx(theirs[figure], rel=0.005), figure

    # The supply current is set by the reference, so it moves by less than the bound between corners.
    # The systematic offset moves by over a tenth between these two (-0.68 against -0.81 mV on the committed
    # record), twenty times the bound, so it tells the headers apart.
    typical = ours(table, "op", "tt", tmp_path)
    assert abs(typical["vos_mv"] / theirs["vos_mv"] - 1) > 0.1


def test_loop_agrees_with_signoff_sim_where_cap_is_high(table, tmp_path):
    theirs = signoff_sim("loop", SIGNOFF_CORNER, tmp_path)
    mine = ours(table, "loop", SIGNOFF_CORNER, tmp_path)
    assert mine["ugf_mhz"] == pytest.approx(theirs["ugf_mhz"], rel=0.005)


# mismatch samples

def test_seed_turns_the_mismatch_on(table):
    lines = corners.header(corners.find(table, "tt"), seed=8)
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    assert lines[-3:] == [".option seed=8", ".temp 27", ".param vdd=3.3"]
    assert ".param MC_MM_SWITCH=0" in corners.header(corners.find(table, "tt"))


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "3"])
def test_bad_seed(table, seed):
    with pytest.raises(corners.CornerError, match="seed must be a whole number"):
        corners.header(corners.find(table, "tt"), seed=seed)


def test_section_without_a_mismatch_switch():
    with pytest.raises(corners.CornerError, match="no MC_MM_SWITCH"):
        corners.header(corners.Corner("fs", "fs", 27, None), SHORT_KIT, seed=1)


# the corners of a spec and of the sign-off configuration

def test_every_corner_of_the_spec_and_the_configuration():
    conditions = spec.read(ROOT / "specs" / "miller_opamp.toml")
    names = [corner.name for corner in corners.every(conditions, ROOT / "signoff" / "miller_opamp.toml")]
    assert names == ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_low", "fs_hot_high", "ss_hot_low_rc_low",
                     "fs_cold_high_rc_high"]


def test_configuration_missing_or_repeating_a_corner(tmp_path):
    conditions = spec.read(ROOT / "specs" / "miller_opamp.toml")
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.every(conditions, tmp_path / "none.toml")
    with pytest.raises(corners.CornerError, match="corner ff_cold_high is named twice between"):
        corners.every(conditions, LIMITS)


def test_spec_corner_with_an_unknown_key():
    conditions = spec.read(ROOT / "specs" / "miller_opamp.toml")
    broken = conditions.__class__(**{**conditions.__dict__, "corners": [dict(conditions.corners[0], volt=1)]})
    with pytest.raises(corners.CornerError, match="corner 1 has unknown key volt"):
        corners.of_spec(broken)


# a corner's own parameters, such as the load and the reference current of the sizes' limits

SIZE_SPEC = Path(__file__).resolve().parent.parent / "specs" / "miller_opamp_2p.toml"
ONE = '[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'


def test_params_become_header_lines():
    corner = corners.parse(ONE + "params = {iref = 10e-6, cload = 2e-12}\n", "case")[0]
    assert corner.params == (("cload", 2e-12), ("iref", 10e-6))
    lines = corners.header(corner)
    assert lines[-3:] == [".param vdd=3.3", ".param cload=2e-12", ".param iref=1e-05"]
    assert corners.param(corner, "cload") == 2e-12 and corners.param(corner, "load") is None


def test_corner_without_params_adds_no_lines(table):
    assert corners.header(corners.find(table, "tt"))[-1] == ".param vdd=3.3"


@pytest.mark.parametrize("params, message", [
    ('{vdd = 3.0}', "parameter vdd is set by the corner's own key"),
    ('{VDD = 3.0}', "parameter VDD is set by the corner's own key"),
    ('{cload = "2 pF"}', "parameter cload must be a number, not '2 pF'"),
    ('{cload = nan}', "parameter cload must be a number"),
    ('{cload = true}', "parameter cload must be a number"),
    ('{cload = 2e-12, CLOAD = 2e-12}', "a parameter is named twice"),
    ('{"1x" = 1}', "parameter name '1x' must be a letter"),
    ('2e-12', "params must be a table of names and numbers"),
])
def test_garbled_params(params, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.parse(ONE + f"params = {params}\n", "case")


def configuration_corner(folder, params):
    path = folder / "case.toml"
    text = '[[corner]]\nname = "ss_hot_low_rc_low"\nprocess = "ss"\nvdd = 3\ntemp = 125\nres = "low"\ncap = "low"\n'
    path.write_text(text + (f"params = {params}\n" if params else ""))
    return path


def test_configuration_corner_with_the_limits_params(tmp_path):
    found = corners.every(spec.read(SIZE_SPEC), configuration_corner(tmp_path, "{cload = 2e-12, iref = 1e-05}"))
    assert [corner.name for corner in found][-1] == "ss_hot_low_rc_low"
    assert all(corner.params == (("cload", 2e-12), ("iref", 1e-05)) for corner in found)


@pytest.mark.parametrize("params, message", [
    (None, "corner ss_hot_low_rc_low has cload none, and the limits of .* give every corner cload = 2e-12"),
    ("{cload = 2e-12}", "corner ss_hot_low_rc_low has iref none, .* iref = 1e-05"),
    ("{cload = 2.01e-12, iref = 1e-05}", "corner ss_hot_low_rc_low has cload 2.01e-12, .* cload = 2e-12"),
    ("{cload = 1.99e-12, iref = 1e-05}", "corner ss_hot_low_rc_low has cload 1.99e-12, .* cload = 2e-12"),
    ("{cload = 2e-12, iref = 1.001e-05}", "corner ss_hot_low_rc_low has iref 1.001e-05, .* iref = 1e-05"),
])
def test_configuration_corner_off_the_limits_params(tmp_path, params, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.every(spec.read(SIZE_SPEC), configuration_corner(tmp_path, params))


def test_configuration_corner_without_params_where_the_limits_give_none(tmp_path):
    found = corners.every(spec.read(LIMITS.parent.parent / "specs" / "miller_opamp.toml"),
                          configuration_corner(tmp_path, None))
    assert found[-1].params == ()
