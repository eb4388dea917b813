* gain_cell as an extraction writes it: flat, numbered devices, one finger each, a shorted dummy
.subckt gain_cell INP INN OUTP OUTN VTAIL VDD VSS
X0 tail1 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X1 n1m INP tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X3 VDD n1m VSS sky130_fd_pr__res_high_po_2p85 l=10.5
Cw0 n1m VSS 2.1e-15
.ends gain_cell
