"""Datasheet plots from the run folders of a sign-off run.

usage: python3 scripts/datasheet_plots.py SPEC_FOLDER OUTPUT_FOLDER

SPEC_FOLDER is the spec/ folder that `signoff run` or `signoff sim` leaves, with the model runs
in model/ss_cold and the transistor runs in dc/tt and conv/tt.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ashkip_meas import conversion, expected, model, spectrum  # noqa: E402
from ashkip_meas.wrdata import load  # noqa: E402

VDD_TT = 1.8
STEP = 1.5 / 512


def spectrum_plot(folder, output):
    codes, _ = spectrum.read_codes(folder / "sine_codes.txt", model.SINE_CONVERSIONS)
    figures = spectrum.sine_figures(codes, model.SINE_CYCLES)
    samples = codes - codes.mean()
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:len(samples) // 2] *= 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[model.SINE_CYCLES])
    rate = 1.248e6 / 12
    frequency = np.arange(len(power)) * rate / len(samples)

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, rate / 2e3)
    axes.set_title(f"model at ss_cold, 8192 conversions: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def linearity_plot(folder, output):
    codes, _ = spectrum.read_codes(folder / "ramp_codes.txt", (1024 + 4) * model.RAMP_PER_CODE)
    linearity = spectrum.histogram_linearity(codes)
    code = np.arange(1, 1023)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    upper.plot(code, linearity["dnl"], linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model ramp at ss_cold, {model.RAMP_PER_CODE} conversions a code", fontsize=9)
    lower.plot(code, linearity["inl"], linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def codes_plot(spec, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for bench, conversions, marker in (("dc", 10, "o"), ("conv", 13, "s")):
        time, vectors = load(spec / bench / "tt" / f"{bench}.txt", conversion.NAMES)
        results = conversion.conversions(time, vectors, VDD_TT)[:conversions]
        rows = conversion.code_errors(results, time, vectors["vdiff"], STEP)
        vin = np.array([row[1] for row in rows])
        dout = np.array([row[3] for row in rows])
        windowed = np.array([row[2] for row in rows], dtype=bool)
        axes.plot(vin[~windowed] + 512, dout[~windowed], marker, fillstyle="none", label=f"{bench}, full")
        axes.plot(vin[windowed] + 512, dout[windowed], marker, label=f"{bench}, windowed")
    line = np.linspace(-2, 1026, 200)
    axes.plot(line, expected.ideal_code((line - 512) * STEP, STEP), linewidth=0.5, color="gray", label="ideal")
    axes.set_xlabel("input at the sampling instant (LSB from the bottom of the range)")
    axes.set_ylabel("DOUT")
    axes.set_title("transistors at tt, co-simulated control, extracted array", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, output = Path(argv[0]), Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    spectrum_plot(spec / "model" / "ss_cold", output / "model_spectrum.png")
    linearity_plot(spec / "model" / "ss_cold", output / "model_linearity.png")
    codes_plot(spec, output / "transistor_codes.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
