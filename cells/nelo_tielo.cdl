* ----------------------------------------------------------------------------
* nelo_tielo.cdl    tie-low
* ----------------------------------------------------------------------------

* L_LO is driven by MN0, whose gate MP0 holds high, so no gate of the block
* sits on the rail itself.
.SUBCKT nelo_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MP0 HOLD L_LO VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MN0 L_LO HOLD VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
.ENDS
