* ----------------------------------------------------------------------------
* nelo_nand2_lci_1.cdl    LECTOR two-input NAND, Iso-LCT sizing
* ----------------------------------------------------------------------------

* Pull-up x5.15, pull-down x2.45 and LCTs x6 of nelo_nand2_1's widths bring
* both edges from either input within 3 % of nelo_nand2_1's delay at tt into
* four nelo_nand2_1 inputs, with the least mean leakage the search found
* (Sizing study of the LECTOR cells, Section 2).
.SUBCKT nelo_nand2_lci_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* pull-up and pull-down
MPA N1 A VDD VDD sg13_hv_pmos m=1 w=9.27u l=0.45u ng=1
MPB N1 B VDD VDD sg13_hv_pmos m=1 w=9.27u l=0.45u ng=1
MNA N2 A NS VSS sg13_hv_nmos m=1 w=2.695u l=0.45u ng=1
MNB NS B VSS VSS sg13_hv_nmos m=1 w=2.695u l=0.45u ng=1

* leakage control transistors
MPL Y N2 N1 VDD sg13_hv_pmos m=1 w=10.80u l=0.45u ng=1
MNL Y N1 N2 VSS sg13_hv_nmos m=1 w=6.60u l=0.45u ng=1
.ENDS
