import os
import subprocess
from pathlib import Path

import pytest

from hazsize import ngspice


def divider(name, top, bottom):
    """A resistor divider that prints its output voltage."""
    text = "\n".join([
        f"* divider {name}",
        "V1 a 0 1",
        f"R1 a b {top}",
        f"R2 b 0 {bottom}",
        ".control",
        "op",
        "let vout = v(b)",
        "print vout",
        ".endc",
    ])
    return ngspice.Run(name, ngspice.deck(text, (), ""), ("vout",))


def test_batch_returns_each_run_by_name(tmp_path):
    runs = [divider("half", "1k", "1k"), divider("quarter", "3k", "1k"), divider("tenth", "9k", "1k")]
    results = ngspice.run_all(runs, tmp_path, workers=2)
    assert list(results) == ["half", "quarter", "tenth"]
    assert results["half"]["vout"] == pytest.approx(0.5, rel=1e-6)
    assert results["quarter"]["vout"] == pytest.approx(0.25, rel=1e-6)
    assert results["tenth"]["vout"] == pytest.approx(0.1, rel=1e-6)


def test_each_run_has_its_own_folder_and_one_thread(tmp_path):
    ngspice.run_all([divider("first", "1k", "1k"), divider("second", "1k", "1k")], tmp_path, workers=2)
    for name in ("first", "second"):
        folder = tmp_path / name
        assert (folder / f"{name}.sp").is_file()
        assert (folder / ".spiceinit").read_text().splitlines() == ["set num_threads=1", "set ngbehavior=hsa"]
        assert "Compatibility modes selected: hs a" in (folder / f"{name}.log").read_text()


def test_failed_run_names_its_log(tmp_path):
    broken = ngspice.Run("broken", ngspice.deck("* broken\nR1 a 0 {nothing*2}\nV1 a 0 1", (), ".control\nop\n.endc"))
    with pytest.raises(ngspice.NgspiceError, match=r"1 of 2 runs failed: \S*broken[/\\]broken\.log"):
        ngspice.run_all([divider("good", "1k", "1k"), broken], tmp_path, workers=2)


def test_missing_figure_in_a_batch(tmp_path):
    run = ngspice.Run("short", divider("short", "1k", "1k").deck, ("vout", "iout"))
    with pytest.raises(ngspice.NgspiceError, match=r"short\.log: no value printed for iout"):
        ngspice.run_all([run], tmp_path, workers=1)


@pytest.mark.parametrize("names, message", [
    (("same", "same"), "run same is named twice"),
    (("../up",), "is not a folder name"),
    (("..",), "is not a folder name"),
])
def test_bad_run_names(tmp_path, names, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.run_all([divider(name, "1k", "1k") for name in names], tmp_path, workers=1)


def test_empty_batch(tmp_path):
    assert ngspice.run_all([], tmp_path, workers=1) == {}


def test_cores_is_what_nproc_reports():
    assert ngspice.cores() == int(subprocess.run(["nproc"], capture_output=True, text=True).stdout)


def test_cores_without_nproc(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="nproc cannot tell"):
        ngspice.cores()


def test_cores_with_a_garbled_nproc(monkeypatch, tmp_path):
    fake = tmp_path / "nproc"
    fake.write_text("#!/bin/sh\necho many\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.NgspiceError, match="nproc printed 'many'"):
        ngspice.cores()
