* Bias distribution of the 2 Gb/s receiver from IBIAS (20 uA into the pin): the 1 Gb/s block and the
* loss-of-signal detector's reference
.subckt bias_2g IBIAS VBP VBPLS ILA ICML IDAC ILOOP ILOS VDD VSS

* reference diode, gm/ID 8 at L = 2
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* nfet mirrors, one for each pfet line, 20 uA each
xmn1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmn2 VBPLS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmn3 pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* TIA load line, one sixtieth of the load device
xmp0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.25 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* level-shift line, one unit of the level-shift source
xmp1 VBPLS VBPLS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* current outputs, gm/ID 8 at L = 1, 20 uA each
xmp2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmp3 ILA pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmp4 ICML pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmp5 IDAC pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmp6 ILOOP pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmp7 ILOS pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* decoupling of the pfet lines, so supply steps reach the gates and sources together
xcp0 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp1 VDD VBPLS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire load
cw0 IBIAS VSS 10f
cw1 VBP VSS 20f
cw2 VBPLS VSS 20f
cw3 pgate VSS 10f

* metal3 bottom plates of the decoupling capacitors
cw4 VBP VSS 3f
cw5 VBPLS VSS 3f
.ends bias_2g
