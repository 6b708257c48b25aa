* nelo_inv_1 devices with a 10 Gohm shunt from VDD to VSS that no device carries
.subckt sizing_inv_shunt Y A VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.292p pd=2.33u as=0.292p ps=2.33u w=0.8u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.657p pd=4.33u as=0.657p ps=4.33u w=1.8u l=0.45u pre_layout=0
R0 VDD VSS 10G
Cw0 A VDD 5.374e-17
.ends sizing_inv_shunt
