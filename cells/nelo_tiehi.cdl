* ----------------------------------------------------------------------------
* nelo_tiehi.cdl    tie-high
* ----------------------------------------------------------------------------

* L_HI is driven by MP0, whose gate MN0 holds low, so no gate of the block
* sits on the rail itself.
.SUBCKT nelo_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MP0 L_HI HOLD VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MN0 HOLD L_HI VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
.ENDS
