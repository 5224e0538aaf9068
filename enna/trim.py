"""Offset trim search over the 5-bit trim DAC."""

import math
from dataclasses import dataclass

BITS = 5
TOP_CODE = (1 << BITS) - 1
FRAMES_PER_DECISION = 16


class TrimError(RuntimeError):
    """A frame was missing, not a number, or its read failed."""


@dataclass(frozen=True)
class Decision:
    codes: tuple[int, ...]
    means_mv: tuple[float, ...]
    code: int


@dataclass(frozen=True)
class TrimResult:
    code: int
    offset_mv: float
    decisions: tuple[Decision, ...]


def average_offset(read_frame, code, frames=FRAMES_PER_DECISION):
    """Mean input-referred offset in mV over `frames` frames read at `code`."""
    total = 0.0
    for _ in range(frames):
        try:
            reading = read_frame(code)
        except Exception as error:
            raise TrimError(f"frame at code {code} could not be read: {error}") from error
        if reading is None:
            raise TrimError(f"frame at code {code} is missing")
        try:
            value = float(reading)
        except (TypeError, ValueError) as error:
            raise TrimError(f"frame at code {code} is not a number: {reading!r}") from error
        if not math.isfinite(value):
            raise TrimError(f"frame at code {code} is {value}")
        total += value
    return total / frames


def search(read_frame, frames=FRAMES_PER_DECISION):
    """Find the trim code whose offset is nearest zero.

    `read_frame(code)` returns one shorted-input frame at that code, as an
    input-referred offset in mV. A higher code raises the output.
    """
    decisions = []

    # Bit decisions, MSB first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        mean = average_offset(read_frame, trial, frames)
        if mean < 0:
            code = trial
        decisions.append(Decision((trial,), (mean,), code))

    # Bracket decision
    # Sign decisions alone can stop almost a whole step below zero, so we also
    # average the code above and keep the smaller magnitude. The top code has
    # no code above it.
    candidates = (code, code + 1) if code < TOP_CODE else (code,)
    means = tuple(average_offset(read_frame, candidate, frames) for candidate in candidates)
    best = min(range(len(candidates)), key=lambda index: abs(means[index]))
    decisions.append(Decision(candidates, means, candidates[best]))

    return TrimResult(candidates[best], means[best], tuple(decisions))
