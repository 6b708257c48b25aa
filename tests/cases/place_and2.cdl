* ----------------------------------------------------------------------------
* place_and2.cdl    two-input AND for the placer tests
* ----------------------------------------------------------------------------

.SUBCKT place_and2 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MPA YN A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPB YN B VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNA YN A NS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNB NS B VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MPX X YN VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNX X YN VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
.ENDS
