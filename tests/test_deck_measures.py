"""The figure arithmetic of the read, inl and settle decks, on signals with known answers."""

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
ROW_US = 4.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def fragment(name):
    return (BENCHES / name).read_text()


def pwl(points):
    return "pwl(" + " ".join(f"{time_us:.4f}u {volts:.6f}" for time_us, volts in points) + ")"


def read_sources(rows, vcm=0.5):
    """Column and hold node for rows of (Vrst, Vsig, tracked output, held output)."""
    col, out = [], []
    for index, (reset, signal, tracked, held) in enumerate(rows):
        start = ROW_US * index
        col += [(start, reset), (start + 1.1, reset), (start + 1.4, signal), (start + 3.98, signal)]
        out += [(start + 0.01, vcm), (start + 3.0, tracked), (start + 3.6, tracked),
                (start + 3.61, held), (start + 3.98, held)]
    return [f"Vcol col 0 {pwl(col)}", f"Vout out 0 {pwl(out)}", f"Vvcm vcm 0 {vcm}"]


def settle_sources(levels):
    """Hold node for rows of (level 3.0 us into the row, level at hold's fall)."""
    out = []
    for index, (checked, final) in enumerate(levels):
        start = ROW_US * index
        out += [(start + 2.0, out[-1][1] if out else final), (start + 2.01, checked),
                (start + 3.0, checked), (start + 3.5, final), (start + 3.98, final)]
    return [f"Vout out 0 {pwl(out)}"]


def run_deck(tmp_path, sources, stop_us, setup, fragments, finish=()):
    control = [".control", f"tran 10n {stop_us}u", *setup] + [fragment(name) for name in fragments] + list(finish)
    deck = "\n".join(["known-answer deck", *sources, *control, ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = completed.stdout + completed.stderr
    return {name: float(value) for name, value in FIGURE.findall(text)}, text


def read_figures(tmp_path, rows, nreads=None):
    nreads = len(rows) if nreads is None else nreads
    return run_deck(tmp_path, read_sources(rows), ROW_US * len(rows), [f"let nreads = {nreads}", "let first_row = 0", "let cds_gain = 4"],
                    ["read_measure.spice", "read_error.spice"])


# row 0: 0.25 mV of offset and pedestal; row 1: 200 mV read 4 mV short at the output and a
# 6 mV pedestal, so 1.0 mV of error and 1.5 mV of pedestal, input-referred
SMALL_ROW = (1.6, 1.6, 0.502, 0.501)
LARGE_ROW = (1.6, 1.4, 1.290, 1.296)


@pytest.mark.parametrize("rows", [[SMALL_ROW, LARGE_ROW], [LARGE_ROW, SMALL_ROW]])
def test_read_error_and_pedestal_take_the_worst_row(tmp_path, rows):
    figures, _ = read_figures(tmp_path, rows)
    assert figures["error_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["pedestal_mv"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("rows", [[SMALL_ROW, LARGE_ROW], [LARGE_ROW, SMALL_ROW]])
def test_read_swing_is_the_largest_row(tmp_path, rows):
    figures, _ = read_figures(tmp_path, rows)
    assert figures["swing_max_mv"] == pytest.approx(200.0, abs=0.02)


def test_read_error_is_zero_for_an_exact_gain_of_four(tmp_path):
    figures, _ = read_figures(tmp_path, [(1.6, 1.55, 0.70, 0.70), (1.5, 1.35, 1.10, 1.10)])
    assert figures["error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["pedestal_mv"] == pytest.approx(0.0, abs=0.01)


def test_read_with_a_missing_row_gives_no_figure(tmp_path):
    figures, text = read_figures(tmp_path, [SMALL_ROW, LARGE_ROW], nreads=3)
    assert "error_mv" not in figures
    assert "pedestal_mv" not in figures
    assert "swing_max_mv" not in figures
    assert "a level of row 2 is missing" in text


def test_read_without_the_hold_node_gives_no_figure(tmp_path):
    sources = [line for line in read_sources([SMALL_ROW, LARGE_ROW]) if not line.startswith("Vout")]
    sources.append("Vother other 0 0.5")
    figures, text = run_deck(tmp_path, sources, 8.0, ["let nreads = 2", "let first_row = 0", "let cds_gain = 4"],
                             ["read_measure.spice", "read_error.spice"])
    assert "error_mv" not in figures
    assert "is missing" in text


def inl_rows(outputs):
    return [(1.6, 1.6 - swing, 0.5 + output, 0.5 + output) for swing, output in outputs]


@pytest.mark.parametrize("middle", [(0.0008, -0.0002), (-0.0002, 0.0008), (-0.0008, 0.0002)])
def test_inl_is_the_largest_deviation_from_the_end_point_line(tmp_path, middle):
    # gain 4.02 between the ends, so the line is not the ideal one
    outputs = [(0.0, 0.0), (0.05, 4.02 * 0.05 + middle[0]), (0.15, 4.02 * 0.15 + middle[1]), (0.2, 4.02 * 0.2)]
    figures, _ = run_deck(tmp_path, read_sources(inl_rows(outputs)), ROW_US * 4, ["let nreads = 4", "let first_row = 0", "let output_span = 0.8"],
                          ["read_measure.spice", "inl_fit.spice"])
    assert figures["gain"] == pytest.approx(4.02, abs=1e-3)
    assert figures["inl_pct"] == pytest.approx(0.1, abs=0.002)


def test_inl_with_a_missing_row_gives_no_figure(tmp_path):
    outputs = [(0.0, 0.0), (0.1, 0.4), (0.2, 0.8)]
    figures, text = run_deck(tmp_path, read_sources(inl_rows(outputs)), ROW_US * 3, ["let nreads = 4", "let first_row = 0", "let output_span = 0.8"],
                             ["read_measure.spice", "inl_fit.spice"])
    assert "inl_pct" not in figures
    assert "a level of row 3 is missing" in text


# row 1 rises by 0.8 V and is 0.8 mV short at 3.0 us (0.1%); row 2 falls by 0.8 V and is
# 0.4 mV short (0.05%)
SLOW_RISE = [(0.5, 0.5), (1.2992, 1.3), (0.5004, 0.5)]
SLOW_FALL = [(0.5, 0.5), (1.2996, 1.3), (0.5008, 0.5)]


@pytest.mark.parametrize("levels", [SLOW_RISE, SLOW_FALL])
def test_settling_takes_the_worse_step(tmp_path, levels):
    figures, _ = run_deck(tmp_path, settle_sources(levels), ROW_US * 3, ["let nrows = 3", "let first_row = 0"], ["settle_error.spice"])
    assert figures["error_pct"] == pytest.approx(0.1, abs=0.002)


# settled rows whose rise and fall differ by 10 mV, the smaller one first and then second
@pytest.mark.parametrize("levels", [[(0.5, 0.5), (1.3, 1.3), (0.49, 0.49)], [(0.5, 0.5), (1.31, 1.31), (0.51, 0.51)]])
def test_settle_step_is_the_smaller_step(tmp_path, levels):
    figures, _ = run_deck(tmp_path, settle_sources(levels), ROW_US * 3, ["let nrows = 3", "let first_row = 0"], ["settle_error.spice"])
    assert figures["step_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_settling_with_a_missing_row_gives_no_figure(tmp_path):
    figures, text = run_deck(tmp_path, settle_sources(SLOW_RISE), ROW_US * 2, ["let nrows = 3", "let first_row = 0"], ["settle_error.spice"])
    assert "error_pct" not in figures
    assert "step_v" not in figures
    assert "a level of row 2 is missing" in text


def calibration_sources(rows):
    """Column and ptx for trial rows of (reset level, column swing, ptx step)."""
    col, ptx = [], []
    for index, (reset, swing, step) in enumerate(rows):
        start = ROW_US * index
        col += [(start, reset), (start + 1.1, reset), (start + 1.4, reset - swing), (start + 3.98, reset - swing)]
        ptx += [(start, 0.0), (start + 1.1, 0.0), (start + 1.4, -step), (start + 3.98, -step)]
    return [f"Vcol col 0 {pwl(col)}", f"Vptx ptx 0 {pwl(ptx)}"]


CALIBRATION_REPORT = ["if calibration_ok > 0", "let first = ptx_step[0]", "let second = ptx_step[1]",
                      'echo "first = $&first"', 'echo "second = $&second"', "end"]


def calibrate(tmp_path, rows, ncal=None):
    ncal = len(rows) if ncal is None else ncal
    return run_deck(tmp_path, calibration_sources(rows), ROW_US * len(rows),
                    [f"let ncal = {ncal}", "let swing_target = 0.202"], ["swing_calibration.spice"], CALIBRATION_REPORT)


# 180 mV on the column for 0.3 V at ptx needs 0.33667 V for 202 mV, and 240 mV needs 0.2525 V
LOW_GAIN = (1.7, 0.18, 0.3)
HIGH_GAIN = (1.4, 0.24, 0.3)


def test_calibration_scales_the_trial_step(tmp_path):
    figures, _ = calibrate(tmp_path, [LOW_GAIN, HIGH_GAIN])
    assert figures["first"] == pytest.approx(0.33667, abs=1e-4)
    assert figures["second"] == pytest.approx(0.2525, abs=1e-4)


def test_calibration_keeps_each_row_its_own_step(tmp_path):
    figures, _ = calibrate(tmp_path, [HIGH_GAIN, LOW_GAIN])
    assert figures["first"] == pytest.approx(0.2525, abs=1e-4)
    assert figures["second"] == pytest.approx(0.33667, abs=1e-4)


def test_calibration_with_a_missing_row_fails(tmp_path):
    figures, text = calibrate(tmp_path, [LOW_GAIN], ncal=2)
    assert "first" not in figures
    assert "a level of row 1 is missing" in text


# a column that rises, a swing three times the target, and a ptx that rises
@pytest.mark.parametrize("row", [(1.5, -0.18, 0.3), (1.7, 0.606, 0.3), (1.7, 0.18, -0.3)])
def test_calibration_out_of_range_fails(tmp_path, row):
    figures, text = calibrate(tmp_path, [LOW_GAIN, row])
    assert "first" not in figures
    assert "row 1 swing" in text and "is out of range" in text


# Modes and later rows

def test_read_error_at_another_gain_and_a_later_first_row(tmp_path):
    # two idle rows, then reads at a gain of 8: 100 mV read 1.6 mV short at the output is 0.2 mV
    idle = (1.6, 1.6, 0.5, 0.5)
    rows = [idle, idle, (1.6, 1.6, 0.5008, 0.5008), (1.6, 1.5, 1.2984, 1.2984)]
    figures, _ = run_deck(tmp_path, read_sources(rows), ROW_US * 4,
                          ["let nreads = 2", "let first_row = 2", "let cds_gain = 8"],
                          ["read_measure.spice", "read_error.spice"])
    assert figures["error_mv"] == pytest.approx(0.2, abs=0.005)
    assert figures["swing_max_mv"] == pytest.approx(100.0, abs=0.02)


def test_read_error_at_gain_1_is_not_divided_by_4(tmp_path):
    rows = [(1.7, 1.7, 0.5, 0.5), (1.7, 1.3, 0.898, 0.898)]
    figures, _ = run_deck(tmp_path, read_sources(rows), ROW_US * 2,
                          ["let nreads = 2", "let first_row = 0", "let cds_gain = 1"],
                          ["read_measure.spice", "read_error.spice"])
    assert figures["error_mv"] == pytest.approx(2.0, abs=0.01)


def test_inl_against_the_mode_span(tmp_path):
    # 0.4 mV off the line over a 0.4 V span is 0.1%, where the 0.8 V span would give 0.05%
    outputs = [(0.0, 0.0), (0.2, 0.2004), (0.4, 0.4)]
    figures, _ = run_deck(tmp_path, read_sources(inl_rows(outputs)), ROW_US * 3,
                          ["let nreads = 3", "let first_row = 0", "let output_span = 0.4"],
                          ["read_measure.spice", "inl_fit.spice"])
    assert figures["inl_pct"] == pytest.approx(0.1, abs=0.002)


def test_settling_counted_from_a_later_row(tmp_path):
    # rows 0 and 1 idle at 0.5 V with an unsettled rise that must not be judged
    levels = [(0.5, 0.5), (0.6, 0.5), (0.5, 0.5), (1.2992, 1.3)]
    figures, _ = run_deck(tmp_path, settle_sources(levels), ROW_US * 4, ["let nrows = 2", "let first_row = 2"],
                          ["settle_error.spice"])
    assert figures["error_pct"] == pytest.approx(0.1, abs=0.002)
    assert figures["step_v"] == pytest.approx(0.8, abs=1e-4)
