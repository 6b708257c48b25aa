* ----------------------------------------------------------------------------
* nelo_dlhq_lc_1.cdl    LECTOR D latch, transparent while GATE is high
* ----------------------------------------------------------------------------

* The stages of nelo_dlhq_1, each split at its output into a LECTOR stage
* with Y = 2, the library's Y from the sizing study (Sizing study of the
* LECTOR cells, Section 3). N1x is the pull-up side and N2x the pull-down
* side of stage x. R_N is taken from D_N, not from S_N, so R_N cannot fall
* together with S_N when GATE opens with D equal to the stored value
* (Design review, R1).
.SUBCKT nelo_dlhq_lc_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B

* D_N = !D
MPI N1I D VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNI N2I D VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
MPLI D_N N2I N1I VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNLI D_N N1I N2I VSS sg13_hv_nmos m=1 w=1.60u l=0.45u ng=1

* S_N = !(D & GATE)
MPSD N1S D VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPSG N1S GATE VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNSD N2S D NSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNSG NSS GATE VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MPLS S_N N2S N1S VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNLS S_N N1S N2S VSS sg13_hv_nmos m=1 w=2.20u l=0.45u ng=1

* R_N = !(D_N & GATE)
MPRD N1R D_N VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPRG N1R GATE VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNRD N2R D_N NSR VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNRG NSR GATE VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MPLR R_N N2R N1R VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNLR R_N N1R N2R VSS sg13_hv_nmos m=1 w=2.20u l=0.45u ng=1

* Q_INT = !(S_N & QN_INT)
MPQS N1Q S_N VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPQF N1Q QN_INT VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNQS N2Q S_N NSQ VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNQF NSQ QN_INT VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MPLQ Q_INT N2Q N1Q VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNLQ Q_INT N1Q N2Q VSS sg13_hv_nmos m=1 w=2.20u l=0.45u ng=1

* QN_INT = !(R_N & Q_INT)
MPNR N1N R_N VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPNF N1N Q_INT VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNNR N2N R_N NSN VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNNF NSN Q_INT VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MPLN QN_INT N2N N1N VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNLN QN_INT N1N N2N VSS sg13_hv_nmos m=1 w=2.20u l=0.45u ng=1

* Q = !QN_INT
MPO N1O QN_INT VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNO N2O QN_INT VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
MPLO Q N2O N1O VDD sg13_hv_pmos m=1 w=3.60u l=0.45u ng=1
MNLO Q N1O N2O VSS sg13_hv_nmos m=1 w=1.60u l=0.45u ng=1
.ENDS
