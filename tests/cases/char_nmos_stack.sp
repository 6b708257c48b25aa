* Two-device NMOS stack of nelo_nand2_1, both gates low, drain at VDD
.lib cornerMOShv.lib {section}
.temp {temp}
VDD VDD 0 {vdd}
XNA VDD 0 NS 0 sg13_hv_nmos w=1.1u l=0.45u pre_layout=0
XNB NS 0 0 0 sg13_hv_nmos w=1.1u l=0.45u pre_layout=0
.control
op
let power = -{vdd} * i(vdd)
echo nelo_figures_begin
print power
echo nelo_figures_end
.endc
.end
