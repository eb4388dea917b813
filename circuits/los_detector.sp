* Loss-of-signal detector of the 2 Gb/s receiver
*
* A degenerated preamplifier and a max rectifier that follows the data sit on the second gain cell's outputs,
* and a 5 ns RC averages the rectified level. A replica of both, fed with the sense nodes' common mode plus and
* minus the threshold, gives the level that the comparator compares it with, so that the preamplifier's gain
* and the rectifier's curvature drop out of the threshold. Because the rectifier averages the magnitude, a DC
* offset smaller than the data's amplitude leaves its output unchanged. The threshold is a current from IREF
* across res_high_po, so it follows the TIA's R_T. While LOS is high, 0.3 uA more is steered into the 1 uA of
* the threshold string, 2.3 dB above the assert level in DC terms. TEST_EN forces LOS high.

.subckt los_detector SENSEP SENSEN IREF TEST_EN LOS VDD VSS

* reference, 1 uA a finger
xmr0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=26.1 ps=28.7   $ 20 uA in 20 fingers of 1/2 um; every tail below is a count of such fingers

* preamplifier, a gain near 2, degenerated so that it stays linear up to the deassert level
xmap ap SENSEN sa VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 15 uA, gm/ID near 14; 0.75 um2 puts about 4 fF on each sense node
xman an SENSEP sb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs sa sb VSS sky130_fd_pr__res_high_po w=0.35 l=4.2   $ about 4 kOhm: with 1/gm, a gain near 2.2 that stays linear to about 150 mV
xmsa sa IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmsb sb IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrap VDD ap VSS sky130_fd_pr__res_high_po w=0.7 l=33   $ 15 kOhm, 0.45 V of full swing; wide, because their match sets the rectifier's level against the replica's, whose loads are the same shape
xran VDD an VSS sky130_fd_pr__res_high_po w=0.7 l=33

* rectifier, fast enough to follow the data, then averaged
xmrp1 VDD ap rect VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two a side at 10 uA a pair; 4/0.5 for matching with the replica, and the follower bootstraps its gate
xmrp2 VDD ap rect VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrn1 VDD an rect VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrn2 VDD an rect VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrt rect IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
xrf rect rectf VSS sky130_fd_pr__res_high_po w=0.35 l=55   $ 50 kOhm and 100 fF, 5 ns: averages the dips at the edges, short against the ramps
xcf rectf VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common mode of the sense nodes
xrcp SENSEP cm VSS sky130_fd_pr__res_high_po w=0.35 l=150   $ 136 kOhm, 0.5% of the cell output load
xrcn SENSEN cm VSS sky130_fd_pr__res_high_po w=0.35 l=150
xccm cm VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* threshold string, hi and lo about cm
xrth hi cm VSS sky130_fd_pr__res_high_po w=0.35 l=20.5   $ about 19 kOhm: 1 uA puts the assert level near 8.5 uApp at tt, on the same sheet as R_T
xrtl cm lo VSS sky130_fd_pr__res_high_po w=0.35 l=20.5

* Replica preamplifier and rectifier at the signal side's devices and current density: sixteen preamplifier
* units and eight rectifier devices a side. Their mismatch moves the threshold directly, where the signal
* preamplifier's offset drops out of the averaged magnitude. More units than two did not narrow the spread of
* the assert level much (design notes), because the rectifiers' and comparator's offsets remain.
xmbp1 bp lo ba1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn1 bn hi bb1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs1 ba1 bb1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba1 ba1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb1 bb1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp1 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn1 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp2 bp lo ba2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn2 bn hi bb2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs2 ba2 bb2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba2 ba2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb2 bb2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp2 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn2 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp3 bp lo ba3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn3 bn hi bb3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs3 ba3 bb3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba3 ba3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb3 bb3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp3 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn3 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp4 bp lo ba4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn4 bn hi bb4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs4 ba4 bb4 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba4 ba4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb4 bb4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp4 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn4 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp5 bp lo ba5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn5 bn hi bb5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs5 ba5 bb5 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba5 ba5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb5 bb5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp5 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn5 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp6 bp lo ba6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn6 bn hi bb6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs6 ba6 bb6 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba6 ba6 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb6 bb6 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp6 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn6 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp7 bp lo ba7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn7 bn hi bb7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs7 ba7 bb7 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba7 ba7 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb7 bb7 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp7 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn7 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp8 bp lo ba8 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn8 bn hi bb8 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs8 ba8 bb8 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba8 ba8 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb8 bb8 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp8 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn8 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp9 bp lo ba9 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn9 bn hi bb9 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs9 ba9 bb9 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba9 ba9 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb9 bb9 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp9 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn9 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp10 bp lo ba10 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn10 bn hi bb10 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs10 ba10 bb10 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba10 ba10 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb10 bb10 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp10 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn10 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp11 bp lo ba11 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn11 bn hi bb11 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs11 ba11 bb11 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba11 ba11 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb11 bb11 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp11 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn11 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp12 bp lo ba12 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn12 bn hi bb12 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs12 ba12 bb12 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba12 ba12 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb12 bb12 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp12 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn12 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp13 bp lo ba13 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn13 bn hi bb13 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs13 ba13 bb13 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba13 ba13 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb13 bb13 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp13 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn13 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp14 bp lo ba14 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn14 bn hi bb14 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs14 ba14 bb14 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba14 ba14 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb14 bb14 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp14 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn14 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp15 bp lo ba15 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn15 bn hi bb15 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs15 ba15 bb15 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba15 ba15 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb15 bb15 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp15 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn15 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmbp16 bp lo ba16 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbn16 bn hi bb16 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbs16 ba16 bb16 VSS sky130_fd_pr__res_high_po w=0.35 l=4.2
xmba16 ba16 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xmbb16 bb16 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=15 ad=2.32 as=2.61 pd=20.9 ps=23.5
xrbp16 VDD bp VSS sky130_fd_pr__res_high_po w=0.7 l=33
xrbn16 VDD bn VSS sky130_fd_pr__res_high_po w=0.7 l=33
xmqp1 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp2 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp3 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp4 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp5 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp6 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp7 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp8 VDD bp ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn1 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn2 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn3 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn4 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn5 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn6 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn7 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn8 VDD bn ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqt ref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=80 ad=11.6 as=11.89 pd=103.2 ps=105.78   $ 80 uA, 10 uA a pair as in the signal rectifier
xrq ref reff VSS sky130_fd_pr__res_high_po w=0.35 l=55
xcq reff VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* threshold currents, 0.1 uA a finger
xmtn tgp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 4 uA: four fingers, because its error moves both threshold currents alike
xmpd tgp tgp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
xmpn tgn tgp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xmnd tgn tgn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xmp1 hi tgp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48   $ l = 1 for headroom, hi sits 0.2 V below VDD at ss_hot
xmn1 lo tgn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48

* hysteresis currents, steered into the string while LOS is high
xmp2 p2 tgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xms1 hi losb p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 VSS los p2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 n2 tgn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xms3 lo los n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 VDD losb n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, first stage
xmc1 o1 rectf ct VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.74   $ 10 uA a side, so that it adds little to the detector's lag on a ramp
xmc2 o2 reff ct VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.74
xmct ct IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
xml1 o1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xml2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* second stage, high while ref is above rect
xmo2 lossig o2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmot lossig IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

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
