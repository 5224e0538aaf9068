"""Logic bench: the self-checking testbench around the model, on the RTL and on the mapped netlist."""

import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from enna import model
from enna.model import ModelError

TESTBENCH = model.ROOT / "model" / "tb_logic.sv"
MAPPED = model.ROOT / "build" / "trim_logic.gl.v"
CELL_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
FINISHED = "logic bench finished"
REPORTED = 20

# Ideal blocks around the logic: no offset or pedestal and a half unit of exactly half a step,
# which tb_logic.sv assumes (STEP_MV).
PARAMETERS = {
    "cap_ratio": 4.0, "feedback": 0.19, "gain_lo_db": 100.0, "gain_hi_db": 100.0,
    "span_lo_v": 0.5, "span_hi_v": 1.3, "offset_mv": 0.0, "step_mv": 4.5, "half_step_mv": 2.25,
    "pedestal_lo_v": 0.5, "pedestal_mid_v": 0.9, "pedestal_hi_v": 1.3,
    "pedestal_lo_mv": 0.0, "pedestal_mid_mv": 0.0, "pedestal_hi_mv": 0.0,
    "tau_ns": 90.0, "noise_uv": 0.0,
}

# Yosys' own cells ($_DFF_..., $_AND_ ...) left in a netlist, or written out as always blocks,
# mean it was not mapped to the kit.
_GENERIC_CELL = re.compile(r"^\s*(\\?\$_\w+_\s|always\b)", re.MULTILINE)
_KIT_FLOP = re.compile(r"\bsky130_fd_sc_hd__df\w+")


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    paths = [Path(pdk_root) / CELL_LIBRARY / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError("kit cell models not found: " + ", ".join(missing))
    return paths


def mapped_netlist(path=MAPPED):
    if not path.is_file():
        raise ModelError(f"{path} does not exist; make logic writes it")
    text = path.read_text()
    if _GENERIC_CELL.search(text):
        raise ModelError(f"{path} holds cells that are not the kit's")
    if "module trim_logic" not in text:
        raise ModelError(f"{path} has no module trim_logic")
    if not _KIT_FLOP.search(text):
        raise ModelError(f"{path} has no kit flip-flops")
    return path


def counts(text):
    if FINISHED not in text:
        raise ModelError("the testbench stopped before its end")
    figures = model.parse_figures(text, ("failures", "unknown_outputs"))
    return int(figures["failures"]), int(figures["unknown_outputs"])


def run_view(work_dir, name, logic, defines=()):
    program = model.compile_model(work_dir, f"{name}.vvp", logic=logic, testbench=TESTBENCH, defines=defines)
    text = model.run_model(program, model.plusargs(PARAMETERS), work_dir)
    (Path(work_dir) / f"{name}.log").write_text(text)
    reports = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in reports[:REPORTED]:
        print(f"{name}: {line}", file=sys.stderr)
    return counts(text)


def run(work_dir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")

    views = {
        "rtl": run_view(work_dir, "rtl", (model.TRIM_LOGIC,)),
        "gate": run_view(work_dir, "gate", (*cell_models(), mapped_netlist()), GATE_DEFINES),
    }
    for name, (failures, unknowns) in views.items():
        print(f"{name}_failures = {failures}")
        print(f"{name}_unknown_outputs = {unknowns}")
    print(f"failures = {sum(failures for failures, _ in views.values())}")
    print(f"unknown_outputs = {sum(unknowns for _, unknowns in views.values())}")


def main():
    try:
        work_dir = os.environ.get("SIGNOFF_DIR")
        if work_dir:
            run(Path(work_dir).resolve())
        else:
            with tempfile.TemporaryDirectory() as scratch:
                run(Path(scratch))
    except (ModelError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
