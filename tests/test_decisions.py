import numpy as np
import pytest

from ashkip_meas import decisions, latch
from ashkip_meas.wrdata import MeasurementError
from test_meas import VDD, square, write

PERIOD = 1.0
STEP = 1.5 / 512


def record(differences, outcomes, frames=2):
    """Frames of 12 periods, one evaluation in the low half of cycles 2 to 11 each."""
    time = np.arange(0, 12 * frames + 2, 0.01) * PERIOD
    trk = square(time, [(12 * frame * PERIOD, (12 * frame + 1.5) * PERIOD) for frame in range(frames + 1)])
    pulses = [(12 * frame + cycle + 0.5, 12 * frame + cycle + 1.0) for frame in range(frames) for cycle in range(2, 12)]
    cmp_clk = square(time, pulses)
    topdiff = np.zeros_like(time)
    cmp = np.zeros_like(time)
    for (rise, fall), difference, outcome in zip(pulses, differences, outcomes):
        topdiff[(time >= rise - 0.4) & (time < fall)] = difference
        cmp[(time >= rise + 0.1) & (time < fall + 0.5)] = VDD * outcome
    return time, {"topdiff": topdiff, "cmp": cmp, "cmp_clk": cmp_clk, "trk": trk}


def test_right_decisions_pass():
    differences = [0.5 * STEP * (-1) ** number for number in range(20)]
    outcomes = [int(value >= 0) for value in differences]
    time, vectors = record(differences, outcomes)
    rows = decisions.decisions(time, vectors, VDD, period=PERIOD)
    assert len(rows) == 20
    assert [row[2] for row in rows] == pytest.approx(differences)
    assert decisions.wrong(rows) == []


@pytest.mark.parametrize("miss", [3, 17])
def test_one_wrong_decision_is_named(miss):
    differences = [0.5 * STEP * (-1) ** number for number in range(20)]
    outcomes = [int(value >= 0) for value in differences]
    outcomes[miss] = 1 - outcomes[miss]
    time, vectors = record(differences, outcomes)
    misses = decisions.wrong(decisions.decisions(time, vectors, VDD, period=PERIOD))
    assert [(row[0], row[1]) for row in misses] == [divmod(miss, 10)]


def test_record_without_evaluations_fails():
    time, vectors = record([0.0] * 20, [0] * 20)
    vectors["cmp_clk"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="no evaluation"):
        decisions.decisions(time, vectors, VDD, period=PERIOD)


def test_main_counts_and_refuses_missing_data(tmp_path, monkeypatch, capsys):
    differences = [0.5 * STEP * (-1) ** number for number in range(20)]
    outcomes = [int(value >= 0) for value in differences]
    outcomes[5] = 1 - outcomes[5]
    time, vectors = record(differences, outcomes)
    write(tmp_path / "decisions.txt", [time] + [vectors[name] for name in decisions.NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREFP", "1.5")
    monkeypatch.setenv("SIGNOFF_VREFN", "0")
    monkeypatch.setattr(decisions.stimulus, "PERIOD", PERIOD)
    assert decisions.main(["decisions.txt"]) == 0
    out = capsys.readouterr().out
    assert "wrong_decisions = 1" in out
    assert "evaluations = 20" in out
    assert decisions.main(["missing.txt"]) == 1


def latch_record(splits, frames=2):
    """Latch nodes precharged to VDD outside each evaluation and split by the given amounts inside it."""
    time, vectors = record([0.0] * len(splits), [0] * len(splits), frames)
    latp = np.full_like(time, VDD)
    latn = np.full_like(time, VDD)
    pulses = [(12 * frame + cycle + 0.5, 12 * frame + cycle + 1.0) for frame in range(frames) for cycle in range(2, 12)]
    for (rise, fall), split in zip(pulses, splits):
        inside = (time >= rise + 0.05) & (time < fall)
        latp[inside] = 0.5 * (VDD + split)
        latn[inside] = 0.5 * (VDD - split)
    vectors.update(latp=latp, latn=latn)
    return time, vectors


@pytest.mark.parametrize("stuck", [3, 17])
def test_latch_split_finds_the_unresolved_decision(stuck, monkeypatch):
    monkeypatch.setattr(decisions, "LATCH_BEFORE", 0.02)
    splits = [VDD * (-1) ** number for number in range(20)]
    splits[stuck] = 0.01
    time, vectors = latch_record(splits)
    rows = decisions.latch_splits(time, vectors, VDD, period=PERIOD)
    assert len(rows) == 20
    assert [row[3] for row in rows] == pytest.approx([abs(split) for split in splits])
    assert [(row[0], row[1]) for row in decisions.unresolved(rows, 0.5 * VDD)] == [divmod(stuck, 10)]


def test_latch_split_is_read_before_the_precharge(monkeypatch):
    monkeypatch.setattr(decisions, "LATCH_BEFORE", 0.02)
    time, vectors = latch_record([VDD] * 20)
    rows = decisions.latch_splits(time, vectors, VDD, period=PERIOD)
    for frame, number, at, split in rows:
        assert (at - 0.5) % 1.0 == pytest.approx(0.48, abs=0.01)
    assert decisions.unresolved(rows, 0.5 * VDD) == []


def test_latch_limit_splits_near_half_vdd():
    rows = [(0, 0, 1.0, 0.45 * VDD), (0, 1, 2.0, 0.55 * VDD)]
    assert decisions.unresolved(rows, decisions.LATCH_FRACTION * VDD) == rows[:1]
    with pytest.raises(MeasurementError, match="not positive"):
        decisions.unresolved(rows, 0.0)


def test_latch_reading_inside_a_short_evaluation_fails(monkeypatch):
    monkeypatch.setattr(decisions, "LATCH_BEFORE", 0.6)
    time, vectors = latch_record([VDD] * 20)
    with pytest.raises(MeasurementError, match="too short"):
        decisions.latch_splits(time, vectors, VDD, period=PERIOD)


def test_latch_main_counts_and_refuses_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decisions, "LATCH_BEFORE", 0.02)
    splits = [VDD] * 20
    splits[4] = splits[11] = 0.05
    time, vectors = latch_record(splits)
    write(tmp_path / "latch.txt", [time] + [vectors[name] for name in decisions.LATCH_NAMES])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(latch.stimulus, "PERIOD", PERIOD)
    assert latch.main(["latch.txt"]) == 0
    out = capsys.readouterr().out
    assert "unresolved_decisions = 2" in out
    assert "latch_evaluations = 20" in out
    assert "latch_split_min_v = 0.0500" in out
    assert latch.main(["missing.txt"]) == 1
    (tmp_path / "short.txt").write_text("0 0 0 0\n")
    assert latch.main(["short.txt"]) == 1
