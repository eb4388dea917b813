* Stability of the 2 Gb/s receiver: TIA loop gains, gain-cell peaking in place, offset-loop return ratio and settling
.include "$ROOT/circuits/limiting_amp_2g.sp"

* The receiver is built here from its blocks, exactly as in the receiver_2g cell, so that each loop can
* be broken by a probe. tests/test_benches.py checks that the two netlists agree.

.param vint_start=0

vdd vdd 0 {vdd}

* photodiode and pad, 10 uA mean; its AC drives the cells' transfers
ipd 0 pd dc 10u ac 0
cpd pd 0 200f
rpad pd in 20
cpad in 0 50f

ibias 0 ibias dc 20u
rbias ibias 0 10meg

vlow low 0 0
rten low ten 50
rtck low tck 50
rd5 low d5 50
rd4 low d4 50
rd3 low d3 50
rd2 low d2 50
rd1 low d1 50
rd0 low d0 50

xbias ibias vbp vbpls ila icml idac iloop ilos vdd 0 bias_2g

* TIA loops broken between the feedback resistor and the input (Tian probes). Their sweeps start at
* 30 MHz, where the offset loop (0.4 MHz) no longer acts on the input.
vtm fbm in dc 0 ac 0
itm 0 in dc 0 ac 0
xtiam in fbm tiam vbp vdd 0 tia_2g
vtd fbd ind dc 0 ac 0
itd 0 ind dc 0 ac 0
xtiad ind fbd tiad vbp vdd 0 tia_2g
xcdum ind 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

xlsm tiam lsm vbpls vdd 0 level_shift
xlsd tiad lsd vbpls vdd 0 level_shift
xla lsd lsm lap lan sensep sensen ila vdd 0 limiting_amp_2g
xbuf lap lan outp outn icml vdd 0 cml_buffer

* offset loop broken in the main sink's wire, which every path of the loop passes through
vlm loopm in dc 0 ac 0
ilm 0 in dc 0 ac 0
xloop outp outn ten iloop loopm ind vdd 0 offset_loop_2g
xdac d5 d4 d3 d2 d1 d0 ten idac in ind vdd 0 offset_dac
xlatch outp outn tck ten comp vdd 0 strongarm_latch
xlos sensep sensen ilos ten los vdd 0 los_detector

* wire load between blocks, as in the receiver cell
cwin in 0 8f
cwind ind 0 8f
cwtm tiam 0 5f
cwtd tiad 0 5f
cwlm lsm 0 5f
cwld lsd 0 5f
cwap lap 0 8f
cwan lan 0 8f
cwsp sensep 0 8f
cwsn sensen 0 8f
cwop outp 0 10f
cwon outn 0 10f
cwbp vbp 0 15f
cwbl vbpls 0 15f
cwil ila 0 10f
cwic icml 0 10f
cwid idac 0 10f
cwio iloop 0 10f
cwis ilos 0 10f

cloadp outp 0 100f
cloadn outn 0 100f
clos los 0 10f

* the integrator's voltage, started off balance for the settling run
.ic v(xloop.vint)={vint_start}
eerror error 0 xloop.vint 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let value = v(error)
set balance = $&value
echo $balance > settle_ref.txt

* each loop: voltage injection, then current injection
alter vtm acmag=1
ac dec 20 30meg 100g
set run1 = $curplot
alter vtm acmag=0
alter itm acmag=1
ac dec 20 30meg 100g
alter itm acmag=0
let vloop1 = {$run1}.v(in)
let iloop1 = {$run1}.i(vtm)
let vloop2 = v(in)
let iloop2 = i(vtm)
wrdata tia_main.dat vloop1 iloop1 vloop2 iloop2

alter vtd acmag=1
ac dec 20 30meg 100g
set run1 = $curplot
alter vtd acmag=0
alter itd acmag=1
ac dec 20 30meg 100g
alter itd acmag=0
let vloop1 = {$run1}.v(ind)
let iloop1 = {$run1}.i(vtd)
let vloop2 = v(ind)
let iloop2 = i(vtd)
wrdata tia_dummy.dat vloop1 iloop1 vloop2 iloop2

alter vlm acmag=1
ac dec 20 100 100meg
set run1 = $curplot
alter vlm acmag=0
alter ilm acmag=1
ac dec 20 100 100meg
alter ilm acmag=0
let vloop1 = {$run1}.v(in)
let iloop1 = {$run1}.i(vlm)
let vloop2 = v(in)
let iloop2 = i(vlm)
wrdata loop.dat vloop1 iloop1 vloop2 iloop2

* each gain cell in place, loaded by the next stage
alter ipd acmag=1
ac dec 20 1meg 40g
alter ipd acmag=0
let h1 = (v(xla.stage1p) - v(xla.stage1n)) / (v(lsd) - v(lsm))
let h2 = (v(sensep) - v(sensen)) / (v(xla.stage1p) - v(xla.stage1n))
let h3 = (v(xla.stage3p) - v(xla.stage3n)) / (v(sensep) - v(sensen))
let h4 = (v(lap) - v(lan)) / (v(xla.stage3p) - v(xla.stage3n))
wrdata cells.dat h1 h2 h3 h4

* offset loop released 50 mV off balance
let start = $balance + 0.05
alterparam vint_start=$&start
reset
tran 1n 2u
wrdata settle.dat v(error)
.endc
.end
