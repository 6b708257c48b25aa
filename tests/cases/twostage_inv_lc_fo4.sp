* second deck for the stage delay after a LECTOR inverter, fo4, measured by ngspice itself
.lib cornerMOShv.lib {section}
.include {driver}
.include {stage}
.temp {temp}
.param supply = {vdd}
VDD VDD 0 'supply'
VSS VSS 0 0

* Two copies start from their own operating points, one per input edge.
* 0.3 ns from 20 % to 80 %, so 0.5 ns from rail to rail.
VAR ar 0 PWL(0 'supply' 1n 'supply' 1.5n 0)
VAF af 0 PWL(0 0 1n 0 1.5n 'supply')

* input falling, driver output rising
XDR yr ar VDD VSS nelo_inv_lc_1
XSR zr yr VDD VSS nelo_inv_1
XR1 r1 yr VDD VSS nelo_inv_1
XR2 r2 yr VDD VSS nelo_inv_1
XR3 r3 yr VDD VSS nelo_inv_1
XR4 r4 zr VDD VSS nelo_inv_1
XR5 r5 zr VDD VSS nelo_inv_1
XR6 r6 zr VDD VSS nelo_inv_1
XR7 r7 zr VDD VSS nelo_inv_1
CR1 r1 0 20f
CR2 r2 0 20f
CR3 r3 0 20f
CR4 r4 0 20f
CR5 r5 0 20f
CR6 r6 0 20f
CR7 r7 0 20f

* input rising, driver output falling
XDF yf af VDD VSS nelo_inv_lc_1
XSF zf yf VDD VSS nelo_inv_1
XF1 f1 yf VDD VSS nelo_inv_1
XF2 f2 yf VDD VSS nelo_inv_1
XF3 f3 yf VDD VSS nelo_inv_1
XF4 f4 zf VDD VSS nelo_inv_1
XF5 f5 zf VDD VSS nelo_inv_1
XF6 f6 zf VDD VSS nelo_inv_1
XF7 f7 zf VDD VSS nelo_inv_1
CF1 f1 0 20f
CF2 f2 0 20f
CF3 f3 0 20f
CF4 f4 0 20f
CF5 f5 0 20f
CF6 f6 0 20f
CF7 f7 0 20f

.tran 2p 30n
.control
run
meas tran stage_after_rise TRIG v(yr) VAL={half} RISE=1 TARG v(zr) VAL={half} FALL=1
meas tran stage_after_fall TRIG v(yf) VAL={half} FALL=1 TARG v(zf) VAL={half} RISE=1
meas tran slew_rise TRIG v(yr) VAL={low} RISE=1 TARG v(yr) VAL={high} RISE=1
meas tran slew_fall TRIG v(yf) VAL={high} FALL=1 TARG v(yf) VAL={low} FALL=1
echo nelo_figures_begin
print stage_after_rise
print stage_after_fall
print slew_rise
print slew_fall
echo nelo_figures_end
.endc
.end
