* ----------------------------------------------------------------------------
* nelo_inv_lc_1.cdl    LECTOR inverter, Y-LCT sizing with Y = 2
* ----------------------------------------------------------------------------

* Y = 2 is the library's Y from the sizing study (Sizing study of the LECTOR
* cells, Section 3): the least leakage-delay product among the Ys that leak
* no more than the twin from -40 C to 85 C at tt.
.SUBCKT nelo_inv_lc_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* pull-up and pull-down
MP0 N1 A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MN0 N2 A VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1

* leakage control transistors, twice the network width
MPL Y N2 N1 VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNL Y N1 N2 VSS sg13_hv_nmos m=1 w=1.60u l=0.45u ng=1
.ENDS
