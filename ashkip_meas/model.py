import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ashkip_meas import spectrum

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
PLATES = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "l"]

SINE_CONVERSIONS = 8192
SINE_CYCLES = 81
RAMP_PER_CODE = 16
SLOW_CONVERSIONS = 6242
SLOW_CYCLES = 3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def kit_cells(texts):
    """The kit's standard cells that the decks name, copied from its SPICE library."""
    wanted = set()
    for text in texts:
        wanted.update(re.findall(r"sky130_fd_sc_hd__\w+", text))
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = []
    keep = False
    for line in library.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            keep = fields[1] in wanted
        if keep:
            lines.append(line)
        if fields and fields[0].lower() == ".ends":
            keep = False
    found = set(re.findall(r"^\.subckt (\S+)", "\n".join(lines), re.MULTILINE))
    if found != wanted:
        raise BenchError(f"kit cells not found: {sorted(wanted - found)}")
    return "\n".join(lines) + "\n"


def write_spiceinit(work):
    """The kit's compatibility mode, as in its own ngspice start-up file."""
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"
    target = work / ".spiceinit"
    # written once: an ngspice already started in the folder may be reading it
    if not target.exists() or target.read_text() != init.read_text():
        target.write_text(init.read_text())


def start_deck(work, name, source, includes):
    """Write one block deck at the corner and start ngspice on it; returns what finish_deck takes."""
    body = Path(source).read_text().splitlines()
    lines = [f"{name} at {os.environ.get('SIGNOFF_CORNER', '')}"]
    lines += [f".include {path}" for path in includes]
    lines += body[1:]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    log = work / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=output,
                                   stderr=subprocess.STDOUT)
    return name, log, process


def finish_deck(started, expected):
    """Wait for a deck that start_deck started and return its figures."""
    name, log, process = started
    status = process.wait()
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith(("error:", "fatal"))]
    errors = [line for line in errors if "measure limited" not in line]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {status}), see {log}: " + "; ".join(errors[:3]))

    figures = {}
    for key, value in FIGURE.findall(text):
        try:
            figures[key] = float(value)
        except ValueError:
            continue
    missing = [key for key in expected if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)}, see {log}")
    return figures


def block_parameters(work):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    wireloads = ROOT / "build/core/wireloads.spice"
    core = ROOT / "spice/core.spice"
    sources = {
        "array_gain": ROOT / "model/array_gain.sp",
        "core_steps": ROOT / "model/core_steps.sp",
        "comp_offset": ROOT / "model/comp_offset.sp",
        "comp_noise": ROOT / "benches/comp_noise.sp",
        "comp_tran": ROOT / "benches/comp_tran.sp",
    }
    (work / "kit_cells.spice").write_text(
        kit_cells([path.read_text() for path in sources.values()] + [core.read_text()]))

    write_spiceinit(work)

    # the five decks are independent and run at once, each ngspice on one thread
    common = [header, netlist, "kit_cells.spice"]
    includes = {"array_gain": common + [wireloads], "core_steps": common + [wireloads, core]}
    expected = {
        "array_gain": [f"gain_b{half}{plate}" for half in "pn" for plate in PLATES] + ["top_capacitance_f"],
        "core_steps": ["tracking_time_constant_s", "tracking_residue", "settling_residue"],
        "comp_offset": ["offset_v"],
        "comp_noise": ["noise_mv_rms"],
        "comp_tran": ["decision_ns", "wrong_decisions"],
    }
    started = [start_deck(work, name, source, includes.get(name, common)) for name, source in sources.items()]
    figures = {}
    failures = []
    for one in started:
        try:
            figures[one[0]] = finish_deck(one, expected[one[0]])
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    array, steps, offset, noise, timing = (figures[name] for name in sources)
    if timing["wrong_decisions"] != 0:
        raise BenchError(f"comp_tran: {timing['wrong_decisions']:g} wrong decisions at 0.1 LSB")

    blocks = {**array, **steps, **offset, **noise, **timing}
    reference_v = float(environment("SIGNOFF_VREFP")) - float(environment("SIGNOFF_VREFN"))
    return derive_parameters(blocks, float(environment("SIGNOFF_TEMP")), reference_v), blocks


def derive_parameters(blocks, temperature_c, reference_v):
    """The model's parameters from the figures of the block runs."""
    # weights in units of the mean unit, the sign of the N half turned
    gain_p = [blocks[f"gain_bp{plate}"] for plate in PLATES]
    gain_n = [-blocks[f"gain_bn{plate}"] for plate in PLATES]
    if min(gain_p + gain_n) <= 0:
        raise BenchError("array_gain: a bottom plate does not reach the top plate")
    attenuation = (sum(gain_p) + sum(gain_n)) / 2
    if blocks["top_capacitance_f"] <= 0:
        raise BenchError("array_gain: no top-plate capacitance")

    # both top plates sample kT/C, referred to the input
    temperature = temperature_c + 273.15
    ktc = math.sqrt(2 * BOLTZMANN * temperature / blocks["top_capacitance_f"]) / attenuation

    parameters = {"reference_v": reference_v}
    for plate, gain in zip(PLATES, gain_p):
        parameters[f"weight_p{plate}"] = 512 * gain / sum(gain_p)
    for plate, gain in zip(PLATES, gain_n):
        parameters[f"weight_n{plate}"] = 512 * gain / sum(gain_n)
    parameters.update({
        "attenuation": attenuation,
        "tracking_time_constant_s": blocks["tracking_time_constant_s"],
        "ktc_noise_v_rms": ktc,
        "settling_residue": blocks["settling_residue"],
        "comparator_offset_v": blocks["offset_v"],
        "comparator_noise_v_rms": blocks["noise_mv_rms"] * 1e-3,
        "comparator_decision_time_s": blocks["decision_ns"] * 1e-9,
    })
    return parameters


def corner_temperature(name, limits=ROOT / "signoff/ashkip.limits.toml"):
    """The temperature that the sign-off configuration gives the corner NAME, or None."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return float(corner["temp"])
    return None


def conditions():
    """The conditions of the block runs, as the header of a parameter file states them."""
    corner = environment("SIGNOFF_CORNER")
    temperature = float(environment("SIGNOFF_TEMP"))
    text = (f"process {environment('SIGNOFF_PROCESS')} (res {os.environ.get('SIGNOFF_RES', 'typical')}, "
            f"cap {os.environ.get('SIGNOFF_CAP', 'typical')}), {float(environment('SIGNOFF_VDD')):g} V and "
            f"{temperature:g} C")
    own = corner_temperature(corner)
    if own is None:
        return f"{text}, corner {corner}"
    if own != temperature:
        return f"{text}, the process and supply of corner {corner} with its {own:g} C moved to {temperature:g} C"
    return f"{text}, corner {corner}"


def write_parameters(path, parameters):
    lines = [f"# model parameters at {conditions()}",
             "# written by ashkip_meas.model from the ngspice block runs array_gain, core_steps, comp_offset,",
             "# comp_noise and comp_tran, each simulated at these conditions with the extracted array"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def icarus(work, bench, plusargs, closing):
    """Compile model/BENCH.sv with the model, the control's RTL and the kit cells, run it, and return its output."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    image = work / f"{bench}.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", bench, "-o", str(image),
                       str(ROOT / f"model/{bench}.sv"), str(ROOT / "model/ashkip_model.sv"),
                       str(ROOT / "rtl/ashkip_ctrl.sv"), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    result = subprocess.run(compile_command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr[-2000:])

    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=work, capture_output=True, text=True)
    (work / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or closing not in result.stdout:
        raise BenchError(f"model run failed, see {bench}.log: " + (result.stdout + result.stderr)[-1000:])
    return result.stdout


def run_model(work, parameters_path, seed):
    output = icarus(work, "tb_model", [f"+params={parameters_path}", f"+seed={seed}",
                                       f"+sine_conversions={SINE_CONVERSIONS}", f"+sine_cycles={SINE_CYCLES}",
                                       f"+slow_conversions={SLOW_CONVERSIONS}", f"+slow_cycles={SLOW_CYCLES}",
                                       f"+ramp_per_code={RAMP_PER_CODE}"], "tb_model: records complete")
    return dict((key, float(value)) for key, value in FIGURE.findall(output))


def main():
    work = Path(environment("SIGNOFF_DIR"))
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text else 1

    parameters, blocks = block_parameters(work)
    parameters_path = work / "model.params"
    write_parameters(parameters_path, parameters)
    for line in parameters_path.read_text().splitlines():
        if not line.startswith("#"):
            print("parameter " + line.replace(" = ", ": "))
    print(f"note: the sampled residue of tracking read {blocks['tracking_residue']:.3g} of the step in the block run")
    print("note: the comparator noise is an estimate from .noise, since ngspice has no periodic noise analysis")

    run = run_model(work, parameters_path, seed)
    sine_record = spectrum.read_record(work / "sine_codes.txt", SINE_CONVERSIONS)
    windowed = sine_record["windowed"]
    if not 0.4 < windowed.mean() < 0.6:
        raise BenchError(f"the sine record holds {windowed.mean():.0%} windowed conversions, not half")
    sine = spectrum.sine_figures(sine_record["code"], SINE_CYCLES)
    ramp_record = spectrum.read_record(work / "ramp_codes.txt", (1024 + 4) * RAMP_PER_CODE)
    ramp = spectrum.histogram_linearity(ramp_record["code"])

    # quiet mode on the specification's sine, and on a slow small sine
    quiet_record = spectrum.read_record(work / "quiet_sine_codes.txt", SINE_CONVERSIONS)
    quiet = spectrum.quiet_figures(sine_record, quiet_record, SINE_CYCLES)
    slow = spectrum.quiet_figures(spectrum.read_record(work / "slow_codes.txt", SLOW_CONVERSIONS),
                                  spectrum.read_record(work / "slow_quiet_codes.txt", SLOW_CONVERSIONS),
                                  SLOW_CYCLES)
    narrow_codes = quiet_record["code"][quiet_record["narrow"] == 1]
    if narrow_codes.size:
        print(f"note: narrow conversions of the sine lie {np.min(np.abs(narrow_codes - 511.5)):.1f} LSB "
              f"or more from mid-scale, the sine's peaks at {sine_record['code'].max() - 511.5:.1f} LSB")

    print(f"sine_frequency_hz = {run['sine_frequency_hz']:.2f}")
    print(f"late_decisions = {run['late_decisions']:.0f}")
    print(f"sndr_db = {sine['sndr_db']:.2f}")
    print(f"sfdr_db = {sine['sfdr_db']:.2f}")
    print(f"enob_bits = {sine['enob_bits']:.3f}")
    print(f"ramp_dnl_lsb = {ramp['dnl_lsb']:.3f}")
    print(f"ramp_inl_lsb = {ramp['inl_lsb']:.3f}")
    print(f"ramp_missing_codes = {ramp['missing_codes']}")
    print(f"quiet_windowed_frames = {quiet['windowed']}")
    print(f"quiet_narrow_frames = {quiet['narrow']}")
    print(f"quiet_narrow_ovr = {quiet['narrow_ovr']}")
    print(f"quiet_sndr_db = {quiet['sndr_high_db']:.2f}")
    print(f"quiet_sndr_change_db = {abs(quiet['sndr_change_db']):.3f}")
    print(f"quiet_sndr_shift_db = {quiet['sndr_change_db']:.3f}")
    print(f"slow_frequency_hz = {run['slow_frequency_hz']:.2f}")
    print(f"slow_sndr_db = {slow['sndr_low_db']:.2f}")
    print(f"slow_decisions = {slow['decisions_low']:.3f}")
    print(f"slow_quiet_sndr_db = {slow['sndr_high_db']:.2f}")
    print(f"slow_quiet_decisions = {slow['decisions_high']:.3f}")
    print(f"slow_quiet_narrow_frames = {slow['narrow']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
