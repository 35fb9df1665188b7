import numpy as np

from .codes import FULL_SCALE, check_range

WINDOW = 64
WINDOW_BELOW = 32
BASE_MAX = FULL_SCALE - WINDOW


def lsb(vrefp, vrefn):
    """Input LSB of the differential converter: VREFP - VREFN over 512."""
    if vrefp <= vrefn:
        raise ValueError(f"reference {vrefp} V not above {vrefn} V")
    return (vrefp - vrefn) / (FULL_SCALE // 2)


def ideal_code(vdiff, step):
    """The code whose decision levels bracket the differential input."""
    code = np.floor(np.asarray(vdiff, dtype=float) / step) + FULL_SCALE // 2
    return np.clip(code, 0, FULL_SCALE - 1).astype(int)


def window_base(previous):
    check_range(previous)
    return np.clip(np.asarray(previous) - WINDOW_BELOW, 0, BASE_MAX)


def expected_code(vdiff, step, windowed, previous):
    """Ideal code, saturated at the window edges when the conversion was windowed."""
    code = ideal_code(vdiff, step)
    windowed = np.asarray(windowed, dtype=bool)
    base = window_base(previous)
    clamped = np.clip(code, base, base + WINDOW - 1)
    return np.where(windowed, clamped, code)
