* nelo_dlhq_1 arc at 3 ns input slew and 2 fF, at a 1 ps step, timed by ngspice itself
.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
* 3 ns from 20 % to 80 %, so 5 ns from rail to rail
VD D 0 {data}
VGATE GATE 0 {gate}
X0 Q D GATE VDD VSS nelo_dlhq_1
{initial}
CLOAD Q 0 2f
.tran 1p 15n 0 1p
.control
run
meas tran delay TRIG v({pin}) VAL={half} {input_edge}=1 TARG v(q) VAL={half} {output_edge}=LAST
meas tran transition TRIG v(q) VAL={first} {output_edge}=LAST TARG v(q) VAL={second} {output_edge}=LAST
echo nelo_figures_begin
print delay
print transition
echo nelo_figures_end
.endc
.end
