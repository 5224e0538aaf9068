"""Long records on the column model: linearity ramp, noise record and the trim search over mismatch."""

import argparse
import concurrent.futures
import subprocess
import sys
from collections import defaultdict, deque
from pathlib import Path

import numpy as np

from enna import model, trim
from enna.model import ModelError

CONFIG = "signoff/enna_column.toml"
BUILD = model.ROOT / "build"
RECORDS = BUILD / "model"

RAMP_POINTS = 41
FULL_SIGNAL_V = 0.2
COLUMN_RESET_V = 1.6
VCM_V = 0.5
NOISE_FRAMES = 1000
NOISE_CODE = 16
TRIM_SAMPLES = 1000
TRIM_FRAMES = 2 * trim.FRAMES_PER_DECISION
TRIM_LIMIT_MV = 1.0
SPREAD_SAMPLES = 30
SPREAD_FIGURES = ("offset_mv", "step_mv", "half_step_mv")
SEED = 1
JOBS = 2

# block figures of each mode's trim record, which the tests run the search on again
CASES = model.ROOT / "tests" / "cases"


def trim_case_path(gain):
    return CASES / f"model_trim_gain{gain}.txt"


def signoff_sim(bench, corner, out, samples=None, gain=None):
    command = ["signoff", "sim", "-j", str(JOBS), "--out", str(out), CONFIG, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    if gain is not None:
        command += ["--at", f"gain={gain}"]
    print("$ " + " ".join(command), flush=True)
    completed = subprocess.run(command, cwd=model.ROOT, stdin=subprocess.DEVNULL)

    # A gain overrides every row's own, so rows of the other modes miss and signoff exits with 1;
    # the caller then reads the run's figures, which a failed bench leaves missing.
    if completed.returncode != 0 and not (gain is not None and completed.returncode == 1):
        raise ModelError(f"signoff sim {bench} --corner {corner} exited with {completed.returncode}")
    return Path(out) / "spec" / bench


def parameter_file(path):
    """Model parameters from the plusargs file that the model bench writes."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    text = "\n".join(line.lstrip("+") for line in path.read_text().splitlines())
    return model.parse_figures(text, model.PARAMETERS)


def run_folder(bench_dir, corner, gain=None):
    """A run's folder: CORNER alone, or CORNER_gain_G.0 for a run with a gain."""
    if gain is None:
        return bench_dir / corner
    folders = [folder for folder in bench_dir.glob(f"{corner}_gain_*")
               if float(folder.name.rsplit("_", 1)[1]) == gain]
    if len(folders) != 1:
        raise ModelError(f"{len(folders)} run folders for {corner} at gain {gain} in {bench_dir}")
    return folders[0]


def model_run(corner, gain=None):
    out = BUILD / "signoff" / (f"model_{corner}" if gain is None else f"model_{corner}_gain{gain}")
    run_dir = run_folder(signoff_sim("model", corner, out, gain=gain), corner, gain)
    parameters = parameter_file(run_dir / "model_parameters.txt")
    log = run_dir / "command.log"
    if not log.is_file():
        raise ModelError(f"{log} does not exist")
    figures = model.parse_figures(log.read_text(), ("gain", "mode_gain"))
    if gain is not None and figures["mode_gain"] != gain:
        raise ModelError(f"the model bench ran at gain {figures['mode_gain']}, not {gain}")
    return parameters, figures["gain"]


# Each record compiles its own copy, so that two records can run side by side.
def compiled_model(record):
    RECORDS.mkdir(parents=True, exist_ok=True)
    return model.compile_model(RECORDS, f"{record}.vvp")


# linearity ramp

def ramp_levels(text):
    signals, outputs = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["ramp"]:
            continue
        if (len(fields) != 8 or fields[2:4] != ["signal_v", "="] or fields[5:7] != ["out_v", "="]
                or int(fields[1]) != len(signals)):
            raise ModelError(f"garbled ramp line: {line}")
        signals.append(float(fields[4]))
        outputs.append(float(fields[7]))
    if len(signals) != RAMP_POINTS:
        raise ModelError(f"{len(signals)} ramp points, expected {RAMP_POINTS}")
    return signals, outputs


def ramp(corners):
    program = compiled_model("ramp")
    lines = []
    for corner in corners:
        parameters, _ = model_run(corner)
        text = model.run_model(program, model.plusargs(parameters) + [
            "+mode=ramp", f"+vcm_v={VCM_V}", f"+col_rst_v={COLUMN_RESET_V}",
            f"+full_signal_v={FULL_SIGNAL_V}", f"+points={RAMP_POINTS}"], RECORDS)
        model_inl = model.end_point_inl_pct(*ramp_levels(text))

        inl_log = signoff_sim("inl", corner, BUILD / "signoff" / f"inl_{corner}") / corner / "run.log"
        transistor_inl = model.parse_figures(inl_log.read_text(), ("inl_pct",))["inl_pct"]
        lines.append(f"{corner}: model inl_pct = {model_inl:.4f} over {RAMP_POINTS} points, "
                     f"transistors inl_pct = {transistor_inl:.4f}")
    return lines


# noise record

def frame_levels(text, frames=NOISE_FRAMES):
    levels = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["frame"]:
            continue
        if len(fields) != 5 or fields[2:4] != ["out_v", "="] or int(fields[1]) != len(levels):
            raise ModelError(f"garbled frame line: {line}")
        levels.append(float(fields[4]))
    if len(levels) != frames:
        raise ModelError(f"{len(levels)} frames, expected {frames}")
    return levels


def noise():
    parameters, gain = model_run("tt")
    text = model.run_model(compiled_model("noise"), model.plusargs(parameters, noise=True, seed=SEED) + [
        "+mode=frames", f"+vcm_v={VCM_V}", f"+col_rst_v={COLUMN_RESET_V}",
        f"+frames={NOISE_FRAMES}", f"+code={NOISE_CODE}"], RECORDS)
    measured_uv = 1e6 * model.rms(frame_levels(text)) / gain
    return [f"tt: {NOISE_FRAMES} frames at code {NOISE_CODE}, rms {measured_uv:.1f} uV input-referred, "
            f"model given noise_uv = {parameters['noise_uv']:.1f}"]


# trim search over mismatch samples

def spread(sample_logs):
    """Mean and standard deviation of each spread figure over the mismatch samples' logs."""
    values = defaultdict(list)
    for log in sample_logs:
        figures = model.parse_figures(Path(log).read_text(), SPREAD_FIGURES)
        for name in SPREAD_FIGURES:
            values[name].append(figures[name])
    if len(values[SPREAD_FIGURES[0]]) < 2:
        raise ModelError("a spread needs two mismatch samples or more")
    return {name: (float(np.mean(values[name])), float(np.std(values[name], ddof=1))) for name in SPREAD_FIGURES}


def draw_samples(figure_spread, count, seed=SEED):
    generator = np.random.default_rng(seed)
    columns = [generator.normal(*figure_spread[name], size=count) for name in SPREAD_FIGURES]
    return list(zip(*columns))


def frame_record(text, gain=model.RESET_GAIN):
    """Frames by (sample, code), input-referred in mV at the mode's gain, in the order they were read."""
    frames = defaultdict(list)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"garbled record line: {line}")
        frames[(int(fields[0]), int(fields[1]))].append(1e3 * float(fields[2]) / gain)
    return frames


def record_frames(program, parameters, samples, frames, noisy, name, work_dir=RECORDS, gain=model.RESET_GAIN):
    """Run the trim mode on `samples` in JOBS parts and join their records."""
    parts = [samples[index::JOBS] for index in range(JOBS)]
    paths = []
    for index, part in enumerate(parts):
        path = Path(work_dir) / f"{name}_samples_{index}.txt"
        path.write_text("".join(f"{offset:.6f} {step:.6f} {half:.6f}\n" for offset, step, half in part))
        paths.append(path)

    def run_part(index):
        record = Path(work_dir) / f"{name}_record_{index}.txt"
        model.run_model(program, model.plusargs(parameters, noise=noisy, seed=SEED + index, gain=gain) + [
            "+mode=trim", f"+vcm_v={VCM_V}", f"+col_rst_v={COLUMN_RESET_V}", f"+frames={frames}",
            f"+samples={paths[index]}", f"+record={record}"], work_dir)
        return frame_record(record.read_text(), gain)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        records = list(pool.map(run_part, range(JOBS)))

    # part k holds samples k, k + JOBS, ... numbered from 0 within the part
    joined = {}
    for index, record in enumerate(records):
        for (sample, code), values in record.items():
            joined[(sample * JOBS + index, code)] = values
    return joined


def trim_sample(levels, noisy_frames):
    """Search one sample on its noisy frames; the residual is the noiseless level at the chosen code."""
    queues = {code: deque(noisy_frames[code]) for code in range(trim.TOP_CODE + 1)}

    def read_frame(code):
        if not queues[code]:
            raise ModelError(f"the record ran out of frames at code {code}")
        return queues[code].popleft()

    result = trim.search(read_frame)
    return result.code, abs(levels[result.code])


def trim_summary(residuals, limit_mv=TRIM_LIMIT_MV):
    if not residuals:
        raise ModelError("no trimmed samples")
    worst = max(residuals)
    within = sum(residual <= limit_mv for residual in residuals) / len(residuals)
    return worst, within


def prove_trim(parameters, figure_spread, gain, count, work_dir, seed=SEED):
    """Search `count` model samples drawn from the spread; offsets before trim and residuals, mV input-referred."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    samples = draw_samples(figure_spread, count, seed)
    program = model.compile_model(work_dir, f"trim_gain{gain}.vvp")
    noiseless = record_frames(program, parameters, samples, 1, False, f"levels_gain{gain}", work_dir, gain)
    noisy = record_frames(program, parameters, samples, TRIM_FRAMES, True, f"frames_gain{gain}", work_dir, gain)

    residuals, before = [], []
    for sample in range(count):
        try:
            levels = [noiseless[(sample, code)][0] for code in range(trim.TOP_CODE + 1)]
            frames = {code: noisy[(sample, code)] for code in range(trim.TOP_CODE + 1)}
        except KeyError:
            raise ModelError(f"the record has no frames of sample {sample} at every code") from None
        _, residual = trim_sample(levels, frames)
        residuals.append(residual)
        before.append(abs(levels[16]))
    return before, residuals


# each mode's trim record keeps its block figures as a test case

def write_trim_case(path, gain, parameters, figure_spread, source):
    lines = [f"* {source}", f"gain = {gain}"]
    lines += [f"{name} = {parameters[name]:.10g}" for name in model.PARAMETERS]
    for name, (mean, sd) in figure_spread.items():
        lines += [f"{name}_mean = {mean:.10g}", f"{name}_sd = {sd:.10g}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_trim_case(path):
    """Mode, model parameters and spread of a trim case file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    spread_names = [f"{name}_{part}" for name in SPREAD_FIGURES for part in ("mean", "sd")]
    figures = model.parse_figures(path.read_text(), ("gain", *model.PARAMETERS, *spread_names))
    gain = figures["gain"]
    if gain not in model.GAINS:
        raise ModelError(f"{path}: gain {gain} is not a mode")
    parameters = {name: figures[name] for name in model.PARAMETERS}
    figure_spread = {name: (figures[f"{name}_mean"], figures[f"{name}_sd"]) for name in SPREAD_FIGURES}
    for name, (_, sd) in figure_spread.items():
        if sd < 0:
            raise ModelError(f"{path}: {name} has a negative spread")
    return int(gain), parameters, figure_spread


def trim_on_model(gains):
    lines = []
    for gain in gains:
        out = BUILD / "signoff" / f"model_offset_mc_gain{gain}"
        bench_dir = signoff_sim("model_offset", "tt", out, samples=SPREAD_SAMPLES, gain=gain)
        logs = sorted(log for log in bench_dir.glob("tt_gain_*_sample_*/run.log")
                      if float(log.parent.name.split("_")[2]) == gain)
        if len(logs) != SPREAD_SAMPLES:
            raise ModelError(f"{len(logs)} mismatch sample logs at gain {gain}, expected {SPREAD_SAMPLES}")
        figure_spread = spread(logs)
        parameters, _ = model_run("tt", gain)
        write_trim_case(trim_case_path(gain), gain, parameters, figure_spread,
                        f"make model-trim: model bench and {SPREAD_SAMPLES} samples of model_offset at tt, "
                        f"gain {gain}")

        before, residuals = prove_trim(parameters, figure_spread, gain, TRIM_SAMPLES, RECORDS)
        worst, within = trim_summary(residuals)
        lines += [f"gain {gain}: spread over {SPREAD_SAMPLES} mismatch samples of model_offset at tt:"]
        lines += [f"  {name} mean {mean:.4f} sd {sd:.4f}" for name, (mean, sd) in figure_spread.items()]
        lines += [
            f"  {TRIM_SAMPLES} model samples, {trim.FRAMES_PER_DECISION} frames a decision, "
            f"frame noise {parameters['noise_uv']:.1f} uV rms",
            f"  offset at code 16 before trim: worst {max(before):.3f} mV",
            f"  after trim: worst residual {worst:.3f} mV, {100 * within:.1f}% within {TRIM_LIMIT_MV:g} mV",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("ramp", "noise", "trim"))
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--gains", nargs="+", type=int, default=list(model.GAINS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "ramp":
            lines = ramp(arguments.corners)
        elif arguments.record == "noise":
            lines = noise()
        else:
            lines = trim_on_model(arguments.gains)
    except (ModelError, trim.TrimError, ValueError, OSError) as error:
        print(f"model {arguments.record} failed: {error}", file=sys.stderr)
        return 1
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{arguments.record}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
