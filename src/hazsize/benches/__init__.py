"""Bench decks from the templates in this folder and the spec's bench conditions."""

import re
from importlib import resources
from pathlib import Path

NAMES = ("op", "loop", "slew", "cmrr", "psrr", "noise")

# Frequencies (Hz) of the stretch rows. CMRR is read at DC as the loop bench reads its gain, and PSRR and the
# input noise at the 1 kHz that their rows name.
CMRR_FREQUENCY = 0.1
PSRR_FREQUENCY = 1e3
NOISE_FREQUENCY = 1e3
# a rejection ratio above this (dB) is an output that did not move
RATIO_CEILING_DB = 200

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
        "cmrr_hz": _number(CMRR_FREQUENCY),
        "psrr_hz": _number(PSRR_FREQUENCY),
        "noise_hz": _number(NOISE_FREQUENCY),
        "ratio_ceiling_db": _number(RATIO_CEILING_DB),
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
