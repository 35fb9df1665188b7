# Ashkip

Ashkip is a 10-bit, 104 kS/s fully differential SAR ADC on SKY130 (sky130A) for slow sensor
channels, running from 1.62 to 1.98 V over -40 to 125 C. It saves comparator energy by reduced
switching. Odd conversions resolve all ten bits. Each even conversion starts from a base, the
previous code less 32 clamped to 0 to 960, and resolves only a 6-bit window above it, while the
comparator and SAR register clocks are gated for the four skipped cycles. The window spans the
previous code less 32 to the previous code plus 31. An input outside it saturates at its edge and
raises OVR, so the window holds for full-scale sines below 31 fs/(1024 pi), about 1.00 kHz. With
QUIET high, a windowed conversion whose two preceding results differ by at most 3 LSB, neither
with OVR, resolves a 4-bit window (the previous code less 8 to plus 7) and gates the comparator
for six cycles. NARROW marks its result.

```
 VINP, VINN ---- tgate (one per bottom plate) ----+
                                                  |  bottom plates
 VREFP, VREFN -- dac_switch (one per bit) --------+---- cdac_half x2 (512 MIM units a side)
                        ^ code, track             |  top plates TOPP, TOPN
 VCM ----------- top_reset -----------------------+---- comparator (StrongARM and SR latch) -- decision
                        ^ sample                                 ^ cmp_clk (gated)
 CLK, RST_N, FULL, DACFORCE, DAC_CODE[9:0], QUIET -- ashkip_ctrl (sky130_fd_sc_hd cells) -- DOUT[9:0], EOC, WIN, OVR, NARROW, CMP_OUT
```

## Results

The figures below come from `signoff run signoff/ashkip.toml`, run by `.ci/run` on a clean clone
of this revision, which ends in SIGNOFF PASS. The capacitor array `cdac_half` is drawn and its
extracted netlist is simulated. Every other block is the schematic: xschem leaf cells,
hand-written SPICE above them and estimated wire loads for the routes outside the array. The
whole-converter benches `conv`, `dc`, `dacforce` and `model_dc` run the control co-simulated,
and `power` runs it as kit transistors (see Control views below). The rows marked model come from
the real-number model, whose parameters the `model` bench takes from transistor runs of the
blocks at the same corner, the extracted array included.

| row | figure | limit | tt | ss_cold | ff_hot | from | bench |
|---|---|---|---|---|---|---|---|
| sndr | SNDR, -0.5 dBFS sine at 1028.3 Hz, 8192 conversions with reduced switching | at least 56 dB | 61.10 dB | 61.26 dB | 60.82 dB | model | `model` |
| sfdr (stretch) | SFDR of the same record | at least 70 dB | 84.55 dB | 83.53 dB | 84.95 dB | model | `model` |
| enob_hot (stretch) | ENOB of the same record at 125 C | at least 9.3 bit | 9.828 bit | 9.833 bit | 9.811 bit | model | `model` |
| conversion, conversion_tt | worst code error, sine near the window limit, a step beyond the window and back | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | transistors | `conv` |
| dc_codes | worst code error, codes 5, 301, 722 and 1018, full and windowed, and FULL high | at most 2 LSB | 0 LSB | 0 LSB | 1 LSB | transistors | `dc` |
| dac_force | worst flip-point error at the major carries, common offset removed | at most 1 LSB | 0.056 LSB | 0.061 LSB | 0.053 LSB | transistors | `dacforce` |
| dnl_carries | worst DNL at the four major carries, 20 fixed-seed mismatch samples | at most 0.8 LSB | 0.119 LSB | | | transistors | `dnl` |
| comp_noise | comparator input-referred noise, .noise estimate | at most 0.8 mV rms | 0.254 mV | 0.188 mV | 0.343 mV | transistors | `comp_noise` |
| power | total power at 104 kS/s, reference charge included | at most 20 uW | 8.20 uW | | | transistors | `power` |
| comp_energy | comparator energy of a windowed conversion over a full one | at most 0.70 | 0.568 | | | transistors | `power` |
| model_match | worst code difference between the model and the transistors on the `dc` inputs | at most 1 LSB | 0 LSB | 0 LSB | 1 LSB | both | `model_dc` |
| logic_bench, logic_compared | failed comparisons of the logic bench, and conversions compared | 0, at least 1000 | 0, 2723 | | | RTL and model | `logic` |
| logic_reset | outputs unknown after reset, gate netlist | 0 | 0 | | | gates | `logic` |
| flow_routed | routing violations of the control | 0 | 0 | | | OpenROAD | `flow` |
| flow_setup, flow_hold | worst slack after routing, slow and fast corners, 5 % derate | at least 0 ns | 47.86 ns, 0.287 ns | | | OpenROAD | `flow` |

The rows at tt alone are stated at typical by the specification, and the mismatch samples of
dnl_carries run at tt. The rows of the logic and the flow have no analog corner, so signoff
prints them at tt. ENOB at 125 C is taken at each corner's process and supply. The `dacforce`
bench saw no CMP_OUT decision other than the expected one in any of its three runs. The 1 LSB
errors of `conv` at tt and ss_cold are inputs within 0.1 LSB of a code transition. At ff_hot,
though, mid-code inputs of `dc` and `conv` read 1 LSB off in both modes and in both directions.
These come from the benches' loose truncation tolerance for XSPICE devices (`set xtrtol=7`),
which lets the comparator's regeneration be stepped coarsely. The same `dc` run at ff_hot with
ngspice's own tolerance made every one of its 84 decisions right and read every code exactly
(Review runs, Comparator decisions at ff_hot). CI keeps `xtrtol=7`, because the tighter setting
costs about 40 % more CPU in every co-simulated run, so its ff_hot figures carry this error. The
model has no such error, which is why model_match reads 1 LSB at ff_hot.

Of the 8.20 uW, the references take 5.78 uW, the control and switch drivers on VDDD 2.09 uW and
the comparator on VDDA 0.33 uW. The reference share is over its budget of 5 uW (Ashkip
architecture, Blocks and budgets), because the drawn array's bottom wiring carries more
capacitance to VSS than was estimated (Capacitor array layout, Extracted capacitance).

The array's own sign-off, `signoff run signoff/cdac_half.toml`, ends in SIGNOFF PASS: DRC clean
in Magic and in the kit's KLayout deck, LVS matched, and each bit's extracted capacitance within
0.0028 unit of its binary weight at every corner (project limit 0.1 unit).

| planted fault | slip | caught by |
|---|---|---|
| `comparator_pair_narrow` | comparator input pair drawn at a tenth of its width | comp_noise, 1.03 mV at ff_hot |
| `dac_switch_pmos_long` | VREFP switch of `dac_switch` drawn 15 um long instead of 0.15 um | sndr, 20.1 dB at ss_cold (model) |
| `cmp_out_late` | CMP_OUT registered one cycle late | logic_bench |
| `cdac_row_strap_missing` | a top-plate strap of the array left off | LVS of `cdac_half` |

The comparator bench `comp_tran` gives a decision time at 0.1 LSB overdrive of 7.55 ns at tt,
9.71 ns at ss_cold and 6.06 ns at ff_hot, with no wrong decision. It is not a row of its own,
and the `model` bench runs it for the model's decision time. The control synthesises to 246
kit cells, and the flow adds 53 repair and port buffers and 16 clock buffers, 317 cells in all.
The datasheet (doc/datasheet.md) gives every figure with its conditions.

Every row of the specification is met, and signoff/pending is empty.

## Further records

| document | contents |
|---|---|
| doc/layout.md | placement, routing, sign-off and extracted capacitance of the drawn array |
| doc/crossings.md | the blocks' shortest benches at the crossings of the operating range |
| doc/review_runs.md | one-off runs for the design review: older MIM mismatch figure (R1), unbalanced comparator (R3) |
| doc/views.md | the two views of the control compared cycle by cycle, the frame length under two solver settings, the input-step sweep and the far forced code |
| doc/design_review.rst | the review table: failing case, severity, fix and covering run |
| doc/failures.md | each design failure met, with its cause and fix |

## Control views

The control `ashkip_ctrl` has two views with the same ports, and a bench picks one by the file
that it includes. The transistor view (`build/ctrl/ashkip_ctrl.spice`) is the synthesised gate
netlist as the kit's transistor-level cells. The co-simulated view
(`spice/ashkip_ctrl_cosim.spice`) runs the same gate netlist on the kit's functional models in
Icarus, through an XSPICE d_cosim instance. Every input enters it through a kit gate on VDDD and
a bridge, and every output leaves through a bridge at the corner's supply and a kit buffer on
VDDD, so the core sees real edges and loads. The co-simulated outputs come 10 ns after their
clock edge (Design failures, time reversal between ngspice and Icarus). The view checks before
each run that its Icarus image exists and is newer than the gate netlist, and stops the run
otherwise.

The co-simulated view leaves out the control's own timing and any fault of the kit cells'
transistors. The first is for static timing after the OpenROAD flow (the `flow` bench). The
second is for `make sim-gates`, which runs both views on one stimulus with reset, FULL and
DACFORCE moved, and found no difference in DOUT, EOC or CMP_OUT at tt or at ss_cold. The
transistor view had twice lost a counter cycle at tt with a 10 ns step ceiling. The flip-flop's
output moved while its clock and inputs were steady, which no circuit does, and with a 1 ns
ceiling every frame of both stimuli lasted 12 cycles (Control views and reference runs, Frame
length in the transistor view). Two more settings with trapezoidal integration, reltol 1e-4 and
the default chgtol, one on the sparse solver and one on KLU, both with the 1 ns ceiling, ran
past both edges where the count had been lost and counted every cycle.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf cells: `tgate`, `top_reset`, `dac_switch`, `comparator`, `cdac_half` |
| `scripts/gen_cdac_half.py` | writes the regular `cdac_half` schematic, committed beside it |
| `layout/cdac_half.tcl` | Magic Tcl script that draws the array and prints its placement table |
| `spice/` | hand-written upper levels: `ashkip_core`, `ashkip`, `wireloads`, and the co-simulated control view |
| `rtl/ashkip_ctrl.sv` | the control, synthesised by Yosys to sky130_fd_sc_hd |
| `sim/` | the wrapper that gives the gate netlist one input and one output vector for d_cosim |
| `model/` | real-number model of the analog core, its testbenches and the block decks that set its parameters |
| `tb/` | logic bench of the control around the model, and the reset test of the gate netlist |
| `flow/` | OpenROAD flow configuration and timing constraints of the control |
| `benches/` | ngspice decks of the sign-off benches |
| `ashkip_meas/` | measurement package (codes, expected codes, quiet-mode results, DNL, DAC thresholds and decisions, latch resolution, power and comparator energy, spectra and histograms, the model and flow benches) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/`, `review/`, `views/` | configurations and decks run outside CI: the crossings, the review runs, and the view comparison with the step sweep |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `doc/` | records listed above, and a picture of the array |

## Commands

    make sim        # one whole-converter run at tt (the dc bench), printing its codes
    make test       # pytest, then signoff run on each configuration in signoff/
    make crossings  # the shortest benches at the crossings of the operating range, outside CI
    make sim-gates  # both views of the control at tt and ss_cold, compared cycle by cycle (hours)
    make step-sweep # an 800 LSB input step in each cycle of a frame at tt and ff_hot, then
                    # full-scale steps into a windowed frame at ss_cold and ff_hot
    make model      # the real-number model at ss_cold, parameterised from block runs
    make logic      # the logic bench and the reset test in Icarus
    make flow       # the control through the OpenROAD flow, with its slack at slow and fast corners

`make` alone netlists the leaf cells into build/xschem, synthesises the control into build/ctrl
and builds its Icarus image there, writes the dacforce stimulus into build/stim and draws the
array into build/layout. Nothing under build/ is committed.

## Tools

The project needs ngspice 45 with XSPICE and Icarus co-simulation (d_cosim, ivlng), xschem,
Yosys with read_slang, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest, pytest-xdist and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run` judges every bench at every corner against the specification's locked rows, and
only SIGNOFF PASS on its last line is signed off. `.ci/run` installs the Python packages, checks
that the tools are there and runs `make test`.

## Run time

`.ci/run` took 1,205 s (20 minutes 5 seconds) of wall time on a clean clone with an empty HOME
on 8 cores, with nothing else running on the machine. The first 99 s build the netlists, the
control and the array and run pytest. The two sign-off configurations then run side by side, and
`signoff run signoff/ashkip.toml` sets the time: its spec check took 1,030 s and its planted
faults 79 s. It queues the runs in the order of the locked rows, so `power`, the longest run,
waits behind `dc`, the 20 `dnl` samples and `comp_noise`. It started 238 s into the sign-off,
ran 791 s and ended last. The times below are wall times of that run, taken from the files of
each run folder; CPU time was not measured in it.

| bench | runs | frames a run | wall time a run | per frame |
|---|---|---|---|---|
| `power` (transistor view) | 1 | 2 | 791 s | 396 s |
| `conv` (co-simulated) | 3 | 13 | 377 to 397 s | 29 to 31 s |
| `dc` (co-simulated) | 3 | 10 | 305 to 333 s | 31 to 33 s |
| `dacforce` (co-simulated) | 3 | 9 | 278 to 311 s | 31 to 35 s |
| `model_dc` (co-simulated, then the model) | 3 | 10 | 351 to 365 s | |
| `model` (block runs, then the model) | 6 | | 77 to 84 s | |
| `dnl` (core alone, mismatch) | 20 | 2 | 47 to 69 s | |
| `flow` (OpenROAD, 2 threads) | 1 | | 130 s | |
| `comp_noise` | 3 | | 11 to 12 s | |
| `logic` (Icarus) | 1 | | 7 s | |

An earlier clean-clone run of `.ci/run`, on a version with the same circuits, decks and limits,
took 35 minutes 25 seconds while two other ngspice runs shared the machine with a load of about
10; there `power` ran 1,325 s and started 569 s in. So the margin under 30 minutes depends on the machine being free. A later clean-clone run, from
a `mktemp -d` folder whose path holds capitals (Design failures, "model_dc: the Icarus image not
found in a clone path with capitals"), took 1,255 s with the same figures.

On a quieter machine, with about four runs sharing it, one co-simulated frame at tt took 29 s of
CPU in `dc` (10 frames in 288 s) and 32 s in `conv`, against about 380 s in the transistor view
(`power`, 13.2 minutes of CPU for its two frames). These were timed, with an earlier setting of
the view's output delay, before the frame counts were fixed. The transistor view takes about
28 s from the start of ngspice to the first clock edge, measured on a 0.41 us run of the `power`
deck through `signoff sim`.

The co-simulated decks run with `set xtrtol=7`, which keeps the truncation tolerance that ngspice
otherwise lowers to 1 for XSPICE devices. At tt, before the array was drawn, the same decks gave the
same figures with it and without it (dc 0 LSB, conv 1 LSB at the same two inputs, dacforce
0.042 LSB), in 17 minutes of CPU for the three with it against 31 minutes without it, the second
on a busier machine. They do not need the charge tolerance of 1e-16 that the kit flip-flops need
in the transistor view.
