* Active-feedback limiting gain cell
*
* Gm1 drives node 1 (R1, C1), Gm2 drives node 2 (R2, C2) from node 1, and Gmf feeds node 2 back into
* node 1 with negative sign (Limiting Amplifiers (LAs), section Active Negative Feedback; E. Sackinger and
* W. C. Fischer, "A 3-GHz 32-dB CMOS limiting amplifier for SONET OC-48 receivers", IEEE JSSC, Dec. 2000).
*
*   A0     = Gm1 Gm2 R1 R2 / (1 + Gm2 Gmf R1 R2)
*   wn^2   = (1 + Gm2 Gmf R1 R2) / (R1 R2 C1 C2)
*   zeta   = (R1 C1 + R2 C2) / (2 sqrt(R1 R2 C1 C2 (1 + Gm2 Gmf R1 R2)))
*
* With the tails on the constant-gm bias (la_bias), Gm R holds over the corners, and so do A0, wn and zeta.
* At tt, Gm1 R1 = 3.8, Gm2 R2 = 2.7 and Gm2 Gmf R1 R2 = 1.45 with ro included (the model's fit of the
* extracted cell), for zeta = 0.64. Gm2 drives the next cell's 50 fF, so Gm2 / C2 sets the cell's speed, and
* A0 wn = Gm1 Gm2 / (C1 C2 wn) rises with the speed of node 1: R1 is narrow so that it adds little to C1, and
* Gmf runs at gm/ID near 9 so that its tail gives two units to Gm1.
*
* The cell is drawn (layout/limiting_amp.py), so its wiring capacitance comes from extraction. Fingers and
* junction areas are the drawing's: each drain strip feeds two fingers of one device, and every tail finger
* is one 3/0.5 um unit. Two more units, diode-connected on VTAIL, sit at the centre of the tail array as the
* reference of the mirror.

.subckt gain_cell INP INN OUTP OUTN VTAIL VDD VSS

* Gm1, input pair
xm1p n1m INP tail1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32   $ 180 uA, gm/ID 15; 24 x 0.25 so the whole cell has about 3 mV of offset (1 sigma)
xm1n n1p INN tail1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32
xt1 tail1 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=18 ad=7.83 as=7.83 pd=59.22 ps=59.22   $ 18 units, 360 uA

* Gm2
xm2p OUTN n1p tail2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32   $ 180 uA, gm/ID 13.6; its offset enters divided by Gm1 R1
xm2n OUTP n1m tail2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32
xt2 tail2 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=18 ad=7.83 as=7.83 pd=59.22 ps=59.22   $ 18 units, 360 uA

* Gmf, node 2 back into node 1
xmfp n1p OUTP tailf VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=4 ad=0.435 as=0.435 pd=4.16 ps=4.16   $ 40 uA, gm/ID 9; its offset enters as Gmf / Gm1, 0.15 of its own
xmfn n1m OUTN tailf VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=4 ad=0.435 as=0.435 pd=4.16 ps=4.16
xtf tailf VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16   $ 4 units, 80 uA

* Reference units of the tail mirror, fed from la_bias
xd1 VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xd2 VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29

* Loads
xr1p VDD n1p VSS sky130_fd_pr__res_high_po w=0.69 l=2.3   $ R1 about 1.6 kOhm, narrow for a small C1; 1.6% match gives 0.5 mV at the input
xr1n VDD n1m VSS sky130_fd_pr__res_high_po w=0.69 l=2.3
xr2p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=4.45   $ R2 1.31 kOhm, 0.47 V swing at 360 uA
xr2n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.45

.ends gain_cell
