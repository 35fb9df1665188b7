import math

import numpy as np
import pytest

from ashkip_meas import spectrum

COUNT = 4096
CYCLES = 41


def sine(amplitude=400.0, noise=0.0, spur=0.0, spur_bin=None, seed=3):
    n = np.arange(COUNT)
    values = 512 + amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + 0.2)
    if spur:
        values += spur * np.sin(2 * np.pi * spur_bin * n / COUNT)
    if noise:
        values += np.random.default_rng(seed).normal(0, noise, COUNT)
    return values


def test_sndr_of_known_noise():
    # signal power 400^2/2 against noise 2^2 gives 46.02 dB
    figures = spectrum.sine_figures(sine(noise=2.0), CYCLES)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(400**2 / 2 / 4), abs=0.2)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_noise_twice_as_large_is_6_db_worse():
    quiet = spectrum.sine_figures(sine(noise=1.0), CYCLES)["sndr_db"]
    loud = spectrum.sine_figures(sine(noise=2.0), CYCLES)["sndr_db"]
    assert quiet - loud == pytest.approx(6.02, abs=0.3)


def test_quantized_full_scale_sine_gives_ideal_sndr():
    codes = np.clip(np.floor(sine(amplitude=511.0 * 10 ** (-0.5 / 20))), 0, 1023)
    figures = spectrum.sine_figures(codes, CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


@pytest.mark.parametrize("low, high", [(300, 700), (700, 300)])
def test_largest_spur_sets_sfdr(low, high):
    n = np.arange(COUNT)
    values = sine() + 0.4 * np.sin(2 * np.pi * low * n / COUNT) + 0.04 * np.sin(2 * np.pi * high * n / COUNT)
    figures = spectrum.sine_figures(values, CYCLES)
    assert figures["spur_bin"] == low
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(400 / 0.4), abs=0.1)


def test_wrong_signal_bin_fails():
    with pytest.raises(ValueError):
        spectrum.sine_figures(sine(), CYCLES + 2)


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.sine_figures(sine()[:10], 3)


def ramp(wide_code=None, hits=16):
    counts = np.full(1024, hits)
    if wide_code is not None:
        counts[wide_code] += hits // 2
        counts[wide_code + 1] -= hits // 2
    return np.repeat(np.arange(1024), counts)


def test_ideal_ramp_is_flat():
    figures = spectrum.histogram_linearity(ramp())
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("wide_code", [100, 900])
def test_one_wide_code(wide_code):
    figures = spectrum.histogram_linearity(ramp(wide_code))
    assert figures["dnl_code"] == wide_code
    assert figures["dnl_lsb"] == pytest.approx(0.5)
    assert figures["inl_lsb"] == pytest.approx(0.5)
    assert figures["inl_code"] == wide_code


@pytest.mark.parametrize("first, second", [(0.25, -0.75), (-0.75, 0.25)])
def test_worst_dnl_in_either_order(first, second):
    counts = np.full(1024, 16)
    counts[200] = int(16 * (1 + first))
    counts[600] = int(16 * (1 + second))
    figures = spectrum.histogram_linearity(np.repeat(np.arange(1024), counts))
    mean = counts[1:-1].mean()
    assert figures["dnl_code"] == (200 if abs(first) > abs(second) else 600)
    assert figures["dnl_lsb"] == pytest.approx(abs(16 * (1 + min(first, second)) / mean - 1))


def test_ramp_short_of_an_end_fails():
    codes = ramp()
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(codes[codes < 1023])


def test_empty_ramp_fails():
    with pytest.raises(ValueError):
        spectrum.histogram_linearity(np.array([], dtype=int))


def test_record_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("5 0 0 0 10\n1023 1 1 0 6\n700 1 0 1 4\n")
    record = spectrum.read_record(path, 3)
    assert list(record["code"]) == [5, 1023, 700]
    assert list(record["windowed"]) == [0, 1, 1]
    assert list(record["ovr"]) == [0, 1, 0]
    assert list(record["narrow"]) == [0, 0, 1]
    assert list(record["decisions"]) == [10, 6, 4]
    codes, windowed = spectrum.read_codes(path, 3)
    assert list(codes) == [5, 1023, 700] and list(windowed) == [0, 1, 1]


@pytest.mark.parametrize("text", ["5 0 0 0 10\n", "5 0 0 0 10\n7\n", "5 0 0 0 10\nx 1 0 0 6\n",
                                  "5 0 0 0 10\n1024 0 0 0 10\n", "5 0 0 0 10\n-3 0 0 0 10\n",
                                  "5 0 0 0 10\n5 0\n", ""])
def test_short_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_record(path, 2)


@pytest.mark.parametrize("line", ["5 0 1 0 10", "5 0 0 1 10", "5 0 0 0 6", "5 1 0 0 4", "5 1 0 1 6", "5 2 0 0 6"])
def test_inconsistent_flags_or_decisions_fail(tmp_path, line):
    # OVR or NARROW on a full conversion, or decisions that do not fit the mode
    path = tmp_path / "codes.txt"
    path.write_text(f"5 0 0 0 10\n{line}\n")
    with pytest.raises(ValueError, match="line 2"):
        spectrum.read_record(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        spectrum.read_record(tmp_path / "absent.txt", 2)


# quiet mode against the same sine with QUIET low

def quiet_pair(noise_low=0.5, noise_high=0.5, narrow_at=(), ovr_at=()):
    codes_low = np.clip(np.round(sine(noise=noise_low, seed=3)), 0, 1023).astype(int)
    codes_high = np.clip(np.round(sine(noise=noise_high, seed=4)), 0, 1023).astype(int)
    windowed = np.arange(COUNT) % 2
    low = {"code": codes_low, "windowed": windowed, "ovr": np.zeros(COUNT, dtype=int),
           "narrow": np.zeros(COUNT, dtype=int), "decisions": np.where(windowed == 1, 6, 10)}
    narrow = np.zeros(COUNT, dtype=int)
    narrow[list(narrow_at)] = 1
    ovr = np.zeros(COUNT, dtype=int)
    ovr[list(ovr_at)] = 1
    high = {"code": codes_high, "windowed": windowed, "ovr": ovr, "narrow": narrow,
            "decisions": np.where(narrow == 1, 4, np.where(windowed == 1, 6, 10))}
    return low, high


def test_quiet_counts_narrow_frames_and_their_ovr():
    low, high = quiet_pair(narrow_at=[1, 3, 5, 7], ovr_at=[3, 9])
    figures = spectrum.quiet_figures(low, high, CYCLES)
    assert figures["windowed"] == COUNT // 2
    assert figures["narrow"] == 4
    assert figures["narrow_ovr"] == 1
    assert figures["decisions_low"] == 8.0
    assert figures["decisions_high"] == pytest.approx(8.0 - 4 * 2 / COUNT)


@pytest.mark.parametrize("low_noise, high_noise", [(0.5, 1.0), (1.0, 0.5)])
def test_quiet_sndr_change_has_its_sign(low_noise, high_noise):
    # twice the noise in one record, rounding included, moves the SNDR by 5.1 dB either way
    low, high = quiet_pair(noise_low=low_noise, noise_high=high_noise)
    change = spectrum.quiet_figures(low, high, CYCLES)["sndr_change_db"]
    assert change == pytest.approx(10 * math.log10((low_noise**2 + 1 / 12) / (high_noise**2 + 1 / 12)), abs=0.3)


def test_quiet_low_record_with_narrow_frames_fails():
    low, high = quiet_pair()
    low["narrow"] = high["narrow"].copy()
    low["narrow"][1] = 1
    with pytest.raises(ValueError, match="QUIET-low"):
        spectrum.quiet_figures(low, high, CYCLES)


def test_quiet_records_of_unequal_length_fail():
    low, high = quiet_pair()
    high = {name: values[:-2] for name, values in high.items()}
    with pytest.raises(ValueError, match="conversions"):
        spectrum.quiet_figures(low, high, CYCLES)
