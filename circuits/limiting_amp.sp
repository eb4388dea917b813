* Limiting amplifier: three active-feedback gain cells and their tail bias
* Drawn whole (layout/limiting_amp.py), so its wiring comes from extraction.

.subckt limiting_amp INP INN OUTP OUTN IREF VDD VSS

xbias IREF vtail VDD VSS la_bias

xcell1 INP INN stage1p stage1n vtail VDD VSS gain_cell
xcell2 stage1p stage1n stage2p stage2n vtail VDD VSS gain_cell
xcell3 stage2p stage2n OUTP OUTN vtail VDD VSS gain_cell

.ends limiting_amp
