* ----------------------------------------------------------------------------
* nelo_nand2_1.cdl    plain two-input NAND, drive 1
* ----------------------------------------------------------------------------

* The series NMOS fill the 1.10 um NMOS band, so the falling delay into four
* nelo_inv_1 inputs stays within 20 % of nelo_inv_1's. Pre-layout at tt with a
* 0.2 ns input edge it was 133 ps from A and 128 ps from B against 127 ps, and
* 168 ps with 0.80 um devices.
.SUBCKT nelo_nand2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPB Y B VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNA Y A NS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNB NS B VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
.ENDS
