"""Trim bench: one transient walks the DAC codes, then the trim search runs on its levels."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from enna import staircase
from enna.stimulus import REGISTER_BITS, SCLK_PERIOD_US, clock_pwl, pwl_text, serial_load, step_pwl
from enna.trim import TrimError, search

COLUMN = Path("cells/enna_column.spice")
BENCH = Path("benches/column_bench.spice")

RESET_END_US = 1.0
AMP_RISE_US = 1.5
FIRST_CODE_US = 1.0
CODE_US = 0.5
READ_BEFORE_US = 0.01
HOLD_CLOSE_AFTER_US = 0.02
HOLD_OPEN_BEFORE_US = 0.1
FRAME_NOISE_MV = 0.5
THERMOMETER_UNITS = 31
DECODED_TOLERANCE = 0.25
NOMINAL_SEED = 1

# code register: reset released, code 0 shifted in and loaded before amp rises
REGISTER_RESET_END_US = 0.1
FIRST_LOAD_START_US = 0.2

DECK_NAME = "trim.sp"
LOG_NAME = "trim.log"
SEARCH_NAME = "trim_search.txt"


class BenchError(RuntimeError):
    pass


# Code 0 gets a longer window because amp rising moves the output by the
# whole down span (about 67 mV), where later codes move it by one step.
def code_start_us(code):
    if code == 0:
        return AMP_RISE_US
    return AMP_RISE_US + FIRST_CODE_US + CODE_US * (code - 1)


# Each later code is shifted in at the start of its own window, and the DAC
# moves at the load edge that follows. Code 0 is loaded while amp is still low.
def shift_start_us(code):
    if code == 0:
        return FIRST_LOAD_START_US
    return code_start_us(code)


def sclk_rise_us(code, edge):
    """Rising sclk edges of one code, seven shifts and then the load."""
    return shift_start_us(code) + SCLK_PERIOD_US * (edge + 0.5)


def load_us(code):
    return sclk_rise_us(code, REGISTER_BITS)


def code_end_us(code):
    return AMP_RISE_US + FIRST_CODE_US + CODE_US * code


def read_time_us(code):
    """End of the code's window, just ahead of the next code edge."""
    return code_end_us(code) - READ_BEFORE_US


def reset_read_time_us():
    return AMP_RISE_US - READ_BEFORE_US


def register_sources():
    """sclk, sdi and load PWL points for the serial load of every code."""
    rises, sdi, load = [], [], []
    for code in range(staircase.CODES):
        code_rises, code_sdi, code_load = serial_load(code, sclk_rise_us(code, 0))
        rises += code_rises
        sdi += code_sdi
        load += code_load
    return clock_pwl(rises, SCLK_PERIOD_US / 2), step_pwl(sdi, 0), step_pwl(load, 0)


# The hold switch closes in every window and opens ahead of its read, so each
# level carries the switch's pedestal as a held read does.
def hold_pwl():
    windows = [(RESET_END_US, AMP_RISE_US)] + [(code_start_us(code), code_end_us(code)) for code in range(staircase.CODES)]
    edges = []
    for start_us, end_us in windows:
        edges.append((start_us + HOLD_CLOSE_AFTER_US, 1))
        edges.append((end_us - HOLD_OPEN_BEFORE_US, 0))
    return step_pwl(edges, 0)


def decoded_name(code):
    return "decoded_reset" if code is None else f"decoded_{code:02d}"


def decoded_names():
    return [decoded_name(None)] + [decoded_name(code) for code in range(staircase.CODES)]


# The thermometer lines count the code that the DAC sees, so a code register
# that mis-shifts in the transient fails the bench instead of bending the staircase.
def check_decoded(measures):
    expected = {decoded_name(None): 16}
    expected.update({decoded_name(code): code for code in range(staircase.CODES)})
    for name, code in expected.items():
        if name not in measures:
            raise BenchError(f"{name} was not measured")
        if abs(measures[name] - code) > DECODED_TOLERANCE:
            raise BenchError(f"the DAC saw {measures[name]:.2f} units high where code {code} was loaded ({name})")


def deck_text(header, netlist, column, bench):
    stop_us = code_end_us(staircase.CODES - 1)
    sclk, sdi, load = register_sources()
    lines = [
        "enna-column trim bench: reset at code 16, then the DAC walked from code 0 to 31 through the code register",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{column}"',
        f'.include "{bench}"',
        "",
        "Xcolumn vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column",
        "",
        "* clocks: one reset, then amp high for the whole walk and hold closed in each window",
        f"Vrst rst_in 0 {pwl_text(step_pwl([(RESET_END_US, 0)], 1))}",
        f"Vamp amp_in 0 {pwl_text(step_pwl([(AMP_RISE_US, 1)], 0))}",
        f"Vhold hold_in 0 {pwl_text(hold_pwl())}",
        "",
        "* dark pixel held in reset through the whole run, so the column input never moves",
        "Vprst prst_in 0 {vdd+0.7}",
        "Vptx ptx_in 0 0",
        "Vvrd vrd_in 0 {vdd-0.1}",
        "",
        "* code register, one serial load a code",
        f"Vreset reset_in 0 {pwl_text(step_pwl([(REGISTER_RESET_END_US, 0)], 1))}",
        f"Vsclk sclk_in 0 {pwl_text(sclk)}",
        f"Vsdi sdi_in 0 {pwl_text(sdi)}",
        f"Vload load_in 0 {pwl_text(load)}",
        "",
        ".control",
        "set num_threads=1",
        "save out vcm vdd " + " ".join(f"xcolumn.xcore.u{unit}" for unit in range(THERMOMETER_UNITS)),
        f"tran 10n {stop_us:g}u",
        "let shift = v(out) - v(vcm)",
        "let decoded = (" + " + ".join(f"v(xcolumn.xcore.u{unit})" for unit in range(THERMOMETER_UNITS)) + ")/v(vdd)",
        f"meas tran {staircase.RESET_NAME} find shift at={reset_read_time_us():g}u",
        f"meas tran {decoded_name(None)} find decoded at={reset_read_time_us():g}u",
    ]
    for code in range(staircase.CODES):
        lines.append(f"meas tran {staircase.level_name(code)} find shift at={read_time_us(code):g}u")
        lines.append(f"meas tran {decoded_name(code)} find decoded at={read_time_us(code):g}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def required_environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing_file(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path


def run_ngspice(run_dir, deck):
    (run_dir / DECK_NAME).write_text(deck)
    log = run_dir / LOG_NAME
    completed = subprocess.run(
        ["ngspice", "-b", DECK_NAME, "-o", LOG_NAME],
        cwd=run_dir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    text = log.read_text(errors="replace") if log.is_file() else ""
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode}: {completed.stdout.strip()[-400:]}")
    if not text:
        raise BenchError("ngspice wrote no log")
    staircase.check_log(text)
    return text


def search_report(result, seed, reset_mv, levels_mv):
    lines = [f"frame noise {FRAME_NOISE_MV} mV rms, seed {seed}", f"reset state {reset_mv:+.4f} mV"]
    lines += [f"code {code:2d} {level:+.4f} mV" for code, level in enumerate(levels_mv)]
    for decision in result.decisions:
        readings = ", ".join(f"code {code} {mean:+.4f} mV" for code, mean in zip(decision.codes, decision.means_mv))
        lines.append(f"decision: {readings} -> code {decision.code}")
    lines.append(f"chosen code {result.code}, searched offset {result.offset_mv:+.4f} mV")
    return "\n".join(lines) + "\n"


def run():
    header = existing_file(required_environment("SIGNOFF_HEADER"))
    netlist = existing_file(required_environment("SIGNOFF_NETLIST"))
    run_dir = Path(required_environment("SIGNOFF_DIR")).resolve()
    # A nominal run has no mismatch sample and leaves SIGNOFF_SEED empty, so its
    # frame noise takes a fixed seed instead.
    seed = int(os.environ.get("SIGNOFF_SEED") or NOMINAL_SEED)
    column = existing_file(COLUMN)
    bench = existing_file(BENCH)

    text = run_ngspice(run_dir, deck_text(header, netlist, column, bench))
    check_decoded(staircase.parse_measures(text, decoded_names()))
    measures = staircase.parse_measures(text, staircase.measure_names())
    reset_mv, levels_mv = staircase.staircase(measures)
    figures = staircase.dac_figures(reset_mv, levels_mv)

    # Each frame is the code's level plus the specification's 500 uV rms of
    # input-referred noise, because devices are silent in transient.
    generator = np.random.default_rng(seed)

    def read_frame(code):
        return levels_mv[code] + generator.normal(0.0, FRAME_NOISE_MV)

    result = search(read_frame)
    figures["offset_mv"] = staircase.trimmed_offset_mv(levels_mv, result.code)
    (run_dir / SEARCH_NAME).write_text(search_report(result, seed, reset_mv, levels_mv))

    for name in ("offset_before_mv", "offset_mv", "dac_down_mv", "dac_up_mv", "dac_step_max_mv", "dac_step_min_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"code = {result.code}")


def main():
    try:
        run()
    except (BenchError, staircase.LevelError, TrimError, ValueError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
