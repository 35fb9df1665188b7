import numpy as np

from .wrdata import MeasurementError

BITS = 10
FULL_SCALE = 1 << BITS


def crossings(time, signal, level, rising=True):
    """Times at which a signal crosses a level, linearly interpolated."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_frames(instants, period, cycles=12):
    """Refuse a record whose sampling instants are not exactly one frame apart.

    A frame of the wrong length means the control lost a cycle, in the circuit or in the
    simulator, and no code of that record can be trusted.
    """
    gaps = np.diff(np.asarray(instants, dtype=float)) / period
    wrong = np.nonzero(np.abs(gaps - cycles) > 0.1)[0]
    if wrong.size:
        first = wrong[0]
        raise MeasurementError(f"frame {first} lasts {gaps[first]:.2f} cycles, not {cycles}")


def frame_starts(time, trk, vdd, period):
    """Start of each frame, 1.5 cycles before its sampling instant (TRK falling).

    TRK is high through reset, so the first frame has no rising edge of its own.
    """
    instants = crossings(time, trk, 0.5 * vdd, rising=False)
    check_frames(instants, period)
    return instants - 1.5 * period


def sample(time, signal, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError(f"sample time outside the record {time[0]:.3e} to {time[-1]:.3e} s")
    return np.interp(at, time, signal)


def logic(time, signal, at, vdd):
    """Logic levels at the given times, refusing anything between 10 % and 90 % of vdd."""
    values = sample(time, signal, at)
    undecided = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if np.any(undecided):
        first = np.asarray(at)[np.nonzero(undecided)[0][0]]
        raise MeasurementError(f"logic level undecided at {first:.4e} s ({values[undecided][0]:.3f} V)")
    return (values >= 0.5 * vdd).astype(int)


def bus(time, vectors, prefix, at, vdd, bits=BITS):
    """Read a bus of nodes PREFIX0 .. PREFIX9 as integers at the given times."""
    total = np.zeros(np.size(at), dtype=int)
    for bit in range(bits):
        name = f"{prefix}{bit}"
        if name not in vectors:
            raise MeasurementError(f"no vector {name} in the saved data")
        total += logic(time, vectors[name], at, vdd) << bit
    return total


def check_range(codes):
    codes = np.asarray(codes)
    bad = (codes < 0) | (codes >= FULL_SCALE)
    if np.any(bad):
        raise MeasurementError(f"code {codes[bad][0]} outside 0 to {FULL_SCALE - 1}")
    return codes
