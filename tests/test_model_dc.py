import numpy as np
import pytest

from ashkip_meas import model_dc
from ashkip_meas.wrdata import MeasurementError
from test_meas import STEP, VDD, converter_record, square

DC_RESULTS = [(5, 0), (5, 1), (301, 0), (301, 1), (722, 0), (722, 1), (1018, 0), (1018, 1), (150, 0), (860, 0)]


def dc_record(full_frame=9):
    vins = [(dout - 511.5) * STEP for dout, _ in DC_RESULTS]
    time, vectors = converter_record(DC_RESULTS, vins + [vins[-1]])
    # FULL rises in the middle of the frame before the one that samples it
    vectors["full"] = square(time, [((12 * full_frame - 6), time[-1] + 1)])
    return time, vectors


# deck

def test_deck_inlines_includes_and_saves_full(tmp_path):
    (tmp_path / "sub.spice").write_text("* sub\nr1 a b {x}\n.model m d_cosim sim_args=[\"$ROOT/image\"]\n")
    (tmp_path / "deck.sp").write_text("title line\n.include sub.spice\n.control\nsave v(a)\n"
                                      "wrdata dc.txt v(a)\n.endc\n.end\n")
    text = model_dc.transistor_deck(tmp_path / "deck.sp", "h.spice", "n.spice", "k.spice", root="/proj")
    lines = text.splitlines()
    assert lines[0] == "title line (model_dc)"
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include k.spice"]
    assert "r1 a b {x}" in lines
    assert '.model m d_cosim sim_args=["/proj/image"]' in lines
    assert "save v(a) v(full) " + " ".join(model_dc.PLATE_NODES) in lines
    assert "wrdata dc.txt v(a) v(full)" in lines
    assert f"wrdata {model_dc.PLATES_FILE} " + " ".join(model_dc.PLATE_NODES) in lines
    assert not any(line.startswith(".include sub") for line in lines)


def test_deck_saves_a_node_once(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.control\nsave v(a) v(xdut.cmp_clk)\nwrdata dc.txt v(a)\n.endc\n.end\n")
    text = model_dc.transistor_deck(tmp_path / "deck.sp", "h", "n", "k")
    save = next(line for line in text.splitlines() if line.startswith("save "))
    assert save.split().count("v(xdut.cmp_clk)") == 1
    assert "v(xdut.xcore.topn)" in save.split()


def test_deck_without_its_save_line_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.control\nwrdata dc.txt v(a)\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="one save line"):
        model_dc.transistor_deck(tmp_path / "deck.sp", "h", "n", "k")


def test_project_dc_deck_names_the_image_from_the_run_folder():
    # the run folder lies inside the project, so the image's path holds no capitals to lose
    folder = model_dc.ROOT / "build" / "Run" / "tt"
    text = model_dc.transistor_deck(model_dc.DC_DECK, "h", "n", "k",
                                    root=model_dc.os.path.relpath(model_dc.ROOT, folder))
    assert 'sim_args=["../../../build/ctrl/ashkip_ctrl_cosim"]' in text


def test_project_dc_deck_converts():
    text = model_dc.transistor_deck(model_dc.DC_DECK, "h", "n", "k")
    assert "$ROOT" not in text
    assert text.count(" v(full)") == 2
    assert text.count(f"wrdata {model_dc.PLATES_FILE} ") == 1


# frames of the transistor run

def test_frames_read_input_full_and_result():
    time, vectors = dc_record()
    frames = model_dc.transistor_frames(time, vectors, VDD, period=1.0)
    assert [(dout, win) for _, _, dout, win in frames] == DC_RESULTS
    assert [full for _, full, _, _ in frames] == [0] * 9 + [1]
    assert frames[2][0] == pytest.approx((301 - 511.5) * STEP)


def test_frames_with_wrong_modes_fail():
    time, vectors = dc_record()
    vectors["win"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="conversion modes"):
        model_dc.transistor_frames(time, vectors, VDD, period=1.0)


# comparison

@pytest.mark.parametrize("first, second", [((300, 302), (722, 723)), ((722, 723), (300, 302))])
def test_match_is_worst_difference_in_either_order(first, second):
    transistors = [(first[0], 0), (second[0], 1)]
    model = [(first[1], 0), (second[1], 1)]
    assert model_dc.match(transistors, model) == 2


def test_match_refuses_other_mode_or_count():
    with pytest.raises(MeasurementError, match="mode"):
        model_dc.match([(300, 0)], [(300, 1)])
    with pytest.raises(MeasurementError, match="results"):
        model_dc.match([(300, 0), (301, 1)], [(300, 0)])


def test_results_file_read_and_refused(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("5 0\n5 1\n")
    assert model_dc.read_results(path, 2) == [(5, 0), (5, 1)]
    with pytest.raises(MeasurementError, match="expected 3"):
        model_dc.read_results(path, 3)
    path.write_text("5 0\nfive 1\n")
    with pytest.raises(MeasurementError, match="a code and a mode"):
        model_dc.read_results(path, 2)
    with pytest.raises(MeasurementError, match="no such file"):
        model_dc.read_results(tmp_path / "missing.txt", 2)


# trials: the model's top plates and noise against the transistors' top plates

def plate_record(tops, frame_trials, period=1.0, vdd=VDD):
    """Comparator clock pulses after each sampling instant, and TOPN - TOPP stepping to each trial's value
    half a period ahead of its pulse; a pulse at power-up comes before the first sample."""
    time = np.arange(0, 12 * period * len(frame_trials) + 2, period / 100)
    samples = [12 * period * frame + 1.5 * period for frame in range(len(frame_trials))]
    pulses = [(0.1 * period, 0.2 * period)]
    topn = np.zeros_like(time)
    values = iter(tops)
    for sample, count in zip(samples, frame_trials):
        for trial in range(count):
            rise = sample + (trial + 1) * period
            pulses.append((rise, rise + 0.5 * period))
            topn[time >= rise - 0.5 * period] = next(values)
    return time, {"cmp_clk": square(time, pulses, vdd), "topn": topn, "topp": np.zeros_like(time)}, samples


def test_transistor_trials_by_frame():
    time, vectors, samples = plate_record([0.5, -0.25, 0.125, 0.01, -0.02], [3, 2])
    frames = model_dc.transistor_trials(time, vectors, VDD, samples, before=0.02)
    assert [len(frame) for frame in frames] == [3, 2]
    assert frames[0] == pytest.approx([0.5, -0.25, 0.125])
    assert frames[1] == pytest.approx([0.01, -0.02])


def test_transistor_trials_without_a_clock_fail():
    time, vectors, samples = plate_record([0.5], [1])
    vectors["cmp_clk"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="never rises"):
        model_dc.transistor_trials(time, vectors, VDD, samples)


def test_model_trace_read_by_frame(tmp_path):
    path = tmp_path / "trials.txt"
    path.write_text("sample 100.0 -1.2\ntrial 900.0 -1.1 0.0002 1.1 0\ntrial 1700.0 0.3 -0.0001 -1.4 1\n"
                    "sample 9700.0 0.5\ntrial 10500.0 0.2 0.0 0.0 1\n")
    frames = model_dc.read_trials(path)
    assert frames == [[(-1.1, 0.0002, 1.1), (0.3, -0.0001, -1.4)], [(0.2, 0.0, 0.0)]]


@pytest.mark.parametrize("text, message", [("trial 900.0 -1.1 0.0002 1.1 0\nsample 1000.0 0.1\n", "before the first"),
                                           ("sample 100.0 -1.2\ntrial 900.0 x 0.0002 1.1 0\n", "not a sample"),
                                           ("sample 100.0 -1.2\ntrial 900.0 -1.1 0.0002 0\n", "not a sample"),
                                           ("sample 100.0 -1.2\ntrial 900.0 -1.1 0.0002 1.1 2\n", "not a sample"),
                                           ("", "no sample")])
def test_garbled_model_trace_fails(tmp_path, text, message):
    path = tmp_path / "trials.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model_dc.read_trials(path)


def test_missing_model_trace_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model_dc.read_trials(tmp_path / "absent.txt")


def test_trials_paired_frame_by_frame():
    transistor = [[0.5, -0.25], [0.01]]
    model = [[(0.5001, 1e-4, 0.0), (-0.2502, -1e-4, 0.75)], [(0.0105, 0.0, 0.0)]]
    paired = model_dc.compare_trials(transistor, model, count=2)
    assert list(paired["plates"]) == [0.5, -0.25, 0.01]
    assert list(paired["top"]) == [0.5001, -0.2502, 0.0105]
    assert list(paired["noise"]) == [1e-4, -1e-4, 0.0]
    assert list(paired["step"]) == [0.0, 0.75, 0.0]
    assert list(paired["frame"]) == [0, 0, 1]
    assert list(paired["place"]) == [0, 1, 0]


def test_trials_with_other_counts_fail():
    with pytest.raises(MeasurementError, match="frame 1"):
        model_dc.compare_trials([[0.5], [0.1, 0.2]], [[(0.5, 0.0, 0.0)], [(0.1, 0.0, 0.0)]], count=2)
    with pytest.raises(MeasurementError, match="needed"):
        model_dc.compare_trials([[0.5]], [[(0.5, 0.0, 0.0)]], count=2)


def synthetic_trials(excess=0.0, noise_scale=1.0, offsets=(0.3e-3, -0.5e-3, 0.0), seed=5, per_frame=10):
    """Three frames of trials: the model's top plates off by a constant in each frame and by excess
    times its step, with a noise draw of 0.2 mV rms."""
    rng = np.random.default_rng(seed)
    rows = {name: [] for name in ["top", "noise", "step", "plates", "frame", "place"]}
    for frame, offset in enumerate(offsets):
        plates = rng.uniform(-0.7, 0.7, per_frame)
        steps = rng.uniform(-0.75, 0.75, per_frame)
        for place in range(per_frame):
            step = steps[place] if place > 0 else -plates[place]
            rows["plates"].append(plates[place])
            rows["step"].append(step)
            # the first trial follows the sampling, so a 5 mV error there must not enter the fit
            rows["top"].append(plates[place] + offset + excess * step + (5e-3 if place == 0 else 0.0))
            rows["noise"].append(noise_scale * rng.normal(0, 0.2e-3))
            rows["frame"].append(frame)
            rows["place"].append(place)
    return {name: np.array(values) for name, values in rows.items()}


@pytest.mark.parametrize("excess", [1e-3, -1e-3, 0.0])
def test_residue_excess_of_known_settling(excess):
    trials = synthetic_trials(excess=excess)
    difference = trials["top"] - trials["plates"]
    fitted = model_dc.residue_excess(difference, trials["step"], trials["frame"], trials["place"])
    assert fitted == pytest.approx(excess, abs=1e-9)


def test_residue_excess_skips_trials_without_a_step():
    trials = synthetic_trials(excess=1e-3)
    trials["step"][5] = 0.0
    trials["top"][5] += 1e-3
    difference = trials["top"] - trials["plates"]
    assert model_dc.residue_excess(difference, trials["step"], trials["frame"],
                                   trials["place"]) == pytest.approx(1e-3, abs=1e-9)


def test_residue_excess_with_too_few_trials_fails():
    trials = synthetic_trials(per_frame=2)
    difference = trials["top"] - trials["plates"]
    with pytest.raises(MeasurementError, match="too few"):
        model_dc.residue_excess(difference, trials["step"], trials["frame"], trials["place"])


def test_trial_figures_of_known_differences():
    trials = synthetic_trials(excess=0.0, offsets=(0.0, 0.0, 0.0))
    trials["top"] = trials["plates"].copy()
    trials["top"][:4] += np.array([0.4e-3, -0.2e-3, 0.0, 0.0])
    trials["noise"] = np.zeros(30)
    trials["noise"][2:4] = [0.3e-3, -0.3e-3]
    figures = model_dc.trial_figures(trials, 0.25e-3)
    assert figures["trials"] == 30
    assert figures["worst_v"] == pytest.approx(0.4e-3)
    assert figures["mean_v"] == pytest.approx(0.2e-3 / 30)
    # rms of 0.4, 0.2, 0.3 and 0.3 mV over 30 trials
    assert figures["ratio"] == pytest.approx(np.sqrt((0.16 + 0.04 + 0.09 + 0.09) / 30) / 0.25)


@pytest.mark.parametrize("first, second", [(0.4e-3, -0.7e-3), (-0.7e-3, 0.4e-3)])
def test_trial_worst_in_either_order(first, second):
    trials = synthetic_trials(offsets=(0.0, 0.0, 0.0))
    trials["top"] = trials["plates"].copy()
    trials["top"][3] += first
    trials["top"][17] += second
    assert model_dc.trial_figures(trials, 1e-3)["worst_v"] == pytest.approx(0.7e-3)


def test_twice_the_noise_doubles_the_ratio():
    clean = synthetic_trials()
    clean["top"] = clean["plates"].copy()
    loud = dict(clean, noise=2 * clean["noise"])
    single = model_dc.trial_figures(clean, 0.2e-3)["ratio"]
    assert single == pytest.approx(1.0, abs=0.3)
    assert model_dc.trial_figures(loud, 0.2e-3)["ratio"] == pytest.approx(2 * single)


@pytest.mark.parametrize("estimate", [0.0, -1e-4, float("nan")])
def test_trial_figures_refuse_a_bad_estimate(estimate):
    with pytest.raises(MeasurementError, match="estimate"):
        model_dc.trial_figures(synthetic_trials(), estimate)


def test_trial_figures_refuse_empty_or_unequal_lists():
    empty = {name: np.array([]) for name in ["top", "noise", "step", "plates", "frame", "place"]}
    with pytest.raises(MeasurementError, match="no trials"):
        model_dc.trial_figures(empty, 1e-4)
    trials = synthetic_trials()
    trials["noise"] = trials["noise"][:-1]
    with pytest.raises(MeasurementError, match="unequal"):
        model_dc.trial_figures(trials, 1e-4)
