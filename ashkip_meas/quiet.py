import argparse
import os
import sys

import numpy as np

from . import codes, comp_energy, conversion, expected, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

NAMES = ["vdiff", "trk", "eoc", "win", "ovr", "narrow"] + [f"dout{bit}" for bit in range(codes.BITS)]
SUPPLY_NAMES = ["q_vdda", "trk"]

# (width, below) of each window, by mode letter
WINDOWS = {"W": (64, 32), "N": (16, 8)}


def mode_letter(win, narrow):
    if narrow and not win:
        raise MeasurementError("NARROW high on a full conversion")
    return "N" if narrow else "W" if win else "F"


def window(previous, mode):
    """First and last code of a windowed conversion after the result previous."""
    width, below = WINDOWS[mode]
    base = int(np.clip(previous - below, 0, codes.FULL_SCALE - width))
    return base, base + width - 1


def expected_result(vdiff, step, mode, previous):
    """Ideal code and OVR of one conversion, saturated at its window's edges."""
    code = int(expected.ideal_code(vdiff, step))
    if mode == "F":
        return code, 0
    if previous is None:
        raise MeasurementError("a windowed conversion has no previous result")
    first, last = window(previous, mode)
    code = min(max(code, first), last)
    return code, int(code in (first, last))


def results(time, vectors, vdd, period=stimulus.PERIOD):
    """Each result as (EOC time, sampling instant, DOUT, mode, OVR), in order."""
    return [(start, instant, dout, mode_letter(win, narrow), ovr) for start, instant, dout, win, ovr, narrow
            in conversion.conversions(time, vectors, vdd, period, flags=("win", "ovr", "narrow"))]


def judge(rows, time, vdiff, step):
    """Expected code and OVR of each result, from the input and the previous result read."""
    judged = []
    previous = None
    for start, instant, dout, mode, ovr in rows:
        codes.check_range([dout])
        vin = float(codes.sample(time, vdiff, instant)[0])
        want, want_ovr = expected_result(vin, step, mode, previous)
        judged.append({"start": start, "vin_lsb": vin / step, "mode": mode, "dout": dout, "ovr": ovr,
                       "want": want, "want_ovr": want_ovr, "error": abs(dout - want), "previous": previous})
        previous = dout
    return judged


def step_misses(judged, frame, step):
    """Misses of a step beyond the window of a narrow frame: edge, OVR and the next full code."""
    if frame + 1 >= len(judged):
        raise MeasurementError(f"the step frame {frame} has no result after it")
    hit, after = judged[frame], judged[frame + 1]
    if hit["mode"] != "N" or after["mode"] != "F":
        raise MeasurementError(f"frames {frame} and {frame + 1} are {hit['mode']}{after['mode']}, not NF")
    first, last = window(hit["previous"], "N")
    ideal = int(expected.ideal_code(hit["vin_lsb"] * step, step))
    if first <= ideal <= last:
        raise MeasurementError(f"the input of frame {frame} (code {ideal}) lies inside its window")
    edge = last if ideal > last else first
    return int(hit["dout"] != edge) + int(hit["ovr"] != 1) + int(after["error"] != 0)


def energy_ratio(energies, judged, mode):
    """Mean energy of the frames of one windowed mode without OVR over that of the full frames.

    The first frame after reset is left out, because the comparator has not yet run and its
    supply current starts from rest. Frames of the other windowed mode, and those with OVR, are
    marked 2, which comp_energy.window_ratio counts as neither full nor windowed.
    """
    count = min(len(energies), len(judged))
    marks = [0 if row["mode"] == "F" else 1 if row["mode"] == mode and not row["ovr"] else 2
             for row in judged[:count]]
    return comp_energy.window_ratio(energies[:count], marks, exclude=[0])[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="codes, flags and comparator energy with QUIET high")
    parser.add_argument("data", help="wrdata file of the logic signals, in the run folder")
    parser.add_argument("--supply", required=True, help="wrdata file of the cumulative VDDA charge and TRK")
    parser.add_argument("--modes", required=True, help="F, W (6-bit) or N (narrow), one letter a result")
    parser.add_argument("--step-frame", type=int, required=True, help="narrow frame that the step lands in")
    args = parser.parse_args(argv)

    try:
        vdd = parameter("vdd")
        step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        rows = results(time, vectors, vdd)
        if len(rows) < len(args.modes):
            raise MeasurementError(f"{len(rows)} results, the run must give {len(args.modes)}")
        judged = judge(rows[:len(args.modes)], time, vectors["vdiff"], step)
        modes = "".join(row["mode"] for row in judged)
        if modes != args.modes:
            raise MeasurementError(f"conversion modes {modes}, expected {args.modes}")
        misses = step_misses(judged, args.step_frame, step)

        supply_time, supply = load(os.path.join(run_dir(), args.supply), SUPPLY_NAMES)
        bounds = comp_energy.frame_bounds(supply_time, supply["trk"], vdd, stimulus.PERIOD, len(judged))
        energies = comp_energy.frame_energies(
            supply_time, supply["q_vdda"], comp_energy.evaluation_bounds(supply_time, bounds, stimulus.PERIOD), vdd)
        narrow_ratio = energy_ratio(energies, judged, "N")
        window_ratio = energy_ratio(energies, judged, "W")
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("  eoc_us   vin_lsb  mode  dout  ideal  ovr  ideal_ovr  vdda_pj")
    for number, row in enumerate(judged):
        joules = f"{energies[number] * 1e12:8.3f}" if number < len(energies) else "       -"
        print(f"{row['start'] * 1e6:8.3f} {row['vin_lsb']:9.2f}  {row['mode']}    {row['dout']:4d}  "
              f"{row['want']:5d}  {row['ovr']:3d}  {row['want_ovr']:9d}  {joules}")
    print(f"code_error_lsb = {max(row['error'] for row in judged)}")
    print(f"flag_errors = {sum(row['ovr'] != row['want_ovr'] for row in judged)}")
    print(f"step_misses = {misses}")
    print(f"narrow_frames = {modes.count('N')}")
    print(f"comp_energy_narrow_ratio = {narrow_ratio:.4f}")
    print(f"comp_energy_window_ratio = {window_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
