import os
import re
import subprocess
from pathlib import Path

import pytest

from ashkip_meas import spectrum

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests/cases/model_ideal.params"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "tb_model.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "tb_model", "-o", str(path),
         str(ROOT / "model/tb_model.sv"), str(ROOT / "model/ashkip_model.sv"), str(ROOT / "rtl/ashkip_ctrl.sv"),
         str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def run(image, folder, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)


def edited(tmp_path, old, new):
    text = IDEAL.read_text()
    assert re.search(old, text, re.MULTILINE)
    path = tmp_path / "edited.params"
    path.write_text(re.sub(old, new, text, flags=re.MULTILINE))
    return path


def test_ideal_model_converts_exactly(image, tmp_path):
    result = run(image, tmp_path, f"+params={IDEAL}", "+sine_conversions=2048", "+sine_cycles=19",
                 "+ramp_per_code=4")
    assert result.returncode == 0 and "records complete" in result.stdout, result.stdout + result.stderr
    codes, windowed = spectrum.read_codes(tmp_path / "sine_codes.txt", 2048)
    assert windowed.sum() == 1024
    figures = spectrum.sine_figures(codes, 19)
    assert figures["sndr_db"] == pytest.approx(61.46, abs=0.3)
    ramp, _ = spectrum.read_codes(tmp_path / "ramp_codes.txt", 1028 * 4)
    linearity = spectrum.histogram_linearity(ramp)
    assert linearity["dnl_lsb"] < 1e-9 and linearity["missing_codes"] == 0


def stops(result, message):
    return result.returncode != 0 and re.search(message, result.stdout + result.stderr)


def test_missing_plusarg_stops(image, tmp_path):
    assert stops(run(image, tmp_path), "no \\+params")


def test_missing_file_stops(image, tmp_path):
    assert stops(run(image, tmp_path, f"+params={tmp_path / 'absent.params'}"), "cannot open")


def test_unparsable_line_stops(image, tmp_path):
    path = edited(tmp_path, r"^attenuation = 1$", "attenuation 1")
    assert stops(run(image, tmp_path, f"+params={path}"), "not 'name = value'")


def test_garbled_value_stops(image, tmp_path):
    path = edited(tmp_path, r"^attenuation = 1$", "attenuation = 1x")
    assert stops(run(image, tmp_path, f"+params={path}"), "no number")


def test_missing_parameter_stops(image, tmp_path):
    path = edited(tmp_path, r"^settling_residue = 0\n", "")
    assert stops(run(image, tmp_path, f"+params={path}"), "settling_residue missing")


def test_negative_noise_stops(image, tmp_path):
    path = edited(tmp_path, r"^comparator_noise_v_rms = 0$", "comparator_noise_v_rms = -1e-4")
    assert stops(run(image, tmp_path, f"+params={path}"), "comparator_noise_v_rms .* outside")


def test_negative_weight_stops(image, tmp_path):
    path = edited(tmp_path, r"^weight_n3 = 8$", "weight_n3 = -8")
    assert stops(run(image, tmp_path, f"+params={path}"), "weight_n3 .* outside")


def test_attenuation_above_one_stops(image, tmp_path):
    path = edited(tmp_path, r"^attenuation = 1$", "attenuation = 1.2")
    assert stops(run(image, tmp_path, f"+params={path}"), "attenuation .* outside")
