* operating point that falls back to a transient operating point
.lib cornerMOShv.lib mos_tt
.include {netlist}
.temp 25
VDD VDD 0 3.3
VSS VSS 0 0
VA A 0 1.2
X0 Y A VDD VSS nelo_inv_lc_1
* One iteration and no stepping leave ngspice only its transient fallback,
* which prints a value and exits with status 0.
.option itl1=1 gminsteps=0 srcsteps=0 noopiter
.control
op
let i_vdd = i(vdd)
echo nelo_figures_begin
print i_vdd
echo nelo_figures_end
.endc
.end
