import re
from pathlib import Path

import numpy as np
import pytest

from enna import stimulus

ROOT = Path(__file__).resolve().parent.parent


def level_at(points, time_us):
    times, levels = zip(*points)
    return float(np.interp(time_us, times, levels))


@pytest.mark.parametrize("code, gain, bits", [
    (16, 4, [0, 1, 1, 0, 0, 0, 0]),
    (5, 1, [0, 0, 0, 0, 1, 0, 1]),
    (30, 8, [1, 0, 1, 1, 1, 1, 0]),
])
def test_serial_load_shifts_gain_then_code_msb_first(code, gain, bits):
    rises, sdi, load = stimulus.serial_load(code, 1.0, 0.02, gain=gain)
    sdi_points = stimulus.step_pwl(sdi, 0)
    load_points = stimulus.step_pwl(load, 0)

    assert rises == pytest.approx([1.0 + 0.02 * edge for edge in range(8)])
    assert [round(level_at(sdi_points, rise)) for rise in rises[:7]] == bits
    assert [round(level_at(load_points, rise)) for rise in rises] == [0] * 7 + [1]
    assert level_at(load_points, 1.16) == 0.0


def test_old_call_form_loads_gain_4():
    assert stimulus.serial_load(9, 0.5) == stimulus.serial_load(9, 0.5, stimulus.SCLK_PERIOD_US, gain=4)
    assert stimulus.register_bits(9) == [0, 1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("code, gain", [(32, 4), (-1, 4), (16, 2), (16, 0), (16, "mode"), (16, None)])
def test_serial_load_refuses_what_the_register_cannot_hold(code, gain):
    with pytest.raises(ValueError):
        stimulus.serial_load(code, 1.0, gain=gain)


def test_deck_gain_bits_are_parameter_expressions():
    bits = stimulus.register_bits(16, stimulus.DECK_GAIN)
    assert bits == ["gain == 8", "gain == 4", 1, 0, 0, 0, 0]
    assert stimulus.level_text(bits[0]) == "{vdd*(gain == 8)}"


def test_clock_edges_are_paced():
    points = stimulus.clock_pwl([0.5], 0.01)
    times = [time for time, _ in points]

    assert times == sorted(times)
    assert level_at(points, 0.5001) == 1.0
    assert level_at(points, 0.505) == 1.0
    assert level_at(points, 0.5101) == 0.0
    for start in (0.5, 0.51):
        inside = [time for time in times if start <= time <= start + 0.0012 + 1e-9]
        assert len(inside) == 13
        assert max(np.diff(inside)) <= 0.0001 + 1e-9


def test_committed_code16_is_the_generated_one():
    assert (ROOT / "benches" / "code16.spice").read_text() == stimulus.code16_text()


def test_code16_loads_16_before_amp_rises():
    rises, sdi, load = stimulus.serial_load(16, stimulus.CODE16_FIRST_RISE_US, stimulus.CODE16_PERIOD_US)
    assert rises[0] > stimulus.CODE16_RESET_END_US
    assert rises[-1] + stimulus.CODE16_PERIOD_US < 1.0


def deck_gain_levels(text, gain):
    """sdi at each sclk rise of code16.spice with the parameter gain set, read from its PWL."""
    line = next(line for line in text.replace("\n+ ", " ").splitlines() if line.startswith("Vsdi "))
    fields = re.findall(r"([0-9.e+-]+)u (\{[^}]*\}|[^\s)]+)", line[line.index("PWL(") + 4:])
    points = []
    for time, level in fields:
        value = eval(level.strip("{}"), {}, {"vdd": 1.0, "gain": gain})
        points.append((float(time), float(value)))
    return points


@pytest.mark.parametrize("gain, bits", [(1, [0, 0]), (4, [0, 1]), (8, [1, 0])])
def test_code16_shifts_the_deck_gain_ahead_of_code_16(gain, bits):
    text = stimulus.code16_text()
    rises, _, _ = stimulus.serial_load(16, stimulus.CODE16_FIRST_RISE_US, stimulus.CODE16_PERIOD_US)
    points = deck_gain_levels(text, gain)
    assert [round(level_at(points, rise)) for rise in rises[:7]] == bits + [1, 0, 0, 0, 0]


def test_code16_stops_on_a_gain_that_is_no_mode():
    text = stimulus.code16_text()
    check = next(line for line in text.splitlines() if line.startswith("Vgain_check "))
    expression = check.split(None, 3)[3].strip("{}")
    for gain in (1, 4, 8, 8.0):
        assert eval(expression, {}, {"gain": gain}) == 1
    for gain in (0, 2, 5):
        with pytest.raises(ZeroDivisionError):
            eval(expression, {}, {"gain": gain})
