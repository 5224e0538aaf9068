"""Trim DAC staircase: ngspice levels to input-referred figures."""

import math
import re

CDS_GAIN = 4.0
CODES = 32
RESET_NAME = "level_reset"

_MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_FAILURE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|singular matrix", re.IGNORECASE)


class LevelError(ValueError):
    """A level was missing, garbled or could not be turned into a figure."""


def level_name(code):
    return f"level_{code:02d}"


def measure_names():
    return [RESET_NAME] + [level_name(code) for code in range(CODES)]


def check_log(text):
    """Raise on the first line where ngspice reports an error or a failed measure."""
    for line in text.splitlines():
        if _FAILURE.search(line):
            raise LevelError(f"ngspice reported: {line.strip()}")


def parse_measures(text, names):
    """Values of `names` from `name = value` lines, each present exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise LevelError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LevelError(f"unreadable level: {line.strip()}") from None
        if not math.isfinite(value):
            raise LevelError(f"{name} is {value}")
        found[name] = value

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise LevelError("missing levels: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def input_referred_mv(output_volts):
    """Output shift from vcm, in V, referred to the column input in mV."""
    return 1000.0 * output_volts / CDS_GAIN


def staircase(measures):
    """Reset-state level and the 32 code levels, input-referred in mV."""
    reset_mv = input_referred_mv(measures[RESET_NAME])
    levels_mv = [input_referred_mv(measures[level_name(code)]) for code in range(CODES)]
    return reset_mv, levels_mv


def _checked(reset_mv, levels_mv):
    if len(levels_mv) != CODES:
        raise LevelError(f"{len(levels_mv)} levels, expected {CODES}")
    values = [reset_mv, *levels_mv]
    if any(value is None or not math.isfinite(value) for value in values):
        raise LevelError("a level is missing or not finite")


def dac_steps(levels_mv):
    """Signed steps between successive codes, step k from code k to k + 1."""
    return [upper - lower for lower, upper in zip(levels_mv, levels_mv[1:])]


def dac_figures(reset_mv, levels_mv):
    _checked(reset_mv, levels_mv)
    steps = dac_steps(levels_mv)
    return {
        "offset_before_mv": abs(reset_mv),
        "dac_down_mv": abs(levels_mv[0] - reset_mv),
        "dac_up_mv": levels_mv[-1] - reset_mv,
        "dac_step_max_mv": max(steps),
        "dac_step_min_mv": min(steps),
    }


def trimmed_offset_mv(levels_mv, code):
    if not 0 <= code < len(levels_mv):
        raise LevelError(f"code {code} outside the staircase")
    level = levels_mv[code]
    if level is None or not math.isfinite(level):
        raise LevelError(f"level at code {code} is {level}")
    return abs(level)
