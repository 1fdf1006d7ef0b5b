"""Bench decks from the templates in this folder and the spec's bench conditions."""

import re
from importlib import resources
from pathlib import Path

NAMES = ("op", "loop", "slew")

# Slew bench timing (s). The step rises after STEP_DELAY, stays high for STEP_WIDTH after its edge and the run ends
# STEP_SETTLE after the falling edge starts. slew.sp works out every sample time and window from these.
STEP_DELAY = 2e-6
STEP_WIDTH = 8e-6
STEP_SETTLE = 4e-6


class BenchError(ValueError):
    pass


def _number(value):
    return f"{value:.6g}"


def conditions(spec, cell):
    """The values that fill a template. The load and the reference current are the corner parameters cload and iref
    where the spec's limits give them, so that the decks follow the specification's corners, and the spec's own
    values otherwise."""
    bench = spec.bench
    return {
        "cell": cell,
        "iref": "{iref}" if "iref" in spec.bench_params else _number(bench["reference_current"]),
        "vcm": _number(bench["common_mode"]),
        "load": "{cload}" if "cload" in spec.bench_params else _number(bench["load"]),
        "step_low": _number(bench["step_low"]),
        "step_high": _number(bench["step_high"]),
        "edge": _number(bench["edge"]),
        "slope_from": _number(bench["slope_from"]),
        "slope_to": _number(bench["slope_to"]),
        "step_delay": _number(STEP_DELAY),
        "step_width": _number(STEP_WIDTH),
        "step_settle": _number(STEP_SETTLE),
    }


def fill(template, values, name="template"):
    def one(match):
        key = match.group(1)
        if key not in values:
            raise BenchError(f"{name}: no value for @{key}")
        return values[key]

    return re.sub(r"@(\w+)", one, template)


def template(name):
    return resources.files(__package__).joinpath(f"{name}.sp").read_text()


def write(spec, cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = conditions(spec, cell)
    written = []
    for name in NAMES:
        path = folder / f"{name}.sp"
        path.write_text(fill(template(name), values, f"{name}.sp"))
        written.append(path)
    return written
