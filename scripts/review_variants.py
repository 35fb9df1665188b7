#!/usr/bin/env python3
"""Write the cell variants of the review runs from the xschem netlists in build/xschem."""

import argparse
import math
import re
import sys

# older device model of cap_mim_m3_1: 2.8 % over the square root of the area in um2
OLDER_MIM_PCT = 2.8
UNIT_SIDE_UM = 4.0

# combined models: 0.47 % over the square root of the area, with the +0.15 um edge bias at tt
COMBINED_MIM_PCT = 0.47
EDGE_BIAS_UM = 0.15

UNIT = re.compile(r"^(XC(?:\d|L)_\d+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1) W=4 L=4 (.*)$")
PAIR_DEVICE = re.compile(r"^(XM13 INTP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1.5) W=12 (.*)$")


def extra_sigma():
    older = OLDER_MIM_PCT / UNIT_SIDE_UM
    combined = COMBINED_MIM_PCT / UNIT_SIDE_UM
    return math.sqrt(older ** 2 - combined ** 2) / 100


def older_mim(lines):
    # The kit's area term scales with W plus the edge bias, so a width change of (W + bias) e
    # moves the unit by the fraction e at tt. The draw is off outside mismatch samples.
    scale = (UNIT_SIDE_UM + EDGE_BIAS_UM) * extra_sigma()
    count = 0
    result = []
    for line in lines:
        match = UNIT.match(line)
        if match:
            line = f"{match.group(1)} W={{{UNIT_SIDE_UM:g}+{scale:.6g}*MC_MM_SWITCH*agauss(0,1,1)}} " \
                   f"L={UNIT_SIDE_UM:g} {match.group(2)}"
            count += 1
        result.append(line)
    if count != 512:
        raise SystemExit(f"error: expected 512 active units in cdac_half, found {count}")
    return result


def offset(lines, width):
    count = 0
    result = []
    for line in lines:
        match = PAIR_DEVICE.match(line)
        if match:
            line = f"{match.group(1)} W={width:g} {match.group(2)}"
            count += 1
        result.append(line)
    if count != 1:
        raise SystemExit(f"error: expected one XM13 line of W=12 in comparator, found {count}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant", choices=["older_mim", "offset"])
    parser.add_argument("netlist", help="xschem netlist of the cell")
    parser.add_argument("--width", type=float, default=40.0, help="width of XM13 in um (offset)")
    args = parser.parse_args(argv)

    with open(args.netlist) as source:
        lines = source.read().splitlines()
    if args.variant == "older_mim":
        lines = older_mim(lines)
    else:
        lines = offset(lines, args.width)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
