* Offset loop under limited data: mean output change for 1 uA of input offset, loop held
.include "$ROOT/circuits/limiting_amp.sp"
.include "$ROOT/circuits/receiver.sp"
.include "$ROOT/benches/prbs7_held.inc"

* PRBS7 at 20 uApp, plus 1 uA more from 157 ns, after 30 ns of settling and one pattern period
istep 0 pd pwl(0 0 157n 0 157.03n 1u) ac 0
.include "$ROOT/benches/receiver_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
op

* small-signal transimpedance at this operating point
alter istep acmag=1
ac dec 10 10meg 100meg
let z = v(outp) - v(outn)
wrdata ac.dat z

* Hold the loop: the integrating capacitor becomes 10 nF, so that the step's effect on the mean
* output is seen before the loop removes it.
alter c.xdut.xloop.xcint.c1 capacitance=10n
tran 5p 284n 0 40p
let vdiff = v(outp) - v(outn)
wrdata data.dat vdiff
.endc
.end
