* nelo sizing test: fall delay of one variant by .meas, into four nelo_inv_1 inputs
* ----------------------------------------------------------------------------
* sizing_delay_meas.sp    second deck for the sizing study's delay
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.include {dut}
.include {twin}
.temp 25
VDD VDD 0 3.3
VSS VSS 0 0

* 0.2 ns from 20 % to 80 %, so 0.333 ns from rail to rail
VIN A 0 PWL(0 0 0.1n 0 0.43333n 3.3)
X0 Y A VDD VSS {cell}
XF0 fan0 Y VDD VSS nelo_inv_1
XF1 fan1 Y VDD VSS nelo_inv_1
XF2 fan2 Y VDD VSS nelo_inv_1
XF3 fan3 Y VDD VSS nelo_inv_1

.tran 2p 20n
.control
run
meas tran fall_delay trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
echo nelo_figures_begin
print fall_delay
echo nelo_figures_end
.endc
.end
