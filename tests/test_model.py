import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ashkip_meas import spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
IDEAL = CASES / "model_ideal.params"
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


def records(image, folder, params, count=2, sine=2048, cycles=19, per_code=4, slow=1042, slow_cycles=1):
    result = run(image, folder, f"+params={params}", f"+records={count}", f"+sine_conversions={sine}",
                 f"+sine_cycles={cycles}", f"+ramp_per_code={per_code}", f"+slow_conversions={slow}",
                 f"+slow_cycles={slow_cycles}")
    assert result.returncode == 0 and "records complete" in result.stdout, result.stdout + result.stderr
    return result


def test_ideal_model_converts_exactly(image, tmp_path):
    records(image, tmp_path, IDEAL)
    codes, windowed = spectrum.read_codes(tmp_path / "sine_codes.txt", 2048)
    assert windowed.sum() == 1024
    figures = spectrum.sine_figures(codes, 19)
    assert figures["sndr_db"] == pytest.approx(61.46, abs=0.3)
    ramp, _ = spectrum.read_codes(tmp_path / "ramp_codes.txt", 1028 * 4)
    linearity = spectrum.histogram_linearity(ramp)
    assert linearity["dnl_lsb"] < 1e-9 and linearity["missing_codes"] == 0

    # the ramp runs 2 LSB past both ends, so each end code takes 3 LSB of it
    counts = np.bincount(ramp, minlength=1024)
    assert counts[0] == counts[1023] == 12
    assert ramp.mean() == pytest.approx(511.5)


def test_quiet_records_of_the_ideal_model(image, tmp_path):
    records(image, tmp_path, IDEAL, count=5)
    low = spectrum.read_record(tmp_path / "sine_codes.txt", 2048)
    high = spectrum.read_record(tmp_path / "quiet_sine_codes.txt", 2048)
    figures = spectrum.quiet_figures(low, high, 19)

    # narrow windows at the sine's peaks only, none clipped, so every code is the QUIET-low one
    assert 0 < figures["narrow"] < figures["windowed"] / 4
    assert figures["narrow_ovr"] == 0
    assert np.array_equal(low["code"], high["code"])
    peaks = np.abs(high["code"][high["narrow"] == 1] - 511.5)
    assert peaks.min() > 0.9 * 511.5 * 10 ** (-0.5 / 20)

    # the slow sine goes narrow in every windowed conversion, 7 decisions a conversion against 8
    slow = spectrum.quiet_figures(spectrum.read_record(tmp_path / "slow_codes.txt", 1042),
                                  spectrum.read_record(tmp_path / "slow_quiet_codes.txt", 1042), 1)
    assert slow["narrow"] == slow["windowed"] == 521
    assert slow["decisions_low"] == 8.0 and slow["decisions_high"] == 7.0
    assert slow["sndr_change_db"] == 0.0


def test_positive_offset_moves_ramp_codes_down(image, tmp_path):
    # A comparator that needs +2 LSB more at its input moves every transition up by 2 LSB, so
    # code 0 takes 2 LSB more of the ramp, code 1023 2 LSB less, and the mean code falls by 2.
    records(image, tmp_path, CASES / "model_offset_2lsb.params")
    ramp, _ = spectrum.read_codes(tmp_path / "ramp_codes.txt", 1028 * 4)
    counts = np.bincount(ramp, minlength=1024)
    assert counts[0] == 12 + 2 * 4
    assert counts[1023] == 12 - 2 * 4
    assert ramp.mean() == pytest.approx(511.5 - 2, abs=0.02)


def predicted_sndr_db(noise_lsb):
    # quantisation of the input plus independent noise
    amplitude = 512 * 10 ** (-0.5 / 20)
    return 10 * math.log10(amplitude**2 / 2 / (1 / 12 + noise_lsb**2))


def sndr_tolerance_db(count):
    # three standard deviations of a noise power summed over count/2 bins
    return 3 * 10 / math.log(10) / math.sqrt(count / 2)


@pytest.mark.parametrize("case, noise_lsb", [("model_ktc_noise.params", 2.0),
                                             ("model_comparator_noise.params", 0.25)])
def test_known_noise_gives_predicted_sndr(image, tmp_path, case, noise_lsb):
    # Comparator noise well below 1 LSB acts at one decision of a conversion, so it adds to the
    # input like sampled noise. Twice the noise would read 3.6 dB (comparator) or 6 dB lower.
    records(image, tmp_path, CASES / case, count=1, sine=4096, cycles=41)
    codes, _ = spectrum.read_codes(tmp_path / "sine_codes.txt", 4096)
    sndr = spectrum.sine_figures(codes, 41)["sndr_db"]
    assert sndr == pytest.approx(predicted_sndr_db(noise_lsb), abs=sndr_tolerance_db(4096))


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
