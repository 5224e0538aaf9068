import math
from pathlib import Path

import pytest

from enna import logic_bench, model, model_bench, model_records
from enna.model import ModelError

CASES = Path(__file__).parent / "cases"


def case_figures(names):
    return model.parse_figures((CASES / "model_blocks.log").read_text(), names)


def case_parameters():
    return model.model_parameters(
        case_figures(model.CAPACITOR_FIGURES), case_figures(model.OPAMP_FIGURES),
        case_figures(model.OFFSET_FIGURES), case_figures(model.NOISE_FIGURES))


def ideal_parameters(**changes):
    parameters = dict(logic_bench.PARAMETERS)
    parameters.update(changes)
    return parameters


# Block figures to parameters
# model_blocks.log: crossing_hi_hz is 1e8/(2 pi), so the top of the span gives exactly 100 ns,
# where the low end would give 92.2 ns.

def test_case_parameters():
    parameters = case_parameters()

    assert parameters["cap_ratio"] == pytest.approx(3.99373, abs=1e-5)
    assert parameters["feedback"] == pytest.approx(0.186197, abs=1e-6)
    assert parameters["span_lo_v"] == pytest.approx(0.501027, abs=1e-6)
    assert parameters["span_hi_v"] == pytest.approx(1.300977, abs=1e-6)
    assert parameters["tau_ns"] == pytest.approx(100.0, rel=1e-6)
    assert parameters["offset_mv"] == pytest.approx(-1.1791)
    assert parameters["half_step_mv"] == pytest.approx(4.031)
    assert parameters["noise_uv"] == pytest.approx(233.324)


def test_time_constant_of_a_known_crossover():
    assert model.settling_tau_ns(1e6) == pytest.approx(159.155, abs=1e-3)


@pytest.mark.parametrize("crossing_hz", [0.0, -1e6])
def test_missing_crossover_fails(crossing_hz):
    with pytest.raises(ModelError):
        model.settling_tau_ns(crossing_hz)


def test_servo_that_missed_its_level_fails():
    opamp = case_figures(model.OPAMP_FIGURES)
    opamp["gain_hi_db"] = model.MISSED_GAIN_DB
    with pytest.raises(ModelError, match="servo"):
        model.model_parameters(case_figures(model.CAPACITOR_FIGURES), opamp,
                               case_figures(model.OFFSET_FIGURES), case_figures(model.NOISE_FIGURES))


# Figures from a log

def test_figures_are_read_once_each():
    assert model.parse_figures("a = 1\nb = -2.5e-3\nnoise a = 3\n", ("a", "b")) == {"a": 1.0, "b": -0.0025}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "missing"),
    ("a = 1\nb = 2\nb = 3\n", "twice"),
    ("a = 1\nb = 2x\n", "unreadable"),
    ("a = 1\nb = nan\n", "nan"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(ModelError, match=message):
        model.parse_figures(text, ("a", "b"))


@pytest.mark.parametrize("line", ["Error: no such vector level_out", "meas tran level_out failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "FATAL: model/tb_model.sv:80: +mode is missing"])
def test_simulator_failure_lines_fail(line):
    with pytest.raises(ModelError):
        model.check_log(f"cs_ff = 824\n{line}\n")


def test_plusargs_need_every_parameter():
    parameters = case_parameters()
    arguments = model.plusargs(parameters, noise=True, seed=7)
    assert "+noise=1" in arguments and "+seed=7" in arguments
    assert "+tau_ns=100" in arguments

    del parameters["step_mv"]
    with pytest.raises(ModelError, match="step_mv"):
        model.plusargs(parameters)


def test_parameter_file_round_trip():
    parameters = model_records.parameter_file(CASES / "model_parameters.txt")
    assert parameters["step_mv"] == pytest.approx(4.490767742)
    assert parameters["tau_ns"] == pytest.approx(92.59573781)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model_records.parameter_file(tmp_path / "model_parameters.txt")


# Agreement and gain

@pytest.mark.parametrize("model_out, error_mv", [(1.3012, 0.7), (1.2998, 0.7)])
def test_agreement_is_the_magnitude_either_side(model_out, error_mv):
    read = {"col_rst_v": 1.62, "col_sig_v": 1.42, "out_v": 1.3005, "vcm_v": 0.5}
    error, gain = model.agreement(read, {"zero_out_v": 0.5, "full_out_v": model_out})
    assert error == pytest.approx(error_mv, abs=1e-9)
    assert gain == pytest.approx((model_out - 0.5) / 0.2)


def test_column_that_did_not_fall_fails():
    read = {"col_rst_v": 1.42, "col_sig_v": 1.62, "out_v": 1.3, "vcm_v": 0.5}
    with pytest.raises(ModelError):
        model.agreement(read, {"zero_out_v": 0.5, "full_out_v": 1.3})


# Records

@pytest.mark.parametrize("bump_at, dip_at", [(2, 6), (6, 2)])
def test_inl_is_the_largest_deviation_wherever_it_is(bump_at, dip_at):
    signals = [0.025 * k for k in range(9)]
    outputs = [0.5 + 4 * signal for signal in signals]
    outputs[bump_at] += 0.0008
    outputs[dip_at] -= 0.0004
    assert model.end_point_inl_pct(signals, outputs) == pytest.approx(0.1)


def test_short_ramp_fails():
    with pytest.raises(ModelError):
        model.end_point_inl_pct([0.0, 0.2], [0.5, 1.3])


def test_rms_of_known_values():
    assert model.rms([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))


def test_spread_of_sample_logs(tmp_path):
    logs = []
    for index, (offset, step) in enumerate([(-2.0, 4.4), (2.0, 4.6), (0.0, 4.5)]):
        log = tmp_path / f"run_{index}.log"
        log.write_text(f"offset_mv = {offset}\nstep_mv = {step}\nhalf_step_mv = 4.0\n")
        logs.append(log)
    figure_spread = model_records.spread(logs)
    assert figure_spread["offset_mv"] == pytest.approx((0.0, 2.0))
    assert figure_spread["step_mv"] == pytest.approx((4.5, 0.1))


def test_spread_with_a_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 1.0\nstep_mv = 4.5\n")
    with pytest.raises(ModelError):
        model_records.spread([log, log])


def test_trim_of_a_known_staircase():
    # offset of -7.3 mV at code 16 and 1.1 mV steps: code 23 is 0.4 mV above zero, code 22 0.7 below
    levels = [-7.3 + 1.1 * (code - 16) for code in range(32)]
    frames = {code: [levels[code]] * model_records.TRIM_FRAMES for code in range(32)}
    code, residual = model_records.trim_sample(levels, frames)
    assert code == 23
    assert residual == pytest.approx(0.4)


def test_trim_that_runs_out_of_frames_fails():
    levels = [0.1 * (code - 16) for code in range(32)]
    frames = {code: [levels[code]] * 3 for code in range(32)}
    with pytest.raises(Exception):
        model_records.trim_sample(levels, frames)


@pytest.mark.parametrize("residuals, worst, within", [([0.2, 1.4, 0.9], 1.4, 2 / 3), ([1.4, 0.2, 0.9], 1.4, 2 / 3)])
def test_trim_summary_in_both_orders(residuals, worst, within):
    assert model_records.trim_summary(residuals) == pytest.approx((worst, within))


def test_garbled_record_line_fails():
    with pytest.raises(ModelError):
        model_records.frame_record("0 16 0.001\n0 16\n")


# The model in Icarus

def run_read(tmp_path, parameters, signal=0.2):
    program = model.compile_model(tmp_path)
    text = model.run_model(program, model.plusargs(parameters) + model.read_arguments(
        {"vcm_v": 0.5, "col_rst_v": 1.6, "col_sig_v": 1.6 - signal}), tmp_path)
    return model.parse_figures(text, ("zero_out_v", "full_out_v"))


def test_model_read_with_finite_gain(tmp_path):
    # 60 dB and a feedback factor of 0.2 lose 1/(1000 x 0.2) of the gain of 4; code 16 adds a half step
    levels = run_read(tmp_path, ideal_parameters(gain_lo_db=60.0, gain_hi_db=60.0, feedback=0.2))
    assert levels["zero_out_v"] == pytest.approx(0.5 + 0.00225, abs=1e-9)
    assert (levels["full_out_v"] - levels["zero_out_v"]) / 0.2 == pytest.approx(4 / 1.005, rel=1e-6)


def test_model_bends_where_the_gain_sags(tmp_path):
    # 1/A rises linearly from 1e-3 to 1e-2 over the span; solve the same charge balance here
    parameters = ideal_parameters(gain_lo_db=60.0, gain_hi_db=40.0, feedback=0.2, half_step_mv=0.0,
                                  step_mv=0.0)
    slope = (1e-2 - 1e-3) / 0.8

    def expected_swing(signal):
        swing = 4 * signal
        for _ in range(50):
            error = swing * (1e-3 + (1e-3 + slope * swing)) / 2
            swing = 4 * signal - error / 0.2
        return swing

    program = model.compile_model(tmp_path)
    text = model.run_model(program, model.plusargs(parameters) + [
        "+mode=ramp", "+vcm_v=0.5", "+col_rst_v=1.6", "+full_signal_v=0.2", f"+points={model_records.RAMP_POINTS}"],
        tmp_path)
    signals, outputs = model_records.ramp_levels(text)
    assert outputs[-1] - outputs[0] == pytest.approx(expected_swing(0.2), abs=1e-7)
    middle = len(signals) // 2
    assert outputs[middle] - outputs[0] == pytest.approx(expected_swing(signals[middle]), abs=1e-7)
    assert model.end_point_inl_pct(signals, outputs) > 0.1


def test_model_without_a_parameter_stops(tmp_path):
    parameters = ideal_parameters()
    arguments = [argument for argument in model.plusargs(parameters) if not argument.startswith("+feedback=")]
    program = model.compile_model(tmp_path)
    with pytest.raises(ModelError):
        model.run_model(program, arguments + ["+mode=read", "+vcm_v=0.5", "+col_rst_v=1.6", "+col_sig_v=1.4"],
                        tmp_path)


# Logic bench

def test_logic_counts():
    text = "failures = 2\nunknown_outputs = 0\nlogic bench finished\n"
    assert logic_bench.counts(text) == (2, 0)


@pytest.mark.parametrize("text", [
    "failures = 0\nunknown_outputs = 0\n",
    "failures = 0\nlogic bench finished\n",
    "failures = none\nunknown_outputs = 0\nlogic bench finished\n",
])
def test_cut_or_garbled_logic_log_fails(text):
    with pytest.raises(ModelError):
        logic_bench.counts(text)


def test_netlist_with_generic_cells_fails(tmp_path):
    netlist = tmp_path / "trim_logic.gl.v"
    netlist.write_text("module trim_logic(sclk);\n  \\$_DFFE_PP0P_  _1_ (.C(sclk));\nendmodule\n")
    with pytest.raises(ModelError, match="not the kit"):
        logic_bench.mapped_netlist(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError):
        logic_bench.mapped_netlist(tmp_path / "trim_logic.gl.v")


def test_netlist_written_as_always_blocks_fails(tmp_path):
    netlist = tmp_path / "trim_logic.gl.v"
    netlist.write_text("module trim_logic(sclk);\n  reg q;\n  always @(posedge sclk)\n    q <= 1'b0;\nendmodule\n")
    with pytest.raises(ModelError, match="not the kit"):
        logic_bench.mapped_netlist(netlist)


def test_netlist_without_kit_flops_fails(tmp_path):
    netlist = tmp_path / "trim_logic.gl.v"
    netlist.write_text("module trim_logic(amp, u);\n  sky130_fd_sc_hd__buf_2 _1_ (.A(amp), .X(u));\nendmodule\n")
    with pytest.raises(ModelError, match="flip-flops"):
        logic_bench.mapped_netlist(netlist)


def test_frames_of_a_record():
    text = "frame 0 out_v = 0.5021\nframe 1 out_v = 0.5025\nnoise off\n"
    assert model_records.frame_levels(text, frames=2) == pytest.approx([0.5021, 0.5025])


@pytest.mark.parametrize("text", ["frame 0 out_v = 0.5021\n", "frame 0 out_v = 0.5021\nframe 2 out_v = 0.5\n",
                                  "frame 0 out_v 0.5021\nframe 1 out_v = 0.5\n"])
def test_short_or_garbled_frames_fail(text):
    with pytest.raises(ModelError):
        model_records.frame_levels(text, frames=2)


def test_model_pedestal_bends_through_its_middle_point(tmp_path):
    # 100 mV gives vo = 0.5 + 0.4 + 2.25 mV, near the middle point, where the pedestal is -0.3 mV
    levels = run_read(tmp_path, ideal_parameters(pedestal_mid_mv=-0.3, gain_lo_db=200.0, gain_hi_db=200.0),
                      signal=0.1)
    level = 0.90225
    weight = (level - 0.5) * (level - 1.3) / ((0.9 - 0.5) * (0.9 - 1.3))
    assert levels["full_out_v"] == pytest.approx(level - 0.3e-3 * weight, abs=1e-9)


# Gain modes

@pytest.mark.parametrize("value, gain", [(None, 4), ("", 4), ("8.0", 8), ("1", 1), ("4.0", 4)])
def test_mode_of_a_run(value, gain):
    assert model_bench.mode_gain(value) == gain


@pytest.mark.parametrize("value", ["2", "8.5", "eight", "0"])
def test_run_in_no_mode_fails(value):
    with pytest.raises(ModelError):
        model_bench.mode_gain(value)


def test_plusargs_carry_the_mode():
    assert model.plusargs(case_parameters())[-1] == "+gain=4"
    assert model.plusargs(case_parameters(), gain=8)[-1] == "+gain=8"
    with pytest.raises(ModelError):
        model.plusargs(case_parameters(), gain=2)


def run_mode_read(tmp_path, parameters, gain, signal, register_gain=None):
    program = model.compile_model(tmp_path)
    extra = [f"+register_gain={register_gain}"] if register_gain else []
    text = model.run_model(program, model.plusargs(parameters, gain=gain) + extra + model.read_arguments(
        {"vcm_v": 0.5, "col_rst_v": 1.6, "col_sig_v": 1.6 - signal}), tmp_path)
    return model.parse_figures(text, ("zero_out_v", "full_out_v"))


@pytest.mark.parametrize("gain, cap_ratio, signal", [(8, 8.0, 0.1), (1, 1.0, 0.4), (4, 4.0, 0.2)])
def test_model_reads_in_each_mode(tmp_path, gain, cap_ratio, signal):
    # with 200 dB the swing is the capacitor ratio times the signal; code 16 adds a half step of 2.25 mV
    parameters = ideal_parameters(cap_ratio=cap_ratio, gain_lo_db=200.0, gain_hi_db=200.0)
    levels = run_mode_read(tmp_path, parameters, gain, signal)
    assert levels["zero_out_v"] == pytest.approx(0.50225, abs=1e-9)
    assert levels["full_out_v"] - levels["zero_out_v"] == pytest.approx(cap_ratio * signal, abs=1e-9)


@pytest.mark.parametrize("gain, register_gain", [(8, 1), (1, 4), (4, 8)])
def test_model_read_in_another_mode_is_not_a_number(tmp_path, gain, register_gain):
    with pytest.raises(ModelError, match="nan"):
        run_mode_read(tmp_path, ideal_parameters(), gain, 0.1, register_gain)


def test_frames_are_referred_by_the_mode_gain():
    frames = model_records.frame_record("0 16 0.008\n0 17 -0.004\n", gain=8)
    assert frames[(0, 16)] == pytest.approx([1.0])
    assert frames[(0, 17)] == pytest.approx([-0.5])


@pytest.mark.parametrize("gain, residual, before", [(4, 0.35, 1.45), (8, 0.175, 0.725)])
def test_trim_on_a_known_model(tmp_path, gain, residual, before):
    # offset -8.0 mV and steps of 4.4 mV at vo, a half step of 2.2: code 16 sits at -5.8 mV, code 17
    # at -1.4 mV and code 18 at +3.0 mV, so the search keeps 17; all referred to the input by the gain
    parameters = ideal_parameters(noise_uv=0.0)
    spread = {"offset_mv": (-8.0, 0.0), "step_mv": (4.4, 0.0), "half_step_mv": (2.2, 0.0)}
    before_mv, residuals = model_records.prove_trim(parameters, spread, gain, 2, tmp_path)
    assert residuals == pytest.approx([residual] * 2, abs=1e-6)
    assert before_mv == pytest.approx([before] * 2, abs=1e-6)


def test_trim_case_round_trip(tmp_path):
    spread = {"offset_mv": (-1.2, 2.5), "step_mv": (4.5, 0.06), "half_step_mv": (4.0, 0.08)}
    path = tmp_path / "case.txt"
    model_records.write_trim_case(path, 8, case_parameters(), spread, "test")
    gain, parameters, read_spread = model_records.read_trim_case(path)
    assert gain == 8
    assert parameters["cap_ratio"] == pytest.approx(3.99373, abs=1e-5)
    for name, values in spread.items():
        assert read_spread[name] == pytest.approx(values)


@pytest.mark.parametrize("change", [("gain = 8", "gain = 2"), ("step_mv_sd = 0.06", "step_mv_sd = -0.06"),
                                    ("half_step_mv_mean = 4", "")])
def test_garbled_trim_case_fails(tmp_path, change):
    spread = {"offset_mv": (-1.2, 2.5), "step_mv": (4.5, 0.06), "half_step_mv": (4.0, 0.08)}
    path = tmp_path / "case.txt"
    model_records.write_trim_case(path, 8, case_parameters(), spread, "test")
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(ModelError):
        model_records.read_trim_case(path)


def test_missing_trim_case_fails(tmp_path):
    with pytest.raises(ModelError):
        model_records.read_trim_case(tmp_path / "model_trim_gain8.txt")


def test_run_folder_of_a_mode(tmp_path):
    for name in ("tt_gain_1.0", "tt_gain_8.0", "ss_cold_gain_8.0"):
        (tmp_path / name).mkdir()
    assert model_records.run_folder(tmp_path, "tt", 8) == tmp_path / "tt_gain_8.0"
    assert model_records.run_folder(tmp_path, "tt") == tmp_path / "tt"
    with pytest.raises(ModelError):
        model_records.run_folder(tmp_path, "ff_hot", 8)
