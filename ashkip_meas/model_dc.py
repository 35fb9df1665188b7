import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import codes, conversion, model, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

ROOT = Path(__file__).resolve().parents[1]
DC_DECK = ROOT / "benches" / "dc.sp"
CONVERSIONS = 10
MODES = "FWFWFWFWFF"
NAMES = conversion.NAMES + ["full"]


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


def transistor_deck(source, header, netlist, kit_cells, root=ROOT):
    """The dc deck with the corner's header and cells, its includes inlined and FULL saved."""
    lines = inlined(source, root)
    if not lines:
        raise MeasurementError(f"{source} is empty")
    deck = [lines[0] + " (model_dc)", f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    saved = written = 0
    for line in lines[1:]:
        if line.startswith("save "):
            line += " v(full)"
            saved += 1
        if line.startswith("wrdata dc.txt "):
            line += " v(full)"
            written += 1
        deck.append(line)
    if saved != 1 or written != 1:
        raise MeasurementError(f"{source}: expected one save line and one wrdata dc.txt line, "
                               f"found {saved} and {written}")
    return "\n".join(deck) + "\n"


def run_transistors(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    # ngspice lowercases the Icarus image's path in the d_cosim .model line, so $ROOT becomes the
    # root as seen from the run folder (dots only): an absolute path with capitals names no file
    text = transistor_deck(DC_DECK, header, netlist, "kit_cells_dc.spice", root=os.path.relpath(ROOT, folder))
    (folder / "kit_cells_dc.spice").write_text(model.kit_cells([text]))
    deck = folder / "model_dc_transistors.sp"
    deck.write_text(text)

    model.write_spiceinit(folder)

    log = folder / "model_dc_transistors.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        first = bad[0] if bad else f"exit status {result.returncode}"
        raise MeasurementError(f"the transistor run failed ({first}); see {log}")
    return folder / "dc.txt"


def transistor_frames(time, vectors, vdd, period=stimulus.PERIOD):
    """Each conversion of the transistor run as (sampled input in V, FULL at cycle 0, DOUT, WIN)."""
    results = conversion.conversions(time, vectors, vdd, period)
    if len(results) < CONVERSIONS:
        raise MeasurementError(f"{len(results)} results, the run must give {CONVERSIONS}")
    frames = []
    for start, instant, dout, win in results[:CONVERSIONS]:
        vin = float(codes.sample(time, vectors["vdiff"], instant)[0])
        # FULL is sampled at the edge that starts cycle 0, and held well past it by the benches
        full = int(codes.logic(time, vectors["full"], instant - 1.25 * period, vdd)[0])
        frames.append((vin, full, dout, win))
    modes = "".join("W" if frame[3] else "F" for frame in frames)
    if modes != MODES:
        raise MeasurementError(f"conversion modes {modes}, expected {MODES}")
    return frames


def match(transistor, model):
    """Worst code difference between two lists of (DOUT, WIN); a mode that differs is an error."""
    if len(model) != len(transistor):
        raise MeasurementError(f"the model gave {len(model)} results, the transistors {len(transistor)}")
    worst = 0
    for number, ((dout, win), (model_dout, model_win)) in enumerate(zip(transistor, model)):
        if win != model_win:
            raise MeasurementError(f"result {number}: the model's mode differs from the transistors'")
        codes.check_range([dout, model_dout])
        worst = max(worst, abs(int(dout) - int(model_dout)))
    return worst


def run_model(folder, frames, seed):
    """The dc frames through the model with the corner's block parameters; (DOUT, WIN) of each result."""
    parameters, _ = model.block_parameters(folder)
    parameters_path = folder / "model.params"
    model.write_parameters(parameters_path, parameters)
    frames_path = folder / "model_dc_frames.txt"
    frames_path.write_text("".join(f"{vin:.9e} {full}\n" for vin, full, _, _ in frames))

    model.icarus(folder, "tb_model_dc", [f"+params={parameters_path}", f"+frames={frames_path}", f"+seed={seed}"],
                 "tb_model_dc: frames complete")
    return read_results(folder / "model_dc_codes.txt", len(frames)), parameters


def read_results(path, count):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file, the model wrote no results")
    results = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields) or fields[1] not in "01":
            raise MeasurementError(f"{path}:{number}: expected a code and a mode, read {line!r}")
        results.append((int(fields[0]), int(fields[1])))
    if len(results) != count:
        raise MeasurementError(f"{path}: {len(results)} results, expected {count}")
    return results


def main(argv=None):
    argparse.ArgumentParser(description="dc code set through the transistors and the model").parse_args(argv)
    try:
        folder = Path(run_dir())
        vdd = parameter("vdd")
        data = run_transistors(folder)
        time, vectors = load(data, NAMES)
        frames = transistor_frames(time, vectors, vdd)
        seed_text = os.environ.get("SIGNOFF_SEED", "")
        model_results, _ = run_model(folder, frames, int(seed_text) if seed_text else 1)
        worst = match([(dout, win) for _, _, dout, win in frames], model_results)
    except (MeasurementError, model.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    step = (parameter("vrefp") - parameter("vrefn")) / 512
    print("   vin_lsb  full  mode  transistors  model")
    for (vin, full, dout, win), (model_dout, _) in zip(frames, model_results):
        print(f"{vin / step:10.2f}  {full:4d}  {'W' if win else 'F':>4}  {dout:11d}  {model_dout:5d}")
    print("note: the control is co-simulated in the transistor run and RTL in the model")
    print(f"match_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
