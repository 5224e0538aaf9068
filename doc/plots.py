#!/usr/bin/env python3
# Datasheet plots from the read, loop_reset, noise, trim and inl benches

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
sys.path.insert(0, str(ROOT))

from enna.datasheet import DatasheetError, band_rms, figure as printed, inl_rows, staircase_levels  # noqa: E402

CONFIG = "signoff/enna_column.toml"
VDD = 1.8

# the 200 mV row with the reset level at vdd - 0.1 V
ROW_START = 8e-6
ROW_END = 12e-6

# The wrapper ties the core's vo and vo_amp together, so the op-amp output is xcol.vo. The deck's
# calibration stays, and its reads give way to one row written out.
READ_SAVE = "save col ptx out xcol.vo rst amp hold\n"
READ_ROW = f"""\
reset
tran 2n {ROW_END} {ROW_START}
set wr_singlescale
set wr_vecnames
wrdata read.txt v(col) v(xcol.vo) v(out) v(rst) v(amp) v(hold)
end
.endc
"""

BODE_WRITE = """\
set wr_singlescale
set wr_vecnames
wrdata bode.txt tloop_db tloop_deg
"""


def fail(message):
    sys.exit(f"plots.py: {message}")


def run(command, cwd):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        fail(f"'{' '.join(command)}' exited with {result.returncode}")
    return result.stdout + result.stderr


def signoff_sim(bench, corners, *options):
    """Run one bench through signoff and return its spec folder."""
    out = ROOT / "build" / "signoff" / f"plots.{bench}"
    started = time.time()
    run(["signoff", "sim", "-j", "2", "--out", str(out), CONFIG, bench, "--corner", ",".join(corners), *options], ROOT)
    folder = out / "spec" / bench
    if not folder.is_dir() or folder.stat().st_mtime < started - 1:
        fail(f"signoff sim {bench} left no fresh {folder}")
    return folder


def bench_deck(bench, scratch):
    """Run the bench through signoff at tt and copy its generated deck into scratch."""
    folder = signoff_sim(bench, ["tt"]) / "tt"
    deck = folder / "run.sp"
    if not deck.is_file():
        fail(f"signoff sim {bench} left no {deck}")
    work = scratch / bench
    work.mkdir()
    for path in folder.glob("*.sp*"):
        shutil.copy(path, work)
    return work, deck.read_text()


def read_table(path, names, log):
    if not path.is_file():
        errors = [line for line in log.splitlines() if "rror" in line]
        fail(f"ngspice wrote no {path.name}: " + " | ".join(errors[:5]))
    with open(path) as table:
        header = table.readline().split()
    wanted = [header[0]] + names
    if header != wanted:
        fail(f"{path.name} has columns {header}, expected {wanted}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
        fail(f"{path.name} holds no usable data")
    return data


def figure(log, key):
    try:
        return printed(log, key)
    except DatasheetError as error:
        fail(str(error))


def high_spans(time_us, level):
    """Intervals where a clock is above vdd/2."""
    high = level > VDD / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    bounds = [time_us[0]] + list(time_us[edges]) + [time_us[-1]]
    state = high[0]
    spans = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if state:
            spans.append((start, stop))
        state = not state
    return spans


def plot_read(scratch):
    work, deck = bench_deck("read", scratch)
    deck, saves = re.subn(r"^save\b[^\n]*\n", READ_SAVE, deck, flags=re.M)
    deck, reads = re.subn(r"^reset\n.*?^\.endc\b[^\n]*\n", READ_ROW, deck, flags=re.M | re.S)
    if saves != 1 or reads != 1:
        fail("read deck has no single save line and reset before its reads")
    (work / "run.sp").write_text(deck)
    log = run(["ngspice", "-b", "run.sp"], work)

    names = ["v(col)", "v(xcol.vo)", "v(out)", "v(rst)", "v(amp)", "v(hold)"]
    data = read_table(work / "read.txt", names, log)
    time_us = (data[:, 0] - ROW_START) * 1e6

    fig, (clocks, analog) = plt.subplots(
        2, 1, sharex=True, figsize=(8, 4.5), dpi=100, gridspec_kw={"height_ratios": [1, 4]}
    )

    # clock phases as a timing strip
    colors = {"rst": "tab:gray", "amp": "tab:green", "hold": "tab:purple"}
    for row, (name, column) in enumerate(zip(colors, (4, 5, 6))):
        spans = high_spans(time_us, data[:, column])
        if not spans:
            fail(f"{name} never rises in the read")
        for start, stop in spans:
            clocks.broken_barh([(start, stop - start)], (2 - row - 0.35, 0.7), color=colors[name], alpha=0.6)
            if name != "amp":
                analog.axvspan(start, stop, color=colors[name], alpha=0.12, lw=0)
    clocks.set_yticks([2, 1, 0], list(colors))
    clocks.set_ylim(-0.6, 2.6)
    clocks.tick_params(axis="y", length=0)
    clocks.set_title("Read of the 200 mV row at tt (1.8 V, 27 C), trim code 16, extracted core")

    analog.plot(time_us, data[:, 1], label="col (column line)", color="tab:blue")
    analog.plot(time_us, data[:, 2], label="vo (op-amp output)", color="tab:orange")
    analog.plot(time_us, data[:, 3], label="out (hold node)", color="tab:red", ls="--")
    analog.set_xlim(0, (ROW_END - ROW_START) * 1e6)
    analog.set_ylim(0, VDD)
    analog.set_xlabel("Time from start of read (us)")
    analog.set_ylabel("Voltage (V)")
    analog.grid(alpha=0.3)
    analog.legend(loc="center right", fontsize=9)

    fig.tight_layout()
    fig.savefig(DOC / "read_waveform.png")
    plt.close(fig)


def plot_bode(scratch):
    work, deck = bench_deck("loop_reset", scratch)
    deck, count = re.subn(r"^\.endc\b", BODE_WRITE + ".endc", deck, flags=re.M)
    if count != 1:
        fail("loop_reset deck has no single .endc")
    (work / "run.sp").write_text(deck)
    log = run(["ngspice", "-b", "run.sp"], work)

    data = read_table(work / "bode.txt", ["tloop_db", "tloop_deg"], log)
    ugf_hz = figure(log, "ugf_hz")
    pm_deg = figure(log, "pm_deg")
    frequency = data[:, 0]

    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=100)

    magnitude.semilogx(frequency, data[:, 1], color="tab:blue")
    magnitude.axhline(0, color="black", lw=0.8)
    magnitude.axvline(ugf_hz, color="tab:gray", ls=":")
    magnitude.plot(ugf_hz, 0, "o", color="tab:red")
    magnitude.annotate(
        f"unity gain {ugf_hz / 1e6:.1f} MHz",
        (ugf_hz, 0), xytext=(-12, -22), textcoords="offset points", ha="right", fontsize=9,
    )
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("Reset-loop gain at tt (1.8 V, 27 C), extracted core")
    magnitude.grid(alpha=0.3, which="both")

    crossing_deg = pm_deg - 180
    phase.semilogx(frequency, data[:, 2], color="tab:orange")
    phase.axhline(-180, color="black", lw=0.8)
    phase.axvline(ugf_hz, color="tab:gray", ls=":")
    phase.annotate(
        "", (ugf_hz, -180), xytext=(ugf_hz, crossing_deg),
        arrowprops={"arrowstyle": "<->", "color": "tab:red"},
    )
    phase.plot(ugf_hz, crossing_deg, "o", color="tab:red")
    phase.annotate(
        f"phase margin {pm_deg:.1f} deg",
        (ugf_hz, (crossing_deg - 180) / 2), xytext=(-12, 0), textcoords="offset points",
        ha="right", va="center", fontsize=9,
    )
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(min(-200, data[:, 2].min() - 10), 20)
    phase.set_yticks(np.arange(-360, 1, 90))
    phase.set_xlim(frequency[0], frequency[-1])
    phase.grid(alpha=0.3, which="both")

    fig.tight_layout()
    fig.savefig(DOC / "reset_loop_gain.png")
    plt.close(fig)


# Each phase's spectrum is written from the plot of its own noise run. The reset term is carried to
# the input by (noise gain - 1)/4 and the other two by 1/4, as the deck does for its totals.
NOISE_PHASES = (("reset", "noise1"), ("amplify", "noise3"), ("hold", "noise5"))
NOISE_WRITE = "".join(
    f"setplot {plot}\nwrdata noise_{phase}.txt onoise_spectrum\n" for phase, plot in NOISE_PHASES
)
NOISE_BANDS_HZ = (100e3, 100e6)


def plot_noise(scratch):
    work, deck = bench_deck("noise", scratch)
    # The deck's summary count keeps each device's term for its post step but leaves one point of
    # the spectrum in the plot, so the copy runs without it.
    deck, summaries = re.subn(r"^(noise .* 1G) 1000$", r"\1", deck, flags=re.M)
    if summaries != 3:
        fail(f"noise deck has {summaries} noise lines with a summary count, expected 3")
    deck, count = re.subn(r"^\.endc\b", "set wr_singlescale\nset wr_vecnames\n" + NOISE_WRITE + ".endc", deck, flags=re.M)
    if count != 1:
        fail("noise deck has no single .endc")
    (work / "run.sp").write_text(deck)
    log = run(["ngspice", "-b", "run.sp"], work)
    noise_gain = figure(log, "noise_gain")
    scale = {"reset": (noise_gain - 1) / 4, "amplify": 0.25, "hold": 0.25}

    fig, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    colors = {"reset": "tab:blue", "amplify": "tab:orange", "hold": "tab:green"}
    for phase, _ in NOISE_PHASES:
        data = read_table(work / f"noise_{phase}.txt", ["onoise_spectrum"], log)
        frequency, density = data[:, 0], data[:, 1] * scale[phase]
        total_uv = 1e6 * band_rms(frequency, density)
        low, high = NOISE_BANDS_HZ
        bands_uv = [1e6 * band_rms(frequency, density, start, stop)
                    for start, stop in ((frequency[0], low), (low, high), (high, frequency[-1]))]
        printed_uv = figure(log, f"{phase}_uv")
        if abs(total_uv - printed_uv) > 0.02 * printed_uv:
            fail(f"{phase} spectrum integrates to {total_uv:.1f} uV against the deck's {printed_uv:.1f} uV")
        print(f"noise {phase}: {total_uv:.1f} uV rms; {bands_uv[0]:.1f} uV below 100 kHz, "
              f"{bands_uv[1]:.1f} uV from 100 kHz to 100 MHz, {bands_uv[2]:.1f} uV above")
        axes.loglog(frequency, 1e9 * density, color=colors[phase], label=f"{phase}, {total_uv:.0f} uV rms")

    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred density (nV/rtHz)")
    axes.set_title("Noise of the three phases at tt (1.8 V, 27 C), .noise, extracted core")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=9)
    fig.tight_layout()
    fig.savefig(DOC / "noise_spectrum.png")
    plt.close(fig)


# The trim rows carry mismatch or a temperature of their own, so the nominal staircase is asked
# for at the corner's own temperature with sampling off. That also runs the hot row's 1.7 V case,
# which is left out here.
def plot_staircase():
    folder = signoff_sim("trim", ["tt"], "--samples", "0", "--at", "temp=27")
    runs = [path for path in sorted(folder.glob("*/trim_search.txt")) if "_vdd_" not in path.parent.name]
    if len(runs) != 1:
        fail(f"expected one nominal trim run at tt, found {len(runs)} in {folder}")
    try:
        reset_mv, levels_mv = staircase_levels(runs[0].read_text())
    except DatasheetError as error:
        fail(f"{runs[0]}: {error}")
    steps = np.diff(levels_mv)
    print(f"staircase {runs[0].parent.name}: steps {steps.min():.3f} to {steps.max():.3f} mV, "
          f"mean {(levels_mv[-1] - levels_mv[0]) / 31:.3f} mV, reset state {reset_mv:+.3f} mV")

    codes = np.arange(levels_mv.size)
    fig, (levels, errors) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})
    levels.step(codes, levels_mv, where="mid", color="tab:blue")
    levels.plot(codes, levels_mv, ".", color="tab:blue")
    levels.axhline(reset_mv, color="tab:gray", ls=":", label=f"reset state {reset_mv:+.2f} mV")
    levels.set_ylabel("Level, input-referred (mV)")
    levels.set_title("Trim DAC staircase at tt (1.8 V, 27 C), no mismatch, extracted core")
    levels.grid(alpha=0.3)
    levels.legend(loc="upper left", fontsize=9)

    errors.bar(codes[1:] - 0.5, steps, width=0.6, color="tab:orange")
    errors.axhline(1.2, color="tab:red", ls="--", lw=0.8, label="1.2 mV limit")
    errors.set_ylim(0.9, 1.25)
    errors.set_ylabel("Step (mV)")
    errors.set_xlabel("Code")
    errors.set_xlim(-0.8, levels_mv.size - 0.2)
    errors.grid(alpha=0.3)
    errors.legend(loc="lower right", fontsize=9)

    fig.tight_layout()
    fig.savefig(DOC / "dac_staircase.png")
    plt.close(fig)


def plot_inl():
    corners = ["ss_cold", "ff_hot"]
    folder = signoff_sim("inl", corners)

    fig, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    for corner, color in zip(corners, ("tab:blue", "tab:red")):
        log_path = folder / corner / "run.log"
        if not log_path.is_file():
            fail(f"no {log_path}")
        log = log_path.read_text(errors="replace")
        try:
            swing_mv, deviation_mv = inl_rows(log)
        except DatasheetError as error:
            fail(f"{log_path}: {error}")
        inl_pct = figure(log, "inl_pct")
        share_pct = 100 * deviation_mv / 800
        if abs(np.max(np.abs(share_pct)) - inl_pct) > 0.01 * inl_pct + 1e-4:
            fail(f"{corner}: rows give {np.max(np.abs(share_pct)):.4f}% against inl_pct {inl_pct:.4f}%")
        print(f"inl {corner}: {inl_pct:.4f}% over {swing_mv[-1]:.1f} mV of column swing")
        axes.plot(swing_mv, share_pct, "o-", color=color, label=f"{corner}, INL {inl_pct:.3f}%")

    axes.axhline(0, color="black", lw=0.8)
    axes.set_xlabel("Column swing Vrst - Vsig (mV)")
    axes.set_ylabel("Error from end-point line (% of 0.8 V)")
    axes.set_title("Linearity ramp, nine reads, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=9)
    fig.tight_layout()
    fig.savefig(DOC / "inl.png")
    plt.close(fig)


PLOTS = ("read_waveform.png", "reset_loop_gain.png", "noise_spectrum.png", "dac_staircase.png", "inl.png")


def main():
    with tempfile.TemporaryDirectory(prefix="enna_plots_") as folder:
        scratch = Path(folder)
        plot_read(scratch)
        plot_bode(scratch)
        plot_noise(scratch)
    plot_staircase()
    plot_inl()
    for name in PLOTS:
        print(f"wrote doc/{name} ({(DOC / name).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
