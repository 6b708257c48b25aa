* ----------------------------------------------------------------------------
* draw_fill_with_port.cdl    filler netlist with a signal port
* ----------------------------------------------------------------------------

.SUBCKT nelo_fill_2 A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
