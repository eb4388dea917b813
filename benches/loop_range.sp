* Cancellation range of the offset loop: closed-loop sweep of the mean input from -10 to +30 uA, referred through the gain under data
.include "$ROOT/circuits/limiting_amp.sp"
.include "$ROOT/circuits/receiver.sp"
.include "$ROOT/benches/prbs7_held.inc"

* PRBS7 at 20 uApp about the 10 uA mean, plus 1 uA more from 157 ns; the sweep moves the mean
istep 0 pd pwl(0 0 157n 0 157.03n 1u) ac 0
.include "$ROOT/benches/receiver_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)

* DC output offset at the working point and over the range
op
let offset = v(outp) - v(outn)
echo $&offset > offset.txt
dc ipd -10u 30u 1u
let vdiff = v(outp) - v(outn)
wrdata sweep.dat vdiff

* midband transimpedance at the working point
alter istep acmag=1
ac dec 10 10meg 100meg
let z = v(outp) - v(outn)
wrdata ac.dat z

* Mean output under data and the gain under data, loop held, as in the bench offset_under_data
alter c.xdut.xloop.xcint.c1 capacitance=10n
tran 5p 284n 0 40p
let vdiff = v(outp) - v(outn)
wrdata data.dat vdiff
.endc
.end
