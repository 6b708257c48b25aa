* ----------------------------------------------------------------------------
* nelo_fill_1.cdl    filler, 1 site
* ----------------------------------------------------------------------------

* Only the frame layers of the row are drawn, so the cell holds no device.
.SUBCKT nelo_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
