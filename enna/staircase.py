"""Trim DAC staircase: ngspice levels to input-referred figures."""

import math
import re

CDS_GAIN = 4
CODES = 32
RESET_NAME = "level_reset"
READ_NAME = "level_read"
DECODED_READ_NAME = "decoded_read"

_MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_FAILURE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|singular matrix", re.IGNORECASE)


class LevelError(ValueError):
    """A level was missing, garbled or could not be turned into a figure."""


def level_name(code):
    return f"level_{code:02d}"


def measure_names(codes=range(CODES)):
    return [RESET_NAME, READ_NAME] + [level_name(code) for code in codes]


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


def input_referred_mv(output_volts, gain=CDS_GAIN):
    """Output shift from vcm, in V, referred to the column input in mV at the mode's gain."""
    return 1000.0 * output_volts / gain


def staircase(measures, gain=CDS_GAIN, codes=range(CODES)):
    """Reset-state level, the reset code as a read sees it and the walked levels, input-referred in mV.

    The levels come back as a dict keyed by code.
    """
    reset_mv = input_referred_mv(measures[RESET_NAME], gain)
    read_mv = input_referred_mv(measures[READ_NAME], gain)
    levels_mv = {code: input_referred_mv(measures[level_name(code)], gain) for code in codes}
    return reset_mv, read_mv, levels_mv


def _finite(*values):
    if any(value is None or not math.isfinite(value) for value in values):
        raise LevelError("a level is missing or not finite")


def full_levels(levels_mv):
    """The 32 levels of a whole walk as a list, code k at index k."""
    missing = [code for code in range(CODES) if code not in levels_mv]
    if missing:
        raise LevelError(f"{len(levels_mv)} levels, codes missing: {missing}")
    levels = [levels_mv[code] for code in range(CODES)]
    _finite(*levels)
    return levels


def dac_steps(levels_mv):
    """Signed steps between successive codes, step k from code k to k + 1."""
    return [upper - lower for lower, upper in zip(levels_mv, levels_mv[1:])]


def span_figures(reset_mv, read_mv, levels_mv):
    """Offset before trim as a read at the reset code sees it, and the spans from the reset state.

    The spans and the mean step need only the two end codes.
    """
    for code in (0, CODES - 1):
        if code not in levels_mv:
            raise LevelError(f"level at code {code} is missing")
    bottom, top = levels_mv[0], levels_mv[CODES - 1]
    _finite(reset_mv, read_mv, bottom, top)
    return {
        "offset_before_mv": abs(read_mv),
        "amp_shift_mv": read_mv - reset_mv,
        "dac_down_mv": abs(bottom - reset_mv),
        "dac_up_mv": top - reset_mv,
        "dac_step_mean_mv": (top - bottom) / (CODES - 1),
    }


def step_figures(levels_mv):
    """Largest and smallest step, and the lower code of each, so the record shows where they lie."""
    steps = dac_steps(full_levels(levels_mv))
    largest, smallest = max(steps), min(steps)
    return {"dac_step_max_mv": largest, "dac_step_min_mv": smallest,
            "dac_step_max_from": steps.index(largest), "dac_step_min_from": steps.index(smallest)}


def trimmed_offset_mv(levels_mv, code):
    if not 0 <= code < len(levels_mv):
        raise LevelError(f"code {code} outside the staircase")
    level = levels_mv[code]
    if level is None or not math.isfinite(level):
        raise LevelError(f"level at code {code} is {level}")
    return abs(level)
