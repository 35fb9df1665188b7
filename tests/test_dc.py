import os

import pytest

from ashkip_meas import dc, model_dc, shared
from ashkip_meas.wrdata import MeasurementError


# the transistor deck

def test_deck_inlines_includes_and_reads_corner_and_cells_beside_it(tmp_path):
    (tmp_path / "sub.spice").write_text("* sub\nr1 a b {x}\n.model m d_cosim sim_args=[\"$ROOT/image\"]\n")
    (tmp_path / "deck.sp").write_text("title line\n.include sub.spice\n.control\nsave v(a)\n"
                                      "wrdata dc.txt v(a)\n.endc\n.end\n")
    lines = dc.transistor_deck(tmp_path / "deck.sp", root="/proj").splitlines()
    assert lines[0] == "title line (transistors)"
    assert lines[1:4] == [".include header.spice", ".include cells.spice", f".include {dc.KIT_CELLS}"]
    assert "r1 a b {x}" in lines
    assert '.model m d_cosim sim_args=["/proj/image"]' in lines
    assert not any(line.startswith(".include sub") for line in lines)


def test_empty_deck_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        dc.transistor_deck(tmp_path / "deck.sp")


def test_project_dc_deck_keeps_root_for_the_run_folder():
    # $ROOT stays until the shared folder is known; from there the image's path holds only dots
    text = dc.transistor_deck()
    assert 'sim_args=["$ROOT/build/ctrl/ashkip_ctrl_cosim"]' in text
    folder = dc.ROOT / "build" / "signoff" / "ashkip" / "shared" / "dc-0"
    assert 'sim_args=["../../../../../build/ctrl/ashkip_ctrl_cosim"]' in text.replace(
        "$ROOT", os.path.relpath(dc.ROOT, folder))


def test_project_dc_deck_writes_what_model_dc_reads():
    lines = dc.transistor_deck().splitlines()
    plates = [line for line in lines if line.startswith(f"wrdata {model_dc.PLATES_FILE} ")]
    assert len(plates) == 1
    assert len(plates[0].split()) - 2 == len(model_dc.PLATE_NAMES)
    assert sum(line.startswith("wrdata dc.txt ") for line in lines) == 1
    assert sum(line.startswith("wrdata dc_latch.txt ") for line in lines) == 1


# one run for two benches

def run_folder(tmp_path, bench, monkeypatch):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_second_bench_reads_the_first_run(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    made = []
    first = run_folder(tmp_path, "dc", monkeypatch)
    folder, maker = shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["deck"],
                                    lambda where: made.append(where))
    assert made == [folder] and maker == str(first.resolve())
    assert (folder / "header.spice").read_text() == "* tt\n.temp 27\n"
    run_folder(tmp_path, "model_dc", monkeypatch)
    again, maker = shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["deck"],
                                   lambda where: made.append(where))
    assert again == folder and made == [folder] and maker == str(first.resolve())
    assert folder.parent == tmp_path / "shared"


def test_other_inputs_run_again(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    made = []
    run_folder(tmp_path, "dc", monkeypatch)
    first, _ = shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["deck"], made.append)
    other, _ = shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["other deck"], made.append)
    (tmp_path / "header.spice").write_text("* tt\n.temp 125\n")
    hot, _ = shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["deck"], made.append)
    assert len({first, other, hot}) == 3 and made == [first, other, hot]


def test_comment_lines_do_not_part_runs(tmp_path):
    (tmp_path / "a.spice").write_text("* ff_hot\n.temp 125\n")
    (tmp_path / "b.spice").write_text("* ff_hot temp=125\n.temp 125\n")
    assert shared.digest({"header.spice": tmp_path / "a.spice"}, []) == \
        shared.digest({"header.spice": tmp_path / "b.spice"}, [])


def test_failed_run_leaves_no_mark(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    run_folder(tmp_path, "dc", monkeypatch)

    def fails(where):
        (where / "partial.txt").write_text("half")
        raise MeasurementError("the transistor run failed")

    with pytest.raises(MeasurementError, match="failed"):
        shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["deck"], fails)
    made = []
    folder, _ = shared.run_once("dc", {"header.spice": tmp_path / "header.spice"}, ["deck"], made.append)
    assert made == [folder] and not (folder / "partial.txt").exists()


def test_missing_input_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, "dc", monkeypatch)
    with pytest.raises(MeasurementError, match="no such file"):
        shared.run_once("dc", {"header.spice": tmp_path / "absent.spice"}, ["deck"], lambda where: None)
