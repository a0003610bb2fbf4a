import json

import pytest

from conftest import ROOT

NETLIST = ROOT / "build/logic/undershunt_filter.json"


def test_three_registers_hold_the_tripped_state():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make logic first")
    module = json.loads(NETLIST.read_text())["modules"]["undershunt_filter"]
    bits = {name: net["bits"][0] for name, net in module["netnames"].items() if name in ("tripped_a", "tripped_b", "tripped_c")}
    assert sorted(bits) == ["tripped_a", "tripped_b", "tripped_c"]
    assert len(set(bits.values())) == 3, "synthesis merged copies of the tripped state"
    drivers = {}
    for name, cell in module["cells"].items():
        if cell["type"].startswith("sky130_fd_sc_hd__df"):
            for bit in cell["connections"].get("Q", []):
                drivers[bit] = (name, cell["type"])
    for copy, bit in bits.items():
        assert bit in drivers, f"{copy} is not the output of a flip-flop"
    assert len({drivers[bit][0] for bit in bits.values()}) == 3
