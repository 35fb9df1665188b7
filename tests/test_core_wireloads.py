import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import core_wireloads  # noqa: E402

PORTS = ["TOPP", "TOPN", "BP8", "BN8", "VSS"]
EXTRACTION = """.subckt cdac_half TOP B8 VSS
C0 TOP B8 30f
.ends
.subckt ashkip_core VINP TOPP TOPN VSS
X0 TOPP a_1# VSS cdac_half
X1 TOPN a_2# VSS cdac_half
C1 TOPP VSS 10f
C2 TOPP en 2f
C3 a_1# VSS 500a
C4 a_1# a_2# 0.3f
C5 TOPN VSS 12f
C6 a_2# TOPP 0.0001f
.ends
"""


def capacitors(text):
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("c")}


def test_routes_to_vss_and_between_port_nets():
    found = capacitors(core_wireloads.wireloads(EXTRACTION, PORTS))
    # a route's coupling to a net outside the subcircuit counts as to VSS
    assert found["ctopp"] == ["TOPP", "VSS", "12.000f"]
    assert found["ctopn"] == ["TOPN", "VSS", "12.000f"]
    assert found["cbp8"] == ["BP8", "VSS", "0.500f"]
    assert found["cbp8_bn8"] == ["BP8", "BN8", "0.300f"]
    # under 1 aF between two port nets is left out
    assert "ctopp_bn8" not in found


def test_port_without_a_node_fails():
    with pytest.raises(ValueError, match="BPL"):
        core_wireloads.wireloads(EXTRACTION, PORTS[:-1] + ["BPL", "VSS"])
