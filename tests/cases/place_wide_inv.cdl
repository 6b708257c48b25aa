* ----------------------------------------------------------------------------
* place_wide_inv.cdl    inverter with an NMOS twice the band width
* ----------------------------------------------------------------------------

.SUBCKT place_wide_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=2.20u l=0.45u ng=1
.ENDS
