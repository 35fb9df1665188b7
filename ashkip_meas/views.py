import argparse
import glob
import json
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import codes, conversion, dacforce, expected, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

FIRST_EDGE = stimulus.PERIOD / 2
CYCLES = stimulus.CYCLES
FRAME = CYCLES * stimulus.PERIOD

# read the pins this long before each rising CLK edge, well after the outputs of the last edge settle
READ_AHEAD = 20e-9

OUTPUTS = ["eoc", "win", "cmp_out"] + [f"dout{bit}" for bit in range(codes.BITS)]
GATES_NAMES = ["vdiff", "trk"] + OUTPUTS
COUNTER_NAMES = ["trk"] + [f"cycle{bit}" for bit in range(4)]
R5_NAMES = ["vdiff", "topdiff", "trk", "cmp_out"]
STEP_NAMES = conversion.NAMES
FAR_CODE = 128


@dataclass
class Frame:
    input_lsb: float
    full: int = 0
    force: int = 0
    forced: tuple = ()
    carry: int = None


def mid_code(code):
    return code - 511.5


def alternating(carry, side):
    other = carry + stimulus.OTHER_SIDE * side
    return tuple(carry if offset % 2 == 0 else other for offset in range(CYCLES - stimulus.FIRST_BIT_CYCLE))


def gates_frames():
    """Frames of the view comparison: reset, FULL for one frame, two forced frames, then normal again."""
    return [
        Frame(mid_code(301)),
        Frame(mid_code(722), full=1),
        Frame(mid_code(1018)),
        Frame(mid_code(1018)),
        Frame(512 - 512 + stimulus.BRACKET, force=1, forced=alternating(512, 1), carry=512),
        Frame(768 - 512 - stimulus.BRACKET, force=1, forced=alternating(768, -1), carry=768),
        Frame(mid_code(5)),
        Frame(mid_code(5)),
    ]


GATES_MODES = "FFFWFW"


def r5_frames():
    """The dacforce bench's frames, then the two frames of 768 again with a far code forced first."""
    frames = [Frame(input_lsb, force=1, forced=tuple(forced), carry=forced[0])
              for input_lsb, forced in stimulus.dacforce_frames()[:-1]]
    for side in (-1, 1):
        forced = (FAR_CODE,) + alternating(768, side)[1:]
        frames.append(Frame(768 - 512 + stimulus.BRACKET * side, force=1, forced=forced, carry=768))
    frames.append(Frame(frames[-1].input_lsb, force=1, forced=(512,) * (CYCLES - stimulus.FIRST_BIT_CYCLE)))
    return frames


def deck(frames, edge=1e-9):
    """SPICE sources for a frame list: inputs, FULL, DACFORCE and the forced code bits."""
    bit_points = [[(0.0, "0")] for _ in range(codes.BITS)]
    bit_level = [0] * codes.BITS
    mode_points = {"full": [(0.0, "{vdd}" if frames[0].full else "0")],
                   "force": [(0.0, "{vdd}" if frames[0].force else "0")]}
    input_points = []
    for number, frame in enumerate(frames):
        start = number * FRAME
        plus = f"{{vcm + ({frame.input_lsb})*(vrefp-vrefn)/1024}}"
        minus = f"{{vcm - ({frame.input_lsb})*(vrefp-vrefn)/1024}}"
        if number == 0:
            input_points.append((0.0, plus, minus))
        else:
            # inputs and modes move in the frame before, after its sample and away from cycle 0
            change = start - (CYCLES - 3) * stimulus.PERIOD
            previous = input_points[-1]
            input_points += [(change, previous[1], previous[2]), (change + 100 * edge, plus, minus)]
            for name in ("full", "force"):
                old, new = getattr(frames[number - 1], name), getattr(frame, name)
                if old != new:
                    moved = start - (CYCLES - 6) * stimulus.PERIOD
                    mode_points[name] += [(moved, "{vdd}" if old else "0"), (moved + edge, "{vdd}" if new else "0")]
        for offset, code in enumerate(frame.forced):
            change = start + (stimulus.FIRST_BIT_CYCLE + offset - 0.5) * stimulus.PERIOD
            for bit in range(codes.BITS):
                value = (code >> bit) & 1
                if value != bit_level[bit]:
                    bit_points[bit] += [(change, "{vdd}" if bit_level[bit] else "0"),
                                        (change + edge, "{vdd}" if value else "0")]
                    bit_level[bit] = value
    lines = [f"vcode{bit} code_in{bit} 0 {stimulus.pwl(points)}" for bit, points in enumerate(bit_points)]
    lines.append("vinp_pwl inp_in 0 " + stimulus.pwl([(time, plus) for time, plus, _ in input_points]))
    lines.append("vinn_pwl inn_in 0 " + stimulus.pwl([(time, minus) for time, _, minus in input_points]))
    lines.append("vfull full_in 0 " + stimulus.pwl(mode_points["full"]))
    lines.append("vforce force_in 0 " + stimulus.pwl(mode_points["force"]))
    lines.append("vquiet quiet_in 0 0")
    return "\n".join(lines) + "\n"


def edges(count):
    """Reading times before rising CLK edges 0 .. count - 1; reading k shows cycle k - 1."""
    return FIRST_EDGE + np.arange(count) * stimulus.PERIOD - READ_AHEAD


def cycle_table(time, vectors, vdd, frames):
    """Every output pin read once a cycle, after the frame lengths are checked."""
    for name in GATES_NAMES:
        if name not in vectors:
            raise MeasurementError(f"no vector {name} in the saved data")
    instants = codes.crossings(time, vectors["trk"], 0.5 * vdd, rising=False)
    codes.check_frames(instants, stimulus.PERIOD)
    if instants.size < frames:
        raise MeasurementError(f"{instants.size} frames in the record, the bench drives {frames}")
    at = edges(frames * CYCLES + 2)
    if at[-1] > time[-1]:
        raise MeasurementError(f"record ends at {time[-1]:.4e} s, before the last reading at {at[-1]:.4e} s")
    table = {name: codes.logic(time, vectors[name], at, vdd) for name in ("eoc", "win", "cmp_out")}
    table["dout"] = codes.bus(time, vectors, "dout", at, vdd)
    return at, table


def differences(table_a, table_b):
    """(reading, signal, value a, value b) of every reading where two tables disagree."""
    rows = []
    length = len(table_a["dout"])
    if len(table_b["dout"]) != length:
        raise MeasurementError(f"tables of {length} and {len(table_b['dout'])} readings")
    for reading in range(length):
        for name in ("dout", "eoc", "win", "cmp_out"):
            if table_a[name][reading] != table_b[name][reading]:
                rows.append((reading, name, int(table_a[name][reading]), int(table_b[name][reading])))
    return rows


def position(reading):
    """Frame and cycle shown at a reading; reading 0 is the reset state before the first edge."""
    if reading == 0:
        return -1, CYCLES - 1
    return divmod(reading - 1, CYCLES)


def forced_decisions(table, frames):
    """(frame, cycle, code, expected, seen) of every forced code whose CMP_OUT is wrong."""
    wrong = []
    for number, frame in enumerate(frames):
        for offset, code in enumerate(frame.forced):
            cycle = stimulus.FIRST_BIT_CYCLE + offset
            # decided in the low half of the cycle, registered at its end, shown during the next
            reading = number * CYCLES + cycle + 2
            want = stimulus.expected_decision(frame.input_lsb, code)
            seen = int(table["cmp_out"][reading])
            if seen != want:
                wrong.append((number, cycle, code, want, seen))
    return wrong


def counter_errors(time, vectors, vdd, frames):
    """(time, read, expected) wherever the transistor view's cycle counter is not the cycle's number.

    The counter is read in both halves of every cycle, so a register that moves at a falling
    edge shows as well as a lost or doubled count.
    """
    count = frames * CYCLES
    high = FIRST_EDGE + np.arange(count) * stimulus.PERIOD + 0.5 * stimulus.PERIOD - READ_AHEAD
    low = FIRST_EDGE + np.arange(1, count + 1) * stimulus.PERIOD - READ_AHEAD
    if low[-1] > time[-1]:
        raise MeasurementError(f"record ends at {time[-1]:.4e} s, before the last reading at {low[-1]:.4e} s")
    wanted = np.arange(count) % CYCLES
    errors = []
    for at in (high, low):
        seen = codes.bus(time, vectors, "cycle", at, vdd, bits=4)
        for index in np.nonzero(seen != wanted)[0]:
            errors.append((float(at[index]), int(seen[index]), int(wanted[index])))
    return sorted(errors)


def flips_by_carry(time, vectors, vdd, frames, skip=0):
    """Top-plate difference at each frame's carry code, read in its own cycles from offset skip on."""
    instants = codes.crossings(time, vectors["trk"], 0.5 * vdd, rising=False)
    codes.check_frames(instants, stimulus.PERIOD)
    if instants.size < len(frames):
        raise MeasurementError(f"{instants.size} frames in the record, the bench drives {len(frames)}")
    points = []
    for number, frame in enumerate(frames):
        if frame.carry is None:
            continue
        start = instants[number] - 1.5 * stimulus.PERIOD
        cycles = [offset for offset, code in enumerate(frame.forced) if code == frame.carry and offset >= skip]
        if not cycles:
            raise MeasurementError(f"frame {number} forces its carry {frame.carry} in no cycle from offset {skip}")
        at = [start + (stimulus.FIRST_BIT_CYCLE + offset + 0.5) * stimulus.PERIOD - dacforce.SETTLED
              for offset in cycles]
        vin = float(codes.sample(time, vectors["vdiff"], instants[number])[0])
        difference = float(np.mean(codes.sample(time, vectors["topdiff"], at)))
        points.append((number, frame.carry, frame.forced[0] != frame.carry, vin, difference))
    return points


def pair(points, carry, far):
    found = sorted((vin, difference) for _, code, first_far, vin, difference in points
                   if code == carry and first_far == far)
    if len(found) != 2:
        raise MeasurementError(f"code {carry} {'after' if far else 'without'} a far code was read at {len(found)} inputs, not 2")
    return found


def far_shifts(points, carry, step):
    """Move of the carry's flip, in LSB, that the far code causes at each of the two inputs.

    The far code can move the flip out of the 4 LSB bracket, so the move is taken from the
    change of the top-plate difference over the slope of the frames without the far code.
    """
    (v_below, d_below), (v_above, d_above) = pair(points, carry, False)
    if v_above <= v_below:
        raise MeasurementError(f"code {carry} was read twice at {v_below} V")
    slope = (d_above - d_below) / (v_above - v_below)
    if slope <= 0:
        raise MeasurementError(f"top-plate difference of code {carry} falls with the input")
    near = dict(((v_below, d_below), (v_above, d_above)))
    shifts = []
    for vin, difference in pair(points, carry, True):
        matched = [value for key, value in near.items() if abs(key - vin) < 0.1 * step]
        if not matched:
            raise MeasurementError(f"code {carry} after a far code was read at {vin} V, where it was not read without")
        shifts.append((vin, (matched[0] - difference) / slope / step))
    return shifts


def r5_errors(points, step, carry=768):
    """Flip errors of the four carries in the bench's order, and with the far-code frames' carry in its place."""
    carries = np.array(stimulus.CARRIES)
    near = []
    for code in carries:
        (v_below, d_below), (v_above, d_above) = pair(points, code, False)
        near.append(dacforce.flip_point(v_below, d_below, v_above, d_above))
    near = np.array(near)
    shifts = far_shifts(points, carry, step)
    far = near.copy()
    far[list(carries).index(carry)] += np.mean([shift for _, shift in shifts]) * step
    return near, far, shifts, dacforce.flip_errors(near, carries, step), dacforce.flip_errors(far, carries, step)


def sweep_rows(folders):
    """One row a run folder of the step sweep, from the step.json that its post wrote."""
    rows = []
    for folder in folders:
        path = os.path.join(folder, "step.json")
        if not os.path.isfile(path):
            raise MeasurementError(f"{folder}: no step.json, the run or its measurement failed")
        with open(path) as handle:
            record = json.load(handle)
        for key in ("corner", "cycle", "start", "end", "codes", "ideal", "errors"):
            if key not in record:
                raise MeasurementError(f"{path}: no {key}")
        rows.append(record)
    if not rows:
        raise MeasurementError("no run folder given")
    return sorted(rows, key=lambda row: (row["corner"], row["start"], row["cycle"]))


def command_stimulus(args):
    frames = gates_frames() if args.set == "gates" else r5_frames()
    sys.stdout.write(f"* {args.set} stimulus, generated by ashkip_meas.views\n")
    sys.stdout.write(deck(frames))
    return 0


def command_record(args):
    vdd = parameter("vdd")
    step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
    frames = gates_frames()
    time, vectors = load(os.path.join(run_dir(), args.data), GATES_NAMES)
    _, table = cycle_table(time, vectors, vdd, len(frames))
    results = conversion.conversions(time, vectors, vdd)
    if len(results) < len(GATES_MODES):
        raise MeasurementError(f"{len(results)} results, the run must give {len(GATES_MODES)}")
    rows = conversion.code_errors(results[:len(GATES_MODES)], time, vectors["vdiff"], step)
    modes = "".join("W" if row[2] else "F" for row in rows)
    if modes != GATES_MODES:
        raise MeasurementError(f"conversion modes {modes}, expected {GATES_MODES}")
    wrong = forced_decisions(table, frames)
    print("  eoc_us   vin_lsb  mode  dout  ideal  error")
    for start, vin, win, dout, want, error in rows:
        print(f"{start * 1e6:8.3f} {vin:9.2f}  {'W' if win else 'F'}    {dout:4d}  {want:5d}  {error:5d}")
    for number, cycle, code, want, seen in wrong:
        print(f"frame {number} cycle {cycle}: code {code} gave CMP_OUT {seen}, expected {want}")
    print(f"code_error_lsb = {max(row[5] for row in rows)}")
    print(f"decision_errors = {len(wrong)}")
    return 0


def command_counter(args):
    vdd = parameter("vdd")
    time, vectors = load(os.path.join(run_dir(), args.data), COUNTER_NAMES)
    errors = counter_errors(time, vectors, vdd, args.frames)
    for at, seen, want in errors:
        print(f"{at * 1e6:9.4f} us: counter {seen}, expected {want}")
    print(f"counter_errors = {len(errors)}")
    instants = codes.crossings(time, vectors["trk"], 0.5 * vdd, rising=False)
    codes.check_frames(instants, stimulus.PERIOD)
    if instants.size <= args.frames:
        raise MeasurementError(f"{instants.size} sampling instants, {args.frames} frames need {args.frames + 1}")
    print(f"frames_checked = {args.frames}")
    return 0 if not errors else 1


def command_compare(args):
    vdd = float(args.vdd)
    frames = args.frames or len(gates_frames())
    tables = []
    for path in (args.first, args.second):
        time, vectors = load(path, GATES_NAMES)
        tables.append(cycle_table(time, vectors, vdd, frames)[1])
    rows = differences(*tables)
    print(f"readings {len(tables[0]['dout'])}, one before each rising CLK edge")
    for reading, name, first, second in rows:
        frame, cycle = position(reading)
        print(f"frame {frame} cycle {cycle}: {name} {first} against {second}")
    print(f"differing_readings = {len(rows)}")
    return 0 if not rows else 1


def command_r5(args):
    vdd = parameter("vdd")
    step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
    frames = r5_frames()
    time, vectors = load(os.path.join(run_dir(), args.data), R5_NAMES)
    # the far code sits at offset 0, so both orders are read in the same cycles
    points = flips_by_carry(time, vectors, vdd, frames, skip=2)
    near, far, shifts, near_errors, far_errors = r5_errors(points, step)
    table = {"cmp_out": codes.logic(time, vectors["cmp_out"], edges((len(frames) - 1) * CYCLES + 2), vdd)}
    wrong = forced_decisions(table, frames[:-1])
    print("  code  flip_lsb  error_lsb  far_flip_lsb  far_error_lsb")
    for carry, flip, error, far_flip, far_error in zip(stimulus.CARRIES, near, near_errors, far, far_errors):
        print(f"{carry:6d} {flip / step:9.3f} {error:10.3f} {far_flip / step:13.3f} {far_error:14.3f}")
    for vin, shift in shifts:
        print(f"input {vin / step:8.2f} LSB: code 768 flip moved {shift:.3f} LSB by the far code")
    for number, cycle, code, want, seen in wrong:
        print(f"frame {number} cycle {cycle}: code {code} gave CMP_OUT {seen}, expected {want}")
    index = stimulus.CARRIES.index(768)
    print(f"decision_errors = {len(wrong)}")
    print(f"flip_error_lsb = {np.max(np.abs(near_errors)):.4f}")
    print(f"far_flip_error_lsb = {np.max(np.abs(far_errors)):.4f}")
    print(f"far_shift_lsb = {(far[index] - near[index]) / step:.4f}")
    return 0


def command_step(args):
    vdd = parameter("vdd")
    step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
    time, vectors = load(os.path.join(run_dir(), args.data), STEP_NAMES)
    results = conversion.conversions(time, vectors, vdd)
    if len(results) < len(args.modes):
        raise MeasurementError(f"{len(results)} results, the run must give {len(args.modes)}")
    rows = conversion.code_errors(results[:len(args.modes)], time, vectors["vdiff"], step)
    modes = "".join("W" if row[2] else "F" for row in rows)
    if modes != args.modes:
        raise MeasurementError(f"conversion modes {modes}, expected {args.modes}")
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "cycle": int(parameter("step_cycle")),
        "start": int(1000 - parameter("step_to")),
        "end": int(parameter("step_to")),
        "codes": [row[3] for row in rows],
        "ideal": [int(row[4]) for row in rows],
        "errors": [int(row[5]) for row in rows],
    }
    with open(os.path.join(run_dir(), "step.json"), "w") as handle:
        json.dump(record, handle)
    print(" ".join(f"{row[3]}/{row[4]}" for row in rows))
    print(f"code_error_lsb = {max(record['errors'])}")
    return 0


def command_sweep(args):
    folders = sorted(set(sum((glob.glob(pattern) for pattern in args.folders), [])))
    rows = sweep_rows(folders)
    print("| corner | step | cycle | codes (ideal) | worst error, LSB |")
    print("|---|---|---|---|---|")
    for row in rows:
        pairs = ", ".join(f"{code} ({ideal})" for code, ideal in zip(row["codes"], row["ideal"]))
        print(f"| {row['corner']} | {row['start']} to {row['end']} | {row['cycle']} | {pairs} | {max(row['errors'])} |")
    worst = max(max(row["errors"]) for row in rows)
    print(f"runs = {len(rows)}")
    print(f"code_error_lsb = {worst}")
    return 0 if worst <= args.limit else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor and co-simulated views of the control")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("stimulus", help="write a frame list as SPICE sources")
    command.add_argument("set", choices=["gates", "r5"])
    command.set_defaults(run=command_stimulus)

    command = commands.add_parser("record", help="codes, decisions and frames of one view's record")
    command.add_argument("data")
    command.set_defaults(run=command_record)

    command = commands.add_parser("counter", help="cycle counter of the transistor view in both clock halves")
    command.add_argument("data")
    command.add_argument("--frames", type=int, required=True)
    command.set_defaults(run=command_counter)

    command = commands.add_parser("compare", help="compare two views' records cycle by cycle")
    command.add_argument("first")
    command.add_argument("second")
    command.add_argument("--vdd", required=True)
    command.add_argument("--frames", type=int, help="compare only the first frames (default: all eight)")
    command.set_defaults(run=command_compare)

    command = commands.add_parser("r5", help="carry flips with and without a far code forced first")
    command.add_argument("data")
    command.set_defaults(run=command_r5)

    command = commands.add_parser("step", help="codes of one step-sweep run")
    command.add_argument("data")
    command.add_argument("--modes", required=True)
    command.set_defaults(run=command_step)

    command = commands.add_parser("sweep", help="table of the step-sweep runs")
    command.add_argument("folders", nargs="+")
    command.add_argument("--limit", type=float, default=2)
    command.set_defaults(run=command_sweep)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
