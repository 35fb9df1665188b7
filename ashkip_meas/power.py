import argparse
import os
import sys

import numpy as np

from . import codes, stimulus
from .comp_energy import evaluation_bounds
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

SUPPLIES = ("vdda", "vddd", "vrefp", "vrefn", "vcm")
NAMES = [f"i_{supply}" for supply in SUPPLIES] + ["trk", "win", "eoc"]


def energy(time, power, start, stop):
    """Integral of power from start to stop, trapezoidal on the simulator's own time points."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"interval {start:.4e} to {stop:.4e} s outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.interp(t, time, power)
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)))


def frame_energies(time, vectors, volts, starts, frame):
    """Energy of each supply over one frame, from its own start to the next."""
    return {supply: energy(time, volts[supply] * vectors[f"i_{supply}"], starts[frame], starts[frame + 1])
            for supply in SUPPLIES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="power of a full and a windowed frame")
    parser.add_argument("data", help="wrdata file in the run folder")
    parser.add_argument("--full-frame", type=int, required=True, help="number of the full frame, counted from 0")
    args = parser.parse_args(argv)

    try:
        vdd = parameter("vdd")
        volts = {"vdda": vdd, "vddd": vdd, "vrefp": parameter("vrefp"),
                 "vrefn": parameter("vrefn"), "vcm": parameter("vcm")}
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        period = stimulus.PERIOD
        starts = codes.frame_starts(time, vectors["trk"], vdd, period)
        full, windowed = args.full_frame, args.full_frame + 1
        if starts.size < windowed + 2:
            raise MeasurementError(f"{starts.size} frame starts, the bench needs {windowed + 2}")

        # WIN shows each frame's mode one cycle into the next frame, with EOC
        modes = codes.logic(time, vectors["win"], [starts[full + 1] + 0.5 * period,
                                                    starts[windowed + 1] + 0.5 * period], vdd)
        if list(modes) != [0, 1]:
            raise MeasurementError(f"frames {full} and {windowed} gave WIN {list(modes)}, expected [0, 1]")

        first = frame_energies(time, vectors, volts, starts, full)
        second = frame_energies(time, vectors, volts, starts, windowed)
        duration = starts[windowed + 1] - starts[full]
        total = (sum(first.values()) + sum(second.values())) / duration

        # comparator energy over each frame's own evaluations (comp_energy.evaluation_bounds)
        evaluations = evaluation_bounds(time, starts[full:windowed + 2], period)
        comparator = [energy(time, vdd * vectors["i_vdda"], evaluations[number], evaluations[number + 1])
                      for number in range(2)]
        if comparator[0] <= 0:
            raise MeasurementError(f"comparator energy of the full frame is {comparator[0]:.3e} J")
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("supply   full_pj  windowed_pj")
    for supply in SUPPLIES:
        print(f"{supply:6s} {first[supply] * 1e12:9.3f} {second[supply] * 1e12:12.3f}")
    print(f"comparator_full_pj = {comparator[0] * 1e12:.4f}")
    print(f"comparator_windowed_pj = {comparator[1] * 1e12:.4f}")
    print(f"total_uw = {total * 1e6:.4f}")
    print(f"comp_energy_ratio = {comparator[1] / comparator[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
