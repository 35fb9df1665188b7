# Ashkip

Ashkip is a 10-bit, 104 kS/s fully differential SAR ADC on SKY130 (sky130A) for slow sensor
channels, running from 1.62 to 1.98 V over -40 to 125 C. It saves comparator energy by reduced
switching. Odd conversions resolve all ten bits. Each even conversion starts from a base, the
previous code less 32 clamped to 0 to 960, and resolves only a 6-bit window above it, while the
comparator and SAR register clocks are gated for the four skipped cycles. An input outside the
window saturates at its edge, so the window holds for full-scale sines below about 1.03 kHz.

```
 VINP, VINN ---- tgate (one per bottom plate) ----+
                                                  |  bottom plates
 VREFP, VREFN -- dac_switch (one per bit) --------+---- cdac_half x2 (512 MIM units a side)
                        ^ code, track             |  top plates TOPP, TOPN
 VCM ----------- top_reset -----------------------+---- comparator (StrongARM and SR latch) -- decision
                        ^ sample                                 ^ cmp_clk (gated)
 CLK, RST_N, FULL, DACFORCE, DAC_CODE[9:0] -- ashkip_ctrl (sky130_fd_sc_hd cells) -- DOUT[9:0], EOC, WIN, CMP_OUT
```

## Results

Every figure below comes from the schematic: xschem leaf cells, hand-written SPICE above them,
estimated wire loads and the control as kit standard cells, simulated in ngspice 45 through
`signoff sim signoff/ashkip.toml BENCH --corner tt`. No block is drawn yet. Rows at the slow and
fast corners are judged by `signoff run` in CI.

| row | figure | limit | at tt | run |
|---|---|---|---|---|
| comp_noise | comparator input-referred noise, .noise estimate | at most 0.8 mV rms | 0.254 mV | `comp_noise` |
| dnl_carries | worst DNL at the four major carries, 20 mismatch samples | at most 0.8 LSB | 0.083 LSB | `dnl` |
| power | total power at 104 kS/s, reference charge included | at most 20 uW | 6.97 uW | `power` |
| comp_energy | comparator energy, windowed over full conversion | at most 0.70 | 0.568 | `power` |
| conversion_tt | worst code error, sine near the window limit and a step beyond it | at most 2 LSB | 0 LSB | `conv` |
| dc_codes | worst code error, four DC inputs full and windowed | at most 2 LSB | 0 LSB | `dc` |
| dac_force | worst flip-point error at the major carries, common offset removed | at most 1 LSB | not measured (the run lost a counter cycle) | `dacforce` |

The comparator bench `comp_tran` also gives a decision time of 7.55 ns at 0.1 LSB overdrive,
408.6 fJ a decision and no wrong decision at tt. At ss_cold and ff_hot the comparator noise is
0.188 and 0.343 mV rms and the decision time 9.71 and 6.06 ns (`comp_noise` and `comp_tran`
through `signoff sim`, schematic).

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending` with their
figures and reasons. The SNDR, SFDR and ENOB rows need the real-number model, which does not
exist yet.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf cells: `tgate`, `top_reset`, `dac_switch`, `comparator`, `cdac_half` |
| `scripts/gen_cdac_half.py` | writes the regular `cdac_half` schematic, committed beside it |
| `spice/` | hand-written upper levels: `ashkip_core`, `ashkip`, `wireloads` |
| `rtl/ashkip_ctrl.sv` | the control, synthesised by Yosys to sky130_fd_sc_hd |
| `tb/` | Icarus testbench of the control against a behavioural comparator |
| `benches/` | ngspice decks of the sign-off benches |
| `ashkip_meas/` | measurement package (codes, expected codes, DNL, flip points, power) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design failures |

## Commands

    make sim     # one whole-converter run at tt (the dc bench), printing its codes
    make test    # pytest, then signoff run on each configuration in signoff/

`make` alone netlists the leaf cells into build/xschem, synthesises the control into
build/ctrl and writes the dacforce stimulus into build/stim. Nothing under build/ is committed.

## Tools

The project needs ngspice 45, xschem, Yosys with read_slang, Icarus Verilog 13, Python 3 with
numpy, scipy, pytest and matplotlib, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command. `signoff run` judges every bench at every corner against the specification's
locked rows, and only SIGNOFF PASS on its last line is signed off. `.ci/run` installs the Python
packages and runs `make test`.

## Run time

One whole-converter frame (12 cycles, 9.6 us) at tt costs about 360 s of CPU with the settings
the whole-converter benches use (KLU, Gear, reltol 1e-3, chgtol 1e-16, 10 ns step ceiling). The
figure comes from the `power` bench at tt through `signoff sim`: 28.6 minutes of CPU for 40.5 us,
of which about 200 s is the expansion of the kit's device subcircuits before the first step,
measured with four such runs sharing the machine. The tighter charge tolerance, which the
control's flip-flops need for a trustworthy count (Design failures, the counter flip-flop that
raced through at a clock edge), costs about four times the time points of the default.

A whole CI run has not been timed yet. At that rate the whole-converter benches at three corners
(about 90 frames) need about 9 hours of CPU, so CI is far past its 30-minute aim, and each of
those benches has a 150-minute time-out. Cutting this cost is open work.
