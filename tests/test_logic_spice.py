import json
import subprocess
import sys

import pytest

from conftest import ROOT

TOOL = ROOT / "tools/logic_spice.py"
CASE = ROOT / "tests/cases/two_cells.json"
LIBRARY = """\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def convert(tmp_path, netlist, top="pair"):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, TOOL, netlist, library, "--top", top, "-o", out], capture_output=True, text=True)
    return done, out.read_text() if out.exists() else ""


def test_ports_supplies_and_pin_order(tmp_path):
    done, text = convert(tmp_path, CASE)
    assert done.returncode == 0, done.stderr
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt pair A B1 B0 Y VDDL VSS"
    # B is a two-bit bus, most significant bit first, and the inner net is named by its bit
    assert lines[1:3] == ["X0 A B0 VSS VSS VDDL VDDL n6 sky130_fd_sc_hd__nand2_1",
                          "X1 n6 B1 VSS VSS VDDL VDDL Y sky130_fd_sc_hd__nand2_1"]
    assert lines[-1] == ".ends pair"


def test_an_unused_output_gets_its_own_node(tmp_path):
    design = json.loads(CASE.read_text())
    design["modules"]["pair"]["cells"]["$tie"] = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}}
    netlist = tmp_path / "tie.json"
    netlist.write_text(json.dumps(design))
    done, text = convert(tmp_path, netlist)
    assert done.returncode == 0, done.stderr
    assert "VSS VSS VDDL VDDL n6 unused2_LO sky130_fd_sc_hd__conb_1" in text


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells["$abc$1"]["connections"].pop("B"), "leaves its input B unconnected"),
    (lambda cells: cells["$abc$1"].update(type="sky130_fd_sc_hd__nokit_1"), "does not hold"),
    (lambda cells: cells["$abc$1"]["connections"].update(A=["1"]), "constant"),
])
def test_a_netlist_that_cannot_be_simulated_fails(tmp_path, change, message):
    design = json.loads(CASE.read_text())
    change(design["modules"]["pair"]["cells"])
    netlist = tmp_path / "bad.json"
    netlist.write_text(json.dumps(design))
    done, _ = convert(tmp_path, netlist)
    assert done.returncode != 0 and message in done.stderr


def test_missing_or_garbled_input_fails(tmp_path):
    done, _ = convert(tmp_path, tmp_path / "absent.json")
    assert done.returncode != 0 and "absent.json" in done.stderr
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": ')
    done, _ = convert(tmp_path, garbled)
    assert done.returncode != 0
    done, _ = convert(tmp_path, CASE, top="other")
    assert done.returncode != 0 and "no module other" in done.stderr
