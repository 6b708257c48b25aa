* LECTOR inverter with A high, run out to 20 ms with gear integration
.lib cornerMOShv.lib {section}
.include {netlist}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 1n {vdd})
X0 Y A VDD VSS nelo_inv_lc_1
.option method=gear
.tran 1u 20m
.control
run
meas tran current_end FIND i(vdd) AT=20m
let power = -{vdd} * current_end
echo nelo_figures_begin
print power
echo nelo_figures_end
.endc
.end
