import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hazsize import cli, engine, gmid, record, tables
from hazsize.kit import LENGTHS_UM

ROOT = Path(__file__).resolve().parent.parent
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
POINT = tables.CHECK_POINT


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    root = tmp_path_factory.mktemp("tables")
    paths = tables.sweep(root / "tables", root / "runs")
    return root, paths


@pytest.fixture(scope="module")
def typical(swept):
    root, _ = swept
    return {device: tables.load(device, "tt", 27, root / "tables") for device in tables.DEVICES}


# the sweep

def test_every_device_process_and_temperature(swept):
    _, paths = swept
    names = sorted(path.name for path in paths)
    assert len(names) == 18
    assert "nfet_g5v0d10v5_ss_-40C.csv" in names and "pfet_g5v0d10v5_ff_125C.csv" in names


def test_grid_of_a_table(swept):
    root, _ = swept
    table = gmid.read(root / "tables" / "pfet_g5v0d10v5_ss_125C.csv")
    assert table.info == {"device": PFET, "process": "ss", "temp": "125", "width_um": "10", "dropped": "0"}
    assert table.lengths == tuple(length * 1e-6 for length in LENGTHS_UM)
    for length in table.lengths:
        assert sorted(table.curves[length]) == list(tables.VDS)


def test_pfet_deck_sweeps_negative_voltages():
    text = tables.deck(PFET, "tt", 27)
    assert "dc Vg 0 -3.6 -0.025" in text
    assert "alter Vd dc=-3.3" in text
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5 W=10 L=") == len(LENGTHS_UM)
    assert ".temp 27" in text and "parameters_fet_tt.spice" in text


def test_tables_differ_by_corner_and_temperature(swept):
    root, _ = swept
    density = {}
    for process, temp in (("tt", 27), ("ss", 125), ("ff", -40)):
        table = tables.load(NFET, process, temp, root / "tables")
        density[process] = table.at_gm_id(2e-6, 10, 1.65).id_w
    assert density["ss"] < density["tt"] < density["ff"]


# lookups on a swept table

def test_lookup_between_vds_values(typical):
    table = typical[NFET]
    low, high = table.at_gm_id(2e-6, 10, 0.8), table.at_gm_id(2e-6, 10, 1.65)
    between = table.at_gm_id(2e-6, 10, 1.0)
    fraction = (1.0 - 0.8) / (1.65 - 0.8)
    assert between.vgs == pytest.approx(low.vgs + fraction * (high.vgs - low.vgs), rel=1e-12)
    assert between.gm_id == 10


def test_lookup_at_a_grid_row_is_the_row(typical):
    table = typical[PFET]
    row = next(row for row in table.curve(2e-6, 1.65).rows if row["vgs"] == 1.5)
    point = table.at_density(2e-6, row["id_w"], 1.65)
    assert point.vgs == pytest.approx(1.5, abs=1e-9)
    assert point.gm_id == pytest.approx(row["gm_id"], rel=1e-9)


@pytest.mark.parametrize("l, gm_id, vds, message", [
    (1.2e-6, 10, 1.65, "L = 1.2 um is not a table length"),
    (2e-6, 40, 1.65, "gm_id = 40 is outside the table"),
    (2e-6, 10, 3.5, "VDS = 3.5 V is outside the table"),
    (2e-6, 10, 0.1, "VDS = 0.1 V is outside the table"),
])
def test_lookups_outside_the_grid(typical, l, gm_id, vds, message):
    with pytest.raises(gmid.TableError, match=message):
        typical[NFET].at_gm_id(l, gm_id, vds)


def test_load_names_the_wrong_table(swept, tmp_path):
    root, _ = swept
    shutil.copy(root / "tables" / "nfet_g5v0d10v5_tt_27C.csv", tmp_path / "nfet_g5v0d10v5_ss_27C.csv")
    with pytest.raises(tables.TablesError, match="process is 'tt', not 'ss'"):
        tables.load(NFET, "ss", 27, tmp_path)


def test_load_of_an_unknown_device(swept):
    with pytest.raises(tables.TablesError, match="'nfet_01v8' is not one of"):
        tables.load("nfet_01v8", "tt", 27, swept[0] / "tables")


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="cannot read"):
        tables.load(NFET, "tt", 27, tmp_path)


def test_truncated_table(swept, tmp_path):
    root, _ = swept
    lines = (root / "tables" / "nfet_g5v0d10v5_tt_27C.csv").read_text().splitlines()
    middle = len(lines) // 2
    cut = "\n".join(lines[:middle]) + "\n" + lines[middle][: len(lines[middle]) // 2]
    (tmp_path / "nfet_g5v0d10v5_tt_27C.csv").write_text(cut)
    with pytest.raises(gmid.TableError, match=rf":{middle + 1}: \d+ fields where {len(gmid.COLUMNS)} belong"):
        tables.load(NFET, "tt", 27, tmp_path)


# the sweep's output files

@pytest.fixture()
def output(swept, tmp_path):
    root, _ = swept
    folder = tmp_path / "run"
    shutil.copytree(root / "runs" / "nfet_g5v0d10v5_tt_27C", folder)
    return folder


def edit(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


def test_output_rows_count(output):
    found, dropped = tables.rows(NFET, output)
    assert len(found) + dropped == len(LENGTHS_UM) * len(tables.VDS) * tables.VGS_POINTS


def test_output_file_missing(output):
    (output / "vds3.txt").unlink()
    with pytest.raises(tables.TablesError, match=r"vds3\.txt: cannot read"):
        tables.rows(NFET, output)


def test_output_short_of_points(output):
    path = output / "vds1.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(tables.TablesError, match="144 points where 145 belong"):
        tables.rows(NFET, output)


def test_output_field_not_a_number(output):
    edit(output / "vds0.txt", 7, lambda line: line.replace("e", "x", 3))
    with pytest.raises(tables.TablesError, match=r"vds0\.txt:7: a field is not a number"):
        tables.rows(NFET, output)


def test_output_field_missing(output):
    count = 2 * len(tables.SAVED) * len(LENGTHS_UM)
    edit(output / "vds0.txt", 9, lambda line: line.rsplit(None, 1)[0])
    with pytest.raises(tables.TablesError, match=rf"vds0\.txt:9: {count - 1} fields where {count} belong"):
        tables.rows(NFET, output)


def test_raised_vds_file_missing(output):
    (output / "vds4_up.txt").unlink()
    with pytest.raises(tables.TablesError, match=r"vds4_up\.txt: cannot read"):
        tables.rows(NFET, output)


def test_raised_vds_file_short_of_fields(output):
    edit(output / "vds2_up.txt", 5, lambda line: line.rsplit(None, 2)[0])
    with pytest.raises(tables.TablesError, match=r"vds2_up\.txt:5: 18 fields where 20 belong"):
        tables.rows(NFET, output)


def test_raised_vds_file_off_the_grid(output):
    edit(output / "vds2_up.txt", 6, lambda line: line.replace("1.25000000e-01", "1.50000000e-01", 1))
    with pytest.raises(tables.TablesError, match=r"vds2_up\.txt:6: the swept VGS is not 0.125 V"):
        tables.rows(NFET, output)


def test_output_sweep_off_the_grid(output):
    edit(output / "vds2.txt", 3, lambda line: line.replace("5.00000000e-02", "5.10000000e-02", 1))
    with pytest.raises(tables.TablesError, match=r"vds2\.txt:3: the swept VGS is not 0.05 V"):
        tables.rows(NFET, output)


# one table point against a direct operating point, through the engine's interface

def run_check(table, device, width, tmp_path, l_um=POINT["l_um"]):
    return tables.check(table, device, POINT["process"], POINT["temp"], width, l_um, POINT["vgs"], POINT["vds"],
                        tmp_path / device)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_table_point_against_a_direct_point(typical, device, tmp_path):
    point, comparisons = run_check(typical[device], device, tables.CHECK_WIDTH_UM[device], tmp_path)
    assert [one.name for one in comparisons] == list(tables.CHECKED)
    assert all(one.met for one in comparisons), comparisons
    assert point.vgs == pytest.approx(POINT["vgs"], abs=1e-9)


def swap_columns(source, target, first, second):
    lines = source.read_text().splitlines()
    start = lines.index(",".join(gmid.COLUMNS)) + 1
    one, other = gmid.COLUMNS.index(first), gmid.COLUMNS.index(second)
    for number in range(start, len(lines)):
        fields = lines[number].split(",")
        fields[one], fields[other] = fields[other], fields[one]
        lines[number] = ",".join(fields)
    target.write_text("\n".join(lines) + "\n")


def test_check_catches_swapped_capacitances(swept, tmp_path):
    root, _ = swept
    swap_columns(root / "tables" / "nfet_g5v0d10v5_tt_27C.csv", tmp_path / "nfet_g5v0d10v5_tt_27C.csv",
                 "cgg_w", "cdd_w")
    table = tables.load(NFET, "tt", 27, tmp_path)
    _, comparisons = run_check(table, NFET, 7.5, tmp_path)
    assert {one.name for one in comparisons if not one.met} == {"cgg"}


def test_swapped_gm_and_gds_columns_do_not_load(swept, tmp_path):
    root, _ = swept
    swap_columns(root / "tables" / "nfet_g5v0d10v5_tt_27C.csv", tmp_path / "nfet_g5v0d10v5_tt_27C.csv",
                 "gm_id", "gds_id")
    with pytest.raises(gmid.TableError, match="fewer than two points past the gm/id peak"):
        tables.load(NFET, "tt", 27, tmp_path)


def test_check_catches_width_scaling_by_two(typical, tmp_path):
    table = typical[PFET]

    # an interface that scales the table by twice the width
    class Doubled(type(table)):
        def operating_point(self, w, l, current, vds=None):
            return super().operating_point(2 * w, l, 2 * current, vds)

    doubled = Doubled.__new__(Doubled)
    doubled.__dict__.update(table.__dict__)
    _, comparisons = run_check(doubled, PFET, 12.5, tmp_path)
    assert {one.name for one in comparisons if not one.met} == {"id", "gm", "gds", "cgg"}


@pytest.mark.parametrize("table_value, met", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_check_bound(table_value, met):
    assert tables.Comparison("gm", table_value, 1.0).met is met


@pytest.mark.parametrize("table_value, met", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gds_bound_between_vds_points(table_value, met):
    assert tables.Comparison("gds", table_value, 1.0, tables.BETWEEN_GDS_BOUND).met is met


def test_command_sweeps_and_checks(tmp_path, capsys):
    assert cli.main(["tables", "--out", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len([line for line in printed if line.endswith(".csv")]) == 18
    checks = [line for line in printed if line.startswith("check ")]
    assert len(checks) == 16 and all("(met, bound" in line for line in checks)


def test_command_fails_without_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["tables", "--out", str(tmp_path / "tables"), "--runs", str(tmp_path / "runs")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("direct, message", [
    ({"id": 1.0, "gm": 1.0, "gds": 1.0}, "no direct figure for cgg"),
    ({"id": 1.0, "gm": 0.0, "gds": 1.0, "cgg": 1.0}, "direct gm = 0.0 is not a positive number"),
    ({"id": math.nan, "gm": 1.0, "gds": 1.0, "cgg": 1.0}, "direct id = nan is not a positive number"),
])
def test_check_of_bad_direct_figures(typical, direct, message):
    point = typical[NFET].operating_point(7.5e-6, 2e-6, 1e-5, 1.65)
    with pytest.raises(tables.TablesError, match=message):
        tables.compare(point, direct)


def test_check_off_the_grid(typical, tmp_path):
    with pytest.raises(tables.TablesError, match="VGS = 1.51 V is not a grid point"):
        tables.check(typical[NFET], NFET, "tt", 27, 7.5, 2.0, 1.51, 1.65, tmp_path)
    with pytest.raises(gmid.TableError, match="VDS = 1 V is not a table VDS"):
        tables.check(typical[NFET], NFET, "tt", 27, 7.5, 2.0, 1.5, 1.0, tmp_path)


# a lookup between VDS points against a direct point, at the gm/id of a typical design

def between(table, device, l_um, vds, tmp_path):
    _, comparisons = tables.check_between(table, device, "tt", 27, tables.CHECK_WIDTH_UM[device], l_um, 10.0, vds,
                                          tmp_path / f"{device}_{vds:g}")
    assert [one.bound for one in comparisons] == [0.02, 0.02, 0.10, 0.02]
    return {one.name: one.error for one in comparisons}


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("vds", [1.0, 2.5])
def test_lookup_between_vds_points_against_a_direct_point(typical, device, vds, tmp_path):
    errors = between(typical[device], device, 2.0, vds, tmp_path)
    for name in ("id", "gm", "cgg"):
        assert abs(errors[name]) <= 0.02, errors
    assert abs(errors["gds"]) <= 0.10, errors


def listed_miss(reason, *values):
    return pytest.param(*values, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                          reason=f"listed miss: {reason}"))


# Listed misses between VDS points: design review R3 asks for 2%, which gds misses even in saturation; near the
# top of the grid the nfet's impact-ionization current grows faster than exponentially; near the edge of
# saturation gds changes too fast for the plan's VDS points.
@pytest.mark.parametrize("device, vds, bound", [
    listed_miss("nfet gds at L = 2 um, VDS = 1.0 V between table points, 5.5% high", NFET, 1.0, 0.02),
    listed_miss("nfet gds at L = 2 um, VDS = 3.0 V between table points, 21% low", NFET, 3.0, 0.10),
    listed_miss("pfet gds at L = 2 um, VDS = 0.3 V between table points, 41% high", PFET, 0.3, 0.10),
])
def test_gds_between_vds_points(typical, device, vds, bound, tmp_path):
    errors = between(typical[device], device, 2.0, vds, tmp_path)
    assert abs(errors["gds"]) <= bound, errors


# Listed miss: at L = 1 um the kit's nfet scales gds with width far from linearly inside one width bin, so the
# 10 um table misses a 7.5 um unit (the record's M6) by about 15%.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: nfet gds per width at L = 1 um, W = 7.5 um, 15% low")
def test_nfet_at_one_micron_scales_with_width(typical, tmp_path):
    _, comparisons = run_check(typical[NFET], NFET, 7.5, tmp_path, l_um=1.0)
    assert all(one.met for one in comparisons), comparisons


# a listed miss whose check cannot run

SWEPT_TABLES = '''\
"""Serves the tables that the parent test swept, so that the child pytest runs only the listed miss's check."""
import shutil
from pathlib import Path

from hazsize import tables


def pytest_configure(config):
    def copied(out, batch, *arguments, **keywords):
        shutil.copytree({folder!r}, out)
        return sorted(Path(out).glob("*.csv"))

    tables.sweep = copied
'''


@pytest.mark.parametrize("ngspice_on_path, outcome", [(True, "xfailed"), (False, "failed")])
def test_listed_miss_fails_when_its_check_cannot_run(swept, tmp_path, ngspice_on_path, outcome):
    # The listed miss above runs again in a child pytest. Without ngspice on PATH its direct point raises
    # NgspiceError, which must fail the run rather than pass as the miss.
    root, _ = swept
    (tmp_path / "swept_tables.py").write_text(SWEPT_TABLES.format(folder=str(root / "tables")))
    empty = tmp_path / "empty"
    empty.mkdir()
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(tmp_path), str(ROOT / "src")]),
                       PATH=os.environ["PATH"] if ngspice_on_path else str(empty))
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "swept_tables",
               "--basetemp", str(tmp_path / "child"),
               f"{Path(__file__).resolve()}::test_nfet_at_one_micron_scales_with_width"]
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600)
    printed = result.stdout + result.stderr
    assert re.search(rf"^1 {outcome} in ", printed.splitlines()[-1]), printed
    if not ngspice_on_path:
        assert result.returncode == 1
        assert "NgspiceError" in printed and "ngspice cannot be started" in printed, printed


# the tables behind the engine's bias point

def test_bias_point_of_the_record_from_the_tables(typical):
    sizing = record.read(ROOT / "designs" / "miller_opamp" / "sizing.toml")
    groups = {"M1": sizing.m1, "M2": sizing.m2, "M3": sizing.mirror, "M4": sizing.mirror,
              "M5": sizing.m5, "M6": sizing.m6, "M7": sizing.m7,
              "M8": record.Group(sizing.bias_unit_w_um, sizing.bias_l_um, 1)}
    sizes = {name: (group.w_um * 1e-6, group.l_um * 1e-6) for name, group in groups.items()}
    points = engine.bias_point(sizes, 10e-6, typical[NFET], typical[PFET], {name: 1.65 for name in sizes})

    assert points["M5"].id == pytest.approx(sizing.k5 * 10e-6) and points["M7"].id == pytest.approx(sizing.k7 * 10e-6)
    # the bias sources run at one current density, so at one VDS they share VGS
    assert points["M5"].vgs == pytest.approx(points["M8"].vgs, rel=1e-9)
    assert points["M7"].vgs == pytest.approx(points["M8"].vgs, rel=1e-9)
    assert points["M1"].vgs == pytest.approx(points["M2"].vgs, rel=1e-9)
    assert 0.8 < points["M8"].vgs < 1.6
    current6 = sizing.k7 * 10e-6
    found = typical[NFET].at_density(sizing.m6.l_um * 1e-6, current6 / (sizing.m6.w_um * 1e-6), 1.65)
    assert points["M6"].gm == pytest.approx(found.gm_id * current6, rel=1e-9)
