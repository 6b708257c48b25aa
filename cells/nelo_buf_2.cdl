* ----------------------------------------------------------------------------
* nelo_buf_2.cdl    buffer, drive 2
* ----------------------------------------------------------------------------

* The output stage is twice nelo_inv_1 and folds into two fingers a device.
.SUBCKT nelo_buf_2 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input stage
MP0 XN A VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MN0 XN A VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1

* output stage
MP1 X XN VDD VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MN1 X XN VSS VSS sg13_hv_nmos m=1 w=1.60u l=0.45u ng=1
.ENDS
