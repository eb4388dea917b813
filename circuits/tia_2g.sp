* Shunt-feedback TIA of the 2 Gb/s receiver (main and dummy are this one cell)
* The amplifier is the 1 Gb/s TIA's. Only the feedback resistor is shorter, for twice the bandwidth.
.subckt tia_2g IN FB OUT VBP VDD VSS

* input device, about 1.7 mA at gm/ID 10, fT near 45 GHz
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=66.96 ps=66.96

* current-source load, 1.3 mA at gm/ID 4
xmp OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* load resistor, open-loop gain near 6 as in the 1 Gb/s TIA
xrd VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=40

* Feedback resistor, about 1.4 kOhm, R_T near 1.23 kOhm and 2.4 GHz at ss_hot. The fourth gain cell gives
* back the 6 dB that it costs. Its input end is the port FB, as in the 1 Gb/s TIA.
xrf FB OUT VSS sky130_fd_pr__res_high_po w=1.41 l=4

* wire load
cwin IN VSS 4f
cwout OUT VSS 6f
.ends tia_2g
