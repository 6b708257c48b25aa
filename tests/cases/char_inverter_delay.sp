* second deck for one inverter delay, measured by ngspice itself
.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
.param supply = {vdd}
VDD VDD 0 'supply'
VSS VSS 0 0
* 0.3 ns from 20 % to 80 %, so 0.5 ns from rail to rail
VA A 0 PULSE(0 'supply' 1n 0.5n 0.5n 8n 20n)
X0 Y A VDD VSS nelo_inv_1
CLOAD Y 0 20f
.tran 2p 20n
.control
run
meas tran delay_fall TRIG v(a) VAL={half} RISE=1 TARG v(y) VAL={half} FALL=1
meas tran delay_rise TRIG v(a) VAL={half} FALL=1 TARG v(y) VAL={half} RISE=1
echo nelo_figures_begin
print delay_rise
print delay_fall
echo nelo_figures_end
.endc
.end
