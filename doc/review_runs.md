# Review runs

These runs cover findings R1 and R3 of the plan's design review (Design review of the Ashkip
plan), and the mid-code errors of the CI benches at ff_hot (last section). They run once, outside CI, on configurations in `review/` that include
`signoff/ashkip.toml` and replace one leaf cell with a variant. `scripts/review_variants.py`
writes each variant into `build/review/` from the xschem netlist. Every figure comes from the
schematic (xschem leaf cells, estimated wire loads) at tt.

The reference for both is the `dnl` bench over its 20 fixed-seed samples as signed off, with the
combined models' MIM mismatch:

    signoff sim signoff/ashkip.toml dnl --corner tt -j 2

Its worst carry DNL is 0.083 LSB (sample 2, code 767).

## R1

The combined models that signoff loads give each MIM unit a sigma of 0.47 % over the square root
of its area in um2, and the older device model in libs.ref gives 2.8 %, which is 0.70 % for the
4 x 4 um unit. signoff refuses a deck that loads statistical models, so the missing variance is
added in the cell instead. In the variant of `cdac_half`, each of the 512 active units has

    W={4+0.0286378*MC_MM_SWITCH*agauss(0,1,1)}

The extra draw has a sigma of sqrt(0.70^2 - 0.1175^2) = 0.690 % of W plus the kit's 0.15 um edge
bias, so it moves the unit's capacitance by 0.690 % at tt. It adds to the kit's own draw, and
the dummies keep their nominal width. MC_MM_SWITCH is 1 only in signoff's mismatch samples, so a
nominal run is unchanged. ngspice draws it from the fixed seed that signoff gives each sample.

The draw was checked on sample 1 by an operating point that printed all 1024 active unit
capacitances of both halves. Their mean is 34.454 fF and their sigma 0.684 % (0.70 % expected),
and the two halves are uncorrelated (correlation coefficient -0.006).

    python3 scripts/review_variants.py older_mim build/xschem/cdac_half.spice > build/review/older_mim/cdac_half.spice
    signoff sim review/older_mim.toml dnl --corner tt -j 2

The run was made before `cdac_half` had a layout. Once `signoff/ashkip.toml` gives it one, the
run needs `--schematic` to keep the variant, which has not been tried.

| samples | worst carry DNL | sample, code | median of the sample worsts | samples above 0.3 LSB | samples above 0.6 LSB |
|---|---|---|---|---|---|
| 20, older figure | 0.544 LSB | 13, 767 | 0.179 LSB | 5 | 0 |
| 20, combined models | 0.083 LSB | 2, 767 | 0.046 LSB | 0 | 0 |

The 20 sample worsts of the run on the older figure, in LSB, sorted: 0.110, 0.131, 0.143, 0.144,
0.149, 0.151, 0.152, 0.166, 0.167, 0.178, 0.179, 0.196, 0.230, 0.270, 0.281, 0.355, 0.429,
0.442, 0.443, 0.544. Every sample meets the plan's budget of 0.6 LSB and the specification's
limit of 0.8 LSB.

The spread of each carry agrees with the unit sigma. The step at a carry switches n units across
both halves, so its DNL sigma is 0.70 % times the square root of n. Codes 255 and 767 switch the
same capacitors, and in every sample their DNL differs by the nominal run's 0.028 LSB, give or
take 0.0008 LSB.

| code | units switched | expected sigma | sigma over 20 samples | largest magnitude |
|---|---|---|---|---|
| 511 | 1023 | 0.224 LSB | 0.180 LSB | 0.443 LSB |
| 255, 767 | 511 | 0.158 LSB | 0.209 LSB | 0.544 LSB |
| 127 | 255 | 0.112 LSB | 0.098 LSB | 0.222 LSB |
| 128, 256, 512, 768 | 1 | 0.007 LSB | 0.007 LSB | 0.029 LSB |

The run took 9.5 minutes on two threads (18.5 minutes of CPU) on a shared machine.

## R3

The INP device of the input pair (XM13, on TOPN in the core) is widened from 12 um to 40 um, with
L left at 1.5 um. The offset was measured by `review/comp_offset.sp` with the comparator loaded
as in `comp_tran` (1 kOhm and 17.7 pF a side, clock through a kit buffer). The first evaluation
sees 30 mV of either sign, and the second evaluation sees the test input, which 16 bisection
steps over -40 mV to +40 mV bring to the flip point. The offset is the mean of the flip points
after the two signs of the first decision.

    python3 scripts/review_variants.py offset build/xschem/comparator.spice --width 40 > build/review/offset/comparator.spice
    signoff sim review/offset.toml comp_offset --corner tt
    signoff sim review/offset.toml comp_offset --corner tt -D comparator=build/xschem/comparator.spice
    signoff sim review/offset.toml dnl --corner tt -j 2

| XM13 width | offset at tt, nominal | flip points after the two decisions differ by |
|---|---|---|
| 12 um (as drawn) | 0.000 mV | 0.001 mV |
| 16 um | -4.13 mV | nothing within the resolution |
| 20 um | -6.42 mV | nothing within the resolution |
| 26 um | -8.31 mV | 0.002 mV |
| 28 um | -8.71 mV | 0.004 mV |
| 36 um | -9.71 mV | 0.005 mV |
| 40 um (the R3 copy) | -9.99 mV | 0.006 mV |
| 44 um | -10.18 mV | 0.007 mV |

The bisection resolves 1.2 uV. A negative offset means that the comparator already decides 1 at
INP - INN = -9.99 mV. The samples add the comparator's own random offset to this.

With the unbalanced copy the `dnl` bench found all twelve thresholds in each of its 20 samples,
so every sample gave its eight code widths. The worst carry DNL is 0.090 LSB (sample 2, code 767),
against 0.083 LSB without the offset, and the median of the sample worsts is 0.054 LSB against
0.046 LSB. Sample by sample, every width moved by between 0.008 and 0.011 LSB, with the codes
below each carry (127, 255, 511, 767) narrower and the codes above it wider. The spread between
samples did not change (sigma at code 511 0.0347 LSB against 0.0346 LSB). The shift is likely the
wider device's gate capacitance, which loads TOPN alone and so attenuates the N half slightly more
than the P half. The steps of codes 128, 256, 512 and 768 switch only the P half's spare unit, and
a step of one half alone then reads a little larger than the mean gain implies. The offset itself
does not enter, as the threshold method intends.

The run took 9 minutes on two threads (17.3 minutes of CPU) on a shared machine.

## Comparator decisions at ff_hot

At ff_hot the CI benches `dc` and `conv` read some mid-code inputs one code off, in both
directions and in both modes, while tt and ss_cold read them exactly. `review/dc_decisions.sp`
is the `dc` bench with the top plates, the comparator output and cmp_clk saved, and
`python3 -m ashkip_meas.decisions` compares every decision with the sign of V(TOPN) - V(TOPP)
2 ns before its evaluation. `review/dc_decisions_trtol.sp` is the same run without
`set xtrtol=7`, so ngspice keeps its truncation tolerance of 1 for XSPICE devices.

    signoff sim review/decisions.toml dc_decisions --corner ff_hot -j 1
    signoff sim review/decisions.toml dc_decisions_trtol --corner ff_hot -j 1

| run | truncation tolerance | reltol | evaluations | wrong decisions | CPU |
|---|---|---|---|---|---|
| `dc_decisions` (bench settings) | xtrtol 7 | 1e-3 | 84 | 6 | 424 s |
| `dc_decisions_trtol` | 1 (default) | 1e-3 | 84 | 0 | 801 s |
| copy with `set xtrtol=3` | 3 | 1e-3 | 84 | 0 | 711 s |
| copy with reltol 3e-4 | 7 | 3e-4 | 84 | 0 | 751 s |
| copy with reltol 1e-4 | 7 | 1e-4 | 84 | 0 | 818 s |

The last three rows ran from copies of `review/dc_decisions.sp` with the one line changed, outside
the project. The six wrong decisions came at top-plate differences of 0.49 to 0.51 LSB, each the
last or second-last decision of a conversion, so each moved a code by one. During those
evaluations the stepped top-plate difference swung by up to 0.7 LSB within a few time points
while the latch regenerated, and the latch settled on the wrong side. With any of the tighter
settings every decision was right and the codes were 5, 5, 301, 301, 722, 722, 1018, 1018, 150
and 860, each exact. These errors are therefore the simulator's, not the comparator's. The CI
benches kept `xtrtol=7` at the time of these runs. They have since dropped it and count
unresolved decisions in every run (Design review, R16).

The same records show one error of the circuit. Before each evaluation the top-plate difference,
divided by the attenuation, lies within 0.02 LSB of its ideal value in every windowed conversion.
In the full conversions of codes 5 and 1018, whose first trial codes swing the top plates about
0.37 V either side of VCM, it lies up to 0.19 LSB and 0.22 LSB toward mid-scale, the same in
both runs. That is more than the top-plate leakage budget of 0.1 LSB at ff_hot (Ashkip
architecture, Blocks and budgets) and is listed in Design failures. It leaves every code of the
`dc` inputs exact, because a mid-code input has 0.5 LSB of margin. `dc_decisions` at tt, with the
bench settings, gave at most 0.06 LSB in the same frames and no wrong decision, in 374 s of CPU
(`signoff sim review/decisions.toml dc_decisions --corner tt -j 1`).
