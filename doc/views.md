# Control views and reference runs

The control `ashkip_ctrl` is simulated in two views with the same subcircuit name and ports.
The transistor view is the synthesised gate netlist as the kit's transistor-level cells
(build/ctrl/ashkip_ctrl.spice). The co-simulated view runs the same gate netlist on the kit's
functional models in Icarus through XSPICE `d_cosim`, with a kit gate on every pin
(spice/ashkip_ctrl_cosim.spice). The analog core is transistors in both. The runs below check
that the co-simulated view, which the CI benches use, converts and counts as the transistor view
does, and cover two findings of the design review (R5 and R6) that need runs outside CI.

Every run here was made through `signoff sim views/ashkip_views.toml BENCH --corner CORNER`, one
ngspice thread a run. That configuration includes the locked limits and holds only these benches,
so `signoff run` on signoff/ never runs them. The circuit changed while the runs were made, so
each table names the version that it ran on.

| version | array | wire loads | PMOS of `top_reset` |
|---|---|---|---|
| pre-layout | `cdac_half` schematic | estimated for the whole array | low threshold (pfet_01v8_lvt) |
| drawn, first | extracted netlist of the drawn `cdac_half` | routes outside the array | low threshold (pfet_01v8_lvt) |
| current | extracted netlist of the drawn `cdac_half` | routes outside the array | standard threshold (pfet_01v8) |

## Run time

| view | deck settings | CPU a frame, tt | CPU a frame, ss_cold |
|---|---|---|---|
| transistor, setting A | KLU, Gear, reltol 1e-3, chgtol 1e-16, 10 ns step ceiling | 382 s | 399 s |
| transistor, setting C | setting A with a 1 ns step ceiling | 755 s | 820 s |
| transistor, setting B | sparse, trapezoidal, reltol 1e-4, default chgtol, 0.2 ns step ceiling | about 3,500 s | not run |
| transistor, setting D | sparse, trapezoidal, reltol 1e-4, default chgtol, 1 ns step ceiling | 1,386 s | not run |
| transistor, setting E | KLU, trapezoidal, reltol 1e-4, default chgtol, 1 ns step ceiling | 707 to 725 s | not run |
| co-simulated | KLU, Gear, reltol 1e-3, 10 ns step ceiling, `set xtrtol=7` | 36 s | 27 s |

CPU is the user and system time of the whole `signoff sim` call (netlist expansion and the
measurement included) over the frames simulated, taken with /usr/bin/time while other
simulations shared the machine. The setting A, setting C and co-simulated figures come from the
`gates` runs below (8.2 frames, 6,201 s for setting C at tt and 6,727 s at ss_cold), setting B
from `dacforce_b` on the pre-layout version (7,786 s for 2.2 frames), and settings D and E from
their `gates` runs (3.2 frames, 4,469 s and 2,278 s) and `dacforce` runs (4.2 frames, 5,837 s
and 3,052 s). The D and E runs and the setting C run at ss_cold ran side by side, five at once.

## Cycle-by-cycle comparison

`make sim-gates` runs scripts/sim_gates.sh. It writes the stimulus (`python3 -m
ashkip_meas.views stimulus gates`), runs the benches `gates_c` (transistor view, setting C) and
`gates_cosim` at tt and ss_cold, and compares the records. The stimulus releases reset and then
drives eight frames. The runs below before setting C used `gates_transistor` (setting A).

| frame | input (code or forced flip) | FULL | DACFORCE | expected mode |
|---|---|---|---|---|
| 0 | 301 | low | low | full, first after reset |
| 1 | 722 | high | low | full (FULL) |
| 2 | 1018 | low | low | full, first after FULL falls |
| 3 | 1018 | low | low | windowed |
| 4 | 2 LSB above the flip of 512, codes 512 and 520 alternating | low | high | forced |
| 5 | 2 LSB below the flip of 768, codes 768 and 760 alternating | low | high | forced |
| 6 | 5 | low | low | full, first after DACFORCE falls |
| 7 | 5 | low | low | windowed |

FULL and DACFORCE move in cycle 6 of the frame before, the input in cycle 3 of the frame before,
and each forced code half a cycle before the edge that loads it. The pins DOUT[9:0], EOC, WIN and
CMP_OUT are read 20 ns before every rising CLK edge, 98 readings a run (the reset state and 97
cycles). `python3 -m ashkip_meas.views compare` lists every reading at which the two views differ
and their count. It refuses a record whose frames are not exactly 12 cycles long, that lacks a
vector, ends early, or holds a level between 10 % and 90 % of VDD at a reading. The post of each
run also scores the six results against the ideal code (ashkip_meas.conversion, window clamp
included), checks every forced code's CMP_OUT against the expected decision, and, in the
transistor view, reads the cycle counter (next section).

| corner | version, transistor run | version, co-simulated run | readings | differing | code error | CMP_OUT wrong |
|---|---|---|---|---|---|---|
| tt | pre-layout, setting A | pre-layout | 98 | 0 | 0 LSB | 0 of 20 |
| ss_cold | drawn, first, setting A | current | 98 | 0 | 0 LSB | 0 of 20 |
| tt | current, setting A | current | refused | | | |
| tt | current, setting C | current | 98 | 0 | 0 LSB | 0 of 20 |
| ss_cold | current, setting C | current | 98 | 0 | 0 LSB | 0 of 20 |

Both views gave codes 301, 722, 1018, 1018, 5 and 5 (modes F F F W F W) wherever a record was
accepted. The first ss_cold pair ran on two versions that differ in the PMOS of `top_reset`
only, because that cell changed between the two runs; the setting C pair at ss_cold ran both
views on the current version. The setting A run of the current version at tt
lost a count in frame 2, so its record was refused (next section). The setting C run of the same
version and stimulus counted every cycle and read the same as the co-simulated view at all 98
readings, and so did the setting C run of the current version at ss_cold.

## Frame length in the transistor view

The first transistor-view run of the dacforce bench at tt ran a 13-cycle first frame (Design
failures, "Simulation: a counter flip-flop raced through at a clock edge"). Every transistor-view
deck here saves the four bits of the cycle counter, and `python3 -m ashkip_meas.views counter`
reads them in both halves of every cycle. A count that is lost or doubled, or a register that
moves at a falling edge, shows as a reading that differs from the cycle's number.

| setting | solver | integration | reltol | chgtol | step ceiling |
|---|---|---|---|---|---|
| A | KLU | Gear | 1e-3 | 1e-16 | 10 ns |
| C | KLU | Gear | 1e-3 | 1e-16 | 1 ns |
| B | sparse | trapezoidal | 1e-4 | 1e-14 (default) | 0.2 ns |
| D | sparse | trapezoidal | 1e-4 | 1e-14 (default) | 1 ns |
| E | KLU | trapezoidal | 1e-4 | 1e-14 (default) | 1 ns |

| run | setting | corner | version | frames checked | result |
|---|---|---|---|---|---|
| `gates_transistor` | A | tt | pre-layout | 8 | every frame 12 cycles |
| `gates_transistor` | A | ss_cold | drawn, first | 8 | every frame 12 cycles |
| `gates_transistor` | A | tt | current | 8 | frame 2 lasts 13 cycles: count 1 held at the edge at 21.234 us |
| `dacforce_a` | A | tt | current | 8 | frame 3 lasts 13 cycles: count 5 held at the edge at 34.055 us |
| `gates_c` | C | tt | current | 8 | every frame 12 cycles |
| `dacforce_c` | C | tt | current | 8 | every frame 12 cycles |
| `gates_c` | C | ss_cold | current | 8 | every frame 12 cycles |
| `dacforce_b`, first two frames | B | tt | pre-layout | 2 | every frame 12 cycles |
| `gates_b`, first three frames | B | tt | current | 3 | not finished: stopped after 4.1 hours of CPU |
| `dacforce_b`, first four frames | B | tt | current | 4 | not finished: stopped after 4.1 hours of CPU |
| `gates_d`, first three frames | D | tt | current | 3 | every frame 12 cycles |
| `dacforce_d`, first four frames | D | tt | current | 4 | every frame 12 cycles |
| `gates_e`, first three frames | E | tt | current | 3 | every frame 12 cycles |
| `dacforce_e`, first four frames | E | tt | current | 4 | every frame 12 cycles |

Setting A lost a count in both transistor-view runs of the current version at tt. The dacforce
case was run again with CLK, the control's main clock (the output of `main_gate`) and the counter
nets saved at every time point, and it lost the same count at the same edge. At that edge the Q
output of the counter's bit 0 flip-flop (sky130_fd_sc_hd__dfstp_1) fell from 1.80 V to 0.19 V
in the two time points after an 8.6 ns step that ended at the CLK breakpoint. CLK and
the main clock were still at 0 V, the D input (the inverted Q) was steady, and a set would have
driven Q high, not low. The clock edge came 0.63 ns later and toggled bit 0 back to 1. Bit 1,
whose D input had followed the wrong bit 0, stayed low, so the count read 5 for two cycles. The
gates case shows the same pattern in its 5 ns record, with bit 0 low 1 ns after the edge and high
again 6 ns after it.

A flip-flop output that moves while its clock, data and set inputs are steady has no cause in
the circuit, so the lost count is an error of the simulation under setting A and not a fault of
the control. Setting A alone therefore cannot show that the transistor view counts correctly, and
a record that setting A refuses says nothing about the control.

Setting C is setting A with the step ceiling cut from 10 ns to 1 ns, so that no step can carry
the counter across a clock edge in two time points. It ran both stimuli whole on the current
version at tt, and every frame of both lasted 12 cycles, including the frames and edges where
setting A had lost its count. The `dacforce_c` run read a worst flip error of 0.056 LSB with no
CMP_OUT decision other than the expected one, the same figure that the co-simulated `dacforce`
bench gives at tt (0.0564 LSB). Setting C costs about twice the CPU of setting A.

Setting B shares nothing with setting A but the circuit. It costs about 3,500 s of CPU a frame
on the pre-layout version, so it runs only on the first frames of each stimulus, past the edges
where setting A lost its count. Its two pre-layout dacforce frames gave all twenty CMP_OUT
decisions as expected, and the flip of code 128 interpolated from the top plates lies 0.02 LSB
from the ideal before any offset is removed. On the current version the runs over three and
four frames had not ended after 4.1 hours of CPU each and were stopped, so no record of setting
B covers an edge at which setting A lost its count.

Settings D and E take setting B's integration method, reltol and chgtol with setting C's 1 ns
ceiling, D on the sparse solver and E on KLU. They share with setting C only the ceiling (and E
the solver), so a count that holds under C, D and E does not rest on Gear integration, on
chgtol 1e-16 or on the looser reltol. Each ran the first three frames of the comparison stimulus
and the first four of the dacforce stimulus on the current version at tt, which hold both edges
where setting A lost its count (21.234 us and 34.055 us). All four runs counted every cycle, and
at both edges the counter read 2 (after 1) and 6 (after 5) at the first 4 ns reading after the
edge. The 38 readings of the three comparison frames (the reset state and 37 cycles)
were the same in D, in E and in the co-simulated run at tt (`python3 -m ashkip_meas.views
compare ... --frames 3`, 0 differing in each). So the count of the transistor view holds under
three settings that differ in integration, tolerances and solver, all with a 1 ns step
ceiling, and the lost count of setting A is an error of its 10 ns ceiling.

The DC operating point at the start of these runs differs between the solvers. An operating
point of the comparison deck alone, once with each solver, left the comparator's latch and the
bench's output-load flip-flops at their metastable midpoints with the sparse solver, and at a
rail (or a different midpoint) with KLU. No node of the control differed by more than 50 mV, and
the readings of D and E agree from the reset state on.

## Input step across the frame

`make step-sweep` runs scripts/step_sweep.sh. The bench `step` holds the input at a mid-code,
converts a full and a windowed frame, and steps the input by 800 LSB in cycle `step_cycle` of the
third frame (full), 200 ns after that cycle's falling edge, with a 2 ns edge. In cycle 1 the step
then lands after the sample and before the first trial code, where the top plates float. A fourth
frame (windowed) follows. Each corner and direction is one sweep of `step_cycle` from 0 to 11
through `--at`, co-simulated control. Every code is scored by ashkip_meas.conversion against the
ideal code of the input at its sampling instant, with the window clamp.

| corner | version | step | codes, step in cycle 0 | codes, step in cycles 1 to 11 | worst error |
|---|---|---|---|---|---|
| tt | drawn, first | 100 to 900 | 100, 100, 900, 900 | 100, 100, 100, 131 | 0 LSB |
| tt | drawn, first | 900 to 100 | 900, 900, 100, 100 | 900, 900, 900, 868 | 0 LSB |
| ff_hot | current | 100 to 900 | 99, 99, 900, 900 | 99, 99, 99, 130 | 1 LSB |
| ff_hot | current | 900 to 100 | 900, 900, 99, 99 | 900, 900, 900, 868 | 1 LSB |

The codes are those of the four frames (full, windowed, full with the step, windowed). Every one
of the 48 runs was within the limit of 2 LSB, and in each run of a row the codes were the same
for every cycle listed. The 1 LSB at ff_hot is code 100 read as 99 with no step near it as well,
so it is not caused by the step. The twelve runs of one corner and direction took 1,148 to
1,557 s of CPU.

## Full-scale step into a windowed frame

The bench `step_window` of `make step-sweep` holds the input at a mid-code, converts frames 0 to 2
(full, windowed, full) and steps the input across the full scale 600 ns before windowed frame 3
samples, with a 2 ns edge. Frame 3 still holds the window of the old code, so its DAC sits about
940 LSB from the new input for the whole frame, and full frame 4 converts the new input. It runs
at ss_cold and ff_hot with the co-simulated control, the schematic leaves and the extracted array,
and with the solver setting of the quiet bench (no `xtrtol`). ashkip_meas.step_window reads the
codes and the top plates from the sample of frame 3 to the sample of frame 4.

| corner | step | windowed code (window edge) | next full code (ideal) | TOPP, V | TOPP above VDD / below VSS, us | TOPN, V | TOPN above VDD / below VSS, us |
|---|---|---|---|---|---|---|---|
| ss_cold | 1000 to 20 | 960 (960) | 20 (20) | 0.68 to 2.08 | 8.01 / 0.00 | -0.62 to 0.91 | 0.00 / 8.01 |
| ss_cold | 20 to 1000 | 63 (63) | 1000 (1000) | -0.63 to 0.91 | 0.00 / 8.01 | 0.68 to 2.07 | 8.01 / 0.00 |
| ff_hot | 1000 to 20 | 960 (960) | 20 (20) | 0.71 to 2.04 | 0.02 / 0.00 | -0.57 to 0.85 | 0.00 / 8.01 |
| ff_hot | 20 to 1000 | 63 (63) | 1000 (1000) | -0.58 to 0.85 | 0.00 / 8.01 | 0.71 to 2.02 | 0.02 / 0.00 |

The windowed result saturates at its window's edge and the next full code is exact in all four
runs. The top plates leave the rails from cycle 2 to the end of the frame, 8.0 us. The low plate
reaches 0.58 to 0.63 V below VSS, which forward-biases the drain junctions of the top-plate reset
switches beyond the +0.3 V body bias for which the kit's 1.8 V device models are valid. At ss_cold
the high plate reaches 2.08 V against a 1.62 V supply, so the off plate-to-plate switch of
`top_reset` holds 2.7 V from drain to source and the off switches to VCM up to 2.25 V from gate to
drain, beyond the 1.95 V of the kit's 1.8 V devices. At ff_hot the high plate is pulled back to
VDD within 20 ns by the PMOS junctions, which conduct at 125 C. The comparator's input pair stays
within its ratings, because its sources follow the high gate while the comparator is reset.

No mitigation is built, and the limits are passed for as long as the condition below holds (Design
failures, Top plates beyond the rails after a full-scale step). The plates leave the rails only
when the input lies more than about 730 LSB from a trial code of the windowed frame. This needs a
step of at least that size between two consecutive samples, with the window on. The datasheet
states the condition.

## Far forced code at ff_hot

The bench `r5` forces the dacforce bench's eight frames and then the two frames of code 768
again, with code 128 forced in the first bit cycle in place of 768 (stimulus from `python3 -m
ashkip_meas.views stimulus r5 > build/views/r5.spice`). While 128 is applied to an input at the
flip of 768 the top plates are driven about 1.8 V apart, past both rails. Flips are taken from
V(TOPN) - V(TOPP) in the cycles that force the carry from the third bit cycle on, the same cycles
in both orders. The move of the 768 flip is the change of that difference at each input over the
slope of the bench-order pair, because the move is larger than the 4 LSB bracket.

| code | flip error, bench order | flip error, code 128 first |
|---|---|---|
| 128 | 0.037 LSB | -3.369 LSB |
| 256 | 0.028 LSB | -3.378 LSB |
| 512 | -0.011 LSB | -3.417 LSB |
| 768 | -0.054 LSB | 10.164 LSB |

This is the current version, co-simulated control. Errors are after removing the mean of the
four. The far code moved the flip of 768 by 12.94 LSB at the lower input and 14.31 LSB at the
upper, and nine of the twenty CMP_OUT decisions of those two frames were wrong, so a tester would
read the move. In the bench's own order no decision was wrong. The same run on the pre-layout
version moved the flip by 15.17 and 16.72 LSB (error 11.92 LSB, bench order 0.039 LSB). This
confirms the rule of the test procedure that the forced codes of a frame stay within about 450
codes of the sampled input. The run took 381 s of CPU for 10.2 frames.

## Runs that failed or were not made

- `gates_cosim` at ss_cold, first attempt (pre-layout version, co-simulated view with a 0.1 ns
  output delay): ngspice printed "XSPICE time is behind vtime" and "Error: time reversal" in the
  Icarus shim at 2.806 us and 24.44 us, so signoff voided the run. The run was repeated after
  the view took its 10 ns output delay, without the error.
- The step sweep was first started before the array was drawn. Its runs after the gate netlist
  was rebuilt stopped at scripts/check_cosim.sh because the Icarus image was older than the
  netlist, and the whole sweep was repeated after `make ctrl`.
- The full-scale steps into a windowed frame ran at ss_cold and ff_hot only, as one
  `signoff sim` run each, 278 to 294 s of wall time a run with other runs sharing the machine
  (CPU time was not measured).
- Not run: the step sweep at tt on the current version, the dacforce stimulus in the
  transistor view at ss_cold on the current version, and settings B, D and E at ss_cold.
