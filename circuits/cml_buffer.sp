* CML output buffer

.subckt cml_buffer INP INN OUTP OUTN IREF VDD VSS

* Tail reference, one finger of the tail at 20 uA
xd IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gm/ID 9.4, 0.17 V VDSAT

* Input pair and tail
xmp OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32   $ 1 mA, gm/ID 8; switches fully at 0.35 V differential
xmn OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xt tail IREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=458 ps=458   $ 100 fingers, 2 mA

* Loads, 200 Ohm a side for 0.4 V at 2 mA. Under data the buffer switches fully, so a load mismatch moves
* the mean output by half of I R times the mismatch, and the offset loop holds that mean at the input. Two
* 400 Ohm bodies a side hold the sides to about 0.5% (1 mV at the output, 1 sigma), where one 2.3 um body
* a side gave about 1.2% (2.5 mV).
xrp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=5.88
xrp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=5.88
xrn1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.88
xrn2 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5.88

* Wire load
cwp OUTP VSS 5f
cwn OUTN VSS 5f
cwt tail VSS 4f
cwr IREF VSS 2f

.ends cml_buffer
