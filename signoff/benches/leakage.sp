nelo leakage of the LECTOR cells against their plain twins
* ----------------------------------------------------------------------------
* leakage.sp    mean-state leakage of LECTOR cells against plain twins
* ----------------------------------------------------------------------------

* Every instance has its own supply source, so one operating point reads the
* leakage of every cell and input state apart. Inputs are tied to their own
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
* Figures
* ============================================================================

* ngspice's default abstol and gmin are kept on purpose. A tighter abstol has
* made gmin and source stepping fail, and the transient fallback read twice
* the true leakage.
.control
op

* mean-state power, W
let inv          = -(i(vinv_0)*v(inv_0) + i(vinv_1)*v(inv_1)) / 2
let inv_lc       = -(i(vinv_lc_0)*v(inv_lc_0) + i(vinv_lc_1)*v(inv_lc_1)) / 2
let nand2        = -(i(vnand2_00)*v(nand2_00) + i(vnand2_01)*v(nand2_01)
+                    + i(vnand2_10)*v(nand2_10) + i(vnand2_11)*v(nand2_11)) / 4
let nand2_lc     = -(i(vnand2_lc_00)*v(nand2_lc_00) + i(vnand2_lc_01)*v(nand2_lc_01)
+                    + i(vnand2_lc_10)*v(nand2_lc_10) + i(vnand2_lc_11)*v(nand2_lc_11)) / 4

* worst ratio and least saving
let inv_ratio    = inv_lc / inv
let nand2_ratio  = nand2_lc / nand2
let ratio_max    = inv_ratio
if nand2_ratio > ratio_max
  let ratio_max  = nand2_ratio
end
let saving_pct_min = 100 * (1 - ratio_max)

* mean leakage, pW
let inv_pw       = 1e12 * inv
let inv_lc_pw    = 1e12 * inv_lc
let nand2_pw     = 1e12 * nand2
let nand2_lc_pw  = 1e12 * nand2_lc

print inv_pw inv_lc_pw nand2_pw nand2_lc_pw
print ratio_max
print saving_pct_min
.endc
