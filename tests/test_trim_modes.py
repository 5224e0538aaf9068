"""The per-mode trim record on trim bench logs with known figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("trim_modes", ROOT / "doc" / "trim_modes.py")
trim_modes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_modes)

LOG = """offset_before_mv = 3.2100
amp_shift_mv = 0.5500
dac_down_mv = 16.4000
dac_up_mv = 17.1000
dac_step_mean_mv = 1.0900
dac_step_max_mv = 1.1500
dac_step_min_mv = 1.0600
dac_step_max_from = 29
dac_step_min_from = 7
offset_mv = 0.1100
walk_drift_mv = 0.0100
code = 18
"""


def write_run(out, sample, text):
    folder = out / "spec" / "trim" / f"tt_gain_8_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_of_a_run():
    figures = trim_modes.run_figures(LOG)
    assert figures["code"] == 18
    assert figures["offset_mv"] == pytest.approx(0.11)
    assert figures["dac_step_mean_mv"] == pytest.approx(1.09)


def test_worst_sample_in_both_orders(tmp_path):
    for first, second in ((0.11, 1.4), (1.4, 0.11)):
        out = tmp_path / f"run_{first}"
        write_run(out, 1, LOG.replace("offset_mv = 0.1100", f"offset_mv = {first}"))
        write_run(out, 2, LOG.replace("offset_mv = 0.1100", f"offset_mv = {second}"))
        text = trim_modes.document([(8, trim_modes.gain_runs(out))], "make trim-modes", "abc1234")
        assert "The worst offset after trim is 1.400 mV" in text
        assert f"sample {1 if first > second else 2} is outside" in text


@pytest.mark.parametrize("text", [
    LOG.replace("code = 18\n", ""),
    LOG.replace("dac_up_mv = 17.1000", "dac_up_mv = 17.1x"),
    LOG + "offset_mv = 0.2\n",
], ids=["missing", "garbled", "twice"])
def test_bad_log_fails(text):
    with pytest.raises(trim_modes.RecordError):
        trim_modes.run_figures(text)


def test_runs_without_a_sample_are_left_out(tmp_path):
    write_run(tmp_path, 4, LOG)
    (tmp_path / "spec" / "trim" / "tt_gain_8_temp_-20").mkdir()
    assert list(trim_modes.gain_runs(tmp_path)) == [4]


def test_missing_runs_fail(tmp_path):
    with pytest.raises(trim_modes.RecordError):
        trim_modes.gain_runs(tmp_path)
    folder = tmp_path / "spec" / "trim" / "tt_gain_1_sample_3"
    folder.mkdir(parents=True)
    with pytest.raises(trim_modes.RecordError):
        trim_modes.gain_runs(tmp_path)


@pytest.mark.parametrize("old, new", [("dac_step_max_mv = 1.1500", "dac_step_max_mv = 1.2240"),
                                      ("dac_step_min_mv = 1.0600", "dac_step_min_mv = 1.0300")])
def test_step_outside_the_window_is_counted(tmp_path, old, new):
    write_run(tmp_path, 1, LOG.replace(old, new))
    write_run(tmp_path, 2, LOG)
    text = trim_modes.document([(8, trim_modes.gain_runs(tmp_path))], "make trim-modes", "abc1234")
    assert "outside the step window of 1.032 to 1.2 mV on 1 of 2 samples" in text


def test_steps_within_the_window(tmp_path):
    write_run(tmp_path, 1, LOG.replace("dac_step_max_mv = 1.1500", "dac_step_max_mv = 1.1800"))
    write_run(tmp_path, 2, LOG.replace("dac_step_min_mv = 1.0600", "dac_step_min_mv = 1.0700"))
    text = trim_modes.document([(8, trim_modes.gain_runs(tmp_path))], "make trim-modes", "abc1234")
    assert "Steps run from 1.060 to 1.180 mV, within the step window" in text


def test_where_the_steps_lie(tmp_path):
    write_run(tmp_path, 1, LOG)
    text = trim_modes.document([(8, trim_modes.gain_runs(tmp_path))], "make trim-modes", "abc1234")
    row = next(line for line in text.splitlines() if line.startswith("1 "))
    assert row.split()[-4:] == ["1.150", "29", "1.060", "7"]
