import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hazsize import cli, design, spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "miller_opamp.toml"
LIMITS = ROOT / "signoff" / "miller_opamp.limits.toml"
RECORD = ROOT / "designs" / "miller_opamp" / "sizing.toml"
TEST_DESIGNS = ("buffer_1p", "amp_7p", "amp_20p", "heavy_load", "light_fast")
COMMANDS = ("netlist", "benches", "layout", "layout-check", "configuration", "size", "record-check", "predict")


def write_spec(path, name):
    """A copy of the default spec at path that holds design name, on the default limits."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text = SPEC.read_text().replace('design = "miller_opamp"', f'design = "{name}"')
    path.write_text(text.replace('"../signoff/miller_opamp.limits.toml"', f'"{LIMITS}"'))
    return path


def write_record(path, cell):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(RECORD.read_text().replace('cell = "miller_opamp"', f'cell = "{cell}"'))
    return path


def write_config(path):
    """A sign-off configuration with one corner of its own, which is all the optimizer reads from it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('[[corner]]\nname = "ss_hot_low_rc_low"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n'
                    'res = "low"\ncap = "low"\n')
    return path


# paths from the design's name

DERIVED = {
    "record": "designs/x/sizing.toml",
    "netlist": "designs/x/x.spice",
    "lef": "designs/x/x.lef",
    "config": "signoff/x.toml",
    "build": "build/x",
    "built_netlist": "build/x/views/x.spice",
    "benches": "build/x/benches",
    "gds": "build/x/x.gds",
    "built_lef": "build/x/x.lef",
    "hand_record": "build/x/hand/sizing.toml",
    "study": "build/x/study.sqlite3",
    "infeasible_record": "build/x/infeasible/sizing.toml",
}


@pytest.mark.parametrize("folder", ["specs", "tests/cases"])
def test_paths_follow_the_name_alone(folder, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    spec_path = write_spec(Path(folder, "x.toml"), "x")
    paths = design.of(spec_path)
    assert paths.name == "x" and paths.spec == spec_path
    assert {key: str(getattr(paths, key)) for key in DERIVED} == DERIVED
    assert paths.runs("size") == Path("build/x/runs/size")
    assert paths.runs("hand") == Path("build/x/runs/hand")


def test_paths_under_a_root(tmp_path):
    paths = design.of(write_spec(tmp_path / "specs" / "x.toml", "x"), tmp_path)
    assert paths.record == tmp_path / "designs" / "x" / "sizing.toml"
    assert paths.gds == tmp_path / "build" / "x" / "x.gds"
    assert paths.runs("predict") == tmp_path / "build" / "x" / "runs" / "predict"


def test_default_design():
    paths = design.of(SPEC, ROOT)
    assert paths.name == "miller_opamp"
    for path in (paths.record, paths.netlist, paths.lef, paths.config):
        assert path.is_file(), path


# the spec's file name against its design key

def test_file_named_after_another_design(tmp_path):
    spec_path = write_spec(tmp_path / "specs" / "y.toml", "x")
    with pytest.raises(design.DesignError, match=r"specs/y\.toml holds design x.*specs/NAME\.toml holds design NAME"):
        design.of(spec_path)


def test_file_name_that_is_no_design_name(tmp_path):
    with pytest.raises(design.DesignError, match=r"holds design x.*Rename the file x\.toml\.$"):
        design.of(write_spec(tmp_path / "Y-1.toml", "x"))
    with pytest.raises(design.DesignError, match=r"Rename the file x\.toml or set design = \"y\" in it\.$"):
        design.of(write_spec(tmp_path / "y.toml", "x"))


def test_command_refuses_a_file_named_after_another_design(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    spec_path = write_spec(Path("specs", "y.toml"), "x")
    assert cli.main(["benches", str(spec_path)]) == 1
    assert "hazsize: specs/y.toml holds design x" in capsys.readouterr().err
    assert not Path("build").exists()


def test_spec_read_takes_any_file_name(tmp_path):
    assert spec.read(write_spec(tmp_path / "y.toml", "x")).design == "x"


# the sign-off configuration

def test_configuration_found(tmp_path):
    config = write_config(tmp_path / "signoff" / "x.toml")
    assert design.configuration(design.Design("x", Path("specs/x.toml"), tmp_path)) == config


def test_missing_configuration_says_why_and_how(tmp_path):
    with pytest.raises(design.DesignError) as caught:
        design.configuration(design.Design("x", Path("tests/cases/x.toml"), tmp_path))
    text = str(caught.value)
    assert text.startswith(f"{tmp_path}/signoff/x.toml is missing.")
    assert "The optimizer and the record check simulate at the corners of the spec's limits and at the " \
           "configuration's own [[corner]] tables" in text
    assert "`signoff run` reads the library, the benches, the rebuilt views and the faults from it" in text
    assert "`hazsize configuration tests/cases/x.toml --write` writes it from the spec" in text


# the configuration written from the spec

def written(tmp_path, name="x"):
    """A project in tmp_path with a spec of design name on a limits file in signoff/, and its configuration."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / f"{name}.limits.toml").write_text(LIMITS.read_text())
    spec_path = write_spec(tmp_path / "tests" / "cases" / f"{name}.toml", name)
    text = spec_path.read_text().replace(f'"{LIMITS}"', f'"../../signoff/{name}.limits.toml"')
    spec_path.write_text(text)
    write_record(tmp_path / "designs" / name / "sizing.toml", name)
    paths = design.Design(name, Path("tests", "cases", f"{name}.toml"), tmp_path)
    conditions = spec.read(spec_path)
    return paths, conditions


def test_written_configuration_from_the_spec(tmp_path):
    paths, conditions = written(tmp_path)
    path, _ = design.write_configuration(paths, conditions)
    assert path == tmp_path / "signoff" / "x.toml"
    text = path.read_text()
    assert text.splitlines()[0] == ("# Generated by `hazsize configuration tests/cases/x.toml --write` from "
                                    "tests/cases/x.toml; do not edit, write again.")
    assert 'include = "signoff/x.limits.toml"' in text
    assert 'parasitics = "rc"' in text
    assert 'cells = ["x"]' in text and 'layout = "build/x/x.gds"' in text
    for bench in ("op", "loop", "slew"):
        assert f'deck = "build/x/benches/{bench}.sp"' in text
    assert 'committed = "designs/x/x.spice"\nbuilt = "build/x/views/x.spice"' in text
    assert 'committed = "designs/x/x.lef"\nbuilt = "build/x/x.lef"' in text
    assert (f'name = "ss_hot_low_rc_low"\nprocess = "ss"\nvdd = {conditions.vdd_min:g}\n'
            f'temp = {conditions.temp_max:g}\nres = "low"\ncap = "low"') in text
    assert design.configuration(paths) == path
    assert "params" not in text


@pytest.mark.parametrize("name, load, iref", [("miller_opamp_2p", "2e-12", "1e-05"),
                                              ("miller_opamp_10p", "1e-11", "5e-06")])
def test_written_configuration_corner_carries_the_limits_params(name, load, iref):
    paths = design.Design(name, Path("specs", f"{name}.toml"), ROOT)
    text = design.configuration_text(paths, spec.read(ROOT / "specs" / f"{name}.toml"))
    assert f'cap = "low"\nparams = {{cload = {load}, iref = {iref}}}\n' in text


@pytest.mark.parametrize("name, params", [("miller_opamp", ""), ("miller_opamp_10p", "params = {cload = 1e-11, iref = 5e-06}\n")])
def test_written_configuration_keeps_the_spec_crossings(name, params, tmp_path):
    """The crossing that the spec keeps follows the project's corner, with the same parameters, and the optimizer's
    corners read it back from the written file."""
    from hazsize import corners

    source = ROOT / "specs" / f"{name}.toml"
    conditions = spec.read(source)
    assert [crossing.name for crossing in conditions.crossings] == ["fs_cold_high_rc_high"]
    written_text = design.configuration_text(design.Design(name, Path("specs", f"{name}.toml"), ROOT), conditions)
    assert ('name = "fs_cold_high_rc_high"\nprocess = "fs"\nvdd = 3.6\ntemp = -40\nres = "high"\ncap = "high"\n'
            + params) in written_text
    assert written_text.index('name = "ss_hot_low_rc_low"') < written_text.index('name = "fs_cold_high_rc_high"')
    config = tmp_path / "config.toml"
    config.write_text(written_text)
    names = [corner.name for corner in corners.every(conditions, config)]
    assert names[-2:] == ["ss_hot_low_rc_low", "fs_cold_high_rc_high"]


def test_written_configuration_plants_the_fixed_faults(tmp_path):
    paths, conditions = written(tmp_path)
    text = design.write_configuration(paths, conditions)[0].read_text()
    names = re.findall(r'\[\[fault\]\]\nname = "(\w+)"', text)
    assert names == ["cc_quarter", "half_width_input", "open_nulling_resistor", "omega_u_uses_gm2", "pair_ring_open",
                     "mirror_dummy_missing", "pair_dummy_vdd", "p_ring_floating"]
    assert ('patch = "tests/faults/x/cc_quarter.patch"\nbuild = "make DESIGN=x update-views"\n'
            'fails = "spec:phase_margin"') in text
    assert 'build = "make DESIGN=x layout"\ncommand = "make DESIGN=x layout-check"' in text
    assert 'command = "make DESIGN=x prediction FIGURES=ugf"\nsays = "prediction missed"' in text
    assert "make layout" not in text and "make update-views" not in text
    for name in ("open_nulling_resistor", "omega_u_uses_gm2", "pair_ring_open", "p_ring_floating"):
        assert (ROOT / "tests" / "faults" / f"{name}.patch").is_file()


@pytest.mark.parametrize("name, section, key, before, after", [
    ("cc_quarter", "[Cc]", "unit_side_um", "17.53", "8.765"),
    ("half_width_input", "[M2]", "unit_w_um", "10.795", "5.395"),
])
def test_record_fault_patch_halves_one_value(tmp_path, name, section, key, before, after):
    paths, conditions = written(tmp_path)
    design.write_configuration(paths, conditions)
    patch = (tmp_path / "tests" / "faults" / "x" / f"{name}.patch").read_text()
    assert patch.startswith("Deliberate test bug: ")
    assert f"-{key} = {before}\n+{key} = {after}\n" in patch
    assert sum(line.startswith(("-", "+")) and not line.startswith(("---", "+++")) for line in
               patch.splitlines()) == 2
    # the patch applies to the record and changes that one line under its section
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", f"tests/faults/x/{name}.patch"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    record_text = (tmp_path / "designs" / "x" / "sizing.toml").read_text()
    assert f"{section}\n{key} = {before}\n" in record_text


@pytest.mark.parametrize("value, half", [("8.88", "4.44"), ("10.975", "5.485"), ("22.21", "11.105"),
                                         ("1.5", "0.75")])
def test_half_of_a_length_on_the_grid(value, half):
    assert design.halved(value) == half


def test_record_fault_without_its_value(tmp_path):
    paths, conditions = written(tmp_path)
    record_path = tmp_path / "designs" / "x" / "sizing.toml"
    record_path.write_text(record_path.read_text().replace("unit_side_um", "side_um"))
    with pytest.raises(design.DesignError, match=r"no unit_side_um under \[Cc\], so the fault cc_quarter"):
        design.write_configuration(paths, conditions)
    assert not paths.config.exists()


def test_configuration_before_the_record_leaves_out_its_patches(tmp_path, monkeypatch, capsys):
    paths, conditions = written(tmp_path)
    (tmp_path / "designs" / "x" / "sizing.toml").unlink()
    monkeypatch.chdir(tmp_path)
    assert cli.main(["configuration", "tests/cases/x.toml", "--write"]) in (0, None)
    printed = capsys.readouterr()
    assert printed.out.strip() == "signoff/x.toml"
    assert "designs/x/sizing.toml is missing, so the patches of the faults cc_quarter, half_width_input" in printed.err
    assert paths.config.read_text() == design.configuration_text(paths, conditions)
    assert not (tmp_path / "tests" / "faults" / "x").exists()


def test_written_configuration_corner_from_the_spec_extremes(tmp_path):
    paths, conditions = written(tmp_path)
    text = design.configuration_text(paths, dataclasses.replace(conditions, vdd_min=2.85, temp_max=110.0))
    assert "vdd = 2.85\ntemp = 110\n" in text


def test_written_configuration_is_one_that_signoff_reads(tmp_path):
    paths, conditions = written(tmp_path)
    path, _ = design.write_configuration(paths, conditions)
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH, so the written configuration cannot be validated")
    run = subprocess.run(["signoff", "validate", str(path.relative_to(tmp_path))], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


def test_written_configuration_again_over_its_own(tmp_path):
    paths, conditions = written(tmp_path)
    path, _ = design.write_configuration(paths, conditions)
    path.write_text(path.read_text().replace('parasitics = "rc"', 'parasitics = "none"'))
    design.write_configuration(paths, conditions)
    assert 'parasitics = "rc"' in path.read_text()


def test_written_configuration_never_over_one_written_otherwise(tmp_path):
    paths, conditions = written(tmp_path)
    own = write_config(tmp_path / "signoff" / "x.toml")
    kept = own.read_text()
    with pytest.raises(design.DesignError, match="exists and was not written by `hazsize configuration --write`"):
        design.write_configuration(paths, conditions)
    assert own.read_text() == kept


def test_written_configuration_needs_the_spec_limits(tmp_path):
    paths, conditions = written(tmp_path)
    with pytest.raises(design.DesignError, match="the spec names no limits file"):
        design.configuration_text(paths, dataclasses.replace(conditions, limits=None))


def test_configuration_command_writes(tmp_path, monkeypatch, capsys):
    written(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["configuration", "tests/cases/x.toml", "--write"]) == 0
    assert capsys.readouterr().out.strip() == "signoff/x.toml"
    assert Path("signoff", "x.toml").read_text().startswith("# Generated by `hazsize configuration")


@pytest.mark.parametrize("name, folder", [*((name, "tests/cases") for name in TEST_DESIGNS),
                                          ("miller_opamp_2p", "specs"), ("miller_opamp_10p", "specs")])
def test_committed_configuration_of_each_generated_design_is_the_written_one(name, folder):
    paths = design.Design(name, Path(folder, f"{name}.toml"), ROOT)
    conditions = spec.read(ROOT / folder / f"{name}.toml")
    assert (ROOT / "signoff" / f"{name}.toml").read_text() == design.configuration_text(paths, conditions)
    record_text = paths.record.read_text()
    for fault in design.RECORD_FAULTS:
        assert (paths.faults / f"{fault}.patch").read_text() == design.fault_patch(paths, record_text, fault)


@pytest.mark.parametrize("command", ["size", "record-check", "configuration"])
def test_commands_that_need_the_configuration(command, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_spec(Path("specs", "x.toml"), "x")
    write_record(Path("designs", "x", "sizing.toml"), "x")
    assert cli.main([command, "specs/x.toml"]) == 1
    assert "hazsize: signoff/x.toml is missing. The optimizer and the record check" in capsys.readouterr().err


# no design is the default

def test_no_default_design_in_the_package():
    package = ROOT / "src" / "hazsize"
    holding = [str(path.relative_to(package)) for path in sorted(package.rglob("*"))
               if path.is_file() and "__pycache__" not in path.parts and "miller_opamp" in path.read_text()]
    assert holding == []


@pytest.mark.parametrize("command", COMMANDS)
def test_command_takes_the_spec(command):
    parser = cli.parser()
    assert parser.parse_args([command, "specs/x.toml"]).spec == Path("specs/x.toml")
    with pytest.raises(SystemExit):
        parser.parse_args([command])
    with pytest.raises(SystemExit):
        parser.parse_args([command, "specs/x.toml", "--cell", "x"])
    with pytest.raises(SystemExit):
        parser.parse_args([command, "specs/x.toml", "--spec", "specs/y.toml"])


def test_tables_takes_no_spec():
    parser = cli.parser()
    assert parser.parse_args(["tables"]).command == "tables"
    with pytest.raises(SystemExit):
        parser.parse_args(["tables", "specs/x.toml"])


# the record of the design

def test_netlist_of_the_design(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_spec(Path("specs", "x.toml"), "x")
    write_record(Path("designs", "x", "sizing.toml"), "x")
    assert cli.main(["netlist", "specs/x.toml"]) == 0
    assert capsys.readouterr().out == "build/x/views/x.spice\n"
    assert ".subckt x inp inn out ibias vdd vss" in Path("build/x/views/x.spice").read_text()


def test_record_of_another_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_spec(Path("specs", "x.toml"), "x")
    write_record(Path("designs", "x", "sizing.toml"), "y")
    assert cli.main(["netlist", "specs/x.toml"]) == 1
    assert "hazsize: designs/x/sizing.toml is a record of cell y, not of design x" in capsys.readouterr().err
    assert not Path("build").exists()


def test_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_spec(Path("specs", "x.toml"), "x")
    assert cli.main(["layout", "specs/x.toml"]) == 1
    assert "hazsize: designs/x/sizing.toml is missing; `hazsize size specs/x.toml` writes it" in capsys.readouterr().err


def test_benches_of_the_design(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_spec(Path("tests", "cases", "x.toml"), "x")
    assert cli.main(["benches", "tests/cases/x.toml"]) == 0
    assert "Xdut inp out out ibias vdd vss x\n" in Path("build/x/benches/op.sp").read_text()


def test_hand_sizing_runs_in_the_design_folder(tmp_path, monkeypatch, capsys):
    from hazsize import sizing

    folders = []

    def size(conditions, tables_folder, folder, *arguments, **keywords):
        folders.append(folder)
        raise sizing.SizingError("stopped")

    monkeypatch.chdir(tmp_path)
    write_spec(Path("specs", "x.toml"), "x")
    monkeypatch.setattr(sizing, "size", size)
    assert cli.main(["size", "specs/x.toml", "--hand"]) == 1
    assert folders == [Path("build/x/runs/hand")]
    assert "hazsize: stopped" in capsys.readouterr().err


# the optimizer's outcomes, with optimize.size replaced

@pytest.fixture
def optimizer_design(tmp_path, monkeypatch):
    from hazsize import optimize

    monkeypatch.chdir(tmp_path)
    write_spec(Path("specs", "x.toml"), "x")
    write_config(Path("signoff", "x.toml"))
    return optimize


def test_optimizer_writes_the_design_record(optimizer_design, monkeypatch, capsys):
    calls = []

    def size(*arguments, **keywords):
        calls.append((arguments, keywords))
        return "cell = \"x\"\n", None

    monkeypatch.setattr(optimizer_design, "size", size)
    assert cli.main(["size", "specs/x.toml", "--trials", "5"]) == 0
    assert Path("designs/x/sizing.toml").read_text() == "cell = \"x\"\n"
    assert capsys.readouterr().out == "designs/x/sizing.toml\n"
    (arguments, keywords), = calls
    assert [corner.name for corner in arguments[2]][-1] == "ss_hot_low_rc_low"
    assert arguments[4] == Path("build/x/runs/size")
    assert keywords["storage"] == Path("build/x/study.sqlite3") and keywords["trials"] == 5


def test_optimizer_without_a_feasible_trial(optimizer_design, monkeypatch, capsys):
    rows = ["phase_margin 57.2 deg at ss_hot_low_rc_low against 60 deg", "ugf 9.8 MHz at ss_hot_low against 10 MHz"]

    def size(*arguments, **keywords):
        raise optimizer_design.Infeasible("no feasible trial in 120", "# NOT feasible\ncell = \"x\"\n", rows)

    monkeypatch.setattr(optimizer_design, "size", size)
    assert cli.main(["size", "specs/x.toml"]) == 1
    assert Path("build/x/infeasible/sizing.toml").read_text() == "# NOT feasible\ncell = \"x\"\n"
    assert not Path("designs/x/sizing.toml").exists()
    err = capsys.readouterr().err
    assert "build/x/infeasible/sizing.toml" in err
    for row in rows:
        assert f"  {row}\n" in err


# the Makefile's choice of spec and the commands it passes on

def make(arguments, folder=ROOT):
    run = subprocess.run(["make", *arguments], cwd=folder, capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout, run.stderr


def test_make_default_design():
    status, out, _ = make(["-n", "views", "layout"])
    assert status == 0
    assert "hazsize.cli netlist specs/miller_opamp.toml\n" in out
    assert "hazsize.cli benches specs/miller_opamp.toml\n" in out
    assert "hazsize.cli layout specs/miller_opamp.toml\n" in out


def test_make_takes_a_test_case_without_a_spec_of_its_own():
    assert not (ROOT / "specs" / "nodesign.toml").exists()
    status, out, _ = make(["-n", "DESIGN=nodesign", "views"])
    assert status == 0
    assert "hazsize.cli netlist tests/cases/nodesign.toml\n" in out
    assert "hazsize.cli benches tests/cases/nodesign.toml\n" in out
    assert "miller_opamp" not in out


@pytest.fixture
def project_copy(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    write_spec(tmp_path / "tests" / "cases" / "x.toml", "x")
    return tmp_path


def test_make_takes_specs_first(project_copy):
    assert "netlist tests/cases/x.toml\n" in make(["-n", "DESIGN=x", "views"], project_copy)[1]
    write_spec(project_copy / "specs" / "x.toml", "x")
    _, out, _ = make(["-n", "DESIGN=x", "views"], project_copy)
    assert "netlist specs/x.toml\n" in out and "tests/cases" not in out


def test_make_passes_the_trials():
    _, out, _ = make(["-n", "DESIGN=x", "TRIALS=300", "optimize"])
    assert "hazsize.cli size tests/cases/x.toml --trials 300\n" in out
    _, out, _ = make(["-n", "DESIGN=x", "optimize"])
    assert "hazsize.cli size tests/cases/x.toml\n" in out


def test_make_updates_the_design_views():
    _, out, _ = make(["-n", "DESIGN=x", "update-views"])
    assert "cp build/x/views/x.spice designs/x/x.spice\n" in out
    assert "cp build/x/x.lef designs/x/x.lef\n" in out


def test_make_signoff_needs_the_configuration(project_copy):
    hazsize = f"PYTHONPATH={ROOT / 'src'} {sys.executable} -m hazsize.cli"
    status, out, err = make(["-o", "views", "-o", "layout", "DESIGN=x", f"HAZSIZE={hazsize}", "signoff"],
                            project_copy)
    assert status != 0
    assert "hazsize: signoff/x.toml is missing. The optimizer and the record check" in err
    assert "signoff run" not in out


@pytest.mark.parametrize("name", ["amp_20p", "buffer_1p"])
def test_make_builds_the_views_of_a_test_design(name, tmp_path):
    # a copy of the project with the test design's spec and committed record, built from its own name alone
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "src", tmp_path / "src")
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for suffix in (".toml", ".limits.toml"):
        shutil.copy(ROOT / "tests" / "cases" / f"{name}{suffix}", tmp_path / "tests" / "cases")
    (tmp_path / "designs" / name).mkdir(parents=True)
    committed = ROOT / "designs" / name / "sizing.toml"
    shutil.copy(committed, tmp_path / "designs" / name)
    run = subprocess.run(["make", f"DESIGN={name}", f"PYTHON={sys.executable}", "views", "layout"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stderr

    from hazsize import record

    sizing = record.read(committed)
    netlist = (tmp_path / "build" / name / "views" / f"{name}.spice").read_text()
    assert f".subckt {name} " in netlist and "miller_opamp" not in netlist
    pair = [line for line in netlist.splitlines() if line.startswith("XM1_")]
    assert len(pair) == sizing.m1.units
    assert all(f" W={sizing.m1.unit_w_um:g} L={sizing.m1.l_um:g} " in line for line in pair)
    assert {path.name for path in (tmp_path / "build" / name / "benches").iterdir()} >= {"op.sp", "loop.sp",
                                                                                           "slew.sp"}
    assert (tmp_path / "build" / name / f"{name}.gds").stat().st_size > 0
    assert f"MACRO {name}\n" in (tmp_path / "build" / name / f"{name}.lef").read_text()
