import numpy as np
import pytest

from ashkip_meas import codes, conversion, dacforce, expected, power, stimulus
from ashkip_meas.wrdata import MeasurementError, load

STEP = 1.5 / 512
VDD = 1.8


def write(path, columns):
    time = columns[0]
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns[1:]) + "\n")


def square(time, edges_high, vdd=VDD):
    """A logic signal high between each (rise, fall) pair."""
    signal = np.zeros_like(time)
    for rise, fall in edges_high:
        signal[(time >= rise) & (time < fall)] = vdd
    return signal


# wrdata reader

def test_load_reads_columns(tmp_path):
    path = tmp_path / "data.txt"
    time = np.linspace(0, 1e-6, 5)
    write(path, [time, 2 * time, -time])
    read_time, vectors = load(str(path), ["a", "b"])
    assert np.allclose(read_time, time)
    assert np.allclose(vectors["a"], 2 * time)
    assert np.allclose(vectors["b"], -time)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        load(str(tmp_path / "absent.txt"), ["a"])


def test_load_garbled_file_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError, match="not a number"):
        load(str(path), ["a"])


def test_load_wrong_column_count_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(MeasurementError, match="columns"):
        load(str(path), ["a", "b"])


# codes

def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(codes.crossings(time, signal, 0.25, rising=True), [0.25])
    assert np.allclose(codes.crossings(time, signal, 0.25, rising=False), [2.75])


def test_bus_reads_bit_order():
    time = np.array([0.0, 1.0])
    vectors = {f"dout{bit}": np.zeros(2) for bit in range(10)}
    vectors["dout0"][:] = VDD
    vectors["dout9"][:] = VDD
    assert codes.bus(time, vectors, "dout", [0.5], VDD)[0] == 513


def test_logic_refuses_mid_level():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError, match="undecided"):
        codes.logic(time, np.array([0.9, 0.9]), [0.5], VDD)


def test_bus_missing_bit_fails():
    time = np.array([0.0, 1.0])
    vectors = {f"dout{bit}": np.zeros(2) for bit in range(9)}
    with pytest.raises(MeasurementError, match="dout9"):
        codes.bus(time, vectors, "dout", [0.5], VDD)


@pytest.mark.parametrize("code", [-1, 1024])
def test_code_out_of_range_fails(code):
    with pytest.raises(MeasurementError, match="outside"):
        codes.check_range([code])


# expected codes

def test_lsb_is_reference_over_512():
    assert expected.lsb(1.5, 0.0) == pytest.approx(2.9296875e-3)
    with pytest.raises(ValueError):
        expected.lsb(0.0, 1.5)


def test_ideal_code_mid_codes_and_sign():
    for code in (5, 301, 722, 1018):
        assert expected.ideal_code((code - 511.5) * STEP, STEP) == code
    assert expected.ideal_code(-0.5 * STEP, STEP) == 511
    assert expected.ideal_code(0.5 * STEP, STEP) == 512
    assert expected.ideal_code(-10.0, STEP) == 0
    assert expected.ideal_code(10.0, STEP) == 1023


def test_window_clamps_both_edges():
    assert expected.window_base(20) == 0
    assert expected.window_base(1018) == 960
    assert expected.window_base(500) == 468
    below = expected.expected_code((100 - 511.5) * STEP, STEP, True, 500)
    above = expected.expected_code((900 - 511.5) * STEP, STEP, True, 500)
    inside = expected.expected_code((520 - 511.5) * STEP, STEP, True, 500)
    full = expected.expected_code((100 - 511.5) * STEP, STEP, False, 500)
    assert (below, above, inside, full) == (468, 531, 520, 100)


# frame length

def test_check_frames_accepts_regular_frames():
    period = stimulus.PERIOD
    codes.check_frames((1.5 + 12 * np.arange(5)) * period, period)


def test_check_frames_names_a_lost_or_extra_cycle():
    period = stimulus.PERIOD
    with pytest.raises(MeasurementError, match="frame 1 lasts 13.00 cycles"):
        codes.check_frames(np.array([1.5, 13.5, 26.5, 38.5]) * period, period)
    with pytest.raises(MeasurementError, match="frame 0 lasts 8.00 cycles"):
        codes.check_frames(np.array([1.5, 9.5, 21.5]) * period, period)


def test_conversion_refuses_a_frame_of_thirteen_cycles():
    vins = [(301 - 511.5) * STEP] * 3
    time, vectors = converter_record([(301, 0), (301, 1), (301, 0)], vins)
    late = (time >= 24) & (time < 25.5)
    vectors["trk"][late] = VDD
    vectors["trk"][(time >= 25.5) & (time < 26.5)] = VDD
    with pytest.raises(MeasurementError, match="frame 1 lasts 13.00 cycles"):
        conversion.conversions(time, vectors, VDD, period=1.0)


# conversion post

def converter_record(results, vins, period=1.0):
    """Synthetic whole-converter record: a frame of 12 periods per result."""
    time = np.arange(0, 12 * (len(results) + 1) + 2, 0.05) * period
    frames = range(len(results) + 1)
    trk = square(time, [(12 * frame * period, (12 * frame + 1.5) * period) for frame in frames])
    eoc = square(time, [(12 * frame * period, (12 * frame + 1) * period) for frame in range(1, len(results) + 1)])
    win = np.zeros_like(time)
    vectors = {f"dout{bit}": np.zeros_like(time) for bit in range(10)}
    vdiff = np.zeros_like(time)
    for frame, (dout, windowed) in enumerate(results, start=1):
        span = (time >= 12 * frame * period) & (time < 12 * (frame + 1) * period)
        win[span] = VDD * windowed
        for bit in range(10):
            vectors[f"dout{bit}"][span] = VDD * ((dout >> bit) & 1)
    for frame, vin in enumerate(vins):
        vdiff[(time >= (12 * frame - 9) * period) & (time < (12 * frame + 3) * period)] = vin
    vectors.update(vdiff=vdiff, trk=trk, eoc=eoc, win=win)
    return time, vectors


def test_conversion_errors_known_answer():
    vins = [(301 - 511.5) * STEP, (301 - 511.5) * STEP, (722 - 511.5) * STEP]
    time, vectors = converter_record([(301, 0), (303, 1), (721, 0)], vins)
    results = conversion.conversions(time, vectors, VDD, period=1.0)
    assert [(dout, win) for _, _, dout, win in results] == [(301, 0), (303, 1), (721, 0)]
    rows = conversion.code_errors(results, time, vectors["vdiff"], STEP)
    assert [row[5] for row in rows] == [0, 2, 1]
    assert rows[0][1] == pytest.approx(301 - 511.5)


def test_conversion_windowed_saturation_is_expected():
    vins = [(600 - 511.5) * STEP, (100 - 511.5) * STEP]
    time, vectors = converter_record([(600, 0), (568, 1)], vins)
    rows = conversion.code_errors(conversion.conversions(time, vectors, VDD, period=1.0), time, vectors["vdiff"], STEP)
    assert [row[4] for row in rows] == [600, 568]
    assert [row[5] for row in rows] == [0, 0]


def test_conversion_windowed_first_fails():
    time, vectors = converter_record([(301, 1)], [0.0])
    with pytest.raises(MeasurementError, match="no previous code"):
        conversion.code_errors(conversion.conversions(time, vectors, VDD, period=1.0), time, vectors["vdiff"], STEP)


def test_conversion_main_fails_on_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("VREFP", "1.5"), ("VREFN", "0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert conversion.main(["absent.txt", "--conversions", "3"]) == 1
    assert "code_error_lsb" not in capsys.readouterr().out


def test_conversion_main_checks_modes(tmp_path, monkeypatch, capsys):
    vins = [(301 - 511.5) * STEP, (301 - 511.5) * STEP]
    time, vectors = converter_record([(301, 0), (301, 1)], vins, period=stimulus.PERIOD)
    write(tmp_path / "run.txt", [time] + [vectors[name] for name in conversion.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("VREFP", "1.5"), ("VREFN", "0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert conversion.main(["run.txt", "--conversions", "2", "--modes", "FW"]) == 0
    assert "code_error_lsb = 0" in capsys.readouterr().out
    assert conversion.main(["run.txt", "--conversions", "2", "--modes", "FF"]) == 1
    assert conversion.main(["run.txt", "--conversions", "3"]) == 1


# dacforce

def test_flip_point_interpolates():
    assert dacforce.flip_point(-1.0, -0.5, 1.0, 1.5) == pytest.approx(-0.5)
    with pytest.raises(MeasurementError, match="does not cross"):
        dacforce.flip_point(-1.0, 0.5, 1.0, 1.5)
    with pytest.raises(MeasurementError, match="rising order"):
        dacforce.flip_point(1.0, -0.5, -1.0, 1.5)


def test_flip_errors_remove_common_offset_and_sign():
    carries = np.array(stimulus.CARRIES)
    ideal = (carries - 512) * STEP
    shifted = ideal + 0.7 * STEP
    assert np.allclose(dacforce.flip_errors(shifted, carries, STEP), 0)
    moved = ideal.copy()
    moved[2] += 0.4 * STEP
    errors = dacforce.flip_errors(moved, carries, STEP)
    assert errors[2] == pytest.approx(0.3)
    assert errors[0] == pytest.approx(-0.1)


def test_dacforce_frames_alternate_decisions():
    frames = stimulus.dacforce_frames()
    assert len(frames) == 9
    for input_lsb, forced in frames[:-1]:
        decisions = [stimulus.expected_decision(input_lsb, code) for code in forced]
        assert all(a != b for a, b in zip(decisions, decisions[1:]))
        assert all(abs(code - 512 - input_lsb) < 450 for code in forced)
    assert frames[0][0] == 128 - 512 - 2 and frames[1][0] == 128 - 512 + 2


def dacforce_record(frames, gain=0.98, offset_lsb=0.0, late=False):
    period = stimulus.PERIOD
    time = np.arange(0, 12 * len(frames) + 2, 0.02) * period
    trk = square(time, [(12 * number * period, (12 * number + 1.5) * period) for number in range(len(frames))])
    vdiff = np.zeros_like(time)
    topdiff = np.zeros_like(time)
    cmp_out = np.zeros_like(time)
    for number, (input_lsb, forced) in enumerate(frames):
        start = 12 * number * period
        vdiff[(time >= start) & (time < start + 12 * period)] = input_lsb * STEP
        for offset, code in enumerate(forced):
            cycle = start + (2 + offset) * period
            span = (time >= cycle) & (time < cycle + period)
            topdiff[span] = gain * (input_lsb - (code - 512) - offset_lsb) * STEP
            shown = cycle + (2 if late else 1) * period
            decided = (time >= shown) & (time < shown + period)
            cmp_out[decided] = VDD * stimulus.expected_decision(input_lsb, code)
    return time, {"vdiff": vdiff, "topdiff": topdiff, "trk": trk, "cmp_out": cmp_out}


def test_dacforce_measure_known_flips():
    frames = stimulus.dacforce_frames()
    time, vectors = dacforce_record(frames, offset_lsb=0.25)
    points, mismatches = dacforce.measure(time, vectors, VDD, frames, stimulus.PERIOD)
    assert mismatches == []
    (v_below, d_below), (v_above, d_above) = sorted(points[512])
    flip = dacforce.flip_point(v_below, d_below, v_above, d_above)
    assert flip / STEP == pytest.approx(0.25, abs=1e-6)


def test_dacforce_late_cmp_out_is_caught():
    frames = stimulus.dacforce_frames()
    time, vectors = dacforce_record(frames, late=True)
    _, mismatches = dacforce.measure(time, vectors, VDD, frames, stimulus.PERIOD)
    assert len(mismatches) >= 8 * 9


def test_dacforce_stimulus_text():
    text = stimulus.dacforce_deck()
    assert text.count("PWL(") == 12
    assert "vcm + (-386)*(vrefp-vrefn)/1024" in text


# power

def test_energy_of_constant_and_ramp():
    time = np.linspace(0, 10, 101)
    assert power.energy(time, np.full_like(time, 2.0), 1.0, 4.0) == pytest.approx(6.0)
    assert power.energy(time, time, 0.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="outside"):
        power.energy(time, time, 5.0, 11.0)


def power_record(vdda_full, vdda_windowed, vddd=1e-6, modes=(0, 1, 0, 1, 0)):
    period = stimulus.PERIOD
    time = np.arange(0, 12 * 5 + 2, 0.005) * period
    trk = square(time, [(12 * frame * period, (12 * frame + 1.5) * period) for frame in range(6)])
    win = np.zeros_like(time)
    for frame, mode in enumerate(modes):
        win[(time >= 12 * (frame + 1) * period) & (time < 12 * (frame + 2) * period)] = VDD * mode
    # the comparator draws from cycle 2 of a frame to the middle of the next frame's cycle 0
    i_vdda = np.zeros_like(time)
    for frame in range(5):
        span = (time >= (12 * frame + 2) * period) & (time < (12 * frame + 12.5) * period)
        i_vdda[span] = vdda_windowed if frame % 2 else vdda_full
    vectors = {"i_vdda": i_vdda, "i_vddd": np.full_like(time, vddd), "i_vrefp": np.full_like(time, 2e-6),
               "i_vrefn": np.full_like(time, -2e-6), "i_vcm": np.zeros_like(time),
               "trk": trk, "win": win, "eoc": np.zeros_like(time)}
    return time, vectors


@pytest.mark.parametrize("full_current, windowed_current", [(1e-6, 0.6e-6), (0.6e-6, 1e-6)])
def test_power_main_ratio_and_total(tmp_path, monkeypatch, capsys, full_current, windowed_current):
    time, vectors = power_record(full_current, windowed_current)
    write(tmp_path / "power.txt", [time] + [vectors[name] for name in power.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("VREFP", "1.5"), ("VREFN", "0"), ("VCM", "0.75")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert power.main(["power.txt", "--full-frame", "2"]) == 0
    out = capsys.readouterr().out
    ratio = float(out.split("comp_energy_ratio = ")[1].split()[0])
    total = float(out.split("total_uw = ")[1].split()[0])
    assert ratio == pytest.approx(windowed_current / full_current, rel=1e-3)
    # frames 2 and 3 hold 10.5 cycles of their own current, less the last half cycle of frame 3 and
    # plus that of frame 1, both at the windowed current
    expected_total = 1.8 * 10.5 * (full_current + windowed_current) / 24 + 1.8 * 1e-6 + 1.5 * 2e-6
    assert total == pytest.approx(expected_total * 1e6, rel=1e-3)


def test_power_main_refuses_wrong_modes(tmp_path, monkeypatch, capsys):
    time, vectors = power_record(1e-6, 0.6e-6, modes=(0, 1, 1, 0, 0))
    write(tmp_path / "power.txt", [time] + [vectors[name] for name in power.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("VREFP", "1.5"), ("VREFN", "0"), ("VCM", "0.75")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert power.main(["power.txt", "--full-frame", "2"]) == 1
    assert "total_uw" not in capsys.readouterr().out


def test_power_main_missing_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main(["power.txt", "--full-frame", "2"]) == 1
