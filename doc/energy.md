# Energy

The converter draws its power from three supplies. The reference (VREFP, with VREFN at 0 V)
charges the bottom plates of the two arrays, VDDD feeds the control and the core's drivers and
switch gates, and VDDA feeds the comparator and its clock buffer. The power row of the
specification is measured by the `power` bench at tt over the full and the windowed frame that
follow reset, at code 411, with the control as kit transistors (Control views in the README).
The reference share depends on the input code. The control's cells and the core's code, track and
hold drivers are the kit's cell netlists, which carry no junction areas and no wiring capacitance,
and the control's routing is not in the deck. Every VDDD figure in this record, and every total
that includes one, is therefore lower than the draw on silicon.

## Breakdown

`make breakdown` runs the `power` bench once more at tt on copies of the core and the control in
which a zero-volt source stands between each supply and each group of blocks, and between each
bottom net and each kind of block on it (`scripts/split_supplies.py` writes the copies and the
deck into `build/breakdown/`, and `ashkip_meas.breakdown` reads the run). Nothing else in the
circuit changes, so the run's total equals the `power` bench's. A bit's reference energy is
shared among the branches of its bottom net while its switch holds it on VREFP (HOLD and its code
driver high), each branch taking VREFP times the charge that it draws in that time. Of the
array's share, its own wiring to VSS and its wiring between bottom nets are taken from the
extracted array's capacitances and the saved bottom-net voltages, and the rest is the array's
capacitors to the top plate with the top plate's own load.

Both runs below are on the extracted leaves. The first is on the design of 7788b58 (every
register of the control clocked in every cycle, the estimated routes between the blocks), the
second on bebcb31 (the frame clock gate, the drawn routes).

| supply and group | first run, uW | second run, uW |
|---|---|---|
| VREFP, array capacitors and top plate | 4.463 | 4.463 |
| VREFP, array wiring to VSS | 0.584 | 0.584 |
| VREFP, array wiring between bottom nets | 0.687 | 0.687 |
| VREFP, routes between the blocks | 0.037 | 0.013 |
| VREFP, sampling switch junctions | 0.017 | 0.017 |
| VREFP, reference switch junctions and gates | 0.020 | 0.020 |
| VREFP, total | 5.796 | 5.773 |
| VDDD, control registers (47) | 1.193 | 0.879 |
| VDDD, control clock inverter and clock gates | 0.420 | 0.352 |
| VDDD, control logic | 0.455 | 0.481 |
| VDDD, control gates that drive an output | 0.007 | 0.007 |
| VDDD, gates inside the 42 reference switches | 0.138 | 0.137 |
| VDDD, DAC enable drivers | 0.094 | 0.097 |
| VDDD, code drivers | 0.066 | 0.066 |
| VDDD, sampling enables | 0.063 | 0.063 |
| VDDD, top-plate reset and the sampling switch wells | -0.003 | -0.003 |
| VDDD, total | 2.433 | 2.079 |
| VDDA, comparator and its clock buffer | 0.509 | 0.511 |
| VCM | -0.004 | -0.004 |
| total | 8.734 | 8.359 |

The meters of the 20 bottom nets add up to 5.805 uW against the reference's own 5.796 uW in the
first run (5.781 against 5.773 uW in the second), and their branches leave 0.003 uW unassigned.
The VDDD groups add up to the supply's figure within 0.0002 uW. Worked with ideal capacitors at
code 411 the array takes 4.34 uW (Ashkip architecture, Drawn core and energy), so its capacitors
and top plate cost 0.12 uW more than ideal. The 0.84 uW of the reference that had
no owner is almost all the array's own bottom wiring between bottom nets, 0.69 uW, mostly
between neighbouring bits (B8 and B7 share 0.33 pF, B7 and B6 0.22 pF), which costs energy
whenever two such bits sit on opposite references. The routes and the junctions of both switch
kinds take 0.05 uW together. On VDDD the control's registers and clock gates take 1.23 uW, and
the core's own drivers and switch gates 0.36 uW.

## Cuts

The mode and result registers of the control (18 of its 47) change only where a frame ends. They
are clocked by a clock gate of their own, enabled by the frame's last cycle, which took the
registers from 1.19 to 0.88 uW and the clock gates from 0.42 to 0.35 uW. The drawn routes between
the blocks are lighter than the estimates (2 to 13 fF a bottom net against 10 fF), which took
0.023 uW off the reference. These two changes are the difference between the two runs above,
8.73 against 8.36 uW.

Three smaller cuts to VDDD followed, which the `power` bench of CI at 6149b3f measured together:

- the distance and CMP_OUT registers, which hold through the windowed frames' sleeping cycles,
  take the SAR register's gated clock, at no cost in cells;
- the NAND and NOR gates inside each of the 42 reference switches, which drive one switch gate
  each, went to the minimum width of 0.42 um, which cut the load on the code, HOLD and HOLDB
  lines by 33 %, 26 % and 30 % (Layout, dac_switch);
- the pfet of each of the 84 sampling switches went from 2 to 1 um wide, halving the gate area
  that ENB drives, with the worst on-resistance at ss_cold going from 16.8 to 28.1 kOhm
  (limit 65 kOhm).

The reference switches themselves were tried at the minimum width too. Their own bench still
settled in time, but the converter's trials at ss_cold then missed `model_dc`'s noise row (Design
failures, dac_switch at minimum width), so they keep 1 and 0.5 um.

With all of them, `power` read 8.23 uW at tt: VREFP 5.77, VDDD 1.95 and VDDA 0.51 uW. The three
small cuts took VDDD from 2.08 to 1.95 uW. They were not run through the breakdown, so their
shares by group are not known one by one.

Further gating of the control does not pay. A clock gate costs about 0.03 pJ of its own in every
cycle (the kit's tt Liberty), close to one register's clock, and the registers still clocked in
every cycle (the cycle counter, the SAR and window registers and the track and hold registers)
change in most cycles or are too few to share a gate.

## Budget

The goal beyond the specification is 6 uW at tt. Its budget by supply, against CI at 6149b3f:

| supply | now, uW | budget, uW | what the budget needs |
|---|---|---|---|
| VREFP | 5.77 | 3.4 | charge recycling between the P and N bottom plates of a toggling bit, about half of the array's share, and the array's bottom wiring redrawn with wider spacing between bits |
| VDDD | 1.95 | 2.1 | met in `power`, without the kit cells' junctions and wiring |
| VDDA | 0.51 | 0.5 | the comparator's 127 fF of drawn wiring shortened |
| total | 8.23 | 6.0 | |

Charge recycling is a change of switching scheme and needs its own review before it is built.
The comparator cannot shrink much further toward its noise budget, because its offset sigma
(1.73 mV) would reach its 3 mV budget at a third of today's input pair area.
