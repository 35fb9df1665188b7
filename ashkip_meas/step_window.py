import argparse
import glob
import json
import os
import sys

import numpy as np

from . import codes, conversion, expected, stimulus
from .corner import parameter
from .wrdata import MeasurementError, load, run_dir

STEP_NAMES = ["vdiff", "trk", "eoc", "win"] + [f"dout{bit}" for bit in range(codes.BITS)]
PLATE_NAMES = ["topp", "topn", "trk"]
MODES = "FWFWF"
WINDOWED = 3
RESOLUTION = 1e-9


def time_beyond(time, signal, level, above, start, stop):
    """Time in seconds that a signal spends above (or below) a level between start and stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"interval {start:.4e} to {stop:.4e} s outside the record")
    grid = np.arange(start, stop, RESOLUTION)
    values = np.interp(grid, time, signal)
    beyond = values > level if above else values < level
    return float(np.count_nonzero(beyond)) * RESOLUTION


def plate_extremes(time, plates, vdd, start, stop):
    """Highest and lowest voltage of each top plate, and its time above VDD and below VSS."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no time points between {start:.4e} and {stop:.4e} s")
    record = {}
    for name in ("topp", "topn"):
        values = plates[name][inside]
        record[name] = {
            "max_v": float(values.max()),
            "min_v": float(values.min()),
            "above_vdd_us": time_beyond(time, plates[name], vdd, True, start, stop) * 1e6,
            "below_vss_us": time_beyond(time, plates[name], 0.0, False, start, stop) * 1e6,
        }
    return record


def command_run(args):
    vdd = parameter("vdd")
    step = expected.lsb(parameter("vrefp"), parameter("vrefn"))
    time, vectors = load(os.path.join(run_dir(), args.data), STEP_NAMES)
    results = conversion.conversions(time, vectors, vdd)
    if len(results) < len(MODES):
        raise MeasurementError(f"{len(results)} results, the run must give {len(MODES)}")
    rows = conversion.code_errors(results[:len(MODES)], time, vectors["vdiff"], step)
    modes = "".join("W" if row[2] else "F" for row in rows)
    if modes != MODES:
        raise MeasurementError(f"conversion modes {modes}, expected {MODES}")

    # the windowed frame, from its sample to the next one
    plate_time, plates = load(os.path.join(run_dir(), args.plates), PLATE_NAMES)
    samples = codes.crossings(plate_time, plates["trk"], 0.5 * vdd, rising=False)
    codes.check_frames(samples, stimulus.PERIOD)
    if samples.size < WINDOWED + 2:
        raise MeasurementError(f"{samples.size} samples in the record, the run needs {WINDOWED + 2}")
    extremes = plate_extremes(plate_time, plates, vdd, samples[WINDOWED], samples[WINDOWED + 1])

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "start": int(parameter("step_from")),
        "end": int(parameter("step_to")),
        "windowed": [int(rows[WINDOWED][3]), int(rows[WINDOWED][4])],
        "full": [int(rows[WINDOWED + 1][3]), int(rows[WINDOWED + 1][4])],
        "plates": extremes,
    }
    with open(os.path.join(run_dir(), "step_window.json"), "w") as handle:
        json.dump(record, handle)

    print(" ".join(f"{row[3]}/{row[4]}" for row in rows))
    for name, values in extremes.items():
        print(f"{name}: {values['min_v']:.3f} to {values['max_v']:.3f} V, {values['above_vdd_us']:.2f} us "
              f"above VDD, {values['below_vss_us']:.2f} us below VSS")
    print(f"windowed_code = {record['windowed'][0]}")
    print(f"full_error_lsb = {int(rows[WINDOWED + 1][5])}")
    return 0


def command_table(args):
    folders = sorted(set(sum((glob.glob(pattern) for pattern in args.folders), [])))
    rows = []
    for folder in folders:
        path = os.path.join(folder, "step_window.json")
        if not os.path.isfile(path):
            raise MeasurementError(f"{folder}: no step_window.json, the run or its measurement failed")
        with open(path) as handle:
            rows.append(json.load(handle))
    if not rows:
        raise MeasurementError("no run folder given")
    print("| corner | step | windowed code (window edge) | next full code (ideal) "
          "| TOPP range, V | TOPP above VDD / below VSS, us | TOPN range, V | TOPN above VDD / below VSS, us |")
    print("|---|---|---|---|---|---|---|---|")
    worst = 0
    for row in sorted(rows, key=lambda row: (row["corner"], row["start"])):
        plates = row["plates"]
        cells = [f"{plates[name]['min_v']:.2f} to {plates[name]['max_v']:.2f} | "
                 f"{plates[name]['above_vdd_us']:.2f} / {plates[name]['below_vss_us']:.2f}" for name in ("topp", "topn")]
        print(f"| {row['corner']} | {row['start']} to {row['end']} | {row['windowed'][0]} ({row['windowed'][1]}) "
              f"| {row['full'][0]} ({row['full'][1]}) | {cells[0]} | {cells[1]} |")
        worst = max(worst, abs(row["full"][0] - row["full"][1]))
    print(f"runs = {len(rows)}")
    print(f"full_error_lsb = {worst}")
    return 0 if worst <= args.limit else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="full-scale steps into a windowed frame")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="codes and top-plate excursions of one run")
    command.add_argument("data", help="wrdata file of the codes")
    command.add_argument("plates", help="wrdata file of the top plates and TRK")
    command.set_defaults(run=command_run)
    command = commands.add_parser("table", help="table of the runs")
    command.add_argument("folders", nargs="+", help="run folders, glob patterns allowed")
    command.add_argument("--limit", type=int, default=1, help="largest error of the next full code")
    command.set_defaults(run=command_table)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
