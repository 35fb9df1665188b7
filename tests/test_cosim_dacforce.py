import numpy as np
import pytest

from ashkip_meas import dacforce, stimulus
from ashkip_meas.wrdata import MeasurementError
from test_meas import STEP, VDD, square

PERIOD = stimulus.PERIOD
FLIPS = [-384.3, -255.6, 0.1, 256.4]


def decide_record(frames, threshold_lsb):
    """CMP_OUT of a comparator whose carry-code threshold sits at threshold_lsb[carry], ideal elsewhere."""
    time = np.arange(0, 12 * len(frames) + 2, 0.02) * PERIOD
    trk = square(time, [(12 * number * PERIOD, (12 * number + 1.5) * PERIOD) for number in range(len(frames))])
    vdiff = np.zeros_like(time)
    cmp_out = np.zeros_like(time)
    for number, (input_lsb, forced) in enumerate(frames):
        start = 12 * number * PERIOD
        vdiff[(time >= start) & (time < start + 12 * PERIOD)] = input_lsb * STEP
        for offset, code in enumerate(forced):
            shown = start + (3 + offset) * PERIOD
            threshold = threshold_lsb.get(code, code - 512)
            cmp_out[(time >= shown) & (time < shown + PERIOD)] = VDD * int(input_lsb >= threshold)
    return time, {"vdiff": vdiff, "topdiff": np.zeros_like(time), "trk": trk, "cmp_out": cmp_out}


def test_decide_inputs_bracket_each_threshold():
    inputs = stimulus.decide_inputs(FLIPS)
    assert inputs == pytest.approx([-384.55, -384.05, -255.85, -255.35, -0.15, 0.35, 256.15, 256.65])
    with pytest.raises(ValueError):
        stimulus.decide_inputs(FLIPS[:3])
    with pytest.raises(ValueError):
        stimulus.decide_inputs(FLIPS, margin=0)


def test_frames_on_given_inputs_alternate_decisions():
    inputs = stimulus.decide_inputs(FLIPS)
    frames = stimulus.dacforce_frames(inputs)
    assert [frame[0] for frame in frames[:-1]] == inputs
    for (input_lsb, forced), carry in zip(frames[:-1], np.repeat(stimulus.CARRIES, 2)):
        assert forced[0::2] == [carry] * 5
        others = [stimulus.expected_decision(input_lsb, code) for code in forced[1::2]]
        assert len(set(others)) == 1
    assert frames[0][1][1] == 128 - 8 and frames[1][1][1] == 128 + 8
    assert stimulus.dacforce_frames() == stimulus.dacforce_frames(
        [carry - 512 + side * 2 for carry in stimulus.CARRIES for side in (-1, 1)])


@pytest.mark.parametrize("inputs", [[0.0] * 7, [-384.0, -384.5] + [0.0] * 6, [-395.0, -384.0] + [0.0] * 6])
def test_frames_refuse_bad_inputs(inputs):
    with pytest.raises(ValueError):
        stimulus.dacforce_frames(inputs)


def test_deck_writes_fractional_inputs():
    frames = stimulus.dacforce_frames(stimulus.decide_inputs(FLIPS))
    text = stimulus.dacforce_deck(frames=frames)
    assert "vcm + (-384.550000)*(vrefp-vrefn)/1024" in text
    assert "vcm - (256.650000)*(vrefp-vrefn)/1024" in text
    assert "vcm + (-386)*(vrefp-vrefn)/1024" in stimulus.dacforce_deck()


def test_carries_decided_either_side_of_their_thresholds():
    frames = stimulus.dacforce_frames(stimulus.decide_inputs(FLIPS))
    thresholds = dict(zip(stimulus.CARRIES, FLIPS))
    time, vectors = decide_record(frames, thresholds)
    found, mismatches = dacforce.carry_decisions(time, vectors, VDD, frames, PERIOD)
    assert mismatches == []
    (below, seen_below), (above, seen_above) = found[512]
    assert below / STEP == pytest.approx(-0.15) and above / STEP == pytest.approx(0.35)
    assert seen_below == [0] * 5 and seen_above == [1] * 5
    assert dacforce.undecided(found) == []


@pytest.mark.parametrize("carry, shift", [(256, 0.4), (768, -0.4)])
def test_a_threshold_beyond_the_margin_is_undecided(carry, shift):
    frames = stimulus.dacforce_frames(stimulus.decide_inputs(FLIPS))
    thresholds = dict(zip(stimulus.CARRIES, FLIPS))
    thresholds[carry] += shift
    time, vectors = decide_record(frames, thresholds)
    found, mismatches = dacforce.carry_decisions(time, vectors, VDD, frames, PERIOD)
    assert mismatches == []
    assert dacforce.undecided(found) == [carry]


def test_inverted_carry_decisions_are_undecided():
    found = {carry: [(-1.0, [0] * 5), (1.0, [1] * 5)] for carry in stimulus.CARRIES}
    found[128] = [(-1.0, [1] * 5), (1.0, [0] * 5)]
    found[512] = [(-1.0, [0, 0, 1, 0, 0]), (1.0, [1] * 5)]
    assert dacforce.undecided(found) == [128, 512]


def test_undecided_refuses_missing_or_misordered_inputs():
    found = {carry: [(-1.0, [0] * 5), (1.0, [1] * 5)] for carry in stimulus.CARRIES}
    with pytest.raises(MeasurementError, match="rising order"):
        dacforce.undecided(found | {256: [(1.0, [0] * 5), (-1.0, [1] * 5)]})
    with pytest.raises(MeasurementError, match="1 inputs"):
        dacforce.undecided(found | {768: [(-1.0, [0] * 5)]})
    with pytest.raises(MeasurementError, match="no decision"):
        dacforce.undecided(found | {768: [(-1.0, []), (1.0, [1] * 5)]})


def test_late_cmp_out_on_the_neighbours_is_caught():
    frames = stimulus.dacforce_frames(stimulus.decide_inputs(FLIPS))
    time, vectors = decide_record(frames, dict(zip(stimulus.CARRIES, FLIPS)))
    vectors["cmp_out"] = np.roll(vectors["cmp_out"], int(1 / 0.02))
    found, mismatches = dacforce.carry_decisions(time, vectors, VDD, frames, PERIOD)
    assert len(mismatches) >= 8 * 4
    assert len(dacforce.undecided(found)) == 4


def test_thresholds_need_two_inputs_a_carry():
    points = {carry: [(-1.0, -0.1), (1.0, 0.3)] for carry in stimulus.CARRIES}
    assert dacforce.thresholds(points) == pytest.approx([-0.5] * 4)
    points[128] = points[128][:1]
    with pytest.raises(MeasurementError, match="not 2"):
        dacforce.thresholds(points)


def test_bench_deck_replaces_stimulus_and_data_names(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "dacforce.sp"
    deck.parent.mkdir()
    (tmp_path / "part.spice").write_text("rpart a b 1\n")
    deck.write_text("title line\n.include ../part.spice\n.include ../build/stim/dacforce.spice\n"
                    "shell bash $ROOT/x.sh\ntran 2n 79u 0 10n\nwrdata dacforce.txt a\nwrdata dacforce_latch.txt b\n.end\n")
    monkeypatch.setattr(dacforce, "DECK", deck)
    text = dacforce.bench_deck("vstim s 0 1\n", "dacforce_decide", "h.spice", "n.spice", "k.spice", "../..")
    lines = text.splitlines()
    assert lines[:4] == ["title line (dacforce_decide)", ".include h.spice", ".include n.spice", ".include k.spice"]
    assert "rpart a b 1" in lines and "vstim s 0 1" in lines
    assert "shell bash ../../x.sh" in lines and "tran 2n 79u 0 10n" in lines
    assert "wrdata dacforce_decide.txt a" in lines and "wrdata dacforce_decide_latch.txt b" in lines
    cut = dacforce.bench_deck("", "dacforce_decide", "h", "n", "k", "..", stop=39.5e-6).splitlines()
    assert "tran 2n 3.950000e-05 0 10n" in cut
    deck.write_text("title line\ntran 2n 79u 0 10n\nwrdata dacforce.txt a\n.end\n")
    with pytest.raises(MeasurementError, match="wrdata"):
        dacforce.bench_deck("", "dacforce_decide", "h", "n", "k", "..")
    deck.write_text("title line\nwrdata dacforce.txt a\nwrdata dacforce_latch.txt b\n.end\n")
    with pytest.raises(MeasurementError, match="tran"):
        dacforce.bench_deck("", "dacforce_decide", "h", "n", "k", "..")


def test_decide_stop_covers_the_last_tested_frame():
    frames = stimulus.dacforce_frames(stimulus.decide_inputs(FLIPS)[:4], stimulus.CARRIES[:2])
    assert len(frames) == 5 and [frame[1][0] for frame in frames[:-1]] == [128, 128, 256, 256]
    stop = dacforce.decide_stop(len(frames) - 1) / PERIOD
    last_start = 0.5 + 12 * 3
    assert last_start + 12.25 < stop < last_start + 12 + 1.5


def test_main_needs_one_source_and_the_signoff_environment(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        dacforce.main([])
    with pytest.raises(SystemExit):
        dacforce.main(["dacforce.txt", "--simulate"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("VDD", "1.8"), ("VREFP", "1.5"), ("VREFN", "0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dacforce.main(["--simulate"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert dacforce.main(["dacforce.txt"]) == 1
