* nelo_inv_1 with A low and Y clamped, for a hand estimate of its high level
.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 0
VCLAMP Y 0 {vdd}
X0 Y A VDD VSS nelo_inv_1
.control
op
let i_off = -i(vclamp)
alter vclamp dc = {step}
op
let i_step = i(vclamp)
let i_clamped = op1.i_off
echo nelo_figures_begin
print i_clamped
print i_step
echo nelo_figures_end
.endc
.end
