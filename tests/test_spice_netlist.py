import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("spice_netlist", ROOT / "rtl" / "spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spice_netlist)

# front-end order with reset first, as read_slang numbers the ports of trim_logic
MODULE = {"ports": {name: {} for name in ("reset", "sclk", "sdi", "load", "amp", "sdo", "u")}}


def test_asked_order_wins_over_the_front_end():
    order = ["sclk", "sdi", "load", "reset", "amp", "sdo", "u"]
    assert spice_netlist.port_order(MODULE, order) == order


def test_front_end_order_without_a_list():
    assert spice_netlist.port_order(MODULE, None)[0] == "reset"


@pytest.mark.parametrize(
    "order",
    [
        ["sclk", "sdi", "load", "amp", "sdo", "u"],
        ["sclk", "sdi", "load", "reset", "amp", "sdo", "u", "code"],
        ["sclk", "sdi", "load", "reset", "reset", "sdo", "u"],
    ],
    ids=["missing", "extra", "twice"],
)
def test_order_that_does_not_name_every_port_once_stops(order):
    with pytest.raises(SystemExit):
        spice_netlist.port_order(MODULE, order)
