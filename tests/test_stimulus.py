from pathlib import Path

import numpy as np
import pytest

from enna import stimulus

ROOT = Path(__file__).resolve().parent.parent


def level_at(points, time_us):
    times, levels = zip(*points)
    return float(np.interp(time_us, times, levels))


@pytest.mark.parametrize("code, bits", [(16, [1, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1]), (30, [1, 1, 1, 1, 0])])
def test_serial_load_shifts_msb_first_then_loads(code, bits):
    rises, sdi, load = stimulus.serial_load(code, 1.0, 0.02)
    sdi_points = stimulus.step_pwl(sdi, 0)
    load_points = stimulus.step_pwl(load, 0)

    assert rises == pytest.approx([1.0, 1.02, 1.04, 1.06, 1.08, 1.10])
    assert [round(level_at(sdi_points, rise)) for rise in rises[:5]] == bits
    assert [round(level_at(load_points, rise)) for rise in rises] == [0, 0, 0, 0, 0, 1]
    assert level_at(load_points, 1.12) == 0.0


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
