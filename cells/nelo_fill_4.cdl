* ----------------------------------------------------------------------------
* nelo_fill_4.cdl    filler, 4 sites
* ----------------------------------------------------------------------------

* Only the frame layers of the row are drawn, so the cell holds no device.
.SUBCKT nelo_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
