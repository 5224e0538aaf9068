"""Model bench: block decks set the model's parameters, then the model and the transistors read full scale."""

import os
import subprocess
import sys
from pathlib import Path

from enna import model
from enna.model import ModelError

BENCHES = model.ROOT / "benches"
COLUMN = model.ROOT / "cells" / "enna_column.spice"

# the column as read.sp instantiates it
COLUMN_INSTANCE = "Xcol vdd vss ibias vcm col rst amp hold sclk sdi load reset sdo out enna_column"

NOMINAL_SEED = 1
PARAMETER_FILE = "model_parameters.txt"


def required_environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def existing_file(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    return path


def include(path):
    return f'.include "{existing_file(path)}"'


def mode_gain(value):
    """The gain mode of a run, from SIGNOFF_GAIN; a run without it reads at gain 4, the reset mode."""
    if value is None or value == "":
        return model.RESET_GAIN
    try:
        gain = float(value)
    except ValueError:
        raise ModelError(f"gain {value!r} is not a number") from None
    if gain not in model.GAINS:
        raise ModelError(f"gain {value} is not a mode; the modes are " + ", ".join(map(str, model.GAINS)))
    return int(gain)


def block_deck(title, header, netlist, fragment, parameters=()):
    lines = [title, include(header), include(netlist)]
    lines += [f".param {name} = {value:.10g}" for name, value in parameters]
    lines += [include(BENCHES / fragment), ".end", ""]
    return "\n".join(lines)


def read_deck(header, netlist, gain):
    lines = [
        "enna-column model bench: full-scale read of the column on transistors",
        include(header),
        include(netlist),
        include(BENCHES / "column_bench.spice"),
        include(BENCHES / "read_clocks.spice"),
        include(COLUMN),
        "",
        COLUMN_INSTANCE,
        "",
        f".param gain = {gain}",
        include(BENCHES / "code16.spice"),
        include(BENCHES / "model_read.spice"),
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_ngspice(run_dir, name, deck):
    (run_dir / f"{name}.sp").write_text(deck)
    log = run_dir / f"{name}.log"
    completed = subprocess.run(
        ["ngspice", "-b", f"{name}.sp", "-o", log.name],
        cwd=run_dir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    text = log.read_text(errors="replace") if log.is_file() else ""
    if completed.returncode != 0:
        raise ModelError(f"ngspice on {name} exited with {completed.returncode}: {completed.stdout.strip()[-400:]}")
    if not text:
        raise ModelError(f"ngspice wrote no log for {name}")
    model.check_log(text)
    return text


def block_parameters(run_dir, header, netlist, gain):
    mode = [("gain", gain)]
    capacitors = model.parse_figures(
        run_ngspice(run_dir, "capacitors", block_deck("model bench: cds capacitors", header, netlist,
                                                      "model_capacitors.spice", mode)),
        model.CAPACITOR_FIGURES)
    opamp = model.parse_figures(
        run_ngspice(run_dir, "opamp", block_deck("model bench: op-amp gain and loop crossover", header, netlist,
                                                 "model_opamp.spice", mode + [("feedback", capacitors["feedback"])])),
        model.OPAMP_FIGURES)
    offset = model.parse_figures(
        run_ngspice(run_dir, "offset", block_deck("model bench: offset, DAC step and pedestal", header, netlist,
                                                  "model_offset.spice", mode)),
        model.OFFSET_FIGURES)
    noise = model.parse_figures(
        run_ngspice(run_dir, "noise", block_deck("model bench: noise of the blocks", header, netlist,
                                                 "model_noise.spice", mode)),
        model.NOISE_FIGURES)
    return model.model_parameters(capacitors, opamp, offset, noise)


def run():
    header = existing_file(required_environment("SIGNOFF_HEADER"))
    netlist = existing_file(required_environment("SIGNOFF_NETLIST"))
    run_dir = Path(required_environment("SIGNOFF_DIR")).resolve()
    seed = int(os.environ.get("SIGNOFF_SEED") or NOMINAL_SEED)
    gain = mode_gain(os.environ.get("SIGNOFF_GAIN"))

    parameters = block_parameters(run_dir, header, netlist, gain)
    arguments = model.plusargs(parameters, noise=False, seed=seed, gain=gain)
    (run_dir / PARAMETER_FILE).write_text("\n".join(arguments) + "\n")

    read = model.parse_figures(run_ngspice(run_dir, "read", read_deck(header, netlist, gain)), model.READ_FIGURES)

    program = model.compile_model(run_dir)
    levels = model.parse_figures(model.run_model(program, arguments + model.read_arguments(read), run_dir),
                                 ("zero_out_v", "full_out_v"))
    error_mv, model_gain = model.agreement(read, levels)

    print(f"mode_gain = {gain}")
    for name in model.PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"swing_mv = {read['swing_mv']:.4f}")
    print(f"transistor_out_v = {read['out_v']:.6f}")
    print(f"model_out_v = {levels['full_out_v']:.6f}")
    print(f"gain = {model_gain:.5f}")
    print(f"fs_error_mv = {error_mv:.4f}")


def main():
    try:
        run()
    except (ModelError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
