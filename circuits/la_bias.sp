* Tail bias of the limiting amplifier

.subckt la_bias IREF VTAIL VDD VSS

* The reference diodes are in the gain cells, two units a cell, so IREF carries 120 uA into VTAIL.
* Line resistor, 0.16 V at 120 uA
xr IREF VTAIL VSS sky130_fd_pr__res_high_po w=1.41 l=4.45

.ends la_bias
