* Tail bias of the four-cell limiting amplifier: the constant-gm reference of la_bias, eight output units
*
* The loads are res_high_po, so the cells' gain holds when the tails carry about V_T / R: in weak inversion
* the core below sets I = n V_T ln(K I2 / I1) / RS, and RS is the loads' own resistor. A fixed current
* from IBIAS left each cell 2 dB short at the hot corners with low resistors and 1 dB long at the cold ones
* with high resistors.
*
* IREF (20 uA from the bias block) is injected into the core's diode. With it the core has no zero-current
* state, so it starts with the supply and needs no start-up circuit, and because it enters through the log
* it moves the current by only a few percent over the corners. VTAIL goes to the eight reference units in the
* four cells' tail arrays, which take 160 uA at tt. The core is la_bias's, device for device, so that both
* limiters run their cells at the same current.

.subckt la_bias_2g IREF VTAIL VDD VSS

* core, weak inversion at 20 and 40 uA
xmn1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ takes the core's 20 uA and IREF's 20 uA
xmn2 pb IREF ns VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64   $ K = 8, so 4 at the current ratio
xrs ns VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.5   $ about 5.9 kOhm, the loads' width so that it tracks their sheet and heads

* pfet mirror, long enough that 1.71 to 1.89 V moves the current by less than 2% (1.7% at tt)
xmp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1 IREF pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output, eight units into the reference diodes
xmpo VTAIL pb VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64

.ends la_bias_2g
