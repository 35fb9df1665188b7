# Ashkip datasheet

Ashkip is a 10-bit, 104 kS/s, fully differential successive-approximation ADC for slow sensor
channels on SKY130 (sky130A). It runs from a single 1.62 to 1.98 V supply over -40 to 125 C, with
a 1.248 MHz clock and a 1.5 V differential reference, which give a full scale of 3.0 Vpp
differential and an LSB of 2.93 mV.

The converter saves comparator energy by reduced switching. Conversions alternate between two
modes. A full conversion resolves all ten bits. The windowed conversion that follows takes a base
code, the previous result less 32 clamped to 0 to 960, and resolves only a 6-bit window above it,
so the window spans the previous result less 32 to the previous result plus 31. During the four
bit cycles that it skips, the comparator clock and the SAR register clock are gated. An input
outside the window saturates at the window's edge and raises OVR, so a windowed result is exact
only while the input rises by at most 31 LSB or falls by at most 32 LSB between samples. A
full-scale sine meets this below 31 fs/(1024 pi), about 1.00 kHz. The specification's test
sine, -0.5 dBFS at 1028.3 Hz, moves at most 30 LSB a sample and stays inside.

With QUIET high, a slow input is converted with a narrower window still. A windowed conversion
whose two preceding results differ by at most 3 LSB resolves a 4-bit window, the previous result
less 8 to the previous result plus 7, and gates the comparator for six of its ten bit cycles.

The analog core is two binary arrays of 512 MIM units (one for each input), transmission-gate
sampling switches on the bottom plates, a top-plate reset to VCM, bottom-plate switches to VREFP
and VREFN, and a StrongARM comparator with an SR latch. The control is synthesised to
sky130_fd_sc_hd cells.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA | supply | comparator and its clock buffer |
| VDDD | supply | control logic and switch drivers |
| VSS | ground | common ground |
| VREFP, VREFN | reference | 1.5 V and 0 V, charge the array bottom plates |
| VCM | reference | 0.75 V, resets the top plates |
| VINP, VINN | analog input | 3.0 Vpp differential full scale around VCM |
| CLK | input | 1.248 MHz conversion clock, 12 cycles a conversion |
| RST_N | input | reset, active low; the first conversion after it is full |
| FULL | input | high forces a full conversion on every sample |
| DACFORCE | input | high selects the DAC-force test mode |
| DAC_CODE[9:0] | input | code forced in the DAC-force test mode |
| DOUT[9:0] | output | conversion result, straight binary |
| EOC | output | high for one cycle when DOUT is new |
| WIN | output | high when DOUT came from a windowed conversion (6-bit or narrow) |
| QUIET | input | high enables the narrow window on quiet inputs |
| OVR | output | high when every window decision of the conversion in DOUT went the same way, so the input may lie beyond the window |
| NARROW | output | high when DOUT came from a narrow (4-bit) window |
| CMP_OUT | output | comparator decision of the previous bit cycle |

Every input and output is a CMOS level on VDDD. VDDA and VDDD are separate pins so that the
comparator's energy can be measured alone, and they are normally tied to the same supply.

RST_N clears every register asynchronously, but it must be released in step with CLK, because
the control has no reset synchroniser. The timing of the control assumes that RST_N, FULL,
DACFORCE, QUIET and DAC_CODE come from registers on the same CLK, and that RST_N, FULL, DACFORCE
and QUIET change between 0.3 ns and 200 ns after a rising edge and DAC_CODE between 0.3 ns and 600 ns after
it. A reset released from an unrelated clock domain needs a two-stage
synchroniser on the chip side.

## Conversion timing

A conversion frame is 12 cycles of CLK, numbered 0 to 11. The input is tracked in cycles 0 and 1
and sampled at the falling CLK edge in cycle 1. Each bit cycle applies its trial code in the high
half of CLK and evaluates the comparator in the low half, and the decision is registered at the
next rising edge.

| cycles | full conversion | 6-bit windowed conversion | narrow conversion |
|---|---|---|---|
| 0 to 1 | track | track, base computed | track, base computed |
| 2 to 5 | bits 9 to 6 | standby, DAC at base + 32 | standby, DAC at base + 8 |
| 6 to 7 | bits 5 and 4 | window bits 5 and 4 | standby, DAC at base + 8 |
| 8 to 11 | bits 3 to 0 | window bits 3 to 0 | window bits 3 to 0 |

In standby the comparator clock and the SAR register clock are gated.

```
cycle      |  0  |  1  |  2  |  3  | ... | 10  | 11  |  0  |
CLK        |‾‾|__|‾‾|__|‾‾|__|‾‾|__|     |‾‾|__|‾‾|__|‾‾|__|
track      ‾‾‾‾‾‾‾‾‾‾‾|____________________________________|‾‾‾
                      ^ sample
cmp_clk    ___________ ___|‾|__|‾|_       __|‾|__|‾|________
EOC        ____________________________________________|‾‾‾‾‾|
DOUT, WIN  =========== previous result ================X new
```

DOUT, EOC, WIN, OVR and NARROW change at the rising CLK edge that starts the next frame, so a
result is read on the rising edge at the end of the cycle in which EOC is high. In a 6-bit
windowed frame cmp_clk has six pulses (cycles 6 to 11) instead of ten, and in a narrow frame four
(cycles 8 to 11). Conversions alternate full and windowed. The first conversion after reset,
every conversion while FULL is high and the first after FULL or DACFORCE falls are full. FULL,
DACFORCE and QUIET are sampled at the rising edge that starts cycle 0.

### Quiet mode

A windowed conversion is narrow when all of these hold at the rising edge that starts it:

- QUIET has been high at every rising edge from the one that loaded the earlier of the last two
  results up to this one;
- the last two results differ by at most 3 LSB;
- neither of them had OVR set;
- no forced frame and no reset came between them.

A narrow conversion takes base = clamp(previous result - 8, 0, 1008) and returns base + w, with w
from 0 to 15. It follows inputs that move up to 7 LSB a sample, so it suits slow sensor signals.
After reset with QUIET high the frames run full, 6-bit, full, narrow, full, narrow and so on while
the input stays quiet. A result with OVR set, a step of more than 3 LSB between the last two
results, QUIET low at any rising edge, a forced frame or a reset returns the next windowed
conversion to the 6-bit window. OVR is high after a windowed conversion (6-bit or narrow) whose
result lies at either edge of its window, because every decision then went the same way, and is
low after a full conversion.

### Input steps

A windowed conversion holds the DAC at the window of the previous result from cycle 2, before any
decision. When the input steps by more than about 730 LSB between two consecutive samples with
the window on, the top plates are driven past the supply rails until the end of that frame, up to
0.63 V below VSS and 0.46 V above VDD for 8.0 us at ss_cold. The result saturates at its window's
edge with OVR set, and the next full conversion is exact, but the switches of the top-plate reset
then exceed the voltage ratings of the kit's 1.8 V devices (junction forward bias above 0.3 V,
more than 1.95 V from drain to source or gate to drain). A system whose input can step this far
between samples holds FULL high, which keeps every trial code within 512 LSB of the input.

| parameter | value |
|---|---|
| CLK frequency | 1.248 MHz (801.3 ns a cycle) |
| conversion rate | 104 kS/s (12 cycles) |
| latency | 10.5 cycles (8.4 us) from the sampling edge to the edge that loads DOUT |
| tracking time | 1.2 us (cycle 0 rising edge to cycle 1 falling edge) |
| source impedance of the benches | 1 kOhm on each input |

## Electrical characteristics

Conditions are VDDA = VDDD = 1.62 to 1.98 V, -40 to 125 C, VREFP = 1.5 V, VREFN = 0 V,
VCM = 0.75 V, CLK at 1.248 MHz and a 1 kOhm source on each input. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V,
125 C, low resistance and capacitance). Min and max are the least and greatest over the three
corners, and typ is tt. Every figure comes from `signoff run signoff/ashkip.toml` through
`.ci/run` unless the run column says otherwise. Every leaf cell of the core (the array, the
comparator, the reference and sampling switches and the top-plate reset) is the extracted layout
in every run, and the routes between them come from the drawn core's extraction. Model figures come from the real-number model, whose
parameters the same run took from the blocks at that corner.

| parameter | conditions | min | typ | max | limit | from | run |
|---|---|---|---|---|---|---|---|
| resolution | | | 10 bit | | | | |
| conversion rate | 12 CLK cycles a conversion | | 104 kS/s | | | | |
| SNDR | -0.5 dBFS, 1028.3 Hz, reduced switching | 60.88 dB (ff_hot) | 61.13 dB | 61.28 dB (ss_cold) | at least 56 dB at ss_cold | model | `model` |
| SFDR | same record | 83.15 dB (ss_cold) | 83.19 dB | 84.70 dB (ff_hot) | at least 70 dB (stretch) | model | `model` |
| ENOB | same record | 9.821 bit (ff_hot) | 9.862 bit | 9.888 bit (ss_cold) | | model | `model` |
| ENOB at 125 C | same record, each corner's process and supply | 9.821 bit (ff_hot) | 9.826 bit | 9.838 bit (ss_cold) | at least 9.3 bit (stretch) | model | `model` |
| DNL, code histogram | ramp, 16 conversions a code, every code | 0.19 LSB (ss_cold) | 0.25 LSB | 0.31 LSB (ff_hot) | | model | `model` |
| INL, code histogram | same ramp, end points | 0.13 LSB (ss_cold) | 0.19 LSB | 0.19 LSB | | model | `model` |
| missing codes | same ramp | | 0 | 0 | | model | `model` |
| DC code error | codes 5, 301, 722 and 1018, full and windowed | 0 LSB | 0 LSB | 0 LSB | at most 2 LSB | transistors | `dc` |
| conversion code error | sine near the window limit, step beyond the window and back | 1 LSB | 1 LSB | 1 LSB | at most 2 LSB | transistors | `conv` |
| code error with QUIET high | slow ramp with narrow frames, step beyond the narrow window | 0 LSB | 0 LSB | 0 LSB | at most 2 LSB (project) | transistors | `quiet` |
| unresolved comparator decisions | every evaluation of `dc`, `conv` and `dacforce` | 0 | 0 | 0 | 0 (project) | transistors | `dc`, `conv`, `dacforce` |
| DNL at the major carries | 20 fixed-seed mismatch samples, untrimmed | | | 0.096 LSB (tt) | at most 0.8 LSB | transistors | `dnl` |
| DAC-force flip error | carries 128, 256, 512, 768, common offset removed | 0.044 LSB (ff_hot) | 0.049 LSB | 0.054 LSB (ss_cold) | at most 1 LSB | transistors | `dacforce` |
| comparator input-referred noise | .noise estimate at the evaluation operating point, inputs loaded by the extracted arrays | 0.180 mV (ss_cold) | 0.230 mV | 0.311 mV (ff_hot) | at most 0.8 mV rms | transistors | `comp_noise` |
| comparator decision time | 0.1 LSB overdrive | 11.2 ns (ff_hot) | 13.9 ns | 21.0 ns (ss_cold) | | transistors | `comp_tran` in `model` |
| total power | 104 kS/s, reference charge included, code 411, the control's and drivers' kit cells without junction areas or wiring capacitance, so VDDD on silicon is higher. The reference share depends on the input code. | | 8.23 uW | | at most 20 uW | transistors | `power` |
| comparator energy ratio | windowed over full conversion, code 411 | | 0.569 | | at most 0.70 | transistors | `power` |
| comparator energy ratio | windowed over full conversion, mean over the `conv` sine | | 0.594 | | at most 0.70 (project) | transistors | `conv` |
| comparator energy ratio | narrow over full conversion | | 0.406 | | at most 0.45 (project) | transistors | `quiet` |
| narrow conversions | specification's sine with QUIET high, of 4,096 windowed | 301 (ss_cold) | 306 | 307 (ff_hot) | at least 100 (project) | model | `model` |
| SNDR change with QUIET high | same sine, against QUIET low | 0.007 dB (ss_cold) | 0.052 dB | 0.052 dB (tt) | at most 0.2 dB (project) | model | `model` |
| model against transistors | worst code difference on the `dc` inputs | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB | both | `model_dc` |
| model against transistors, trials | rms of the top-plate difference less the transistors', over the comparator noise | 1.053 (ff_hot) | 1.156 | 1.225 (ss_cold) | at most 1.6 (project) | both | `model_dc` |
| model against transistors, settling | the model's settling residue less the transistors', 256 LSB step | 0.006 LSB (ss_cold) | 0.009 LSB | 0.011 LSB (ff_hot) | at most 0.1 LSB (project) | both | `model_dc` |

The 1 LSB errors of `conv` are inputs just above a code transition, by 0.10 and 0.04 LSB at every
corner, and by 0.20 LSB for one windowed input at ss_cold.

## Power

Power is measured at tt over the full and the windowed frame that follow reset, at code 411, in the
transistor view of the control (`power`, CI). The reference share depends on the input code. The
control's cells and the core's code, track and hold drivers are the kit's cell netlists, which
carry no junction areas and no wiring capacitance, and the control's routing is not in the deck.
The VDDD figures in this section, and the totals and the figure of merit that include them, are
therefore lower than the draw on silicon. The largest parts come from the one-off breakdown run of
the same bench with each supply split by group (`make breakdown`, Energy, Breakdown), made before
the last cuts to VDDD (the switch gates, the sampling pfets and two more registers on a gated
clock), which took VDDD from 2.08 to 1.95 uW.

| supply | power | largest parts |
|---|---|---|
| VREFP, VREFN | 5.77 uW | array capacitors and top plate 4.46, array wiring between bottom nets 0.69, array wiring to VSS 0.58 |
| VDDD | 1.95 uW | control registers 0.88, control logic 0.48, control clock gates 0.35, core drivers and switch gates 0.36 (breakdown run, at 2.08 uW in all) |
| VDDA | 0.51 uW | comparator and its clock buffer |
| total | 8.23 uW | |

Before the energy work the total was 8.73 uW, with VDDD at 2.43 uW. With the schematic leaves
VDDA took 0.33 uW, and the drawn comparator's wiring adds the rest. The goal of 6 uW at tt,
beyond the specification, is not met (Energy, Budget).

The Walden figure of merit, P / (2^ENOB fs), is 85 fJ a conversion step at tt, from the model's
ENOB of 9.86 bit on the specification's sine (`model`, tt) and the 8.23 uW of `power`, under
the conditions above.

A windowed conversion takes 0.569 of a full conversion's comparator energy at code 411, each
frame's energy counted from its cycle 1 to the next frame's. Gating alone would give 0.6,
because a windowed conversion evaluates the comparator 6 times against 10. On the schematic
comparator each evaluation cost about 0.36 pJ and each change of the SR latch's state about
0.056 pJ more (a fit over the frames of an earlier `conv` run at tt, bounded at the frame
starts). At code 411 the full frame changes the latch five times and the windowed frame once,
hence below 0.6. Over the `conv` sine the ratio is 0.594 at tt. A narrow conversion evaluates 4
times and takes 0.406 of a full one (`quiet` at tt).

## Control timing

The control goes through the kit's stock OpenROAD flow (`flow`) and is timed after routing at
the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate.
The kit has no Liberty at 1.62 V, 1.98 V or 125 C, and the block times worse cold than at 100 C
at both corners.

Each corner is timed in its own OpenROAD session, on wires extracted with the kit's maximum RC
rules at slow and its minimum RC rules at fast. CMP_CLK is a generated clock on its port, rising
at the falling edge of CLK. The decision at CMP is timed from the CMP_CLK edge at the port and
must reach the control within 71.11 ns, the drawn comparator's 21.11 ns decision time at 0.1 LSB
overdrive at ss_cold and 50 ns for its SR latch and wiring. CODE[9:0] must reach the DAC 350 ns
before CMP_CLK rises, which leaves the DAC its settling time. QUIET is timed like FULL, and OVR
and NARROW like WIN.

| figure | value | path |
|---|---|---|
| routing violations | 0 | |
| worst setup slack | 47.84 ns (slow) | falling-edge track register to TRK |
| worst hold slack | 0.262 ns (fast) | CMP_OUT register holding its value through its load multiplexer |
| unconstrained endpoints | 0 | |
| cells after synthesis | 298 | |
| cells after the flow | 378 | |

## DAC-force test mode

With DACFORCE high the SAR register is loaded from DAC_CODE at the rising edge that starts every
bit cycle, the comparator decides against that code in the low half, and CMP_OUT shows the
decision from the rising edge that ends the cycle. Sampling goes on as in a full conversion, so a
frame samples the input once and then holds ten forced codes against it, in cycles 2 to 11.
DOUT and EOC do not change in a forced frame.

With code c forced, the decision is 1 when VINP - VINN >= (c - 512) LSB plus the comparator's
offset. The input at which CMP_OUT flips is therefore the DAC transition of code c plus an offset
that is common to every code, and a tester can measure the array's major carries without a code
histogram.

| code forced in cycle k (k = 2 to 11) | |
|---|---|
| DAC_CODE set | in the low half of cycle k - 1 |
| DAC_CODE loaded | at the rising edge that starts cycle k |
| comparator decides | in the low half of cycle k |
| CMP_OUT valid | through cycle k + 1 (cycle 0 of the next frame for k = 11) |

### Test procedure

1. Raise DACFORCE before the rising edge that starts cycle 0. The frame that starts at that edge
   is a forced frame.
2. Change DAC_CODE in the low half of each cycle, half a cycle before the rising edge that loads
   it, and hold the input steady from cycle 0 until the sampling edge in cycle 1.
3. For each carry code under test (128, 256, 512 and 768), convert two or more inputs that
   bracket the expected flip, (c - 512) LSB, for example 2 LSB below and 2 LSB above it. In each
   frame force the carry code in every other bit cycle, and in the cycles between force a code 8
   LSB on the other side of the input. The expected decisions then alternate from cycle to cycle,
   so a CMP_OUT that comes one cycle late reads inverted and fails the test at once.
4. Read CMP_OUT one cycle after each forced code and compare it with the expected decision. Find
   each carry's flip point as the input at which the decision on the carry code changes, by
   stepping the input between frames or by a binary search over frames.
5. Subtract (c - 512) LSB from each flip point, and remove the mean of the four differences,
   which is the comparator's offset. What remains is each carry's flip error.
6. Lower DACFORCE. The next conversion is full, and normal alternation resumes after it.

The forced codes of one frame must lie within about 450 codes of the sampled input. Further away
a top plate leaves the range 0.1 V to VDD - 0.1 V, and at high temperature the off switches on it
leak enough charge to move the flip points measured later in the same frame. At ff and 125 C a
frame that forced code 128 first on an input at the flip of 768 moved that flip by 13 to 14 LSB
(Control views and reference runs, Far forced code at ff_hot, co-simulated control on the
extracted array).

The `dacforce` bench finds each carry's flip as a DAC threshold, the input at which
V(TOPN) - V(TOPP) crosses zero, interpolated between two inputs 2 LSB either side of the ideal
flip. A second part of the bench converts inputs 0.25 LSB below and above each DAC threshold,
common offset included, and CMP_OUT on the carry code must read 0 in every carry cycle below it
and 1 in every one above it.

| test limit | value |
|---|---|
| flip error at each of the four carries, common offset removed | at most 1 LSB (the specification's limit) |
| CMP_OUT decisions other than the expected one | none |
| carries whose CMP_OUT does not change between 0.25 LSB below and above the DAC threshold | none |
| forced codes of a frame | within 450 codes of the sampled input |

## Behavioural model

`model/ashkip_model.sv` is a real-number SystemVerilog model of the analog core, with the same
interface to the control as the transistor core. It runs in Icarus with the control's RTL around
it and carries the records that are too long for a transistor simulation: a coherent sine of
8192 conversions for SNDR, SFDR and ENOB, and a slow ramp of 16 conversions a code for the code
histogram. Its parameters come from short transistor runs of the blocks at the same corner,
which the `model` bench makes before every model run, so no figure of the model is typed in.

| effect | model | parameter, from the block run |
|---|---|---|
| sampling | the bottom plates follow the input with a first-order time constant from their state at the start of tracking, and the sample is taken when tracking ends | `tracking_time_constant_s`, the core tracking through 1 kOhm |
| kT/C noise | a Gaussian draw on every sample, both halves | `ktc_noise_v_rms`, from the top-plate capacitance of the extracted array |
| DAC | V(TOPN) - V(TOPP) = a (Vsampled - Vdac(code)), with Vdac from the bit weights of each half | `weight_p*`, `weight_n*` and `attenuation` a, from the gain of each bottom plate to the top plates of the extracted array |
| DAC settling | a fraction of the last code step is still on the top plates when the comparator fires | `settling_residue`, a 512 to 768 step at the end of the CLK high half |
| comparator | decides 1 when the top-plate difference less the offset, plus a Gaussian noise draw, is at or above zero, after its decision time | `comparator_offset_v` (bisection), `comparator_noise_v_rms` (.noise, an estimate), `comparator_decision_time_s` (0.1 LSB overdrive) |

The noise draws use fixed seeds, so a run repeats exactly. The model stops with a message when
its parameter file is missing or unparsable, when a parameter is missing or repeated, and when a
value lies outside its physical range (a negative noise, weight or time, or an attenuation
outside 0 to 1). The `model_dc` bench runs the `dc` bench's inputs through the transistors and
through the model at the same corner and compares the codes. It also compares the model with
the transistors at each of its 84 trials. V(TOPN) - V(TOPP) of the transistors, read 2 ns ahead
of each rising edge of the comparator clock, is set against the model's top-plate difference at
that trial. The rms of the model's comparator input (offset left out) less the transistors'
value, over the .noise estimate, reads 1.05 to 1.23. The model's settling residue less the
transistors', fitted over the trials that follow a DAC step, reads at most 0.011 LSB on a 256 LSB
step. Both checks were shown to fail on the schematic leaves, with the trial ratio at 2.23 to
2.24 when the model's comparator noise was doubled and the settling figure at 0.23 to 0.26 LSB
with ten times the residue; these two runs were not repeated on the drawn leaves.

The model also carries the specification's sine with QUIET high, which goes narrow in 301 to 306
of its 4,096 windowed conversions, near the peaks, none with OVR, and its SNDR moves by at most
0.06 dB. A -20 dBFS sine at 49.98 Hz goes narrow in every windowed conversion, and takes 7
comparator decisions a conversion with QUIET high against 8 with QUIET low, at the same SNDR
within 0.04 dB (41.5 dB at tt).

## Typical performance

The plots are made by `python3 scripts/datasheet_plots.py SPEC doc/` from the run folders of
`signoff run signoff/ashkip.toml` (SPEC is its build/signoff/ashkip/spec).

![model spectrum](model_spectrum.png)

The spectrum of the model at ss_cold: 8192 conversions of a -0.5 dBFS sine at 1028.3 Hz, full
and windowed conversions alternating, with the kT/C and comparator noise drawn.

![model linearity](model_linearity.png)

DNL and INL of the same model from the ramp histogram. At 16 conversions a code the histogram
itself scatters by about 1/16 LSB, which is most of what is shown.

![transistor codes](transistor_codes.png)

Codes of the `dc` and `conv` benches at tt in transistors, against the input at each sampling
instant. The two windowed results far off the line are the step beyond the window in `conv`,
which saturates at the window's edge as intended, and the next full conversion reads it exactly.

![cdac_half layout](cdac_half.png)

The drawn array `cdac_half`, 25 x 25 sites of 4 x 4 um MIM units with a ring of dummies (Capacitor
array layout).
