* nelo_inv_1 written by hand, A high, PMOS source and n-well on their own supplies
.lib cornerMOShv.lib {section}
.temp {temp}
VSOURCE VSOURCE 0 {vdd}
VWELL VWELL 0 {vdd}
VA A 0 {vdd}
XN Y A 0 0 sg13_hv_nmos ad=0.292p pd=2.33u as=0.292p ps=2.33u w=0.8u l=0.45u pre_layout=0
XP Y A VSOURCE VWELL sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.45u pre_layout=0
.control
set numdgt=12
op
let source = -i(vsource)
let well = -i(vwell)
echo nelo_figures_begin
print source
print well
echo nelo_figures_end
.endc
.end
