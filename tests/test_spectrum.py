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
    path.write_text("5 0\n1023 1\n")
    codes, windowed = spectrum.read_codes(path, 2)
    assert list(codes) == [5, 1023]
    assert list(windowed) == [0, 1]


@pytest.mark.parametrize("text", ["5 0\n", "5 0\n7\n", "5 0\nx 1\n", "5 0\n1024 0\n", "5 0\n-3 0\n", ""])
def test_short_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_codes(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        spectrum.read_codes(tmp_path / "absent.txt", 2)
