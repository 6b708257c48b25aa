* six nelo_dlhq_1 latches in one deck, four held by .nodeset on Q
* ----------------------------------------------------------------------------
* char_six_latches.sp    held latches that gmin stepping inverts
* ----------------------------------------------------------------------------

* Latches 1 to 4 are closed and meant to hold 1, 0, 0 and 1, set by .nodeset
* on their outputs only. Latches 5 and 6 are open. The operating point
* completes with exit status 0 and a clean log, yet latch 2 comes out
* holding 1 with its output on the rail, and latches 1 and 3 sit between.

.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0

VD1 d1 0 0
VG1 g1 0 0
VD2 d2 0 {vdd}
VG2 g2 0 0
VD3 d3 0 0
VG3 g3 0 0
VD4 d4 0 {vdd}
VG4 g4 0 0
VD5 d5 0 {vdd}
VG5 g5 0 {vdd}
VD6 d6 0 0
VG6 g6 0 {vdd}
X1 q1 d1 g1 VDD VSS nelo_dlhq_1
X2 q2 d2 g2 VDD VSS nelo_dlhq_1
X3 q3 d3 g3 VDD VSS nelo_dlhq_1
X4 q4 d4 g4 VDD VSS nelo_dlhq_1
X5 q5 d5 g5 VDD VSS nelo_dlhq_1
X6 q6 d6 g6 VDD VSS nelo_dlhq_1
.nodeset v(q1)={vdd} v(q2)=0 v(q3)=0 v(q4)={vdd}

.control
op
echo nelo_figures_begin
print v(q1) v(q2) v(q3) v(q4)
print v(x1.q_int) v(x2.q_int) v(x3.q_int) v(x4.q_int)
print v(x1.qn_int) v(x2.qn_int) v(x3.qn_int) v(x4.qn_int)
echo nelo_figures_end
.endc
.end
