# Capacitor array layout

`cdac_half` is drawn once by the Magic Tcl script `layout/cdac_half.tcl` and placed twice at the
level above, the N half mirrored. The script computes the placement from its bit table, prints
the table, and paints plain shapes for every layer. It has no router and uses no device
generator. `make layout` writes `build/layout/cdac_half.gds` in about 0.5 s. Under plain
`tclsh` the same script prints the placement table and stops before drawing, which is what the
placement test reads.

![cdac_half layout](cdac_half.png)

The picture is the drawn GDS, rendered by `$PYTHON_EXE scripts/layout_png.py` with the kit's
KLayout layer colours.

## Placement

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

## Unit site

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

## Routing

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

## Sign-off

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

## Extracted capacitance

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

## Coupling of the bottom wiring to the top plate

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

## In the converter

With `cdac_half` given its layout in the converter's configuration, both halves of the core
simulate the extracted netlist, each MIM unit still a kit device with its own mismatch draw. The
`dnl` bench at tt (`signoff sim ... dnl --corner tt`, 20 fixed-seed samples, extracted array,
other blocks schematic) gave a worst carry DNL of 0.096 LSB, from 0.028 to 0.096 LSB over the
samples, in 443 s of wall time on three cores. The estimated wire loads of the array were still
in that run. The extracted netlist lists the units in layout order, not in the schematic's, so a
sample's draws need not fall on the same units as in a schematic run, and the two figures are not
a paired comparison.
