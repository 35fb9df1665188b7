"""Write build/core/wireloads.spice, the subcircuit wireloads that spice/core.spice instantiates,
from the wiring that build/layout/ashkip_core.gds draws in the core itself."""
import collections
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ashkip_core.gds"
CORE = ROOT / "spice" / "core.spice"
OUTPUT = ROOT / "build" / "core" / "wireloads.spice"
RCFILE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}

# Each leaf stays a subcircuit of its own, so the core's subcircuit holds only the capacitance of
# the core's own shapes, their coupling to the leaves included.
EXTRACT = f"""drc off
gds readonly true
gds read {GDS}
load ashkip_core
extract no resistance
extract all
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o core.spice
quit -noprompt
"""


def subcircuit(text, cell):
    """The ports and cards of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    head, body = re.search(rf"(?ms)^\.subckt {cell}\b(.*?)$(.*?)^\.ends", joined).groups()
    return head.split(), [line.split() for line in body.splitlines() if line.strip()]


def main():
    if not GDS.is_file():
        sys.exit(f"core_wireloads: {GDS} not found")
    # the ports in the order of the core's xwires instance
    ports = re.search(r"(?m)^xwires (.*) wireloads\s*$", CORE.read_text())[1].split()

    with tempfile.TemporaryDirectory() as folder:
        script = pathlib.Path(folder) / "extract.tcl"
        script.write_text(EXTRACT)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(script)],
                             cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        netlist = pathlib.Path(folder) / "core.spice"
        if run.returncode or not netlist.is_file():
            sys.exit(f"core_wireloads: Magic did not extract the core\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        text = netlist.read_text()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(wireloads(text, ports))
    print(f"wrote {OUTPUT}")


def wireloads(text, ports):
    """The wireloads subcircuit from the core's hierarchical extraction."""
    array_pins = subcircuit(text, "cdac_half")[0]
    top = subcircuit(text, "ashkip_core")[1]

    # the bottom nets by the array pins they reach
    names = {"TOPP": "TOPP", "TOPN": "TOPN", "VSS": "VSS"}
    for card in top:
        if card[0].startswith("X") and card[-1] == "cdac_half":
            pins = dict(zip(array_pins, card[1:-1]))
            half = "P" if pins["TOP"] == "TOPP" else "N"
            for pin, node in pins.items():
                if pin not in ("TOP", "VSS"):
                    names[node] = "B" + half + pin[1:]
    missing = [net for net in ports if net not in names.values()]
    if missing:
        raise ValueError(f"no node for {' '.join(missing)} in the core's extraction")

    # to another port net as it is, to any other net as to VSS
    ground = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    for card in top:
        if not card[0].startswith("C"):
            continue
        value, unit = re.fullmatch(r"([-+.\deE]+)([afp]?)", card[3]).groups()
        farads = float(value) * SCALE[unit]
        first, second = (names.get(node) for node in card[1:3])
        for net, other in ((first, second), (second, first)):
            if net in ports and net != "VSS" and other in (None, "VSS"):
                ground[net] += farads
        if first in ports and second in ports and "VSS" not in (first, second) and first != second:
            coupling[frozenset((first, second))] += farads

    signals = [net for net in ports if net != "VSS"]
    lines = [f".subckt wireloads {' '.join(ports)}", "", "* each net to VSS and to the nets outside this subcircuit"]
    lines += [f"c{net.lower()} {net} VSS {ground[net]:.3f}f" for net in signals]
    lines += ["", "* between the nets of this subcircuit, 1 aF and more"]
    for index, first in enumerate(signals):
        for second in signals[index + 1:]:
            value = coupling[frozenset((first, second))]
            if value >= 1e-3:
                lines.append(f"c{first.lower()}_{second.lower()} {first} {second} {value:.3f}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"core_wireloads: {error}")
