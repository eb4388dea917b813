* The cells of bench ac
* gain_cell, extracted by Magic
.subckt gain_cell INP INN OUTP OUTN VTAIL VDD VSS
.ends gain_cell
* tia
.subckt tia IN FB OUT VBP VDD VSS
.ends tia
