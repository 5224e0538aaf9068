"""Figures for the datasheet's tables and plots, read from bench logs."""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = 32

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
_INL_ROW = re.compile(r"^row (\d+) swing (\S+) mV deviation (\S+) mV\s*$", re.MULTILINE)
_CODE_LEVEL = re.compile(r"^code\s+(\d+)\s+(\S+) mV\s*$", re.MULTILINE)
_RESET_LEVEL = re.compile(r"^reset state\s+(\S+) mV\s*$", re.MULTILINE)


class DatasheetError(ValueError):
    """A figure was missing, repeated, garbled or outside what the table can use."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is {value}")
    return value


def figure_values(text, name):
    """Every value printed as `name = value`, in order."""
    return [_number(value, name) for found, value in _FIGURE.findall(text) if found.lower() == name.lower()]


def figure(text, name):
    """The one value printed as `name = value`."""
    values = figure_values(text, name)
    if len(values) != 1:
        raise DatasheetError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def band_rms(frequency, density, low=None, high=None):
    """RMS of a one-sided spectral density (per root hertz) between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise DatasheetError("spectrum needs two or more points and one density a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise DatasheetError("spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DatasheetError("spectrum frequencies must be positive and rising")

    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise DatasheetError(f"band {low:g} to {high:g} Hz lies outside the spectrum")

    # integrate the power piecewise in log frequency, exact for a power law between points
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density ** 2, 1e-300)))
    total = 0.0
    for f0, f1, p0, p1 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        slope = (p1 - p0) / math.log(f1 / f0)
        s0 = math.exp(p0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 * ((f1 / f0) ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def inl_rows(text):
    """Column swing and deviation from the end-point line, in mV, of each row of the inl deck."""
    rows = [(int(index), _number(swing, "swing"), _number(deviation, "deviation"))
            for index, swing, deviation in _INL_ROW.findall(text)]
    if len(rows) < 3:
        raise DatasheetError(f"{len(rows)} inl rows, expected the whole ramp")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise DatasheetError("inl rows are not numbered 0, 1, 2 and so on")
    swing = np.array([row[1] for row in rows])
    deviation = np.array([row[2] for row in rows])
    if np.any(np.diff(swing) <= 0):
        raise DatasheetError("inl swing does not rise from row to row")
    return swing, deviation


def staircase_levels(text):
    """Reset-state level and the 32 code levels, input-referred mV, from trim_search.txt."""
    reset = _RESET_LEVEL.findall(text)
    if len(reset) != 1:
        raise DatasheetError("the reset-state level is missing or repeated")
    levels = {}
    for code, value in _CODE_LEVEL.findall(text):
        code = int(code)
        if code in levels:
            raise DatasheetError(f"code {code} appears twice")
        levels[code] = _number(value, f"code {code}")
    missing = [code for code in range(CODES) if code not in levels]
    if missing or len(levels) != CODES:
        raise DatasheetError(f"codes missing from the staircase: {missing}")
    return _number(reset[0], "reset state"), np.array([levels[code] for code in range(CODES)])
