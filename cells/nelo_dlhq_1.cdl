* ----------------------------------------------------------------------------
* nelo_dlhq_1.cdl    plain D latch, transparent while GATE is high
* ----------------------------------------------------------------------------

* A gated SR latch of four NAND2 stages. R_N is taken from D_N, not from S_N,
* so R_N cannot fall together with S_N when GATE opens with D equal to the
* stored value (Design review, R1). Q is buffered from QN_INT to keep the
* output load off the loop. The series order of each NMOS stack lets the
* stages share diffusion along one row.
.SUBCKT nelo_dlhq_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B

* D_N = !D
MPI D_N D VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNI D_N D VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1

* S_N = !(D & GATE)
MPSD S_N D VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPSG S_N GATE VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNSD S_N D NSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNSG NSS GATE VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1

* R_N = !(D_N & GATE)
MPRD R_N D_N VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPRG R_N GATE VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNRD R_N D_N NSR VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNRG NSR GATE VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1

* Q_INT = !(S_N & QN_INT)
MPQS Q_INT S_N VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPQF Q_INT QN_INT VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNQS Q_INT S_N NSQ VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNQF NSQ QN_INT VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1

* QN_INT = !(R_N & Q_INT)
MPNR QN_INT R_N VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MPNF QN_INT Q_INT VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNNR QN_INT R_N NSN VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1
MNNF NSN Q_INT VSS VSS sg13_hv_nmos m=1 w=1.10u l=0.45u ng=1

* Q = !QN_INT
MPO Q QN_INT VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
MNO Q QN_INT VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
.ENDS
