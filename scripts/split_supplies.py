"""Write the power breakdown's netlists and deck into build/breakdown/ (generated, not committed).

The core and the control are copied with a zero-volt source between each supply and the group of
blocks that it feeds, and between each bottom net and each kind of block on it, so that a one-off
run of the power bench reads every group's current alone. Nothing else in them changes, and the
deck is benches/power.sp with these copies included and the extra currents written.

usage: python3 scripts/split_supplies.py [OUT]   (default build/breakdown)
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ashkip_meas.breakdown import BITS, METERS, NODES  # noqa: E402

# core instances by name: the VDDD group that feeds them
CORE_GROUPS = [
    (r"xcode[pn]", "code"),        # code drivers, kit cells
    (r"xdelay$|xen$|xenb$", "sample"),  # sampling switch enables
    (r"xhold$|xholdb$", "hold"),   # DAC enable drivers
    (r"xreset$|xresetb$", "reset"),  # top-plate reset and its inverter
    (r"xswitch", "switch"),        # gates inside the 42 reference switches
    (r"xsample", "tgate"),         # wells of the sampling switches
]
# the control's clock nets, as the synthesised netlist names them
CLOCK_NETS = {"clock_inverted", "main_clock", "sar_clock"}


def core_group(name):
    for pattern, group in CORE_GROUPS:
        if re.match(pattern, name):
            return group
    return None


def split_core(text):
    """core.spice with ammeters: VDDD by group, VREFP by bit and half, and every bottom net's branches."""
    meters = [f"vam_vddd_{group} VDDD VDDD_{group.upper()} 0" for group in sorted({group for _, group in CORE_GROUPS})]
    for half in "PN":
        for bit in BITS:
            net = f"B{half}{bit.upper()}"
            meters.append(f"vam_refp_{half.lower()}{bit} VREFP VREFP_{half}{bit.upper()} 0")
            for suffix, kind in (("S", "sw"), ("T", "tg"), ("A", "arr"), ("W", "wl")):
                meters.append(f"vam_{kind}_{half.lower()}{bit} {net} {net}_{suffix} 0")

    out = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or line.startswith("+"):
            if fields and fields[0].lower() == ".ends":
                out += meters
            out.append(line)
            continue
        name, cell = fields[0], fields[-1]
        group = core_group(name)
        match = re.match(r"x(?:switch|sample)([pn])(\w)", name)
        if cell == "dac_switch":
            half, bit = match.groups()
            # BOT D HOLD HOLDB VREFP VREFN VDD VSS
            fields[1] = f"{fields[1]}_S"
            fields[5] = f"VREFP_{half.upper()}{bit.upper()}"
            fields[7] = "VDDD_SWITCH"
        elif cell == "tgate":
            # A B EN ENB VDD VSS
            fields[2] = f"{fields[2]}_T"
            fields[5] = "VDDD_TGATE"
        elif cell == "cdac_half":
            # TOP B8 .. B0 BL VSS
            fields[2:12] = [f"{net}_A" for net in fields[2:12]]
        elif cell == "wireloads":
            fields[3:23] = [f"{net}_W" for net in fields[3:23]]
        elif group is not None:
            fields = [f"VDDD_{group.upper()}" if field == "VDDD" else field for field in fields]
        elif cell != "comparator":
            raise SystemExit(f"split_supplies: no group for {name}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def split_control(text):
    """The control's netlist with ammeters on VDD: registers, clock, output drivers and the rest."""
    header = re.search(r"^\.subckt ashkip_ctrl (.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL).group(1)
    ports = set(header.replace("+", " ").split())
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1].startswith("sky130_fd_sc_hd__"):
            cell = fields[-1]
            # kit cell pins: inputs, VGND VNB VPB VPWR, outputs
            outputs = fields[fields.index("VDD", fields.index("VSS")) + 2:-1] if "VDD" in fields else []
            if re.search(r"__df|__dl(?!clkp)", cell):
                group = "REG"
            elif "__dlclkp" in cell or CLOCK_NETS & set(outputs):
                group = "CLOCK"
            elif ports & set(outputs):
                group = "OUT"
            else:
                group = "LOGIC"
            line = " ".join(f"VDD_{group}" if field == "VDD" else field for field in fields)
        elif fields and fields[0].lower() == ".ends":
            out += [f"vam_vdd_{group.lower()} VDD VDD_{group} 0" for group in ("REG", "CLOCK", "OUT", "LOGIC")]
        out.append(line)
    return "\n".join(out) + "\n"


def meter_names():
    """The meters of split_core and split_control, as the deck names them, in breakdown's order."""
    return [f"xdut.{'xctrl' if name.startswith('vdd_') else 'xcore'}.vam_{name}" for name in METERS]


def node_names():
    """Code driver outputs, the DAC enable and the bottom nets, which tell when a bit sits on VREFP."""
    return [f"xdut.xcore.{node}" for node in NODES]


def split_deck(text, out):
    """benches/power.sp with the split netlists, every meter's current written to breakdown.txt and
    the nodes of node_names() to breakdown_nodes.txt."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            path = (ROOT / "benches" / match.group(1)).resolve()
            if path == ROOT / "spice/core.spice":
                path = out / "core_split.spice"
            elif path == ROOT / "build/ctrl/ashkip_ctrl.spice":
                path = out / "ctrl_split.spice"
            line = f".include {Path(path).resolve()}"
        if line.startswith("wrdata power.txt"):
            lines.append(line)
            currents = " ".join(f"i(v.{name})" for name in meter_names())
            lines.append(f"wrdata breakdown.txt {currents}")
            line = "wrdata breakdown_nodes.txt " + " ".join(f"v({node})" for node in node_names())
        if line.startswith("save "):
            line += " " + " ".join(f"i(v.{name})" for name in meter_names())
            line += " " + " ".join(f"v({node})" for node in node_names())
        lines.append(line)
    lines[0] += " (supplies split for the breakdown)"
    return "\n".join(lines) + "\n"


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/breakdown").resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "core_split.spice").write_text(split_core((ROOT / "spice/core.spice").read_text()))
    (out / "ctrl_split.spice").write_text(split_control((ROOT / "build/ctrl/ashkip_ctrl.spice").read_text()))
    (out / "power_breakdown.sp").write_text(split_deck((ROOT / "benches/power.sp").read_text(), out))


if __name__ == "__main__":
    main()
