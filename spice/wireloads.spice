* routes between the drawn blocks, still estimated: the top plate's route from the array to the
* pins of the comparator and top_reset (30 fF of met4 and met3), each bottom net's route from
* the array edge to the pins of its switches (10 fF), and 0.05 fF of coupling where that route
* crosses the top plate's. Everything inside a block, the array and the four leaves, comes from
* its extracted netlist and is not part of these figures.
.subckt wireloads TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VSS

* top plates
ctopp TOPP VSS 30f
ctopn TOPN VSS 30f

* bottom routes, P half
cbp8 BP8 VSS 10f
cbp7 BP7 VSS 10f
cbp6 BP6 VSS 10f
cbp5 BP5 VSS 10f
cbp4 BP4 VSS 10f
cbp3 BP3 VSS 10f
cbp2 BP2 VSS 10f
cbp1 BP1 VSS 10f
cbp0 BP0 VSS 10f
cbpl BPL VSS 10f

* coupling to TOPP
ccp8 BP8 TOPP 0.05f
ccp7 BP7 TOPP 0.05f
ccp6 BP6 TOPP 0.05f
ccp5 BP5 TOPP 0.05f
ccp4 BP4 TOPP 0.05f
ccp3 BP3 TOPP 0.05f
ccp2 BP2 TOPP 0.05f
ccp1 BP1 TOPP 0.05f
ccp0 BP0 TOPP 0.05f
ccpl BPL TOPP 0.05f

* bottom routes, N half
cbn8 BN8 VSS 10f
cbn7 BN7 VSS 10f
cbn6 BN6 VSS 10f
cbn5 BN5 VSS 10f
cbn4 BN4 VSS 10f
cbn3 BN3 VSS 10f
cbn2 BN2 VSS 10f
cbn1 BN1 VSS 10f
cbn0 BN0 VSS 10f
cbnl BNL VSS 10f

* coupling to TOPN
ccn8 BN8 TOPN 0.05f
ccn7 BN7 TOPN 0.05f
ccn6 BN6 TOPN 0.05f
ccn5 BN5 TOPN 0.05f
ccn4 BN4 TOPN 0.05f
ccn3 BN3 TOPN 0.05f
ccn2 BN2 TOPN 0.05f
ccn1 BN1 TOPN 0.05f
ccn0 BN0 TOPN 0.05f
ccnl BNL TOPN 0.05f
.ends
