* Plain NAND2 leakage in one input state
.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 {va}
VB B 0 {vb}
X0 Y A B VDD VSS nelo_nand2_1
.control
op
let power = -{vdd} * i(vdd) - {va} * i(va) - {vb} * i(vb)
echo nelo_figures_begin
print power
echo nelo_figures_end
.endc
.end
