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
* R1 C1 and R2 C2 both come out near 70 ps at tt, so Butterworth damping needs Gm2 Gmf R1 R2 near 1.
* With ro at tt, Gm1 R1 = 3.1, Gm2 R2 = 2.7 and Gmf R1 = 0.43, so Gm2 Gmf R1 R2 = 1.15 and zeta = 0.68.
* Gm2 drives the next cell's 56 fF, so Gm2 / C2 sets the gain-bandwidth, and Gm2 is short and wide for it.
*
* The cell is drawn (layout/limiting_amp.py), so its wiring capacitance comes from extraction. Fingers and
* junction areas are the drawing's: each drain strip feeds two fingers of one device, each pair is
* common-centroid, and every tail finger is one 3/0.5 um unit. Two of those units are the diodes that
* the current into VTAIL sets, in the middle of the tail array, so each cell holds its own reference.

.subckt gain_cell INP INN OUTP OUTN VTAIL VDD VSS

* Gm1, input pair
xm1p n1m INP tail1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32   $ 160 uA, gm/ID 15.5; 24 x 0.25 so the whole cell has about 3 mV of offset (1 sigma)
xm1n n1p INN tail1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32
xt1 tail1 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=16 ad=6.96 as=6.96 pd=52.64 ps=52.64   $ 16 units, 320 uA

* Gm2
xm2p OUTN n1p tail2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32   $ 180 uA, gm/ID 13.6; its offset enters divided by Gm1 R1
xm2n OUTP n1m tail2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32
xt2 tail2 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=18 ad=7.83 as=7.83 pd=59.22 ps=59.22   $ 18 units, 360 uA

* Gmf, node 2 back into node 1
xmfp n1p OUTP tailf VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=4 ad=0.3625 as=0.3625 pd=3.66 ps=3.66   $ 60 uA, gm/ID 6; long for match, wide linear range so damping holds at large swing
xmfn n1m OUTN tailf VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=4 ad=0.3625 as=0.3625 pd=3.66 ps=3.66
xtf tailf VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=6 ad=2.61 as=2.61 pd=19.74 ps=19.74   $ 6 units, 120 uA

* Reference, 40 uA of the current into VTAIL
xd VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 2 units, gm/ID 11, 0.15 V VDSAT

* Loads
xr1p VDD n1p VSS sky130_fd_pr__res_high_po w=2.85 l=10.5   $ R1 1.34 kOhm, wide for 0.5% match
xr1n VDD n1m VSS sky130_fd_pr__res_high_po w=2.85 l=10.5
xr2p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=4.45   $ R2 1.31 kOhm, 0.47 V swing at 360 uA
xr2n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=4.45

.ends gain_cell
