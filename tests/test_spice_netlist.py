import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("spice_netlist", ROOT / "rtl" / "spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spice_netlist)

# front-end order with reset first, as read_slang numbers the ports of trim_logic
PORTS = ["sclk", "sdi", "load", "reset", "amp", "sdo", "u", "g1", "g1_n", "g8", "g8_n"]
MODULE = {"ports": {name: {} for name in ["reset"] + [port for port in PORTS if port != "reset"]}}


def test_asked_order_wins_over_the_front_end():
    assert spice_netlist.port_order(MODULE, PORTS) == PORTS


def test_front_end_order_without_a_list():
    assert spice_netlist.port_order(MODULE, None)[0] == "reset"


@pytest.mark.parametrize(
    "order",
    [
        [port for port in PORTS if port != "g8_n"],
        PORTS + ["code"],
        [port if port != "amp" else "reset" for port in PORTS],
    ],
    ids=["missing", "extra", "twice"],
)
def test_order_that_does_not_name_every_port_once_stops(order):
    with pytest.raises(SystemExit):
        spice_netlist.port_order(MODULE, order)


def makefile_ports():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("LOGIC_PORTS :="):
            return line.split(":=", 1)[1].split()
    raise AssertionError("Makefile has no LOGIC_PORTS")


def column_logic_nodes():
    lines = [line for line in (ROOT / "cells" / "enna_column.spice").read_text().splitlines()
             if line.startswith("Xlogic ")]
    assert len(lines) == 1
    return lines[0].split()[1:]


def test_makefile_lists_the_ports_in_the_interface_order():
    assert makefile_ports() == PORTS


def test_column_wires_the_register_in_the_makefile_order():
    expanded = []
    for port in makefile_ports():
        expanded += [f"u{index}" for index in range(32)] if port == "u" else [port]
    assert column_logic_nodes() == expanded + ["vdd", "vss", "trim_logic"]
