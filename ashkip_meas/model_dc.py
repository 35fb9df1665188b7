import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import codes, conversion, model, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

ROOT = Path(__file__).resolve().parents[1]
DC_DECK = ROOT / "benches" / "dc.sp"
CONVERSIONS = 10
MODES = "FWFWFWFWFF"
NAMES = conversion.NAMES + ["full"]
PLATE_NODES = ["v(xdut.cmp_clk)", "v(xdut.xcore.topn)", "v(xdut.xcore.topp)"]
PLATE_NAMES = ["cmp_clk", "topn", "topp"]
PLATES_FILE = "model_dc_plates.txt"
TRIALS_FILE = "model_dc_trials.txt"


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
    """The dc deck with the corner's header and cells, its includes inlined, FULL saved, and the
    comparator clock and the top plates written to PLATES_FILE."""
    lines = inlined(source, root)
    if not lines:
        raise MeasurementError(f"{source} is empty")
    deck = [lines[0] + " (model_dc)", f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    saved = written = 0
    for line in lines[1:]:
        if line.startswith("save "):
            present = line.split()[1:]
            line += "".join(f" {node}" for node in ["v(full)"] + PLATE_NODES if node not in present)
            saved += 1
        if line.startswith("wrdata dc.txt "):
            line += " v(full)"
            written += 1
            deck.append(line)
            line = f"wrdata {PLATES_FILE} " + " ".join(PLATE_NODES)
        deck.append(line)
    if saved != 1 or written != 1:
        raise MeasurementError(f"{source}: expected one save line and one wrdata dc.txt line, "
                               f"found {saved} and {written}")
    return "\n".join(deck) + "\n"


def start_transistors(folder):
    """Write the transistor deck and start ngspice on it; returns what finish_transistors takes."""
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
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
    return folder, log, process


def finish_transistors(started):
    """Wait for the transistor run and return its data file."""
    folder, log, process = started
    status = process.wait()
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or bad:
        first = bad[0] if bad else f"exit status {status}"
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


def run_model(folder, frames, seed, parameters):
    """The dc frames through the model; (DOUT, WIN) of each result, and the model's trials by frame."""
    parameters_path = folder / "model.params"
    model.write_parameters(parameters_path, parameters)
    frames_path = folder / "model_dc_frames.txt"
    frames_path.write_text("".join(f"{vin:.9e} {full}\n" for vin, full, _, _ in frames))

    trials_path = folder / TRIALS_FILE
    model.icarus(folder, "tb_model_dc", [f"+params={parameters_path}", f"+frames={frames_path}", f"+seed={seed}",
                                         f"+trials={trials_path}"], "tb_model_dc: frames complete")
    return read_results(folder / "model_dc_codes.txt", len(frames)), read_trials(trials_path)


def group(times, values, instants):
    """Values split by frame, a frame running from its sampling instant to the next one."""
    times = np.asarray(times, dtype=float)
    bounds = list(instants) + [np.inf]
    if np.any(times < bounds[0]):
        raise MeasurementError(f"a trial at {times.min():.4e} s comes before the first sample")
    frames = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (times > start) & (times < end)
        frames.append([values[index] for index in np.nonzero(inside)[0]])
    return frames


def transistor_trials(time, vectors, vdd, instants, before=2e-9):
    """V(TOPN) - V(TOPP) just ahead of each rising edge of the comparator clock, by frame."""
    # the clock gate passes a pulse at power-up, before reset is released and the first sample
    edges = codes.crossings(time, vectors["cmp_clk"], 0.5 * vdd, rising=True)
    edges = edges[edges > instants[0]]
    if edges.size == 0:
        raise MeasurementError("the comparator clock never rises in the transistor run")
    plates = codes.sample(time, vectors["topn"] - vectors["topp"], edges - before)
    return group(edges, list(plates), instants)


def read_trials(path):
    """The model's trials as (top-plate difference, noise draw, step) by frame, from its trace.

    step is the last top-plate step, old less new value, whose residue the trial carries (0 for none).
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file, the model wrote no trials")
    samples, trial_times, trials = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields and fields[0] == "sample" and len(fields) == 3:
                samples.append(float(fields[1]) * 1e-9)
                continue
            if fields and fields[0] == "trial" and len(fields) == 6 and fields[5] in ("0", "1"):
                trial_times.append(float(fields[1]) * 1e-9)
                trials.append((float(fields[2]), float(fields[3]), float(fields[4])))
                continue
        except ValueError:
            pass
        raise MeasurementError(f"{path}:{number}: not a sample or a trial: {line!r}")
    if not samples:
        raise MeasurementError(f"{path}: no sample in the model's trace")
    return group(trial_times, trials, samples)


def compare_trials(transistor, model_frames, count=CONVERSIONS):
    """Paired trials of the first COUNT frames, as arrays: the model's top-plate difference, noise draw
    and step, the transistors' top-plate difference, and each trial's frame and place in it."""
    if len(transistor) < count or len(model_frames) < count:
        raise MeasurementError(f"{len(transistor)} transistor and {len(model_frames)} model frames, "
                               f"{count} needed")
    rows = []
    for frame in range(count):
        if len(transistor[frame]) != len(model_frames[frame]) or not transistor[frame]:
            raise MeasurementError(f"frame {frame}: {len(transistor[frame])} transistor trials, "
                                   f"{len(model_frames[frame])} in the model")
        for place, ((top, noise, step), plates) in enumerate(zip(model_frames[frame], transistor[frame])):
            rows.append((top, noise, step, plates, frame, place))
    columns = [np.array(column) for column in zip(*rows)]
    return {name: column for name, column in zip(["top", "noise", "step", "plates", "frame", "place"], columns)}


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


def residue_excess(difference, step, frame, place):
    """The model's settling residue less the transistors', fitted over the trials that follow a DAC step.

    difference = excess * step + a constant for each frame, by least squares. The constant takes up
    what the two sampled values differ by, and the first trial of a frame, which follows the sampling
    rather than a DAC step, is left out.
    """
    used = (np.asarray(place) > 0) & (np.asarray(step) != 0)
    frames = sorted(set(np.asarray(frame)[used]))
    if used.sum() < len(frames) + 3:
        raise MeasurementError(f"{used.sum()} trials after a DAC step in {len(frames)} frames, too few to fit")
    columns = [np.asarray(step, dtype=float)[used]]
    columns += [(np.asarray(frame)[used] == number).astype(float) for number in frames]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), np.asarray(difference, dtype=float)[used],
                                           rcond=None)
    if rank < len(columns):
        raise MeasurementError("the steps cannot be told from the frames' constants")
    return float(solution[0])


def trial_figures(trials, estimate):
    """The model's comparator input (top plates and noise draw, offset left out) against the
    transistors' top plates at the same trials.

    ratio is the rms difference over the comparator's noise estimate, so 1 for an exact model with
    the right noise, and excess is the fitted residue excess of the model's settling.
    """
    top, noise, plates = (np.asarray(trials[name], dtype=float) for name in ("top", "noise", "plates"))
    if top.size == 0 or not top.shape == noise.shape == plates.shape:
        raise MeasurementError("no trials, or trial lists of unequal length")
    if not estimate > 0:
        raise MeasurementError(f"comparator noise estimate {estimate!r} is not above 0")
    difference = top - plates
    return {
        "trials": int(difference.size),
        "worst_v": float(np.max(np.abs(difference))),
        "mean_v": float(np.mean(difference)),
        "ratio": float(np.sqrt(np.mean((difference + noise) ** 2)) / estimate),
        "excess": residue_excess(difference, trials["step"], trials["frame"], trials["place"]),
    }


def main(argv=None):
    argparse.ArgumentParser(description="dc code set through the transistors and the model").parse_args(argv)
    try:
        folder = Path(run_dir())
        vdd = parameter("vdd")
        # the block runs go on while the transistor run does, each ngspice on one thread
        started = start_transistors(folder)
        try:
            parameters, blocks = model.block_parameters(folder)
        except BaseException:
            # no result can come of the transistor run now, so it is stopped rather than awaited
            started[2].kill()
            started[2].wait()
            raise
        data = finish_transistors(started)
        time, vectors = load(data, NAMES)
        frames = transistor_frames(time, vectors, vdd)
        plate_time, plate_vectors = load(folder / PLATES_FILE, PLATE_NAMES)
        samples = codes.crossings(time, vectors["trk"], 0.5 * vdd, rising=False)
        transistor = transistor_trials(plate_time, plate_vectors, vdd, samples)

        seed_text = os.environ.get("SIGNOFF_SEED", "")
        model_results, model_trials = run_model(folder, frames, int(seed_text) if seed_text else 1, parameters)
        worst = match([(dout, win) for _, _, dout, win in frames], model_results)
        paired = compare_trials(transistor, model_trials)
        estimate = blocks["noise_mv_rms"] * 1e-3
        trials = trial_figures(paired, estimate)
    except (MeasurementError, model.BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lsb = (parameter("vrefp") - parameter("vrefn")) / 512
    print("   vin_lsb  full  mode  transistors  model")
    for (vin, full, dout, win), (model_dout, _) in zip(frames, model_results):
        print(f"{vin / lsb:10.2f}  {full:4d}  {'W' if win else 'F':>4}  {dout:11d}  {model_dout:5d}")
    print("note: the control is co-simulated in the transistor run and RTL in the model")
    print("V(TOPN) - V(TOPP) at each trial, in mV, read 2 ns ahead of the comparator clock in the transistors")
    print("  frame  trial  transistors     model  difference  model noise  model step")
    for frame, place, plates, top, noise, step in zip(paired["frame"], paired["place"], paired["plates"],
                                                      paired["top"], paired["noise"], paired["step"]):
        print(f"{frame:7d} {place:6d} {plates * 1e3:12.3f} {top * 1e3:9.3f} {(top - plates) * 1e3:11.3f} "
              f"{noise * 1e3:12.3f} {step * 1e3:11.3f}")
    print(f"note: the comparator noise estimate from .noise is {estimate * 1e3:.4f} mV rms")
    print(f"note: the model's settling residue less the transistors' is {trials['excess']:.3g} of the step")
    print(f"match_lsb = {worst}")
    print(f"trials = {trials['trials']}")
    print(f"trial_worst_mv = {trials['worst_v'] * 1e3:.4f}")
    print(f"trial_mean_mv = {trials['mean_v'] * 1e3:.4f}")
    print(f"trial_noise_ratio = {trials['ratio']:.3f}")
    print(f"trial_settling_lsb = {abs(trials['excess']) * 256:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
