import math

import pytest

from ashkip_meas import model

BINARY = [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
LSB = 1.5 / 512


def blocks(gain_p=0.98, gain_n=0.98, weights_p=BINARY, weights_n=BINARY, capacitance=17.7e-12):
    """Block figures as the decks print them: TOPP - TOPN for one volt on each bottom plate."""
    figures = {}
    for plate, weight in zip(model.PLATES, weights_p):
        figures[f"gain_bp{plate}"] = gain_p * weight / sum(weights_p)
    for plate, weight in zip(model.PLATES, weights_n):
        figures[f"gain_bn{plate}"] = -gain_n * weight / sum(weights_n)
    figures.update({
        "top_capacitance_f": capacitance,
        "tracking_time_constant_s": 4e-8,
        "settling_residue": 1.1e-4,
        "offset_v": 6e-7,
        "noise_mv_rms": 0.25,
        "decision_ns": 7.5,
    })
    return figures


def derive(figures, temperature_c=27.0):
    return model.derive_parameters(figures, temperature_c, 1.5)


def test_n_half_reads_negative_and_gets_positive_weights():
    parameters = derive(blocks())
    for plate, weight in zip(model.PLATES, BINARY):
        assert parameters[f"weight_n{plate}"] == pytest.approx(weight)
        assert parameters[f"weight_p{plate}"] == pytest.approx(weight)


def test_n_half_with_the_p_sign_fails():
    figures = blocks()
    for plate in model.PLATES:
        figures[f"gain_bn{plate}"] = -figures[f"gain_bn{plate}"]
    with pytest.raises(model.BenchError, match="does not reach"):
        derive(figures)


def test_weights_sum_to_512_and_keep_their_ratios():
    # C8 one unit heavy on P and C0 half a unit light on N
    heavy = [257] + BINARY[1:]
    light = BINARY[:8] + [0.5, 1]
    parameters = derive(blocks(gain_p=0.5, gain_n=0.9, weights_p=heavy, weights_n=light))
    total_p = sum(parameters[f"weight_p{plate}"] for plate in model.PLATES)
    total_n = sum(parameters[f"weight_n{plate}"] for plate in model.PLATES)
    assert total_p == pytest.approx(512) and total_n == pytest.approx(512)
    assert parameters["weight_p8"] == pytest.approx(512 * 257 / 513)
    assert parameters["weight_n0"] == pytest.approx(512 * 0.5 / 511.5)
    assert parameters["weight_p8"] / parameters["weight_p7"] == pytest.approx(257 / 128)


@pytest.mark.parametrize("gain_p, gain_n", [(0.99, 0.95), (0.95, 0.99)])
def test_attenuation_is_the_mean_of_both_halves(gain_p, gain_n):
    assert derive(blocks(gain_p=gain_p, gain_n=gain_n))["attenuation"] == pytest.approx(0.97)


def test_ktc_noise_of_both_halves_at_the_input():
    # 17.7 pF at 27 C gives 15.3 uV on one plate, 21.6 uV across both, 22.1 uV at the input
    parameters = derive(blocks(capacitance=17.7e-12))
    one_plate = math.sqrt(model.BOLTZMANN * 300.15 / 17.7e-12)
    assert one_plate == pytest.approx(15.3e-6, rel=0.01)
    assert parameters["ktc_noise_v_rms"] == pytest.approx(math.sqrt(2) * one_plate / 0.98, rel=1e-9)
    assert parameters["ktc_noise_v_rms"] == pytest.approx(22.07e-6, rel=0.01)


def test_ktc_noise_follows_temperature_and_capacitance():
    cold = derive(blocks(), temperature_c=-40.0)["ktc_noise_v_rms"]
    hot = derive(blocks(capacitance=4 * 17.7e-12), temperature_c=125.0)["ktc_noise_v_rms"]
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15) / 2, rel=1e-9)


def test_units_of_the_comparator_figures():
    parameters = derive(blocks())
    assert parameters["comparator_noise_v_rms"] == pytest.approx(0.25e-3)
    assert parameters["comparator_decision_time_s"] == pytest.approx(7.5e-9)
    assert parameters["comparator_offset_v"] == pytest.approx(6e-7)
    assert parameters["settling_residue"] == pytest.approx(1.1e-4)
    assert parameters["reference_v"] == 1.5


@pytest.mark.parametrize("name", ["gain_bn3", "top_capacitance_f", "noise_mv_rms"])
def test_missing_block_figure_fails(name):
    figures = blocks()
    del figures[name]
    with pytest.raises(KeyError):
        derive(figures)


def test_no_top_capacitance_fails():
    with pytest.raises(model.BenchError, match="top-plate capacitance"):
        derive(blocks(capacitance=0.0))


# header of the parameter file

def corner(monkeypatch, name, temperature):
    for key, value in {"CORNER": name, "TEMP": temperature, "PROCESS": "ss", "RES": "high", "CAP": "high",
                       "VDD": "1.62"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)


def test_header_names_the_moved_temperature(monkeypatch, tmp_path):
    corner(monkeypatch, "ss_cold", "125")
    model.write_parameters(tmp_path / "p.params", {"reference_v": 1.5})
    header = (tmp_path / "p.params").read_text().splitlines()[0]
    assert "1.62 V and 125 C" in header
    assert "ss_cold with its -40 C moved to 125 C" in header


def test_header_of_a_corner_at_its_own_temperature(monkeypatch, tmp_path):
    corner(monkeypatch, "ss_cold", "-40")
    model.write_parameters(tmp_path / "p.params", {"reference_v": 1.5})
    text = (tmp_path / "p.params").read_text()
    assert text.splitlines()[0].endswith("1.62 V and -40 C, corner ss_cold")
    assert "moved" not in text
    assert text.splitlines()[-1] == "reference_v = 1.5"


def test_header_without_the_corner_fails(monkeypatch, tmp_path):
    corner(monkeypatch, "ss_cold", "-40")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(model.BenchError, match="SIGNOFF_TEMP"):
        model.write_parameters(tmp_path / "p.params", {"reference_v": 1.5})
