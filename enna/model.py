"""Real-number column model: parameters from block decks, and runs of it in Icarus."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "enna_column.sv"
MODEL_BENCH = ROOT / "model" / "tb_model.sv"
TRIM_LOGIC = ROOT / "rtl" / "trim_logic.sv"

# gain modes, chosen by the code register; reset gives gain 4
GAINS = (1, 4, 8)
RESET_GAIN = 4
CDS_GAIN = 4.0
SPAN_V = 0.8

# block decks and the figures each must print
CAPACITOR_FIGURES = ("cs_ff", "cf_ff", "cp_ff", "cap_ratio", "feedback")
OPAMP_FIGURES = ("gain_lo_db", "gain_hi_db", "out_lo_v", "out_hi_v", "crossing_lo_hz", "crossing_hi_hz")
OFFSET_FIGURES = ("offset_mv", "step_mv", "half_step_mv", "pedestal_lo_v", "pedestal_mid_v", "pedestal_hi_v",
                  "pedestal_lo_mv", "pedestal_mid_mv", "pedestal_hi_mv")
NOISE_FIGURES = ("reset_uv", "amplify_uv", "hold_uv", "noise_uv")
READ_FIGURES = ("col_rst_v", "col_sig_v", "out_v", "vcm_v", "swing_mv")

# The model's plusargs, in the order the model reads them
PARAMETERS = ("cap_ratio", "feedback", "gain_lo_db", "gain_hi_db", "span_lo_v", "span_hi_v",
              "offset_mv", "step_mv", "half_step_mv", "pedestal_lo_v", "pedestal_mid_v", "pedestal_hi_v",
              "pedestal_lo_mv", "pedestal_mid_mv", "pedestal_hi_mv", "tau_ns", "noise_uv")

# the servo deck marks a level it missed with -999 dB
MISSED_GAIN_DB = -999.0

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_FAILURE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|singular matrix|fatal", re.IGNORECASE)


class ModelError(RuntimeError):
    """A block deck or a model run failed, or printed something that can't be used."""


def check_log(text):
    for line in text.splitlines():
        if _FAILURE.search(line):
            raise ModelError(f"simulation reported: {line.strip()}")


def parse_figures(text, names):
    """Values of `names` from `name = value` lines, each printed exactly once."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in names}


def settling_tau_ns(crossing_hz):
    """First-order time constant of a loop that crosses unity gain at crossing_hz."""
    if not crossing_hz > 0:
        raise ModelError(f"the amplify loop has no crossover ({crossing_hz} Hz)")
    return 1e9 / (2 * math.pi * crossing_hz)


def model_parameters(capacitors, opamp, offset, noise):
    """The model's parameters from the four block decks' figures."""
    for end in ("gain_lo_db", "gain_hi_db"):
        if opamp[end] <= MISSED_GAIN_DB:
            raise ModelError(f"the op-amp servo missed its level for {end}")
        if opamp[end] <= 0:
            raise ModelError(f"{end} is {opamp[end]} dB")
    if not 0 < capacitors["feedback"] < 1:
        raise ModelError(f"feedback factor {capacitors['feedback']} is not between 0 and 1")
    if capacitors["cap_ratio"] <= 0:
        raise ModelError(f"capacitor ratio {capacitors['cap_ratio']} is not positive")
    if opamp["out_hi_v"] <= opamp["out_lo_v"]:
        raise ModelError("the op-amp's span ends are in the wrong order")
    if not offset["pedestal_lo_v"] < offset["pedestal_mid_v"] < offset["pedestal_hi_v"]:
        raise ModelError("the pedestal levels are in the wrong order")
    if noise["noise_uv"] < 0:
        raise ModelError(f"noise {noise['noise_uv']} uV is negative")

    # The full-scale read settles at the top of the span, so its crossover sets the constant.
    return {
        "cap_ratio": capacitors["cap_ratio"],
        "feedback": capacitors["feedback"],
        "gain_lo_db": opamp["gain_lo_db"],
        "gain_hi_db": opamp["gain_hi_db"],
        "span_lo_v": opamp["out_lo_v"],
        "span_hi_v": opamp["out_hi_v"],
        "offset_mv": offset["offset_mv"],
        "step_mv": offset["step_mv"],
        "half_step_mv": offset["half_step_mv"],
        "pedestal_lo_v": offset["pedestal_lo_v"],
        "pedestal_mid_v": offset["pedestal_mid_v"],
        "pedestal_hi_v": offset["pedestal_hi_v"],
        "pedestal_lo_mv": offset["pedestal_lo_mv"],
        "pedestal_mid_mv": offset["pedestal_mid_mv"],
        "pedestal_hi_mv": offset["pedestal_hi_mv"],
        "tau_ns": settling_tau_ns(opamp["crossing_hi_hz"]),
        "noise_uv": noise["noise_uv"],
    }


def plusargs(parameters, noise=False, seed=1, gain=RESET_GAIN):
    """Plusargs of the model; gain is the mode whose block decks gave the parameters."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError("missing model parameters: " + ", ".join(missing))
    if gain not in GAINS:
        raise ModelError(f"gain {gain} is not a mode")
    arguments = [f"+{name}={parameters[name]:.10g}" for name in PARAMETERS]
    return arguments + [f"+noise={1 if noise else 0}", f"+seed={int(seed)}", f"+gain={gain}"]


def compile_model(work_dir, name="model.vvp", logic=(TRIM_LOGIC,), testbench=MODEL_BENCH, defines=()):
    """Compile the model, its testbench and a view of trim_logic into work_dir/name."""
    output = Path(work_dir) / name
    command = ["iverilog", "-g2012", *defines, "-o", str(output),
               *[str(path) for path in logic], str(MODEL), str(testbench)]
    completed = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    if completed.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed: {completed.stdout.strip()[-800:]}")
    return output


def run_model(program, arguments, work_dir):
    completed = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=work_dir,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    if completed.returncode != 0:
        raise ModelError(f"vvp exited with {completed.returncode}: {completed.stdout.strip()[-800:]}")
    check_log(completed.stdout)
    return completed.stdout


def read_arguments(read):
    return ["+mode=read", f"+vcm_v={read['vcm_v']:.10g}", f"+col_rst_v={read['col_rst_v']:.10g}",
            f"+col_sig_v={read['col_sig_v']:.10g}"]


def agreement(read, model_levels):
    """Full-scale error at the hold node in mV and the model's gain, from both reads."""
    signal = read["col_rst_v"] - read["col_sig_v"]
    if not signal > 0:
        raise ModelError(f"the column did not fall in the transistors' read ({signal} V)")
    error_mv = 1e3 * abs(model_levels["full_out_v"] - read["out_v"])
    gain = (model_levels["full_out_v"] - model_levels["zero_out_v"]) / signal
    return error_mv, gain


def end_point_inl_pct(signals, outputs):
    """Largest deviation from the line through the first and last points, in % of the 0.8 V span."""
    if len(signals) != len(outputs) or len(signals) < 3:
        raise ModelError("a ramp needs three points or more, each with its output")
    if signals[-1] == signals[0]:
        raise ModelError("the ramp's end points have the same signal")
    slope = (outputs[-1] - outputs[0]) / (signals[-1] - signals[0])
    deviations = [output - outputs[0] - slope * (signal - signals[0]) for signal, output in zip(signals, outputs)]
    return 100 * max(abs(deviation) for deviation in deviations) / SPAN_V


def rms(values):
    if len(values) < 2:
        raise ModelError("an rms needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
