#!/usr/bin/env python3
# Hand sizing against simulation: writes doc/sizing_table.rst from the runs of make sizing

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enna.datasheet import BOLTZMANN, DatasheetError, figure, figure_values, staircase_levels, thermal_voltage  # noqa: E402

CORNERS = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0}


# kit densities of cap_mim_m3_1 (area and perimeter) and gate oxide of the 1.8 V devices
def mim(width_um, length_um):
    return 2.0e-15 * width_um * length_um + 0.19e-15 * 2 * (width_um + length_um)


COX_N = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12
COX_P = 3.9 * 8.854e-12 / 4.23e-9 * 1e-12

# sizes and currents from cells/ and benches/column_bench.spice
SLOPE = 1.5
TAIL = 10e-6
CC = mim(29.2, 29.2)
RZ = 6.5e3
CS = 4 * mim(10, 10)
CF = mim(10, 10)
CLINE = mim(31.5, 31.5) + 30e-15
CHOLD = 5 * mim(10, 10)
CNEXT = mim(31.5, 31.5)
CW_VO = 6e-15 + 5e-15
CW_OUT = 10e-15
C_D1_WIRE = 28e-15
C_D2_WIRE = 38e-15
UNIT = 5e-6 / 7 * 3.9 / 4 / 13
SWITCH_WIDTH = 3.0
SWITCH_LN = 0.15
SWITCH_LP = 0.35
NOISE_GAIN = (CS + CF) / CF


def series(a, b):
    return a * b / (a + b)


def phase_margin(fu, gm6, gm3, c1, cd1, cl):
    """Two-stage Miller model with its nulling zero, the Rz C1 pole and the mirror doublet."""
    p2 = gm6 / (2 * math.pi * (c1 + cl + c1 * cl / CC))
    zero = 1 / (2 * math.pi * CC * (RZ - 1 / gm6))
    p3 = 1 / (2 * math.pi * RZ * c1)
    mirror = gm3 / (2 * math.pi * cd1)
    lag = math.atan(fu / p2) - math.atan(fu / zero) + math.atan(fu / p3) + math.atan(fu / mirror) - math.atan(fu / (2 * mirror))
    return 90 - math.degrees(lag)


def read_log(path):
    if not path.is_file():
        sys.exit(f"sizing.py: no {path}; run make sizing")
    return path.read_text(errors="replace")


def value(text, name, path):
    try:
        return figure(text, name)
    except DatasheetError as error:
        sys.exit(f"sizing.py: {path}: {error}")


def values(text, name, path, count):
    found = figure_values(text, name)
    if len(found) != count:
        sys.exit(f"sizing.py: {path}: {name} printed {len(found)} times, expected {count}")
    return found


def corner_figures(build, corner, temp_c):
    op_path = build / "sizing" / "spec" / "operating_point" / corner / "run.log"
    op = read_log(op_path)
    get = lambda name: value(op, name, op_path)  # noqa: E731
    bench = {name: read_log(build / "sizing.column" / "spec" / name / corner / "run.log")
             for name in ("noise", "loop_reset", "loop_amplify", "opamp_gain", "read")}

    trim_runs = [path for path in sorted((build / f"sizing.trim.{corner}" / "spec" / "trim").glob("*/trim_search.txt"))
                 if "_vdd_" not in path.parent.name]
    if len(trim_runs) != 1:
        sys.exit(f"sizing.py: expected one nominal trim run at {corner}, found {len(trim_runs)}")
    try:
        _, levels = staircase_levels(trim_runs[0].read_text())
    except DatasheetError as error:
        sys.exit(f"sizing.py: {trim_runs[0]}: {error}")
    steps = [upper - lower for lower, upper in zip(levels, levels[1:])]

    kt = BOLTZMANN * (temp_c + 273.15)
    gm1 = TAIL / 2 / (SLOPE * thermal_voltage(temp_c))
    gm3, gm6 = get("gm3_us") * 1e-6, get("gm6_us") * 1e-6
    c1 = get("cgg6_ff") * 1e-15 + C_D2_WIRE
    cd1 = get("cgg3_ff") * 1e-15 + C_D1_WIRE
    fu = gm1 / (2 * math.pi * CC)
    load_reset = series(CS, CLINE) + CW_VO
    load_amplify = series(CF, CS) + CHOLD + CNEXT + CW_VO + CW_OUT
    gain = (get("gm1_us") / get("gds4_us")) * (get("gm6_us") / (get("gds6_us") + get("gds7_us")))

    # noise: the pair and mirror over the loop's bandwidth, the reset switch on Cs, the pixel
    # follower into the column line, and the hold switch
    mirror = 4 / 3 * gm3 / (SLOPE * gm1)
    opamp_reset = (1 + mirror) * SLOPE * kt / CC
    follower = SLOPE * kt / (2 * (CLINE + CS))
    reset = math.sqrt(opamp_reset + kt / CS + follower) * (NOISE_GAIN - 1) / 4
    amplify = math.sqrt(opamp_reset * NOISE_GAIN / 16 + follower)
    hold = math.sqrt(amplify ** 2 + kt / (CHOLD + CNEXT + CW_OUT) / 16)

    hold_c = CHOLD + CNEXT + CW_OUT
    gon = values(op, "hold_gon_us", op_path, 3)
    taus = values(op, "hold_tau_ns", op_path, 3)
    vovn = values(op, "hold_vovn_mv", op_path, 3)
    vovp = values(op, "hold_vovp_mv", op_path, 3)
    pedestals = []
    for overdrive_n, overdrive_p in zip(vovn, vovp):
        charge_n = COX_N * SWITCH_WIDTH * SWITCH_LN * max(overdrive_n, 0) * 1e-3
        charge_p = COX_P * SWITCH_WIDTH * SWITCH_LP * max(overdrive_p, 0) * 1e-3
        pedestals.append(abs(charge_p - charge_n) / 2 / hold_c / 4)

    return {
        "gm1": (gm1 * 1e6, get("gm1_us")),
        "gbw": (fu / 1e6, value(bench["loop_reset"], "ugf_hz", "loop_reset") / 1e6),
        "gain": (20 * math.log10(gain), get("gain_db")),
        "pm_reset": (phase_margin(fu, gm6, gm3, c1, cd1, load_reset), value(bench["loop_reset"], "pm_deg", "loop_reset")),
        "pm_amplify": (phase_margin(fu / NOISE_GAIN, gm6, gm3, c1, cd1, load_amplify),
                       value(bench["loop_amplify"], "pm_deg", "loop_amplify")),
        "noise_gain": (NOISE_GAIN, value(bench["noise"], "noise_gain", "noise")),
        "reset_uv": (reset * 1e6, value(bench["noise"], "reset_uv", "noise")),
        "amplify_uv": (amplify * 1e6, value(bench["noise"], "amplify_uv", "noise")),
        "hold_uv": (hold * 1e6, value(bench["noise"], "hold_uv", "noise")),
        "unit": (UNIT * 1e9, get("unit_na")),
        "step": (UNIT * NOISE_GAIN / (2 * gm1) * 1e3, (levels[-1] - levels[0]) / 31, min(steps), max(steps)),
        "rc": ([hold_c / (g * 1e-6) * 1e9 for g in gon], taus),
        "pedestal": (max(pedestals) * 1e3, value(bench["read"], "pedestal_mv", "read")),
        "gain_least": value(bench["opamp_gain"], "gain_db", "opamp_gain"),
    }


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def pair(figures, key, digits):
    return [f"{figures[corner][key][0]:.{digits}f} / {figures[corner][key][1]:.{digits}f}" for corner in CORNERS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", type=Path, help="the build/signoff folder of make sizing")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()

    figures = {corner: corner_figures(arguments.build, corner, temp) for corner, temp in CORNERS.items()}
    header = ["Quantity (hand / simulated)", *CORNERS]
    rows = [
        ["gm1 (uS)", *pair(figures, "gm1", 0)],
        ["GBW, reset-loop crossover (MHz)", *pair(figures, "gbw", 1)],
        ["DC gain at 0.9 V out (dB)", *pair(figures, "gain", 1)],
        ["Phase margin, reset loop (deg)", *pair(figures, "pm_reset", 1)],
        ["Phase margin, amplify loop (deg)", *pair(figures, "pm_amplify", 1)],
        ["Noise gain", *pair(figures, "noise_gain", 2)],
        ["Noise, reset term (uV)", *pair(figures, "reset_uv", 0)],
        ["Noise, amplify term (uV)", *pair(figures, "amplify_uv", 0)],
        ["Noise, hold term (uV)", *pair(figures, "hold_uv", 0)],
        ["DAC unit current (nA)", *pair(figures, "unit", 1)],
        ["Hold pedestal, input-referred (mV)", *pair(figures, "pedestal", 2)],
    ]
    step_rows = [[corner, f"{figures[corner]['step'][0]:.3f}", f"{figures[corner]['step'][1]:.3f}",
                  f"{figures[corner]['step'][2]:.3f} to {figures[corner]['step'][3]:.3f}"] for corner in CORNERS]
    rc_rows = [[corner] + [f"{hand:.1f} / {simulated:.1f}" for hand, simulated in zip(*figures[corner]["rc"])]
               for corner in CORNERS]

    text = [
        ".. Generated by doc/sizing.py from the runs of make sizing; rerun it rather than editing.",
        "",
        table("Op-amp, noise and hold switch", header, rows),
        table("DAC step without mismatch, input-referred (mV)",
              ["Corner", "Hand, mean", "Simulated, mean", "Simulated, least to largest"], step_rows),
        table("Hold-switch time constant, hand / simulated (ns)",
              ["Corner", "0.5 V", "0.9 V", "1.3 V"], rc_rows),
        "Least DC gain over 0.5 to 1.3 V on the extracted op-amp (``opamp_gain``): "
        + ", ".join(f"{figures[corner]['gain_least']:.1f} dB at {corner}" for corner in CORNERS) + ".",
        "",
    ]
    arguments.output.write_text("\n".join(text))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
