import sys
import math
import re
from pathlib import Path

import numpy as np
import pytest

from enna import staircase, trim_bench
from enna.staircase import LevelError
from enna.trim import search

CASES = Path(__file__).parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


def case_levels(text=None):
    measures = staircase.parse_measures(text or case_text("trim_levels.log"), staircase.measure_names())
    reset_mv, read_mv, walked_mv = staircase.staircase(measures)
    return reset_mv, read_mv, staircase.full_levels(walked_mv)


def dac_figures(reset_mv, levels_mv, read_mv=0.0):
    walked = dict(enumerate(levels_mv))
    figures = staircase.span_figures(reset_mv, read_mv, walked)
    figures.update(staircase.step_figures(walked))
    return figures


def linear_staircase(reset_mv, down_mv, steps_mv):
    levels = [reset_mv - down_mv]
    for step in steps_mv:
        levels.append(levels[-1] + step)
    return levels


# Known staircase
# trim_levels.log: reset state -3.2 mV, the reset code read with amp high at
# -2.65 mV, code 0 at 16.20 mV below the reset state, steps of 1.08 mV except
# 1.15 mV from code 5 to 6 and 1.01 mV from code 22 to 23. So code 31 sits
# 16.20 - 33.48 = 17.28 mV above the reset state, the mean step is 33.48/31 =
# 1.08 mV, and code 18 reads -19.40 + 17 * 1.08 + 1.15 = +0.11 mV, code 17 -0.97 mV.

def test_case_staircase_figures():
    reset_mv, read_mv, levels_mv = case_levels()
    figures = dac_figures(reset_mv, levels_mv, read_mv)

    assert reset_mv == pytest.approx(-3.2)
    assert read_mv == pytest.approx(-2.65)
    assert figures["offset_before_mv"] == pytest.approx(2.65)
    assert figures["amp_shift_mv"] == pytest.approx(0.55)
    assert figures["dac_step_mean_mv"] == pytest.approx(33.48 / 31)
    assert figures["dac_down_mv"] == pytest.approx(16.20)
    assert figures["dac_up_mv"] == pytest.approx(17.28)
    assert figures["dac_step_max_mv"] == pytest.approx(1.15)
    assert figures["dac_step_min_mv"] == pytest.approx(1.01)


def test_case_staircase_trims_to_code_18():
    _, _, levels_mv = case_levels()
    result = search(lambda code: levels_mv[code])

    assert result.code == 18
    assert staircase.trimmed_offset_mv(levels_mv, 18) == pytest.approx(0.11)
    assert staircase.trimmed_offset_mv(levels_mv, 17) == pytest.approx(0.97)


def test_output_shift_is_divided_by_the_cds_gain():
    assert staircase.input_referred_mv(0.008) == pytest.approx(2.0)
    assert staircase.input_referred_mv(-0.0128) == pytest.approx(-3.2)
    assert staircase.input_referred_mv(0.008, gain=1) == pytest.approx(8.0)
    assert staircase.input_referred_mv(0.008, gain=8) == pytest.approx(1.0)


def test_offset_before_trim_is_the_read_not_the_reset_state():
    # reset state and read in both orders, so a swap shows
    for reset_mv, read_mv in ((-0.4, 1.3), (1.3, -0.4)):
        figures = staircase.span_figures(reset_mv, read_mv, {0: -16.0, 31: 16.0})
        assert figures["offset_before_mv"] == pytest.approx(abs(read_mv))
        assert figures["dac_down_mv"] == pytest.approx(abs(-16.0 - reset_mv))
        assert figures["dac_up_mv"] == pytest.approx(16.0 - reset_mv)


def test_mean_step_from_the_end_codes_alone():
    figures = staircase.span_figures(0.0, 0.0, {0: -17.05, 31: 16.43})
    assert figures["dac_step_mean_mv"] == pytest.approx(33.48 / 31)


@pytest.mark.parametrize("missing", [0, 31])
def test_span_without_an_end_code_fails(missing):
    levels = {0: -16.0, 31: 16.0}
    del levels[missing]
    with pytest.raises(LevelError):
        staircase.span_figures(0.0, 0.0, levels)


def test_steps_run_from_each_code_to_the_next():
    assert staircase.dac_steps([0.0, 1.0, 3.0, 2.5]) == [1.0, 2.0, -0.5]


# Worst step in both orders

@pytest.mark.parametrize("large_at, small_at", [(2, 27), (27, 2)])
def test_largest_and_smallest_step_wherever_they_are(large_at, small_at):
    steps = [1.08] * 31
    steps[large_at] = 1.19
    steps[small_at] = 0.97
    figures = dac_figures(-1.0, linear_staircase(-1.0, 16.74, steps))

    assert figures["dac_step_max_mv"] == pytest.approx(1.19)
    assert figures["dac_step_min_mv"] == pytest.approx(0.97)
    assert (figures["dac_step_max_from"], figures["dac_step_min_from"]) == (large_at, small_at)


def test_negative_step_is_kept_signed():
    steps = [1.08] * 31
    steps[12] = -0.25
    figures = dac_figures(0.0, linear_staircase(0.0, 16.74, steps))

    assert figures["dac_step_min_mv"] == pytest.approx(-0.25)


def test_reversed_dac_gives_negative_up_span():
    steps = [-1.08] * 31
    figures = dac_figures(2.0, linear_staircase(2.0, -16.74, steps))

    assert figures["dac_down_mv"] == pytest.approx(16.74)
    assert figures["dac_up_mv"] == pytest.approx(-16.74)
    assert figures["dac_step_max_mv"] == pytest.approx(-1.08)


def test_spans_use_the_end_codes():
    # Distinct end steps, so code 1 or code 30 in place of an end gives another figure
    steps = [1.08] * 31
    steps[0] = 1.12
    steps[30] = 1.04
    figures = dac_figures(0.5, linear_staircase(0.5, 16.0, steps))

    assert figures["dac_down_mv"] == pytest.approx(16.0)
    assert figures["dac_up_mv"] == pytest.approx(-16.0 + 29 * 1.08 + 1.12 + 1.04)


# Missing or garbled levels

def replace_line(text, name, new_line):
    pattern = re.compile(rf"^{name}\s*=.*$", re.MULTILINE)
    assert pattern.search(text)
    return pattern.sub(new_line, text)


@pytest.mark.parametrize(
    "new_line",
    [
        "",
        "level_17            =  -3.88000e-0x",
        "level_17            =  nan",
        "level_17            =",
        "level_17            =  -3.880000e-03\nlevel_17            =  -3.880000e-03",
    ],
    ids=["missing", "garbled", "nan", "empty", "twice"],
)
def test_bad_level_line_fails(new_line):
    text = replace_line(case_text("trim_levels.log"), "level_17", new_line)
    with pytest.raises(LevelError):
        case_levels(text)


@pytest.mark.parametrize("name", ["level_reset", "level_read"])
def test_missing_reset_or_read_level_fails(name):
    text = replace_line(case_text("trim_levels.log"), name, "")
    with pytest.raises(LevelError):
        case_levels(text)


def test_aborted_run_fails_on_its_log():
    text = case_text("trim_failed.log")
    with pytest.raises(LevelError):
        staircase.check_log(text)
    with pytest.raises(LevelError, match="level_16"):
        staircase.parse_measures(text, staircase.measure_names())


def test_clean_log_passes_the_check():
    staircase.check_log(case_text("trim_levels.log"))


def test_short_walk_fails_the_step_figures():
    levels = {code: float(code) for code in range(31)}
    with pytest.raises(LevelError):
        staircase.step_figures(levels)


@pytest.mark.parametrize("bad", [math.nan, None, math.inf])
def test_non_finite_level_fails(bad):
    levels = [float(code) for code in range(32)]
    levels[9] = bad
    with pytest.raises(LevelError):
        staircase.step_figures(dict(enumerate(levels)))
    with pytest.raises(LevelError):
        staircase.trimmed_offset_mv(levels, 9)


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_the_staircase_fails(code):
    with pytest.raises(LevelError):
        staircase.trimmed_offset_mv([0.0] * 32, code)


# Deck timing

def level_value(token):
    if token == "{vdd}":
        return 1.0
    if token.startswith("{"):
        return float(re.fullmatch(r"\{([\d.]+)\*vdd\}", token).group(1))
    return float(token)


def pwl_points(source_line):
    body = re.search(r"PWL\((.*)\)", source_line).group(1).split()
    times = [float(token.rstrip("u")) for token in body[0::2]]
    levels = [level_value(token) for token in body[1::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    return times, levels


def deck_lines(gain=4, codes=trim_bench.FULL_WALK):
    """Deck lines with continuation lines joined to the line they continue."""
    text = trim_bench.deck_text("header.spice", "netlist.spice", "column.spice", "bench.spice",
                                "register.vvp", gain, codes)
    lines = []
    for line in text.splitlines():
        if line.startswith("+ "):
            lines[-1] += " " + line[2:]
        else:
            lines.append(line)
    return lines


def source(lines, name):
    matches = [line for line in lines if line.startswith(name + " ")]
    assert len(matches) == 1
    return matches[0]


def level_at(lines, name, time_us):
    times, levels = pwl_points(source(lines, name))
    return float(np.interp(time_us, times, levels))


def rising_edges(lines, name):
    """Times where the source crosses half of vdd upwards."""
    times, levels = pwl_points(source(lines, name))
    edges = []
    for start, end, before, after in zip(times, times[1:], levels, levels[1:]):
        if before < 0.5 <= after:
            edges.append(start + (0.5 - before) / (after - before) * (end - start))
    return edges


GAIN_CODES = {1: 0b00, 4: 0b01, 8: 0b10}


def register_loads(lines):
    """(time, gain code, trim code) of each load edge, from a register modelled on the deck's sources."""
    times, levels = pwl_points(source(lines, "Vreset"))
    reset_end_us = next(time for time, level in zip(times, levels) if level == 0.0)
    shift = 0
    loads = []
    for rise_us in rising_edges(lines, "Vsclk"):
        assert rise_us > reset_end_us
        data = round(level_at(lines, "Vsdi", rise_us))
        if round(level_at(lines, "Vload", rise_us)):
            loads.append((rise_us, shift >> 5, shift & 0b11111))
        else:
            shift = ((shift << 1) | data) & 0b1111111
    return loads


def held_code(loads, time_us):
    earlier = [code for load_us, _, code in loads if load_us < time_us]
    return earlier[-1] if earlier else 16


@pytest.mark.parametrize("gain", [1, 4, 8])
def test_each_read_sees_its_own_code_settled(gain):
    lines = deck_lines(gain)
    loads = register_loads(lines)
    for code in trim_bench.FULL_WALK:
        read_us = trim_bench.read_time_us(code, gain)
        assert held_code(loads, read_us) == code
        assert level_at(lines, "Vamp", read_us) == 1.0
        moved_us = trim_bench.load_us(code, gain)
        assert read_us - moved_us >= 0.75


# Gain 8's amplify loop has a time constant near 110 ns: 0.65 us of tracking leaves 0.3% of a step.
@pytest.mark.parametrize("gain", [1, 8])
def test_hold_tracks_each_code_long_enough_for_gain_8(gain):
    lines = deck_lines(gain)
    for code in trim_bench.FULL_WALK:
        start_us = trim_bench.code_start_us(code, gain)
        read_us = trim_bench.read_time_us(code, gain)
        closed = [time_us for time_us in np.arange(start_us, read_us, 0.005)
                  if level_at(lines, "Vhold", time_us) == 1.0]
        assert len(closed) * 0.005 >= 0.65
        # the jump from code 16 into code 0 is half the span and gets more
        if code == 0:
            assert len(closed) * 0.005 >= 1.8


@pytest.mark.parametrize("gain", [1, 4, 8])
def test_every_load_keeps_the_mode(gain):
    loads = register_loads(deck_lines(gain))
    assert {gain_code for _, gain_code, _ in loads} == {GAIN_CODES[gain]}
    assert [code for _, _, code in loads] == [16, *trim_bench.FULL_WALK]


def test_dac_moves_at_the_load_edge():
    lines = deck_lines()
    loads = register_loads(lines)

    assert loads[0][0] < trim_bench.reset_end_us(4)
    for code in range(32):
        load_us = trim_bench.load_us(code)
        assert held_code(loads, load_us - 0.001) == (code - 1 if code else 16)
        assert held_code(loads, load_us + 0.001) == code
        assert trim_bench.code_start_us(code) <= load_us < trim_bench.code_end_us(code)


def test_each_code_is_shifted_just_before_its_window():
    lines = deck_lines()
    edges = rising_edges(lines, "Vsclk")
    assert len(edges) == 33 * 8
    for code in range(32):
        start_us = trim_bench.code_start_us(code)
        window = [edge for edge in edges if start_us - 0.2 < edge <= start_us + 0.001]
        strobes = [round(level_at(lines, "Vload", edge)) for edge in window]
        assert strobes == [0, 0, 0, 0, 0, 0, 0, 1]


def test_data_settled_around_every_sclk_edge():
    lines = deck_lines()
    for edge in rising_edges(lines, "Vsclk"):
        for name in ("Vsdi", "Vload"):
            before, at, after = (level_at(lines, name, edge + offset) for offset in (-0.005, 0.0, 0.005))
            assert before == at == after


def test_register_model_reads_msb_first():
    # code 1 at gain 4: gain 01, then the code with its last bit high
    lines = deck_lines()
    edges = rising_edges(lines, "Vsclk")
    start_us = trim_bench.code_start_us(1)
    window = [edge for edge in edges if start_us - 0.2 < edge < start_us - 0.001]
    bits = [round(level_at(lines, "Vsdi", edge)) for edge in window]
    assert bits == [0, 1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("gain", [4, 1])
def test_every_read_is_a_held_level(gain):
    codes = trim_bench.FULL_WALK
    lines = deck_lines(gain, codes)
    reads = [(trim_bench.reset_end_us(gain), trim_bench.reset_read_time_us(gain)),
             (trim_bench.amp_rise_us(gain), trim_bench.read16_time_us(gain))]
    reads += [(trim_bench.code_start_us(code, gain, codes), trim_bench.read_time_us(code, gain, codes))
              for code in codes]
    for start_us, read_us in reads:
        assert level_at(lines, "Vhold", read_us) == 0.0
        assert level_at(lines, "Vhold", read_us - 0.05) == 0.0
        tracking = [start_us + 0.05 + 0.01 * step for step in range(25)]
        assert all(level_at(lines, "Vhold", time_us) == 1.0 for time_us in tracking)


def test_reset_read_after_rst_falls_and_before_amp_rises():
    lines = deck_lines()
    read_us = trim_bench.reset_read_time_us()

    assert level_at(lines, "Vrst", 0.5) == 1.0
    assert level_at(lines, "Vrst", read_us) == 0.0
    assert level_at(lines, "Vamp", read_us) == 0.0
    assert read_us - trim_bench.reset_end_us(4) >= 0.45


def test_reset_code_read_as_a_read_takes_it():
    # a read takes the hold node 2.65 us after rst falls, with amp high and code 16 held
    lines = deck_lines()
    loads = register_loads(lines)
    read_us = trim_bench.read16_time_us()

    assert held_code(loads, read_us) == 16
    assert level_at(lines, "Vamp", read_us) == 1.0
    assert 2.6 <= read_us - trim_bench.reset_end_us(4) <= 2.8


@pytest.mark.parametrize("gain", [1, 4, 8])
def test_a_new_mode_settles_before_the_first_judged_level(gain):
    lines = deck_lines(gain)
    mode_load_us = register_loads(lines)[0][0]
    assert level_at(lines, "Vrst", trim_bench.MODE_SETTLE_US) == 1.0
    assert trim_bench.reset_read_time_us(gain) - mode_load_us >= trim_bench.MODE_SETTLE_US


def test_deck_measures_and_saves():
    lines = deck_lines()
    text = "\n".join(lines)
    measures = re.findall(r"^meas tran (\w+) find shift at=([\d.]+)u$", text, re.MULTILINE)

    assert [name for name, _ in measures] == staircase.measure_names()
    assert float(measures[-1][1]) == pytest.approx(trim_bench.read_time_us(31))
    assert "set num_threads=1" in lines
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    assert saved[:5] == ["out", "vcm", "vdd", "g1", "g8"]
    assert saved[5:] == [f"u{unit}" for unit in range(31)]
    decoded = re.findall(r"^meas tran (decoded_\w+) find decoded at=([\d.]+)u$", text, re.MULTILINE)
    assert [name for name, _ in decoded] == trim_bench.decoded_names()
    assert [at for _, at in decoded] == [at for _, at in measures]
    assert [line for line in lines if line.startswith(".include")] == [
        '.include "header.spice"', '.include "netlist.spice"',
        '.include "column.spice"', '.include "bench.spice"',
    ]
    assert 'sim_args=["register.vvp"]' in text
    stop_us = float(re.search(r"^tran \S+ ([\d.]+)u$", text, re.MULTILINE).group(1))
    assert stop_us > trim_bench.read_time_us(31)


def test_register_lines_in_the_cosim_port_order():
    # d_cosim takes the top module's ports in order: sdo, u0 to u31, then the mode lines
    lines = deck_lines()
    bridge = source(lines, "Aregister_out")
    analog = re.findall(r"\[([^\]]*)\]", bridge)[1].split()
    assert analog == ["sdo"] + [f"u{unit}" for unit in range(32)] + ["g1", "g1_n", "g8", "g8_n"]
    ports = re.findall(r"output (\w+)", (Path(__file__).parent.parent / "benches" / "trim_logic_cosim.v").read_text())
    assert ports == analog


# Code seen by the DAC

def decoded_measures(**changes):
    measures = {trim_bench.decoded_name(None): 16.0, "decoded_read": 16.0, "mode_g1": 0.0, "mode_g8": 0.0}
    measures.update({trim_bench.decoded_name(code): float(code) for code in range(32)})
    measures.update(changes)
    return measures


def test_decoded_codes_pass_within_a_quarter_unit():
    trim_bench.check_decoded(decoded_measures(decoded_07=7.2, decoded_reset=15.8))


@pytest.mark.parametrize(
    "changes",
    [{"decoded_07": 8.0}, {"decoded_reset": 0.0}, {"decoded_31": 30.6}, {"decoded_16": 15.7},
     {"decoded_read": 15.0}, {"mode_g8": 1.0}, {"mode_g1": 0.5}],
    ids=["one-high", "reset-not-16", "last-low", "half-swing", "read-not-16", "wrong-mode", "undefined-mode"],
)
def test_wrong_decoded_code_fails(changes):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_decoded(decoded_measures(**changes))


def test_mode_lines_follow_the_gain():
    trim_bench.check_decoded(decoded_measures(mode_g8=1.0), gain=8)
    trim_bench.check_decoded(decoded_measures(mode_g1=1.0), gain=1)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_decoded(decoded_measures(), gain=8)


def test_missing_decoded_code_fails():
    measures = decoded_measures()
    del measures["decoded_12"]
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_decoded(measures)


def test_command_fails_when_the_register_misloads(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    text = replace_line(case_text("trim_levels.log"), "decoded_20", "decoded_20          =  2.400000e+01")
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: text)

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


# Command

def bench_environment(monkeypatch, tmp_path):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / trim_bench.COLUMN).write_text("* stand-in\n")
    (tmp_path / trim_bench.BENCH).write_text("* stand-in\n")
    (tmp_path / trim_bench.REGISTER_IMAGE).write_text("stand-in\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    return run_dir


def printed_figures(capsys):
    """The figures a successful run of the command prints, by name."""
    assert trim_bench.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_command_prints_figures(monkeypatch, tmp_path, capsys):
    run_dir = bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: case_text("trim_levels.log"))

    printed = printed_figures(capsys)

    assert float(printed["offset_before_mv"]) == pytest.approx(2.65)
    assert float(printed["dac_down_mv"]) == pytest.approx(16.2)
    assert float(printed["dac_step_mean_mv"]) == pytest.approx(1.08)
    assert float(printed["dac_up_mv"]) == pytest.approx(17.28)
    assert float(printed["dac_step_max_mv"]) == pytest.approx(1.15)
    assert float(printed["dac_step_min_mv"]) == pytest.approx(1.01)
    assert (printed["dac_step_max_from"], printed["dac_step_min_from"]) == ("5", "22")
    # 125 uV of averaged noise against 0.11 and 0.97 mV keeps code 18
    assert printed["code"] == "18"
    assert float(printed["offset_mv"]) == pytest.approx(0.11)
    assert (run_dir / trim_bench.SEARCH_NAME).is_file()


def test_command_fails_on_an_aborted_run(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)

    def aborted(directory, deck):
        text = case_text("trim_failed.log")
        staircase.check_log(text)
        return text

    monkeypatch.setattr(trim_bench, "run_ngspice", aborted)

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_command_fails_without_its_environment(monkeypatch, tmp_path, capsys, name):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


def test_command_fails_on_a_garbled_seed(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_SEED", "five")
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: case_text("trim_levels.log"))

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("empty", [True, False])
def test_nominal_run_uses_the_fixed_seed(monkeypatch, tmp_path, capsys, empty):
    run_dir = bench_environment(monkeypatch, tmp_path)
    if empty:
        monkeypatch.setenv("SIGNOFF_SEED", "")
    else:
        monkeypatch.delenv("SIGNOFF_SEED")
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: case_text("trim_levels.log"))

    assert trim_bench.main() == 0
    assert "code = 18" in capsys.readouterr().out.splitlines()
    assert f"seed {trim_bench.NOMINAL_SEED}" in (run_dir / trim_bench.SEARCH_NAME).read_text()


def test_command_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    # The stand-in includes define nothing, so ngspice meets an unknown subcircuit
    bench_environment(monkeypatch, tmp_path)

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


def test_other_mode_walks_every_code_at_its_gain(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_GAIN", "8")
    decks = []
    text = replace_line(case_text("trim_levels.log"), "mode_g8", "mode_g8             =  1.000000e+00")

    def run(directory, deck):
        decks.append(deck)
        return text

    monkeypatch.setattr(trim_bench, "run_ngspice", run)

    printed = printed_figures(capsys)
    # the same output levels referred through a gain of 8 in place of 4
    assert float(printed["dac_down_mv"]) == pytest.approx(8.1)
    assert float(printed["dac_up_mv"]) == pytest.approx(8.64)
    assert float(printed["dac_step_mean_mv"]) == pytest.approx(0.54)
    assert float(printed["offset_before_mv"]) == pytest.approx(1.325)
    assert float(printed["dac_step_max_mv"]) == pytest.approx(0.575)
    assert float(printed["dac_step_min_mv"]) == pytest.approx(0.505)
    assert all(staircase.level_name(code) in decks[0] for code in range(32))


def test_other_mode_with_the_gain_4_mode_lines_fails(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_GAIN", "1")
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: case_text("trim_levels.log"))

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", ["2", "four", "4.5"])
def test_garbled_mode_fails(monkeypatch, tmp_path, capsys, value):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_GAIN", value)
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: case_text("trim_levels.log"))

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


def test_missing_register_image_fails(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    (tmp_path / trim_bench.REGISTER_IMAGE).unlink()
    monkeypatch.setattr(trim_bench, "run_ngspice", lambda directory, deck: case_text("trim_levels.log"))

    assert trim_bench.main() != 0
    assert capsys.readouterr().out == ""


# Stalled runs

def test_stalled_run_is_stopped_and_run_again(monkeypatch, tmp_path, capsys):
    # a command that sleeps on its first run and writes the log on its second
    marker = tmp_path / "first"
    script = (f"import pathlib, time\nm = pathlib.Path({str(marker)!r})\n"
              "if not m.exists():\n    m.write_text('x')\n    time.sleep(30)\n"
              "pathlib.Path('trim.log').write_text('level_reset = 1\\n')\n")
    monkeypatch.setattr(trim_bench, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(trim_bench, "STALL_POLLS", 4)
    text = trim_bench.run_ngspice(tmp_path, "* deck\n", command=[sys.executable, "-c", script])
    assert text == "level_reset = 1\n"
    assert "run 1 of 3 stopped" in capsys.readouterr().err


def test_run_that_always_stalls_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trim_bench, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(trim_bench, "STALL_POLLS", 4)
    with pytest.raises(trim_bench.BenchError, match="stalled in all 2 runs"):
        trim_bench.run_ngspice(tmp_path, "* deck\n", command=[sys.executable, "-c", "import time; time.sleep(30)"],
                               attempts=2)


def test_busy_run_is_not_stopped(monkeypatch, tmp_path):
    # two seconds of work at 0.05 s polls would trip a watch that ignored CPU time
    script = ("import pathlib, time\nend = time.time() + 2\nwhile time.time() < end:\n    pass\n"
              "pathlib.Path('trim.log').write_text('done\\n')\n")
    monkeypatch.setattr(trim_bench, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(trim_bench, "STALL_POLLS", 4)
    assert trim_bench.run_ngspice(tmp_path, "* deck\n", command=[sys.executable, "-c", script]) == "done\n"


def test_failed_run_reports_its_output(monkeypatch, tmp_path):
    script = "import sys; print('no such model'); sys.exit(3)"
    with pytest.raises(trim_bench.BenchError, match="exited with 3: no such model"):
        trim_bench.run_ngspice(tmp_path, "* deck\n", command=[sys.executable, "-c", script])


def test_register_that_did_not_start_fails(tmp_path):
    script = ("import pathlib\npathlib.Path('trim.log').write_text("
              "'Instance: aregister   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\\n')\n")
    with pytest.raises(trim_bench.BenchError, match="co-simulation did not start"):
        trim_bench.run_ngspice(tmp_path, "* deck\n", command=[sys.executable, "-c", script])


def test_image_copied_into_the_run_folder(monkeypatch, tmp_path, capsys):
    run_dir = bench_environment(monkeypatch, tmp_path)
    decks = []

    def run(directory, deck):
        decks.append(deck)
        return case_text("trim_levels.log")

    monkeypatch.setattr(trim_bench, "run_ngspice", run)
    assert trim_bench.main() == 0
    assert (run_dir / trim_bench.LOCAL_IMAGE).read_text() == "stand-in\n"
    assert f'sim_args=["{trim_bench.LOCAL_IMAGE}"]' in decks[0]
