#!/usr/bin/env python3
"""Place and route trim_logic with the kit's stock ORFS flow, then time it at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
NETLIST = ROOT / "build" / "trim_logic.gl.v"
WORK = ROOT / "build" / "flow"

DESIGN = "trim_logic"
PLATFORM = "sky130hd"
CORES = 2
CORNERS = ("slow", "fast")
FLOW_MINUTES = 20
STA_MINUTES = 2

ROUTE_ERRORS_KEY = "detailedroute__route__drc_errors"
ANTENNA_NETS_KEY = "detailedroute__antenna__violating__nets"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SECTION_LINE = re.compile(r"^== (\w+)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# report parsing

def route_violations(metrics_text, drc_report_text):
    """Detailed-routing DRC errors plus antenna nets, from the route metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    counts = {}
    for key in (ROUTE_ERRORS_KEY, ANTENNA_NETS_KEY):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: {key} is {value!r}")
        counts[key] = value

    # The router leaves an empty report when it ends clean, so the two must agree.
    reported = sum(1 for line in drc_report_text.splitlines() if line.strip().startswith("violation type:"))
    if reported != counts[ROUTE_ERRORS_KEY]:
        raise FlowError(f"route DRC report lists {reported} violations, metrics {counts[ROUTE_ERRORS_KEY]}")
    return counts[ROUTE_ERRORS_KEY] + counts[ANTENNA_NETS_KEY]


def sections(text):
    """Text under each '== NAME' marker that the timing script prints."""
    found = {}
    marks = list(SECTION_LINE.finditer(text))
    for mark, following in zip(marks, marks[1:] + [None]):
        end = following.start() if following else len(text)
        if mark.group(1) in found:
            raise FlowError(f"timing log has section {mark.group(1)} twice")
        found[mark.group(1)] = text[mark.end():end]
    return found


def corner_slacks(text):
    """Setup and hold slack in ns from one corner's timing log."""
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise FlowError(f"timing: {line.strip()}")

    parts = sections(text)
    for name in ("setup_check", "electrical", "slack"):
        if name not in parts:
            raise FlowError(f"timing log has no section {name}")
    for name in ("setup_check", "electrical"):
        if parts[name].strip():
            raise FlowError(f"timing {name} not clean: {parts[name].strip().splitlines()[0]}")

    slacks = {}
    for match in SLACK_LINE.finditer(parts["slack"]):
        kind = match.group(1)
        if kind in slacks:
            raise FlowError(f"worst {kind} slack printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack: {match.group(0).strip()}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {match.group(2)}, so no path was timed")
        slacks[kind] = value
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FlowError("no worst slack for " + " and ".join(missing))
    return slacks["max"], slacks["min"]


# One corner is loaded at a time, so no path mixes slow and fast delays.
def timing_script(liberty, netlist, spef, sdc):
    return f"""read_liberty {liberty}
read_verilog {netlist}
link_design {DESIGN}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== paths"
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3
puts "== setup_check"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


# running

def run(command, log_path, minutes):
    with open(log_path, "w") as log:
        try:
            completed = subprocess.run(command, cwd=WORK, stdin=subprocess.DEVNULL, stdout=log,
                                       stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran out of its {minutes} minutes, see {log_path}") from None
    if completed.returncode != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited with {completed.returncode}:\n{tail}")


def flow_command(flow_home, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]


def flow_variable(flow_home, name):
    completed = subprocess.run(flow_command(flow_home, f"print-{name}"), cwd=WORK, stdin=subprocess.DEVNULL,
                               capture_output=True, text=True, timeout=60)
    match = re.search(rf"^{name}: (.+)$", completed.stdout, re.MULTILINE)
    if completed.returncode != 0 or not match:
        raise FlowError(f"flow variable {name} not found")
    return match.group(1).split()


def required_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path


def main():
    flow_home = Path(os.environ.get("FLOW_HOME") or "")
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the ORFS flow directory")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found")
    required_file(NETLIST)

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(flow_command(flow_home, "finish"), WORK / "flow.log", FLOW_MINUTES)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(required_file(logs / "5_2_route.json").read_text(),
                                  required_file(reports / "5_route_drc.rpt").read_text())

    figures = {"route_violations": violations}
    for corner in CORNERS:
        libraries = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, expected one")
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(timing_script(required_file(libraries[0]), required_file(results / "6_final.v"),
                                        required_file(results / "6_final.spef"), SDC))
        log = WORK / f"sta_{corner}.log"
        run(["sta", "-no_init", "-exit", str(script)], log, STA_MINUTES)
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = corner_slacks(log.read_text())

    report = json.loads(required_file(logs / "6_report.json").read_text())
    print(f"cell area {report['finish__design__instance__area']:.1f} um2 in a core of "
          f"{report['finish__design__core__area']:.1f} um2, die {report['finish__design__die__area']:.1f} um2")
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
