import numpy as np
import pytest

from ashkip_meas import comp_energy, stimulus
from ashkip_meas.wrdata import MeasurementError
from test_meas import VDD, square, write

PERIOD = stimulus.PERIOD


def sine_record(energies, modes, extra=0.6):
    """Cumulative VDDA charge of frames of given energy, WIN showing each frame's mode in the next frame.

    Frame n starts at 12 n + 1 cycles and TRK falls 1.5 cycles into it. Its comparator draws from
    its cycle 2 to the middle of the next frame's cycle 0. The record ends extra frames after the
    last start, with TRK high from the next start on.
    """
    frames = len(energies)
    time = np.arange(0, 12 * (frames + extra) + 1, 0.01) * PERIOD
    start = [(12 * frame + 1) * PERIOD for frame in range(frames + 2)]
    trk = square(time, [(0, start[0] + 1.5 * PERIOD)] +
                 [(start[frame], start[frame] + 1.5 * PERIOD) for frame in range(1, frames)] +
                 [(start[frames], time[-1] + 1)])
    win = np.zeros_like(time)
    current = np.zeros_like(time)
    for frame, (energy, mode) in enumerate(zip(energies, modes)):
        win[(time >= start[frame + 1]) & (time < start[frame + 2])] = VDD * mode
        span = (time >= start[frame] + 2 * PERIOD) & (time < start[frame + 1] + 0.5 * PERIOD)
        current[span] = energy / VDD / (10.5 * PERIOD)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return time, {"q_vdda": charge, "trk": trk, "win": win}


@pytest.mark.parametrize("full, windowed", [(1e-12, 0.6e-12), (0.6e-12, 1e-12)])
def test_ratio_of_means_known_answer(full, windowed):
    modes = [0, 1, 0, 1, 0]
    energies = [full, windowed, full, windowed, full]
    time, vectors = sine_record(energies, modes)
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 5)
    assert list(comp_energy.frame_modes(time, vectors["win"], bounds, PERIOD, VDD)) == modes
    measured = comp_energy.frame_energies(
        time, vectors["q_vdda"], comp_energy.evaluation_bounds(time, bounds, PERIOD), VDD)
    assert measured == pytest.approx(energies, rel=0.01)
    ratio, mean_full, mean_windowed = comp_energy.window_ratio(measured, modes)
    assert ratio == pytest.approx(windowed / full, rel=0.01)
    assert mean_full == pytest.approx(full, rel=0.01)


def test_frames_are_split_at_their_starts():
    energies = [1e-12, 0.2e-12, 1e-12, 0.2e-12]
    time, vectors = sine_record(energies, [0, 1, 0, 1])
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 4)
    assert bounds / PERIOD == pytest.approx([1, 13, 25, 37, 49], abs=0.02)


def test_ratio_averages_over_frames_and_excludes():
    energies = [1.0, 0.5, 3.0, 0.7, 2.0, 5.0]
    modes = [0, 1, 0, 1, 0, 1]
    assert comp_energy.window_ratio(energies, modes)[0] == pytest.approx((6.2 / 3) / 2.0)
    assert comp_energy.window_ratio(energies, modes, exclude=[5])[0] == pytest.approx(0.6 / 2.0)
    with pytest.raises(MeasurementError, match="not in the record"):
        comp_energy.window_ratio(energies, modes, exclude=[6])
    with pytest.raises(MeasurementError, match="need both"):
        comp_energy.window_ratio(energies, modes, exclude=[1, 3, 5])


def test_mode_read_from_the_next_frame():
    time, vectors = sine_record([1e-12, 0.5e-12, 1e-12], [0, 1, 0])
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 3)
    vectors["win"] = np.roll(vectors["win"], -int(12 / 0.01))
    assert list(comp_energy.frame_modes(time, vectors["win"], bounds, PERIOD, VDD)) == [1, 0, 0]


def test_record_too_short_fails():
    time, vectors = sine_record([1e-12, 0.5e-12, 1e-12], [0, 1, 0], extra=-0.3)
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 2)
    with pytest.raises(MeasurementError, match="outside the record"):
        comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 3)
    with pytest.raises(MeasurementError, match="frames in the record"):
        comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 4)
    assert bounds.size == 3


def test_falling_charge_fails():
    time, vectors = sine_record([1e-12, 0.5e-12, 1e-12], [0, 1, 0])
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 3)
    with pytest.raises(MeasurementError, match="draws"):
        comp_energy.frame_energies(time, -vectors["q_vdda"], bounds, VDD)


def test_main_prints_ratio_and_refuses_bad_input(tmp_path, monkeypatch, capsys):
    energies = [1e-12, 0.55e-12, 1.1e-12, 0.6e-12, 1e-12, 0.1e-12]
    time, vectors = sine_record(energies, [0, 1, 0, 1, 0, 1])
    write(tmp_path / "vdda.txt", [time] + [vectors[name] for name in comp_energy.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comp_energy.main(["vdda.txt", "--frames", "6", "--exclude", "5"]) == 0
    out = capsys.readouterr().out
    ratio = float(out.split("comp_energy_ratio = ")[1].split()[0])
    assert ratio == pytest.approx((1.15 / 2) / (3.1 / 3), rel=0.01)
    assert "excluded" in out
    assert comp_energy.main(["vdda.txt", "--frames", "6", "--exclude", "five"]) == 1
    assert comp_energy.main(["vdda.txt", "--frames", "9"]) == 1
    assert comp_energy.main(["missing.txt", "--frames", "6"]) == 1
    (tmp_path / "garbled.txt").write_text("0 1 0 x 0 0\n")
    assert comp_energy.main(["garbled.txt", "--frames", "6"]) == 1
    assert "comp_energy_ratio" not in capsys.readouterr().out


def test_frame_starts_hand_the_last_evaluation_to_the_next_frame():
    energies = [1e-12, 0.5e-12, 1e-12]
    time, vectors = sine_record(energies, [0, 1, 0])
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 3)
    at_starts = comp_energy.frame_energies(time, vectors["q_vdda"], bounds, VDD)
    spill = 0.5 / 10.5
    assert at_starts[0] == pytest.approx(energies[0] * (1 - spill), rel=0.01)
    assert at_starts[1] == pytest.approx(energies[1] * (1 - spill) + energies[0] * spill, rel=0.01)
    moved = comp_energy.evaluation_bounds(time, bounds, PERIOD)
    assert moved - bounds == pytest.approx([PERIOD] * 4)
    assert comp_energy.frame_energies(time, vectors["q_vdda"], moved, VDD) == pytest.approx(energies, rel=0.01)


def test_evaluations_past_the_record_fail():
    time, vectors = sine_record([1e-12, 0.5e-12, 1e-12], [0, 1, 0], extra=0.05)
    bounds = comp_energy.frame_bounds(time, vectors["trk"], VDD, PERIOD, 3)
    with pytest.raises(MeasurementError, match="after the record"):
        comp_energy.evaluation_bounds(time, bounds, PERIOD)
