#!/usr/bin/env python3
# Datasheet plots from the read and loop_reset benches at tt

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


def bench_deck(bench, scratch):
    """Run the bench through signoff at tt and copy its generated deck into scratch."""
    started = time.time()
    run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], ROOT)
    folder = ROOT / "build" / "signoff" / f"enna_column.sim.{bench}" / "spec" / bench / "tt"
    deck = folder / "run.sp"
    if not deck.is_file() or deck.stat().st_mtime < started - 1:
        fail(f"signoff sim {bench} left no fresh {deck}")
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
    match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
    if not match:
        fail(f"ngspice printed no {key}")
    return float(match.group(1))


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
    clocks.set_title("Read of the 200 mV row at tt (1.8 V, 27 C), trim code 16")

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
    magnitude.set_title("Reset-loop gain at tt (1.8 V, 27 C)")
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
    fig.savefig(DOC / "opamp_bode.png")
    plt.close(fig)


def main():
    with tempfile.TemporaryDirectory(prefix="enna_plots_") as folder:
        scratch = Path(folder)
        plot_read(scratch)
        plot_bode(scratch)
    for name in ("read_waveform.png", "opamp_bode.png"):
        print(f"wrote doc/{name} ({(DOC / name).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
