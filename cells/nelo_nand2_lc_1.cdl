* ----------------------------------------------------------------------------
* nelo_nand2_lc_1.cdl    LECTOR two-input NAND, Y-LCT sizing with Y = 2
* ----------------------------------------------------------------------------

* Y = 2 is the library's Y from the sizing study (Sizing study of the LECTOR
* cells, Section 3): the least leakage-delay product among the Ys that leak
* no more than the twin from -40 C to 85 C at tt.
.SUBCKT nelo_nand2_lc_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* pull-up and pull-down, as in nelo_nand2_1
MPA N1 A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPB N1 B VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNA N2 A NS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNB NS B VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1

* leakage control transistors, twice the network width
MPL Y N2 N1 VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNL Y N1 N2 VSS sg13_hv_nmos m=1 w=2.20u l=0.45u ng=1
.ENDS
