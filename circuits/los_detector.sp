* Loss-of-signal detector of the 2 Gb/s receiver
*
* A degenerated preamplifier and a max rectifier that follows the data sit on the second gain cell's outputs,
* and a 5 ns RC averages the rectified level. A replica of both, fed with the sense nodes' common mode plus and
* minus the threshold, gives the level that the comparator compares it with, so that the preamplifier's gain
* and the rectifier's curvature drop out of the threshold. Because the rectifier averages the magnitude, a DC
* offset smaller than the data's amplitude leaves its output unchanged. The threshold is a current from IREF
* across res_high_po, so it follows the TIA's R_T. While LOS is high, 0.2 uA more is steered into the
* threshold string, 2.9 dB above the assert level. TEST_EN forces LOS high.

.subckt los_detector SENSEP SENSEN IREF TEST_EN LOS VDD VSS

* reference, 1 uA a finger
xmr0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=26.1 ps=28.7   $ 20 uA in 20 fingers of 1/2 um; every tail below is a count of such fingers

* preamplifier, a gain near 2, degenerated so that it stays linear up to the deassert level
xmap ap SENSEN sa VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 15 uA, gm/ID near 14; 0.75 um2 puts about 4 fF on each sense node
xman an SENSEP sb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs sa sb VSS sky130_fd_pr__res_high_po w=0.35 l=4.2   $ about 4 kOhm: with 1/gm, a gain near 2.2 that stays linear to about 150 mV
xmsa sa IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmsb sb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrap VDD ap VSS sky130_fd_pr__res_high_po w=0.35 l=16.5   $ 15 kOhm, 0.45 V of full swing, above the 0.3 V at the deassert level
xran VDD an VSS sky130_fd_pr__res_high_po w=0.35 l=16.5

* rectifier, fast enough to follow the data, then averaged
xmrp VDD ap rect VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA, so that rect follows the data with its pole above 2 GHz
xmrn VDD an rect VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrt rect IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xrf rect rectf VSS sky130_fd_pr__res_high_po w=0.35 l=55   $ 50 kOhm and 100 fF, 5 ns: averages the dips at the edges, short against the ramps
xcf rectf VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common mode of the sense nodes
xrcp SENSEP cm VSS sky130_fd_pr__res_high_po w=0.35 l=150   $ 136 kOhm, 0.5% of the cell output load
xrcn SENSEN cm VSS sky130_fd_pr__res_high_po w=0.35 l=150
xccm cm VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* threshold string, hi and lo about cm
xrth hi cm VSS sky130_fd_pr__res_high_po w=0.35 l=66   $ about 60 kOhm: 0.5 uA puts the assert level near 30 mV a side, on the same sheet as R_T
xrtl cm lo VSS sky130_fd_pr__res_high_po w=0.35 l=66

* replica preamplifier and rectifier, two units of each in parallel, so that their mismatch, which moves
* the threshold directly, is 0.7 of the signal side's
xmbp1 bp lo ba1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn1 bn hi bb1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs1 ba1 bb1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba1 ba1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb1 bb1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp1 VDD bp VSS sky130_fd_pr__res_high_po w=0.35 l=16.5
xrbn1 VDD bn VSS sky130_fd_pr__res_high_po w=0.35 l=16.5
xmbp2 bp lo ba2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn2 bn hi bb2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs2 ba2 bb2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba2 ba2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb2 bb2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp2 VDD bp VSS sky130_fd_pr__res_high_po w=0.35 l=16.5
xrbn2 VDD bn VSS sky130_fd_pr__res_high_po w=0.35 l=16.5
xmqp1 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp2 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn1 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn2 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqt ref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=26.1 ps=28.7
xrq ref reff VSS sky130_fd_pr__res_high_po w=0.35 l=55
xcq reff VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* threshold currents, 0.1 uA a finger
xmtn tgp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd tgp tgp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xmpn tgn tgp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xmnd tgn tgn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xmp1 hi tgp VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74   $ l = 1 for headroom, hi sits 0.2 V below VDD at ss_hot
xmn1 lo tgn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

* hysteresis currents, steered into the string while LOS is high
xmp2 p2 tgp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xms1 hi losb p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 VSS los p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 n2 tgn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xms3 lo los n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 VDD losb n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, first stage
xmc1 o1 rectf ct VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.74   $ 2 uA a side in weak inversion; its offset enters divided by the preamplifier gain
xmc2 o2 reff ct VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.74
xmct ct IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.74
xml1 o1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, high while ref is above rect
xmo2 lossig o2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmot lossig IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.74

* LOS = lossig or TEST_EN
xmg1 x1 lossig VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2 losb TEST_EN x1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3 losb lossig VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmg4 losb TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi1 los losb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 los losb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo1 LOS losb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 LOS losb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cw1 ap VSS 3f
cw2 an VSS 3f
cw3 bp VSS 4f
cw4 bn VSS 4f
cw5 rect VSS 2f
cw6 ref VSS 2f
cw7 cm VSS 2f
cw8 hi VSS 2f
cw9 lo VSS 2f
cw10 o2 VSS 2f
cw11 lossig VSS 2f
cw12 losb VSS 3f

.ends los_detector
