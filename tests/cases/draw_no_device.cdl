* ----------------------------------------------------------------------------
* draw_no_device.cdl    cell without devices and without a plan
* ----------------------------------------------------------------------------

.SUBCKT nelo_spare VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
