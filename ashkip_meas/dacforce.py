import argparse
import os
import sys

import numpy as np

from . import codes, expected, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

NAMES = ["vdiff", "topdiff", "trk", "cmp_out"]
SETTLED = 5e-9


def flip_point(v_below, d_below, v_above, d_above):
    """Input at which V(TOPN) - V(TOPP) crosses zero, between two sampled inputs."""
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="flip points of the carry codes in DAC-force mode")
    parser.add_argument("data", help="wrdata file in the run folder")
    args = parser.parse_args(argv)

    try:
        vdd = parameter("vdd")
        step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        points, mismatches = measure(time, vectors, vdd, stimulus.dacforce_frames(), stimulus.PERIOD)
        flips = []
        for carry in stimulus.CARRIES:
            pair = sorted(points.get(carry, []))
            if len(pair) != 2:
                raise MeasurementError(f"code {carry} was read at {len(pair)} inputs, not 2")
            (v_below, d_below), (v_above, d_above) = pair
            flips.append(flip_point(v_below, d_below, v_above, d_above))
        errors = flip_errors(flips, stimulus.CARRIES, step)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("  code  flip_lsb  error_lsb")
    for carry, flip, error in zip(stimulus.CARRIES, flips, errors):
        print(f"{carry:6d} {flip / step:9.3f} {error:10.3f}")
    for frame, cycle, code, want, seen in mismatches:
        print(f"frame {frame} cycle {cycle}: code {code} gave CMP_OUT {seen}, expected {want}")
    print(f"flip_error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"decision_errors = {len(mismatches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
