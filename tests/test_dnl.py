import numpy as np
import pytest

from ashkip_meas import dnl
from ashkip_meas.wrdata import MeasurementError

STEP = 1.5 / 512
VDD = 1.8
GAIN = 0.97


def threshold(code, shifted=None):
    value = (code - 512) * STEP
    if shifted and code in shifted:
        value += shifted[code] * STEP
    return value


def frame(vin, forced, shifted=None):
    return vin, {code: GAIN * (vin - threshold(code, shifted)) for code in forced}


def bench_frames(shifted=None):
    first = [320, 127, 128, 129, 255, 256, 257, 511, 512, 513]
    second = [640, 767, 768, 769, 511, 512, 513, 255, 256, 257]
    return [frame(-191.5 * STEP, first, shifted), frame(128.5 * STEP, second, shifted)]


# gain

def test_gain_from_two_frames():
    assert dnl.gain(bench_frames(), STEP) == pytest.approx(GAIN, rel=1e-9)


def test_gain_needs_a_shared_code():
    frames = [frame(-100 * STEP, [128]), frame(100 * STEP, [768])]
    with pytest.raises(MeasurementError, match="gain is unknown"):
        dnl.gain(frames, STEP)


def test_gain_refuses_close_inputs():
    frames = [frame(0.0, [512]), frame(2 * STEP, [512])]
    with pytest.raises(MeasurementError, match="gain is unknown"):
        dnl.gain(frames, STEP)


def test_gain_refuses_a_wrong_sign():
    vin1, tops1 = frame(-100 * STEP, [512])
    vin2, tops2 = frame(100 * STEP, [512])
    with pytest.raises(MeasurementError, match="not that of the DAC"):
        dnl.gain([(vin1, tops2), (vin2, tops1)], STEP)


# widths at the carries

def test_ideal_widths_are_one_lsb():
    widths = dnl.carry_widths(bench_frames(), STEP)
    assert sorted(widths) == [127, 128, 255, 256, 511, 512, 767, 768]
    for width in widths.values():
        assert width == pytest.approx(1.0, abs=1e-9)


def test_shifted_threshold_moves_both_neighbours():
    widths = dnl.carry_widths(bench_frames({512: 0.3}), STEP)
    assert widths[511] == pytest.approx(1.3, abs=1e-9)
    assert widths[512] == pytest.approx(0.7, abs=1e-9)
    assert widths[767] == pytest.approx(1.0, abs=1e-9)


def test_missing_carry_code_fails():
    frames = bench_frames()
    del frames[1][1][768]
    with pytest.raises(MeasurementError, match=r"\(767, 768, 769\)"):
        dnl.carry_widths(frames, STEP)


# worst code

def test_worst_picks_largest_magnitude_in_either_order():
    assert dnl.worst({127: 1.2, 128: 0.7}) == (128, pytest.approx(-0.3))
    assert dnl.worst({127: 0.7, 128: 1.2}) == (127, pytest.approx(-0.3))
    assert dnl.worst({255: 1.4, 256: 0.9}) == (255, pytest.approx(0.4))
    assert dnl.worst({255: 0.9, 256: 1.4}) == (256, pytest.approx(0.4))


# frames from a saved record

def record(codes_forced, vin, period=1e-6, points=4000):
    time = np.linspace(0, 13 * period, points)
    trk = np.where(time < 1.5 * period, VDD, 0.0)
    hold = np.where((time >= 2 * period) & (time < 12 * period), VDD, 0.0)
    vectors = {"vin": np.full_like(time, vin), "trk": trk, "hold": hold}
    code = np.zeros_like(time, dtype=int)
    for cycle, forced in enumerate(codes_forced):
        code[time >= (2 + cycle) * period] = forced
    vectors["vtop"] = GAIN * (vin - (code - 512) * STEP)
    for bit in range(10):
        vectors[f"c{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return time, vectors


def test_frames_reads_each_forced_code():
    forced = [320, 127, 128, 129, 255, 256, 257, 511, 512, 513]
    time, vectors = record(forced, -191.5 * STEP)
    result = dnl.frames(time, vectors, VDD)
    assert len(result) == 1
    vin, tops = result[0]
    assert vin == pytest.approx(-191.5 * STEP)
    assert sorted(tops) == sorted(forced)
    assert tops[128] == pytest.approx(GAIN * (-191.5 + 384) * STEP, rel=1e-6)


def test_frames_without_hold_fails():
    time, vectors = record([512] * 10, 0.0)
    vectors["hold"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="no frame"):
        dnl.frames(time, vectors, VDD)


def test_main_without_data_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREFP", "1.5")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.0")
    assert dnl.main([]) == 1
    captured = capsys.readouterr()
    assert "dnl_carry_lsb" not in captured.out
    assert "no such file" in captured.err
