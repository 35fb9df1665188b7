import argparse
import os
import sys

import numpy as np

from . import codes, expected
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

NAMES = ["vin", "vtop", "trk", "hold"] + [f"c{bit}" for bit in range(codes.BITS)]
CARRIES = (128, 256, 512, 768)
BIT_CYCLES = 10

# read just before the next code arrives at the core
READ_AHEAD = 5e-9

# a forced code shared by two frames must see inputs at least this far apart to give the gain
MIN_INPUT_SPAN = 10


def frames(time, vectors, vdd):
    """Each frame as (sampled input, {code: V(TOPN) - V(TOPP)}), read at the end of its bit cycles."""
    level = 0.5 * vdd
    instants = codes.crossings(time, vectors["trk"], level, rising=False)
    starts = codes.crossings(time, vectors["hold"], level, rising=True)
    ends = codes.crossings(time, vectors["hold"], level, rising=False)
    result = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            raise MeasurementError(f"HOLD rising at {start:.4e} s never falls")
        earlier = instants[instants < start]
        if earlier.size == 0:
            raise MeasurementError(f"HOLD rising at {start:.4e} s has no sampling instant before it")
        period = (later[0] - start) / BIT_CYCLES
        reads = start + period * np.arange(1, BIT_CYCLES + 1) - READ_AHEAD
        forced = codes.bus(time, vectors, "c", reads, vdd)
        tops = codes.sample(time, vectors["vtop"], reads)
        vin = float(codes.sample(time, vectors["vin"], earlier[-1])[0])
        readings = {}
        for code, top in zip(forced, tops):
            readings.setdefault(int(code), []).append(float(top))
        result.append((vin, {code: float(np.mean(values)) for code, values in readings.items()}))
    if not result:
        raise MeasurementError("no frame: HOLD never rises")
    return result


def gain(frame_list, step):
    """a in V(TOPN) - V(TOPP) = a (VINdiff - T(c)), from codes forced in two frames."""
    estimates = []
    for first in range(len(frame_list)):
        for second in range(first + 1, len(frame_list)):
            vin1, tops1 = frame_list[first]
            vin2, tops2 = frame_list[second]
            if abs(vin2 - vin1) < MIN_INPUT_SPAN * step:
                continue
            for code in set(tops1) & set(tops2):
                estimates.append((tops2[code] - tops1[code]) / (vin2 - vin1))
    if not estimates:
        raise MeasurementError("no code was forced at two different inputs, so the gain is unknown")
    value = float(np.mean(estimates))
    if not 0.5 < value < 1.1:
        raise MeasurementError(f"gain {value:.4f} from V(TOPN) - V(TOPP) is not that of the DAC")
    return value


def carry_widths(frame_list, step):
    """Width in LSB of the codes on either side of every carry, as {code: width}."""
    a = gain(frame_list, step)
    widths = {}
    for carry in CARRIES:
        needed = (carry - 1, carry, carry + 1)
        ideal = (carry - codes.FULL_SCALE // 2) * step
        holding = [(abs(vin - ideal), vin, tops) for vin, tops in frame_list
                   if all(code in tops for code in needed)]
        if not holding:
            raise MeasurementError(f"thresholds of codes {needed} are missing: no frame forced all three")
        _, vin, tops = min(holding, key=lambda entry: entry[0])
        threshold = [vin - tops[code] / a for code in needed]
        widths[carry - 1] = (threshold[1] - threshold[0]) / step
        widths[carry] = (threshold[2] - threshold[1]) / step
    return widths


def worst(widths):
    """The width whose DNL is largest in magnitude, as (code, dnl)."""
    code = max(widths, key=lambda key: abs(widths[key] - 1))
    return code, widths[code] - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL at the major carries from forced-code top-plate voltages")
    parser.add_argument("data", nargs="?", default="dnl.data", help="wrdata file in the run folder")
    args = parser.parse_args(argv)

    try:
        vdd = parameter("vdd")
        step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        widths = carry_widths(frames(time, vectors, vdd), step)
        code, dnl = worst(widths)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("DNL against the ideal LSB, (VREFP - VREFN) / 512")
    print(" code    dnl_lsb")
    for key in sorted(widths):
        print(f"{key:5d}  {widths[key] - 1:+9.4f}")
    print(f"dnl_carry_lsb = {abs(dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
