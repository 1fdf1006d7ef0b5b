import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the last line of a real sign-off of the test design amp_20p, from the log of .ci/run
PASS_LINE = (ROOT / "tests" / "fixtures" / "signoff_amp_20p_tail.txt").read_text().splitlines()[-1]

# A stand-in make: the test target passes, and each design's record check and sign-off follow the lines of
# behaviour.txt, "design record-check-status make-status last-line".
MAKE = """#!/usr/bin/env bash
design=""
target=all
for word in "$@"; do
    case "$word" in
        DESIGN=*) design=${word#DESIGN=} ;;
        *=*) ;;
        *) target=$word ;;
    esac
done
[[ "$target" == test ]] && exit 0
read -r _ checked made last < <(grep "^$design " behaviour.txt)
if [[ "$target" == record-check ]]; then
    exit "$checked"
fi
echo "signoff run signoff/$design.toml"
[[ "$last" != none ]] && echo "$last"
exit "$made"
"""


@pytest.fixture
def project(tmp_path):
    shutil.copytree(ROOT / ".ci", tmp_path / ".ci")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("hazsize:example      a listed row\n")
    (tmp_path / "signoff" / "any.limits.toml").write_text("")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "make").write_text(MAKE)
    for name in ("ngspice", "magic", "netgen", "klayout", "signoff"):
        (tools / name).write_text("#!/bin/sh\nexit 0\n")
    for path in tools.iterdir():
        path.chmod(0o755)
    return tmp_path


def ci(project, designs):
    lines = []
    for name, (checked, last, made) in designs.items():
        (project / "signoff" / f"{name}.toml").write_text("")
        lines.append(f"{name} {checked} {made} {last}")
    (project / "behaviour.txt").write_text("\n".join(lines) + "\n")
    python = Path(shutil.which("python3.11") or sys.executable).parent
    env = {"PATH": f"{project / 'tools'}:{python}:/usr/bin:/bin", "HOME": str(project)}
    run = subprocess.run([str(project / ".ci" / "run")], cwd=project, capture_output=True, text=True, env=env,
                         timeout=60)
    summary = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in run.stdout.splitlines()
               if line.startswith("designs ")}
    return run.returncode, summary, run.stdout


def test_a_passing_design_is_passed(project):
    status, summary, out = ci(project, {"alpha": (0, PASS_LINE, 0)})
    assert status == 0
    assert summary == {"designs passed": "alpha", "designs open": "none", "designs failed": "none"}
    assert "hazsize:example      a listed row" in out


def test_an_open_design_is_open_and_not_passed(project):
    status, summary, _ = ci(project, {"alpha": (0, "SIGNOFF OPEN alpha: 7 passed; open: spec", 0), "beta": (0, PASS_LINE, 0)})
    assert status == 0
    assert summary == {"designs passed": "beta", "designs open": "alpha", "designs failed": "none"}


def test_a_failing_verdict_fails_even_when_make_exits_zero(project):
    status, summary, _ = ci(project, {"alpha": (0, "SIGNOFF FAIL alpha (not signed off): 7 passed; failed: spec", 0), "beta": (0, PASS_LINE, 0)})
    assert status == 1
    assert summary["designs failed"] == "alpha (last line: SIGNOFF FAIL alpha (not signed off): 7 passed; failed: spec)"
    assert summary["designs passed"] == "beta"


def test_no_verdict_line_fails(project):
    status, summary, _ = ci(project, {"alpha": (0, "none", 0)})
    assert status == 1
    assert summary["designs failed"] == "alpha (last line: signoff run signoff/alpha.toml)"


def test_a_bare_pass_line_passes(project):
    status, summary, _ = ci(project, {"alpha": (0, "SIGNOFF PASS", 0)})
    assert status == 0 and summary["designs passed"] == "alpha"


def test_a_garbled_verdict_fails(project):
    for line in ("SIGNOFF PASSED?", "SIGNOFF PASSED alpha: 8 passed", "NOT SIGNOFF PASS alpha"):
        status, summary, _ = ci(project, {"alpha": (0, line, 0)})
        assert status == 1
        assert summary["designs failed"].startswith(f"alpha (last line: {line}")


def test_a_pass_with_a_failed_record_check_fails(project):
    status, summary, _ = ci(project, {"alpha": (1, PASS_LINE, 0)})
    assert status == 1
    assert summary["designs failed"] == f"alpha (last line: {PASS_LINE}; record check failed)"


def test_a_pass_from_a_failed_make_fails(project):
    status, summary, _ = ci(project, {"alpha": (0, PASS_LINE, 2)})
    assert status == 1
    assert summary["designs failed"] == f"alpha (last line: {PASS_LINE}; make failed)"


def test_a_missing_tool_stops_ci(project):
    (project / "tools" / "netgen").unlink()
    status, _, _ = ci(project, {"alpha": (0, PASS_LINE, 0)})
    assert status == 1
