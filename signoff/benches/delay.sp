nelo delay and settling of the LECTOR cells at fan-out 4
* ----------------------------------------------------------------------------
* delay.sp    LECTOR and Iso-LCT delay against plain twins, fo4
* ----------------------------------------------------------------------------

* ============================================================================
* Stimulus
* ============================================================================

* Every edge has its own copy of the driver, so each starts from a settled
* operating point. A LECTOR internal node settles as 1/t after an edge, and a
* second edge on the same copy would start from an unsettled state.

* 0.2 ns from 20 % to 80 %
.param tedge  = 1n
.param tramp  = {0.2n/0.6}
.param tstop  = 32n

Vdd         vdd         0  {vdd}
Vrise       input_rise  0  PWL(0 0 {tedge} 0 {tedge+tramp} {vdd})
Vfall       input_fall  0  PWL(0 {vdd} {tedge} {vdd} {tedge+tramp} 0)

* ============================================================================
* Fan-out loads
* ============================================================================

* four twin inputs, the NAND2's B side high
.subckt fanout_inv a vdd
X1  y1  a  vdd  0  nelo_inv_1
X2  y2  a  vdd  0  nelo_inv_1
X3  y3  a  vdd  0  nelo_inv_1
X4  y4  a  vdd  0  nelo_inv_1
.ends fanout_inv

.subckt fanout_nand2 a vdd
X1  y1  a  vdd  vdd  0  nelo_nand2_1
X2  y2  a  vdd  vdd  0  nelo_nand2_1
X3  y3  a  vdd  vdd  0  nelo_nand2_1
X4  y4  a  vdd  vdd  0  nelo_nand2_1
.ends fanout_nand2

* ============================================================================
* Inverters
* ============================================================================

* nelo_inv_1
Xinv_a_fall              inv_a_fall        input_rise  vdd  0  nelo_inv_1
Xfanout_inv_a_fall       inv_a_fall        vdd  fanout_inv
Xinv_a_rise              inv_a_rise        input_fall  vdd  0  nelo_inv_1
Xfanout_inv_a_rise       inv_a_rise        vdd  fanout_inv

* nelo_inv_lc_1
Xinv_lc_a_fall           inv_lc_a_fall     input_rise  vdd  0  nelo_inv_lc_1
Xfanout_inv_lc_a_fall    inv_lc_a_fall     vdd  fanout_inv
Xinv_lc_a_rise           inv_lc_a_rise     input_fall  vdd  0  nelo_inv_lc_1
Xfanout_inv_lc_a_rise    inv_lc_a_rise     vdd  fanout_inv

* nelo_inv_lci_1
Xinv_lci_a_fall          inv_lci_a_fall    input_rise  vdd  0  nelo_inv_lci_1
Xfanout_inv_lci_a_fall   inv_lci_a_fall    vdd  fanout_inv
Xinv_lci_a_rise          inv_lci_a_rise    input_fall  vdd  0  nelo_inv_lci_1
Xfanout_inv_lci_a_rise   inv_lci_a_rise    vdd  fanout_inv

* ============================================================================
* NAND2, other input high
* ============================================================================

* nelo_nand2_1
Xnand2_a_fall            nand2_a_fall      input_rise  vdd         vdd  0  nelo_nand2_1
Xfanout_nand2_a_fall     nand2_a_fall      vdd  fanout_nand2
Xnand2_a_rise            nand2_a_rise      input_fall  vdd         vdd  0  nelo_nand2_1
Xfanout_nand2_a_rise     nand2_a_rise      vdd  fanout_nand2
Xnand2_b_fall            nand2_b_fall      vdd         input_rise  vdd  0  nelo_nand2_1
Xfanout_nand2_b_fall     nand2_b_fall      vdd  fanout_nand2
Xnand2_b_rise            nand2_b_rise      vdd         input_fall  vdd  0  nelo_nand2_1
Xfanout_nand2_b_rise     nand2_b_rise      vdd  fanout_nand2

* nelo_nand2_lc_1
Xnand2_lc_a_fall         nand2_lc_a_fall   input_rise  vdd         vdd  0  nelo_nand2_lc_1
Xfanout_nand2_lc_a_fall  nand2_lc_a_fall   vdd  fanout_nand2
Xnand2_lc_a_rise         nand2_lc_a_rise   input_fall  vdd         vdd  0  nelo_nand2_lc_1
Xfanout_nand2_lc_a_rise  nand2_lc_a_rise   vdd  fanout_nand2
Xnand2_lc_b_fall         nand2_lc_b_fall   vdd         input_rise  vdd  0  nelo_nand2_lc_1
Xfanout_nand2_lc_b_fall  nand2_lc_b_fall   vdd  fanout_nand2
Xnand2_lc_b_rise         nand2_lc_b_rise   vdd         input_fall  vdd  0  nelo_nand2_lc_1
Xfanout_nand2_lc_b_rise  nand2_lc_b_rise   vdd  fanout_nand2

* nelo_nand2_lci_1
Xnand2_lci_a_fall        nand2_lci_a_fall  input_rise  vdd         vdd  0  nelo_nand2_lci_1
Xfanout_nand2_lci_a_fall nand2_lci_a_fall  vdd  fanout_nand2
Xnand2_lci_a_rise        nand2_lci_a_rise  input_fall  vdd         vdd  0  nelo_nand2_lci_1
Xfanout_nand2_lci_a_rise nand2_lci_a_rise  vdd  fanout_nand2
Xnand2_lci_b_fall        nand2_lci_b_fall  vdd         input_rise  vdd  0  nelo_nand2_lci_1
Xfanout_nand2_lci_b_fall nand2_lci_b_fall  vdd  fanout_nand2
Xnand2_lci_b_rise        nand2_lci_b_rise  vdd         input_fall  vdd  0  nelo_nand2_lci_1
Xfanout_nand2_lci_b_rise nand2_lci_b_rise  vdd  fanout_nand2

* ============================================================================
* Transient
* ============================================================================

* The run goes on for 30 ns after the edge, because LECTOR outputs have tails
* of several ns at ss.
.tran 2p {tstop} 0 10p

* ============================================================================
* Delay and settling
* ============================================================================

* Settling runs from the input's 50 % point to 90 % of the output swing.

* nelo_inv_1
.meas tran delay_inv_a_fall         TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(inv_a_fall)       VAL={vdd/2}    FALL=1
.meas tran settle_inv_a_fall        TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(inv_a_fall)       VAL={0.1*vdd}  FALL=1
.meas tran delay_inv_a_rise         TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(inv_a_rise)       VAL={vdd/2}    RISE=1
.meas tran settle_inv_a_rise        TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(inv_a_rise)       VAL={0.9*vdd}  RISE=1

* nelo_inv_lc_1
.meas tran delay_inv_lc_a_fall      TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(inv_lc_a_fall)    VAL={vdd/2}    FALL=1
.meas tran settle_inv_lc_a_fall     TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(inv_lc_a_fall)    VAL={0.1*vdd}  FALL=1
.meas tran delay_inv_lc_a_rise      TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(inv_lc_a_rise)    VAL={vdd/2}    RISE=1
.meas tran settle_inv_lc_a_rise     TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(inv_lc_a_rise)    VAL={0.9*vdd}  RISE=1

* nelo_inv_lci_1
.meas tran delay_inv_lci_a_fall     TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(inv_lci_a_fall)   VAL={vdd/2}    FALL=1
.meas tran settle_inv_lci_a_fall    TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(inv_lci_a_fall)   VAL={0.1*vdd}  FALL=1
.meas tran delay_inv_lci_a_rise     TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(inv_lci_a_rise)   VAL={vdd/2}    RISE=1
.meas tran settle_inv_lci_a_rise    TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(inv_lci_a_rise)   VAL={0.9*vdd}  RISE=1

* nelo_nand2_1
.meas tran delay_nand2_a_fall       TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_a_fall)     VAL={vdd/2}    FALL=1
.meas tran settle_nand2_a_fall      TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_a_fall)     VAL={0.1*vdd}  FALL=1
.meas tran delay_nand2_a_rise       TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_a_rise)     VAL={vdd/2}    RISE=1
.meas tran settle_nand2_a_rise      TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_a_rise)     VAL={0.9*vdd}  RISE=1
.meas tran delay_nand2_b_fall       TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_b_fall)     VAL={vdd/2}    FALL=1
.meas tran settle_nand2_b_fall      TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_b_fall)     VAL={0.1*vdd}  FALL=1
.meas tran delay_nand2_b_rise       TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_b_rise)     VAL={vdd/2}    RISE=1
.meas tran settle_nand2_b_rise      TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_b_rise)     VAL={0.9*vdd}  RISE=1

* nelo_nand2_lc_1
.meas tran delay_nand2_lc_a_fall    TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lc_a_fall)  VAL={vdd/2}    FALL=1
.meas tran settle_nand2_lc_a_fall   TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lc_a_fall)  VAL={0.1*vdd}  FALL=1
.meas tran delay_nand2_lc_a_rise    TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lc_a_rise)  VAL={vdd/2}    RISE=1
.meas tran settle_nand2_lc_a_rise   TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lc_a_rise)  VAL={0.9*vdd}  RISE=1
.meas tran delay_nand2_lc_b_fall    TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lc_b_fall)  VAL={vdd/2}    FALL=1
.meas tran settle_nand2_lc_b_fall   TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lc_b_fall)  VAL={0.1*vdd}  FALL=1
.meas tran delay_nand2_lc_b_rise    TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lc_b_rise)  VAL={vdd/2}    RISE=1
.meas tran settle_nand2_lc_b_rise   TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lc_b_rise)  VAL={0.9*vdd}  RISE=1

* nelo_nand2_lci_1
.meas tran delay_nand2_lci_a_fall   TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lci_a_fall) VAL={vdd/2}    FALL=1
.meas tran settle_nand2_lci_a_fall  TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lci_a_fall) VAL={0.1*vdd}  FALL=1
.meas tran delay_nand2_lci_a_rise   TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lci_a_rise) VAL={vdd/2}    RISE=1
.meas tran settle_nand2_lci_a_rise  TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lci_a_rise) VAL={0.9*vdd}  RISE=1
.meas tran delay_nand2_lci_b_fall   TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lci_b_fall) VAL={vdd/2}    FALL=1
.meas tran settle_nand2_lci_b_fall  TRIG v(input_rise) VAL={vdd/2} RISE=1 TARG v(nand2_lci_b_fall) VAL={0.1*vdd}  FALL=1
.meas tran delay_nand2_lci_b_rise   TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lci_b_rise) VAL={vdd/2}    RISE=1
.meas tran settle_nand2_lci_b_rise  TRIG v(input_fall) VAL={vdd/2} FALL=1 TARG v(nand2_lci_b_rise) VAL={0.9*vdd}  RISE=1

* ============================================================================
* Figures
* ============================================================================

* Iso-LCT delay over the plain twin, same pin and edge
.meas tran iso_inv             param='max(delay_inv_lci_a_fall/delay_inv_a_fall, delay_inv_lci_a_rise/delay_inv_a_rise)'
.meas tran iso_nand2_a         param='max(delay_nand2_lci_a_fall/delay_nand2_a_fall, delay_nand2_lci_a_rise/delay_nand2_a_rise)'
.meas tran iso_nand2_b         param='max(delay_nand2_lci_b_fall/delay_nand2_b_fall, delay_nand2_lci_b_rise/delay_nand2_b_rise)'
.meas tran iso_ratio_max       param='max(max(iso_inv, iso_nand2_a), iso_nand2_b)'

* LECTOR settling over the plain twin
.meas tran settle_inv_lc       param='max(settle_inv_lc_a_fall/settle_inv_a_fall, settle_inv_lc_a_rise/settle_inv_a_rise)'
.meas tran settle_inv_lci      param='max(settle_inv_lci_a_fall/settle_inv_a_fall, settle_inv_lci_a_rise/settle_inv_a_rise)'
.meas tran settle_nand2_lc_a   param='max(settle_nand2_lc_a_fall/settle_nand2_a_fall, settle_nand2_lc_a_rise/settle_nand2_a_rise)'
.meas tran settle_nand2_lc_b   param='max(settle_nand2_lc_b_fall/settle_nand2_b_fall, settle_nand2_lc_b_rise/settle_nand2_b_rise)'
.meas tran settle_nand2_lci_a  param='max(settle_nand2_lci_a_fall/settle_nand2_a_fall, settle_nand2_lci_a_rise/settle_nand2_a_rise)'
.meas tran settle_nand2_lci_b  param='max(settle_nand2_lci_b_fall/settle_nand2_b_fall, settle_nand2_lci_b_rise/settle_nand2_b_rise)'
.meas tran settle_ratio_max    param='max(max(max(settle_inv_lc, settle_inv_lci), max(settle_nand2_lc_a, settle_nand2_lc_b)), max(settle_nand2_lci_a, settle_nand2_lci_b))'
