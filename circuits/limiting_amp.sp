* Limiting amplifier: three active-feedback gain cells and their tail bias

.subckt limiting_amp INP INN OUTP OUTN IREF VDD VSS

xbias IREF vtail VDD VSS la_bias

xcell1 INP INN stage1p stage1n vtail VDD VSS gain_cell
xcell2 stage1p stage1n stage2p stage2n vtail VDD VSS gain_cell
xcell3 stage2p stage2n OUTP OUTN vtail VDD VSS gain_cell

* Wire load between cells
cw1p stage1p VSS 3f
cw1n stage1n VSS 3f
cw2p stage2p VSS 3f
cw2n stage2n VSS 3f
cwvt vtail VSS 20f   $ tail gate line along the three cells

.ends limiting_amp
