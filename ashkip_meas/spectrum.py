import math
from pathlib import Path

import numpy as np


def read_codes(path, count, bits=10):
    """Codes and window flags of a record, one "code window" pair a line."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != count:
        raise ValueError(f"{path}: {len(lines)} conversions, {count} expected")
    codes = np.empty(count, dtype=int)
    windowed = np.empty(count, dtype=int)
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path} line {number + 1} is not a code and a window flag: {line!r}")
        codes[number], windowed[number] = int(fields[0]), int(fields[1])
        if codes[number] >= 2**bits or windowed[number] > 1:
            raise ValueError(f"{path} line {number + 1} is out of range: {line!r}")
    return codes, windowed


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
