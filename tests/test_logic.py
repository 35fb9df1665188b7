import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = "tb/tb_ashkip_ctrl.sv"
RESET_BENCH = "tb/tb_ashkip_reset.sv"
RTL = "rtl/ashkip_ctrl.sv"


def copy_project(folder):
    for name in ["rtl", "tb", "model", "tests/cases"]:
        shutil.copytree(ROOT / name, folder / name)
    (folder / "scripts").mkdir()
    for name in ["logic.sh", "synth_ctrl.sh", "json_to_spice.py"]:
        shutil.copy(ROOT / "scripts" / name, folder / "scripts" / name)
    (folder / "tests/faults").mkdir()
    shutil.copy(ROOT / "tests/faults/cmp_out_late.patch", folder / "tests/faults")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def run_logic(root, work, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["bash", str(root / "scripts/logic.sh"), *options], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE)}


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")


@pytest.mark.parametrize("options", [[], ["--behavioural"]], ids=["model", "behavioural"])
def test_bench_passes(tmp_path, options):
    result = run_logic(ROOT, tmp_path / "run", *options)
    assert result.returncode == 0, result.stderr[-4000:]
    values = figures(result.stdout)
    assert set(values) == {"failures", "compared", "unknown_outputs"}
    assert values["failures"] == 0 and values["unknown_outputs"] == 0 and values["compared"] >= 1000
    assert (tmp_path / "run/ctrl/ashkip_ctrl.v").is_file()


def test_late_cmp_out_fails(project, tmp_path):
    patch = subprocess.run(["patch", "-p1", "-i", "tests/faults/cmp_out_late.patch"], cwd=project,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result = run_logic(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr[-4000:]
    assert figures(result.stdout)["failures"] > 0

    # the alternating forced codes alone see the slip
    log = (tmp_path / "run/logic.log").read_text()
    counts = re.search(r"^forced frames with alternating decisions (\d+), "
                       r"forced bit cycles with cmp_out wrong (\d+)$", log, re.MULTILINE)
    assert counts and int(counts[1]) >= 5 and int(counts[2]) > 0


@pytest.mark.parametrize("register", ["cmp_out", "dout"])
def test_reset_test_sees_register_without_reset(project, tmp_path, register):
    rtl = project / RTL
    if register == "cmp_out":
        edit(rtl, """    always_ff @(posedge sar_clock or negedge rst_n)
        if (!rst_n)
            cmp_out <= 1'b0;
        else if (evaluate)
            cmp_out <= cmp;
""", """    always_ff @(posedge sar_clock)
        if (evaluate)
            cmp_out <= cmp;
""")
    else:
        edit(rtl, """            dout   <= 10'd0;
            win    <= 1'b0;
""", """            win    <= 1'b0;
""")
        edit(rtl, """        end else if (active && !forced) begin
            dout   <= code_next;
            win    <= windowed;
""", """        end else if (active && !forced) begin
            win    <= windowed;
""")
        edit(rtl, """    // track and hold
""", """    always_ff @(posedge frame_clock)
        if (active && !forced)
            dout <= code_next;

    // track and hold
""")
    result = run_logic(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr[-4000:]
    assert figures(result.stdout)["unknown_outputs"] > 0


# slips in the quiet logic, each of which the logic bench must see
QUIET_SLIPS = {
    "threshold_4": ("""    assign settled = distance_next <= 5'sd3 && distance_next >= -5'sd3 && !ovr;
""", """    assign settled = distance_next <= 5'sd4 && distance_next >= -5'sd4 && !ovr;
"""),
    "ovr_ignored": ("""    assign settled = distance_next <= 5'sd3 && distance_next >= -5'sd3 && !ovr;
""", """    assign settled = distance_next <= 5'sd3 && distance_next >= -5'sd3;
"""),
    "quiet_low_kept": ("""        else if (!quiet || (frame_end && active && forced))
""", """        else if (frame_end && active && forced)
"""),
    "forced_frame_kept": ("""        else if (!quiet || (frame_end && active && forced))
""", """        else if (!quiet)
"""),
    "history_ignored": ("""    assign narrow_next   = windowed_next && quiet && history && settled;
""", """    assign narrow_next   = windowed_next && quiet && settled;
"""),
    "narrow_ovr_high_only": ("""window_next[3:0] == 4'h0 && (narrow_frame || window_next[5:4] == 2'b00)""",
                             """window_next[3:0] == 4'h0 && !narrow_frame && window_next[5:4] == 2'b00"""),
    "narrow_base_offset_16": ("""(narrow_frame ? 11'd8 : 11'd32)""", """(narrow_frame ? 11'd16 : 11'd32)"""),
}


@pytest.mark.parametrize("slip", QUIET_SLIPS)
def test_quiet_slip_fails(project, tmp_path, slip):
    edit(project / RTL, *QUIET_SLIPS[slip])
    result = run_logic(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr[-4000:]
    values = figures(result.stdout)
    assert values["failures"] > 0 and values["compared"] >= 1000


def test_reset_test_needs_narrow_conversion(project, tmp_path):
    edit(project / RESET_BENCH, """        quiet = 1'b1;
""", """        quiet = 1'b0;
""")
    result = run_logic(project, tmp_path / "run")
    assert result.returncode != 0
    assert "no narrow conversion" in result.stderr


@pytest.mark.parametrize("bench, line", [
    (BENCH, '        $display("%0d passed, %0d failed", passed, failed);\n'),
    (BENCH, '        $display("compared = %0d", compared);\n'),
    (BENCH, '        $display("failures = %0d", failed);\n'),
    (RESET_BENCH, '        $display("reset test finished");\n'),
    (RESET_BENCH, '        $display("unknown_outputs = %0d", $countones(unknown_mask));\n'),
], ids=["closing_line", "compared", "failures", "reset_closing_line", "unknown_outputs"])
def test_missing_line_fails(project, tmp_path, bench, line):
    edit(project / bench, line, "")
    result = run_logic(project, tmp_path / "run")
    assert result.returncode != 0
    assert "logic:" in result.stderr


def test_missing_model_fails(project, tmp_path):
    (project / "model/ashkip_model.sv").unlink()
    result = run_logic(project, tmp_path / "run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
