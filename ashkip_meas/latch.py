import argparse
import os
import sys

from . import decisions, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir


def report(rows, vdd):
    """Lines for the evaluations whose latch nodes had not parted by half of VDDA, and the counts."""
    limit = decisions.LATCH_FRACTION * vdd
    stuck = decisions.unresolved(rows, limit)
    lines = [f"frame {frame} evaluation {number}: latch nodes {split * 1e3:.1f} mV apart at {at * 1e6:.4f} us"
             for frame, number, at, split in stuck]
    lines.append(f"latch_split_min_v = {min(row[3] for row in rows):.4f}")
    lines.append(f"latch_evaluations = {len(rows)}")
    lines.append(f"unresolved_decisions = {len(stuck)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator decisions left unresolved at the end of evaluation")
    parser.add_argument("data", help="wrdata file of cmp_clk, trk, latp and latn")
    args = parser.parse_args(argv)
    try:
        vdd = parameter("vdd")
        time, vectors = load(os.path.join(run_dir(), args.data), decisions.LATCH_NAMES)
        rows = decisions.latch_splits(time, vectors, vdd, stimulus.PERIOD)
        lines = report(rows, vdd)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
