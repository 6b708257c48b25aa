nelo leakage of the LECTOR cells against their plain twins
* ----------------------------------------------------------------------------
* leakage.sp    mean-state leakage of LECTOR cells against plain twins
* ----------------------------------------------------------------------------

* Every instance has its own supply source, so one deck reads the leakage of
* every cell and state apart. Combinational inputs are tied to their own
* instance's supply, which puts the gate current in the same source.

* ============================================================================
* Inverters
* ============================================================================

* nelo_inv_1
Vinv_0         inv_0          0              {vdd}
Vinv_1         inv_1          0              {vdd}
Xinv_0         inv_0_y        0              inv_0          0    nelo_inv_1
Xinv_1         inv_1_y        inv_1          inv_1          0    nelo_inv_1

* nelo_inv_lc_1
Vinv_lc_0      inv_lc_0       0              {vdd}
Vinv_lc_1      inv_lc_1       0              {vdd}
Xinv_lc_0      inv_lc_0_y     0              inv_lc_0       0    nelo_inv_lc_1
Xinv_lc_1      inv_lc_1_y     inv_lc_1       inv_lc_1       0    nelo_inv_lc_1

* ============================================================================
* NAND2
* ============================================================================

* nelo_nand2_1, states AB
Vnand2_00      nand2_00       0              {vdd}
Vnand2_01      nand2_01       0              {vdd}
Vnand2_10      nand2_10       0              {vdd}
Vnand2_11      nand2_11       0              {vdd}
Xnand2_00      nand2_00_y     0              0              nand2_00      0  nelo_nand2_1
Xnand2_01      nand2_01_y     0              nand2_01       nand2_01      0  nelo_nand2_1
Xnand2_10      nand2_10_y     nand2_10       0              nand2_10      0  nelo_nand2_1
Xnand2_11      nand2_11_y     nand2_11       nand2_11       nand2_11      0  nelo_nand2_1

* nelo_nand2_lc_1, states AB
Vnand2_lc_00   nand2_lc_00    0              {vdd}
Vnand2_lc_01   nand2_lc_01    0              {vdd}
Vnand2_lc_10   nand2_lc_10    0              {vdd}
Vnand2_lc_11   nand2_lc_11    0              {vdd}
Xnand2_lc_00   nand2_lc_00_y  0              0              nand2_lc_00   0  nelo_nand2_lc_1
Xnand2_lc_01   nand2_lc_01_y  0              nand2_lc_01    nand2_lc_01   0  nelo_nand2_lc_1
Xnand2_lc_10   nand2_lc_10_y  nand2_lc_10    0              nand2_lc_10   0  nelo_nand2_lc_1
Xnand2_lc_11   nand2_lc_11_y  nand2_lc_11    nand2_lc_11    nand2_lc_11   0  nelo_nand2_lc_1

* ============================================================================
* D latches
* ============================================================================

* A held state cannot be released into an operating point of its own, so each
* stored state is written through D and GATE and then held to the end of a
* gear transient. A LECTOR node settles as 1/t, and at tt and -40 C a hold of
* 20 ms left the LECTOR latch up to 44 % above its operating point, against
* 0.6 % after 5 s, so the hold runs 5 s. Every latch starts open with D high,
* set by .nodeset, because the operating point failed gmin stepping without
* it at -40 C. A stored 1 is therefore written after a 0, so that every write
* flips the latch. D and GATE reach only gates, which draw below 0.1 fA, so
* the instances share those sources and each has a supply of its own.

.param tedge   = 0.1n
.param tflip   = 5n
.param twrite  = 15n
.param tclose  = 25n
.param tfinal  = 35n

* D by stored Q and final D
Vd_q0_d0       d_q0_d0        0  PWL(0 {vdd} {twrite} {vdd} {twrite+tedge} 0)
Vd_q0_d1       d_q0_d1        0  PWL(0 {vdd} {twrite} {vdd} {twrite+tedge} 0 {tfinal} 0 {tfinal+tedge} {vdd})
Vd_q1_d0       d_q1_d0        0  PWL(0 {vdd} {tflip} {vdd} {tflip+tedge} 0 {twrite} 0 {twrite+tedge} {vdd} {tfinal} {vdd} {tfinal+tedge} 0)
Vd_q1_d1       d_q1_d1        0  PWL(0 {vdd} {tflip} {vdd} {tflip+tedge} 0 {twrite} 0 {twrite+tedge} {vdd})

* GATE held open, or closed after the write
Vgate_open     gate_open      0  {vdd}
Vgate_closed   gate_closed    0  PWL(0 {vdd} {tclose} {vdd} {tclose+tedge} 0)

* nelo_dlhq_1, states D GATE Q
Vdlhq_010      dlhq_010       0              {vdd}
Vdlhq_111      dlhq_111       0              {vdd}
Vdlhq_000      dlhq_000       0              {vdd}
Vdlhq_100      dlhq_100       0              {vdd}
Vdlhq_001      dlhq_001       0              {vdd}
Vdlhq_101      dlhq_101       0              {vdd}
Xdlhq_010      dlhq_010_q     d_q0_d0        gate_open      dlhq_010      0  nelo_dlhq_1
Xdlhq_111      dlhq_111_q     d_q1_d1        gate_open      dlhq_111      0  nelo_dlhq_1
Xdlhq_000      dlhq_000_q     d_q0_d0        gate_closed    dlhq_000      0  nelo_dlhq_1
Xdlhq_100      dlhq_100_q     d_q0_d1        gate_closed    dlhq_100      0  nelo_dlhq_1
Xdlhq_001      dlhq_001_q     d_q1_d0        gate_closed    dlhq_001      0  nelo_dlhq_1
Xdlhq_101      dlhq_101_q     d_q1_d1        gate_closed    dlhq_101      0  nelo_dlhq_1

* nelo_dlhq_lc_1, states D GATE Q
Vdlhq_lc_010   dlhq_lc_010    0              {vdd}
Vdlhq_lc_111   dlhq_lc_111    0              {vdd}
Vdlhq_lc_000   dlhq_lc_000    0              {vdd}
Vdlhq_lc_100   dlhq_lc_100    0              {vdd}
Vdlhq_lc_001   dlhq_lc_001    0              {vdd}
Vdlhq_lc_101   dlhq_lc_101    0              {vdd}
Xdlhq_lc_010   dlhq_lc_010_q  d_q0_d0        gate_open      dlhq_lc_010   0  nelo_dlhq_lc_1
Xdlhq_lc_111   dlhq_lc_111_q  d_q1_d1        gate_open      dlhq_lc_111   0  nelo_dlhq_lc_1
Xdlhq_lc_000   dlhq_lc_000_q  d_q0_d0        gate_closed    dlhq_lc_000   0  nelo_dlhq_lc_1
Xdlhq_lc_100   dlhq_lc_100_q  d_q0_d1        gate_closed    dlhq_lc_100   0  nelo_dlhq_lc_1
Xdlhq_lc_001   dlhq_lc_001_q  d_q1_d0        gate_closed    dlhq_lc_001   0  nelo_dlhq_lc_1
Xdlhq_lc_101   dlhq_lc_101_q  d_q1_d1        gate_closed    dlhq_lc_101   0  nelo_dlhq_lc_1

* open with D high at the operating point
.nodeset v(xdlhq_010.q_int)={vdd}    v(xdlhq_010.qn_int)=0
.nodeset v(xdlhq_111.q_int)={vdd}    v(xdlhq_111.qn_int)=0
.nodeset v(xdlhq_000.q_int)={vdd}    v(xdlhq_000.qn_int)=0
.nodeset v(xdlhq_100.q_int)={vdd}    v(xdlhq_100.qn_int)=0
.nodeset v(xdlhq_001.q_int)={vdd}    v(xdlhq_001.qn_int)=0
.nodeset v(xdlhq_101.q_int)={vdd}    v(xdlhq_101.qn_int)=0
.nodeset v(xdlhq_lc_010.q_int)={vdd} v(xdlhq_lc_010.qn_int)=0
.nodeset v(xdlhq_lc_111.q_int)={vdd} v(xdlhq_lc_111.qn_int)=0
.nodeset v(xdlhq_lc_000.q_int)={vdd} v(xdlhq_lc_000.qn_int)=0
.nodeset v(xdlhq_lc_100.q_int)={vdd} v(xdlhq_lc_100.qn_int)=0
.nodeset v(xdlhq_lc_001.q_int)={vdd} v(xdlhq_lc_001.qn_int)=0
.nodeset v(xdlhq_lc_101.q_int)={vdd} v(xdlhq_lc_101.qn_int)=0

* ============================================================================
* Figures
* ============================================================================

.options method=gear

* ngspice's default abstol and gmin are kept on purpose. A tighter abstol has
* made gmin and source stepping fail, and the transient fallback read twice
* the true leakage.
.control
op

* combinational mean-state power, W
let inv          = -(i(vinv_0)*v(inv_0) + i(vinv_1)*v(inv_1)) / 2
let inv_lc       = -(i(vinv_lc_0)*v(inv_lc_0) + i(vinv_lc_1)*v(inv_lc_1)) / 2
let nand2        = -(i(vnand2_00)*v(nand2_00) + i(vnand2_01)*v(nand2_01)
+                    + i(vnand2_10)*v(nand2_10) + i(vnand2_11)*v(nand2_11)) / 4
let nand2_lc     = -(i(vnand2_lc_00)*v(nand2_lc_00) + i(vnand2_lc_01)*v(nand2_lc_01)
+                    + i(vnand2_lc_10)*v(nand2_lc_10) + i(vnand2_lc_11)*v(nand2_lc_11)) / 4

* The held states are read at the last point of the transient.
tran 50m 5
let last         = length(time) - 1
let hold_s       = time[last]

* held-state power, pW
let dlhq_010_pw     = -1e12 * i(vdlhq_010)[last]    * v(dlhq_010)[last]
let dlhq_111_pw     = -1e12 * i(vdlhq_111)[last]    * v(dlhq_111)[last]
let dlhq_000_pw     = -1e12 * i(vdlhq_000)[last]    * v(dlhq_000)[last]
let dlhq_100_pw     = -1e12 * i(vdlhq_100)[last]    * v(dlhq_100)[last]
let dlhq_001_pw     = -1e12 * i(vdlhq_001)[last]    * v(dlhq_001)[last]
let dlhq_101_pw     = -1e12 * i(vdlhq_101)[last]    * v(dlhq_101)[last]
let dlhq_lc_010_pw  = -1e12 * i(vdlhq_lc_010)[last] * v(dlhq_lc_010)[last]
let dlhq_lc_111_pw  = -1e12 * i(vdlhq_lc_111)[last] * v(dlhq_lc_111)[last]
let dlhq_lc_000_pw  = -1e12 * i(vdlhq_lc_000)[last] * v(dlhq_lc_000)[last]
let dlhq_lc_100_pw  = -1e12 * i(vdlhq_lc_100)[last] * v(dlhq_lc_100)[last]
let dlhq_lc_001_pw  = -1e12 * i(vdlhq_lc_001)[last] * v(dlhq_lc_001)[last]
let dlhq_lc_101_pw  = -1e12 * i(vdlhq_lc_101)[last] * v(dlhq_lc_101)[last]

* held Q, V
let q_dlhq_010    = v(dlhq_010_q)[last]
let q_dlhq_111    = v(dlhq_111_q)[last]
let q_dlhq_000    = v(dlhq_000_q)[last]
let q_dlhq_100    = v(dlhq_100_q)[last]
let q_dlhq_001    = v(dlhq_001_q)[last]
let q_dlhq_101    = v(dlhq_101_q)[last]
let q_dlhq_lc_010 = v(dlhq_lc_010_q)[last]
let q_dlhq_lc_111 = v(dlhq_lc_111_q)[last]
let q_dlhq_lc_000 = v(dlhq_lc_000_q)[last]
let q_dlhq_lc_100 = v(dlhq_lc_100_q)[last]
let q_dlhq_lc_001 = v(dlhq_lc_001_q)[last]
let q_dlhq_lc_101 = v(dlhq_lc_101_q)[last]

* A latch that lost its state prints no ratio, which fails the rows, because
* its leakage would be that of another state.
let vdd_held       = v(dlhq_010)[last]
let state_error_mv = 1000 * (abs(q_dlhq_010) + abs(q_dlhq_000) + abs(q_dlhq_100)
+                    + abs(q_dlhq_lc_010) + abs(q_dlhq_lc_000) + abs(q_dlhq_lc_100)
+                    + abs(vdd_held - q_dlhq_111) + abs(vdd_held - q_dlhq_001)
+                    + abs(vdd_held - q_dlhq_101) + abs(vdd_held - q_dlhq_lc_111)
+                    + abs(vdd_held - q_dlhq_lc_001) + abs(vdd_held - q_dlhq_lc_101))

* mean-state power, pW
let inv_pw       = 1e12 * op1.inv
let inv_lc_pw    = 1e12 * op1.inv_lc
let nand2_pw     = 1e12 * op1.nand2
let nand2_lc_pw  = 1e12 * op1.nand2_lc
let dlhq_pw      = (dlhq_010_pw + dlhq_111_pw + dlhq_000_pw + dlhq_100_pw
+                   + dlhq_001_pw + dlhq_101_pw) / 6
let dlhq_lc_pw   = (dlhq_lc_010_pw + dlhq_lc_111_pw + dlhq_lc_000_pw + dlhq_lc_100_pw
+                   + dlhq_lc_001_pw + dlhq_lc_101_pw) / 6

* worst ratio and least saving
let inv_ratio    = inv_lc_pw / inv_pw
let nand2_ratio  = nand2_lc_pw / nand2_pw
let dlhq_ratio   = dlhq_lc_pw / dlhq_pw
let ratio_max    = inv_ratio
if nand2_ratio > ratio_max
  let ratio_max  = nand2_ratio
end
if dlhq_ratio > ratio_max
  let ratio_max  = dlhq_ratio
end
let saving_pct_min = 100 * (1 - ratio_max)

print inv_pw inv_lc_pw nand2_pw nand2_lc_pw dlhq_pw dlhq_lc_pw
print inv_ratio nand2_ratio dlhq_ratio
print dlhq_010_pw dlhq_111_pw dlhq_000_pw dlhq_100_pw dlhq_001_pw dlhq_101_pw
print dlhq_lc_010_pw dlhq_lc_111_pw dlhq_lc_000_pw dlhq_lc_100_pw dlhq_lc_001_pw dlhq_lc_101_pw
print hold_s state_error_mv

* summed distance of the held outputs from their rails, within 10 % of VDD
if state_error_mv < 100 * vdd_held
  print ratio_max
  print saving_pct_min
else
  echo nelo: a held latch state was lost, so no ratio is printed
end
.endc
