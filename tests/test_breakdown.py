import re
import sys
from pathlib import Path

import pytest

from ashkip_meas import breakdown
from ashkip_meas.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import split_supplies  # noqa: E402


def core_split():
    return split_supplies.split_core((ROOT / "spice/core.spice").read_text())


def test_core_keeps_no_shared_supply_on_a_block():
    for line in core_split().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        if fields[-1] == "dac_switch" and fields[0] == "xswitchnl":
            # the spare unit's code input is tied high, which draws no supply current
            assert fields[2] == "VDDD" and fields.count("VDDD") == 1
        else:
            assert "VDDD" not in fields and "VREFP" not in fields, line


def test_core_meters_every_group_and_branch():
    meters = re.findall(r"^(vam_\w+) ", core_split(), re.MULTILINE)
    names = [name.split(".")[-1] for name in split_supplies.meter_names() if ".xcore." in name]
    assert sorted(meters) == sorted(names)
    assert len(meters) == 6 + 20 * 5


def test_every_bottom_net_reaches_its_blocks_through_meters():
    text = core_split()
    for half in "PN":
        for bit in breakdown.BITS:
            net = f"B{half}{bit.upper()}"
            for suffix in "STAW":
                assert re.search(rf"^vam_\w+ {net} {net}_{suffix} 0$", text, re.MULTILINE), (net, suffix)
            assert not re.search(rf"^x\w+ .*\b{net}\b", text, re.MULTILINE), net


def test_control_cells_each_take_one_group():
    text = (".subckt ashkip_ctrl clk cmp trk dout0 VDD VSS\n"
                    "Xcell0 clk VSS VSS VDD VDD clock_inverted sky130_fd_sc_hd__clkinv_1\n"
                    "Xgate clk n1 VSS VSS VDD VDD main_clock sky130_fd_sc_hd__dlclkp_4\n"
                    "Xcell1 main_clock cmp n2 VSS VSS VDD VDD dout0 sky130_fd_sc_hd__dfrtp_1\n"
                    "Xcell2 n3 n4 VSS VSS VDD VDD trk sky130_fd_sc_hd__and2_0\n"
                    "Xcell3 cmp VSS VSS VDD VDD n5 sky130_fd_sc_hd__inv_1\n"
                    ".ends\n")
    split = split_supplies.split_control(text)
    groups = {line.split()[0]: line.split()[-3] for line in split.splitlines() if line.startswith("X")}
    assert groups == {"Xcell0": "VDD_CLOCK", "Xgate": "VDD_CLOCK", "Xcell1": "VDD_REG",
                      "Xcell2": "VDD_OUT", "Xcell3": "VDD_LOGIC"}


def test_array_wiring_to_vss_is_summed_by_bit(tmp_path):
    lines = [".subckt cdac_half TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BL VSS"]
    lines += [f"Cw{number} B{bit.upper()} VSS 1e-15" for number, bit in enumerate(breakdown.BITS)]
    lines += ["Cw90 VSS B8 2e-15", "Cw91 B8 B7 5e-15", "X0 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=4 w=4", ".ends cdac_half"]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    wiring, couplings = breakdown.array_wiring(tmp_path / "cells.spice")
    assert wiring["8"] == pytest.approx(3e-15)
    assert wiring["7"] == pytest.approx(1e-15)
    assert couplings == {("8", "7"): pytest.approx(5e-15)}


def test_array_without_a_net_to_vss_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cdac_half TOP B8 VSS\nCw0 B8 VSS 1e-15\n.ends\n")
    with pytest.raises(MeasurementError, match="no capacitance to VSS"):
        breakdown.array_wiring(tmp_path / "cells.spice")


def test_columns_follow_the_deck():
    meters = [name.split(".")[-1].removeprefix("vam_") for name in split_supplies.meter_names()]
    assert breakdown.METERS == meters
    assert breakdown.NODES == [name.split(".")[-1] for name in split_supplies.node_names()]
