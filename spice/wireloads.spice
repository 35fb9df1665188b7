* estimates for a 25 x 25 array of 4 um units at a 7 um pitch, until the array is drawn:
* top plate 80 fF of met4 straps and the route to the comparator, bottom wire 10 fF to the
* switches plus 0.5 fF a unit, coupling of a bottom wire to its own top plate 0.05 fF plus
* 0.002 fF a unit where the routes cross (0.045 unit in all for a half)
.subckt wireloads TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VSS

* top plates
ctopp TOPP VSS 80f
ctopn TOPN VSS 80f

* bottom wires, P half
cbp8 BP8 VSS 138f
cbp7 BP7 VSS 74f
cbp6 BP6 VSS 42f
cbp5 BP5 VSS 26f
cbp4 BP4 VSS 18f
cbp3 BP3 VSS 14f
cbp2 BP2 VSS 12f
cbp1 BP1 VSS 11f
cbp0 BP0 VSS 10.5f
cbpl BPL VSS 10.5f

* coupling to TOPP
ccp8 BP8 TOPP 0.562f
ccp7 BP7 TOPP 0.306f
ccp6 BP6 TOPP 0.178f
ccp5 BP5 TOPP 0.114f
ccp4 BP4 TOPP 0.082f
ccp3 BP3 TOPP 0.066f
ccp2 BP2 TOPP 0.058f
ccp1 BP1 TOPP 0.054f
ccp0 BP0 TOPP 0.052f
ccpl BPL TOPP 0.052f

* bottom wires, N half
cbn8 BN8 VSS 138f
cbn7 BN7 VSS 74f
cbn6 BN6 VSS 42f
cbn5 BN5 VSS 26f
cbn4 BN4 VSS 18f
cbn3 BN3 VSS 14f
cbn2 BN2 VSS 12f
cbn1 BN1 VSS 11f
cbn0 BN0 VSS 10.5f
cbnl BNL VSS 10.5f

* coupling to TOPN
ccn8 BN8 TOPN 0.562f
ccn7 BN7 TOPN 0.306f
ccn6 BN6 TOPN 0.178f
ccn5 BN5 TOPN 0.114f
ccn4 BN4 TOPN 0.082f
ccn3 BN3 TOPN 0.066f
ccn2 BN2 TOPN 0.058f
ccn1 BN1 TOPN 0.054f
ccn0 BN0 TOPN 0.052f
ccnl BNL TOPN 0.052f
.ends
