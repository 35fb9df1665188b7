# Layout

The whole core is drawn. The capacitor array and the four other leaf cells are each drawn by a
short Magic Tcl script in `layout/` that `make layout` runs into `build/layout/NAME.gds`, and
`layout/ashkip_core.tcl` places them with the kit cells of the core and draws the routes between
them. Every bench that holds a drawn leaf simulates its extracted netlist (Magic, capacitance
only), and every bench that holds the core takes its routes from the drawn core through
`build/core/wireloads.spice` (Core, Wire loads). The leaf scripts share `layout/common/cell.tcl`
for the rectangle and label procedures and for opening and writing a cell. Each block has its own
configuration of kind analog, `signoff/NAME.toml`, with DRC in Magic and in the kit's KLayout
deck, LVS through netgen and one row on the block alone. The pictures are the drawn GDS files, rendered by
`$PYTHON_EXE scripts/layout_png.py CELL` with the kit's KLayout layer colours.

| block | script | area | own row | configuration |
|---|---|---|---|---|
| `cdac_half` | `layout/cdac_half.tcl` | 34,013 um2 | binary_ratio | `signoff/cdac_half.toml` |
| `comparator` | `layout/comparator.tcl` | 1,141.6 um2 | offset_sigma | `signoff/comparator.toml` |
| `dac_switch` | `layout/dac_switch.tcl` | 25.0 um2 | on_resistance | `signoff/dac_switch.toml` |
| `tgate` | `layout/tgate.tcl` | 13.0 um2 | on_resistance | `signoff/tgate.toml` |
| `top_reset` | `layout/top_reset.tcl` | 53.8 um2 | leakage | `signoff/top_reset.toml` |
| `ashkip_core` | `layout/ashkip_core.tcl` | 86,896 um2 | top_plate_balance | `signoff/ashkip_core.toml` |

## Capacitor array

`cdac_half` is drawn once by the Magic Tcl script `layout/cdac_half.tcl` and placed twice at the
level above, the N half mirrored. The script computes the placement from its bit table, prints
the table, and paints plain shapes for every layer. It has no router and uses no device
generator. `make layout` writes `build/layout/cdac_half.gds` in about 0.5 s. Under plain
`tclsh` the same script prints the placement table and stops before drawing, which is what the
placement test reads.

![cdac_half layout](cdac_half.png)

### Placement

The array is 25 x 25 sites at a 7.0 um pitch, 175 um square. Each site holds one
sky130_fd_pr__cap_mim_m3_1 of 4 x 4 um. The outer ring of 96 sites and 17 sites inside it are
dummies with both plates on VSS.

Sites are grouped by mirror symmetry about the centre site. The 23 x 23 interior forms the centre,
22 axis pairs and 121 groups of four mirror images. Every bit except BL is made of whole groups
and pairs, so its centroid is the array centre in both axes and a linear gradient cancels to first
order. The groups of four are dealt out nearest the centre first, each to the bit that is furthest
behind its share, which spreads every bit evenly over the radius.

| bit | units | groups of four | axis pairs | other |
|---|---|---|---|---|
| B8 | 256 | 58 | 12 | |
| B7 | 128 | 32 | | |
| B6 | 64 | 16 | | |
| B5 | 32 | 8 | | |
| B4 | 16 | 4 | | |
| B3 | 8 | 2 | | |
| B2 | 4 | 1 | | |
| B1 | 2 | | 1 | |
| B0 | 1 | | | centre site |
| BL | 1 | | | site above the centre |
| VSS | 113 | | 8 | ring of 96, and the site below the centre |

B8 takes the 24 units that do not fit in groups of four as the axis pairs at 2 to 7 sites from
the centre on both axes. B1 takes the pair beside the centre on the row axis. BL sits one pitch
above the centre with a dummy below it, so BL alone is one pitch off centre. The 8 remaining axis
pairs, at 8 to 11 sites from the centre, are dummies. No unit is on the ring, so every unit has a
unit or a dummy on each of its four sides.

The script stops with a message when the bit table is not binary (for example `cdac_half: B8 has
255 units, the binary array needs 256`). `tests/test_layout.py` runs the script under `tclsh` and
checks the unit count of every bit, the ring, the mirror symmetry, the four neighbours of every
unit and every centroid, BL excepted as above. The same check must fail on a table with a B8 and
a B7 unit exchanged and on one with B0 and BL exchanged.

### Unit site

Dimensions are from the lower left corner of a site, in um.

| shape | layer | extent |
|---|---|---|
| MIM | capm | 1.5 to 5.5 in x and y |
| bottom plate | met3 | x 1.36 to 5.64, y 0.16 to 6.76 |
| top contact | via3 on capm | 0.32 square at the centre |
| top strap | met4 | y 3.3 to 3.7, across the whole row |
| bit via | via2, met2 pad, via1 | y 0.6 to 1.36, above the bit's track |

The bottom plate reaches 1.34 um below its MIM and 1.26 um above it, so the plates of two rows
are only 0.4 um apart and at least 1.66 um from the other row's MIM (Magic's capm.11 asks for
1.34 um). A met2 rung covers each of these gaps (see below). Along a row the plates are 2.72 um
apart. A dummy ties its top
plate to its own bottom plate through a via3 at the lower right corner and its bottom plate to the
VSS rail through a via2.

### Routing

The top plate is a 0.4 um met4 strap along each of the 23 rows of units, over the middle of the
MIMs. The straps meet a 1 um met4 spine outside each side of the ring and a 1 um bar above the
top row, where the TOP pin sits. No top-plate metal crosses a gap between rows.

Every bottom net leaves on the opposite, lower edge. Under each column of plates runs a met1 track
for every bit that the column holds (at most 5), spread evenly between two VSS rails drawn in
both met1 and met2. A met2 rung joins the rails across every gap between rows. Each unit drops
from its plate through a via2, a met2 pad and a via1 to its bit's track. The plates and the rungs
cover the tracks everywhere inside the array. The outer lines of a bus pick up the fringe of the
straps that reaches down through the row gaps, so both outer lines are VSS and never a bit.

Below the array every track ends on a met2 bar of its net, 0.7 um apart, and each bar leaves
through a met1 stub in a column gap to a pin on the bottom edge. A p+ tap ring in diffusion and li
surrounds the array and is tied to the VSS stub, so the substrate under the array is VSS.

| pin | layer | x | y |
|---|---|---|---|
| TOP | met4 | 87.5 | 176.0 |
| VSS | met1 | 49.0 | -8.85 |
| BL, B0, B1, ..., B8 | met1 | 56.0, 63.0, ..., 119.0 (7 um apart) | -8.85 |

The cell spans x -2.125 to 177.125 and y -11.125 to 178.625 (34,013 um2), the origin being the
lower left corner of the first site.

### Sign-off

`signoff run signoff/cdac_half.toml` ends in SIGNOFF PASS in about 7 s on the drawn GDS.

| check | result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic extraction and netgen | match, 12 nets |
| extraction | Magic, capacitance only, MIM units kept as kit devices, about 2 s |
| binary_ratio at tt, ss_cold, ff_hot | 0.0024, 0.0020, 0.0028 unit (at most 0.1) |
| planted fault `cdac_row_strap_missing` | caught by LVS: the 22 top plates of the lowest row float |

The binary_ratio row comes from `benches/cdac_ratio.sp` on the extracted array. It drives one
bit at a time at 1 MHz with the top plate at ac ground and the other bottom plates held, takes
each bit's capacitance to the top plate from the admittance seen at its plate, and divides by the
mean unit over all 512. The worst departure from the binary weight is the figure. The limit of
0.1 unit is the array's coupling budget, which keeps the systematic DNL of every carry below
0.1 LSB. On the schematic the bench reads 6e-14 unit. The extracted unit is 35.18 fF at tt,
40.92 fF at ss_cold and 30.00 fF at ff_hot.

### Extracted capacitance

From `signoff extract signoff/cdac_half.toml cdac_half` (extracted layout, Magic, tt). The MIM
units themselves are excluded. The netlist is the same at every corner.

| net | to TOP, fF | to VSS, fF | to the other bits, fF |
|---|---|---|---|
| TOP | | 182.5 | |
| B8 | 187.59 | 937.4 | 470.2 |
| B7 | 93.74 | 423.8 | 612.0 |
| B6 | 46.99 | 271.2 | 460.1 |
| B5 | 23.44 | 182.7 | 266.6 |
| B4 | 11.75 | 156.8 | 130.1 |
| B3 | 5.87 | 57.4 | 85.4 |
| B2 | 2.94 | 43.1 | 38.3 |
| B1 | 1.47 | 24.4 | 22.3 |
| B0 | 0.73 | 7.9 | 14.8 |
| BL | 0.73 | 14.9 | 10.2 |

The bottom nets carry far more capacitance to VSS than the wire-load estimate assumed (937 fF on
B8 against 138 fF), most of it from the plates and tracks over the substrate and the tracks beside
the VSS rails. It loads only the switches and the references, never the top plate.

### Coupling of the bottom wiring to the top plate

The sum of every extracted capacitance between TOP and a bottom net, the MIM units excluded, is
375.25 fF, or 10.9 units of 34.45 fF. It lies entirely in the unit sites. Each unit carries
0.733 fF (0.719 to 0.734 over the array), which is the met4 strap over the unit's own bottom
plate: Magic's extraction rules keep the capm layer outside the metal stack, so the strap is
extracted as coupling to the met3 plate although the unit's own top plate lies between them. The
term adds alike to every unit and drops out of every ratio.

The wiring's own share was measured once by extracting the same GDS with Magic after erasing
met1, met2, via1, via2 and the tap ring, so that every bottom plate is its own net with nothing
but the top plate around it. The top plate then couples 375.250 fF to the active plates, against
375.248 fF to the bottom nets of the full layout, so the wiring adds nothing measurable (below
0.01 fF, under 0.001 unit). This one-off run is not part of CI.

What moves a ratio is the departure of each bit's coupling from its share of the total. Summed
over all ten bits it is 0.25 fF (0.007 unit), the largest being +0.083 fF on B6, which the
binary_ratio row reads as 0.0024 unit at tt.

### In the converter

With `cdac_half` given its layout in the converter's configuration, both halves of the core
simulate the extracted netlist, each MIM unit still a kit device with its own mismatch draw. The
`dnl` bench at tt (`signoff sim ... dnl --corner tt`, 20 fixed-seed samples, extracted array,
other blocks schematic) gave a worst carry DNL of 0.096 LSB, from 0.028 to 0.096 LSB over the
samples, in 443 s of wall time on three cores. The estimated wire loads of the array were still
in that run. The extracted netlist lists the units in layout order, not in the schematic's, so a
sample's draws need not fall on the same units as in a schematic run, and the two figures are not
a paired comparison.

## Comparator

![comparator layout](comparator.png)

`comparator` is drawn by the Magic Tcl script `layout/comparator.tcl` in plain shapes. A short
procedure in the script draws one row of fingers on a shared diffusion strip with its contacts
and stubs, and everything else is placed explicitly. `make layout` writes
`build/layout/comparator.gds` in about 0.5 s. The cell spans x -10.2 to 10.2 and y -0.4 to 55.56
um (1,141.6 um2), the axis of symmetry being x = 0.

### Placement

Rows are stacked from the bottom in signal order. Every row is a horizontal diffusion strip with
vertical gates and 0.5 um of diffusion between gates, and has its own channel of met2 tracks on
one side, 0.8 um from the diffusion and 0.5 um apart.

| rows, from the bottom | devices | notes |
|---|---|---|
| clock buffer | M1, M2 (CLK to CLKB) left, M3, M4 (CLKB to EVAL) right | on VDDA, in its own n-well on the axis |
| tail | M15 | turned upright on the axis, gate contacted on both sides |
| input pair | M13, M14 | two rows with the link channel between them |
| nfet latch | M11, M12 | two rows |
| VSS and VDDA rails | | part the nfets from the n-well |
| reset | M5, M6 left, M7, M8 right | next to the nfets, so that the INT routes stay short |
| pfet latch | M9, M10 | two rows |
| SR latch | M16, M17 and the OUTN nor2 (M24 to M27) left, mirrors right | pfets and nfets facing one channel |

A p+ tap ring surrounds the nfet quads and an n+ ring the reset row and the pfet quads. The SR
latch and the clock buffer have tap rails of their own. All substrate taps are on VSS and all
well taps on VDDA.

### Matching

Each matched pair is a cross quad: device A in the lower left and upper right, device B in the
other two places, so that both have their centroid on the axis in x and y.

| pair | fingers | shared diffusion | dummies |
|---|---|---|---|
| M13 (A), M14 (B) | 2 x 6 um, L 1.5 um, lvt | TAIL on the axis in each row | lvt, one at each end of each row |
| M11 (A), M12 (B) | 2 x 1 um, L 0.5 um | none | one at each end of each row |
| M9 (A), M10 (B) | 2 x 1 um, L 0.5 um | VDDA on the axis in each row | one at each end of each row |

Dummies have gate, source and drain tied in li to the tap ring, so LVS drops them. Parallel
fingers are merged by LVS and keep the schematic's sizes. The input pair has two fingers per
device rather than four because the planted fault `comparator_pair_narrow` draws the pair at a
tenth of its width, and four fingers of 0.3 um would be below the 0.42 um at which the kit's lvt
model starts.

### Routing and symmetry

Magic extracts coupling from every conductor within 8 um, so the cell is drawn as its own
mirror image about the axis with each P net exchanged for its N net. A track carries one net on
the left half and its mirror on the right half at the same height. INP, INN, INTP, INTN, LATP
and LATN each have a met3 trunk on both sides of the cell, and the two trunks of a net are
joined by a full-width link in the channel between the input pair's rows. The pair's rows are
each other turned through 180 degrees, and the link channel (LATP, INTP, INP, INN, INTN, LATN
from the bottom) is symmetric under the same turn with P and N exchanged.

| trunk x, um | -4.5 | -5.5 | -6.5 | -7.5 | -8.2 | -8.9 |
|---|---|---|---|---|---|---|
| left side | LATP | INTP | LATN | INTN | INP | INN |
| right side (at +x) | LATN | INTN | LATP | INTP | INN | INP |

LATP and LATN never run side by side, in the trunks or in any channel, because the latch nodes
swing in opposite directions during regeneration and their coupling counts twice there. EVAL
runs in met3 on the axis from the clock buffer past the tail's gate to the li strap that joins
the reset gates. VDDA leaves on a met1 strap at the left and VSS on one at the right, and every
rail reaches past the trunks on both sides.

The systematic offset of the extracted comparator (no mismatch, `signoff sim
signoff/comparator.toml offset --corner X --samples 0`) is -0.003 mV at tt, ss_cold and ff_hot.
The largest remaining difference between mirrored nets is 0.16 fF, on OUTP and OUTN where they
cross in the SR latch.

| pin | layer | x, um | y, um |
|---|---|---|---|
| INP | met3 (INP trunk, left) | -8.2 | 13.57 |
| INN | met3 (INN trunk, right) | 8.2 | 13.57 |
| CLK | met2 | -1.275 | 2.445 |
| OUTN | met2 | -2.025 | 52.285 |
| OUTP | met2 | 2.025 | 52.785 |
| VDDA | met1 strap | -10.0 | 37.015 |
| VSS | met1 strap | 10.0 | 37.015 |

INTP, INTN, LATP and LATN are also labelled on their left trunks, so benches can probe them on
the extracted netlist.

### Sign-off

`signoff run signoff/comparator.toml` ends in SIGNOFF PASS. In `.ci/run` its spec check took 131 s and
its planted fault 141 s, beside the converter's own run.

| check | result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic extraction and netgen | 27 devices and 7 ports match |
| extraction | Magic, capacitance only, 127.4 fF of wiring |
| offset_sigma at tt, 20 fixed-seed samples | 1.728 mV (at most 3 mV), mean 0.13 mV |
| planted fault `comparator_pair_narrow` | caught by offset_sigma, 5.74 mV |
| decision_time at ss_cold, stretch | 21.1 ns (at most 50 ns) |

The offset row bisects on the flip of one decision from a reset, as `model/comp_offset.sp`
does but over 60 mV in 16 halvings, with each input driven from VCM through 1 kOhm and loaded
with 17.7 pF for an array's top plate (`benches/comparator_offset.sp`). The same bench on the schematic gives 1.899 mV. The
extracted netlist lists the devices in layout order, so a sample's draws do not fall on the same
devices as on the schematic and the two figures are not a paired comparison.

### Parasitics

From `signoff extract signoff/comparator.toml comparator` (extracted layout, Magic, tt).

| net | wiring, fF | largest coupling, fF |
|---|---|---|
| INTP, INTN | 20.1 each | to its own latch node 6.2, to INP or INN 4.3 |
| LATP, LATN | 22.7 each | LATP to LATN 3.8 |
| EVAL | 7.1 | VSS 2.4, VDDA 1.5 |
| TAIL | 3.6 | |
| INP, INN | 12.4 each | |

The wiring slows the latch. `benches/comparator_decision.sp` times the later output edge at
0.1 LSB overdrive with the inputs loaded as above (`signoff sim signoff/comparator.toml decision
--corner X`, with and without `--schematic`).

| corner | extracted, ns | schematic, ns |
|---|---|---|
| tt | 14.0 | 7.59 |
| ss_cold | 21.1 | 9.67 |
| ff_hot | 11.3 | 6.08 |

In the converter, with the comparator's layout key in `signoff/ashkip.toml`, `signoff sim
signoff/ashkip.toml comp_noise --corner ff_hot` reads 0.311 mV rms on the extracted comparator
(integration time 3.43 ns) and 0.344 mV with `--schematic` (2.74 ns).

### Planted fault

`tests/faults/comparator_pair_narrow.patch` sets M13 and M14 to W = 1.2 um in the schematic and
draws their fingers 0.6 um wide, so LVS still matches after `make netlists layout`. With the
patch the comparator still decides every 0.1 LSB input correctly at all three corners.

| figure under the patch | schematic | extracted |
|---|---|---|
| `comp_noise` at ff_hot, mV rms (at most 0.8) | 1.032 | 0.751 |
| integration time at ff_hot, ns | 1.32 | 2.42 |
| `offset_sigma` at tt, 20 samples, mV (at most 3) | | 5.74 |

On the extracted comparator the narrow pair does not fail `comp_noise`, because the wiring on
EVAL and on the integrating nodes lengthens the integration and the estimate integrates the
noise over a narrower band. The fault is therefore listed in `signoff/comparator.toml`, where the
comparator's own offset row fails under the patch (`signoff run signoff/comparator.toml`, 20
samples, every one of them measured).

## Reference and sampling switches

![dac_switch layout](dac_switch.png)

![tgate layout](tgate.png)

`dac_switch` and `tgate` are drawn by the Magic Tcl scripts `layout/dac_switch.tcl` and
`layout/tgate.tcl` in plain shapes, with no device generator, and `make layout` writes both GDS
files in well under a second. Each cell is laid out like a standard cell. A met1 VSS rail runs
along the bottom edge over a p+ substrate tap, and a met1 VDD rail along the top edge over an
n+ tap in the n-well. The nfets sit in a row above VSS and the pfets in a row below VDD, with
vertical poly gates. The nets that a row of switches shares run as horizontal met2 lines across
the whole cell, so that cells placed side by side at their width join the rails and these lines
by abutment. A row of four copies, one of them mirrored, was checked once against Magic's full
rules with no violation for each cell (not part of CI).

Only VSS taps the substrate. VREFN reaches the sources of M10 alone and has no tap of its own.

### dac_switch

The cell is 5.23 um wide between its side edges and 4.40 um tall between the outer edges of
its rails. From left to right it holds the NAND (M1 to M4), the two reference switches (M9 over
M10) and the NOR (M5 to M8). Every device is one finger of length 0.15 um. The gates are at the
minimum width of 0.42 um, M9 is 1 um wide and M10 0.5 um. The n row is aligned on its bottom edge at
y 0.68 and the p row on its top edge at y 3.72, and the widths are set by variables at the top of
the script. The NAND and NOR each share one diffusion strip per row, with the inner node of the
series pair left without a contact. The gates sit 0.69 um apart, so that the li of a contact
column and the li of a gate contact 0.345 um away can lie at the same height. The gate contacts
of the inputs sit in the gap between the rows, and UPB and DOWN cross the gap in li to the
gates of M9 and M10, whose poly is split at that column.

M9 and M10 have their sources on the left and share the BOT column on the right, where each
drain diffusion is the minimum 0.285 um past its gate. A single met1 strap joins the two drains
and carries the BOT pin. If M9 and M10 end at different places, as under the planted fault
below, the strap takes a jog in the gap between the rows. M9's gate contact ends flush with the
gate on the right, so that a long gate leaves no poly notch. The VREFP and VREFN sources reach
their met2 lines through a met1 strap at x 2.40.

| pin | layer | position (um) |
|---|---|---|
| VSS | met1 rail | y 0 to 0.48 |
| VREFN | met2 line | y 0.75 to 1.05 |
| HOLDB | met2 line | y 1.225 to 1.525 |
| D | met2, x 1.165 to 4.755 | y 1.70 to 2.00 |
| HOLD | met2 line | y 2.15 to 2.45 |
| VREFP | met2 line | y 3.10 to 3.40 |
| VDD | met1 rail | y 3.92 to 4.40 |
| BOT | met1 strap at x 2.96 | y 0.68 to 3.72 |

D is shared only by the switches of one bit, so its line stops short of both edges. The core
places the cell by this outline and these pins, so a change of device size must leave them in
place.

### tgate

The cell is 2.06 um wide and 5.45 um tall. M1 (lvt nfet, W 1, L 0.15) sits above VSS and M2
(lvt pfet, W 1, L 0.35) above the gate contacts, each as a single finger. A is on the left and B
on the right of both devices. The nfet gate is aligned to the B side of the pfet gate, so that
both B diffusions are the minimum 0.285 um long and the extra length of the narrow gate falls on
A. A and B are met1 straps from the nfet to the pfet. The gate contacts of EN and ENB sit in the
gap between the rows, one above the other, and their li runs right under the B strap to the vias
onto their met2 lines.

M2 keeps the bottom edge (y 2.77) that it had at W 2, and the 1.27 um between its top edge and
the n-well tap is left empty. The outline, the pins and the met2 lines stay where they were,
because the core places the cell by them, turned over onto the dac_switch's VDD rail with the tap
contacts of both cells on the same points.

| pin | layer | position (um) |
|---|---|---|
| VSS | met1 rail | y 0 to 0.48 |
| EN | met2 line | y 1.805 to 2.105 |
| ENB | met2 line | y 2.295 to 2.595 |
| A | met2 line | y 3.55 to 3.85 |
| VDD | met1 rail | y 4.97 to 5.45 |
| B | met1 strap at x 0.96 | y 0.70 to 3.75 |

M2 is 1 um wide to keep the load on ENB small. ENB drives the pfet gates of all 84 sampling
switches from VDDD in every frame, and at W 1 their gate area is 29.4 um2 in all instead of
58.8 um2. The price is a higher on-resistance in the middle of the input range, where both
devices are weak, but the tracking still settles well inside its window (Sign-off below).

### Matching and parasitics

Neither cell needs matching. Every device is drawn at the schematic's size as one finger.

The extracted wiring of BOT is 0.80 fF in all, and that of the tgate's B is 0.83 fF, of which
0.35 fF couples to A. The drain junctions on BOT are 0.120 um2 of p+ and 0.120 um2 of n+, and
those on B 0.285 um2 of n+ and 0.285 um2 of p+. Against the 1.8 pF that a switch drives, both
are negligible.

The inputs of the dac_switch load the code drivers and the HOLD and HOLDB lines. A one-off
transient run on the extracted cell at tt (not part of CI) measured the charge drawn by a 1.8 V
rising edge with the other inputs static, divided by 1.8 V.

| input | other inputs | capacitance |
|---|---|---|
| D | HOLD high, HOLDB low | 4.67 fF |
| HOLD | D low, HOLDB high | 2.53 fF |
| HOLDB | D low, HOLD low | 3.04 fF |

These figures include the cell's own share of the met2 lines.

### Sign-off

`signoff run signoff/dac_switch.toml -j 1` ends in SIGNOFF PASS in about 22 s, planted fault
included, and `signoff run signoff/tgate.toml -j 1` in about 5 s.

| check | dac_switch | tgate |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation | no violation |
| LVS, Magic extraction and netgen | 10 devices and 8 ports match | 2 devices and 6 ports match |
| area (bounding box with implants) | 25.02 um2 | 12.97 um2 |
| extracted wiring | 9.44 fF | 3.43 fF |

Both benches load the switch with 32 kit MIM units of 4 x 4 um to ground and 0.49 pF of
wiring, which is B5's extracted bottom wiring to VSS, to the other bits and to TOP (483 fF)
and its 10 fF route outside the array. B5 has the largest share of wiring of any switch,
because it is the largest bit with a single switch.

`benches/dac_switch_ron.sp` takes the on-resistance from the admittance at BOT with the plate
held at its reference, and the settling time from a D step with the plate starting at the
other reference. The plate counts as settled within 1/5120 of its step, which is 0.1 LSB of the
largest step that the top plate can make (512 LSB).

| dac_switch, extracted (`signoff run signoff/dac_switch.toml`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| on_resistance (row, at most 19 kOhm), to VREFP | 4.90 kOhm | 5.73 kOhm | 4.10 kOhm |
| on-resistance to VREFN | 1.94 kOhm | 2.06 kOhm | 2.03 kOhm |
| settling to VREFP | 80.6 ns | 111.3 ns | 58.8 ns |
| settling to VREFN | 32.8 ns | 42.7 ns | 28.8 ns |

The NAND and NOR each drive one switch gate, so they are drawn at the minimum width. Before
this sizing, with the gates at 0.84 and 1.68 um, D loaded its driver with 6.96 fF, HOLD with
3.44 fF and HOLDB with 4.31 fF. M9 and M10 keep their widths. At 0.42 um, M9 settled its own
bench's plate in 281.6 ns at ss_cold, but in the converter the trials of a conversion at
ss_cold then left the model by up to ten times the comparator noise (Design failures, dac_switch
at minimum width).

`benches/tgate_track.sp` sweeps A from 0 to 1.5 V in 10 mV steps with B 1 mV above it, and
tracks a plate from 0 V to an input at 1.5 V, back to 0 V, and then from 0 V to 0.86 V, each
for 1.2 us through 1 kOhm. The figures below are from `signoff run signoff/tgate.toml -j 1` on
the extracted cell.

| tgate, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| on_resistance (row, at most 65 kOhm), worst over A | 8.35 kOhm | 28.05 kOhm | 5.49 kOhm |
| tracking error after 1.2 us | 1.6e-6 LSB | 1.3e-6 LSB | 3.3e-6 LSB |

At ss_cold the resistance of the tgate peaks at 0.86 V (28.05 kOhm), where the bench's third
window ends. The tracking errors are at the resolution of the simulation. One-off runs of the
same deck with crossing measures added (not part of CI), on the extracted cell at ss_cold, found
that the plate comes within 0.1 LSB of a full 1.5 V step in 109 ns and of a step from 0 V to
0.86 V in 315 ns, well inside the 1.2 us window. With the pfet 2 um wide these were 61 ns and,
to 0.83 V, 196 ns.

The schematics read higher than the extracted layout, because the kit's symbols give every
device 0.29/W squares of source and drain resistance, which Magic's extraction does not. With
`signoff sim signoff/dac_switch.toml ron --schematic` at ss_cold, the dac_switch reads
6.28 kOhm to VREFP, 2.44 kOhm to VREFN and 120.5 ns of settling, and with the same command on
the tgate's configuration the tgate reads 28.43 kOhm.

### Planted fault

`tests/faults/dac_switch_pmos_long.patch` makes M9 15 um long in the schematic and in the layout
script, so that `make netlists layout` rebuilds both and LVS still matches. Under the patch the
dac_switch configuration passes DRC and LVS (M9 extracted with l=15) and fails its row.

| dac_switch under the fault, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| on_resistance (at most 19 kOhm) | 449.9 kOhm | 428.0 kOhm | 470.8 kOhm |
| settling to VREFP | not within 400 ns | not within 400 ns | not within 400 ns |

## Top-plate reset

![top_reset layout](top_reset.png)

`top_reset` is drawn by `layout/top_reset.tcl` in plain shapes, with no device generator, and
`make layout` writes `build/layout/top_reset.gds`. The cell spans x -0.38 to 3.06 and y -1.475
to 14.15 (53.75 um2). The origin is the lower left corner of the nfet diffusion.

### Placement

The six switches sit in two rows on one vertical axis at x = 1.34. The three nfets
(nfet_01v8_lvt, W 4, L 0.5) share one n diffusion from y 0 to 4, and the three pfets (pfet_01v8,
W 8, L 0.35) share one p diffusion from y 4.6 to 12.6 in the n-well above it. In both rows the
order from left to right is VCM, the TOPP switch to VCM (M1, M2), TOPP, the shorting switch (M5,
M6), TOPN, the TOPN switch to VCM (M3, M4), VCM. Every device keeps nf = 1 as in the schematic.
Shared diffusion changes no size, and LVS matches all six devices one to one.

The gates run vertically. A poly bar below the nfets joins the three RST gates and a poly bar above
the pfets joins the three RSTB gates. Each bar has its single contact on the axis. A p+ tap under
the VSS rail at the bottom and an n+ tap under the VDD rail at the top are the only taps.

### Matching

Every shape off the axis is drawn together with its mirror image about it, so TOPP and TOPN see the
same diffusion, the same gate overlap and the same wiring. RST and RSTB reach M1 and M3 (M2 and M4)
through equal lengths of poly. The VCM ends of both rows are joined on each side by a met1 strap,
and a met2 bar between the rows joins the two straps, with the VCM pin in its middle.

### Pins

The pins lie inside the cell. RST and RSTB are met1 pads on the axis between a rail and the
diffusion, and the level above reaches them through a via1 from met2.

| pin | layer | x | y |
|---|---|---|---|
| TOPP | met1 | 0.825 to 1.13 | 0 to 12.6 |
| TOPN | met1 | 1.55 to 1.855 | 0 to 12.6 |
| VCM | met2 | 0.1 to 2.58 | 4.15 to 4.45 |
| RST | met1 | 1.165 to 1.515 | -0.515 to -0.225 |
| RSTB | met1 | 1.165 to 1.515 | 12.825 to 13.115 |
| VSS | met1 | -0.2 to 2.88 | -1.35 to -0.94 |
| VDD | met1 | -0.2 to 2.88 | 13.54 to 13.95 |

### Parasitics and leakage

Each top plate has one drain 0.3 um wide in each row, shared by its switch to VCM and the shorting
switch, with gates along both long sides. Its field-edge perimeter is only the two 0.3 um ends,
against W + 0.58 um for each of the two separate drains that the schematic's ad and pd assume. The
extraction gives each of the two devices on a shared drain half of its area and perimeter (ad or
as of 0.6 um2 and pd or ps of 4.3 um for the nfets, 1.2 um2 and 8.3 um for the pfets). A plate
leaves its two drains through one met1 strap 0.305 um wide and 12.6 um long, crossed once by the
VCM bar.

The extracted wiring capacitance from `signoff extract signoff/top_reset.toml top_reset`
(Magic, capacitance only, the same netlist at every corner) is the same on both plates.

| from TOPP or TOPN to | fF |
|---|---|
| VCM | 1.571 |
| the other plate | 1.366 |
| RSTB | 0.452 |
| RST | 0.281 |
| VDD | 0.123 |
| total | 3.793 |

With the devices included, a one-off ac run at 1 MHz of the extracted netlist through
`signoff sim`, with the switches open and both plates at VCM, read the plate capacitances below.
This run is not part of CI. At about 12 fF a plate adds 0.07 % to the 17.6 pF of the 512 units
of its array.

| corner | TOPP, fF | TOPN, fF | schematic TOPP, TOPN, fF |
|---|---|---|---|
| tt | 12.42 | 12.42 | 12.37, 12.36 |
| ss_cold | 12.95 | 12.95 | 13.22, 13.22 |
| ff_hot | 11.88 | 11.94 | 11.50, 11.44 |

### Sign-off

`signoff run signoff/top_reset.toml -j 2` ends in SIGNOFF PASS in about 4 s on the drawn GDS.

| check | result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic extraction and netgen | 6 devices and 7 ports match |
| extraction | Magic, capacitance only, 14.75 fF of wiring |
| leakage at tt, ss_cold, ff_hot | 0.0036, 0.0029, 0.074 nA (at most 0.5) |

The leakage row comes from `benches/top_reset_leak.sp` on the extracted layout, with the
switches open and one plate 0.1 V below VDD and the other 0.1 V above VSS, both ways round. At
tt and ss_cold layout and schematic agree within 1 %. At ff_hot the plate near VDD leaks 0.074 nA
and the plate near VSS 0.065 nA, alike for TOPP and TOPN, where the schematic reads 0.029 and
0.130 nA (`signoff sim signoff/top_reset.toml leak --schematic`).

The difference is the drain junctions, whose leakage at 125 C comes mostly from the field-edge
perimeter. The device currents of one-off operating points at ff_hot (not part of CI) are listed
below for the plate near VDD (high) and the plate near VSS (low), in pA. The subthreshold currents
of M5 (46 pA) and M3 (34 pA) are the same in both. In the schematic the high plate's pfet drains,
reverse biased by only 0.1 V, still feed 111 pA into it and cancel most of the 140 pA that leaves
it through M5 and the nfet drains. The layout's pfet drains leak a few pA, so that cancellation is
gone and the high plate's figure rises while the low plate's halves.

| drain junctions of one plate, pA | schematic, high | schematic, low | layout, high | layout, low |
|---|---|---|---|---|
| two nfet drains, out | 94 | 81 | 32 | 25 |
| two pfet drains, in | 111 | 129 | 4 | 9 |

## Core

![ashkip_core layout](ashkip_core.png)

`ashkip_core` is drawn by the Magic Tcl script `layout/ashkip_core.tcl`, which reads the five leaf
GDS files and places them as subcells, places the kit cells from `sky130_fd_sc_hd`, and routes
them in plain shapes. The leaves are read with `gds readonly true`, so the core's GDS holds them
byte for byte as their own scripts wrote them. The script stops with a message if a leaf's GDS is
missing. The schematic is `spice/core.spice` without its wire loads (`xwires`), which the layout
draws, written to `build/core/ashkip_core.spice` by make. The cell spans x -195.25 to 195.25 and y -15.4 to
207.125 um (86,896 um2), the axis of symmetry being x = 0.

### Placement

The P half lies at negative x and the N half is its mirror image about x = 0. Each half, from
the top down, holds its array, a channel of bottom-plate tracks, a row of 21 switch slices and a
row of kit cells. The comparator and `top_reset` sit on the axis between the two arrays, and two
channels of met2 tracks and the supply bars run along the bottom edge.

| block | origin (x, y), um | orientation |
|---|---|---|
| `cdac_half`, P | -193.125, 28.5 | as drawn |
| `cdac_half`, N | 193.125, 28.5 | mirrored in x |
| `comparator` | 0, 26.5 | as drawn |
| `top_reset` | -1.34, 10.24 | as drawn (axis at x = 0) |
| switch slices, P | -131.83 + 5.23 i, 0 (i = 0 to 20) | as drawn |
| kit row | y -1.0 | turned over, VGND on top |

The inner edges of the arrays are 32 um apart. A slice is one `dac_switch` on the row at y = 0
and one `tgate` above it, turned over so that the two share the VDD rail and its n-well. The tgate
sits 1.84 um into the slice, where its tap contacts fall on those of the dac_switch. BOT
(x = 2.96 in the slice) and B (x = 2.80) are joined by a met3 riser that continues up to the
bit's track. From the outer end inwards the slices serve BL, B0 to B5, B6 twice, B7 four times and
B8 eight times, one slice for every 32 units as in `core.spice`. The D lines of adjacent
dac_switches of one bit are joined in met2.

Each code driver sits under the first slice of its bit with a `tapvpwrvgnd_1` on its left, and
its output rises in met3 to the D line. The N half's BL slice has no driver, and its D is tied to
the kit row's VPWR rail. The control cells sit in the middle of the kit row: a tap, the delay
gate, the EN and ENB drivers, a tap, the HOLD_BUFFERED and HOLDB drivers, and at x = 14.05 a tap
and the RSTB inverter. The kit row's VGND rail and the dac_switch VSS rail are joined into one
met1 rail from y -1.24 to 0.48.

| tracks | layer | y, um | nets |
|---|---|---|---|
| bottom plates, each half | met2, 0.7 um pitch | 10.25 to 16.55 | BL, B0, ..., B8 from the bottom |
| shared lines of the slices | met2, across both halves | 0.75 to 7.565 | VREFN, HOLDB, HOLD, VREFP, ENB, EN |
| control and code inputs | met2, 0.7 um pitch | -4.6 to -13.0 | TRK_DELAYED, HOLD, TRK, C9, ..., C0 |
| supplies | met4 bars | -8.0 to -10.0, -11.0 to -13.0 | VDDD, VSS |

Each array pin drops in met1 to its own track, and the array's VSS pin drops to the tgate VSS
rail. Each code input runs on one track from its pin to the P and N drivers of its bit. The
supply bars reach the rails through met3 straps at x = -140 and -141 (and their mirror images)
and at x = -21.2 (VSS) and 21.2 (VDDD).

### Top plates

Each top plate leaves its array at the inner met4 spine and runs in met4, 0.6 um wide, to the
comparator's input trunk at y = 48.6 (TOPP onto INN's left trunk, TOPN onto INP's right trunk).
A riser at x = -12.6 (12.6 for TOPN) takes it down beside the comparator to y = 21.84, where it
runs in to `top_reset`'s strap at x = -0.36 (0.36) and drops to met1. The route is about 49 um
long. The two routes are mirror images, so their lengths are equal.

Each route runs between VSS lines in met4, 0.5 um wide and 0.5 um from it, over a VSS plane in
met3 that is 2.6 um wide. Via3s tie the lines to the plane, and a met3 strap at x = -8 (8) takes
each plane down to the tgate VSS rail. The comparator's VSS strap is tied to the TOPN plane. The
plane keeps 1.34 um from the array's MIM and 0.4 um from the comparator's trunks, and the shields
stop 0.3 um short of the spine. Three nets cross a route, all in met1 or met2 under the plane:
CMPCLK under the TOPP riser, and RSTB and top_reset's VDD under the TOPN riser.

### Pins

| pin | layer | x, um | y, um |
|---|---|---|---|
| VINP, VINN | met2 | -195.25, 195.25 (edges) | 5.52 to 5.82 |
| CMPCLK, HOLD, TRK, VCM | met3 | -15.2, -3.3, -2.2, 0 | -15.4 (bottom edge) |
| VREFN, VREFP | met3 | 1.1, 2.2 | -15.4 |
| C9, C8, ..., C0 | met3 | 3.4, 4.2, ..., 10.6 | -15.4 |
| VDDD, VSS | met4 bars | -141.3 to 141.3 | -10.0 to -8.0, -13.0 to -11.0 |
| VDDA, CMP | met3 | -10.0, 2.025 | 85.8 (above the comparator) |

TOPP and TOPN are also labelled on their routes, so benches can probe them on the extracted
netlist.

### Parasitics

From `signoff extract signoff/ashkip_core.toml ashkip_core` (extracted layout, Magic, tt), each
top plate has 587.98 fF of wiring, the same on both to 0.004 fF. Every bottom net couples to its
top plate exactly as inside the array (187.59 fF for B8 down to 0.73 fF for B0 and BL), so the
core's own routes add no coupling between the bottom nets and the top plates.

### Wire loads

`scripts/core_wireloads.py` extracts the core with Magic hierarchically and writes the core's own
wiring, leaves and arrays excluded, as the subcircuit `wireloads` into
`build/core/wireloads.spice`, with the ports of the `xwires` instance of `spice/core.spice`. A
route's coupling to a net outside the subcircuit is counted as to VSS. `make` runs it after the
core's GDS, and every bench that holds the core includes it, so the routes between the blocks are
the drawn ones and no estimate is left. The values below came from `make wireloads` on this
layout, beside the estimates that the drawn routes replaced.

| net | core's own wiring, fF | former estimate, fF |
|---|---|---|
| TOPP, TOPN | 14.44, 14.10 to VSS and other nets, 0.15 to each other | 30 |
| B8 (P, N) | 13.02, 13.00 | 10 |
| B7 | 5.90 | 10 |
| B6 | 3.03 | 10 |
| B5 to B0, BL | 1.64 to 2.52 | 10 |
| a bottom net to its top plate | below 1 aF | 0.05 |
| neighbouring bottom tracks | 0.18 to 0.30, B8 to B7 0.92 | none |

The hierarchical extraction shares the coupling between the core's shapes and the leaves
differently on the two sides (14.44 against 14.10 fF). The flat extraction, which the core's own
bench simulates, gives the two plates equal totals.

### Top-plate balance

`benches/core_topcap.sp` holds every pin at a dc level in the hold phase (TRK low, HOLD high,
CMPCLK low, code 512) and drives a 1 A ac current at 1 kHz into each top plate in turn, through
an element connected to the inner node `xdut.topp` or `xdut.topn`, which ngspice accepts. A
plate's total capacitance is the imaginary part of its admittance over 2 pi f. The unit is one
kit MIM of 4 x 4 um simulated beside the core at the same corner. The plates take their dc level
from VCM through 10 MOhm, which adds only a real part. The row is the absolute difference of the
two plates in units, at most 0.1, which is the array's own budget for uneven coupling.

From `signoff run signoff/ashkip_core.toml -j 2` (extracted layout):

| corner | TOPP, fF | TOPN, fF | unit, fF | top_plate_balance, unit |
|---|---|---|---|---|
| tt | 18,261 | 18,261 | 34.445 | 0.00038 |
| ss_cold | 21,201 | 21,201 | 40.185 | 0.00047 |
| ff_hot | 15,611 | 15,611 | 29.269 | 0.00092 |

With `--schematic` at tt each plate reads 17,676 fF and the difference 5.2e-5 unit.

### Planted fault

`tests/faults/core_shield_strap_lost.patch` loses the sign of the TOPP side's strap, so both
straps from the planes to the tgate rail are drawn on the TOPN side. The TOPP plane and its
shield lines then float. DRC and LVS still pass, because the floating shield holds no device and
the comparator reaches VSS through the TOPN plane. TOPP comes out about 9 fF below TOPN, and the
row reads 0.250, 0.213 and 0.294 unit at tt, ss_cold and ff_hot.

### Sign-off

`signoff run signoff/ashkip_core.toml -j 2` ends in SIGNOFF PASS in about 20 s. `make` writes the
GDS in about 1 s.

| check | result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic extraction and netgen | 1909 devices and 22 ports match |
| extraction | Magic, capacitance only, 8,653 fF of wiring over the whole core |
| top_plate_balance at tt, ss_cold, ff_hot | 0.00038, 0.00047, 0.00092 unit (at most 0.1) |
| planted fault `core_shield_strap_lost` | caught by top_plate_balance, 0.213 to 0.294 unit |
