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
so `signoff run` on signoff/ never runs them. Unless a table says otherwise the array is the
extracted netlist of the drawn `cdac_half`, with the routes outside it from `wireloads`.

| view | deck settings | CPU a frame (tt) | CPU a frame (ss_cold) |
|---|---|---|---|
| transistor | KLU, Gear, reltol 1e-3, chgtol 1e-16, 10 ns step ceiling | 382 s | 399 s |
| co-simulated | KLU, Gear, reltol 1e-3, 10 ns step ceiling, `set xtrtol=7` | 36 s | 27 s |

CPU is the user and system time of the whole `signoff sim` call (netlist expansion and the
measurement included) over the 8.2 frames that a `gates` run simulates, taken with
/usr/bin/time while other simulations shared the machine. The tt figures come from the runs
made before the array was drawn (see below).

## Cycle-by-cycle comparison

`make sim-gates` runs scripts/sim_gates.sh. It writes the stimulus (`python3 -m
ashkip_meas.views stimulus gates`), runs the benches `gates_transistor` and `gates_cosim` at tt
and ss_cold, and compares the records. The stimulus releases reset and then drives eight frames.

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
transistor view, reads the cycle counter (below).

| corner | circuit | readings | differing | codes within | CMP_OUT wrong | counter errors |
|---|---|---|---|---|---|---|
| tt | schematic array, estimated wire loads | 98 | 0 | 0 LSB | 0 of 20 | 0 |
| ss_cold | extracted array | 98 | 0 | 0 LSB | 0 of 20 | 0 |

Both views gave codes 301, 722, 1018, 1018, 5 and 5 (modes F F F W F W) at both corners. The tt
pair was run before the array was drawn and a rerun on the extracted array has not been made
yet.

## Frame length in the transistor view

The first transistor-view run of the dacforce bench at tt ran a 13-cycle first frame (Design
failures, "Simulation: a counter flip-flop raced through at a clock edge"). The transistor view
is now checked with two independent solver settings. Every transistor-view deck saves the four
bits of the cycle counter, and `python3 -m ashkip_meas.views counter` reads them in both halves
of every cycle. A count that is lost or doubled, or a register that moves at a falling edge,
shows as a reading that differs from the cycle's number.

| setting | solver | integration | reltol | chgtol | step ceiling |
|---|---|---|---|---|---|
| A | KLU | Gear | 1e-3 | 1e-16 | 10 ns |
| B | sparse | trapezoidal | 1e-4 | 1e-14 (default) | 0.2 ns |

| run | setting | corner | frames checked | counter errors | frame lengths |
|---|---|---|---|---|---|
| `gates_transistor` | A | tt | 8 | 0 | all 12 |
| `gates_transistor` | A | ss_cold | 8 | 0 | all 12 |
| `dacforce_a` (the dacforce stimulus) | A | tt | | | |
| `dacforce_b` (its first two frames) | B | tt | 2 | 0 | both 12 |

Setting B costs about 3,500 s of CPU a frame (7,786 s for 2.2 frames), so it ran on the first
two frames of the dacforce stimulus only, the frames where the lost cycle had been seen. Its
twenty CMP_OUT decisions were all as expected, and the flip of code 128 interpolated from its top
plates lies 0.02 LSB from the ideal before any offset is removed. The `dacforce_b` run was made
before the array was drawn (schematic array, estimated wire loads).

## Input step across the frame

`make step-sweep` runs scripts/step_sweep.sh. The bench `step` holds the input at a mid-code,
converts a full and a windowed frame, and steps the input by 800 LSB in cycle `step_cycle` of the
third frame (full), 200 ns after that cycle's falling edge, with a 2 ns edge. In cycle 1 the step
then lands after the sample and before the first trial code, where the top plates float. A fourth
frame (windowed) follows. Each corner and direction is one sweep of `step_cycle` from 0 to 11
through `--at`, co-simulated control. Every code is scored by ashkip_meas.conversion against the
ideal code of the input at its sampling instant, with the window clamp.

| corner | step | cycle 0 | cycles 1 to 11 | worst error |
|---|---|---|---|---|
| tt | 100 to 900 | 100, 100, 900, 900 | 100, 100, 100, 131 | 0 LSB |
| tt | 900 to 100 | 900, 900, 100, 100 | 900, 900, 900, 868 | 0 LSB |
| ff_hot | 100 to 900 | 99, 99, 900, 900 | 99, 99, 99, 130 | 1 LSB |
| ff_hot | 900 to 100 | 900, 900, 99, 99 | 900, 900, 900, 868 | 1 LSB |

The codes are those of the four frames (full, windowed, full with the step, windowed), and every
one matched the ideal code within the limit of 2 LSB in all 48 runs. The 1 LSB at ff_hot is code
100 read as 99 with no step near it as well, so it is not caused by the step. The twelve runs of
one corner and direction took 1,148 to 1,557 s of CPU.

## Far forced code at ff_hot

The bench `r5` forces the dacforce bench's eight frames and then the two frames of code 768
again, with code 128 forced in the first bit cycle in place of 768. While 128 is applied to an
input at the flip of 768 the top plates are driven about 1.8 V apart, past both rails. Flips are
taken from V(TOPN) - V(TOPP) in the cycles that force the carry from the third bit cycle on, the
same cycles in both orders. The move of the 768 flip is the change of that difference at each
input over the slope of the bench-order pair, because the move is larger than the 4 LSB bracket.

| code | flip error, bench order | flip error, code 128 first |
|---|---|---|
| 128 | 0.037 LSB | -3.369 LSB |
| 256 | 0.028 LSB | -3.378 LSB |
| 512 | -0.011 LSB | -3.417 LSB |
| 768 | -0.054 LSB | 10.164 LSB |

Errors are after removing the mean of the four. The far code moved the flip of 768 by 12.94 LSB
at the lower input and 14.31 LSB at the upper, and nine of the twenty CMP_OUT decisions of those
two frames were wrong, so a tester would read the move. In the bench's own order no decision was
wrong. The same run on the schematic array with estimated wire loads, before the array was drawn,
moved the flip by 15.17 and 16.72 LSB (error 11.92 LSB, bench order 0.039 LSB). This confirms the
rule of the test procedure that the forced codes of a frame stay within about 450 codes of the
sampled input. The run took 381 s of CPU for 10.2 frames.

## Runs that failed or were not made

- `gates_cosim` at ss_cold, first attempt: ngspice printed "XSPICE time is behind vtime" and
  "Error: time reversal" in the Icarus shim at 2.806 us and 24.44 us, so signoff voided the run.
  That was the co-simulated view with a 0.1 ns output delay. The run was repeated after the view
  took its 10 ns output delay, without the error.
- Step-sweep runs after the gate netlist was rebuilt stopped at scripts/check_cosim.sh because
  the Icarus image was older than the netlist. They were repeated after `make ctrl`.

## Lost cycle on the extracted array

Two later transistor-view runs at tt with setting A, both on the extracted array, lost a count
of the cycle counter, so the frame with the loss ran 13 cycles and their posts refused the
records.

| run | stimulus | where | counter |
|---|---|---|---|
| `dacforce_a` | the dacforce bench's nine frames | rising CLK edge at 34.05 us, cycle 6 of frame 3 | held at 5 |
| `gates_transistor` | the eight frames above | rising CLK edge at 21.23 us, cycle 2 of frame 2 | held at 1 |

Each time the counter kept its state through one rising edge and counted on from there. The same
`gates` stimulus at tt on the schematic array, and at ss_cold on the extracted array, counted every
cycle, and the co-simulated view cannot lose a cycle. The array is not connected to the counter,
so only the step control of the whole circuit, or the comparator's decision reaching the control,
differs between the runs at tt. Which of the simulator and the circuit is at fault has not been
found. The comparison of the two views therefore does not yet count, and the case is listed in
signoff/pending. Setting B had been run on the first two frames of the dacforce stimulus only,
which hold no loss in either setting. A run of setting B on four frames was started but has not
ended.
