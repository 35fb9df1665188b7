import numpy as np
import pytest

from ashkip_meas import decisions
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
