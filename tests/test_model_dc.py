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
    assert "save v(a) v(full)" in lines
    assert "wrdata dc.txt v(a) v(full)" in lines
    assert not any(line.startswith(".include sub") for line in lines)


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
