* ----------------------------------------------------------------------------
* nelo_fill_2.cdl    filler, 2 sites
* ----------------------------------------------------------------------------

* Only the frame layers of the row are drawn, so the cell holds no device.
.SUBCKT nelo_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
