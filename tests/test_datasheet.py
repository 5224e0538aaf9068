"""Datasheet figures from bench logs, on inputs with known answers."""

import math

import numpy as np
import pytest

from enna.datasheet import (
    DatasheetError,
    band_rms,
    figure,
    figure_values,
    inl_rows,
    staircase_levels,
    thermal_voltage,
)


def log_grid(low, high, per_decade=20):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * per_decade) + 1)


# printed figures

def test_figure_reads_one_value():
    text = "sn_v = 0.5006\nreset_uv = 198.935\ninput_uv =  252.794\n"
    assert figure(text, "reset_uv") == pytest.approx(198.935)
    assert figure(text, "input_uv") == pytest.approx(252.794)


def test_figure_keeps_every_repeat_in_order():
    text = "ugf_hz = 1.79e+06\npm_open_deg = 94.3\nugf_hz = 1.77e+06\n"
    assert figure_values(text, "ugf_hz") == [1.79e6, 1.77e6]
    with pytest.raises(DatasheetError):
        figure(text, "ugf_hz")


@pytest.mark.parametrize("text", ["gain_db = 77.0\n", "pm_deg = nan\n", "pm_deg = 7o.2\n", ""])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(DatasheetError):
        figure(text, "pm_deg")


def test_thermal_voltage_at_27_and_85_c():
    assert thermal_voltage(27) == pytest.approx(25.87e-3, rel=1e-3)
    assert thermal_voltage(85) / thermal_voltage(-20) == pytest.approx(358.15 / 253.15)


# noise spectra

def test_white_spectrum_integrates_to_density_times_root_bandwidth():
    frequency = log_grid(1e3, 1e9)
    density = np.full(frequency.size, 10e-9)
    assert band_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-6)


def test_flicker_spectrum_and_a_band_inside_the_grid():
    # 1/f power: K ln(f2/f1) over any band, so 1 kHz to 100 kHz holds two decades' worth
    frequency = log_grid(1e3, 1e9, per_decade=7)
    density = np.sqrt(1e-12 / frequency)
    assert band_rms(frequency, density, 1e3, 1e5) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-6)
    assert band_rms(frequency, density, 2e3, 3e4) == pytest.approx(math.sqrt(1e-12 * math.log(15)), rel=1e-6)


def test_single_pole_spectrum_gives_kt_over_c():
    # a resistor into a capacitor: 4kTR through one pole integrates to kT/C
    resistance, capacitance, temperature = 10e3, 1e-12, 300.0
    frequency = log_grid(1e-1, 1e13, per_decade=200)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * 1.380649e-23 * temperature * resistance / (1 + (frequency / pole) ** 2))
    expected = math.sqrt(1.380649e-23 * temperature / capacitance)
    assert band_rms(frequency, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize(
    "frequency, density",
    [
        ([1e3, 1e4, 1e5], [1e-9, 1e-9]),
        ([1e3], [1e-9]),
        ([1e3, 1e5, 1e4], [1e-9, 1e-9, 1e-9]),
        ([1e3, 1e4, 1e5], [1e-9, float("nan"), 1e-9]),
        ([0.0, 1e4, 1e5], [1e-9, 1e-9, 1e-9]),
    ],
)
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(DatasheetError):
        band_rms(frequency, density)


def test_band_outside_the_spectrum_fails():
    frequency = log_grid(1e3, 1e6)
    with pytest.raises(DatasheetError):
        band_rms(frequency, np.ones(frequency.size), 1e2, 1e4)
    with pytest.raises(DatasheetError):
        band_rms(frequency, np.ones(frequency.size), 1e5, 1e4)


# linearity ramp

INL_LOG = """\
row 0 swing 0.0 mV deviation 0.0 mV
row 1 swing 25.1 mV deviation 0.05 mV
row 2 swing 50.2 mV deviation -0.16 mV
row 3 swing 100.4 mV deviation 0.0 mV
inl_pct = 0.02
"""


def test_inl_rows_keep_order_and_sign():
    swing, deviation = inl_rows(INL_LOG)
    assert list(swing) == [0.0, 25.1, 50.2, 100.4]
    assert list(deviation) == [0.0, 0.05, -0.16, 0.0]
    assert 100 * np.max(np.abs(deviation)) / 800 == pytest.approx(0.02)


@pytest.mark.parametrize(
    "text",
    [
        INL_LOG.replace("row 2 swing", "row 5 swing"),
        INL_LOG.replace("deviation -0.16", "deviation -O.16"),
        INL_LOG.replace("swing 50.2", "swing 20.2"),
        "row 0 swing 0.0 mV deviation 0.0 mV\n",
    ],
)
def test_inl_rows_missing_or_garbled_fail(text):
    with pytest.raises(DatasheetError):
        inl_rows(text)


# trim staircase

def staircase_text(levels, reset=-0.33, drop=None):
    lines = ["frame noise 0.5 mV rms, seed 1", f"reset state {reset:+.4f} mV"]
    lines += [f"code {code:2d} {level:+.4f} mV" for code, level in enumerate(levels) if code != drop]
    lines.append("chosen code 16, searched offset +0.4778 mV")
    return "\n".join(lines) + "\n"


def test_staircase_levels_in_code_order():
    levels = [1.1 * (code - 15.5) for code in range(32)]
    reset, found = staircase_levels(staircase_text(levels))
    assert reset == pytest.approx(-0.33)
    assert found[0] == pytest.approx(-17.05, abs=1e-4)
    assert found[31] == pytest.approx(17.05, abs=1e-4)
    assert np.diff(found) == pytest.approx(np.full(31, 1.1), abs=1e-3)


def test_staircase_missing_code_fails():
    levels = [1.1 * (code - 15.5) for code in range(32)]
    with pytest.raises(DatasheetError):
        staircase_levels(staircase_text(levels, drop=7))
    with pytest.raises(DatasheetError):
        staircase_levels(staircase_text(levels).replace("reset state", "reset"))
