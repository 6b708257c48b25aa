* ----------------------------------------------------------------------------
* draw_fill_with_device.cdl    filler netlist holding one stray device
* ----------------------------------------------------------------------------

* The subcircuit takes the name of a library filler, so its frame-only plan
* applies, but a decoupling PMOS has been left in it.
.SUBCKT nelo_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
MP0 VDD VSS VDD VDD sg13_hv_pmos m=1 w=1.80u l=0.45u ng=1
.ENDS
