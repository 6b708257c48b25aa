nelo D latch opened with D equal to the stored state
* ----------------------------------------------------------------------------
* open_edge.sp    Q pulse when a D latch opens on its own state
* ----------------------------------------------------------------------------

* ============================================================================
* Stimulus
* ============================================================================

* Every latch, stored state and edge has its own instance and sources, so
* each open edge starts from a settled latch. The state is written by a first
* GATE pulse, and the latch then holds for 30 ns, because LECTOR internal
* nodes settle as 1/t after an edge.

* GATE edges from 20 % to 80 %. The slow one matches the slowest edge that
* a LECTOR output hands on.
.param tfast   = {0.03n/0.6}
.param tslow   = {3n/0.6}

* write, hold and open
.param twrite  = 1n
.param tclose  = 16n
.param topen   = 46n
.param tstop   = 76n

* Q carries the least load of the index grid, where a pulse is tallest.
.param cload   = 2f

Vdd               vdd               0  {vdd}

* nelo_dlhq_1
Vd_plain_d1_fast  d_plain_d1_fast   0  {vdd}
Vd_plain_d1_slow  d_plain_d1_slow   0  {vdd}
Vd_plain_d0_fast  d_plain_d0_fast   0  0
Vd_plain_d0_slow  d_plain_d0_slow   0  0
Vg_plain_d1_fast  g_plain_d1_fast   0  PWL(0 0 {twrite} 0 {twrite+tfast} {vdd} {tclose} {vdd} {tclose+tfast} 0 {topen} 0 {topen+tfast} {vdd})
Vg_plain_d1_slow  g_plain_d1_slow   0  PWL(0 0 {twrite} 0 {twrite+tslow} {vdd} {tclose} {vdd} {tclose+tslow} 0 {topen} 0 {topen+tslow} {vdd})
Vg_plain_d0_fast  g_plain_d0_fast   0  PWL(0 0 {twrite} 0 {twrite+tfast} {vdd} {tclose} {vdd} {tclose+tfast} 0 {topen} 0 {topen+tfast} {vdd})
Vg_plain_d0_slow  g_plain_d0_slow   0  PWL(0 0 {twrite} 0 {twrite+tslow} {vdd} {tclose} {vdd} {tclose+tslow} 0 {topen} 0 {topen+tslow} {vdd})

* nelo_dlhq_lc_1
Vd_lc_d1_fast     d_lc_d1_fast      0  {vdd}
Vd_lc_d1_slow     d_lc_d1_slow      0  {vdd}
Vd_lc_d0_fast     d_lc_d0_fast      0  0
Vd_lc_d0_slow     d_lc_d0_slow      0  0
Vg_lc_d1_fast     g_lc_d1_fast      0  PWL(0 0 {twrite} 0 {twrite+tfast} {vdd} {tclose} {vdd} {tclose+tfast} 0 {topen} 0 {topen+tfast} {vdd})
Vg_lc_d1_slow     g_lc_d1_slow      0  PWL(0 0 {twrite} 0 {twrite+tslow} {vdd} {tclose} {vdd} {tclose+tslow} 0 {topen} 0 {topen+tslow} {vdd})
Vg_lc_d0_fast     g_lc_d0_fast      0  PWL(0 0 {twrite} 0 {twrite+tfast} {vdd} {tclose} {vdd} {tclose+tfast} 0 {topen} 0 {topen+tfast} {vdd})
Vg_lc_d0_slow     g_lc_d0_slow      0  PWL(0 0 {twrite} 0 {twrite+tslow} {vdd} {tclose} {vdd} {tclose+tslow} 0 {topen} 0 {topen+tslow} {vdd})

* ============================================================================
* Latches
* ============================================================================

* nelo_dlhq_1
Xplain_d1_fast    q_plain_d1_fast   d_plain_d1_fast   g_plain_d1_fast   vdd  0  nelo_dlhq_1
Xplain_d1_slow    q_plain_d1_slow   d_plain_d1_slow   g_plain_d1_slow   vdd  0  nelo_dlhq_1
Xplain_d0_fast    q_plain_d0_fast   d_plain_d0_fast   g_plain_d0_fast   vdd  0  nelo_dlhq_1
Xplain_d0_slow    q_plain_d0_slow   d_plain_d0_slow   g_plain_d0_slow   vdd  0  nelo_dlhq_1
Cplain_d1_fast    q_plain_d1_fast   0  {cload}
Cplain_d1_slow    q_plain_d1_slow   0  {cload}
Cplain_d0_fast    q_plain_d0_fast   0  {cload}
Cplain_d0_slow    q_plain_d0_slow   0  {cload}

* nelo_dlhq_lc_1
Xlc_d1_fast       q_lc_d1_fast      d_lc_d1_fast      g_lc_d1_fast      vdd  0  nelo_dlhq_lc_1
Xlc_d1_slow       q_lc_d1_slow      d_lc_d1_slow      g_lc_d1_slow      vdd  0  nelo_dlhq_lc_1
Xlc_d0_fast       q_lc_d0_fast      d_lc_d0_fast      g_lc_d0_fast      vdd  0  nelo_dlhq_lc_1
Xlc_d0_slow       q_lc_d0_slow      d_lc_d0_slow      g_lc_d0_slow      vdd  0  nelo_dlhq_lc_1
Clc_d1_fast       q_lc_d1_fast      0  {cload}
Clc_d1_slow       q_lc_d1_slow      0  {cload}
Clc_d0_fast       q_lc_d0_fast      0  {cload}
Clc_d0_slow       q_lc_d0_slow      0  {cload}

* ============================================================================
* Transient
* ============================================================================

.tran 2p {tstop} 0 10p

* ============================================================================
* Q extremes over the open edge
* ============================================================================

* nelo_dlhq_1
.meas tran min_plain_d1_fast  MIN  v(q_plain_d1_fast)  FROM={topen}  TO={tstop}
.meas tran max_plain_d1_fast  MAX  v(q_plain_d1_fast)  FROM={topen}  TO={tstop}
.meas tran min_plain_d1_slow  MIN  v(q_plain_d1_slow)  FROM={topen}  TO={tstop}
.meas tran max_plain_d1_slow  MAX  v(q_plain_d1_slow)  FROM={topen}  TO={tstop}
.meas tran min_plain_d0_fast  MIN  v(q_plain_d0_fast)  FROM={topen}  TO={tstop}
.meas tran max_plain_d0_fast  MAX  v(q_plain_d0_fast)  FROM={topen}  TO={tstop}
.meas tran min_plain_d0_slow  MIN  v(q_plain_d0_slow)  FROM={topen}  TO={tstop}
.meas tran max_plain_d0_slow  MAX  v(q_plain_d0_slow)  FROM={topen}  TO={tstop}

* nelo_dlhq_lc_1
.meas tran min_lc_d1_fast     MIN  v(q_lc_d1_fast)     FROM={topen}  TO={tstop}
.meas tran max_lc_d1_fast     MAX  v(q_lc_d1_fast)     FROM={topen}  TO={tstop}
.meas tran min_lc_d1_slow     MIN  v(q_lc_d1_slow)     FROM={topen}  TO={tstop}
.meas tran max_lc_d1_slow     MAX  v(q_lc_d1_slow)     FROM={topen}  TO={tstop}
.meas tran min_lc_d0_fast     MIN  v(q_lc_d0_fast)     FROM={topen}  TO={tstop}
.meas tran max_lc_d0_fast     MAX  v(q_lc_d0_fast)     FROM={topen}  TO={tstop}
.meas tran min_lc_d0_slow     MIN  v(q_lc_d0_slow)     FROM={topen}  TO={tstop}
.meas tran max_lc_d0_slow     MAX  v(q_lc_d0_slow)     FROM={topen}  TO={tstop}

* ============================================================================
* Figures
* ============================================================================

* Excursion is taken from the rail of the stored state, either way, so a latch
* that wrote the wrong state reads as a full swing.

* excursion per case, mV
.meas tran q_plain_d1_fast_mv     param='1000*max(vdd - min_plain_d1_fast, max_plain_d1_fast - vdd)'
.meas tran q_plain_d1_slow_mv     param='1000*max(vdd - min_plain_d1_slow, max_plain_d1_slow - vdd)'
.meas tran q_plain_d0_fast_mv     param='1000*max(max_plain_d0_fast, -min_plain_d0_fast)'
.meas tran q_plain_d0_slow_mv     param='1000*max(max_plain_d0_slow, -min_plain_d0_slow)'
.meas tran q_lc_d1_fast_mv        param='1000*max(vdd - min_lc_d1_fast, max_lc_d1_fast - vdd)'
.meas tran q_lc_d1_slow_mv        param='1000*max(vdd - min_lc_d1_slow, max_lc_d1_slow - vdd)'
.meas tran q_lc_d0_fast_mv        param='1000*max(max_lc_d0_fast, -min_lc_d0_fast)'
.meas tran q_lc_d0_slow_mv        param='1000*max(max_lc_d0_slow, -min_lc_d0_slow)'

* worst per latch and overall
.meas tran q_pulse_plain_mv       param='max(max(q_plain_d1_fast_mv, q_plain_d1_slow_mv), max(q_plain_d0_fast_mv, q_plain_d0_slow_mv))'
.meas tran q_pulse_lc_mv          param='max(max(q_lc_d1_fast_mv, q_lc_d1_slow_mv), max(q_lc_d0_fast_mv, q_lc_d0_slow_mv))'
.meas tran q_pulse_mv             param='max(q_pulse_plain_mv, q_pulse_lc_mv)'
