"""Power of each supply group over the power bench's full and windowed frame, from the run of
scripts/split_supplies.py, in uW.

A bit's reference energy is shared among the branches of its bottom net while its switch holds it
on VREFP (HOLD high and its code driver high), each branch taking VREFP times the charge that it
draws in that time. Of the array's share, its own wiring to VSS takes VREFP times that
capacitance times the net's rise while on VREFP, and its wiring between two bottom nets VREFP
times that capacitance times the change of their difference.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import codes, stimulus
from .corner import parameter
from .power import NAMES as POWER_NAMES
from .power import SUPPLIES, energy
from .wrdata import MeasurementError, load, run_dir

BITS = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "l"]
CORE_GROUPS = ["code", "hold", "reset", "sample", "switch", "tgate"]
CONTROL_GROUPS = ["reg", "clock", "out", "logic"]
BRANCHES = ["refp", "sw", "tg", "arr", "wl"]
METERS = ([f"vddd_{group}" for group in CORE_GROUPS]
          + [f"{kind}_{half}{bit}" for half in "pn" for bit in BITS for kind in BRANCHES]
          + [f"vdd_{group}" for group in CONTROL_GROUPS])
NODES = ([f"d{half}{bit}" for half in "pn" for bit in BITS if f"{half}{bit}" != "nl"] + ["hold_buffered"]
         + [f"b{half}{bit}" for half in "pn" for bit in BITS])

GROUP_TEXT = {
    "vddd_code": "core: code drivers (20 kit cells)",
    "vddd_hold": "core: DAC enable drivers (buf_4, inv_4)",
    "vddd_sample": "core: sampling enables (delay, buf_4, inv_4)",
    "vddd_reset": "core: top-plate reset and its inverter",
    "vddd_switch": "core: gates inside the 42 reference switches",
    "vddd_tgate": "core: wells of the 84 sampling switches",
    "vdd_reg": "control: 47 registers",
    "vdd_clock": "control: clock inverter and clock gates",
    "vdd_out": "control: gates that drive an output directly",
    "vdd_logic": "control: other logic",
}


def array_wiring(cells_path):
    """The extracted array's wiring capacitance in F: to VSS by bit, and between bit pairs."""
    text = Path(cells_path).read_text()
    body = re.search(r"^\.subckt cdac_half .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise MeasurementError(f"{cells_path}: no cdac_half subcircuit")
    names = {f"B{bit.upper()}": bit for bit in BITS}
    to_vss, between = {}, {}
    for first, second, value in re.findall(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", body.group(0), re.MULTILINE):
        if {first, second} <= names.keys() and first != second:
            pair = (names[first], names[second])
            between[pair] = between.get(pair, 0.0) + float(value)
        elif "VSS" in (first, second) and ({first, second} - {"VSS"}) <= names.keys() and first != second:
            bit = names[first if second == "VSS" else second]
            to_vss[bit] = to_vss.get(bit, 0.0) + float(value)
    if set(BITS) - to_vss.keys():
        raise MeasurementError(f"{cells_path}: the array has no capacitance to VSS on "
                               f"{sorted(f'B{bit.upper()}' for bit in set(BITS) - to_vss.keys())}")
    return to_vss, between


def gated_integral(time, values, gate, start, stop):
    """Integral of values * gate from start to stop on the simulator's time points."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside] * gate[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def breakdown(folder, vdd, vrefp, full_frame=0):
    time, vectors = load(folder / "power.txt", POWER_NAMES)
    meter_time, meters = load(folder / "breakdown.txt", METERS)
    node_time, nodes = load(folder / "breakdown_nodes.txt", NODES)
    if not (np.array_equal(time, meter_time) and np.array_equal(time, node_time)):
        raise MeasurementError("the breakdown files do not share the power file's time points")
    starts = codes.frame_starts(time, vectors["trk"], vdd, stimulus.PERIOD)
    if starts.size < full_frame + 3:
        raise MeasurementError(f"{starts.size} frame starts, the breakdown needs {full_frame + 3}")
    start, stop = starts[full_frame], starts[full_frame + 2]
    duration = stop - start

    def power(watts):
        return energy(time, watts, start, stop) / duration * 1e6

    volts = {"vdda": vdd, "vddd": vdd, "vrefp": vrefp, "vrefn": parameter("vrefn"), "vcm": parameter("vcm")}
    supplies = {supply: power(volts[supply] * vectors[f"i_{supply}"]) for supply in SUPPLIES}
    groups = {name: power(vdd * meters[name]) for name in GROUP_TEXT}

    wiring, couplings = array_wiring(folder / "cells.spice")
    hold = nodes["hold_buffered"] > 0.5 * vdd
    bits = {}
    for half in "pn":
        for bit in BITS:
            key = f"{half}{bit}"
            driver = nodes[f"d{key}"] > 0.5 * vdd if key != "nl" else np.ones_like(hold)
            gate = (hold & driver).astype(float)
            charge = {kind: gated_integral(time, meters[f"{kind}_{key}"], gate, start, stop) for kind in BRANCHES}
            # the switch takes the reference current in at VREFP and gives it out at BOT, which reads
            # negative on the meter into BOT; what stays inside is its junctions and gates
            inside = charge["refp"] + charge["sw"]
            slope = np.diff(nodes[f"b{key}"]) / np.diff(time)
            to_vss = wiring[bit] * gated_integral(time[:-1], slope, gate[:-1], start, stop)
            # wiring between two bottom nets of one half, charged by the change of their difference
            to_bits = 0.0
            for (first, second), capacitance in couplings.items():
                if bit in (first, second):
                    other = nodes[f"b{half}{second if bit == first else first}"]
                    across = np.diff(nodes[f"b{key}"] - other) / np.diff(time)
                    to_bits += capacitance * gated_integral(time[:-1], across, gate[:-1], start, stop)
            total = power(vrefp * meters[f"refp_{key}"])
            scale = vrefp / duration * 1e6
            bits[key] = {
                "total": total,
                "array": (charge["arr"] - to_vss - to_bits) * scale,
                "array_vss": to_vss * scale,
                "array_bits": to_bits * scale,
                "routes": charge["wl"] * scale,
                "sampling": charge["tg"] * scale,
                "switch": inside * scale,
            }
            bits[key]["other"] = total - sum(value for name, value in bits[key].items() if name != "total")
    return supplies, groups, bits


def main(argv=None):
    parser = argparse.ArgumentParser(description="power of each supply group over the power bench's two frames")
    parser.add_argument("--full-frame", type=int, default=0)
    args = parser.parse_args(argv)
    try:
        vdd, vrefp = parameter("vdd"), parameter("vrefp")
        supplies, groups, bits = breakdown(Path(run_dir()), vdd, vrefp, args.full_frame)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("supply power, uW")
    for supply, value in supplies.items():
        print(f"  {supply:6s} {value:8.4f}")
    print(f"  total  {sum(supplies.values()):8.4f}")
    print("VDDD by group, uW")
    for name, value in groups.items():
        print(f"  {name:12s} {value:8.4f}  {GROUP_TEXT[name]}")
    print(f"  sum          {sum(groups.values()):8.4f}  (VDDD {supplies['vddd']:.4f})")
    columns = ["total", "array", "array_vss", "array_bits", "routes", "sampling", "switch", "other"]
    print("VREFP by bottom net, uW: " + ", ".join(columns))
    sums = dict.fromkeys(columns, 0.0)
    for key, row in bits.items():
        print(f"  b{key:3s} " + " ".join(f"{row[column]:9.4f}" for column in columns))
        for column in columns:
            sums[column] += row[column]
    print("  sum  " + " ".join(f"{sums[column]:9.4f}" for column in columns) + f"  (VREFP {supplies['vrefp']:.4f})")
    for column in columns:
        print(f"vrefp_{column}_uw = {sums[column]:.4f}")
    for name, value in groups.items():
        print(f"{name}_uw = {value:.4f}")
    print(f"total_uw = {sum(supplies.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
