import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import codes, decisions, expected, latch, model, stimulus
from .model_dc import inlined
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dacforce.sp"
NAMES = ["vdiff", "topdiff", "trk", "cmp_out"]
SETTLED = 5e-9


def flip_point(v_below, d_below, v_above, d_above):
    """DAC threshold: the input at which V(TOPN) - V(TOPP) crosses zero, between two sampled inputs."""
    if v_above <= v_below:
        raise MeasurementError(f"inputs {v_below} and {v_above} V are not in rising order")
    if not (d_below < 0 < d_above):
        raise MeasurementError(
            f"top-plate difference {d_below:.4g} V to {d_above:.4g} V does not cross zero")
    return v_below - d_below * (v_above - v_below) / (d_above - d_below)


def flip_errors(flips, carries, step):
    """Each flip's error in LSB against (code - 512) LSB, less the mean of all of them."""
    error = np.asarray(flips) / step - (np.asarray(carries) - codes.FULL_SCALE // 2)
    return error - error.mean()


def measure(time, vectors, vdd, frames, period):
    """Top-plate difference at each carry code, and the CMP_OUT decisions that disagree."""
    samples = codes.crossings(time, vectors["trk"], 0.5 * vdd, rising=False)
    codes.check_frames(samples, period)
    starts = samples - 1.5 * period
    if starts.size < len(frames):
        raise MeasurementError(f"{starts.size} frames in the record, the bench drives {len(frames)}")
    points = {}
    mismatches = []
    for number, (input_lsb, forced) in enumerate(frames[:-1]):
        start = starts[number]
        instant = samples[number]
        vin = float(codes.sample(time, vectors["vdiff"], instant)[0])
        carry = forced[0]
        cycles = [offset for offset, code in enumerate(forced) if code == carry]
        # read the DAC before the comparator fires in the low half
        at = [start + (stimulus.FIRST_BIT_CYCLE + offset + 0.5) * period - SETTLED for offset in cycles]
        difference = float(np.mean(codes.sample(time, vectors["topdiff"], at)))
        points.setdefault(carry, []).append((vin, difference))

        decided = [start + (stimulus.FIRST_BIT_CYCLE + offset + 1.25) * period for offset in range(len(forced))]
        seen = codes.logic(time, vectors["cmp_out"], decided, vdd)
        for offset, code in enumerate(forced):
            want = stimulus.expected_decision(input_lsb, code)
            if seen[offset] != want:
                mismatches.append((number, offset + stimulus.FIRST_BIT_CYCLE, code, want, int(seen[offset])))
    return points, mismatches


def thresholds(points):
    """DAC threshold of each carry, in V, from the two inputs at which it was read."""
    flips = []
    for carry in stimulus.CARRIES:
        pair = sorted(points.get(carry, []))
        if len(pair) != 2:
            raise MeasurementError(f"code {carry} was read at {len(pair)} inputs, not 2")
        (v_below, d_below), (v_above, d_above) = pair
        flips.append(flip_point(v_below, d_below, v_above, d_above))
    return flips


def carry_decisions(time, vectors, vdd, frames, period):
    """CMP_OUT on each carry code's cycles, by carry as [(input, [decisions])] in frame order.

    Also returns the decisions on the neighbouring codes that disagree with the ideal one, as
    (frame, cycle, code, expected, seen).
    """
    samples = codes.crossings(time, vectors["trk"], 0.5 * vdd, rising=False)
    codes.check_frames(samples, period)
    tested = frames[:-1]
    if samples.size < len(tested):
        raise MeasurementError(f"{samples.size} frames in the record, the bench tests {len(tested)}")
    found = {}
    mismatches = []
    for number, (input_lsb, forced) in enumerate(tested):
        start = samples[number] - 1.5 * period
        vin = float(codes.sample(time, vectors["vdiff"], samples[number])[0])
        decided = [start + (stimulus.FIRST_BIT_CYCLE + offset + 1.25) * period for offset in range(len(forced))]
        seen = codes.logic(time, vectors["cmp_out"], decided, vdd)
        carry = forced[0]
        found.setdefault(carry, []).append((vin, [int(seen[offset]) for offset, code in enumerate(forced) if code == carry]))
        for offset, code in enumerate(forced):
            if code == carry:
                continue
            want = stimulus.expected_decision(input_lsb, code)
            if seen[offset] != want:
                mismatches.append((number, offset + stimulus.FIRST_BIT_CYCLE, code, want, int(seen[offset])))
    return found, mismatches


def undecided(found):
    """Carries whose CMP_OUT did not read 0 at every cycle below the threshold and 1 at every one above."""
    missing = []
    for carry in stimulus.CARRIES:
        pair = found.get(carry, [])
        if len(pair) != 2:
            raise MeasurementError(f"code {carry} was decided at {len(pair)} inputs, not 2")
        (v_below, below), (v_above, above) = pair
        if v_below >= v_above:
            raise MeasurementError(f"inputs of code {carry} are not in rising order: {v_below} and {v_above} V")
        if not below or not above:
            raise MeasurementError(f"code {carry} has no decision at one of its inputs")
        if any(below) or not all(above):
            missing.append(carry)
    return missing


def bench_deck(stimulus_text, name, header, netlist, kit_cells, root, stop=None):
    """benches/dacforce.sp with the corner's header and cells, its includes inlined, the stimulus
    replaced by stimulus_text, its data written under name and, given stop, its run cut there."""
    lines = []
    for line in DECK.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1).endswith("stim/dacforce.spice"):
            lines += stimulus_text.splitlines()
        elif match:
            lines += inlined((DECK.parent / match.group(1)).resolve(), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    written = runs = 0
    for number, line in enumerate(lines):
        for suffix in ("", "_latch"):
            if line.startswith(f"wrdata dacforce{suffix}.txt "):
                lines[number] = line.replace(f"dacforce{suffix}.txt", f"{name}{suffix}.txt", 1)
                written += 1
        words = line.split()
        if words[:1] == ["tran"]:
            runs += 1
            if stop is not None:
                words[2] = f"{stop:.6e}"
                lines[number] = " ".join(words)
    if written != 2 or runs != 1:
        raise MeasurementError(f"{DECK}: expected one tran line and the wrdata lines of dacforce.txt "
                               f"and dacforce_latch.txt")
    title = f"{lines[0]} ({name})"
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit_cells}", *lines[1:]]) + "\n"


def decide_stop(tested):
    """End of a run whose last tested frame is number tested - 1: its cycle 11 read on CMP_OUT and
    its last evaluation over, with the next frame not needed."""
    return (0.5 + stimulus.CYCLES * tested + 1.0) * stimulus.PERIOD


def write_deck(folder, name, frames, stop=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    # ngspice lowercases the path of the Icarus image in the d_cosim .model line, so $ROOT is
    # given from the run folder (dots only)
    kit_cells = f"kit_cells_{name}.spice"
    text = bench_deck(stimulus.dacforce_deck(frames=frames), name, header, netlist, kit_cells,
                      os.path.relpath(ROOT, folder), stop)
    try:
        (folder / kit_cells).write_text(model.kit_cells([text]))
    except model.BenchError as error:
        raise MeasurementError(str(error))
    (folder / f"{name}.sp").write_text(text)
    return name


def run_decks(folder, names):
    """ngspice on the named decks at once, each on its own; returns each one's data and latch files."""
    model.write_spiceinit(folder)
    running = []
    for name in names:
        handle = open(folder / f"{name}.log", "w")
        running.append((name, handle, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                       stdout=handle, stderr=subprocess.STDOUT)))
    failures = []
    for name, handle, process in running:
        status = process.wait()
        handle.close()
        log = folder / f"{name}.log"
        bad = [line for line in log.read_text(errors="replace").splitlines()
               if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if status != 0 or bad:
            failures.append(f"the {name} run failed ({bad[0] if bad else f'exit status {status}'}); see {log}")
    if failures:
        raise MeasurementError("; ".join(failures))
    return [(folder / f"{name}.txt", folder / f"{name}_latch.txt") for name in names]


def simulate(vdd, step):
    """DAC thresholds from a first run, then CMP_OUT either side of them.

    The second part runs as two decks at once, carries 128 and 256 in one and 512 and 768 in the
    other, each cut after its last tested frame, to halve its wall time.
    """
    folder = Path(run_dir())
    period = stimulus.PERIOD
    first_frames = stimulus.dacforce_frames()
    [(data, first_latch)] = run_decks(folder, [write_deck(folder, "dacforce", first_frames)])
    time, vectors = load(data, NAMES)
    points, mismatches = measure(time, vectors, vdd, first_frames, period)
    flips = thresholds(points)
    splits = decisions.latch_splits(*load(first_latch, decisions.LATCH_NAMES), vdd, period)

    inputs = stimulus.decide_inputs([flip / step for flip in flips])
    half = len(stimulus.CARRIES) // 2
    groups = [stimulus.CARRIES[:half], stimulus.CARRIES[half:]]
    frames = [stimulus.dacforce_frames(inputs[2 * half * number:2 * half * (number + 1)], carries)
              for number, carries in enumerate(groups)]
    names = [write_deck(folder, f"dacforce_decide{number + 1}", group, decide_stop(len(group) - 1))
             for number, group in enumerate(frames)]
    found = {}
    for name, group, (data, latch_data) in zip(names, frames, run_decks(folder, names)):
        time, vectors = load(data, NAMES)
        more, wrong = carry_decisions(time, vectors, vdd, group, period)
        found.update(more)
        mismatches += [(f"{frame} of {name}", *rest) for frame, *rest in wrong]
        splits += decisions.latch_splits(*load(latch_data, decisions.LATCH_NAMES), vdd, period)
    return flips, mismatches, found, undecided(found), splits


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC thresholds and decisions of the carry codes in DAC-force mode")
    parser.add_argument("data", nargs="?", help="wrdata file of a first run already made, measured alone")
    parser.add_argument("--simulate", action="store_true",
                        help="run the bench twice through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, "
                             "the second time either side of the thresholds that the first found")
    args = parser.parse_args(argv)
    if args.simulate == (args.data is not None):
        parser.error("give either a data file or --simulate")

    found = missing = splits = None
    try:
        vdd = parameter("vdd")
        step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
        if args.simulate:
            flips, mismatches, found, missing, splits = simulate(vdd, step)
        else:
            time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
            points, mismatches = measure(time, vectors, vdd, stimulus.dacforce_frames(), stimulus.PERIOD)
            flips = thresholds(points)
        errors = flip_errors(flips, stimulus.CARRIES, step)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("  code  threshold_lsb  error_lsb")
    for carry, flip, error in zip(stimulus.CARRIES, flips, errors):
        print(f"{carry:6d} {flip / step:14.3f} {error:10.3f}")
    for frame, cycle, code, want, seen in mismatches:
        print(f"frame {frame} cycle {cycle}: code {code} gave CMP_OUT {seen}, expected {want}")
    print(f"flip_error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"decision_errors = {len(mismatches)}")
    if found is not None:
        print("  code  below_lsb  cmp_out  above_lsb  cmp_out")
        for carry in stimulus.CARRIES:
            (v_below, below), (v_above, above) = found[carry]
            print(f"{carry:6d} {v_below / step:10.3f}  {''.join(map(str, below)):>7} "
                  f"{v_above / step:10.3f}  {''.join(map(str, above)):>7}")
        print(f"carries_undecided = {len(missing)}")
        print("\n".join(latch.report(splits, vdd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
