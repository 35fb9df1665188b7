import argparse
import os
import sys

import numpy as np

from . import codes, expected, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

NAMES = ["vdiff", "trk", "eoc", "win"] + [f"dout{bit}" for bit in range(codes.BITS)]


def conversions(time, vectors, vdd, period=stimulus.PERIOD, flags=("win",)):
    """Each result as (EOC time, sampling instant, DOUT, then each of flags), in order.

    DOUT and the flags are read in the middle of the EOC pulse, where they are loaded together.
    """
    level = 0.5 * vdd
    samples = codes.crossings(time, vectors["trk"], level, rising=False)
    codes.check_frames(samples, period)
    starts = codes.crossings(time, vectors["eoc"], level, rising=True)
    ends = codes.crossings(time, vectors["eoc"], level, rising=False)
    results = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            continue
        middle = 0.5 * (start + later[0])
        earlier = samples[samples < start]
        if earlier.size == 0:
            raise MeasurementError(f"EOC at {start:.4e} s has no sampling instant before it")
        dout = codes.bus(time, vectors, "dout", middle, vdd)[0]
        read = [int(codes.logic(time, vectors[name], middle, vdd)[0]) for name in flags]
        results.append((start, earlier[-1], int(dout), *read))
    return results


def code_errors(results, time, vdiff, step):
    """Expected code and error of each result; the first result must be full."""
    rows = []
    previous = None
    for start, instant, dout, win in results:
        if win and previous is None:
            raise MeasurementError(f"windowed result at {start:.4e} s has no previous code")
        codes.check_range([dout])
        vin = float(codes.sample(time, vdiff, instant)[0])
        want = int(expected.expected_code(vin, step, win, previous if win else 0))
        rows.append((start, vin / step, win, dout, want, abs(dout - want)))
        previous = dout
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="codes of a whole-converter run against the ideal")
    parser.add_argument("data", help="wrdata file in the run folder")
    parser.add_argument("--conversions", type=int, required=True, help="results the run must give")
    parser.add_argument("--modes", help="F for full and W for windowed, one letter a result")
    args = parser.parse_args(argv)

    try:
        vdd = parameter("vdd")
        step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        results = conversions(time, vectors, vdd)
        if len(results) < args.conversions:
            raise MeasurementError(f"{len(results)} results, the run must give {args.conversions}")
        rows = code_errors(results[:args.conversions], time, vectors["vdiff"], step)
        modes = "".join("W" if row[2] else "F" for row in rows)
        if args.modes is not None and modes != args.modes:
            raise MeasurementError(f"conversion modes {modes}, expected {args.modes}")
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("  eoc_us   vin_lsb  mode  dout  ideal  error")
    for start, vin, win, dout, want, error in rows:
        print(f"{start * 1e6:8.3f} {vin:9.2f}  {'W' if win else 'F'}    {dout:4d}  {want:5d}  {error:5d}")
    print(f"code_error_lsb = {max(row[5] for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
