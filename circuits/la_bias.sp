* Tail bias of the limiting amplifier

.subckt la_bias IREF VTAIL VDD VSS

* Reference diode, one tail unit at 20 uA
xd IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29   $ unit: gm/ID 11, 0.15 V VDSAT

* Gate-line filter
* The 10 kOhm carries no DC and, with about 1 pF of tail gates, puts a pole near 15 MHz on the noise of IREF.
* It sits outside the diode so the diode loop stays a plain short.
xr IREF VTAIL VSS sky130_fd_pr__res_high_po w=0.35 l=10

.ends la_bias
