* I times R level shift between a TIA and the first gain cell
.subckt level_shift IN OUT VBPLS VDD VSS

* 20 uA source at gm/ID 8, long for matching and wide for 0.25 V of VDSAT at ss_hot
xmp OUT VBPLS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* about 20 kOhm, a 0.4 V shift, 0.26% between sides at 1 sigma
xrs OUT IN VSS sky130_fd_pr__res_high_po w=1.41 l=86

* bypass, 1 pF, keeps the shift flat above a few MHz
xcb OUT IN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire load, and the bypass's metal3 bottom plate on IN
cwout OUT VSS 5f
cwplate IN VSS 10f
.ends level_shift
