import os

import numpy as np


class MeasurementError(Exception):
    pass


def load(path, names):
    """Read an ngspice wrdata file written with one vector per name.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. Returns the time axis and a dict of the vectors.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file, the simulation wrote no data")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != 2 * len(names):
                raise MeasurementError(
                    f"{path}:{number}: {len(values)} columns, expected {2 * len(names)} for {names}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def run_dir():
    """The folder of the current signoff run, where the deck wrote its data."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to measure")
    return folder
