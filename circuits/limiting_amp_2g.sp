* Limiting amplifier of the 2 Gb/s receiver: four active-feedback gain cells and their tail bias
* Drawn whole (layout/limiting_amp_2g.py), so its wiring comes from extraction. The second cell's outputs
* are brought out for the loss-of-signal detector, because they are still linear at its thresholds.

.subckt limiting_amp_2g INP INN OUTP OUTN SENSEP SENSEN IREF VDD VSS

xbias IREF vtail VDD VSS la_bias_2g

xcell1 INP INN stage1p stage1n vtail VDD VSS gain_cell
xcell2 stage1p stage1n SENSEP SENSEN vtail VDD VSS gain_cell
xcell3 SENSEP SENSEN stage3p stage3n vtail VDD VSS gain_cell
xcell4 stage3p stage3n OUTP OUTN vtail VDD VSS gain_cell

.ends limiting_amp_2g
