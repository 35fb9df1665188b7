import json

import numpy as np
import pytest

from ashkip_meas import quiet, step_window, stimulus
from ashkip_meas.wrdata import MeasurementError

STEP = 1.5 / 512
VDD = 1.8
PERIOD = stimulus.PERIOD


def mid(code):
    return (code - 511.5) * STEP


# windows and expected results

def test_narrow_window_is_sixteen_codes_from_previous_less_eight():
    assert quiet.window(303, "N") == (295, 310)
    assert quiet.window(303, "W") == (271, 334)


def test_windows_clamp_at_both_ends():
    assert quiet.window(3, "N") == (0, 15)
    assert quiet.window(1020, "N") == (1008, 1023)
    assert quiet.window(10, "W") == (0, 63)
    assert quiet.window(1000, "W") == (960, 1023)


def test_narrow_result_inside_window_has_no_ovr():
    assert quiet.expected_result(mid(305), STEP, "N", 303) == (305, 0)


@pytest.mark.parametrize("code, edge", [(340, 310), (250, 295)])
def test_narrow_result_beyond_window_saturates_with_ovr(code, edge):
    assert quiet.expected_result(mid(code), STEP, "N", 303) == (edge, 1)


def test_six_bit_window_reaches_further_than_narrow():
    assert quiet.expected_result(mid(330), STEP, "W", 303) == (330, 0)
    assert quiet.expected_result(mid(330), STEP, "N", 303) == (310, 1)


def test_full_result_ignores_previous():
    assert quiet.expected_result(mid(900), STEP, "F", 303) == (900, 0)


def test_windowed_result_without_previous_fails():
    with pytest.raises(MeasurementError, match="no previous"):
        quiet.expected_result(mid(300), STEP, "N", None)


def test_mode_letters():
    assert quiet.mode_letter(0, 0) == "F"
    assert quiet.mode_letter(1, 0) == "W"
    assert quiet.mode_letter(1, 1) == "N"
    with pytest.raises(MeasurementError, match="full conversion"):
        quiet.mode_letter(0, 1)


# step into a narrow frame

def judged(rows):
    return [{"mode": mode, "dout": dout, "ovr": ovr, "previous": previous, "vin_lsb": vin - 511.5,
             "error": error} for mode, dout, ovr, previous, vin, error in rows]


def test_step_into_narrow_frame_met():
    rows = judged([("N", 310, 1, 303, 340, 0), ("F", 341, 0, 310, 341, 0)])
    assert quiet.step_misses(rows, 0, STEP) == 0


def test_step_into_narrow_frame_counts_each_miss():
    rows = judged([("N", 309, 0, 303, 340, 1), ("F", 342, 0, 309, 341, 1)])
    assert quiet.step_misses(rows, 0, STEP) == 3


def test_step_below_window_wants_lower_edge():
    rows = judged([("N", 295, 1, 303, 250, 0), ("F", 250, 0, 295, 250, 0)])
    assert quiet.step_misses(rows, 0, STEP) == 0
    rows[0]["dout"] = 310
    assert quiet.step_misses(rows, 0, STEP) == 1


def test_step_inside_window_is_refused():
    rows = judged([("N", 305, 0, 303, 305, 0), ("F", 305, 0, 305, 305, 0)])
    with pytest.raises(MeasurementError, match="inside its window"):
        quiet.step_misses(rows, 0, STEP)


def test_step_frame_of_wrong_mode_is_refused():
    rows = judged([("W", 340, 0, 303, 340, 0), ("F", 341, 0, 340, 341, 0)])
    with pytest.raises(MeasurementError, match="not NF"):
        quiet.step_misses(rows, 0, STEP)


# comparator energy

def test_energy_ratio_of_narrow_over_full_frames():
    energies = np.array([9.0, 4.0, 10.0, 3.0, 12.0, 2.0])
    rows = [{"mode": mode, "ovr": ovr} for mode, ovr in
            [("F", 0), ("W", 0), ("F", 0), ("N", 0), ("F", 0), ("N", 1)]]
    # frame 0 and the frame with OVR are left out
    assert quiet.energy_ratio(energies, rows, "N") == pytest.approx(3.0 / 11.0)
    assert quiet.energy_ratio(energies, rows, "W") == pytest.approx(4.0 / 11.0)


def test_energy_ratio_without_narrow_frames_fails():
    rows = [{"mode": "F", "ovr": 0}, {"mode": "W", "ovr": 0}, {"mode": "F", "ovr": 0}]
    with pytest.raises(MeasurementError, match="0 windowed frames kept"):
        quiet.energy_ratio(np.ones(3), rows, "N")


# top plates beyond the rails

def test_time_beyond_rail_both_ways():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time < 4e-6, 2.2, np.where(time < 7e-6, 0.7, -0.5))
    assert step_window.time_beyond(time, signal, VDD, True, 0, 10e-6) == pytest.approx(4e-6, abs=2e-8)
    assert step_window.time_beyond(time, signal, 0.0, False, 0, 10e-6) == pytest.approx(3e-6, abs=2e-8)


def test_time_beyond_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside the record"):
        step_window.time_beyond(time, np.zeros(11), VDD, True, 0, 2e-6)


def test_plate_extremes_per_plate():
    time = np.linspace(0, 10e-6, 1001)
    plates = {"topp": np.where(time < 5e-6, 2.1, 0.8), "topn": np.where(time < 2e-6, -0.6, 0.7)}
    record = step_window.plate_extremes(time, plates, VDD, 0, 10e-6)
    assert record["topp"]["max_v"] == pytest.approx(2.1)
    assert record["topp"]["above_vdd_us"] == pytest.approx(5.0, abs=0.02)
    assert record["topp"]["below_vss_us"] == 0
    assert record["topn"]["min_v"] == pytest.approx(-0.6)
    assert record["topn"]["below_vss_us"] == pytest.approx(2.0, abs=0.02)


def test_table_refuses_folder_without_record(tmp_path):
    (tmp_path / "run").mkdir()
    assert step_window.main(["table", str(tmp_path / "run")]) == 1


def test_table_fails_on_next_code_error(tmp_path, capsys):
    plates = {name: {"max_v": 1.0, "min_v": 0.5, "above_vdd_us": 0.0, "below_vss_us": 0.0} for name in ("topp", "topn")}
    for number, full in enumerate(([20, 20], [22, 20])):
        folder = tmp_path / f"run{number}"
        folder.mkdir()
        record = {"corner": "tt", "start": 1000 + number, "end": 20, "windowed": [960, 960], "full": full,
                  "plates": plates}
        (folder / "step_window.json").write_text(json.dumps(record))
    assert step_window.main(["table", str(tmp_path / "run*")]) == 1
    assert "full_error_lsb = 2" in capsys.readouterr().out
