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
of this revision. The whole core is drawn: the capacitor array `cdac_half`, the comparator, the
reference switch `dac_switch`, the sampling switch `tgate` and the top-plate reset `top_reset`,
each by its own script, and the core `ashkip_core` that places them with its kit cells and draws
the routes between them (Layout). Every bench that holds a leaf simulates its extracted netlist,
and the routes between the blocks come from the drawn core's extraction. The levels above the
leaves are hand-written SPICE, with kit cells for the code and clock drivers.
The whole-converter benches `conv`, `dc`, `dacforce`, `quiet` and `model_dc` run the control
co-simulated, and `power` runs it as kit transistors (see Control views below). In the
co-simulated decks the outputs are loaded with the input capacitance of a kit flip-flop
(benches/output_caps.spice); `power` and the view comparisons load them with the flip-flops
themselves (benches/output_loads.spice). The rows marked model come from the real-number model,
whose parameters the `model` bench takes from transistor runs of the blocks at the same corner,
the extracted array included.

The specification's rows:

| row | figure | limit | tt | ss_cold | ff_hot | from | bench |
|---|---|---|---|---|---|---|---|
| sndr | SNDR, -0.5 dBFS sine at 1028.3 Hz, 8192 conversions with reduced switching | at least 56 dB | 61.13 dB | 61.28 dB | 60.88 dB | model | `model` |
| sfdr (stretch) | SFDR of the same record | at least 70 dB | 83.19 dB | 83.15 dB | 84.70 dB | model | `model` |
| enob_hot (stretch) | ENOB of the same record at 125 C | at least 9.3 bit | 9.826 bit | 9.838 bit | 9.821 bit | model | `model` |
| conversion, conversion_tt | worst code error, sine near the window limit, a step beyond the window and back | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | transistors | `conv` |
| dc_codes | worst code error, codes 5, 301, 722 and 1018, full and windowed, and FULL high | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | transistors | `dc` |
| dac_force | worst flip error at the major carries from the DAC thresholds, common offset removed | at most 1 LSB | 0.049 LSB | 0.054 LSB | 0.044 LSB | transistors | `dacforce` |
| dnl_carries | worst DNL at the four major carries, 20 fixed-seed mismatch samples | at most 0.8 LSB | 0.096 LSB | | | transistors | `dnl` |
| comp_noise | comparator input-referred noise, .noise estimate, loaded by the extracted array | at most 0.8 mV rms | 0.230 mV | 0.180 mV | 0.311 mV | transistors | `comp_noise` |
| power | total power at 104 kS/s, reference charge included, code 411, kit cells without junction areas or wiring capacitance (Ashkip datasheet, Electrical characteristics) | at most 20 uW | 8.23 uW | | | transistors | `power` |
| comp_energy | comparator energy of a windowed conversion over a full one, code 411 | at most 0.70 | 0.569 | | | transistors | `power` |
| model_match | worst code difference between the model and the transistors on the `dc` inputs | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | both | `model_dc` |
| logic_bench, logic_compared | failed comparisons of the logic bench, and conversions compared | 0, at least 1000 | 0, 6094 | | | RTL and model | `logic` |
| logic_reset | outputs unknown after reset, gate netlist | 0 | 0 | | | gates | `logic` |
| flow_routed | routing violations of the control | 0 | 0 | | | OpenROAD | `flow` |
| flow_setup, flow_hold | worst slack after routing, slow and fast corners, 5 % derate | at least 0 ns | 47.84 ns, 0.262 ns | | | OpenROAD | `flow` |

The project's own rows, in signoff/ashkip.toml, which gate CI like the specification's:

| row | figure | limit | tt | ss_cold | ff_hot | from | bench |
|---|---|---|---|---|---|---|---|
| quiet_codes | worst code error with QUIET high: slow ramp with narrow frames, a step beyond the narrow window | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | transistors | `quiet` |
| quiet_flags | results whose OVR differs from the ideal | 0 | 0 | 0 | 0 | transistors | `quiet` |
| quiet_step | misses of the step: window edge, OVR, next full code exact | 0 | 0 | 0 | 0 | transistors | `quiet` |
| quiet_energy | comparator energy of a narrow conversion over a full one, from VDDA | at most 0.45 | 0.406 | | | transistors | `quiet` |
| comp_energy_sine | comparator energy of a windowed conversion over a full one, mean over the `conv` sine | at most 0.70 | 0.594 | | | transistors | `conv` |
| dc_unresolved, conv_unresolved, dacforce_unresolved | comparator decisions with the latch nodes less than VDDA/2 apart 10 ns before the evaluation ends | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | transistors | `dc`, `conv`, `dacforce` |
| dacforce_decided | carries whose CMP_OUT does not change between inputs 0.25 LSB either side of the DAC threshold | 0 | 0 | 0 | 0 | transistors | `dacforce` |
| quiet_narrow_frames | narrow conversions of the specification's sine with QUIET high, of 4,096 windowed | at least 100 | 306 | 301 | 307 | model | `model` |
| quiet_narrow_ovr | narrow conversions of that record with OVR | 0 | 0 | 0 | 0 | model | `model` |
| quiet_sndr_change_db | SNDR of that record against QUIET low, magnitude | at most 0.2 dB | 0.052 dB | 0.007 dB | 0.010 dB | model | `model` |
| model_trial_noise | rms of the model's top-plate difference less the transistors' at each trial, over the comparator noise | at most 1.6 | 1.156 | 1.225 | 1.053 | both | `model_dc` |
| model_trial_settling | the model's settling residue less the transistors', on a 256 LSB step | at most 0.1 LSB | 0.009 LSB | 0.006 LSB | 0.011 LSB | both | `model_dc` |
| flow_unconstrained | timing endpoints of the routed control left unconstrained | 0 | 0 | | | OpenROAD | `flow` |

The rows at tt alone are stated at typical by the specification, or are taken beside such a row,
and the mismatch samples of dnl_carries run at tt. The rows of the logic and the flow have no
analog corner, so signoff prints them at tt. The enob_hot row runs the model a second time at
each corner with the temperature moved to 125 C and the corner's process and supply kept, so at
ff_hot, which is at 125 C already, the second run repeats the first. The `dacforce` bench takes
each carry's flip as a DAC threshold, the zero crossing of V(TOPN) - V(TOPP) interpolated between
two inputs 2 LSB either side of the ideal flip, and a second part of the bench converts inputs
0.25 LSB either side of each threshold and requires CMP_OUT on the carry code to change. It saw
no CMP_OUT decision other than the expected one in any run.

The co-simulated benches run with ngspice's own truncation tolerance for XSPICE devices. With
`set xtrtol=7`, used before, a StrongARM decision at 0.5 LSB could stay unresolved through the
whole evaluation at ff_hot, and mid-code inputs then read one code off (Design review, R16).
`dc`, `conv` and `dacforce` print unresolved_decisions, the evaluations whose latch nodes (LATP
and LATN of the comparator) are less than VDDA/2 apart 10 ns before the comparator clock falls.
A resolved latch holds one node at each rail, and a frozen one holds both near VDDA/2. The same
`dc` deck with `set xtrtol=7` at ff_hot counted 5 unresolved decisions of 84 and read 6 of its
10 codes one off, and `set xtrtol=3` left one decision of `conv` unresolved and two carries of
`dacforce` undecided at ff_hot (Design failures). The 1 LSB errors of `conv` are inputs just
above a code transition, by 0.10 and 0.04 LSB, and at ss_cold also a windowed input 0.20 LSB
above the transition to 423.

The `quiet` bench raises QUIET from reset and converts a ramp of 1 LSB a frame, each sample
mid-code, so the frames run full, 6-bit, full, narrow, full, narrow and full. A +24 LSB step
lands before the second narrow frame samples, which must read the window's upper edge with OVR,
and the full frame after it must read the step exactly. The narrow frames evaluate the
comparator 4 times against 10, and take 0.406 of a full frame's VDDA energy at tt. The sine
record of `conv` gives a windowed-over-full ratio of 0.594. At code 411 (`power`) the full
frame's decisions change the SR latch five times and the windowed frame's once, which is why
comp_energy reads 0.569 there, below the 0.6 that gating alone gives. Each frame's comparator
energy runs from its cycle 1 to the next frame's, because the evaluation of its cycle 11 ends in
the next frame's cycle 0 (Design failures, Comparator energy: frames bounded at their starts). A
fit over the frames of `conv` on the schematic comparator, with the frames bounded at their
starts, gave about 0.36 pJ an evaluation and 0.056 pJ a change of the SR latch. On the sine the
windowed codes lie near the top of their windows and change the latch once or twice, against
4.3 times in the full frames.

The model's SNDR depends mainly on the comparator noise. With the ss_cold parameters the 8,192
conversion sine reads 61.26 dB, 61.48 dB with the comparator noise removed, 60.64 dB with it
doubled and 58.86 dB with it four times larger. The sampled kT/C noise hardly counts (61.09 dB at
ten times), the settling residue shows only at a hundred times (60.31 dB) and the tracking time
constant not at five times (61.24 dB). A 2 LSB comparator offset, a tenfold attenuation loss and
a decision time up to 388 ns each move the figure by 0.07 dB or less, and a decision time beyond
the 400 ns evaluation half stops the conversion. Weight errors from the extracted array matter
only at a hundred times their size (56.46 dB, SFDR 65.8 dB). These are one-off runs of the
model's sine record with one parameter scaled at a time, outside CI.

A full-scale input step just before a windowed frame samples drives the top plates past the
rails for the rest of that frame, 0.58 to 0.63 V below VSS and up to 2.08 V at ss_cold
(`make step-sweep`, Control views and reference runs, Full-scale step into a windowed frame).
The windowed result saturates with OVR and the next full code is exact, but the switches of
`top_reset` then exceed the ratings of the kit's 1.8 V devices. No mitigation is built, and the
datasheet states the condition: a step of more than about 730 LSB between consecutive samples
with the window on.

Of the 8.23 uW, the references take 5.77 uW, the control and the core's drivers and switch gates
on VDDD 1.95 uW and the comparator on VDDA 0.51 uW, under the conditions of the datasheet's total
power row (Ashkip datasheet, Electrical characteristics).

Before the energy work the total was 8.73 uW (5.80, 2.43 and 0.51 uW). The control's mode and
result registers now take a clock gate of their own that passes only the edge where a frame ends,
the distance and CMP_OUT registers take the SAR register's gated clock, the switch gates of the
reference switches are at the minimum width and the sampling switches' pfets half as wide, and the
routes between the blocks are the drawn ones (Energy). A one-off breakdown run put 1.27 uW of the
reference into the array's own bottom wiring, 0.58 uW to VSS and 0.69 uW between bottom nets.

| supply | now at tt | budget toward 6 uW | what the budget needs |
|---|---|---|---|
| VREFP, VREFN | 5.77 uW | 3.4 uW | charge recycling between the P and N bottom plates, and the array's bottom wiring redrawn |
| VDDD | 1.95 uW | 2.1 uW | met in `power`, without the kit cells' junctions and wiring |
| VDDA | 0.51 uW | 0.5 uW | the comparator's drawn wiring (127 fF) shortened |
| total | 8.23 uW | 6.0 uW | |

The goal of 6 uW is a project goal in signoff/ashkip.toml. It is not met, so it stands in
signoff/pending and `signoff run signoff/ashkip.toml` ends in SIGNOFF OPEN. The reference share
is also over its budget of 5 uW in the plan (Ashkip architecture, Blocks and budgets).

The array's own sign-off, `signoff run signoff/cdac_half.toml`, ends in SIGNOFF PASS: DRC clean
in Magic and in the kit's KLayout deck, LVS matched, and each bit's extracted capacitance within
0.0028 unit of its binary weight at every corner (project limit 0.1 unit).

| planted fault | slip | caught by |
|---|---|---|
| `comparator_pair_narrow` | comparator input pair drawn at a tenth of its width, schematic and layout | offset_sigma of `signoff/comparator.toml`, 5.74 mV |
| `dac_switch_pmos_long` | VREFP switch of `dac_switch` drawn 15 um long instead of 0.15 um, schematic and layout | sndr (model), and on_resistance of `signoff/dac_switch.toml` |
| `cmp_out_late` | CMP_OUT registered one cycle late | logic_bench, 24,006 failed comparisons |
| `cdac_row_strap_missing` | a top-plate strap of the array left off | LVS of `cdac_half` |
| `core_shield_strap_lost` | the strap of the TOPP shield plane to VSS drawn on the TOPN side, so the TOPP shield floats | top_plate_balance of `signoff/ashkip_core.toml`, 0.213 to 0.294 unit |

The comparator bench `comp_tran` gives a decision time at 0.1 LSB overdrive of 13.9 ns at tt,
21.0 ns at ss_cold and 11.2 ns at ff_hot on the extracted comparator, with no wrong decision, and
the `model` bench runs it for the model's decision time, loaded like `comp_noise` by two
extracted arrays. The schematic decided in 7.55, 9.71 and 6.06 ns. The wiring of the drawn
latch doubles the time and raises the energy of a decision from 579 to 898 fJ at ff_hot, both
within their budgets of 50 ns and about 960 fJ (Layout, Comparator).

Each drawn leaf and the core have their own configuration, and each ends in SIGNOFF PASS in
`.ci/run`: DRC clean in Magic and in the kit's KLayout deck, LVS matched, and its one row on the
extracted block.

| block | row | limit | tt | ss_cold | ff_hot | area |
|---|---|---|---|---|---|---|
| `cdac_half` | binary_ratio, worst bit's departure from its binary weight | at most 0.1 unit | 0.0024 | 0.0020 | 0.0028 | 34,013 um2 |
| `comparator` | offset_sigma, input-referred offset over 20 fixed-seed mismatch samples | at most 3 mV | 1.73 mV | | | 1,141.6 um2 |
| `comparator` | decision_time (stretch), 0.1 LSB overdrive | at most 50 ns | | 21.1 ns | | |
| `dac_switch` | on_resistance, worse of VREFP and VREFN | at most 19 kOhm | 4.90 kOhm | 5.73 kOhm | 4.10 kOhm | 25.0 um2 |
| `tgate` | on_resistance, worst from 0 to 1.5 V | at most 65 kOhm | 8.35 kOhm | 28.1 kOhm | 5.49 kOhm | 13.0 um2 |
| `top_reset` | leakage, plates 0.1 V from VDD and VSS | at most 0.5 nA | 0.0036 nA | 0.0029 nA | 0.074 nA | 53.8 um2 |
| `ashkip_core` | top_plate_balance, difference of the two top plates' total capacitance | at most 0.1 unit | 0.00038 | 0.00047 | 0.00092 | 86,896 um2 |

The limits of these rows are the project's own, each derived in its configuration from the
converter's settling, tracking, offset and leakage budgets. The core is checked as a whole in its
own configuration (Layout, Core), and `scripts/core_wireloads.py` writes the routes that it
draws between the blocks, leaves and arrays excluded, into the `wireloads` subcircuit that every
bench includes (build/core/wireloads.spice). They replaced estimates of 30 fF a top plate and
10 fF a bottom net, and read 14 fF a top plate and 1.6 to 13 fF a bottom net.

The control synthesises to 298 kit cells, within its budget of 300, and the flow brings it to
378. Each flow corner is timed in its own OpenROAD session, on wires extracted with the kit's
maximum RC rules at slow and its minimum RC rules at fast. cmp_clk is a generated clock on its
port, the comparator decision is timed from it with 71.11 ns (21.11 ns of decision time at ss_cold
on the drawn comparator and 50 ns for the SR latch and wiring), and the code outputs must reach the DAC 350 ns before
cmp_clk rises. The worst setup slack, 47.84 ns at slow, is the path from the falling-edge track
register to TRK. The worst hold slack, 0.262 ns at fast, is the CMP_OUT register holding its value
through its own load multiplexer. No timing endpoint is left unconstrained. The output delay on
cmp_clk is recorded but not timed, because OpenSTA forms no data path to a clock's own port.

The datasheet (doc/datasheet.md) gives every figure with its conditions.

Every row of the specification and every project row is met. signoff/pending holds one item,
the project's energy goal of 6 uW (above), so `signoff run signoff/ashkip.toml` ends in SIGNOFF
OPEN and every other configuration in SIGNOFF PASS. CI took 1,891 s (31 minutes 31 seconds) on a
clean clone at 181e56c, over the aim of 30 minutes (see Run time).

## Further records

| document | contents |
|---|---|
| doc/layout.md | placement, matching, routing, sign-off and parasitics of the drawn blocks and the core |
| doc/energy.md | where the power goes, by supply, group and bottom net, and the budget toward 6 uW |
| doc/crossings.md | the blocks' shortest benches at the crossings of the operating range |
| doc/review_runs.md | one-off runs for the design review: older MIM mismatch figure (R1), unbalanced comparator (R3) |
| doc/views.md | the two views of the control compared cycle by cycle, the frame length under two solver settings, the input-step sweep, the full-scale steps into a windowed frame and the far forced code |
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
| `spice/` | hand-written upper levels: `ashkip_core`, `ashkip`, and the co-simulated control view |
| `rtl/ashkip_ctrl.sv` | the control, synthesised by Yosys to sky130_fd_sc_hd |
| `sim/` | the wrapper that gives the gate netlist one input and one output vector for d_cosim |
| `model/` | real-number model of the analog core, its testbenches and the block decks that set its parameters |
| `tb/` | logic bench of the control around the model, and the reset test of the gate netlist |
| `flow/` | OpenROAD flow configuration and timing constraints of the control |
| `benches/` | ngspice decks of the sign-off benches |
| `ashkip_meas/` | measurement package (codes, expected codes, quiet-mode results, DNL, DAC thresholds and decisions, latch resolution, power and comparator energy, spectra and histograms, the model and flow benches) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/`, `review/`, `views/`, `breakdown/` | configurations and decks run outside CI: the crossings, the review runs, the view comparison with the step sweep, and the power breakdown |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `doc/` | records listed above, and pictures of the drawn blocks |

## Commands

    make sim        # one whole-converter run at tt (the dc bench), printing its codes
    make test       # pytest and signoff run on each configuration in signoff/, side by side
    make crossings  # the shortest benches at the crossings of the operating range, outside CI
    make sim-gates  # both views of the control at tt and ss_cold, compared cycle by cycle (hours)
    make step-sweep # an 800 LSB input step in each cycle of a frame at tt and ff_hot, then
                    # full-scale steps into a windowed frame at ss_cold and ff_hot
    make model      # the real-number model at ss_cold, parameterised from block runs
    make logic      # the logic bench and the reset test in Icarus
    make flow       # the control through the OpenROAD flow, with its slack at slow and fast corners
    make breakdown  # the power bench at tt with each supply split by group (about 20 minutes)

`make` alone netlists the leaf cells into build/xschem, synthesises the control into build/ctrl
and builds its Icarus image there, writes the dacforce stimulus into build/stim, draws the leaves
and the core into build/layout, and writes the core's schematic without its wire loads and the
wire loads from its layout into build/core. Nothing under build/ is committed.

## Tools

The project needs ngspice 45 with XSPICE and Icarus co-simulation (d_cosim, ivlng), xschem,
Yosys with read_slang, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest, pytest-xdist and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run` judges every bench at every corner against the specification's locked rows, and
only SIGNOFF PASS on its last line is signed off. `.ci/run` installs the Python packages, checks
that the tools are there and runs `make test`.

## Run time

`.ci/run` took 1,916 s (31 minutes 56 seconds) of wall time on a clean clone at 6149b3f with an
empty HOME on 8 cores, with nothing else running on the machine. This is over the aim of 30
minutes. Its spec check of `signoff/ashkip.toml` took 1,799 s and its planted faults 104 s,
pytest 268 s beside them, and the drawn core's own configuration 31 s and 26 s. Every bench ran
longer than in the run below: `power` took 1,366 s from 398 s, `dacforce` 809 to 862 s and
`quiet` 374 to 383 s. The reasons were not traced. The drawn routes, the resized switches and the
core's configuration changed at once, and the machine is bound by CPU, so every extra run slows the
rest. A second clean-clone run at 181e56c, after a change to the breakdown script and to model_dc's
error path only, took 1,891 s with the same verdicts and figures (power 8.2267 uW). A third
clean-clone run at 045c5d2, after changes to the documents only, took 1,667 s (27 minutes 47
seconds), its spec check 1,569 s and pytest 220 s, with the same verdicts and figures.

The run below is the last one under 30 minutes. `.ci/run` took 1,751 s (29 minutes 11 seconds) of
wall time on a clean clone at 7788b58 with an empty HOME on 8 cores, with nothing else running on
the machine, and every configuration ended in SIGNOFF PASS. Installing the Python packages and building the netlists, the control and the five
layouts take a few seconds. pytest (8 workers) and the six sign-off configurations then run side
by side, and `signoff run signoff/ashkip.toml` sets the time: its spec check took 1,665 s and its
planted faults 81 s. pytest took 232 s beside them, the comparator's configuration 74 s for its
20 mismatch samples and 58 s for its planted fault, and the other leaves a few seconds each. The
times below are wall times of that run, taken from the files of each run folder, counted from the
first sign-off run's start.

| bench | runs | frames a run | wall time a run | started |
|---|---|---|---|---|
| `power` (transistor view) | 1 | 2 | 1,297 s | 357 s |
| `dacforce` (co-simulated, two parts) | 3 | 9, then 2 x 4 at once | 741 to 776 s | 364 to 375 s |
| `conv` (co-simulated) | 3 | 13 | 655 to 683 s | 600 to 678 s |
| `dc` (co-simulated) | 3 | 10 | 571 to 593 s | 5 s |
| `model_dc` (co-simulated, with the block runs beside it) | 3 | 10 | 495 to 568 s | 679 to 1,137 s |
| `quiet` (co-simulated) | 3 | 7 | 327 to 340 s | 1,247 to 1,329 s |
| `model` (block runs at once, then the model) | 6 | | 83 to 172 s | 5 to 577 s |
| `dnl` (core alone, mismatch) | 20 | 2 | 48 to 152 s | 5 to 338 s |
| `flow` (OpenROAD, 2 threads) | 1 | | 150 s | 1,179 s |
| `logic` (Icarus) | 1 | | 27 s | 1,152 s |
| `comp_noise` | 3 | | 24 to 25 s | 339 to 350 s |

The run is bound by CPU, and four changes brought it under 30 minutes from 1,977 s with the same
figures. The comparator offset benches (the comparator's own and the model's block run) start
the evaluation after a 50 ns reset in place of 400 ns and read the decision 200 ns later in place
of 380 ns, because the transient starts from the reset's operating point and the slowest decision
at 0.1 LSB takes 21.1 ns. A sample took 7 s against 21.5 s alone on the machine, and four samples
read the same offsets within 1.5 uV. `dnl` runs on KLU, which read the same carries to the
printed 0.0001 LSB in 43 s against 66 s on sample 1. The model's five block runs go at once, and
`model_dc` runs them beside its transistor run. pytest runs beside the sign-off runs. The lock's
row order launches the 20 `dnl` samples before `power`, so `power` starts once they are done.

Before these changes CI took 1,977 s with the leaves drawn and 1,598 s with the schematic
leaves. The leaves' extraction itself costs little: a one-off `dnl` sample, run with ngspice
directly and without the sign-off's start-up file, took the same 57 s of CPU with every leaf
extracted and with every leaf from its schematic. The slower benches of that run are most likely
the machine's sharing, as the comparator's configuration ran its 40 offset runs of 21 s beside
the converter's first runs. The co-simulated outputs are loaded
with the kit flip-flop's input capacitance (D 1.678 fF, CLK 1.794 fF, from its Liberty file) in
place of 15 flip-flops at transistor level. In these decks the flip-flops hung on kit buffers
behind the d_cosim output bridge and changed no figure, but they cost half the run time: a
one-off `dc` run at ff_hot took 209 s of CPU without them against 400 s with them, with the same
codes and decisions. `power` and the view comparisons keep the flip-flops, because there the
control's own output gates drive them on VDDD. The co-simulated decks also integrate with the
trapezoidal rule in place of Gear's. One-off runs at ff_hot, each alone on the machine, took 12 %
less CPU on `dc` (400 s against 454 s) and 16 % less on `conv` (472 s against 562 s), with the
same codes, decisions and unresolved count (0). These one-off runs were copies of the CI run
folders with the one line changed, run with ngspice directly.

All co-simulated decks keep ngspice's own truncation tolerance for XSPICE devices, because
`set xtrtol=7` left comparator decisions unresolved at ff_hot (Design review, R16), and a CI run
with `set xtrtol=3` failed conv_unresolved and dacforce_decided at ff_hot (Design failures,
Co-simulated decks: xtrtol 3 misjudged decisions at ff_hot). With Gear and the flip-flop loads,
and the schematic leaves, CI had taken 2,445 s.

In the transistor view of the control a frame takes about 400 s of CPU at tt, and the view takes
about 28 s from the start of ngspice to the first clock edge, measured on a 0.41 us run of the
`power` deck through `signoff sim`. The co-simulated decks do not need the charge tolerance of
1e-16 that the kit flip-flops need in the transistor view.
