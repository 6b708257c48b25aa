nelo static output levels of the library cells
* ----------------------------------------------------------------------------
* levels_nelo.sp    static output levels of the library cells
* ----------------------------------------------------------------------------

* Each cell's instances and measures are in its own file under levels/, so
* that a stage's deck names only the cells of its configuration. Outputs are
* unloaded. A figure is the distance of an output from the rail it should
* hold, in mV, at tread and one drift window earlier. char/levels.py, the
* bench's post script, forms the rows' figures and fails the run on an
* output that still moves by more than 1 mV per microsecond or is off its
* state.

* ============================================================================
* Timing
* ============================================================================

* A latch starts open with D high, as the leakage bench's latches do. One that
* is to hold 1 is first written to 0 at tflip, so that every write flips the
* latch. It is written at twrite, closed at tclose and given its final D at
* tfinal, and is then held for more than 10 us before tread.
.param tedge   = 0.1n
.param tflip   = 5n
.param twrite  = 15n
.param tclose  = 25n
.param tfinal  = 35n
.param tread   = 11u
.param tdrift  = 1u

Vdd            vdd            0  {vdd}

* ============================================================================
* Cells
* ============================================================================

.include levels/nelo_inv_1.inc
.include levels/nelo_inv_lc_1.inc
.include levels/nelo_inv_lci_1.inc
.include levels/nelo_nand2_1.inc
.include levels/nelo_nand2_lc_1.inc
.include levels/nelo_nand2_lci_1.inc
.include levels/nelo_dlhq_1.inc
.include levels/nelo_dlhq_lc_1.inc
.include levels/nelo_buf_2.inc
.include levels/nelo_tiehi.inc
.include levels/nelo_tielo.inc

* ============================================================================
* Transient
* ============================================================================

* Trapezoidal integration left a held plain latch 7.5 uV off its operating
* point at 125 C, where gear integration matches it to six digits.
.options method=gear
.tran 100n {tread+100n}
.meas tran window_us param='1e6*tdrift'
