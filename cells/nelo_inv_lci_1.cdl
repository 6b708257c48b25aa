* ----------------------------------------------------------------------------
* nelo_inv_lci_1.cdl    LECTOR inverter, Iso-LCT sizing
* ----------------------------------------------------------------------------

* Pull-up x4.2, pull-down x2.5 and LCTs x6 of nelo_inv_1's widths bring both
* edges within 3 % of nelo_inv_1's delay at tt into four nelo_inv_1 inputs,
* with the least mean leakage the search found (Sizing study of the LECTOR
* cells, Section 1).
.SUBCKT nelo_inv_lci_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* pull-up and pull-down
MP0 N1 A VDD VDD sg13_hv_pmos m=1 w=7.56u l=0.45u ng=1
MN0 N2 A VSS VSS sg13_hv_nmos m=1 w=2.00u l=0.45u ng=1

* leakage control transistors
MPL Y N2 N1 VDD sg13_hv_pmos m=1 w=10.80u l=0.45u ng=1
MNL Y N1 N2 VSS sg13_hv_nmos m=1 w=4.80u l=0.45u ng=1
.ENDS
