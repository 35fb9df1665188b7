Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, its locked
rows and the plan. Each finding below was worked as a concrete case, and the plan was changed to
fix it. The last column names the test or run that covers the finding.

R1 to R15 come from the review of the first plan and of the first build. R16 to R20, R26 and R27
come from a review of the landed design, and R21 to R25 from the review of the next change (quiet
mode, drawn leaves, drawn core) before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - MIM mismatch of the older device model (2.8 % over the square root of the area in um2) gives a
       2 x 2 um unit 1.42 %, so the carry at 512 has a DNL sigma of 0.45 LSB and a 20-sample run
       passes 0.8 LSB only about one time in six.
     - blocks dnl_carries
     - A 4 x 4 um unit (about 34.5 fF, 0.70 % on the older figure, 17.7 pF a half). Every unit is a
       separate instance in ``cdac_half``.
     - The ``dnl`` bench over its 20 fixed-seed samples in ``signoff run``, on the extracted
       array. The one-off ``dnl`` run with the unit mismatch raised to the older figure (Review
       runs, R1) gave a worst carry DNL of 0.544 LSB over its 20 samples, on the schematic.
   * - R2
     - One whole-converter frame costs minutes of CPU, so the planned frame counts push CI far past
       30 minutes.
     - CI can't run
     - A frame was timed at tt before the counts were fixed (see the README). The whole-converter
       benches run the co-simulated control (R11), the ``dnl`` bench runs on the core alone at
       two frames a sample, and long records go to the model.
     - The CI wall time and each bench's run time in the README. It was 1,205 s (20 minutes
       5 seconds) on a clean clone before the co-simulated benches dropped ``xtrtol=7`` (R16)
       and gained the checks of R19 and R20 and the ``quiet`` bench, then 2,445 s. With the
       co-simulated outputs loaded by the flip-flops' input capacitance and trapezoidal
       integration it was 1,598 s (26 minutes 38 seconds). With every leaf drawn and extracted
       it was 2,105 s (35 minutes 5 seconds), bound by CPU. With shorter comparator offset runs, KLU
       in ``dnl``, the block runs at once and pytest beside the sign-off runs it was 1,751 s
       (29 minutes 11 seconds). With the drawn core, its routes in every bench and the resized
       switches it is 1,916 s (31 minutes 56 seconds), over the aim of 30 minutes. Open.
   * - R3
     - A threshold bracketed at 2 LSB is lost to a 3 mV comparator offset in most 20-sample runs.
     - a bench can't measure
     - The ``dnl`` bench takes every threshold from V(TOPN) - V(TOPP), which is linear in the input
       and free of the comparator offset.
     - The ``dnl`` bench, which stops without a figure unless it finds all twelve thresholds in
       a sample. The one-off run with a copy of the comparator unbalanced by 10 mV (Review runs,
       R3) found all twelve thresholds in each of its 20 samples, worst carry DNL 0.090 LSB.
   * - R4
     - DOUT loaded from the SAR register keeps bit 0 at its trial value, so mid-code 722 reads 723.
     - blocks dc_codes
     - DOUT takes bit 0 (w0 when windowed) from the live decision, and the next base comes from
       that value.
     - The ``logic`` bench, the control's RTL around the real-number model against codes computed
       apart from the RTL, in ``signoff run``, and the ``dc`` bench at every corner.
   * - R5
     - A forced code far from the sampled input drives a top plate below ground, and at ff_hot the
       off switches leak enough to move later flip points.
     - blocks dac_force at ff_hot
     - The forced codes of one frame stay within 450 codes of the sampled input.
     - The ``dacforce`` bench at every corner, whose frames obey the rule (checked by a unit
       test of the stimulus). The one-off ff_hot run that forces code 128 first at the flip of
       768 moved that flip by 13 to 14 LSB, against 0.05 LSB in the bench's order (Control views
       and reference runs, Far forced code at ff_hot).
   * - R6
     - An input step just after the sampling instant pushes a floating top plate past a rail while
       the bottom plates still track.
     - blocks conversion
     - The bottom switches open a delay cell after ``top_reset``, on the same falling edge.
     - The step beyond the window in the ``conv`` bench, and ``make step-sweep``, an 800 LSB
       step in each of the 12 cycles of a frame at tt and ff_hot, both directions, every code
       within 1 LSB (Control views and reference runs, Input step across the frame).
   * - R7
     - CL of the N half left on VREFP during tracking makes the halves sample with 511 and 512
       units, moving the thresholds by up to 1 LSB at code 1018.
     - costs dc_codes margin
     - CL of both halves samples its input and goes to its reference afterwards.
     - The ``dc`` bench at code 1018 at every corner.
   * - R8
     - A CMP_OUT one cycle late still shows differing decisions across three adjacent codes.
     - a bench can't show what a tester reads
     - Codes on the other side of the input are forced between the codes under test, so the
       expected CMP_OUT pattern alternates.
     - The decision check of the ``dacforce`` bench (``decision_errors``) at every corner, and the
       planted logic fault ``cmp_out_late`` (CMP_OUT one cycle late), which the ``logic`` bench
       catches in ``signoff run``.
   * - R9
     - The comparator energy ratio reaches about 0.6 only if cmp_clk also stays low while tracking.
     - minor
     - cmp_clk is gated low in cycles 0 and 1 and in standby.
     - ``comp_energy_ratio`` of the ``power`` bench at tt.
   * - R10
     - Found in simulation, not in the plan review. The SAR register is clocked through its
       standby clock gate while the counter was clocked by CLK, so the counter's new state reached
       the SAR register's inputs at about the time the late gated edge arrived (a hold race).
       Bit 8 of code 5 kept its trial value.
     - blocks conversion
     - Every other register is clocked through an ungated twin of the same clock gate, so both
       clock trees carry the same insertion delay.
     - The ``dc`` and ``conv`` benches at every corner, and the hold slack of the ``flow`` bench at
       the slow and fast corners with a 5 % derate. After routing the two clock trees are alike
       (a clkbuf_16 root and two leaves behind each dlclkp_4), and the worst hold from the
       counter and mode registers into the SAR register is +0.33 ns at the fast corner with no
       hold buffer added.
   * - R11
     - Found in simulation. With the control as kit transistors a whole-converter frame costs
       about 360 s of CPU at tt, because the kit flip-flops need chgtol 1e-16. The CI run took
       6,810 s of its 7,200 s limit with no whole-converter row judged at ss_cold or ff_hot.
     - CI can't run
     - The co-simulated view of the control (``spice/ashkip_ctrl_cosim.spice``): the same gate
       netlist in Icarus through d_cosim, behind kit gates on every pin. conv, dc and dacforce
       run it at about 30 s of CPU a frame. Only ``power`` keeps the transistor view, because its
       VDDD current is part of the total.
     - The frame times and the CI wall time in the README.
   * - R12
     - The transistor-view dacforce run at tt lost a counter cycle in its first frame, so
       dac_force was never measured.
     - blocks dac_force
     - The ``dacforce`` bench runs the co-simulated view.
     - ``dac_force`` through ``signoff sim`` at tt, ss_cold and ff_hot and in ``signoff run``
       at every corner.
   * - R13
     - The co-simulated view cannot lose a cycle, so a transistor-level fault of the kit cells
       that no timing path shows (the lost cycle of R12) would pass unseen.
     - blocks dac_force
     - ``make sim-gates`` runs the transistor view and the co-simulated view on the same stimulus
       at tt and ss_cold, with reset released, FULL and DACFORCE raised and dropped, and compares
       DOUT, EOC and CMP_OUT cycle by cycle. The lost cycle must first be explained.
     - ``make sim-gates`` outside CI. No reading of 98 differed between the views at tt and at
       ss_cold. The lost cycle was an error of the step control: with a 10 ns step ceiling a
       counter flip-flop's output moved while its clock and inputs were steady, and with a 1 ns
       ceiling (setting C) both transistor-view stimuli ran whole at tt with every frame 12
       cycles long. Settings D and E (trapezoidal integration, reltol 1e-4, default chgtol,
       1 ns ceiling; sparse solver and KLU) ran the first three frames of the comparison
       stimulus and the first four of the dacforce stimulus at tt, past both edges in question,
       and counted every cycle, with no reading differing from the co-simulated view over the
       three comparison frames (Control views and reference runs, Frame length in the
       transistor view). Setting B (0.2 ns ceiling) did not end in 4.1 hours of CPU and was
       stopped.
   * - R14
     - The power run in the transistor view cannot start before the extraction of the drawn
       array, which puts CI's critical path past 30 minutes.
     - CI misses its aim
     - ``power`` measures the full and the windowed frame that follow reset, the co-simulated
       decks drop chgtol 1e-16, and one co-simulated frame was timed before the frame counts
       were fixed.
     - The CI wall time and each bench's run time in the README (see R2).
   * - R15
     - Under mirror symmetry in both axes C0 and CL, one unit each, cannot both take the centre
       site, so a centroid check of every bit fails by construction.
     - minor
     - C0 takes the centre site and CL the next site of an axis, with a dummy mirrored opposite
       it. The centroid check states the exception for CL.
     - The pytest test of the placement table printed by the layout script.
   * - R16
     - The comparator does not decide at ff_hot in the co-simulated decks. With ``set xtrtol=7``
       2 to 6 decisions of a ``dc`` run at 0.5 LSB left both latch nodes near 0.98 V through the
       whole evaluation, so the output kept the previous decision and mid-code inputs read one
       code off.
     - a figure carries a simulator error
     - The co-simulated decks keep ngspice's own truncation tolerance for XSPICE devices. Each of
       ``dc``, ``conv`` and ``dacforce`` prints unresolved_decisions, the evaluations whose
       latch nodes are less than VDDA/2 apart 10 ns before the comparator clock falls, with a
       project row of bound 0 at every corner (dc_unresolved, conv_unresolved,
       dacforce_unresolved).
     - The three rows in ``signoff run``. ``dc`` at ff_hot reads every code exactly with no
       unresolved decision, and the same deck with ``set xtrtol=7`` counted 5 of 84 and read 6
       of its 10 codes one off (one-off run through ``signoff sim``).
   * - R17
     - A full-scale input step just before a windowed frame samples drives the top plates past
       both rails, because the DAC holds the old window from cycle 2.
     - costs margin
     - ``make step-sweep`` steps the input from code 1000 to 20 and back 600 ns before a
       windowed frame samples, at ss_cold and ff_hot. The windowed result saturates with OVR
       and the next full code is exact, but a plate reaches 0.58 to 0.63 V below VSS and 2.08 V
       above it for 8.0 us, which passes the junction and drain ratings of the kit's 1.8 V
       devices in ``top_reset``. No mitigation is built: a range check costs the energy ratio
       its bound, and holding mid-scale through the skipped cycles only shortens the excursion
       (Design failures, Top plates beyond the rails after a full-scale step). The datasheet
       states the condition.
     - The four ``step_window`` runs of ``make step-sweep``, outside CI (Control views and
       reference runs, Full-scale step into a windowed frame). Open: the device ratings are
       passed while the condition holds.
   * - R18
     - ``top_reset`` leaks at ff_hot with a top plate near a rail, about 0.26 LSB over the first
       bit cycle for inputs within about 130 codes of a rail.
     - costs dc_codes margin
     - The three lvt nfets of ``top_reset`` are 0.5 um long instead of 0.15 um, still lvt for
       their overdrive at VCM at ss_cold (Design failures, top_reset: leakage between the top
       plates at ff_hot). The same case now leaks 0.58 and 1.24 nA, and the leaf was drawn after
       the repair.
     - The ``top_reset`` configuration's leakage row, with a plate 0.1 V from VDD and VSS: 0.074 nA
       at ff_hot on the extracted layout (at most 0.5 nA). In ``model_dc`` at ff_hot the trial
       ratio fell from 1.32 to 1.07 and the worst trial difference from 0.68 to 0.32 mV (one-off
       ``signoff sim`` run, with the array, ``top_reset``, ``dac_switch`` and ``tgate``
       extracted).
   * - R19
     - comp_energy is measured at one DC code, where the windowed frame toggles the SR latch once
       against five times in the full frame, so 0.568 is below the 0.6 that gating alone gives.
     - misleads
     - A project row, comp_energy_sine, takes the ratio from VDDA of the co-simulated ``conv``
       run at tt, the mean windowed frame over the mean full frame, with the step frames left
       out. A fit over its frames on the schematic comparator gave about 0.36 pJ an evaluation
       and 0.056 pJ a change of the SR latch, which accounts for 0.568 at code 411. Each frame's
       comparator energy now runs from its cycle 1 to the next frame's (Design failures,
       Comparator energy: frames bounded at their starts).
     - comp_energy_sine in ``signoff run``, 0.593 at tt (``conv``), with comp_energy 0.575
       (``power``), both on the drawn comparator.
   * - R20
     - Flip points and carry DNL never use a decision, and the model comparison cannot see the
       model's non-ideal parameters, because it compares mid-code inputs.
     - misleads
     - ``dacforce`` calls its interpolated figures DAC thresholds, and a second part converts
       inputs 0.25 LSB either side of each one, common offset included, where CMP_OUT on the
       carry code must change (dacforce_decided). ``model_dc`` compares the model's top-plate
       difference with the transistors' at each of its 84 trials (model_trial_noise,
       model_trial_settling). pytest tests cover the derivation of the parameters and the
       model's offset direction and noise.
     - dacforce_decided, model_trial_noise and model_trial_settling at every corner in
       ``signoff run``. One-off runs of the model with twice the comparator noise read a noise
       ratio of 2.23 to 2.24 (bound 1.6), and with ten times the settling residue 0.23 to
       0.26 LSB (bound 0.1 LSB). tests/test_model_parameters.py and tests/test_model.py.
   * - R21
     - The specification's sine goes narrow at its peaks, where consecutive samples differ by
       0.93 LSB, so a row asking for no narrow frame on it cannot pass.
     - a planned row cannot pass
     - The model rows count the narrow frames, require none with OVR and an SNDR within 0.2 dB
       of the QUIET-low record.
     - quiet_narrow_frames, quiet_narrow_ovr and quiet_sndr_change_db from the ``model`` bench
       at every corner.
   * - R22
     - The narrow energy ratio in the transistor view needs four frames of ``power``, about
       1,580 s, which pushes CI to 33 minutes.
     - CI misses its aim
     - The ratio comes from VDDA of the co-simulated ``quiet`` bench at tt, and ``power`` stays
       at two frames.
     - quiet_energy in ``signoff run``, and the CI wall time in the README.
   * - R23
     - Drawn leaves disarm both planted circuit faults, which patch the schematics only.
     - sign-off fails
     - Each patch makes the same slip in the schematic and in the layout script, and its fault
       rebuilds both (``make netlists layout``), so LVS still matches. On the extracted
       comparator the narrow pair reads 0.751 mV in ``comp_noise`` at ff_hot, under the 0.8 mV
       limit, so ``comparator_pair_narrow`` moved to the comparator's own configuration, whose
       offset_sigma row it fails (Layout, Comparator, Planted fault).
     - The faults of ``signoff run``: ``dac_switch_pmos_long`` fails sndr in
       ``signoff/ashkip.toml`` and on_resistance in ``signoff/dac_switch.toml``;
       ``comparator_pair_narrow`` fails offset_sigma in ``signoff/comparator.toml`` (5.74 mV
       against at most 3).
   * - R24
     - A drawn core listed in place of its leaves leaves benches without subcircuits.
     - blocks comp_noise, sndr, model_match
     - The leaves stay listed with their layout keys in ``signoff/ashkip.toml``, and the decks
       keep including ``spice/core.spice``. The drawn core is signed off in its own
       configuration, ``signoff/ashkip_core.toml`` (DRC, LVS, top_plate_balance), and
       ``scripts/core_wireloads.py`` writes the routes between the blocks from the core's
       hierarchical extraction into the ``wireloads`` subcircuit that every bench includes.
     - ``signoff run signoff/ashkip_core.toml`` and every bench of ``signoff run
       signoff/ashkip.toml``, which simulate the extracted leaves and the drawn routes.
   * - R25
     - The 6 uW energy target blames the bottom wiring for too much, and 0.84 uW of the
       reference power has no owner.
     - misleads
     - A one-off breakdown run first, then a budget for each supply. The run split each supply
       by group of blocks and each bottom net by branch. It found the 0.84 uW mostly in the
       array's own wiring between bottom nets (0.69 uW), with the routes and the switch and
       sampling junctions at 0.07 uW together, and the control's registers and clocks at
       1.61 of VDDD's 2.43 uW. The cuts that followed took the total at tt from 8.73 to
       8.23 uW, and the goal of 6 uW stands in signoff/pending.
     - ``make breakdown`` (power bench at tt with the supplies split), recorded in the energy
       breakdown (Energy, Breakdown).
   * - R26
     - check_setup on the routed control reported cmp_clk with no output delay and one
       unconstrained endpoint, cmp was timed from CLK with 100 ns, the code outputs were not
       timed against the evaluation, and one nominal RC extraction served both corners.
     - misleads
     - cmp_clk is a generated clock on its port, cmp is timed from it with 59.71 ns (the
       comparator's 9.71 ns at ss_cold and 50 ns for the SR latch and wiring), the code outputs
       must arrive 350 ns before cmp_clk rises, and each corner is timed in its own session on
       its own extraction (maximum RC at slow, minimum at fast). The output delay on cmp_clk is
       recorded but not timed, because OpenSTA forms no data path to a clock's own port.
     - flow_unconstrained in ``signoff run``, 0 endpoints, and the path behind each slack in
       the README.
   * - R27
     - The stated power and VDDD come from kit cell netlists without junction areas or wiring
       capacitance, so silicon draws more.
     - misleads
     - The figures are stated with these conditions and code 411.
     - ``power`` in ``signoff run``.
