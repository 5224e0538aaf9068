import math
from collections import Counter

import numpy as np
import pytest

from enna.trim import FRAMES_PER_DECISION, TrimError, search

STEP_MV = 1.08


def linear_dac(offset_mv, step_mv=STEP_MV):
    """Offset after trim when the reset state sits half a step below code 16."""
    def read_frame(code):
        return offset_mv + step_mv * (code - 15.5)
    return read_frame


def counting(read_frame):
    counts = Counter()

    def wrapped(code):
        counts[code] += 1
        return read_frame(code)
    return wrapped, counts


def table(levels, below, above):
    """Reader with given levels at some codes and fixed levels either side."""
    lowest, highest = min(levels), max(levels)

    def read_frame(code):
        if code in levels:
            return levels[code]
        return below if code < lowest else above
    return read_frame


# Known offset
# 5.3 mV with 1.08 mV steps: code 10 reads 5.3 - 5.5 * 1.08 = -0.64 mV and
# code 11 reads 5.3 - 4.5 * 1.08 = +0.44 mV, so code 11 is nearer zero.

def test_known_offset_gives_its_code():
    read_frame, counts = counting(linear_dac(5.3))
    result = search(read_frame)

    assert result.code == 11
    assert result.offset_mv == pytest.approx(0.44, abs=1e-9)
    assert [decision.codes for decision in result.decisions] == [(16,), (8,), (12,), (10,), (11,), (10, 11)]
    assert [decision.code for decision in result.decisions] == [0, 8, 8, 10, 10, 11]
    assert counts == {16: 16, 8: 16, 12: 16, 10: 32, 11: 32}


def test_negative_offset_gives_code_above_centre():
    # -5.3 mV: code 20 reads -0.44 mV, code 21 reads +0.64 mV
    result = search(linear_dac(-5.3))

    assert result.code == 20
    assert result.offset_mv == pytest.approx(-0.44, abs=1e-9)
    assert [decision.code for decision in result.decisions] == [16, 16, 20, 20, 20, 20]


# Zero just past a code
# 2.72 mV puts code 13 at +0.02 mV and code 12 at -1.06 mV. The sign
# decisions stop on code 12, a full step away, and the bracket moves to 13.

def test_zero_just_above_a_code_moves_to_the_upper_code():
    result = search(linear_dac(2.72))

    assert result.decisions[-2].code == 12
    assert result.code == 13
    assert result.offset_mv == pytest.approx(0.02, abs=1e-9)


def test_zero_just_below_a_code_stays_on_the_lower_code():
    # 3.76 mV: code 12 at -0.02 mV, code 13 at +1.06 mV
    result = search(linear_dac(3.76))

    assert result.decisions[-2].code == 12
    assert result.code == 12
    assert result.offset_mv == pytest.approx(-0.02, abs=1e-9)


# Bracket decision, unequal readings in both orders

@pytest.mark.parametrize(
    "lower_mv, upper_mv, expected",
    [(-0.3, 0.7, 9), (-0.7, 0.3, 10), (-0.05, 1.2, 9), (-1.2, 0.05, 10)],
)
def test_bracket_keeps_the_smaller_magnitude(lower_mv, upper_mv, expected):
    result = search(table({9: lower_mv, 10: upper_mv}, below=-5.0, above=5.0))

    assert result.decisions[-1].codes == (9, 10)
    assert result.decisions[-1].means_mv == pytest.approx((lower_mv, upper_mv))
    assert result.code == expected


# Ends of the range

def test_offset_beyond_the_lower_end_gives_code_0():
    # 20 mV is above what code 0 removes (15.5 steps), so every code reads positive
    read_frame, counts = counting(linear_dac(20.0))
    result = search(read_frame)

    assert result.code == 0
    assert result.decisions[-1].codes == (0, 1)
    assert result.offset_mv == pytest.approx(20.0 - 15.5 * STEP_MV)
    assert counts[0] == FRAMES_PER_DECISION


def test_offset_beyond_the_upper_end_gives_code_31():
    read_frame, counts = counting(linear_dac(-20.0))
    result = search(read_frame)

    assert result.code == 31
    assert result.decisions[-1].codes == (31,)
    assert result.offset_mv == pytest.approx(-20.0 + 15.5 * STEP_MV)
    assert sum(counts.values()) == 6 * FRAMES_PER_DECISION


def test_zero_between_codes_0_and_1():
    # Zero between codes 0 and 1, nearer code 0
    result = search(table({0: -0.2, 1: 0.9}, below=-5.0, above=5.0))

    assert result.decisions[-1].codes == (0, 1)
    assert result.code == 0


# Noise
# 500 uV rms a frame averages to 125 uV a decision.

def noisy_dac(offset_mv, generator, rms_mv=0.5):
    clean = linear_dac(offset_mv)

    def read_frame(code):
        return clean(code) + generator.normal(0.0, rms_mv)
    return read_frame


def test_noisy_frames_known_offset():
    # 5.0 mV: code 10 at -0.94 mV and code 11 at +0.14 mV, far apart against 125 uV
    result = search(noisy_dac(5.0, np.random.default_rng(1)))

    assert result.code == 11
    assert result.offset_mv == pytest.approx(0.14, abs=0.5)


def test_noisy_frames_over_the_span():
    generator = np.random.default_rng(7)
    clean = linear_dac(0.0)
    residuals = []
    for offset_mv in np.linspace(-15.0, 15.0, 121):
        result = search(noisy_dac(offset_mv, generator))
        residuals.append(abs(offset_mv + clean(result.code)))

    ideal = STEP_MV / 2
    assert max(residuals) < 1.0
    assert sum(residual <= ideal + 1e-9 for residual in residuals) >= 0.9 * len(residuals)


def test_same_seed_same_result():
    first = search(noisy_dac(-7.7, np.random.default_rng(3)))
    second = search(noisy_dac(-7.7, np.random.default_rng(3)))

    assert first == second


# Missing or bad readings

def failing_read(code):
    raise OSError("no frame")


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "0.4 mV"])
def test_bad_reading_fails(bad):
    clean = linear_dac(5.3)
    calls = Counter()

    def read_frame(code):
        calls[code] += 1
        # Spoil only the last frame of the bracket decision at code 11
        if code == 11 and calls[code] == 2 * FRAMES_PER_DECISION:
            return bad
        return clean(code)

    with pytest.raises(TrimError):
        search(read_frame)


def test_read_error_fails():
    with pytest.raises(TrimError):
        search(failing_read)
