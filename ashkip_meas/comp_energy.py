import argparse
import os
import sys

import numpy as np

from . import codes, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

NAMES = ["q_vdda", "trk", "win"]


def frame_bounds(time, trk, vdd, period, frames):
    """Start of each of the first frames and of the one after the last, from TRK.

    The record may end before the next frame samples, so the last bound is one frame after the
    last start, which check_frames makes exact.
    """
    starts = codes.frame_starts(time, trk, vdd, period)
    if starts.size < frames:
        raise MeasurementError(f"{starts.size} frames in the record, the bench needs {frames}")
    bounds = np.append(starts[:frames], starts[frames - 1] + stimulus.CYCLES * period)
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasurementError(f"frames {bounds[0]:.4e} to {bounds[-1]:.4e} s outside the record")
    return bounds


def frame_modes(time, win, bounds, period, vdd):
    """WIN of each frame, read half a cycle into the next frame, where it is loaded with DOUT."""
    at = bounds[1:] + 0.5 * period
    if at[-1] > time[-1]:
        raise MeasurementError(f"WIN of the last frame is read at {at[-1]:.4e} s, after the record")
    return codes.logic(time, win, at, vdd)


def evaluation_bounds(time, bounds, period):
    """Frame bounds moved one cycle on, for the comparator's energy.

    The evaluation of a frame's cycle 11 ends in the next frame's cycle 0, and the comparator is
    idle in cycle 1, so a frame's own evaluations lie between the starts of its cycle 1 and the
    next frame's. Bounds at the frame starts would hand each evaluation of cycle 11 to the next
    frame, and leave the first frame after reset one short, or count a clock pulse that the
    gate may pass at power-up in its place.
    """
    moved = np.asarray(bounds, dtype=float) + period
    if moved[-1] > time[-1]:
        raise MeasurementError(f"the last frame's evaluations end at {moved[-1]:.4e} s, after the record")
    return moved


def frame_energies(time, charge, bounds, volts):
    """Energy drawn from a supply at volts in each frame, from the supply's cumulative charge."""
    at = codes.sample(time, charge, bounds)
    energies = volts * np.diff(at)
    if np.any(energies <= 0):
        first = int(np.nonzero(energies <= 0)[0][0])
        raise MeasurementError(f"frame {first} draws {energies[first]:.3e} J from the supply")
    return energies


def window_ratio(energies, modes, exclude=()):
    """Mean energy of the windowed frames over that of the full ones, leaving out the excluded frames."""
    energies = np.asarray(energies, dtype=float)
    modes = np.asarray(modes, dtype=int)
    if energies.shape != modes.shape:
        raise MeasurementError(f"{energies.size} energies against {modes.size} modes")
    keep = np.ones(energies.size, dtype=bool)
    for frame in exclude:
        if not 0 <= frame < energies.size:
            raise MeasurementError(f"excluded frame {frame} is not in the record of {energies.size}")
        keep[frame] = False
    full = energies[keep & (modes == 0)]
    windowed = energies[keep & (modes == 1)]
    if full.size == 0 or windowed.size == 0:
        raise MeasurementError(f"{full.size} full and {windowed.size} windowed frames kept, need both")
    return float(windowed.mean() / full.mean()), float(full.mean()), float(windowed.mean())


def frame_list(text):
    if not text:
        return []
    try:
        return [int(word) for word in text.split(",")]
    except ValueError:
        raise MeasurementError(f"frames to exclude {text!r} are not a comma-separated list of numbers")


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator energy of windowed over full frames, from VDDA")
    parser.add_argument("data", help="wrdata file of the cumulative VDDA charge, TRK and WIN")
    parser.add_argument("--frames", type=int, required=True, help="frames the run must give, counted from 0")
    parser.add_argument("--exclude", default="", help="frames left out of the averages, such as 9,10,11")
    args = parser.parse_args(argv)
    try:
        vdd = parameter("vdd")
        excluded = frame_list(args.exclude)
        time, vectors = load(os.path.join(run_dir(), args.data), NAMES)
        period = stimulus.PERIOD
        bounds = frame_bounds(time, vectors["trk"], vdd, period, args.frames)
        modes = frame_modes(time, vectors["win"], bounds, period, vdd)
        energies = frame_energies(time, vectors["q_vdda"], evaluation_bounds(time, bounds, period), vdd)
        ratio, full, windowed = window_ratio(energies, modes, excluded)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("frame  mode  vdda_pj")
    for frame, (mode, value) in enumerate(zip(modes, energies)):
        note = "  excluded" if frame in excluded else ""
        print(f"{frame:5d}  {'W' if mode else 'F':>4}  {value * 1e12:7.3f}{note}")
    print(f"comp_energy_full_pj = {full * 1e12:.4f}")
    print(f"comp_energy_windowed_pj = {windowed * 1e12:.4f}")
    print(f"comp_energy_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
