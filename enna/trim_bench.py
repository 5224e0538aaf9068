"""Trim bench: one transient walks the DAC codes, then the trim search runs on its levels."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from enna import staircase
from enna.stimulus import REGISTER_BITS, SCLK_PERIOD_US, pwl_text, serial_load, step_pwl
from enna.trim import TrimError, search

COLUMN = Path("cells/enna_column.spice")
BENCH = Path("benches/column_bench.spice")
REGISTER_IMAGE = Path("build/trim_logic_cosim.vvp")
LOCAL_IMAGE = "register.vvp"

RESET_END_US = 1.0
AMP_RISE_US = 1.5
READ_WINDOW_US = 2.25
FIRST_CODE_US = 2.0
CODE_US = 0.8
READ_BEFORE_US = 0.01
HOLD_CLOSE_AFTER_US = 0.02
HOLD_OPEN_BEFORE_US = 0.1
FRAME_NOISE_MV = 0.5
THERMOMETER_UNITS = 31
DECODED_TOLERANCE = 0.25
NOMINAL_SEED = 1
RESET_CODE = 16

# A change of mode moves the DAC's local bias, which needs this long to settle before the first
# judged level (the datasheet's mode-change latency).
MODE_SETTLE_US = 20.0

# code register: reset released, then the mode and code 16 loaded as a read loads them
REGISTER_RESET_END_US = 0.1
FIRST_LOAD_RISE_US = 0.2

# every code in every mode, from code 0 up
FULL_WALK = tuple(range(staircase.CODES))

DECK_NAME = "trim.sp"
LOG_NAME = "trim.log"
SEARCH_NAME = "trim_search.txt"


class BenchError(RuntimeError):
    pass


# Every mode, gain 4 too, waits the latency: ngspice's bridges hold every register line at 0 V in
# the operating point, which is not the reset state's mode, and the lines take their levels only
# at the first time step.
def start_us(gain):
    """Time added ahead of the reset so that the loaded mode has settled."""
    return MODE_SETTLE_US


def reset_end_us(gain):
    return start_us(gain) + RESET_END_US


def amp_rise_us(gain):
    return start_us(gain) + AMP_RISE_US


def reset_read_time_us(gain=4):
    return amp_rise_us(gain) - READ_BEFORE_US


# The reset code is read with amp high at the time after rst falls at which a read takes
# the hold node, so the offset before trim is what an untrimmed read sees.
def first_walk_us(gain):
    return amp_rise_us(gain) + READ_WINDOW_US


def read16_time_us(gain=4):
    return first_walk_us(gain) - READ_BEFORE_US


# Every level must be settled alike, or the step into the first code reads short. At gain 8 the
# amplify loop's time constant is about 110 ns, so a 0.5 us window left 3% of each step when hold
# opened, and the first code, after its jump of half the span, has a tail of about 1% of a step
# left after 1 us. Hence 0.8 us a code and 2 us for the first.
def code_windows(gain=4, codes=FULL_WALK):
    windows = {}
    time_us = first_walk_us(gain)
    for index, code in enumerate(codes):
        length = FIRST_CODE_US if index == 0 else CODE_US
        windows[code] = (time_us, time_us + length)
        time_us += length
    return windows


def code_start_us(code, gain=4, codes=FULL_WALK):
    return code_windows(gain, codes)[code][0]


def code_end_us(code, gain=4, codes=FULL_WALK):
    return code_windows(gain, codes)[code][1]


def read_time_us(code, gain=4, codes=FULL_WALK):
    """End of the code's window, just ahead of the next code's load edge."""
    return code_end_us(code, gain, codes) - READ_BEFORE_US


# Each code is shifted in during the last seven sclk periods of the window before its own, while
# the held code stays, and the load edge at the start of its window moves the DAC.
def load_us(code, gain=4, codes=FULL_WALK):
    return code_start_us(code, gain, codes)


def register_sources(gain=4, codes=FULL_WALK):
    """sclk, sdi and load levels: the mode with code 16 after reset, then one load a code."""
    rises, sdi, load = serial_load(RESET_CODE, FIRST_LOAD_RISE_US, gain=gain)
    for code in codes:
        first_us = load_us(code, gain, codes) - REGISTER_BITS * SCLK_PERIOD_US
        code_rises, code_sdi, code_load = serial_load(code, first_us, gain=gain)
        rises += code_rises
        sdi += code_sdi
        load += code_load
    return clock_edges(rises), step_pwl(sdi, 0), step_pwl(load, 0)


def clock_edges(rises_us):
    edges = []
    for rise_us in rises_us:
        edges += [(rise_us, 1), (rise_us + SCLK_PERIOD_US / 2, 0)]
    return step_pwl(edges, 0)


# The hold switch closes in every window and opens ahead of its read, so each level carries
# the switch's pedestal as a held read does.
def hold_pwl(gain=4, codes=FULL_WALK):
    windows = [(reset_end_us(gain), amp_rise_us(gain)), (amp_rise_us(gain), first_walk_us(gain))]
    windows += list(code_windows(gain, codes).values())
    edges = []
    for window_start, window_end in windows:
        edges.append((window_start + HOLD_CLOSE_AFTER_US, 1))
        edges.append((window_end - HOLD_OPEN_BEFORE_US, 0))
    return step_pwl(edges, 0)


def decoded_name(code):
    return "decoded_reset" if code is None else f"decoded_{code:02d}"


def decoded_names(codes=FULL_WALK):
    return [decoded_name(None), staircase.DECODED_READ_NAME] + [decoded_name(code) for code in codes]


def mode_names():
    return ["mode_g1", "mode_g8"]


# The thermometer lines count the code that the DAC sees, and the mode lines the gain that the
# column is in, so a code register that mis-shifts fails the bench instead of bending the staircase.
def check_decoded(measures, codes=FULL_WALK, gain=4):
    expected = {decoded_name(None): RESET_CODE, staircase.DECODED_READ_NAME: RESET_CODE}
    expected.update({decoded_name(code): code for code in codes})
    expected["mode_g1"] = 1 if gain == 1 else 0
    expected["mode_g8"] = 1 if gain == 8 else 0
    for name, value in expected.items():
        if name not in measures:
            raise BenchError(f"{name} was not measured")
        if abs(measures[name] - value) > DECODED_TOLERANCE:
            raise BenchError(f"the column saw {measures[name]:.2f} where {value} was loaded ({name})")


def deck_text(header, netlist, column, bench, register_image, gain=4, codes=FULL_WALK):
    units = " ".join(f"u{unit}" for unit in range(THERMOMETER_UNITS + 1))
    lines_out = " ".join(["sdo"] + [f"u{unit}" for unit in range(THERMOMETER_UNITS + 1)] + ["g1", "g1_n", "g8", "g8_n"])
    lines_digital = " ".join(f"{name}_d" for name in lines_out.split())
    stop_us = code_end_us(codes[-1], gain, codes)
    sclk, sdi, load = register_sources(gain, codes)
    lines = [
        f"enna-column trim bench: gain {gain}, reset at code 16, then the DAC walked over "
        f"{len(codes)} codes through the code register",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{column}"',
        f'.include "{bench}"',
        "",
        f"Xcolumn vdd vss ibias vcm col rst hold out vo vo sn {units} g1 g1_n g8 g8_n enna_column_analog",
        "",
        "* code register: the mapped netlist in Icarus through ngspice's d_cosim, because its",
        "* transistors, stepped through every sclk edge, took five times the rest of the run",
        "Aregister_in [sclk sdi load reset amp] [sclk_d sdi_d load_d reset_d amp_d] register_in",
        f"Aregister [sclk_d sdi_d load_d reset_d amp_d] [{lines_digital}] register",
        f"Aregister_out [{lines_digital}] [{lines_out}] register_out",
        ".model register_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})",
        f'.model register d_cosim(simulation="ivlng" sim_args=["{register_image}"])',
        ".model register_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n)",
        "",
        "* clocks: one reset, then amp high for the whole walk and hold closed in each window",
        f"Vrst rst_in 0 {pwl_text(step_pwl([(reset_end_us(gain), 0)], 1))}",
        f"Vamp amp_in 0 {pwl_text(step_pwl([(amp_rise_us(gain), 1)], 0))}",
        f"Vhold hold_in 0 {pwl_text(hold_pwl(gain, codes))}",
        "",
        "* dark pixel held in reset through the whole run, so the column input never moves",
        "Vprst prst_in 0 {vdd+0.7}",
        "Vptx ptx_in 0 0",
        "Vvrd vrd_in 0 {vdd-0.1}",
        "",
        "* mode and codes, one serial load a code",
        f"Vreset reset_in 0 {pwl_text(step_pwl([(REGISTER_RESET_END_US, 0)], 1))}",
        f"Vsclk sclk_in 0 {pwl_text(sclk)}",
        f"Vsdi sdi_in 0 {pwl_text(sdi)}",
        f"Vload load_in 0 {pwl_text(load)}",
        "",
        ".control",
        "set num_threads=1",
        "save out vcm vdd g1 g8 " + " ".join(f"u{unit}" for unit in range(THERMOMETER_UNITS)),
        f"tran 10n {stop_us:g}u",
        "let shift = v(out) - v(vcm)",
        "let decoded = (" + " + ".join(f"v(u{unit})" for unit in range(THERMOMETER_UNITS)) + ")/v(vdd)",
        "let mode_1 = v(g1)/v(vdd)",
        "let mode_8 = v(g8)/v(vdd)",
        f"meas tran {staircase.RESET_NAME} find shift at={reset_read_time_us(gain):g}u",
        f"meas tran {decoded_name(None)} find decoded at={reset_read_time_us(gain):g}u",
        f"meas tran {staircase.READ_NAME} find shift at={read16_time_us(gain):g}u",
        f"meas tran {staircase.DECODED_READ_NAME} find decoded at={read16_time_us(gain):g}u",
        f"meas tran mode_g1 find mode_1 at={read16_time_us(gain):g}u",
        f"meas tran mode_g8 find mode_8 at={read16_time_us(gain):g}u",
    ]
    for code in codes:
        lines.append(f"meas tran {staircase.level_name(code)} find shift at={read_time_us(code, gain, codes):g}u")
        lines.append(f"meas tran {decoded_name(code)} find decoded at={read_time_us(code, gain, codes):g}u")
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


def deck_gain():
    text = os.environ.get("SIGNOFF_GAIN") or "4"
    try:
        gain = int(float(text))
    except ValueError:
        raise BenchError(f"SIGNOFF_GAIN {text!r} is not a number") from None
    if gain not in (1, 4, 8) or float(text) != gain:
        raise BenchError(f"gain {text} is not a mode; the modes are 1, 4 and 8")
    return gain


# Now and then ngspice and the Icarus thread of d_cosim deadlock right after the operating point,
# and ngspice then sleeps for good. A run whose CPU time stops growing is stopped and run again,
# up to ATTEMPTS runs, and the bench fails if none completes.
ATTEMPTS = 3
STALL_POLLS = 12
POLL_SECONDS = 5.0
NGSPICE = ["ngspice", "-b", DECK_NAME, "-o", LOG_NAME]
OUTPUT_NAME = "trim.out"


class StalledError(BenchError):
    pass


def cpu_ticks(pid):
    """User and system clock ticks of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return int(fields[11]) + int(fields[12])


def run_watched(command, run_dir):
    """Run command in run_dir and return its exit code; stop it once its CPU time stalls."""
    polls, poll_seconds = STALL_POLLS, POLL_SECONDS
    with open(run_dir / OUTPUT_NAME, "w") as output:
        process = subprocess.Popen(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT)
        last, still = -1, 0
        while process.poll() is None:
            time.sleep(poll_seconds)
            try:
                ticks = cpu_ticks(process.pid)
            except (OSError, IndexError, ValueError):
                continue
            still = still + 1 if ticks == last else 0
            last = ticks
            if still >= polls:
                process.kill()
                process.wait()
                raise StalledError(f"{command[0]} used no CPU for {polls} polls of {poll_seconds:g} s")
        return process.returncode


def run_ngspice(run_dir, deck, command=NGSPICE, attempts=ATTEMPTS):
    (run_dir / DECK_NAME).write_text(deck)
    log = run_dir / LOG_NAME
    for attempt in range(1, attempts + 1):
        log.unlink(missing_ok=True)
        try:
            returncode = run_watched(command, run_dir)
            break
        except StalledError as error:
            print(f"trim bench: run {attempt} of {attempts} stopped: {error}", file=sys.stderr)
    else:
        raise BenchError(f"ngspice stalled in all {attempts} runs")
    text = log.read_text(errors="replace") if log.is_file() else ""
    if returncode != 0:
        output = (run_dir / OUTPUT_NAME).read_text(errors="replace").strip()
        raise BenchError(f"ngspice exited with {returncode}: {output[-400:]}")
    if not text:
        raise BenchError("ngspice wrote no log")
    staircase.check_log(text)
    for line in text.splitlines():
        if "co-simulator" in line or "Unable to open input file" in line:
            raise BenchError(f"the register's co-simulation did not start: {line.strip()}")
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
    gain = deck_gain()
    codes = FULL_WALK
    column = existing_file(COLUMN)
    bench = existing_file(BENCH)
    image = existing_file(REGISTER_IMAGE)

    # ngspice lower-cases the path in sim_args, so the image is copied into the run folder under
    # a lower-case name and named relative to it.
    shutil.copyfile(image, run_dir / LOCAL_IMAGE)
    text = run_ngspice(run_dir, deck_text(header, netlist, column, bench, LOCAL_IMAGE, gain, codes))
    check_decoded(staircase.parse_measures(text, decoded_names(codes) + mode_names()), codes, gain)
    measures = staircase.parse_measures(text, staircase.measure_names(codes))
    reset_mv, read_mv, walked_mv = staircase.staircase(measures, gain, codes)
    figures = staircase.span_figures(reset_mv, read_mv, walked_mv)
    levels_mv = staircase.full_levels(walked_mv)
    figures.update(staircase.step_figures(walked_mv))

    # Each frame is the code's level plus the specification's 500 uV rms of
    # input-referred noise, because devices are silent in transient.
    generator = np.random.default_rng(seed)

    def read_frame(code):
        return levels_mv[code] + generator.normal(0.0, FRAME_NOISE_MV)

    result = search(read_frame)
    figures["offset_mv"] = staircase.trimmed_offset_mv(levels_mv, result.code)
    (run_dir / SEARCH_NAME).write_text(search_report(result, seed, reset_mv, levels_mv))
    figures["walk_drift_mv"] = levels_mv[RESET_CODE] - read_mv
    figures["code"] = result.code

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main():
    try:
        run()
    except (BenchError, staircase.LevelError, TrimError, ValueError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
