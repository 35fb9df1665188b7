import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = (
    ["clk", "rst_n", "full", "dacforce"]
    + [f"dac_code{i}" for i in range(10)]
    + ["quiet", "cmp"]
    + [f"code{i}" for i in range(10)]
    + ["trk", "hold", "cmp_clk"]
    + [f"dout{i}" for i in range(10)]
    + ["eoc", "win", "ovr", "narrow", "cmp_out", "VDD", "VSS"]
)


def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    # synthesise into a folder of the test's own, so that the build's gate netlist keeps its time
    # and the Icarus image built from it still counts as fresh
    out = tmp_path_factory.mktemp("ctrl")
    result = subprocess.run(["bash", str(ROOT / "scripts/synth_ctrl.sh"), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"cells = [1-9]", result.stdout)
    return joined_lines(out / "ashkip_ctrl.spice")


@pytest.fixture(scope="module")
def kit_pins():
    pins = {}
    for line in joined_lines(KIT_SPICE):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def instances(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_port_order(netlist):
    subckts = [line.split() for line in netlist if line.lower().startswith(".subckt")]
    assert len(subckts) == 1
    assert subckts[0][1] == "ashkip_ctrl"
    assert subckts[0][2:] == PORTS


def test_cells_follow_kit_pin_order(netlist, kit_pins):
    supply = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
    cells = instances(netlist)
    assert cells
    for fields in cells:
        kind = fields[-1]
        assert kind.startswith("sky130_fd_sc_hd__"), fields
        assert not re.search(r"fill|tap|decap", kind), fields
        pins = kit_pins[kind]
        assert len(fields) == len(pins) + 2, fields
        for pin, node in zip(pins, fields[1:-1]):
            if pin in supply:
                assert node == supply[pin], fields
            else:
                assert node not in ("VDD", "VSS") or kind == "sky130_fd_sc_hd__conb_1", fields
    assert sum(fields[-1].startswith("sky130_fd_sc_hd__dlclkp") for fields in cells) == 4


# the control's budget (Ashkip architecture, Blocks and budgets)
def test_cell_budget(netlist):
    count = len(instances(netlist))
    assert count < 300, f"{count} cells, the budget is under 300"


def test_plain_node_names(netlist):
    for fields in instances(netlist):
        for node in fields[:-1]:
            assert re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", node), fields


def test_registered_outputs(netlist, kit_pins):
    drivers = {}
    for fields in instances(netlist):
        pins = kit_pins[fields[-1]]
        for pin, node in zip(pins, fields[1:-1]):
            if pin in ("Q", "Q_N"):
                drivers[node] = fields[-1]
    names = ["cmp_out", "eoc", "win", "ovr", "narrow"] + [f"dout{i}" for i in range(10)] + [f"code{i}" for i in range(10)]
    for name in names:
        assert re.match(r"sky130_fd_sc_hd__df", drivers.get(name, "")), name
