* nelo_inv_1 with the bulk of X0 lost
.subckt sizing_missing_terminal Y A VDD VSS
X0 Y A VSS sg13_hv_nmos ad=0.292p pd=2.33u as=0.292p ps=2.33u w=0.8u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.45u pre_layout=0
.ends sizing_missing_terminal
