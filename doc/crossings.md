# Crossings of the operating range

The locked corners pair slow transistors with low supply and cold, and fast transistors with
high supply and hot, each with the res and cap corner of the same side. The crossings below take
each extreme's transistors to the other end of the supply, and to the opposite res and cap
corner at its own supply and temperature. Each block's shortest bench runs once at each crossing,
outside CI, before the corners count as closed.

| crossing | transistors | supply | temperature | res and cap |
|---|---|---|---|---|
| `ss_cold_vdd_high` | ss | 1.98 V | -40 C | high |
| `ff_hot_vdd_low` | ff | 1.62 V | 125 C | low |
| `ss_cold_rc_low` | ss | 1.62 V | -40 C | low |
| `ff_hot_rc_high` | ff | 1.98 V | 125 C | high |

The corners are defined in `crossings/corners.toml`. `crossings/ashkip_crossings.toml` includes
them with `signoff/ashkip.toml` for its cells, benches and locked rows and adds rows for the
plan's budgets, and `crossings/LEAF.toml` includes them with a drawn leaf's own configuration.
These files lie outside `signoff/`, so CI never runs them. `make crossings` runs `comp_tran`,
`comp_noise`, `dnl` and `dc` and each drawn leaf's own bench at all four crossings through
`scripts/crossings.sh`, which fails when signoff misses a row or a run gives no figure. The `dnl` bench runs its nominal sample only
(`--samples 0`), without mismatch. One bench alone is run with `scripts/crossings.sh BENCH`, and
one crossing with

    signoff sim crossings/ashkip_crossings.toml BENCH --corner CROSSING --samples 0 --out build/crossings/BENCH

and a leaf's bench alone with `scripts/crossings.sh LEAF:BENCH`.

## Results

Every figure comes from the schematic (xschem leaf cells, estimated wire loads), simulated through
`signoff sim crossings/ashkip_crossings.toml BENCH --corner CROSSING --samples 0` as in the
command column. The comparator energy has no row of its own. Its bound follows from the
comparator's power budget of 1 uW at ten decisions a conversion and 104 kS/s.

| crossing | bench | figure | value | limit or budget | run |
|---|---|---|---|---|---|
| `ss_cold_vdd_high` | `comp_tran` | decision time at 0.1 LSB overdrive | 7.22 ns | budget 50 ns | `--corner ss_cold_vdd_high` |
| `ss_cold_vdd_high` | `comp_tran` | wrong decisions | 0 | 0 | `--corner ss_cold_vdd_high` |
| `ss_cold_vdd_high` | `comp_tran` | energy a decision | 436.1 fJ | budget about 960 fJ | `--corner ss_cold_vdd_high` |
| `ss_cold_vdd_high` | `comp_noise` | input-referred noise, .noise estimate | 0.196 mV rms | limit 0.8, budget 0.5 | `--corner ss_cold_vdd_high` |
| `ss_cold_vdd_high` | `dnl` | worst carry DNL, nominal | 0.032 LSB | limit 0.8, budget 0.6 | `--corner ss_cold_vdd_high` |
| `ss_cold_vdd_high` | `dc` | worst code error, extracted array | 0 LSB | limit 2, budget 1 | `--corner ss_cold_vdd_high` |
| `ff_hot_vdd_low` | `comp_tran` | decision time at 0.1 LSB overdrive | 8.06 ns | budget 50 ns | `--corner ff_hot_vdd_low` |
| `ff_hot_vdd_low` | `comp_tran` | wrong decisions | 0 | 0 | `--corner ff_hot_vdd_low` |
| `ff_hot_vdd_low` | `comp_tran` | energy a decision | 410.0 fJ | budget about 960 fJ | `--corner ff_hot_vdd_low` |
| `ff_hot_vdd_low` | `comp_noise` | input-referred noise, .noise estimate | 0.327 mV rms | limit 0.8, budget 0.5 | `--corner ff_hot_vdd_low` |
| `ff_hot_vdd_low` | `dnl` | worst carry DNL, nominal | 0.034 LSB | limit 0.8, budget 0.6 | `--corner ff_hot_vdd_low` |
| `ff_hot_vdd_low` | `dc` | worst code error, extracted array | 0 LSB | limit 2, budget 1 | `--corner ff_hot_vdd_low` |
| `ss_cold_rc_low` | `comp_tran` | decision time at 0.1 LSB overdrive | 9.71 ns | budget 50 ns | `--corner ss_cold_rc_low` |
| `ss_cold_rc_low` | `comp_tran` | wrong decisions | 0 | 0 | `--corner ss_cold_rc_low` |
| `ss_cold_rc_low` | `comp_tran` | energy a decision | 311.3 fJ | budget about 960 fJ | `--corner ss_cold_rc_low` |
| `ss_cold_rc_low` | `comp_noise` | input-referred noise, .noise estimate | 0.188 mV rms | limit 0.8, budget 0.5 | `--corner ss_cold_rc_low` |
| `ss_cold_rc_low` | `dnl` | worst carry DNL, nominal | 0.034 LSB | limit 0.8, budget 0.6 | `--corner ss_cold_rc_low` |
| `ss_cold_rc_low` | `dc` | worst code error, extracted array | 0 LSB | limit 2, budget 1 | `--corner ss_cold_rc_low` |
| `ff_hot_rc_high` | `comp_tran` | decision time at 0.1 LSB overdrive | 6.06 ns | budget 50 ns | `--corner ff_hot_rc_high` |
| `ff_hot_rc_high` | `comp_tran` | wrong decisions | 0 | 0 | `--corner ff_hot_rc_high` |
| `ff_hot_rc_high` | `comp_tran` | energy a decision | 579.0 fJ | budget about 960 fJ | `--corner ff_hot_rc_high` |
| `ff_hot_rc_high` | `comp_noise` | input-referred noise, .noise estimate | 0.343 mV rms | limit 0.8, budget 0.5 | `--corner ff_hot_rc_high` |
| `ff_hot_rc_high` | `dnl` | worst carry DNL, nominal | 0.032 LSB | limit 0.8, budget 0.6 | `--corner ff_hot_rc_high` |
| `ff_hot_rc_high` | `dc` | worst code error, extracted array | 1 LSB | limit 2, budget 1 | `--corner ff_hot_rc_high` |

Every row is met at every crossing. The `dc` rows come from `scripts/crossings.sh dc`, run after
the array was drawn, so they hold the extracted `cdac_half` and the co-simulated control, every
other block being schematic. The comparator and `dnl` rows were run before the array was drawn,
on the schematic with estimated wire loads.

The first `dc` run at `ff_hot_vdd_low` missed its row by far: full conversions of codes 5 and
1018 read 14 and 1009. The PMOS devices of `top_reset` were lvt devices that leak at 125 C when a
top plate comes within 0.14 V of a 1.62 V supply (Design failures, "Top-plate reset: lvt PMOS
leaking at 125 C and low supply"). They are now standard-threshold devices, and the table gives
the run after that mend. The comparator benches do not hold `top_reset`. The `dnl` bench does,
but its forced codes keep each top plate within about 0.3 V of VCM, far from either rail, so
its crossings were not rerun after the mend.

The comparator benches hold no kit resistor or capacitor, so the res and cap corner does not
move them. `ss_cold_rc_low` gives the `ss_cold` figures to every printed digit and `ff_hot_rc_high`
the `ff_hot` figures, and only the two supply crossings are new for the comparator. The nominal
carry DNL lies between 0.032 and 0.034 LSB at every crossing, always at code 767 and negative,
as it does at the locked corners (0.032 LSB at tt, 0.033 at ss_cold and 0.034 at ff_hot, from
`signoff sim signoff/ashkip.toml dnl --corner tt,ss_cold,ff_hot --samples 0`).

The three benches took 41 s (`comp_tran`), 52 s (`comp_noise`) and 215 s (`dnl`) of CPU for
all four crossings, one thread a run, with the machine shared.

## Drawn leaves

Each drawn leaf's own bench ran at the four crossings on its extracted layout, through
`scripts/crossings.sh LEAF:BENCH` (comparator:decision, dac_switch:ron, tgate:track,
top_reset:leak). The dac_switch and tgate rows were run again after the gates of dac_switch
and the tgate's pfet were sized down (its reference switches M9 and M10 are unchanged). The comparator's offset row has mismatch samples only, so at the crossings the
comparator runs its decision-time bench. `comp_tran` and `comp_noise` of the converter were run
again at the same time, on the extracted comparator.

| crossing | leaf | figure | value | limit |
|---|---|---|---|---|
| `ss_cold_vdd_high` | `comparator` | decision time at 0.1 LSB overdrive | 13.6 ns | budget 50 ns |
| `ff_hot_vdd_low` | `comparator` | decision time at 0.1 LSB overdrive | 14.9 ns | budget 50 ns |
| `ss_cold_rc_low` | `comparator` | decision time at 0.1 LSB overdrive | 21.1 ns | budget 50 ns |
| `ff_hot_rc_high` | `comparator` | decision time at 0.1 LSB overdrive | 11.3 ns | budget 50 ns |
| `ss_cold_vdd_high` | `dac_switch` | on-resistance, worse of VREFP and VREFN | 6.32 kOhm | at most 19 kOhm |
| `ff_hot_vdd_low` | `dac_switch` | on-resistance, worse of VREFP and VREFN | 3.92 kOhm | at most 19 kOhm |
| `ss_cold_rc_low` | `dac_switch` | on-resistance, worse of VREFP and VREFN | 5.73 kOhm | at most 19 kOhm |
| `ff_hot_rc_high` | `dac_switch` | on-resistance, worse of VREFP and VREFN | 4.10 kOhm | at most 19 kOhm |
| `ss_cold_vdd_high` | `tgate` | worst on-resistance, 0 to 1.5 V | 9.14 kOhm | at most 65 kOhm |
| `ff_hot_vdd_low` | `tgate` | worst on-resistance, 0 to 1.5 V | 7.82 kOhm | at most 65 kOhm |
| `ss_cold_rc_low` | `tgate` | worst on-resistance, 0 to 1.5 V | 28.1 kOhm | at most 65 kOhm |
| `ff_hot_rc_high` | `tgate` | worst on-resistance, 0 to 1.5 V | 5.49 kOhm | at most 65 kOhm |
| `ss_cold_vdd_high` | `top_reset` | leakage, plates 0.1 V from the rails | 0.0046 nA | at most 0.5 nA |
| `ff_hot_vdd_low` | `top_reset` | leakage, plates 0.1 V from the rails | 0.069 nA | at most 0.5 nA |
| `ss_cold_rc_low` | `top_reset` | leakage, plates 0.1 V from the rails | 0.0029 nA | at most 0.5 nA |
| `ff_hot_rc_high` | `top_reset` | leakage, plates 0.1 V from the rails | 0.074 nA | at most 0.5 nA |

The settling of a switch's 32-unit load to 0.1 LSB took at most 124 ns of the 400 ns half
(`ss_cold_vdd_high`), and the tracking error after 1.2 us stayed below 4e-5 LSB. No comparator
decision at 0.1 LSB was wrong.

| crossing | bench, extracted comparator | decision time | energy a decision | noise, .noise estimate |
|---|---|---|---|---|
| `ss_cold_vdd_high` | `comp_tran`, `comp_noise` | 13.5 ns | 720.8 fJ | 0.187 mV rms |
| `ff_hot_vdd_low` | `comp_tran`, `comp_noise` | 14.8 ns | 618.4 fJ | 0.297 mV rms |
| `ss_cold_rc_low` | `comp_tran`, `comp_noise` | 21.0 ns | 497.9 fJ | 0.181 mV rms |
| `ff_hot_rc_high` | `comp_tran`, `comp_noise` | 11.2 ns | 898.4 fJ | 0.310 mV rms |

The drawn comparator decides about twice as slowly as its schematic (21.0 against 9.71 ns at
`ss_cold_rc_low`) and takes up to 898 fJ a decision against 579 fJ, because of the wiring on its
integrating and latch nodes (Layout, Comparator, Parasitics). Both stay inside their budgets. The
`dnl` and `dc` rows above were not run again with the drawn leaves.

