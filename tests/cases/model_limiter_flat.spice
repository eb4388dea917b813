* Limiter as one flat extracted block, with net names of the extractor's kind (a test input)
.subckt limiting_amp INP INN OUTP OUTN IREF VDD VSS
X0 gain_cell_0/a_52_33# INP gain_cell_0/tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X1 gain_cell_0/tail1 INP gain_cell_0/a_52_33# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X2 gain_cell_0/n1p INN gain_cell_0/tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X3 gain_cell_0/tail1 INN gain_cell_0/n1p VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X4 gain_cell_0/tail1 a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X5 gain_cell_0/tail1 a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X6 a_410_180# gain_cell_0/n1p a_0_9# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X7 a_0_9# gain_cell_0/a_52_33# a_410_120# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X8 a_0_9# a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X9 gain_cell_0/n1p a_410_120# gain_cell_0/tailf VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X10 gain_cell_0/a_52_33# a_410_180# gain_cell_0/tailf VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X11 gain_cell_0/tailf a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X12 a_0_9# a_0_9# a_0_9# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X14 VDD gain_cell_0/n1p VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X15 VDD gain_cell_0/a_52_33# VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X16 VDD a_410_120# VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X17 VDD a_410_180# VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X18 gain_cell_1/a_52_33# a_410_120# gain_cell_1/tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X19 gain_cell_1/tail1 a_410_120# gain_cell_1/a_52_33# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X20 gain_cell_1/n1p a_410_180# gain_cell_1/tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X21 gain_cell_1/tail1 a_410_180# gain_cell_1/n1p VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X22 gain_cell_1/tail1 a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X23 gain_cell_1/tail1 a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X24 stage2n gain_cell_1/n1p a_1_9# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X25 a_1_9# gain_cell_1/a_52_33# stage2p VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X26 a_1_9# a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X27 gain_cell_1/n1p stage2p gain_cell_1/tailf VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X28 gain_cell_1/a_52_33# stage2n gain_cell_1/tailf VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X29 gain_cell_1/tailf a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X30 a_1_9# a_1_9# a_1_9# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X32 VDD gain_cell_1/n1p VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X33 VDD gain_cell_1/a_52_33# VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X34 VDD stage2p VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X35 VDD stage2n VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X36 gain_cell_2/a_52_33# stage2p gain_cell_2/tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X37 gain_cell_2/tail1 stage2p gain_cell_2/a_52_33# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X38 gain_cell_2/n1p stage2n gain_cell_2/tail1 VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X39 gain_cell_2/tail1 stage2n gain_cell_2/n1p VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X40 gain_cell_2/tail1 a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X41 gain_cell_2/tail1 a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X42 OUTN gain_cell_2/n1p a_2_9# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X43 a_2_9# gain_cell_2/a_52_33# OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X44 a_2_9# a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X45 gain_cell_2/n1p OUTP gain_cell_2/tailf VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X46 gain_cell_2/a_52_33# OUTN gain_cell_2/tailf VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X47 gain_cell_2/tailf a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X48 a_2_9# a_2_9# a_2_9# VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X49 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.25
X50 VDD gain_cell_2/n1p VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X51 VDD gain_cell_2/a_52_33# VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X52 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X53 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.45
X54 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X55 IREF a_7_7# VSS sky130_fd_pr__res_high_po w=0.35 l=10
C0 a_410_120# VSS 3.1f
.ends
