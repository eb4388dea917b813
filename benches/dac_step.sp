* Largest DAC step of the search (u = 0 to 32, edge 1) on the whole receiver in test mode, for the level shift's slow tail
.include "$ROOT/circuits/limiting_amp.sp"
.include "$ROOT/circuits/receiver.sp"

vdd vdd 0 {vdd}

* no light
cpd pd 0 200f
rpad pd in 20
cpad in 0 50f

ibias 0 ibias dc 20u
rbias ibias 0 10meg

* tester pins through 50 Ohm: TEST_EN high, TCK high so that the latch rests, D5 rising at 20 ns
vhigh high 0 {vdd}
vlow low 0 0
vd5 d5_src 0 pwl(0 0 20n 0 20.1n {vdd})
rten high ten 50
rtck high tck 50
rd5 d5_src d5 50
rd4 low d4 50
rd3 low d3 50
rd2 low d2 50
rd1 low d1 50
rd0 low d0 50

xdut in outp outn ibias ten tck comp d5 d4 d3 d2 d1 d0 vdd 0 receiver
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(xdut.lsd) v(xdut.lsm)
tran 20p 420n 0 0.2n
let vshift = v(xdut.lsd) - v(xdut.lsm)
let vdiff = v(outp) - v(outn)
wrdata step.dat vshift vdiff
.endc
.end
