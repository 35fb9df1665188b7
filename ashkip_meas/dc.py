"""The dc bench: mid-code inputs converted full and windowed through the transistors.

benches/dc.sp is run at the corner with the control co-simulated, in a run that the model_dc
bench of the same sign-off run reads too (ashkip_meas.shared); its codes and comparator
decisions are then judged as the conv bench's are.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import conversion, latch, model, shared
from .wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dc.sp"
IMAGE = ROOT / "build" / "ctrl" / "ashkip_ctrl_cosim"
CONVERSIONS = 10
MODES = "FWFWFWFWFF"
KIT_CELLS = "kit_cells.spice"


def inlined(path, root):
    """A project SPICE file with its own includes inlined and $ROOT replaced by root."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += inlined((Path(path).parent / match.group(1)).resolve(), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def transistor_deck(source=DECK, root="$ROOT"):
    """The dc deck with its includes inlined, reading the corner from header.spice, the cells from
    cells.spice and the kit's cells from KIT_CELLS beside it."""
    lines = inlined(source, root)
    if not lines:
        raise MeasurementError(f"{source} is empty")
    head = [lines[0] + " (transistors)", ".include header.spice", ".include cells.spice", f".include {KIT_CELLS}"]
    return "\n".join(head + lines[1:]) + "\n"


def run_deck(folder, text):
    """ngspice on the deck text in folder, with $ROOT given from there (dots only, because ngspice
    lowercases the path of the Icarus image in the d_cosim .model line)."""
    text = text.replace("$ROOT", os.path.relpath(ROOT, folder))
    try:
        (folder / KIT_CELLS).write_text(model.kit_cells([text]))
    except model.BenchError as error:
        raise MeasurementError(str(error))
    (folder / "dc.sp").write_text(text)
    model.write_spiceinit(folder)
    log = folder / "dc.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"the transistor run failed ({bad[0] if bad else f'exit status {result.returncode}'}); "
                               f"see {log}")


def transistor_run():
    """Folder of this corner's transistor run of the dc deck, and the run folder of the bench that made it."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    if not IMAGE.is_file():
        raise MeasurementError(f"no Icarus image {IMAGE}; run make ctrl")
    text = transistor_deck()
    files = {"header.spice": header, "cells.spice": netlist}
    return shared.run_once("dc", files, [text, IMAGE.read_bytes()], lambda folder: run_deck(folder, text))


def main(argv=None):
    argparse.ArgumentParser(description="dc inputs through the transistors: codes and comparator decisions").parse_args(argv)
    try:
        folder, maker = transistor_run()
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: transistor run in {folder}, made by the run in {maker}")
    codes_status = conversion.main([str(folder / "dc.txt"), "--conversions", str(CONVERSIONS), "--modes", MODES])
    latch_status = latch.main([str(folder / "dc_latch.txt")])
    return codes_status or latch_status


if __name__ == "__main__":
    sys.exit(main())
