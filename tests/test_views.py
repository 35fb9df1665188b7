import json

import numpy as np
import pytest

from ashkip_meas import stimulus, views
from ashkip_meas.wrdata import MeasurementError

VDD = 1.8
STEP = 1.5 / 512
PERIOD = stimulus.PERIOD
EDGE = views.FIRST_EDGE
CORNER = {"VDD": "1.8", "VREFP": "1.5", "VREFN": "0"}


def write(path, time, columns):
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns) + "\n")


def environment(monkeypatch, folder, **extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name, value in {**CORNER, **extra}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def timeline(cycles):
    return np.arange(0, EDGE + (cycles + 1) * PERIOD, 2e-9)


def per_cycle(time, values, reset=0):
    """A signal that takes values[g] just after rising edge g, and reset before edge 0."""
    signal = np.full_like(time, float(reset))
    for cycle, value in enumerate(values):
        signal[time >= EDGE + cycle * PERIOD + 1e-9] = value
    return signal


def trk(time, frames, lost_at=None):
    """TRK high through reset and in cycles 0 and 1 up to the falling edge; lost_at adds a cycle."""
    signal = np.zeros_like(time)
    signal[time < EDGE + 1.5 * PERIOD] = VDD
    start = EDGE
    for frame in range(frames + 1):
        length = 13 if frame == lost_at else 12
        if frame:
            signal[(time >= start) & (time < start + 1.5 * PERIOD)] = VDD
        start += length * PERIOD
    return signal


def pins(time, frames, dout, eoc, win, cmp_out, lost_at=None):
    vectors = {"vdiff": np.zeros_like(time), "trk": trk(time, frames, lost_at)}
    vectors["eoc"] = per_cycle(time, [VDD * value for value in eoc])
    vectors["win"] = per_cycle(time, [VDD * value for value in win])
    vectors["cmp_out"] = per_cycle(time, [VDD * value for value in cmp_out])
    for bit in range(10):
        vectors[f"dout{bit}"] = per_cycle(time, [VDD * ((code >> bit) & 1) for code in dout])
    return vectors


def gates_pins(frames=8, lost_at=None, flip=None):
    cycles = frames * 12 + 2
    time = timeline(cycles)
    dout = [(3 * cycle) % 1024 for cycle in range(cycles)]
    eoc = [int(cycle % 12 == 0 and cycle > 0) for cycle in range(cycles)]
    win = [(cycle // 12) % 2 for cycle in range(cycles)]
    cmp_out = [cycle % 2 for cycle in range(cycles)]
    if flip is not None:
        dout[flip] ^= 4
    return time, pins(time, frames, dout, eoc, win, cmp_out, lost_at)


# stimulus

def test_gates_frames_cover_the_mode_changes():
    frames = views.gates_frames()
    assert [frame.full for frame in frames] == [0, 1, 0, 0, 0, 0, 0, 0]
    assert [frame.force for frame in frames] == [0, 0, 0, 0, 1, 1, 0, 0]
    for frame in frames:
        if frame.forced:
            decisions = [stimulus.expected_decision(frame.input_lsb, code) for code in frame.forced]
            assert all(a != b for a, b in zip(decisions, decisions[1:]))


def test_deck_moves_modes_in_cycle_six_of_the_frame_before():
    text = views.deck(views.gates_frames())
    full = next(line for line in text.splitlines() if line.startswith("vfull"))
    rise = 1 * views.FRAME - 6 * PERIOD
    fall = 2 * views.FRAME - 6 * PERIOD
    assert f"{{first_edge+{rise:.6e}}} 0 {{first_edge+{rise + 1e-9:.6e}}} {{vdd}}" in full
    assert f"{{first_edge+{fall:.6e}}} {{vdd}} {{first_edge+{fall + 1e-9:.6e}}} 0" in full
    force = next(line for line in text.splitlines() if line.startswith("vforce"))
    assert force.count("{vdd}") == 2
    assert "vcm + (-210.5)*(vrefp-vrefn)/1024" in text


def test_deck_code_bits_of_forced_frames():
    text = views.deck(views.gates_frames())
    code9 = next(line for line in text.splitlines() if line.startswith("vcode9"))
    first = 4 * views.FRAME + 1.5 * PERIOD
    assert code9.startswith(f"vcode9 code_in9 0 PWL(0 0 {{first_edge+{first:.6e}}} 0")
    assert text.count("PWL(") == 14


def test_r5_frames_put_the_far_code_first():
    frames = views.r5_frames()
    far = [frame for frame in frames if frame.carry == 768 and frame.forced[0] == views.FAR_CODE]
    assert len(far) == 2
    for frame in far:
        assert frame.forced[2::2] == (768,) * 4
        assert abs(frame.forced[0] - 512 - frame.input_lsb) > 450
    assert frames[-1].carry is None


# cycle table and comparison

def test_cycle_table_reads_each_cycle():
    time, vectors = gates_pins()
    at, table = views.cycle_table(time, vectors, VDD, 8)
    assert len(at) == 8 * 12 + 2
    assert table["dout"][0] == 0
    assert table["dout"][5] == 12
    assert list(table["cmp_out"][1:5]) == [0, 1, 0, 1]
    assert table["eoc"][13] == 1 and table["eoc"][12] == 0


def test_differences_name_the_cycle_in_both_orders():
    time, first = gates_pins()
    _, second = gates_pins(flip=30)
    table_a = views.cycle_table(time, first, VDD, 8)[1]
    table_b = views.cycle_table(time, second, VDD, 8)[1]
    assert views.differences(table_a, table_a) == []
    forward = views.differences(table_a, table_b)
    backward = views.differences(table_b, table_a)
    assert forward == [(31, "dout", 90, 94)]
    assert backward == [(31, "dout", 94, 90)]
    assert views.position(31) == (2, 6)
    assert views.position(0) == (-1, 11)


def test_cycle_table_refuses_a_thirteen_cycle_frame():
    time, vectors = gates_pins(lost_at=0)
    with pytest.raises(MeasurementError, match="frame 0 lasts 13.00 cycles"):
        views.cycle_table(time, vectors, VDD, 8)


def test_cycle_table_refuses_a_missing_vector_and_a_short_record():
    time, vectors = gates_pins()
    del vectors["eoc"]
    with pytest.raises(MeasurementError, match="eoc"):
        views.cycle_table(time, vectors, VDD, 8)
    time, vectors = gates_pins(frames=6)
    with pytest.raises(MeasurementError, match="frames in the record"):
        views.cycle_table(time, vectors, VDD, 8)


def test_compare_main(tmp_path, capsys):
    time, first = gates_pins()
    _, second = gates_pins(flip=30)
    write(tmp_path / "a.txt", time, [first[name] for name in views.GATES_NAMES])
    write(tmp_path / "b.txt", time, [second[name] for name in views.GATES_NAMES])
    same = views.main(["compare", str(tmp_path / "a.txt"), str(tmp_path / "a.txt"), "--vdd", "1.8"])
    assert same == 0 and "differing_readings = 0" in capsys.readouterr().out
    assert views.main(["compare", str(tmp_path / "a.txt"), str(tmp_path / "b.txt"), "--vdd", "1.8"]) == 1
    out = capsys.readouterr().out
    assert "frame 2 cycle 6: dout 90 against 94" in out and "differing_readings = 1" in out
    assert views.main(["compare", str(tmp_path / "a.txt"), str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    (tmp_path / "c.txt").write_text("0 1 0\n")
    assert views.main(["compare", str(tmp_path / "a.txt"), str(tmp_path / "c.txt"), "--vdd", "1.8"]) == 1


def test_compare_main_first_frames_only(tmp_path, capsys):
    time, first = gates_pins()
    _, second = gates_pins(flip=70)
    write(tmp_path / "a.txt", time, [first[name] for name in views.GATES_NAMES])
    write(tmp_path / "b.txt", time, [second[name] for name in views.GATES_NAMES])
    args = ["compare", str(tmp_path / "a.txt"), str(tmp_path / "b.txt"), "--vdd", "1.8"]
    assert views.main(args + ["--frames", "3"]) == 0
    assert "readings 38" in capsys.readouterr().out
    assert views.main(args) == 1
    assert "frame 5 cycle 10: dout" in capsys.readouterr().out


# forced decisions

def forced_table(frames, late=False):
    cycles = len(frames) * 12 + 2
    cmp_out = np.zeros(cycles, dtype=int)
    for number, frame in enumerate(frames):
        for offset, code in enumerate(frame.forced):
            reading = number * 12 + 2 + offset + (3 if late else 2)
            if reading < cycles:
                cmp_out[reading] = stimulus.expected_decision(frame.input_lsb, code)
    return {"cmp_out": cmp_out}


def test_forced_decisions_right_and_late():
    frames = views.gates_frames()
    assert views.forced_decisions(forced_table(frames), frames) == []
    wrong = views.forced_decisions(forced_table(frames, late=True), frames)
    assert len(wrong) == 19
    assert wrong[0][:3] == (4, 2, 512)


# cycle counter

def counter_vectors(frames, falling=None):
    cycles = frames * 12 + 1
    time = timeline(cycles)
    count = [cycle % 12 for cycle in range(cycles)]
    vectors = {"trk": trk(time, frames)}
    for bit in range(4):
        signal = per_cycle(time, [VDD * ((value >> bit) & 1) for value in count], reset=VDD * ((11 >> bit) & 1))
        vectors[f"cycle{bit}"] = signal
    if falling is not None:
        # bit 3 set at the falling edge of cycle falling, cleared again at the next rising edge
        span = (time >= EDGE + (falling + 0.5) * PERIOD) & (time < EDGE + (falling + 1) * PERIOD)
        vectors["cycle3"][span] = VDD
    return time, vectors


def test_counter_clean_and_set_at_a_falling_edge():
    time, vectors = counter_vectors(3)
    assert views.counter_errors(time, vectors, VDD, 3) == []
    time, vectors = counter_vectors(3, falling=14)
    errors = views.counter_errors(time, vectors, VDD, 3)
    assert len(errors) == 1
    at, seen, want = errors[0]
    assert (seen, want) == (10, 2)
    assert at == pytest.approx(EDGE + 15 * PERIOD - views.READ_AHEAD)


def test_counter_main(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    time, vectors = counter_vectors(3)
    write(tmp_path / "counter.txt", time, [vectors[name] for name in views.COUNTER_NAMES])
    assert views.main(["counter", "counter.txt", "--frames", "3"]) == 0
    assert "counter_errors = 0" in capsys.readouterr().out
    time, vectors = counter_vectors(3, falling=14)
    write(tmp_path / "counter.txt", time, [vectors[name] for name in views.COUNTER_NAMES])
    assert views.main(["counter", "counter.txt", "--frames", "3"]) == 1
    assert views.main(["counter", "absent.txt", "--frames", "3"]) == 1


# far code

def r5_points(shift_lsb, offset_lsb=0.3, gain=0.98):
    points = []
    for carry, far in [(128, False), (256, False), (512, False), (768, False), (768, True)]:
        flip = carry - 512 + offset_lsb + (shift_lsb if far else 0)
        for side in (-1, 1):
            vin = (carry - 512 + 2 * side) * STEP
            points.append((0, carry, far, vin, gain * (vin - flip * STEP)))
    return points


@pytest.mark.parametrize("shift", [15.0, -1.2])
def test_r5_errors_known_shift(shift):
    near, far, shifts, near_errors, far_errors = views.r5_errors(r5_points(shift), STEP)
    assert np.allclose(near_errors, 0, atol=1e-9)
    assert [value for _, value in shifts] == pytest.approx([shift, shift])
    assert (far[3] - near[3]) / STEP == pytest.approx(shift)
    assert far_errors[3] == pytest.approx(0.75 * shift)
    assert far_errors[0] == pytest.approx(-0.25 * shift)


def test_r5_shift_is_taken_at_each_input():
    points = r5_points(0.0)
    points = [(n, c, f, v, d - (0.98 * 2 * STEP if f and v > 0.75 else 0)) for n, c, f, v, d in points]
    _, _, shifts, _, _ = views.r5_errors(points, STEP)
    assert [value for _, value in sorted(shifts)] == pytest.approx([0.0, 2.0])


def test_r5_errors_missing_far_frame():
    points = [point for point in r5_points(1.0) if not point[2]]
    with pytest.raises(MeasurementError, match="after a far code"):
        views.r5_errors(points, STEP)


# step sweep

def step_record(tmp_path, codes_and_modes, vins):
    cycles = len(codes_and_modes) * 12 + 14
    time = timeline(cycles)
    dout, eoc, win = [0] * cycles, [0] * cycles, [0] * cycles
    for frame, (code, windowed) in enumerate(codes_and_modes, start=1):
        for cycle in range(frame * 12, min(cycles, (frame + 1) * 12)):
            dout[cycle], win[cycle] = code, windowed
        eoc[frame * 12] = 1
    vectors = pins(time, len(codes_and_modes) + 1, dout, eoc, win, [0] * cycles)
    vdiff = np.zeros_like(time)
    for frame, vin in enumerate(vins):
        vdiff[time >= EDGE + frame * 12 * PERIOD - 9 * PERIOD] = vin
    vectors["vdiff"] = vdiff
    write(tmp_path / "step.txt", time, [vectors[name] for name in views.STEP_NAMES])


def test_step_main_scores_and_writes_json(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, STEP_CYCLE=1, STEP_TO=900, CORNER="tt")
    vins = [(100 - 511.5) * STEP] * 3 + [(900 - 511.5) * STEP]
    step_record(tmp_path, [(100, 0), (101, 1), (100, 0), (131, 1)], vins)
    assert views.main(["step", "step.txt", "--modes", "FWFW"]) == 0
    assert "code_error_lsb = 1" in capsys.readouterr().out
    record = json.loads((tmp_path / "step.json").read_text())
    assert record["codes"] == [100, 101, 100, 131] and record["ideal"] == [100, 100, 100, 131]
    assert (record["start"], record["end"], record["cycle"]) == (100, 900, 1)
    assert views.main(["step", "step.txt", "--modes", "FFFW"]) == 1


@pytest.mark.parametrize("worst_cycle", [0, 1])
def test_sweep_finds_the_worst_run_in_either_order(tmp_path, capsys, worst_cycle):
    for cycle in (0, 1):
        folder = tmp_path / f"run{cycle}"
        folder.mkdir()
        errors = [0, 0, 4, 0] if cycle == worst_cycle else [1, 0, 0, 0]
        record = {"corner": "ff_hot", "cycle": cycle, "start": 900, "end": 100,
                  "codes": [900, 900, 900, 868], "ideal": [900, 900, 900, 868], "errors": errors}
        (folder / "step.json").write_text(json.dumps(record))
    assert views.main(["sweep", str(tmp_path / "run*")]) == 1
    out = capsys.readouterr().out
    assert "code_error_lsb = 4" in out and "runs = 2" in out


def test_sweep_table_worst_and_missing_run(tmp_path, capsys):
    for cycle, errors in ((0, [0, 0, 3, 0]), (1, [0, 1, 0, 0])):
        folder = tmp_path / f"run{cycle}"
        folder.mkdir()
        record = {"corner": "tt", "cycle": cycle, "start": 100, "end": 900,
                  "codes": [100, 100, 100, 131], "ideal": [100, 100, 100, 131], "errors": errors}
        (folder / "step.json").write_text(json.dumps(record))
    assert views.main(["sweep", str(tmp_path / "run*")]) == 1
    assert "code_error_lsb = 3" in capsys.readouterr().out
    assert views.main(["sweep", str(tmp_path / "run1")]) == 0
    (tmp_path / "run2").mkdir()
    assert views.main(["sweep", str(tmp_path / "run*")]) == 1
    assert "no step.json" in capsys.readouterr().err
    (tmp_path / "run2" / "step.json").write_text("{garbled")
    assert views.main(["sweep", str(tmp_path / "run2")]) == 1
