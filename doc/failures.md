# Design failures

Each failure met while building Ashkip, with its cause and its fix. Figures are from ngspice
runs of the schematic at tt unless a line says otherwise.

## Comparator: SR latch driven straight from the latch nodes

- Seen: the comp_tran bench gave the same decision for inputs of either sign near zero; the
  comparator resolved its own history, not the input.
- Cause: the NAND2 SR latch hung on the StrongARM latch nodes loads them with about 1 fF that
  depends on the latch's stored state. That imbalance is worth far more than the 0.29 mV
  (a tenth of an LSB) the bench resolves.
- Fix: a pair of skewed inverters between the latch nodes and the SR latch (a NOR2 pair), so
  that each latch node sees the same inverter gate whatever the stored state.

## Comparator noise: .noise at the clock-high operating point

- Seen: comp_noise printed 48 mV rms, beyond any plausible figure for a 12/1.5 um input pair.
- Cause: the DC point of .noise with the clock high has both integrating nodes discharged, so
  the input pair sits in triode and its gain is near zero; the input-referred noise is then
  meaningless.
- Fix: the bench holds the integrating nodes at vdd - 0.25 V through 1 GH inductors (open at
  the noise frequencies, short at DC), the point midway through integration, and integrates the
  output noise from 1 kHz to 1/(2 t_int), with t_int = 3.13 ns taken from a transient. The
  figure is 0.254 mV rms at tt.

## Control: hold race into the SAR register

- Seen: at reltol 1e-3 the dc bench at tt read 256 for code 5. Bit 8 kept its trial value
  although the top-plate difference was 249 LSB below its threshold, and a later frame ran
  20 cycles long. At reltol 1e-4 the same netlist converted every input correctly.
- Cause: the SAR register is clocked through a sky130_fd_sc_hd__dlclkp gate (the standby
  gating), while the cycle counter, the mode registers and DOUT were clocked by CLK itself. The
  counter's outputs, and the SAR register's D inputs behind them, changed at about the time the
  late sar_clock edge arrived. Which side won depended on the time step, so the circuit had no
  hold margin.
- Fix: every other register is clocked through an ungated twin of the same clock gate
  (`main_gate`), so that the two clock trees have the same insertion delay and the hold margin is
  a flip-flop's clock-to-output delay. Bit 8 of code 5 then resolved correctly at reltol 1e-3,
  where it had failed before.

## Simulation: a counter flip-flop raced through at a clock edge

- Seen: with the hold race fixed, frames of 8, 10, 13, 15, 16 and 20 cycles in the power, dc,
  conv and dacforce benches at tt, and once an EOC that never came. In one dacforce record bit 3
  of the cycle counter was set at a falling edge of CLK, where no register may change. The
  faults moved with the integration method, reltol, the step ceiling and the solver (KLU or
  sparse), which points to the simulation rather than the circuit. The cause is not settled.
- Likely cause: ngspice's truncation-error control takes the larger of reltol times a charge and
  chgtol (10 fC by default). The kit's standard-cell netlists carry no parasitics, so the
  internal nodes of their flip-flops hold well under 10 fC, and the step control never looked
  at them. Steps across a clock edge were then long enough for new data to pass the master and
  slave latches of a flip-flop at once.
- Fix, in part: chgtol 1e-16 in the whole-converter decks, with Gear, reltol 1e-3 and a 10 ns
  step ceiling, and sky130_fd_sc_hd__dlclkp_4 for the register and main clock gates. The power
  and conv benches at tt then counted every cycle, but the dacforce bench at tt still ran a
  13-cycle first frame, so the fault is not closed. The setting costs about four times the time
  points of the default. The measurement refuses any record whose frames are not exactly 12
  cycles long, so a result of a run with this fault can never be scored.
- Later: the whole-converter benches in CI now run the co-simulated control, which cannot lose
  a cycle. In the transistor view the fault came back at tt once the array was extracted: a
  13-cycle frame in the dacforce stimulus and in the view-comparison stimulus, with chgtol
  1e-16 and the 10 ns step ceiling (setting A).
- Cause, found on those runs: at the edge where the count was lost, the Q output of the
  counter's bit 0 flip-flop fell from 1.80 V to 0.19 V in the two time points after an 8.6 ns
  step that ended at the CLK breakpoint, while CLK, the flip-flop's clock, its D input and its
  set input were all steady. No circuit mechanism moves Q then, so the step control let the
  flip-flop's storage node jump between two time points. With the ceiling cut to 1 ns (setting
  C) both stimuli ran whole with every frame 12 cycles long, and the view comparison at tt then
  read no difference in 98 readings (Control views and reference runs, Frame length in the
  transistor view). Setting C differs from setting A in its ceiling alone, so two settings
  that differ from it in integration method, reltol and chgtol (trapezoidal, 1e-4, default;
  settings D and E, on the sparse solver and on KLU) were run past both edges with the same
  1 ns ceiling, and counted every cycle. An earlier try with a 0.2 ns ceiling (setting B) did
  not end in 4.1 hours of CPU and was stopped.
- Fix: the transistor-view reference runs (`make sim-gates`) use setting C, at about twice the
  CPU of setting A. The `power` bench keeps setting A for its two frames after reset, where
  every run so far has counted correctly, and its post refuses any frame that is not 12 cycles
  long.

## Bench: input taken at the pins

- Seen: the windowed conversion of code 5 was scored 5 LSB wrong while its code was right.
- Cause: the dc bench read the input at VINP and VINN, behind the 1 kOhm source resistors, at
  the sampling instant. The switches' kickback moves the pins by tens of LSB at that instant.
- Fix: the benches read the input at the sources, ahead of the 1 kOhm.

## Whole-converter run time

- Seen: the first whole-converter frame at tt took about 8 minutes of CPU with the sparse
  solver, reltol 1e-4 and steps bounded by tstep; the planned conv bench of 13 frames would
  take 104 minutes, far past the 30-minute CI budget.
- Cause: about 5500 transistors, most of them in the control's kit cells, evaluated at every
  step; the 5 ns tstep also capped every step.
- Fix, in part: KLU (`option klu`, in the whole-converter decks only, as it breaks .noise),
  reltol 1e-3, and cut frame counts: conv 8, dc 10, dacforce 9 and power 4. Of each run, about
  200 s goes to expanding the kit's device subcircuits before the first time step. The step
  control that the flip-flops need (see above) took most of the gain back, so the CI run is
  still far longer than 30 minutes. The measured frame time is in the README.

## Co-simulated control: time reversal between ngspice and Icarus

- Seen: the first dacforce run at tt with the co-simulated control printed "XSPICE time is
  behind vtime" and "Error: time reversal (51.282934 us -> 51.282905 us) in Icarus Shim VPI"
  at the falling CLK edge of cycle 3 of frame 5, where cmp_clk rises. The run went on to the
  end and its flip points were right (0.042 LSB), but the sign-off voids any run with such an
  error, and rightly, since the control may have seen its inputs out of order. With the input
  bridges' delay raised from 0.1 ns to their default 1 ns the run at tt was clean, but dc and
  dacforce at ss_cold still stopped on two to six such errors, each less than 1 ns back, just
  after a rising CLK edge.
- Cause: XSPICE's d_cosim cannot take back a time step. When Icarus changes an output inside
  a step that ngspice has already solved, and the output's delay is shorter than the part of
  the step that lies after it, d_cosim cuts the step back to just after the output. If ngspice
  then fails to converge on the shortened step (the clock edge switches the sampling switches
  and the whole DAC), it cuts the step further, behind the time that Icarus has reached. The
  d_cosim output delay was 0.1 ns against a 10 ns step ceiling.
- Fix: the d_cosim output delay is 10 ns, the step ceiling of the whole-converter benches, so
  no step is ever cut back for an output. dc and dacforce at ss_cold and dacforce at tt then
  ran clean (dc every code exact, dacforce 0.046 and 0.041 LSB). Every output of
  the control now comes 10 ns after its clock edge, which the 400 ns half cycle absorbs. A
  bench with a longer step ceiling must raise the delay with it.

## model_dc: the Icarus image not found in a clone path with capitals

- Seen: in a clean-clone CI run from a folder made by `mktemp -d` (a path with capital
  letters), all three `model_dc` runs failed. At ss_cold and ff_hot the transistor run printed
  "/tmp/tmp.hr0tgkckam/main/build/ctrl/ashkip_ctrl_cosim: Unable to open input file" and gave 0
  of its 10 results. At tt the run printed its first "Reference value : 0" and then used no
  more CPU for 25 minutes, until it was ended by its id. Every bench that `signoff` runs
  itself converted normally in the same CI.
- Cause: `model_dc` writes its own transistor deck and replaced `$ROOT` in the d_cosim
  `.model` line with the absolute project path. ngspice lowercases that line, so with capitals
  in the path the image named no file, the Icarus simulation held no design and ended at time 0,
  and the control never moved. `signoff` copies the image into each run folder under a
  lowercase name, so its own decks never met this. The hang at tt came from the same start:
  both of ngspice's threads waited on a condition variable in the Icarus shim (ivlng.so),
  ngspice in `cr_yield_to_sim` under `step` and the Icarus thread in `run_vvp` after its
  simulation had ended. The first 0.5 us of that deck, started 480 times twelve at a time on the
  8 cores, hung 10 times with the path that names no file, and 0 times with the image found (and
  0 in 600 starts six at a time with the path that names no file).
- Fix: `model_dc` replaces `$ROOT` with the project root as seen from its run folder
  (`../../../../../..`, dots only), and a pytest test checks the image's path in the deck. The
  earlier clean-clone CI runs had used folders with lowercase paths only.

## Top-plate reset: lvt PMOS leaking at 125 C and low supply

- Seen: at the crossing of ff transistors with a 1.62 V supply at 125 C (`make crossings`,
  `ff_hot_vdd_low`) the dc bench read 14 for code 5 and 1009 for code 1018 in full conversions,
  9 LSB toward mid-scale, while the windowed conversions of the same inputs were exact. At
  ff_hot (1.98 V) the same inputs were at most 1 LSB off.
- Cause: in a full conversion of an input near full scale the first trial codes take one top
  plate to about 1.48 V. The PMOS devices of `top_reset` (to VCM and across the two plates)
  were pfet_01v8_lvt with their gates at VDD when off, so at 1.62 V they were off by only
  0.14 V of gate drive and leaked the top-plate charge away at 125 C. The windowed conversion
  keeps both plates near VCM, so it was not hurt.
- Fix: the three PMOS devices of `top_reset` are pfet_01v8 (standard threshold). The NMOS devices,
  still lvt, carry the reset current near 0.75 V. The dc bench then read every code exactly at
  `ff_hot_vdd_low` and at ss_cold, where the weaker reset matters most.

## Reference power over its budget with the drawn array

- Seen: with the extracted array in the power bench the references take 5.78 uW at tt (111 pJ
  over a full and a windowed frame), over their budget of 5 uW. The total, 8.20 uW, still meets
  the specification's 20 uW and the 14 uW budget of the whole.
- Cause: the drawn array's bottom nets carry 2.1 pF to VSS a half (937 fF on B8 alone), mostly
  the plates and tracks over the substrate, against the 0.36 pF that the wire-load estimate
  assumed. Each switching of a bit charges that capacitance from VREFP.
- Fix: none yet. Routing the bit tracks further from the substrate and the VSS rails would
  lower it.

## Top plates: charge lost near full scale at ff_hot

- Seen: in the review runs of the comparator's decisions at ff_hot (Review runs, Comparator
  decisions at ff_hot) the top-plate difference before each evaluation, divided by the
  attenuation, lay 0.19 LSB (code 5) and 0.22 LSB (code 1018) toward mid-scale from its ideal
  value through the full conversions of those codes, against at most 0.02 LSB in every windowed
  conversion. Both solver settings gave the same figures. The top-plate leakage budget at ff_hot
  is 0.1 LSB over a frame.
- Likely cause: the first trial codes of a full conversion near either end of the range hold
  each top plate about 0.37 V from VCM for a few cycles, and at 125 C the off devices of
  `top_reset` and the junctions on the top plates leak charge toward VCM in that time. The
  windowed conversion keeps both plates near VCM. The same run at tt gave at most 0.06 LSB in
  those frames, so the loss grows with temperature and process, as leakage does.
- Fix: none yet. Every code of the `dc` bench is exact at ff_hot with a tight solver setting,
  because a mid-code input has 0.5 LSB of margin, and the DC code error stays within its 1 LSB
  budget. The NMOS devices of `top_reset` are lvt because a standard-threshold NMOS has
  almost no overdrive at 0.75 V at ss_cold, so a cure means a longer lvt device or another
  reset arrangement, and neither has been tried.

## Simulation: mid-code decisions misread at ff_hot

- Seen: at ff_hot the `dc` and `conv` benches in CI read some mid-code inputs one code off, in
  both directions and both modes, and model_match read 1 LSB there.
- Cause: `set xtrtol=7` in the co-simulated decks steps the comparator's regeneration so coarsely
  that the latch can settle on the wrong side of a 0.5 LSB input. With ngspice's own truncation
  tolerance, or reltol 1e-4, every decision of the same run was right and every code exact
  (Review runs, Comparator decisions at ff_hot).
- Fix: the co-simulated decks no longer set `xtrtol`. `dc`, `conv` and `dacforce` print
  unresolved_decisions, the evaluations whose latch nodes are less than VDDA/2 apart 10 ns before
  the comparator clock falls, and a project row holds each at 0. The `dc` deck with `set
  xtrtol=7` at ff_hot counted 5 of 84 and read 6 of 10 codes one off; without it none and every
  code exact. The runs cost 1.5 to 1.8 times the CPU.

## Co-simulated control: OVR and NARROW missing from the output bridge

- Seen: the first `quiet` run at tt read OVR high after every windowed conversion, and NARROW
  never high, although the 6-bit and narrow codes were right and the RTL and the gate netlist
  gave the expected flags in Icarus.
- Cause: OVR and NARROW were added to the d_cosim instance and to the analog side of the output
  `dac_bridge`, but not to its digital input list. The bridge then paired its inputs and outputs
  by position from the top, so WIN drove the OVR pin and the later outputs shifted by two. DOUT
  and EOC sit ahead of the new outputs and were unaffected, which is why the `dc` run at tt still
  read every code.
- Fix: the bridge's input list carries `ovr_d narrow_d` in the same place as its output list. The
  `quiet` bench checks OVR against the ideal on every result, so a flag on the wrong pin fails it.

## Control: over its cell budget with the quiet logic

- Seen: with QUIET, OVR and NARROW the control synthesised to 334 cells, against a budget of
  under 300 (Ashkip architecture, Blocks and budgets).
- Cause: the first description of the quiet rule took the difference of the two results with a
  10-bit subtractor on the finishing code (about 53 cells), kept two bases with their own clamps
  (about 18) and a 2-bit result count.
- Fix: the distance of a full conversion's result from DOUT is followed bit by bit as the bits
  are decided, in a 3-bit register saturated at plus or minus 3. The two bases share one
  subtractor, the result count became one flag (it was only ever compared with zero), the forced
  code goes through the window adder with an empty window, and OVR is written as one all-equal
  test over the window bits. The control now synthesises to 298 cells. The logic bench gave the
  same figures before and after (0 failures in 6,094 conversions compared).

## Top plates beyond the rails after a full-scale step

- Seen: a step from code 1000 to 20, or back, 600 ns before a windowed frame samples, puts one top
  plate 0.58 to 0.63 V below VSS and the other up to 2.08 V, for the 8.0 us from cycle 2 to the end
  of the frame, at ss_cold and at ff_hot (Control views and reference runs, Full-scale step into a
  windowed frame). The windowed result saturates at its edge with OVR and the next full code is
  exact, but the drain junctions of `top_reset` are forward-biased past the +0.3 V for which the
  kit's 1.8 V models are valid, its off plate-to-plate switch holds 2.7 V, and its off switches to
  VCM hold up to 2.25 V from gate to drain.
- Cause: a windowed frame drives the DAC to the window of the previous code before any decision.
  The plates move by a (Vin - Vdac)/2 each, so a trial code more than about 730 LSB from the input
  takes a plate past a rail. A full conversion's trials stay within 512 LSB of any input.
- Fix: none built. Three mitigations were weighed and none fits the design. A range check before
  the window costs one or two comparator decisions in every frame whose window lies within
  about 290 codes of either end, which takes the sine record's energy ratio past its 0.70 bound.
  Holding the DAC at mid-scale through the skipped cycles shortens the time beyond the rails from
  8.0 us to 4.8 us (6-bit) and 3.2 us (narrow) but leaves the peak, and adds a DAC transition and
  its reference charge to every windowed frame. Thick-oxide reset switches remove the gate and
  drain stress, but pass VCM with under 0.9 V of gate drive at ss_cold, and they do not remove
  the forward-biased junctions. The datasheet states the condition (a step of more than about
  730 LSB between consecutive samples with the window on), and a system that can apply such steps
  holds FULL high.

## Model testbench: `$isunknown` on a concatenation

- Seen: with OVR and NARROW in its results, tb_model stopped at its first result with an unknown
  result, although DOUT, WIN, OVR and NARROW were all known.
- Cause: Icarus 13 returned 1 from `$isunknown` on a concatenation of known wires, which a
  three-line test showed.
- Fix: each output is tested on its own.

## model_dc: a comparator clock pulse at power-up

- Seen: the first trial comparison stopped with a trial at 17 ns, before the first sample.
- Cause: the comparator's clock gate passes one pulse before reset is released.
- Fix: edges before the first sampling instant are dropped from the transistor side only.

## Co-simulated decks: xtrtol 3 misjudged decisions at ff_hot

- Seen: with `set xtrtol=3` in `dc`, `conv`, `dacforce` and `quiet`, a one-off `dc` run at ff_hot
  resolved all 84 decisions and read every code, in 504 s of CPU against 688 s with ngspice's own
  tolerance (both runs side by side through `signoff sim`). The clean-clone CI run that followed
  failed two project rows at ff_hot: conv_unresolved read 1 and dacforce_decided read 2, so at
  0.25 LSB the comparator was stepped too coarsely to decide.
- Cause: the truncation tolerance of the XSPICE devices also sets the time step through the
  comparator's regeneration, and 3 is still too loose there at 125 C.
- Fix: the decks keep ngspice's own tolerance, as the rows require. The cost is CI time (see the
  README, Run time).

## top_reset: leakage between the top plates at ff_hot

- Seen: with both switches open at ff_hot, a top plate at 1.5 V lost 7.06 nA and one at 0 V took
  9.56 nA, about 0.26 LSB over the first bit cycle for inputs within about 130 codes of a rail.
  The model's trial comparison at ff_hot showed the full conversions of codes 5 and 1018 off by a
  constant 0.2 LSB.
- Cause: the three lvt nfets of 0.15 um (M1 and M3 to VCM, M5 between the plates) leak below
  threshold at 125 C, and M5, with the whole plate difference across it, most of all. With the
  plates 0.1 V from VDD and VSS, M5 alone carried about 1.0 of the 1.2 nA that left the high plate.
- Fix: the three nfets are 0.5 um long, still lvt, because a standard-threshold nfet has almost no
  overdrive at VCM at ss_cold. The same cases then read 0.58 nA and 1.24 nA, and 0.03 nA and
  0.13 nA with the plates 0.1 V from the rails. The longer devices slow tracking, whose time
  constant with the 1 kOhm source went from 26 to 31 ns at tt and is 47 ns at ss_cold, well inside
  the 1.2 us window. These were one-off runs through `signoff sim` of benches/top_reset_leak.sp
  and of copies of it with the plates at 1.5 V and 0 V, and of the model's core_steps deck.
  The `top_reset` configuration holds the leakage to 0.5 nA at every corner.

## Comparator energy: frames bounded at their starts

- Seen: with top_reset repaired and three leaves drawn, the `power` bench at tt read
  comp_energy 0.606 against 0.570 before, with the windowed frame's VDDA energy unchanged.
- Cause: the full frame is the first after reset, and its cycle 0 had held 0.255 pJ from the
  clock pulse that the comparator's clock gate passes at power-up (see model_dc: a comparator
  clock pulse at power-up). The changed netlist settled the gate the other way and the pulse was
  gone. The pulse had stood in for the evaluation of cycle 11 of a previous frame, which ends in
  the next frame's cycle 0: bounded at the frame starts, every frame loses its last evaluation
  to the next one, and the first frame after reset gets none in return.
- Fix: the comparator energy of a frame is taken from the start of its cycle 1, where the
  comparator is idle, to that of the next frame (`comp_energy.evaluation_bounds`) in the `power`,
  `conv` and `quiet` benches. The two `power` records above then read 0.5706 and 0.5717. Supply
  totals keep the frame starts.

## power: a windowed frame without EOC in the transistor view

- Seen: with every leaf drawn, the `power` bench at tt in CI gave one EOC, after the full frame,
  and none after the windowed frame, although both frames were 12 cycles long, so its post
  refused the record (WIN 0 and 0 where 0 and 1 were due). The same deck repeated the record
  exactly in a one-off run.
- Cause: not traced in the record. The transistor view of the control runs with a 10 ns step
  ceiling, under which a kit flip-flop has jumped state at a clock edge before (a counter
  flip-flop raced through at a clock edge), and the drawn leaves changed the time steps.
- Fix: the `power` deck has a source whose only purpose is breakpoints 1 to 0.6 ns ahead of every
  CLK edge, so that no long step ends on a clock edge. The one-off run with it gave both EOCs and
  WIN 0 and 1, in 1,048 s against 1,020 s without it (both at tt, side by side through
  `signoff sim`).

## Core layout: contacts of a shared rail

- Seen: the first drawn core failed Magic DRC with 126 to 252 errors each of licon.2, ct.2 and
  mcon.2 along the VDD rail that each dac_switch shares with the tgate above it.
- Cause: the tgate, turned over onto the rail, sat 2.0 um into its slice, so its tap contacts
  fell 0.16 um from the dac_switch's own.
- Fix: the tgate sits 1.84 um into the slice, where its tap contacts land on the dac_switch's.

## Core layout: top-plate shield plane against the array's MIM

- Seen: capm.2b_a and capm.11 errors where the VSS plane under the top-plate routes met the
  array.
- Cause: the plane came within 1.03 um of the array's MIM.
- Fix: the plane stops 1.34 um from the MIM, the spacing that the array keeps inside itself.

## Core layout: a planted fault caught by LVS instead of its row

- Seen: the first layout fault of the core, both shield straps left off, failed LVS and not the
  top-plate balance row that it was planted for.
- Cause: the comparator's VSS strap reaches VSS through the shield planes. With both straps off,
  its VSS was joined to the rest only through the substrate, which the sign-off's LVS refuses.
- Fix: the fault loses one strap only (the TOPP side's), so the comparator keeps its VSS through
  the TOPN plane, LVS matches, and the floating TOPP shield fails top_plate_balance (0.213 to
  0.294 unit against 0.1).

## Core layout: a missing leaf

- Seen: with a leaf's GDS not yet written, Magic wrote a core without that leaf and no error.
- Cause: `gds read` of a missing file only warns.
- Fix: the core's script stops with a message if any leaf's GDS is missing, and the Makefile
  builds the leaves before the core.

## dac_switch at minimum width: trials unsettled at ss_cold

- Seen: with every device of dac_switch at 0.42 um, M9 included, the switch's own bench met its
  row (14.6 kOhm against 19 at ss_cold) and settled its plate in 282 ns of the 380 ns it has.
  In the converter, `model_dc` at ss_cold then read trial_noise_ratio 10.2 (at most 1.6) and
  trial_settling 0.069 LSB, and `dc` at ss_cold read one code 1 LSB off (one-off `signoff sim`
  runs of both benches).
- Cause: not traced in full. The switch's bench loads it with one switch's share of the array
  and its worst wiring and times one step alone. In the converter the narrow M9 left the trials
  short of the settled values that the model assumes, so its margin in the bench does not carry
  over.
- Fix: M9 and M10 keep their widths (1 um and 0.5 um). Only the NAND and NOR gates, which each
  drive one switch gate, went to the minimum width. On the way, with M9 narrow, the via from its
  source strap onto the VREFP line lost its met1 enclosure (via.5a), and the strap now runs
  0.16 um past the via.
