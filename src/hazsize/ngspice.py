"""Batch ngspice runs that return the figures a deck prints."""

import os
import re
import signal
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

# Limits (s) that only a hung tool reaches. The slowest runs we timed, three at once, took about 2 s (a slew
# bench), 1 s (a table sweep) and 0.4 s (a mismatch sample).
TIME_LIMIT = 600
NPROC_LIMIT = 60


class NgspiceError(RuntimeError):
    pass


def _error(line):
    return line.lstrip().lower().startswith("error")


def limited(command, limit, **options):
    """subprocess.run in a process group of its own. At the limit (s) the whole group is killed and
    subprocess.TimeoutExpired is raised; the group is killed on any other exception too."""
    with subprocess.Popen(command, start_new_session=True, **options) as process:
        try:
            output, errors = process.communicate(timeout=limit)
        except BaseException:
            # the group, because a tool's children would keep running and hold its output open
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            raise
    return subprocess.CompletedProcess(command, process.returncode, output, errors)


def deck(bench, header, netlist):
    """The bench with its title line first, then the header, the bench body, the netlist and .end."""
    title, _, body = bench.partition("\n")
    if not title.strip():
        raise NgspiceError("the bench has no title line")
    for part in (bench, netlist):
        if any(line.strip().lower() == ".end" for line in part.splitlines()):
            raise NgspiceError("a part of the deck already holds .end")
    lines = [title, *header, body.rstrip("\n"), netlist.rstrip("\n"), ".end"]
    return "\n".join(lines) + "\n"


def figures(text, log="log"):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if _error(line):
            raise NgspiceError(f"{log}:{number}: {line.strip()}")
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise NgspiceError(f"{log}:{number}: {name} has no number ({value!r})")
        if name in found:
            raise NgspiceError(f"{log}:{number}: {name} is printed twice")
        found[name] = float(value)
    return found


def run(deck_text, folder, expect=(), name="deck"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck_text)

    # one thread, sign-off's compatibility mode for the kit's models, and no start-up file but our own
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))

    try:
        with log.open("w") as output:
            result = limited(
                ["ngspice", "-b", path.name],
                TIME_LIMIT,
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=output,
                stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise NgspiceError(f"{log}: ngspice cannot be started ({error.strerror})") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{log}: ngspice ran past its {TIME_LIMIT:g} s limit and was stopped") from None

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if _error(line)]
        first = f" ({errors[0]})" if errors else ""
        raise NgspiceError(f"{log}: ngspice exited with {result.returncode}{first}")
    found = figures(text, log)
    missing = [figure for figure in expect if figure not in found]
    if missing:
        raise NgspiceError(f"{log}: no value printed for {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Run:
    """One deck, run in a folder of its own under the batch's folder."""

    name: str
    deck: str
    expect: tuple = field(default=())


def cores():
    """The count of cores that nproc reports."""
    try:
        result = limited(["nproc"], NPROC_LIMIT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise NgspiceError(f"nproc cannot tell the count of cores ({error})") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"nproc ran past its {NPROC_LIMIT:g} s limit and was stopped") from None
    if result.returncode != 0:
        raise NgspiceError(f"nproc cannot tell the count of cores (exit status {result.returncode})")
    text = result.stdout.strip()
    if not text.isdigit() or int(text) < 1:
        raise NgspiceError(f"nproc printed {text!r}, not a count of cores")
    return int(text)


def _one(job, batch):
    try:
        return run(job.deck, Path(batch, job.name), job.expect, job.name)
    except NgspiceError as error:
        return error


def run_each(runs, batch, workers=None):
    """Runs each deck in batch/NAME, as many at once as there are cores, each ngspice with one thread.
    Returns {name: figures, or the NgspiceError of a run that failed} once all have ended."""
    runs = list(runs)
    names = [one.name for one in runs]
    for name in names:
        if not re.fullmatch(r"[\w.-]+", name) or name in (".", ".."):
            raise NgspiceError(f"run name {name!r} is not a folder name")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NgspiceError(f"run {twice[0]} is named twice in one batch")
    if not runs:
        return {}
    workers = workers or cores()
    with ProcessPoolExecutor(max_workers=min(workers, len(runs))) as executor:
        results = list(executor.map(_one, runs, [str(batch)] * len(runs)))
    return dict(zip(names, results))


def run_all(runs, batch, workers=None):
    """run_each, where any failure is an error that names every failed run's log."""
    results = run_each(runs, batch, workers)
    failed = [str(result) for result in results.values() if isinstance(result, NgspiceError)]
    if failed:
        raise NgspiceError(f"{len(failed)} of {len(results)} runs failed: " + "; ".join(failed))
    return results
