import os
import subprocess
import sys
from pathlib import Path

import pytest

from hazsize import ngspice
from standins import hung, left_running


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


# nproc honours these too, so the tests clear them to count the affinity mask alone
OPENMP = ("OMP_NUM_THREADS", "OMP_THREAD_LIMIT")


def test_cores_are_the_processors_of_the_affinity_mask(monkeypatch):
    for name in OPENMP:
        monkeypatch.delenv(name, raising=False)
    assert ngspice.cores() == len(os.sched_getaffinity(0))


def test_cores_follow_a_narrowed_affinity_mask():
    allowed = sorted(os.sched_getaffinity(0))
    chosen = set(allowed[:2])
    environment = {name: value for name, value in os.environ.items() if name not in OPENMP}
    environment["PYTHONPATH"] = os.pathsep.join([str(Path(ngspice.__file__).parents[1]),
                                                 environment.get("PYTHONPATH", "")])
    result = subprocess.run([sys.executable, "-c", "from hazsize import ngspice; print(ngspice.cores())"],
                            env=environment, capture_output=True, text=True,
                            preexec_fn=lambda: os.sched_setaffinity(0, chosen))
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == len(chosen)


def test_cores_as_a_stand_in_nproc_prints(monkeypatch, tmp_path):
    fake = tmp_path / "nproc"
    fake.write_text("#!/bin/sh\necho 5\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert ngspice.cores() == 5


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


# hung tools

@pytest.fixture
def hung_ngspice(monkeypatch, tmp_path):
    ids = hung(tmp_path / "bin", "ngspice")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "TIME_LIMIT", 1)
    return ids


def test_hung_ngspice_is_stopped_and_names_its_log(hung_ngspice, tmp_path):
    stopped = r"hung[/\\]hung\.log: ngspice ran past its 1 s limit and was stopped"
    with pytest.raises(ngspice.NgspiceError, match=stopped):
        ngspice.run(divider("hung", "1k", "1k").deck, tmp_path / "hung", ("vout",), "hung")
    assert len(hung_ngspice.read_text().split()) == 2
    assert left_running(hung_ngspice) == []


def test_hung_runs_fail_their_batch(hung_ngspice, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match=r"2 of 2 runs failed: .*first\.log: ngspice ran past .*second\.log"):
        ngspice.run_all([divider("first", "1k", "1k"), divider("second", "1k", "1k")], tmp_path / "batch", workers=2)
    assert len(hung_ngspice.read_text().split()) == 4
    assert left_running(hung_ngspice) == []


def test_hung_nproc_is_stopped(monkeypatch, tmp_path):
    ids = hung(tmp_path / "bin", "nproc")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "NPROC_LIMIT", 1)
    with pytest.raises(ngspice.NgspiceError, match="nproc ran past its 1 s limit and was stopped"):
        ngspice.cores()
    assert left_running(ids) == []
