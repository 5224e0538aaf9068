import json
from pathlib import Path

import pytest

from enna import register_state
from enna.register_state import RegisterError

ROOT = Path(__file__).resolve().parent.parent

# A register of the synthesised shape: seven shift stages with the last one on the port sdo, the
# held code and the held gain, each driven by a kit flip-flop whose Q is its last pin.
SHIFT_BITS = [20, 21, 22, 23, 24, 25, 99]
CODE_BITS = [30, 31, 32, 33, 34]
GAIN_BITS = [40, 41]


def small_design():
    return {"modules": {"trim_logic": {
        "ports": {"sdo": {"direction": "output", "bits": [7]}, "amp": {"direction": "input", "bits": [3]}},
        "netnames": {"shift": {"bits": SHIFT_BITS}, "code": {"bits": CODE_BITS}, "gain": {"bits": GAIN_BITS}},
    }}}


def small_netlist(skip=None, gain_one_cell="sky130_fd_sc_hd__dfrtp_1"):
    lines = [".subckt trim_logic sclk sdi load reset amp sdo vdd vss"]
    number = 0
    for bit in SHIFT_BITS[:-1] + CODE_BITS + GAIN_BITS:
        if bit == skip:
            continue
        cell = "sky130_fd_sc_hd__dfrtp_1"
        if bit in (CODE_BITS[4], GAIN_BITS[0]):
            cell = "sky130_fd_sc_hd__dfstp_1"
        if bit == GAIN_BITS[1]:
            cell = gain_one_cell
        lines.append(f"X{number} sclk n1 n2 vss vss vdd vdd n{bit} {cell}")
        number += 1
    lines.append(f"X{number} sclk n1 n2 vss vss vdd vdd sdo sky130_fd_sc_hd__dfrtp_1")
    lines.append("X90 n3 vss vss vdd vdd n40 sky130_fd_sc_hd__buf_2")
    lines.append(".ends trim_logic")
    return "\n".join(lines) + "\n"


def nodesets(text):
    return {line.split("$ ")[1]: line for line in text.splitlines() if line.startswith(".nodeset")}


def test_known_register_gets_its_levels():
    lines = nodesets(register_state.nodeset_text(small_design(), small_netlist()))

    assert len(lines) == 14
    # gain[1] is a reset flop, x12 in the order above; gain[0] a set flop, x11
    assert lines["gain[1]"] == (".nodeset v(xcol.xlogic.x12.a_1108_47#)={vdd*(gain == 8)} "
                                "v(xcol.xlogic.x12.a_1283_21#)={vdd - vdd*(gain == 8)} $ gain[1]")
    assert lines["gain[0]"] == (".nodeset v(xcol.xlogic.x11.a_1032_413#)={vdd*(gain == 4)} "
                                "v(xcol.xlogic.x11.a_1602_47#)={vdd - vdd*(gain == 4)} $ gain[0]")
    # code 16: only code[4] high
    assert "x10.a_1032_413#)={vdd} " in lines["code[4]"]
    assert "x9.a_1108_47#)=0 " in lines["code[3]"]
    # the last shift stage is the flop on sdo
    assert "x13.a_1108_47#)=0 " in lines["shift[6]"]


def test_register_held_in_reset_until_released():
    text = register_state.nodeset_text(small_design(), small_netlist())
    assert ".param register_held = 1" in text
    assert "Vreset reset_in 0 {register_held ? vdd : 0}" in text
    assert ".csparam deck_gain = {gain}" in text


def test_missing_flop_fails():
    with pytest.raises(RegisterError, match="gain\\[1\\]"):
        register_state.nodeset_text(small_design(), small_netlist(skip=GAIN_BITS[1]))


def test_flop_of_unknown_storage_fails():
    netlist = small_netlist(gain_one_cell="sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(RegisterError, match="gain\\[1\\]"):
        register_state.nodeset_text(small_design(), netlist)


def test_netlist_without_register_nets_fails():
    design = small_design()
    del design["modules"]["trim_logic"]["netnames"]["gain"]
    with pytest.raises(RegisterError, match="gain"):
        register_state.nodeset_text(design, small_netlist())


def test_committed_nodesets_match_the_build():
    # make logic writes the netlists; without them this fails, as a stale file would
    design_path = ROOT / "build" / "trim_logic.json"
    spice_path = ROOT / "build" / "trim_logic.spice"
    assert design_path.is_file() and spice_path.is_file(), "make logic first"
    text = register_state.nodeset_text(json.loads(design_path.read_text()), spice_path.read_text())
    assert (ROOT / "benches" / "register_mode.spice").read_text() == text
