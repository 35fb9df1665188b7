import argparse
import os
import sys

import numpy as np

from . import codes, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

NAMES = ["topdiff", "cmp", "cmp_clk", "trk"]
LATCH_NAMES = ["cmp_clk", "trk", "latp", "latn"]
BEFORE = 2e-9
SETTLED = 1e-9
# the benches linearize to a 5 ns grid, so a reading closer than one grid step to the falling
# edge would be interpolated against the precharged nodes
LATCH_BEFORE = 10e-9
# A resolved StrongARM holds one latch node at each rail, and the frozen decisions met at ff_hot
# held both near VDDA/2. Half of VDDA lies far from both, and about where the SR latch's input
# inverters switch, so a smaller difference cannot be trusted to set the SR latch.
LATCH_FRACTION = 0.5


def evaluations(time, vectors, vdd, period=stimulus.PERIOD):
    """Rise and fall of cmp_clk for each evaluation inside a frame, as (frame, evaluation, rise, fall)."""
    level = 0.5 * vdd
    samples = codes.crossings(time, vectors["trk"], level, rising=False)
    codes.check_frames(samples, period)
    rises = codes.crossings(time, vectors["cmp_clk"], level, rising=True)
    falls = codes.crossings(time, vectors["cmp_clk"], level, rising=False)
    rows = []
    for frame, sample in enumerate(samples):
        end = sample + 10.6 * period
        inside = rises[(rises > sample) & (rises < end)]
        for number, rise in enumerate(inside):
            later = falls[falls > rise]
            if later.size == 0:
                raise MeasurementError(f"cmp_clk rises at {rise:.4e} s and never falls")
            rows.append((frame, number, float(rise), float(later[0])))
    if not rows:
        raise MeasurementError("no evaluation in the record")
    return rows


def decisions(time, vectors, vdd, period=stimulus.PERIOD):
    """Top-plate difference just before each evaluation and the decision the comparator then gave.

    The difference is read 2 ns before cmp_clk rises and the decision 1 ns before it falls,
    while the SR latch still holds it. Returns (frame, evaluation, difference, decision) rows.
    """
    rows = []
    for frame, number, rise, fall in evaluations(time, vectors, vdd, period):
        difference = float(codes.sample(time, vectors["topdiff"], rise - BEFORE)[0])
        decision = int(codes.logic(time, vectors["cmp"], fall - SETTLED, vdd)[0])
        rows.append((frame, number, difference, decision))
    return rows


def latch_splits(time, vectors, vdd, period=stimulus.PERIOD):
    """Difference of the StrongARM latch nodes, |V(LATP) - V(LATN)|, 10 ns before each evaluation ends.

    Returns (frame, evaluation, time read, difference) rows.
    """
    rows = []
    for frame, number, rise, fall in evaluations(time, vectors, vdd, period):
        at = fall - LATCH_BEFORE
        if at <= rise:
            raise MeasurementError(f"evaluation at {rise:.4e} s lasts {fall - rise:.3e} s, too short to read")
        split = abs(float(codes.sample(time, vectors["latp"] - vectors["latn"], at)[0]))
        rows.append((frame, number, at, split))
    return rows


def unresolved(rows, limit):
    """Rows of latch_splits whose latch nodes are still within limit of each other."""
    if limit <= 0:
        raise MeasurementError(f"latch limit {limit} V is not positive")
    return [row for row in rows if row[3] < limit]


def wrong(rows):
    """Decisions that disagree with the sign of the top-plate difference."""
    return [row for row in rows if row[3] != int(row[2] >= 0)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator decisions against the top plates")
    parser.add_argument("data", help="wrdata file of topdiff, cmp, cmp_clk and trk")
    args = parser.parse_args(argv)
    try:
        vdd = parameter("vdd")
        step = (parameter("vrefp") - parameter("vrefn")) / 512
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        rows = decisions(time, vectors, vdd, stimulus.PERIOD)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    misses = wrong(rows)
    for frame, number, difference, decision in misses:
        print(f"frame {frame} evaluation {number}: top plates {difference / step:+.3f} LSB, decided {decision}")
    smallest = min(abs(row[2]) for row in rows) / step
    print(f"smallest_difference_lsb = {smallest:.3f}")
    print(f"evaluations = {len(rows)}")
    print(f"wrong_decisions = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
