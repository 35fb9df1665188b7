import math
from pathlib import Path

import numpy as np


FIELDS = ("code", "windowed", "ovr", "narrow", "decisions")

# comparator decisions of a full, a 6-bit windowed and a narrow conversion
DECISIONS = {"full": 10, "windowed": 6, "narrow": 4}


def read_record(path, count, bits=10):
    """A model record, one conversion a line: code, window flag, OVR, NARROW and comparator decisions.

    Flags that contradict each other, or a decision count other than the mode's, refuse the record.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != count:
        raise ValueError(f"{path}: {len(lines)} conversions, {count} expected")
    values = np.empty((count, len(FIELDS)), dtype=int)
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != len(FIELDS) or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path} line {number + 1} is not {', '.join(FIELDS)}: {line!r}")
        values[number] = [int(field) for field in fields]
    record = {name: values[:, index] for index, name in enumerate(FIELDS)}

    windowed, ovr, narrow = record["windowed"], record["ovr"], record["narrow"]
    bad = ((record["code"] >= 2**bits) | (windowed > 1) | (ovr > 1) | (narrow > 1)
           | (ovr > windowed) | (narrow > windowed))
    expected = np.where(narrow == 1, DECISIONS["narrow"],
                        np.where(windowed == 1, DECISIONS["windowed"], DECISIONS["full"]))
    bad |= record["decisions"] != expected
    if np.any(bad):
        first = int(np.nonzero(bad)[0][0])
        raise ValueError(f"{path} line {first + 1} is out of range or inconsistent: {lines[first]!r}")
    return record


def read_codes(path, count, bits=10):
    """Codes and window flags of a model record."""
    record = read_record(path, count, bits)
    return record["code"], record["windowed"]


def sine_figures(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent sine record with the given number of cycles."""
    samples = np.asarray(codes, dtype=float)
    count = len(samples)
    if count < 16 or count % 2:
        raise ValueError(f"a record of {count} samples cannot be analysed")
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count // 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")

    # one-sided power, the Nyquist bin once
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:count // 2] *= 2
    power[0] = 0.0

    peak = int(np.argmax(power))
    if peak != cycles:
        raise ValueError(f"largest tone in bin {peak}, the signal is in bin {cycles}")
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("no signal or no noise in the record")

    sndr = 10 * math.log10(signal / rest.sum())
    spur = int(np.argmax(rest))
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest[spur]),
        "enob_bits": (sndr - 1.76) / 6.02,
        "spur_bin": spur,
    }


def histogram_linearity(codes, bits=10, minimum_hits=4):
    """DNL and end-point INL of a ramp histogram, end codes excluded."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise ValueError("empty ramp record")
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise ValueError("code out of range in the ramp record")
    counts = np.bincount(codes, minlength=2**bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")

    inner = counts[1:-1].astype(float)
    mean = inner.mean()
    if mean < minimum_hits:
        raise ValueError(f"{mean:.1f} hits a code, at least {minimum_hits} needed")
    dnl = inner / mean - 1
    inl = np.cumsum(dnl)

    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(abs(dnl[worst_dnl])),
        "dnl_code": worst_dnl + 1,
        "inl_lsb": float(abs(inl[worst_inl])),
        "inl_code": worst_inl + 1,
        "missing_codes": int(np.sum(inner == 0)),
    }


def quiet_figures(low, high, cycles):
    """The QUIET-high record of a coherent sine against the QUIET-low record of the same sine."""
    if len(low["code"]) != len(high["code"]):
        raise ValueError(f"records of {len(low['code'])} and {len(high['code'])} conversions")
    if np.any(low["narrow"]):
        raise ValueError("the QUIET-low record holds narrow conversions")
    low_sndr = sine_figures(low["code"], cycles)["sndr_db"]
    high_sndr = sine_figures(high["code"], cycles)["sndr_db"]
    narrow = high["narrow"] == 1
    return {
        "windowed": int(high["windowed"].sum()),
        "narrow": int(narrow.sum()),
        "narrow_ovr": int(np.sum(narrow & (high["ovr"] == 1))),
        "sndr_low_db": low_sndr,
        "sndr_high_db": high_sndr,
        "sndr_change_db": high_sndr - low_sndr,
        "decisions_low": float(low["decisions"].mean()),
        "decisions_high": float(high["decisions"].mean()),
    }
